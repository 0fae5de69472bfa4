import math

import numpy as np
import pytest

from model import figures, measure


# integrated jitter

def test_flat_spectrum_integrates_to_its_area():
    frequency = np.logspace(3, 8, 400)
    psd = np.full_like(frequency, 1e-30)
    rms = measure.integrated_jitter(frequency, psd, 10e3, 20e6)
    assert rms == pytest.approx(math.sqrt(1e-30 * (20e6 - 10e3)), rel=1e-3)


def test_one_over_f_squared_integrates_exactly():
    frequency = np.logspace(3, 8, 400)
    psd = 1e-20 / frequency**2
    rms = measure.integrated_jitter(frequency, psd, 10e3, 20e6)
    assert rms == pytest.approx(math.sqrt(1e-20 * (1 / 10e3 - 1 / 20e6)), rel=1e-3)


def test_phase_noise_of_a_carrier():
    # -100 dBc/Hz flat at 2 GHz: sqrt(2 L (f2 - f1)) / (2 pi fc) = 5.03 ps
    frequency = np.logspace(3, 8, 100)
    rms = measure.phase_noise_jitter(frequency, np.full_like(frequency, -100.0), 2e9, 10e3, 20e6)
    assert rms * 1e12 == pytest.approx(5.032, rel=2e-3)


@pytest.mark.parametrize("frequency, psd", [
    ([], []),
    ([1e3, 1e8], [1e-30]),
    ([1e3, 1e8], [1e-30, float("nan")]),
    ([1e8, 1e3], [1e-30, 1e-30]),
    ([1e3, 1e8], [1e-30, -1e-30]),
    ([1e5, 1e8], [1e-30, 1e-30]),
    ([1e3, 1e6], [1e-30, 1e-30]),
    (["a", "b"], [1, 2]),
])
def test_bad_spectrum_fails(frequency, psd):
    with pytest.raises(measure.MeasureError):
        measure.integrated_jitter(frequency, psd, 10e3, 20e6)


def test_white_noise_spectrum_level():
    # white noise of variance s^2 sampled at fs has a one-sided density of 2 s^2 / fs
    rng = np.random.default_rng(3)
    samples = rng.normal(0, 1e-12, 1 << 16)
    frequency, psd = measure.time_error_spectrum(samples, 125e6, 4096)
    assert np.median(psd) == pytest.approx(2e-24 / 125e6, rel=0.1)
    assert frequency[-1] == pytest.approx(62.5e6)


def test_spectrum_of_a_short_or_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.time_error_spectrum(np.zeros(10), 125e6)
    with pytest.raises(measure.MeasureError):
        measure.time_error_spectrum([float("inf")] * 100, 125e6)


# closed-loop magnitude

def second_order(frequency, natural, damping):
    s = 2j * math.pi * frequency
    w = 2 * math.pi * natural
    return np.abs(w**2 / (s**2 + 2 * damping * w * s + w**2))


def test_first_order_lowpass():
    frequency = np.logspace(5, 8, 300)
    magnitude = np.abs(1 / (1 + 1j * frequency / 2e6))
    bandwidth, peaking = measure.bandwidth_and_peaking(frequency, magnitude)
    assert bandwidth == pytest.approx(2e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_second_order_peaking_and_bandwidth():
    damping, natural = 0.3, 1e6
    frequency = np.logspace(4, 8, 2000)
    bandwidth, peaking = measure.bandwidth_and_peaking(frequency, second_order(frequency, natural, damping))
    assert peaking == pytest.approx(20 * math.log10(1 / (2 * damping * math.sqrt(1 - damping**2))), abs=0.02)
    expected = natural * math.sqrt(1 - 2 * damping**2 + math.sqrt(4 * damping**4 - 4 * damping**2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("frequency, magnitude", [
    ([1e5, 1e6, 1e7], [1.0, 0.9, 0.8]),
    ([1e5, 1e6, 1e7], [0.5, 0.4, 0.3]),
    ([1e7, 1e6, 1e5], [1.0, 0.9, 0.2]),
    ([1e5, 1e6, 1e7], [1.0, float("nan"), 0.2]),
    ([1e5, 1e6], [1.0, 0.2]),
    ([1e5, 1e6, 1e7], [1.0, 0.0, 0.2]),
])
def test_bad_sweep_fails(frequency, magnitude):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_and_peaking(frequency, magnitude)


def test_tone_ratio_has_gain_and_phase():
    cycles = np.arange(4096)
    period = 4096 / 37
    reference = 1.5 * np.sin(2 * math.pi * cycles / period)
    output = 0.5 * 1.5 * np.sin(2 * math.pi * cycles / period - 0.4) + 3.0
    ratio = measure.tone_ratio(reference, output, period)
    assert abs(ratio) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(ratio) == pytest.approx(-0.4, abs=1e-6)
    assert abs(measure.tone_ratio(output - 3.0, reference, period)) == pytest.approx(2.0, rel=1e-6)


def test_tone_ratio_without_a_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio(np.zeros(100), np.ones(100), 10)
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio(np.ones(5), np.ones(5), 10)


# step response and relock

def test_settling_cycle_of_a_known_decay():
    trajectory = 50 * 0.9 ** np.arange(100)
    # 50 * 0.9^k <= 8.65 from k = 17
    assert measure.settling_cycle(trajectory, 8.65) == 17
    assert measure.settling_cycle(-trajectory, 8.65) == 17


def test_settling_counts_a_late_excursion():
    trajectory = np.zeros(50)
    trajectory[0] = 50
    trajectory[30] = -9
    assert measure.settling_cycle(trajectory, 8.65) == 31


@pytest.mark.parametrize("trajectory, tolerance", [
    ([50, 40, 30], 8.65),
    ([], 8.65),
    ([50, 1, 1], 0.0),
    ([50, float("nan"), 1], 8.65),
])
def test_bad_relock_fails(trajectory, tolerance):
    with pytest.raises(measure.MeasureError):
        measure.settling_cycle(trajectory, tolerance)


def test_run_that_never_relocks_reads_its_length():
    decay = {"phase_ps": 50 * 0.9 ** np.arange(100), "step_ps": 8.65}
    assert figures.settling_or_length(decay) == 17
    stuck = {"phase_ps": np.linspace(50, 20, 400), "step_ps": 8.65}
    assert figures.settling_or_length(stuck) == 400
    stuck["phase_ps"] = -stuck["phase_ps"]
    assert figures.settling_or_length(stuck) == 400


def test_garbled_relock_run_still_fails():
    with pytest.raises(measure.MeasureError):
        figures.settling_or_length({"phase_ps": [], "step_ps": 8.65})
    with pytest.raises(measure.MeasureError):
        figures.settling_or_length({"phase_ps": [50, float("nan"), 1], "step_ps": 8.65})


def test_peak_to_peak_over_windows():
    values = np.zeros(40)
    values[20] = 3.0
    values[25] = -1.0
    assert measure.peak_to_peak(values, 10) == pytest.approx(4.0)
    assert measure.peak_to_peak(values, 3) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(values[:5], 10)


def test_step_error_is_a_share_of_the_start():
    measured = 50 * 0.9 ** np.arange(30)
    model = measured.copy()
    model[5] += 5.0
    assert measure.step_error_pct(model, measured, 20) == pytest.approx(10.0)
    assert measure.step_error_pct(model, measured, 5) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(model, np.zeros(30), 20)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(model[:10], measured, 20)


def test_sign_of_the_correction():
    decay = 50 * 0.9 ** np.arange(20)
    assert measure.corrects_sign(decay, 8.65) == 1
    assert measure.corrects_sign(-decay, 8.65) == 1
    assert measure.corrects_sign(50 * 1.05 ** np.arange(20), 8.65) == 0
    assert measure.corrects_sign(np.full(20, 50.0), 8.65) == 0
    with pytest.raises(measure.MeasureError):
        measure.corrects_sign(np.full(20, 2.0), 8.65)


# worst corner

def test_worst_in_both_orders():
    first = {"tt": {"jitter_ps": 0.4}, "ss": {"jitter_ps": 0.9}, "ff": {"jitter_ps": 0.3}}
    second = {"ff": {"jitter_ps": 0.3}, "ss": {"jitter_ps": 0.9}, "tt": {"jitter_ps": 0.4}}
    assert measure.worst(first, "jitter_ps") == (0.9, "ss")
    assert measure.worst(second, "jitter_ps") == (0.9, "ss")
    assert measure.worst(first, "jitter_ps", larger_is_worse=False) == (0.3, "ff")
    assert measure.worst(second, "jitter_ps", larger_is_worse=False) == (0.3, "ff")


def test_worst_without_a_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": {"jitter_ps": 0.4}, "ss": {}}, "jitter_ps")
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": {"jitter_ps": float("nan")}}, "jitter_ps")
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "jitter_ps")


def test_furthest_bandwidth_in_both_orders():
    assert figures.furthest([1.7e6, 2.5e6], 2e6) == 2.5e6
    assert figures.furthest([2.5e6, 1.7e6], 2e6) == 2.5e6
    assert figures.furthest([1.5e6, 2.3e6], 2e6) == 1.5e6
    assert figures.furthest([2.3e6, 1.5e6], 2e6) == 1.5e6
    with pytest.raises(measure.MeasureError):
        figures.furthest([], 2e6)
