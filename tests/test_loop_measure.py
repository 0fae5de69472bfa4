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


def test_overshoot_past_the_lock_point_corrected():
    # the ff step run of runs/loop.md: past the lock point at cycle 5, then back toward it
    errors = 1e-12 * np.array([52.11, 52.24, 48.46, 32.63, 8.17, -11.60, -18.84, -20.16, -16.88, -11.42,
                               -4.84, 0.98, 4.12, 6.20, 5.0, 3.0])
    assert loop.sign_ok(errors, 6.46e-12) == 1
    assert loop.sign_ok(-errors, 6.46e-12) == 1


def test_turning_away_before_the_lock_point():
    errors = 1e-12 * np.array([52.11, 52.24, 48.46, 32.63, 40.0, 20.0, -11.60, -18.84, -20.16, -16.88, -11.42,
                               -4.84, 0.98, 4.12, 6.20, 5.0])
    assert loop.sign_ok(errors, 6.46e-12) == 0
    assert loop.sign_ok(-errors, 6.46e-12) == 0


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


def step_result(errors, lock=-60e-12):
    return {"settled": 1, "count_ok": 1, "sign_ok": 1, "dj_ps": 9.0, "power_mw": 6.0, "lock_point_s": lock,
            "phase_s": list(lock + np.asarray(errors) * 1e-12), "fine_given": 38, "fine_used": 38,
            "preset_frequency_hz": 4.0e9}


def bench_figures(monkeypatch, errors, phase_offset=0.0, code_offset=0, lock=38.4):
    """transistor_figures with both runs replaced: the run in lock repeats the model plus the given offsets."""
    from model import bench, corners, transistor
    corner = corners.typed("tt")
    given = {}

    def run(presets, directory, state=None):
        given["step"] = presets
        return step_result(errors)

    def run_locked(presets, directory, handover, state=None):
        given["locked"] = presets
        given["state"] = state = handover(lock)
        follow = bench.locked_model(dict(corner, lock_fine=lock), (state["fine"] << 16) | state["fraction"],
                                  state["ds"], state["phase_s"] * 1e12, 11)
        given["follow"] = follow
        return {"count_ok": 1, "dj_ps": 2.5, "power_mw": 6.1, "pattern_ps": 2.0, "wander_ps": 0.3, "rest_ps": 0.2,
                "settle_cycles": 0, "errors_ps": list(follow["phase_ps"] + phase_offset),
                "fine": list(follow["held"][:10] + code_offset)}

    monkeypatch.setattr(transistor, "run", run)
    monkeypatch.setattr(transistor, "run_locked", run_locked)
    return bench.transistor_figures(corner, "."), given


def test_unsettled_run_still_gives_figures(monkeypatch):
    # the error stalls at 15 ps, outside one step (8.6 ps), so the model is compared over the whole run
    errors = np.concatenate((np.linspace(50, 15, 10), np.full(20, 15.0)))
    figures, _ = bench_figures(monkeypatch, errors)
    assert figures["settling_cycles"] == 30
    assert figures["initial_error_ps"] == pytest.approx(50)
    assert np.isfinite(figures["model_error_pct"])


def test_settled_run_compared_to_settling(monkeypatch):
    errors = np.concatenate((50 * 0.8 ** np.arange(20), np.zeros(10)))
    figures, _ = bench_figures(monkeypatch, errors)
    # 50 * 0.8^k falls inside 8.6 ps from k = 8 on
    assert figures["settling_cycles"] == 10
    errors[-1] = -12.0
    assert bench_figures(monkeypatch, errors)[0]["settling_cycles"] == 30


def test_loop_bench_runs_the_dithered_logic(monkeypatch):
    from model import bench, corners
    corner = corners.typed("tt")
    _, given = bench_figures(monkeypatch, np.concatenate((50 * 0.8 ** np.arange(20), np.zeros(10))))
    step = given["step"]
    assert step["parameters"] == {"LEVELS": 8, "ALPHA_BITS": 4, "PROPORTIONAL_FRACTION": 1, "RESUME_GEARS": 1}
    assert step["max_step_s"] == 5e-12
    # alpha in 1/16 code from the dithered normalisation
    assert (step["alpha"], step["rho"]) == bench.DESIGN.constants(corner)
    # the dither moves the lock point 52.3 ps later at tt
    assert step["boundary_s"] == pytest.approx((corner["tdc_boundary_ps"] + 52.3) * 1e-12)
    assert step["phase_error_s"] == pytest.approx(50e-12)


def test_run_in_lock_takes_the_step_run_lock_point(monkeypatch):
    from model import bench, corners
    _, given = bench_figures(monkeypatch, np.concatenate((50 * 0.8 ** np.arange(20), np.zeros(10))))
    locked = given["locked"]
    assert locked["boundary_s"] == pytest.approx(-60e-12)
    assert locked["parameters"] == {"LEVELS": 8, "ALPHA_BITS": 4, "PROPORTIONAL_FRACTION": 1}
    assert locked.get("max_step_s", 2.5e-12) == 2.5e-12
    state = given["state"]
    # the model's state after the gears from the step run's start (code 38, the deck's lock code 38),
    # mapped onto the lock code of the run in lock, 38.4
    track = bench.resume_model(corners.typed("tt"), 38.4, 50.0, 38.4, 140)
    assert state["cycle"] == 128
    assert (state["fine"] << 16) | state["fraction"] == track["integ"][127]
    assert state["ds"] == track["ds"][127]
    assert state["fine"] == pytest.approx(38.4, abs=1.5)
    assert state["phase_s"] == pytest.approx(track["phase_ps"][128] * 1e-12)


def test_locked_model_starts_where_the_model_goes_on():
    from model import bench, corners
    corner = dict(corners.typed("tt"), lock_fine=59.6)
    track = bench.resume_model(corner, 59.6, 50.0, 60, 160)
    follow = bench.locked_model(corner, int(track["integ"][127]), int(track["ds"][127]), track["phase_ps"][128], 20)
    # the same first conversion and update; after it only the code of the first period differs
    assert follow["phase_ps"][0] == pytest.approx(track["phase_ps"][128])
    assert follow["fine"][0] == track["fine"][128]
    assert follow["held"][0] == track["integ"][127] >> 16
    assert np.max(np.abs(follow["phase_ps"] - track["phase_ps"][128:148])) < 5


@pytest.mark.parametrize("phase, code", [(0.4, 0), (-0.4, 0), (0, 1), (0, -1), (1.5, 0), (-1.5, 0)])
def test_known_handover_residual(monkeypatch, phase, code):
    from model import bench
    errors = np.concatenate((50 * 0.8 ** np.arange(20), np.zeros(10)))
    figures, _ = bench_figures(monkeypatch, errors, phase_offset=phase, code_offset=code)
    assert figures["handover_phase_ps"] == pytest.approx(phase, abs=1e-9)
    assert figures["handover_code"] == pytest.approx(code, abs=1e-9)
    misses = bench.handover_misses(figures)
    assert len(misses) == int(abs(phase) > 1) + int(abs(code) > 0.5)


def test_tank_frequency_without_step_is_the_plain_mean():
    edges = np.arange(100) / 4.0e9
    assert tank_frequency(edges, 0.0, 1.0, 8) == pytest.approx(4.0e9, rel=1e-12)
    assert tank_frequency(edges, 0.0, 1.0, 8, 5e-12) == pytest.approx(4.0e9 * 1.00132, rel=1e-4)


def locked_table(tmp_path, errors, fine, columns=None, **options):
    """A run in lock: the step run's table with the bank lines of each period's fine code."""
    time, waves = waveforms(errors, **options)
    refs = start + period * np.arange(-1, len(errors))
    codes = np.zeros_like(time, dtype=int)
    for cycle, code in enumerate(fine):
        codes[time >= refs[1 + cycle] + 4.3e-9] = code
    for bit in range(3):
        waves[f"v(f{bit})"] = supply * ((codes >> bit) & 1)
    for level in range(1, 16):
        waves[f"v(t{level})"] = supply * ((codes >> 3) >= level)
    columns = loop.locked_columns if columns is None else columns
    path = tmp_path / "loop.dat"
    table = np.column_stack([time] + [waves[name] for name in columns])
    np.savetxt(path, table, header="time " + " ".join(columns), comments="", fmt="%.12e")
    return path


def in_lock(count=12):
    return 1e-12 * np.array([0.5, -0.5] * (count // 2))


def test_window_of_a_run_in_lock(tmp_path):
    fine = [60, 61, 59, 60, 60, 61, 60, 59, 60, 61, 60]
    path = locked_table(tmp_path, in_lock(), fine)
    figures = loop.judge_window(path, supply, lock_point, start)
    assert figures["cycles"] == 12
    assert figures["count_ok"] == 1
    assert figures["errors_ps"] == pytest.approx(list(in_lock() * 1e12), abs=0.05)
    # the codes of the ten window periods, the second conversion's on
    assert figures["fine"] == fine[1:11]
    assert figures["dj_ps"] == pytest.approx(0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(12, rel=1e-3)


def test_window_errors_against_the_given_lock_point(tmp_path):
    path = locked_table(tmp_path, in_lock(), [60] * 11)
    for shift in (2e-12, -3e-12):
        errors = loop.judge_window(path, supply, lock_point + shift, start)["errors_ps"]
        assert errors == pytest.approx(list((in_lock() - shift) * 1e12), abs=0.05)


def test_window_code_of_high_thermometer_levels(tmp_path):
    path = locked_table(tmp_path, in_lock(), [127] * 5 + [0] * 6)
    assert loop.judge_window(path, supply, lock_point, start)["fine"] == [127] * 4 + [0] * 6


def test_window_with_a_slip(tmp_path):
    assert loop.judge_window(locked_table(tmp_path, in_lock(), [60] * 11, extra_cycle=5), supply, lock_point,
                             start)["count_ok"] == 0


def test_window_split_of_a_known_pattern(tmp_path):
    # 1.2 ps late on the third edge after every REF edge, nothing else
    pattern = lambda ticks: 1.2e-12 * ((ticks - 16) % 16 == 3)  # noqa: E731
    figures = loop.judge_window(locked_table(tmp_path, in_lock(), [60] * 11, tie_rise=pattern), supply, lock_point, start)
    assert figures["dj_ps"] == pytest.approx(1.2, abs=0.05)
    assert figures["pattern_ps"] == pytest.approx(1.2 * 15 / 16, abs=0.1)
    assert figures["wander_ps"] == pytest.approx(0, abs=0.1)


def test_window_needs_the_bank_lines(tmp_path):
    path = locked_table(tmp_path, in_lock(), [60] * 11, columns=loop.columns)
    with pytest.raises(loop.MeasureError):
        loop.judge_window(path, supply, lock_point, start)


def test_window_too_short_fails(tmp_path):
    path = locked_table(tmp_path, in_lock(10), [60] * 10)
    with pytest.raises(loop.MeasureError):
        loop.judge_window(path, supply, lock_point, start)


def test_broken_thermometer_fails():
    time = np.linspace(0, 20e-9, 100)
    waves = {name: np.zeros_like(time) for name in loop.fine_lines}
    waves["v(t3)"] = np.full_like(time, supply)
    with pytest.raises(loop.MeasureError):
        loop.fine_codes(time, waves, supply, [1e-9])
    waves["v(t1)"] = waves["v(t2)"] = np.full_like(time, supply)
    assert list(loop.fine_codes(time, waves, supply, [1e-9])) == [24]
    with pytest.raises(loop.MeasureError):
        loop.fine_codes(time, waves, supply, [15e-9])


def split_errors(pattern, wander, rest_at=None, rest=0.0):
    errors = np.tile(pattern, len(wander)) + np.repeat(wander, len(pattern))
    if rest_at is not None:
        errors[rest_at] += rest
    return errors


def test_split_of_known_parts():
    pattern = np.zeros(16)
    pattern[2], pattern[5] = 1.0, -0.5
    wander = np.linspace(0, 0.8, 10)
    split = loop.split_tie(split_errors(pattern, wander))
    assert split["pattern"] == pytest.approx(1.5)
    assert split["wander"] == pytest.approx(0.8)
    assert split["rest"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_split_rest_either_sign(sign):
    split = loop.split_tie(split_errors(np.zeros(16), np.zeros(10), rest_at=37, rest=sign * 2.0))
    # one edge off by 2: its period's mean moves by 2/16, its place in the pattern by 15/16 of 2/10
    assert split["wander"] == pytest.approx(2 / 16)
    assert split["pattern"] == pytest.approx(2 / 10)
    assert split["rest"] == pytest.approx(2 * (15 / 16) * (9 / 10) + 2 * (15 / 16) / 10, abs=1e-9)


def test_split_ignores_a_part_period():
    errors = np.concatenate((split_errors(np.zeros(16), np.zeros(10)), [5.0]))
    assert loop.split_tie(errors) == {"pattern": 0.0, "wander": 0.0, "rest": 0.0}


def test_split_needs_two_periods():
    with pytest.raises(loop.MeasureError):
        loop.split_tie(np.zeros(20))


@pytest.mark.parametrize("phase, code", [(0.7, 0.2), (-0.7, -0.2), (-1.4, 0.6)])
def test_known_handover(phase, code):
    model_phases = np.array([1.0, -2.0, 0.5, 3.0])
    model_codes = np.array([60, 61, 59, 60])
    residual = loop.handover(model_phases + phase, model_codes + code, model_phases, model_codes)
    assert residual == pytest.approx((phase, code))


def test_handover_mean_not_first_value():
    # only the mean counts: a first value 4 ps off balanced by the others
    assert loop.handover([4.0, -4.0, 0.0, 0.0], [60, 60], [0.0] * 4, [60, 60])[0] == pytest.approx(0)


@pytest.mark.parametrize("phases, codes, model_phases, model_codes", [
    ([1.0, 2.0], [60], [1.0], [60]),
    ([], [60], [], [60]),
    ([1.0], [60, 61], [1.0], [60]),
    ([float("nan")], [60], [1.0], [60]),
])
def test_garbled_handover_fails(phases, codes, model_phases, model_codes):
    with pytest.raises(loop.MeasureError):
        loop.handover(phases, codes, model_phases, model_codes)
