import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import tdc  # noqa: E402

root = os.path.join(os.path.dirname(__file__), "..")
period = 8e-9
supply = 1.2
resolution = 10e-12


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(root, "measure", "tdc.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def ramp(time, edge, rise=40e-12):
    return np.clip((time - edge) / rise + 0.5, 0, 1)


def record(offsets, codes, settles=None, swap=False, cycle=period, high=period / 2):
    """Waveforms of a sweep: one conversion a cycle, q held by the latch between conversions."""
    count = len(offsets)
    settles = np.full(count, 0.6e-9) if settles is None else np.asarray(settles)
    time = np.arange(0, (count + 0.75) * cycle, resolution)
    starts = 1e-9 + cycle * np.arange(count)
    stops = starts + np.asarray(offsets)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)
    for begin, end in zip(starts, stops):
        start = np.maximum(start, ramp(time, begin) - ramp(time, begin + high))
        stop = np.maximum(stop, ramp(time, end) - ramp(time, end + high))
    if swap:
        start, stop = stop, start
    levels = np.zeros((tdc.stages, len(time)))
    for begin, code, settle in zip(starts, codes, settles):
        after = time >= begin + settle
        levels[:, after] = (np.arange(tdc.stages) < code)[:, None]
    return time, supply * start, supply * stop, supply * levels


def write(path, time, start, stop, levels, header=None):
    names = ["time"] + [f"v({name})" for name in tdc.columns]
    table = np.column_stack([time, start, stop, levels.T])
    with open(path, "w") as handle:
        handle.write((header or " ".join(names)) + "\n")
        np.savetxt(handle, table, fmt="%.7e")


def staircase(offsets, step, origin):
    return np.clip(np.floor((np.asarray(offsets) - origin) / step), 0, tdc.stages).astype(int)


def measure(path):
    time, waves = tdc.read_waveforms(path, tdc.columns)
    return tdc.transfer(*tdc.conversions(time, waves))


def test_known_step(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12)))
    result = measure(path)
    assert result["step"] == pytest.approx(10e-12, abs=0.6e-12)
    assert result["range"] == pytest.approx(120e-12, abs=6e-12)
    assert result["saturates"] == 1
    assert result["transitions"][6] == pytest.approx(48e-12, abs=3e-12)


def test_short_cycle(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12), cycle=6e-9, high=2e-9))
    result = measure(path)
    assert result["step"] == pytest.approx(10e-12, abs=0.6e-12)
    assert result["saturates"] == 1
    assert result["boundary"] == pytest.approx(48e-12, abs=3e-12)


def test_doubled_step(tmp_path):
    offsets = np.arange(-60e-12, 281e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 20e-12, -40e-12)))
    result = measure(path)
    assert result["step"] == pytest.approx(20e-12, abs=0.6e-12)
    assert result["range"] == pytest.approx(240e-12, abs=6e-12)


def test_reversed_code_fails(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, tdc.stages - staircase(offsets, 10e-12, -12e-12)))
    with pytest.raises(tdc.MeasureError):
        measure(path)


def test_swapped_lines_fail(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12), swap=True))
    with pytest.raises(tdc.MeasureError):
        measure(path)


# a code that changes after the hold starts, on the loop's cycle and on the
# short cycle, where it changes after the falling edges
@pytest.mark.parametrize("cycle, high, settle", [(8e-9, 4e-9, 2e-9), (6e-9, 2e-9, 2.5e-9)])
def test_late_code_shortens_range(tmp_path, cycle, high, settle):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    codes = staircase(offsets, 10e-12, -12e-12)
    settles = np.full(len(offsets), 0.6e-9)
    settles[np.argmin(np.abs(offsets - 60e-12))] = settle
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, codes, settles, cycle=cycle, high=high))
    assert measure(path)["range"] < 80e-12


def test_no_saturation(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    codes = staircase(offsets, 10e-12, -12e-12)
    codes[-3:] = 11
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, codes))
    assert measure(path)["saturates"] == 0


@pytest.mark.parametrize("late", [10, 30])
def test_latest_settling_either_order(tmp_path, late):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    settles = np.full(len(offsets), 0.6e-9)
    settles[late] = 0.9e-9
    settles[40 - late] = 0.75e-9
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12), settles))
    assert measure(path)["settle"] == pytest.approx(0.9e-9, abs=2 * resolution)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tdc.MeasureError):
        measure(tmp_path / "tdc_transfer.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_garbled_file_fails(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12)))
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-9 nan garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tdc.MeasureError):
        measure(path)


def test_wrong_columns_fail(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12)), header="time v(stop) v(start)")
    with pytest.raises(tdc.MeasureError):
        measure(path)


def test_prints_figures(tmp_path):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    write(tmp_path / "tdc_transfer.txt", *record(offsets, staircase(offsets, 10e-12, -12e-12)))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["step_ps"]) == pytest.approx(10, abs=0.6)
    assert figures["saturates"] == "1"


@pytest.mark.parametrize("origin, boundary", [(-12.5e-12, 47.5e-12), (-72.5e-12, -12.5e-12)])
def test_known_boundary(tmp_path, origin, boundary):
    offsets = np.arange(-130e-12, 176e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, origin)))
    assert measure(path)["boundary"] == pytest.approx(boundary, abs=0.5e-12)
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["boundary_ps"]) == pytest.approx(boundary * 1e12, abs=0.5)


def test_sweep_without_code_6_fails(tmp_path):
    offsets = np.arange(-50e-12, 41e-12, 5e-12)
    path = tmp_path / "tdc_transfer.txt"
    write(path, *record(offsets, staircase(offsets, 10e-12, -12e-12)))
    with pytest.raises(tdc.MeasureError):
        measure(path)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "boundary_ps" not in result.stdout
    assert "code never reaches 6" in result.stderr


CONSTRAINT = "set_input_delay -max {} -clock ref_clk [get_ports {{q[*]}}]\n" \
             "set_input_delay -min 0.0 -clock ref_clk [get_ports {{q[*]}}]\n"


@pytest.mark.parametrize("delay", ["1.55", "0.6"])
def test_word_arrival_of_the_constraints(delay):
    assert tdc.word_arrival(CONSTRAINT.format(delay)) == pytest.approx(float(delay) * 1e-9)


@pytest.mark.parametrize("text", [
    "",
    CONSTRAINT.format("1.55") + CONSTRAINT.format("0.6"),
    CONSTRAINT.format("late"),
    "set_input_delay -max 1.55 -clock ref_clk [get_ports {rst_n standby}]\n",
    "set_input_delay -max 1.55 -clock pclk [get_ports {q[*]}]\n",
])
def test_word_arrival_missing_or_garbled_fails(text):
    with pytest.raises(tdc.MeasureError):
        tdc.word_arrival(text)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(tdc.MeasureError):
        tdc.read_arrival(tmp_path / "constraint.sdc")


@pytest.mark.parametrize("late", [0.4e-9, 1.2e-9])
def test_arrival_margin_is_the_delay_less_the_settling(tmp_path, late):
    offsets = np.arange(-50e-12, 176e-12, 5e-12)
    write(tmp_path / "tdc_transfer.txt", *record(offsets, staircase(offsets, 10e-12, -12e-12), np.full(len(offsets), late)))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["settle_ns"]) == pytest.approx(late * 1e9, abs=0.03)
    assert float(figures["arrival_margin_ns"]) == pytest.approx(tdc.read_arrival() * 1e9 - late * 1e9, abs=0.03)
