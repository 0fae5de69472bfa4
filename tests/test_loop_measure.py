import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import loop  # noqa: E402
from waveforms import tank_frequency  # noqa: E402

root = os.path.join(os.path.dirname(__file__), "..")
period = 8e-9
supply = 1.2
step = 10e-12
lock_point = 9e-12
grid = 5e-12
edge = 40e-12
start = 9e-9


def ramps(rises, falls, time):
    # trapezoid through vdd/2 at each rising and falling instant
    corners, levels = [time[0]], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, supply, supply, 0.0]
    corners.append(time[-1])
    levels.append(0.0)
    return np.interp(time, corners, levels)


def waveforms(errors, flag_cycle=3, tie_rise=None, tie_fall=None, extra_cycle=None, missing_cycle=None,
              current=None, early_div=False):
    count = len(errors)
    refs = start + period * np.arange(-1, count)
    end = refs[-1] + 4.6e-9
    time = np.arange(0, end, grid)
    phases = lock_point + np.asarray(errors)
    # early_div: a DIV edge beside the synchroniser's REF edge, as where the first conversion is the second DIV edge
    divs = refs[int(not early_div):] + np.concatenate((phases[:1] + 2e-12, phases) if early_div else (phases,))
    waves = {"v(ref)": ramps(refs, refs + period / 2, time),
             "v(div)": ramps(divs, divs + period / 2, time)}

    codes = np.clip(np.floor((phases - lock_point) / step) + 6, 0, 12).astype(int)
    for index in range(12):
        level = np.zeros_like(time)
        for cycle, ref in enumerate(refs[1:]):
            level[(time >= ref + 0.6e-9) & (time < ref + period + 0.6e-9)] = supply if codes[cycle] > index else 0
        waves[f"v(q{index})"] = level
    flag = refs[1 + flag_cycle] + 4.07e-9 if flag_cycle is not None else np.inf
    waves["v(lock)"] = np.where(time > flag, supply, 0.0)

    # 2.000 GHz output, rising and falling instants with their own errors
    ticks = np.arange(int(end / 0.5e-9))
    rises = 0.13e-9 + 0.5e-9 * ticks
    falls = rises + 0.25e-9
    if tie_rise is not None:
        rises = rises + tie_rise(ticks)
    if tie_fall is not None:
        falls = falls + tie_fall(ticks)
    waves["v(clk_out)"] = ramps(rises, falls, time)

    # tank at 32 periods a reference period, a quarter period off the reference edges
    cycles = 32 * (time - start) / period + 0.3
    if extra_cycle is not None:
        cycles += np.clip((time - refs[1 + extra_cycle]) / period, 0, 1)
    if missing_cycle is not None:
        cycles -= np.clip((time - refs[1 + missing_cycle]) / period, 0, 1)
    tank = 0.5 * np.sin(2 * np.pi * cycles)
    waves["v(xtop.p)"] = 0.6 + tank / 2
    waves["v(xtop.n)"] = 0.6 - tank / 2
    waves["i(vsupply)"] = current(time) if current is not None else np.full_like(time, -10e-3)
    return time, waves


def write(path, time, waves):
    header = "time " + " ".join(loop.columns)
    table = np.column_stack([time] + [waves[name] for name in loop.columns])
    np.savetxt(path, table, header=header, comments="", fmt="%.12e")


def decaying(count=16, initial=50e-12):
    # a tenth of the error removed a cycle after one cycle of free running, then a 1 ps dither
    errors = [initial, initial - 0.5e-12]
    while len(errors) < count:
        errors.append(errors[-1] * 0.7)
    errors = np.array(errors)
    settle = np.abs(errors) < 1e-12
    errors[settle] = 1e-12 * (-1) ** np.arange(np.count_nonzero(settle))
    return errors


@pytest.fixture
def table(tmp_path):
    def make(errors=None, **options):
        path = tmp_path / "loop.dat"
        write(path, *waveforms(decaying() if errors is None else errors, **options))
        return path
    return make


def test_locked_run(table):
    figures = loop.judge(table(), supply)
    assert figures["settled"] == 1
    assert figures["sign_ok"] == 1
    assert figures["count_ok"] == 1
    assert figures["lock_cycle"] == 3
    assert figures["cycles"] == 16
    assert figures["initial_error_ps"] == pytest.approx(50, abs=1.5)
    assert figures["step_fit_ps"] == pytest.approx(10, abs=1)
    assert figures["periods"] == pytest.approx([32] * 10, abs=1e-3)
    assert figures["window_s"][1] - figures["window_s"][0] == pytest.approx(10 * period, rel=1e-6)


def test_clean_output_has_no_jitter(table):
    assert loop.judge(table(), supply)["dj_ps"] == pytest.approx(0, abs=0.02)


def test_known_tie_pattern(table):
    # 0.8 ps early on every fourth rising edge: 0.8 ps peak to peak
    pattern = lambda ticks: -0.8e-12 * (ticks % 4 == 0)  # noqa: E731
    assert loop.judge(table(tie_rise=pattern), supply)["dj_ps"] == pytest.approx(0.8, abs=0.03)


def test_tie_both_ways(table):
    # one edge 2 ps early and another 1 ps late read 3 ps, in either order
    for early, late in ((2e-12, 1e-12), (1e-12, 2e-12)):
        pattern = lambda ticks: np.where(ticks == 150, -early, 0) + np.where(ticks == 200, late, 0)  # noqa: E731
        assert loop.judge(table(tie_rise=pattern), supply)["dj_ps"] == pytest.approx(3, abs=0.1)


def test_falling_edges_do_not_count(table):
    pattern = lambda ticks: 3e-12 * (ticks % 2)  # noqa: E731
    assert loop.judge(table(tie_fall=pattern), supply)["dj_ps"] == pytest.approx(0, abs=0.02)


def test_outside_window_ignored(table):
    # a 5 ps error on an edge before the last ten reference periods
    pattern = lambda ticks: 5e-12 * (ticks == 40)  # noqa: E731
    assert loop.judge(table(tie_rise=pattern), supply)["dj_ps"] == pytest.approx(0, abs=0.02)


def test_extra_dco_period(table):
    figures = loop.judge(table(extra_cycle=12), supply)
    assert figures["count_ok"] == 0
    assert figures["periods"][7] == pytest.approx(33, abs=0.05)
    assert figures["periods"][6] == pytest.approx(32, abs=0.05)


def test_missing_dco_period(table):
    figures = loop.judge(table(missing_cycle=14), supply)
    assert figures["count_ok"] == 0
    assert figures["periods"][9] == pytest.approx(31, abs=0.05)


def test_slip_before_window_ignored(table):
    assert loop.judge(table(extra_cycle=2), supply)["count_ok"] == 1


def test_known_power(table):
    assert loop.judge(table(), supply)["power_mw"] == pytest.approx(12, rel=1e-3)


def test_power_over_window_only(table):
    # 20 mA in the second half of the window and 1 A before it: 18 mW
    middle = start + 10 * period

    def current(time):
        return np.where(time < start + 4 * period, -1, np.where(time < middle, -10e-3, -20e-3))

    assert loop.judge(table(current=current), supply)["power_mw"] == pytest.approx(18, rel=2e-3)


def test_supply_sinking_fails(table):
    with pytest.raises(loop.MeasureError):
        loop.judge(table(current=lambda time: np.full_like(time, 10e-3)), supply)


def tank_wave(frequency_before, frequency_after, change, end=20e-9):
    time = np.arange(0, end, 1e-12)
    phase = np.where(time < change, frequency_before * time,
                     frequency_before * change + frequency_after * (time - change))
    return time, 0.5 * np.sin(2 * np.pi * (phase + 0.1))


def frequency(time, tank, end):
    """The tank's frequency over the 4 ns before end, as the loop bench reads it."""
    return tank_frequency(loop.rising_edges(time, tank, 0.0), end - 4e-9, end, 8)


def test_known_tank_frequency():
    time, tank = tank_wave(4.0e9, 4.0e9, 0)
    assert frequency(time, tank, 16e-9) == pytest.approx(4.0e9, rel=2e-5)


def test_tank_frequency_over_last_span_only():
    # 3.99 GHz until 10 ns, 4.01 GHz after: only the span before the end counts
    time, tank = tank_wave(3.99e9, 4.01e9, 10e-9)
    assert frequency(time, tank, 16e-9) == pytest.approx(4.01e9, rel=2e-5)
    assert frequency(time, tank, 9.5e-9) == pytest.approx(3.99e9, rel=2e-5)
    time, tank = tank_wave(4.01e9, 3.99e9, 10e-9)
    assert frequency(time, tank, 16e-9) == pytest.approx(3.99e9, rel=2e-5)


def test_tank_frequency_counts_one_edge_a_period():
    time, tank = tank_wave(4.0e9, 4.0e9, 0)
    assert frequency(time, -tank, 16e-9) == pytest.approx(4.0e9, rel=2e-5)


def test_tank_frequency_without_oscillation_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(loop.MeasureError):
        frequency(time, np.full_like(time, 0.3), 16e-9)
    time, tank = tank_wave(4.0e9, 4.0e9, 0)
    with pytest.raises(loop.MeasureError):
        frequency(time, tank, 1e-9)


def test_first_conversion_given(table):
    # the synchroniser's REF edge lies next to a DIV edge, so only the given start leaves it out
    path = table(early_div=True)
    figures = loop.judge(path, supply, first=start)
    assert figures["cycles"] == 16
    assert figures["initial_error_ps"] == pytest.approx(50, abs=1.5)
    assert figures["ref_s"][0] == pytest.approx(start, abs=grid)
    assert loop.judge(path, supply)["cycles"] == 17


def test_first_conversion_later_start(table):
    figures = loop.judge(table(), supply, first=start + 2 * period)
    assert figures["cycles"] == 14
    assert figures["initial_error_ps"] == pytest.approx(decaying()[2] * 1e12, abs=1.5)


def test_wrong_sign_step():
    errors = 50e-12 * 1.08 ** np.arange(16)
    assert loop.sign_ok(errors, step) == 0


def test_negative_step_corrected():
    assert loop.sign_ok(-decaying(), step) == 1
    assert loop.sign_ok(decaying(), step) == 1


def test_moving_away_after_first_correction():
    errors = decaying().copy()
    errors[3] = errors[2] + 3e-12
    assert loop.sign_ok(errors, step) == 0
    assert loop.sign_ok(-errors, step) == 0


def test_free_running_first_cycle_not_judged():
    # the first move, before any correction lands, may go either way
    errors = decaying().copy()
    errors[1] = errors[0] + 2e-12
    assert loop.sign_ok(errors, step) == 1


def test_stalled_loop_not_corrected():
    errors = np.full(16, 50e-12)
    assert loop.sign_ok(errors, step) == 0


def test_start_inside_lock_fails():
    with pytest.raises(loop.MeasureError):
        loop.sign_ok(np.full(16, 2e-12), step)


def test_wrong_sign_run_unsettled(table):
    errors = np.minimum(30e-12 * 1.05 ** np.arange(16), 3.5e-9)
    figures = loop.judge(table(errors, flag_cycle=None), supply)
    assert figures["sign_ok"] == 0
    assert figures["settled"] == 0


def test_flag_not_set(table):
    figures = loop.judge(table(flag_cycle=None), supply)
    assert figures["lock_flag"] == 0
    assert figures["settled"] == 0


def test_flag_too_late_for_window(table):
    # the flag rises inside the last ten cycles, so they were not all in lock
    assert loop.judge(table(flag_cycle=8), supply)["settled"] == 0


def test_gears_end_inside_window(table):
    assert loop.judge(table(), supply, gears=8)["settled"] == 0
    assert loop.judge(table(), supply, gears=5)["settled"] == 1


def test_one_cycle_outside_step(table):
    errors = decaying().copy()
    errors[-7] = 11e-12
    figures = loop.judge(table(errors), supply)
    assert figures["settled"] == 0
    assert figures["final_error_ps"] == pytest.approx(11, abs=0.3)


def test_reversed_code_order_fails():
    phases = lock_point + decaying()
    codes = 11 - np.clip(np.floor((phases - lock_point) / step) + 6, 0, 12).astype(int)
    with pytest.raises(loop.MeasureError):
        loop.fit_step(phases, codes)


def run_main(folder):
    return subprocess.run([sys.executable, os.path.join(root, "measure", "loop.py"), str(folder), str(supply)],
                          capture_output=True, text=True)


def test_run_prints_figures(tmp_path, table):
    table()
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "settled = 1" in lines
    assert "count_ok = 1" in lines


def test_missing_file_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "settled" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("")
    assert run_main(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path, table):
    path = table()
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = "4.0e-9 0.6 garbage\n"
    path.write_text("".join(lines))
    assert run_main(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path, table):
    path = table()
    text = path.read_text().replace("i(vsupply)", "i(vother)", 1)
    path.write_text(text)
    assert run_main(tmp_path).returncode != 0


def test_truncated_file_fails(tmp_path):
    time, waves = waveforms(decaying())
    keep = time < 60e-9
    write(tmp_path / "loop.dat", time[keep], {name: wave[keep] for name, wave in waves.items()})
    assert run_main(tmp_path).returncode != 0


def bench_figures(monkeypatch, errors):
    from model import bench, corners, transistor
    corner = corners.typed("tt")
    lock = -60e-12
    result = {"settled": 0, "count_ok": 1, "sign_ok": 1, "dj_ps": 2.0, "power_mw": 6.0, "lock_point_s": lock,
              "phase_s": list(lock + np.asarray(errors) * 1e-12), "fine_given": 60, "fine_used": 60,
              "preset_frequency_hz": corners.TARGET_HZ}
    monkeypatch.setattr(transistor, "run", lambda presets, directory: result)
    return bench.transistor_figures(corner, ".")


def test_unsettled_run_still_gives_figures(monkeypatch):
    # the error stalls at 15 ps, outside one step (8.6 ps), so the model is compared over the whole run
    errors = np.concatenate((np.linspace(50, 15, 10), np.full(20, 15.0)))
    figures = bench_figures(monkeypatch, errors)
    assert figures["settling_cycles"] == 30
    assert figures["initial_error_ps"] == pytest.approx(50)
    assert np.isfinite(figures["model_error_pct"])


def test_settled_run_compared_to_settling(monkeypatch):
    errors = np.concatenate((50 * 0.8 ** np.arange(20), np.zeros(10)))
    figures = bench_figures(monkeypatch, errors)
    # 50 * 0.8^k falls inside 8.6 ps from k = 8 on
    assert figures["settling_cycles"] == 10
    errors[-1] = -12.0
    assert bench_figures(monkeypatch, errors)["settling_cycles"] == 30


def test_loop_bench_runs_the_dithered_logic(monkeypatch):
    from model import bench, corners, transistor
    corner = corners.typed("tt")
    given = {}

    def run(presets, directory):
        given.update(presets)
        raise transistor.TransistorError("presets only")

    monkeypatch.setattr(transistor, "run", run)
    with pytest.raises(transistor.TransistorError):
        bench.transistor_figures(corner, ".")
    assert given["parameters"] == {"LEVELS": 8, "ALPHA_BITS": 4, "PROPORTIONAL_FRACTION": 1}
    # alpha in 1/16 code from the dithered normalisation
    assert (given["alpha"], given["rho"]) == bench.DESIGN.constants(corner)
    # the dither moves the lock point 52.3 ps later at tt
    assert given["boundary_s"] == pytest.approx((corner["tdc_boundary_ps"] + 52.3) * 1e-12)


def test_tank_frequency_without_step_is_the_plain_mean():
    edges = np.arange(100) / 4.0e9
    assert tank_frequency(edges, 0.0, 1.0, 8) == pytest.approx(4.0e9, rel=1e-12)
    assert tank_frequency(edges, 0.0, 1.0, 8, 5e-12) == pytest.approx(4.0e9 * 1.00132, rel=1e-4)
