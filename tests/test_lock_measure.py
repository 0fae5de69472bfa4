import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import lock  # noqa: E402

root = os.path.join(os.path.dirname(__file__), "..")
period = 8e-9
supply = 1.2
step = 10e-12
offset = 3e-12
lock_point = offset + 6 * step


def square(time, edges, width, rise=30e-12):
    wave = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise, 0, 1)
        down = np.clip((time - edge - width) / rise, 0, 1)
        wave = np.maximum(wave, up - down)
    return supply * wave


def waveforms(errors, flag=True, swap=False, lead=False, drop=None):
    count = len(errors)
    start = 1e-9 + period * lead
    time = np.arange(0, start + (count + 0.5) * period, 5e-12)
    ref_edges = start + period * np.arange(count)
    phases = lock_point + np.asarray(errors)
    div_edges = ref_edges + phases
    if drop is not None:
        div_edges = np.delete(div_edges, drop)
    if lead:
        ref_edges = np.concatenate(([start - period], ref_edges))
    codes = np.clip(np.floor((phases - offset) / step), 0, 12).astype(int)
    if swap:
        codes = 11 - codes
    waves = {"ref": square(time, ref_edges, period / 2), "div": square(time, div_edges, period / 2)}
    for index in range(12):
        level = np.zeros_like(time)
        for cycle, edge in enumerate(ref_edges[int(lead):]):
            inside = (time >= edge + 0.6e-9) & (time < edge + period + 0.6e-9)
            level[inside] = supply if codes[cycle] > index else 0
        waves[f"q{index}"] = level
    waves["lock"] = np.where(time > ref_edges[-1] - 5 * period, supply if flag else 0, 0)
    return time, waves


def write(folder, time, waves):
    names = lock.columns
    header = "time " + " ".join(f"v({name})" for name in names)
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(os.path.join(folder, "lock.dat"), table, header=header, comments="")


def decaying(settle_cycle, count=48):
    # 50 ps falling by a fixed share a cycle, then a 2 ps limit cycle
    errors = []
    for cycle in range(count):
        if cycle < settle_cycle:
            errors.append(50e-12 * (1 - cycle / settle_cycle) + 12e-12 * (cycle < settle_cycle))
        else:
            errors.append(2e-12 * (-1) ** cycle)
    return np.array(errors)


def test_locked_trajectory():
    time, waves = waveforms(decaying(20))
    figures = lock.judge(time, waves)
    assert figures["locked"] == 1
    assert figures["settled_cycle"] == 20
    assert figures["step_fit_ps"] == pytest.approx(10, abs=1)
    assert figures["initial_error_ps"] == pytest.approx(62, abs=2)
    assert figures["final_error_ps"] == pytest.approx(2, abs=0.5)


def test_synchroniser_edge_ignored():
    # a REF edge a period before the divider's first edge is no conversion
    time, waves = waveforms(decaying(20), lead=True)
    figures = lock.judge(time, waves)
    assert figures["cycles"] == 48
    assert figures["locked"] == 1
    assert figures["initial_error_ps"] == pytest.approx(62, abs=2)


def test_missing_div_edge_fails():
    time, waves = waveforms(decaying(20), drop=30)
    with pytest.raises(lock.MeasureError):
        lock.judge(time, waves)


def test_one_cycle_too_late():
    # settles at cycle 33: the first cycle of the last 16 still misses by 12 ps
    time, waves = waveforms(decaying(33))
    figures = lock.judge(time, waves)
    assert figures["settled_cycle"] == 33
    assert figures["locked"] == 0


def test_settles_in_time_by_one_cycle():
    time, waves = waveforms(decaying(32))
    assert lock.judge(time, waves)["locked"] == 1


def test_flag_not_set():
    time, waves = waveforms(decaying(20), flag=False)
    figures = lock.judge(time, waves)
    assert figures["lock_flag"] == 0
    assert figures["locked"] == 0


def test_wrong_sign_diverges():
    errors = 50e-12 * 1.04 ** np.arange(40)
    errors = np.minimum(errors, 3.9e-9)
    time, waves = waveforms(errors)
    assert lock.judge(time, waves)["locked"] == 0


def test_reversed_code_order_fails():
    time, waves = waveforms(decaying(20), swap=True)
    with pytest.raises(lock.MeasureError):
        lock.judge(time, waves)


def test_run_prints_figures(tmp_path):
    write(tmp_path, *waveforms(decaying(20)))
    result = subprocess.run([sys.executable, os.path.join(root, "measure", "lock.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "locked = 1" in result.stdout.splitlines()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(root, "measure", "lock.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "locked" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write(tmp_path, *waveforms(decaying(20)))
    path = os.path.join(tmp_path, "lock.dat")
    with open(path) as handle:
        lines = handle.readlines()
    lines[500] = "1.0e-9 0.6 garbage\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    result = subprocess.run([sys.executable, os.path.join(root, "measure", "lock.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_truncated_file_fails(tmp_path):
    time, waves = waveforms(decaying(20))
    keep = time < 40e-9
    write(tmp_path, time[keep], {name: wave[keep] for name, wave in waves.items()})
    result = subprocess.run([sys.executable, os.path.join(root, "measure", "lock.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
