import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import dither  # noqa: E402

root = os.path.join(os.path.dirname(__file__), "..")
period = 8e-9
supply = 1.2
first = 1e-9
ramp = 40e-12
order = [7, 0, 4, 2, 6, 1, 5, 3, 7, 7, 6, 5, 4, 3, 2, 1, 0]


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(root, "measure", "dither.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def pulse(time, rises, width=period / 2):
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - rise - width) / ramp + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return wave


def record(delays, sequence=order, change_after=4.3e-9, temperature=27.0, swap=False):
    """Waveforms of a run: REF edges, start edges delayed by the level's delay, level lines."""
    edges = first + period * np.arange(len(sequence))
    # fine points around every edge, coarse ones between
    fine = np.concatenate([np.arange(edge - 0.2e-9, edge + 0.3e-9, 0.5e-12) for edge in edges])
    time = np.unique(np.concatenate((fine, np.arange(0, edges[-1] + 2e-9, 20e-12))))
    starts = edges + np.array([delays[level] for level in sequence])
    ref = pulse(time, edges)
    start = pulse(time, starts)
    bits = np.zeros((3, len(time)))
    for index, level in enumerate(sequence):
        begin = 0 if index == 0 else edges[index - 1] + change_after
        end = edges[index] + change_after
        for bit in range(3):
            bits[bit, (time >= begin) & (time < end)] = (level >> bit) & 1
    if swap:
        ref, start = start, ref
    return time, supply * ref, supply * start, supply * bits, np.full(len(time), temperature)


def write(path, time, ref, start, bits, temperature, header=None):
    names = ["time"] + [f"v({name})" for name in dither.columns]
    table = np.column_stack([time, ref, start, bits.T, temperature])
    with open(path, "w") as handle:
        handle.write((header or " ".join(names)) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def measure(path):
    time, waves = dither.read_waveforms(path, dither.columns)
    _, step = dither.corner_step(float(np.median(waves["temperature"])))
    return dither.staircase(dither.conversions(time, waves), step)


def even(step, offset=50e-12):
    return {level: offset + level * step for level in range(8)}


def test_known_staircase(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12)))
    result = measure(path)
    assert result["step"] == pytest.approx(1.1e-12, abs=0.005e-12)
    assert result["dnl_max"] == pytest.approx(1.0, abs=0.01)
    assert result["dnl_min"] == pytest.approx(1.0, abs=0.01)
    assert result["ratio"] == pytest.approx(1.1 / (8.65 / 8), abs=0.01)
    assert result["delay"] == pytest.approx(50e-12, abs=0.01e-12)
    assert result["repeat"] < 0.005e-12
    # linear 40 ps ramps: 20 to 80 % takes 24 ps
    assert result["rise"] == pytest.approx(24e-12, abs=0.5e-12)


def test_doubled_step(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(2.2e-12)))
    result = measure(path)
    assert result["step"] == pytest.approx(2.2e-12, abs=0.005e-12)
    assert result["ratio"] == pytest.approx(2.2 / (8.65 / 8), abs=0.01)


@pytest.mark.parametrize("temperature, tdc_step", [(105.0, 12.28), (-40.0, 5.93)])
def test_corner_from_temperature(tmp_path, temperature, tdc_step):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.5e-12), temperature=temperature))
    assert measure(path)["ratio"] == pytest.approx(1.5 / (tdc_step / 8), abs=0.01)


def test_unknown_temperature_fails(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12), temperature=60.0))
    with pytest.raises(dither.MeasureError):
        measure(path)


@pytest.mark.parametrize("wide", [2, 5])
def test_uneven_steps_either_place(tmp_path, wide):
    # one step of 1.6 units and one of 0.4, the rest 1
    narrow = 7 - wide
    steps = np.ones(7)
    steps[wide] = 1.6
    steps[narrow] = 0.4
    delays = dict(enumerate(50e-12 + 1e-12 * np.concatenate(([0], np.cumsum(steps)))))
    path = tmp_path / "dither_edges.txt"
    write(path, *record(delays))
    result = measure(path)
    assert result["step"] == pytest.approx(1e-12, abs=0.005e-12)
    assert result["dnl_max"] == pytest.approx(1.6, abs=0.01)
    assert result["dnl_min"] == pytest.approx(0.4, abs=0.01)


def test_repeat_spread(tmp_path):
    delays = even(1.1e-12)
    sequence = order[:12] + [3] + order[13:]
    time, ref, start, bits, temperature = record(delays, sequence)
    # the second conversion at level 3 comes 0.3 ps late
    late = first + period * 12 + delays[3]
    shifted = pulse(time, [late + 0.3e-12])
    window = (time > late - 0.1e-9) & (time < late + period / 2 + 0.1e-9)
    start[window] = supply * shifted[window]
    path = tmp_path / "dither_edges.txt"
    write(path, time, ref, start, bits, temperature)
    assert measure(path)["repeat"] == pytest.approx(0.3e-12, abs=0.01e-12)


def test_swapped_edges_fail(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12), swap=True))
    with pytest.raises(dither.MeasureError):
        measure(path)


def test_falling_delay_fails(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(-1.1e-12, offset=60e-12)))
    with pytest.raises(dither.MeasureError):
        measure(path)


def test_missing_level_fails(tmp_path):
    sequence = [4 if level == 5 else level for level in order]
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12), sequence))
    with pytest.raises(dither.MeasureError, match="level 5"):
        measure(path)


def test_late_level_change_fails(tmp_path):
    # the lines change 7.5 ns after each edge, 0.5 ns before the next
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12), change_after=7.5e-9))
    with pytest.raises(dither.MeasureError, match="changes"):
        measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dither.MeasureError):
        measure(tmp_path / "dither_edges.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "dither_edges.txt").write_text("")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12)))
    lines = path.read_text().splitlines()
    lines[700] = "1.0e-9 nan garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dither.MeasureError):
        measure(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "dither_edges.txt"
    write(path, *record(even(1.1e-12)), header="time v(start) v(ref) v(d0) v(d1) v(d2) v(temperature)")
    with pytest.raises(dither.MeasureError):
        measure(path)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "dither_edges.txt", *record(even(1.1e-12)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["step_ps"]) == pytest.approx(1.1, abs=0.005)
    assert float(figures["ratio"]) == pytest.approx(1.1 / (8.65 / 8), abs=0.01)
