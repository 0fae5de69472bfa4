import math

import numpy as np
import pytest

from model import corners, loop, measure, noise
from model.plant import Plant

# a stand-in DCO spectrum for these tests only: L(1 MHz) = -110 dBc/Hz at 4 GHz, 1/f^3 corner at 200 kHz
STAND_IN = {"pn_f2_hz": 10.0, "pn_f3_hz2": 2e6, "ref_jitter_fs": 100.0}


def test_dco_step_by_hand():
    # sqrt(10 / 125 MHz) / 4 GHz = 70.7 fs
    assert noise.dco_step_ps(10.0) == pytest.approx(0.07071, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        noise.dco_step_ps(0.0)


def test_random_walk_has_the_spectrum_it_stands_for():
    rng = np.random.default_rng(7)
    walk = np.cumsum(rng.normal(0, noise.dco_step_ps(10.0) * 1e-12, 1 << 16))
    frequency, psd = measure.time_error_spectrum(walk, 125e6, 1 << 12)
    band = (frequency > 1e6) & (frequency < 10e6)
    ratio = psd[band] / noise.free_running_psd(frequency[band], 10.0, 0.0)
    assert np.median(ratio) == pytest.approx(1.0, rel=0.15)


def test_free_running_level_in_dbc():
    frequency = np.array([1e6])
    # -110 dBc/Hz at 4 GHz is -116 dBc/Hz at 2 GHz
    assert noise.to_dbc(frequency, noise.free_running_psd(frequency, 10.0, 0.0))[0] == pytest.approx(-116.02, abs=0.01)
    assert noise.to_dbc(frequency, noise.free_running_psd(frequency, 10.0, 0.0), 4e9)[0] == pytest.approx(-110.0,
                                                                                                       abs=0.01)


def test_loop_suppresses_the_dco_inside_its_bandwidth():
    corner = corners.typed("tt")
    corner.update(STAND_IN)
    design = loop.Design(alpha_bits=4, proportional_fraction=True, levels=8)
    frequency, total = noise.time_domain(corner, design, reference=False, cycles=1 << 14)
    _, quiet = noise.time_domain(corner, design, dco=False, reference=False, cycles=1 << 14)
    free = noise.free_running_psd(frequency, 10.0, 0.0)
    low = (frequency > 50e3) & (frequency < 300e3)
    assert np.median((total - quiet)[low] / free[low]) < 0.1


def test_open_loop_dco_noise_in_the_plant():
    corner = corners.typed("tt")
    corner["lock_fine"] = 38.0
    plant = Plant(corner, fine=38, error_ps=0.0, dco_noise_ps=noise.dco_step_ps(10.0), seed=3)
    phase = np.array([plant.step()["phase_ps"] for _ in range(1 << 14)]) * 1e-12
    frequency, psd = measure.time_error_spectrum(phase, 125e6, 1 << 11)
    # sampling the DCO at the reference folds its spectrum, by (pi f T)^2 / sin^2(pi f T)
    aliased = noise.free_running_psd(frequency, 10.0, 0.0) * (np.pi * frequency / 125e6) ** 2 \
        / np.sin(np.pi * frequency / 125e6) ** 2
    band = (frequency > 1e6) & (frequency < 40e6)
    assert np.median(psd[band] / aliased[band]) == pytest.approx(1.0, rel=0.15)


def test_jitter_grows_with_the_dco_noise():
    corner = corners.typed("tt")
    corner.update(STAND_IN)
    design = loop.Design(alpha_bits=4, proportional_fraction=True, levels=8)
    quiet = noise.jitter(corner, design)
    corner["pn_f2_hz"] = 40.0
    noisy = noise.jitter(corner, design)
    assert quiet["jitter_ps"] > quiet["quantisation_ps"] > 0
    assert noisy["jitter_ps"] > 1.3 * quiet["jitter_ps"]
    assert math.isfinite(noisy["jitter_ps"])
