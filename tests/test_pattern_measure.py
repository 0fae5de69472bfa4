import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import pattern  # noqa: E402
from waveforms import MeasureError  # noqa: E402

supply = 1.2
step = 1e-12
ramp = 10e-12
periods = 3
dco_period = 250e-12
reference_start = 1e-9


def square(time, rises, width):
    """A clock of linear 10 ps edges centred on each rise and on each rise plus width."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return supply * wave


def record(path, offsets=None, tank_offsets=None, length=None, swap=False, stretch=1.0):
    """REF, clk_out with offsets (seconds, one per edge position after REF) and a 4 GHz tank."""
    length = length or reference_start + (periods + 1) * pattern.reference_period + 1e-9
    time = np.arange(0, length, step)
    refs = reference_start + pattern.reference_period * np.arange(-1, periods + 2)
    count = int(length / (2 * dco_period)) + 2
    rises = reference_start + 100e-12 + 2 * dco_period * stretch * np.arange(-4, count)
    if offsets is not None:
        position = np.round((rises - reference_start - 100e-12) / (2 * dco_period)).astype(int) % 16
        rises = rises + np.asarray(offsets)[position]
    tank = np.sin(2 * np.pi * (time - reference_start) / (dco_period * stretch))
    if tank_offsets is not None:
        tank = np.sin(2 * np.pi * (time - reference_start - tank_offsets(time)) / dco_period)
    waves = {
        "v(ref)": square(time, refs, 4e-9),
        "v(div)": np.zeros_like(time),
        "v(ckr)": np.zeros_like(time),
        "v(clk_out)": square(time, rises, dco_period),
        "v(xtop.p)": 0.6 + 0.5 * tank,
        "v(xtop.n)": 0.6 - 0.5 * tank,
        "v(xtop.retimed)": np.zeros_like(time),
        "v(vdd)": supply + 0.002 * np.sin(2 * np.pi * 1e9 * time),
        "v(xsupply.core)": np.full_like(time, supply),
        "i(vsupply)": np.full_like(time, -5e-3),
    }
    names = list(pattern.columns)
    if swap:
        names[3], names[4] = names[4], names[3]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[name] for name in pattern.columns]), fmt="%.12e")
    return path


def judged(tmp_path, **options):
    record(tmp_path / "pattern.dat", **options)
    return pattern.judge(str(tmp_path), supply, periods)


def test_clean_clock_has_no_pattern(tmp_path):
    figures = judged(tmp_path)
    assert figures["pattern_pp_ps"] < 0.01
    assert figures["tank_pattern_pp_ps"] < 0.01
    assert figures["vdd_ripple_mv"] == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("late, early", [(1.5e-12, -1.0e-12), (-1.0e-12, 1.5e-12)])
def test_pattern_is_found_at_its_positions(tmp_path, late, early):
    offsets = np.zeros(16)
    offsets[0], offsets[1] = late, early
    figures = judged(tmp_path, offsets=offsets)
    # each period's mean (0.5/16 ps) comes out of every position
    shift = (late + early) / 16
    assert figures["pattern_ps"][0] == pytest.approx((late - shift) * 1e12, abs=0.02)
    assert figures["pattern_ps"][1] == pytest.approx((early - shift) * 1e12, abs=0.02)
    assert figures["pattern_pp_ps"] == pytest.approx(2.5, abs=0.03)
    assert figures["spread_ps"] < 0.02


def test_steady_frequency_offset_is_not_pattern(tmp_path):
    figures = judged(tmp_path, stretch=1.0003)
    assert figures["pattern_pp_ps"] < 0.01
    assert figures["tank_pattern_pp_ps"] < 0.01


def test_tank_pattern_is_measured_apart(tmp_path):
    wobble = lambda time: 1e-12 * np.sin(2 * np.pi * (time - reference_start) / pattern.reference_period)  # noqa: E731
    figures = judged(tmp_path, tank_offsets=wobble)
    assert figures["tank_pattern_pp_ps"] == pytest.approx(2.0, abs=0.15)
    assert figures["pattern_pp_ps"] < 0.01


def test_bank_lines():
    lines = pattern.bank_lines(32, 52)
    assert lines[:6] == [0, 0, 0, 0, 0, 1]
    assert lines[6:9] == [0, 0, 1]
    assert lines[9:] == [1] * 6 + [0] * 9
    with pytest.raises(MeasureError):
        pattern.bank_lines(64, 0)


def test_stimulus_inverts_each_line():
    text = pattern.stimulus(8e-9, 1, 0, 40e-9)
    assert "vc0 c0_n 0 0\n" in text
    assert "vc1 c1_n 0 {vdd}\n" in text
    assert "tref=8.000000e-09" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pattern.judge(str(tmp_path), supply, periods)


def test_swapped_columns_fail(tmp_path):
    with pytest.raises(MeasureError):
        judged(tmp_path, swap=True)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "pattern.dat").write_text("time " + " ".join(pattern.columns) + "\n1 2 three\n")
    with pytest.raises(MeasureError):
        pattern.judge(str(tmp_path), supply, periods)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        judged(tmp_path, length=reference_start + 2 * pattern.reference_period)


def stepped(change, missing=False):
    """A 4 GHz tank and a 2 GHz clk_out whose delay moves by change at 3 ns."""
    time = np.arange(0, 6e-9, step)
    tank = np.sin(2 * np.pi * time / dco_period)
    rises = 140e-12 + 2 * dco_period * np.arange(12)
    rises = np.where(rises > 3e-9, rises + change, rises)
    if missing:
        rises = np.delete(rises, 9)
    return time, tank, square(time, rises, dco_period)


@pytest.mark.parametrize("change", [-6.4e-12, 4.8e-12])
def test_delay_change(change):
    time, tank, clock_out = stepped(change)
    assert pattern.delay_change(time, tank, clock_out, supply, 3e-9) == pytest.approx(change, abs=0.05e-12)


def test_stopped_clock_fails():
    time, tank, clock_out = stepped(-5e-12, missing=True)
    with pytest.raises(MeasureError):
        pattern.delay_change(time, tank, clock_out, supply, 3e-9)
