import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import divider  # noqa: E402

VDD = 1.2
STEP = 2e-12
END = 31e-9
EDGE = 20e-12
DIV2_DELAY = 70e-12
RIPPLE_DELAY = 60e-12
RATES = {"a": 3.4e9, "b": 4.0e9, "c": 4.6e9, "h": 4.6e9, "l": 4.6e9}
MARGIN_STEPS = [6e-9, 11e-9, 16e-9, 21e-9, 26e-9]


def ramp(time, toggles, start_high=False):
    """Rail-to-rail signal that toggles at the given times with EDGE ramps."""
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for moment in np.sort(toggles):
        points_t += [moment, moment + EDGE]
        points_v += [points_v[-1], 0.0 if level else VDD]
        level = not level
    return np.interp(time, points_t, points_v)


def pwl(time, edges, start_high=False):
    return ramp(time, np.asarray(edges), start_high)


def tank(time, frequency):
    return VDD / 2 + 0.45 * np.sin(2 * np.pi * frequency * time)


def tank_edges(frequency, rising):
    period = 1 / frequency
    first = 0.0 if rising else period / 2
    return np.arange(first, END, period)


def toggle_on(edges, delay, start):
    return edges[edges > start] + delay


def rises_of(toggles, start_high=False):
    """Rising edges of a signal that starts low and toggles at toggles."""
    return toggles[0::2] if not start_high else toggles[1::2]


def divider_outputs(frequency, enable_rise, div2_edge_rising=False, extra_stage=False):
    falls = tank_edges(frequency, rising=div2_edge_rising)
    div2 = toggle_on(falls, DIV2_DELAY, enable_rise)
    stages = [div2]
    for _ in range(4 + int(extra_stage)):
        stages.append(rises_of(stages[-1]) + RIPPLE_DELAY)
    return stages


def output_divider(frequency, enable, select):
    """Retimed /2 or /3: high for ratio - 1 DCO cycles, low for one."""
    edges = tank_edges(frequency, rising=True)
    toggles = []
    level = False
    count = 0
    for moment in edges:
        if not enable(moment):
            new, count = False, 0
        else:
            ratio = 3 if select(moment) else 2
            count = (count + 1) % ratio
            new = count != 0
        if new != level:
            toggles.append(moment + 50e-12)
            level = new
    return np.array(toggles)


def level_function(edges):
    edges = np.sort(np.asarray(edges))

    def level(moment):
        return bool(np.sum(edges < moment) % 2)
    return level


def sweep_edges(base, turn):
    step, off = 1.6e-9, 1.1e-9
    enable = [base - 1e-9]
    for start, count in ((base, 5), (base + 9e-9, 8)):
        for k in range(count):
            enable += [start + k * step, start + k * step + off]
    select = [10.5e-9, turn] + [turn + k * 1.05e-9 for k in range(1, 6)]
    return enable, select


def margin_pair(time, table, fails_from=None):
    """Margin pair at 4.6 GHz: supply steps down 25 mV at each of MARGIN_STEPS."""
    levels = VDD - 0.025 * np.searchsorted(MARGIN_STEPS, time)
    table["v(vddm)"] = levels
    select_edges = [3.5e-9, 6e-9, 8.5e-9, 11e-9, 13.5e-9, 16e-9, 18.5e-9, 21e-9, 23.5e-9, 26e-9, 28.5e-9]
    table["v(selm)"] = pwl(time, select_edges) * levels / VDD
    enable = 1.5e-9
    table["v(pm)"] = tank(time, 4.6e9)
    stages = divider_outputs(4.6e9, enable)
    out = output_divider(4.6e9, level_function([enable]), level_function(select_edges))
    if fails_from is not None:
        out = out[out < fails_from]
    table["v(div2m)"] = ramp(time, stages[0]) * levels / VDD
    table["v(c1m)"] = ramp(time, stages[1]) * levels / VDD
    table["v(outm)"] = ramp(time, out) * levels / VDD


def build_table(mutate=None):
    time = np.arange(0, END, STEP)
    table = {"time": time}
    enable_edges = [1.5e-9]
    select_edges = [10e-9, 20e-9]
    table["v(en)"] = pwl(time, enable_edges)
    table["v(sel)"] = pwl(time, select_edges)
    options = mutate or {}
    for name, frequency in RATES.items():
        tank_name, div2_name, div_name, ratio, out_name = divider.GROUPS[name]
        table[tank_name] = tank(time, frequency)
        stages = divider_outputs(frequency, enable_edges[0],
                                 div2_edge_rising=options.get("rising_div2", False),
                                 extra_stage=options.get("extra_stage", False) and name == "b")
        table[div2_name] = ramp(time, stages[0])
        table[div_name] = ramp(time, stages[-1] if ratio == 32 else stages[1])
        if name == "b":
            for column, toggles in zip(divider.RIPPLE, stages[1:4]):
                table[column] = ramp(time, toggles)
        out = output_divider(frequency, level_function(enable_edges), level_function(select_edges))
        table[out_name] = ramp(time, out)
    table["v(pd)"] = tank(time, 4e9)
    margin_pair(time, table, options.get("margin_fails_from"))
    for copy in range(divider.SWEEP_COPIES):
        enable, select = sweep_edges(2e-9 + copy * 10e-12, 24.5e-9 + copy * 10e-12)
        table[f"v(xs{copy}.en)"] = pwl(time, enable)
        table[f"v(xs{copy}.sel)"] = pwl(time, select)
        running = level_function(enable)
        if options.get("never_stops") and copy == 0:
            running = level_function(enable[:1])
        out = output_divider(4e9, running, level_function(select))
        table[f"v(outs{copy})"] = ramp(time, out)
    table["i(vsupply32)"] = np.full_like(time, -0.5e-3)
    table["i(vsupplyout)"] = np.full_like(time, -0.25e-3)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


@pytest.fixture(scope="module")
def clean():
    return build_table()


def test_clean_run_has_no_errors_or_glitches(clean):
    figures, _ = divider.analyse(clean, VDD)
    assert figures["errors"] == 0
    assert figures["glitches"] == 0


def test_delays_are_timed_from_the_falling_tank_edge(clean):
    figures, _ = divider.analyse(clean, VDD)
    assert figures["delay_div2_ps"] == pytest.approx((DIV2_DELAY + EDGE / 2) * 1e12, abs=1)
    assert figures["delay_div_ps"] == pytest.approx(
        (DIV2_DELAY + EDGE / 2 + 4 * RIPPLE_DELAY) * 1e12, abs=2)


def test_rising_edge_divider_reads_half_a_period_late():
    figures, _ = divider.analyse(build_table({"rising_div2": True}), VDD)
    assert figures["delay_div2_ps"] == pytest.approx((DIV2_DELAY + EDGE / 2) * 1e12 + 125, abs=1)


def test_margin_of_a_clean_pair_is_the_last_step(clean):
    figures, notes = divider.analyse(clean, VDD)
    assert figures["supply_margin_mv"] == pytest.approx(125)
    assert any("lower bound" in note for note in notes)


@pytest.mark.parametrize("fails_from, margin", [(17e-9, 50), (12e-9, 25), (22e-9, 75), (3e-9, 0)])
def test_margin_stops_at_the_first_failing_step(fails_from, margin):
    figures, _ = divider.analyse(build_table({"margin_fails_from": fails_from}), VDD)
    assert figures["supply_margin_mv"] == pytest.approx(margin)
    assert figures["errors"] == 0


def test_margin_pair_errors_stay_out_of_the_ratio_errors():
    figures, _ = divider.analyse(build_table({"margin_fails_from": 8e-9}), VDD)
    assert figures["errors"] == 0
    assert figures["supply_margin_mv"] == 25


def test_margin_supply_that_does_not_step_down_fails(clean):
    table = dict(clean)
    table["v(vddm)"] = VDD + 0.025 * np.searchsorted(MARGIN_STEPS, table["time"])
    with pytest.raises(divider.MeasureError):
        divider.analyse(table, VDD)


def test_power_from_supply_current(clean):
    figures, _ = divider.analyse(clean, VDD)
    assert figures["power_div32_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["power_outdiv_mw"] == pytest.approx(0.3, rel=1e-6)


def test_divide_by_64_is_an_error():
    figures, _ = divider.analyse(build_table({"extra_stage": True}), VDD)
    assert figures["errors"] >= 2


def test_output_that_ignores_standby_is_an_error():
    figures, _ = divider.analyse(build_table({"never_stops": True}), VDD)
    assert figures["errors"] >= 5


def test_short_pulse_is_one_glitch(clean):
    table = dict(clean)
    out = table["v(outs2)"].copy()
    time = table["time"]
    start = 2.6e-9  # copy 2 is in standby from 2.02 to 3.12 ns
    out = np.maximum(out, np.interp(time, [start, start + 10e-12, start + 70e-12, start + 80e-12],
                                    [0, VDD, VDD, 0], left=0, right=0))
    table["v(outs2)"] = out
    figures, _ = divider.analyse(table, VDD)
    assert figures["glitches"] == 1


def test_runt_is_one_glitch(clean):
    table = dict(clean)
    out = table["v(outc)"].copy()
    time = table["time"]
    low = np.where((time > 6.0e-9) & (out < 0.1))[0][0]
    start = time[low]
    bump = np.interp(time, [start, start + 30e-12, start + 60e-12], [0, 0.5, 0], left=0, right=0)
    table["v(outc)"] = out + bump
    figures, _ = divider.analyse(table, VDD)
    assert figures["glitches"] == 1


def test_pulse_of_one_period_is_not_a_glitch():
    time = np.arange(0, 5e-9, STEP)
    wave = ramp(time, np.array([1e-9, 1.25e-9, 2e-9, 2.5e-9]))
    assert divider.pulse_glitches(time, wave, VDD, 250e-12, 0.5e-9) == 0
    wave = ramp(time, np.array([1e-9, 1.18e-9]))
    assert divider.pulse_glitches(time, wave, VDD, 250e-12, 0.5e-9) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(divider.MeasureError):
        divider.read_table(str(tmp_path / "divider.txt"))


def test_garbled_number_fails(tmp_path, clean):
    path = tmp_path / "divider.txt"
    write_table(path, {name: values[:50] for name, values in clean.items()})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(divider.MeasureError):
        divider.read_table(str(path))


def test_not_a_number_fails(tmp_path, clean):
    path = tmp_path / "divider.txt"
    short = {name: values[:50].copy() for name, values in clean.items()}
    short["v(outb)"][20] = np.nan
    write_table(path, short)
    with pytest.raises(divider.MeasureError):
        divider.read_table(str(path))


def test_missing_column_fails(tmp_path, clean):
    path = tmp_path / "divider.txt"
    short = {name: values[:50] for name, values in clean.items() if name != "v(divb)"}
    write_table(path, short)
    with pytest.raises(divider.MeasureError):
        divider.read_table(str(path))


def test_dead_tank_fails(clean):
    table = dict(clean)
    table["v(pc)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(divider.MeasureError):
        divider.analyse(table, VDD)


def test_script_exits_non_zero_without_data(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "measure", "divider.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, script], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def run_script(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "measure", "divider.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path, clean):
    write_table(tmp_path / "divider.txt", clean)
    write_table(tmp_path / "divider_low.txt", clean)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "glitches = 0" in result.stdout
    assert "errors_low_swing = 0" in result.stdout


def test_script_fails_without_the_low_swing_run(tmp_path, clean):
    write_table(tmp_path / "divider.txt", clean)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


# the errors of either run count in the judged figures, whichever run has them
@pytest.mark.parametrize("faulty", ["divider.txt", "divider_low.txt"])
def test_errors_of_either_run_count(tmp_path, clean, faulty):
    wrong = build_table({"extra_stage": True})
    glitch = dict(wrong)
    out = glitch["v(outs2)"].copy()
    time = glitch["time"]
    start = 2.6e-9
    glitch["v(outs2)"] = np.maximum(out, np.interp(
        time, [start, start + 10e-12, start + 70e-12, start + 80e-12], [0, VDD, VDD, 0], left=0, right=0))
    expected, _ = divider.analyse(glitch, VDD)
    for name in divider.DATA_FILES.values():
        write_table(tmp_path / name, glitch if name == faulty else clean)
    figures, notes = divider.both_swings(str(tmp_path), VDD)
    assert expected["errors"] >= 2 and expected["glitches"] == 1
    assert figures["errors"] == expected["errors"]
    assert figures["glitches"] == 1
    low = expected["errors"] if faulty == "divider_low.txt" else 0
    assert figures["errors_low_swing"] == low
    assert figures["glitches_low_swing"] == (1 if low else 0)
    assert any(note.startswith("low swing: ") for note in notes)
