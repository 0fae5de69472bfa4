import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dco_measure", ROOT / "measure" / "dco.py")
dco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco)

STEP = 5e-12
SEGMENT = 3e-9
INDUCTANCE = 1e-9


def simulated(frequency):
    # what a trapezoidal step of STEP makes of an LC tank at this frequency
    return np.arctan(np.pi * frequency * STEP) / (np.pi * STEP)


def sine(frequency, duration, phase=0.0):
    time = np.arange(0.0, duration, STEP)
    return time, 0.9 * np.sin(2 * np.pi * simulated(frequency) * time + phase)


def bench_codes():
    codes = [(32, 64), (63, 127)]
    for bit in range(3):
        codes += [(63, 127 - (1 << bit)), (63, 127)]
    codes += [(63, level * 8 + 7) for level in range(14, -1, -1)]
    codes += [(63 - (1 << bit), 127) for bit in range(6)]
    codes += [(0, 127), (0, 0)]
    return codes


def tank_capacitance():
    # fixed part, coarse units of 8.7 fF a weight, fine units of 0.2 fF a weight
    rng = np.random.default_rng(3)
    fixed = 1.27e-12
    coarse = [8.7e-15 * 2**bit * (1 + 0.02 * rng.standard_normal()) for bit in range(6)]
    fine = [0.2e-15 * weight for weight in (1, 2, 4)]
    fine += [1.6e-15 * (1 + 0.03 * rng.standard_normal()) for _ in range(15)]
    return fixed, np.array(coarse + fine)


def tank_frequency(fixed, units, state):
    # the coarse bank lowers the amplitude, which adds capacitance and shrinks the fine units
    coarse = state[:6] @ units[:6]
    fine = state[6:] @ units[6:]
    total = fixed + coarse + 4e9 * coarse**2 + (1 - 100e9 * coarse) * fine
    return 1.0 / (2 * np.pi * np.sqrt(INDUCTANCE * total))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data)


def synthetic_run(folder, slope_ppm_k=-20.0, pushing_hz_v=-170e6, drift_ppm=0.0, least=(25, 0.35),
                  common_mode_slope=0.6):
    fixed, units = tank_capacitance()
    codes = bench_codes()
    time = np.arange(0.0, len(codes) * SEGMENT + 0.4e-9, STEP)
    # ckr falls 0.2 ns into a segment and the register follows 0.15 ns later
    segment = np.clip(((time - 0.35e-9) // SEGMENT).astype(int), 0, len(codes) - 1)
    clock = np.minimum((time // SEGMENT).astype(int), len(codes) - 1)
    states = np.array([dco.unit_states(*code) for code in codes])
    frequency = np.array([tank_frequency(fixed, units, state) for state in states])

    # a bias that settles slowly after the jump off the middle code
    since = np.maximum(time - SEGMENT, 0.0)
    drift = np.where(time > SEGMENT, drift_ppm * 1e-6 * np.exp(-since / 20e-9), 0.0)
    phase = 2 * np.pi * np.cumsum(simulated(frequency[segment] * (1 + drift))) * STEP

    # one side swings 0.45 V peak about 0.65 V, except in one segment
    amplitude = np.where(segment == least[0], least[1], 0.45)
    columns = {"time": time, "vd": 0.9 * np.sin(phase), "v(p)": 0.65 + amplitude * np.sin(phase),
               "supply": np.full_like(time, 1.2), "idd": np.full_like(time, 3e-3)}
    for index, name in enumerate(dco.UNITS):
        columns[name] = 1.2 * (1 - states[segment, index])
    columns["tsense"] = np.full_like(time, 27.0)
    into = time - clock * SEGMENT
    columns["ckr"] = np.where((clock > 0) & (into >= 0.2e-9) & (into < 0.7e-9), 0.0, 1.2)
    write_table(folder / "dco.data", columns)

    warm_time, warm_vd = sine(frequency[0] * (1 + 10 * slope_ppm_k * 1e-6), SEGMENT)
    write_table(folder / "dco_warm.data",
                {"time": warm_time, "vd": warm_vd, "tsense": np.full_like(warm_time, 37.0)})

    pushed_time, pushed_vd = sine(frequency[0] + 0.03 * pushing_hz_v, SEGMENT)
    pushed_p = 0.65 + 0.03 * common_mode_slope + 0.45 * pushed_vd / 0.9
    write_table(folder / "dco_pushed.data",
                {"time": pushed_time, "vd": pushed_vd, "v(p)": pushed_p, "supply": np.full_like(pushed_time, 1.23)})
    return fixed, units


def read_run(folder):
    return [dco.read_table(folder / name) for name in ("dco.data", "dco_warm.data", "dco_pushed.data")]


def synthetic_bands(fixed, units):
    return np.array([[tank_frequency(fixed, units, dco.unit_states(coarse, fine))
                      for fine in range(128)] for coarse in range(64)])


def test_frequency_of_a_sine():
    time, signal = sine(4.0e9, 3e-9, 0.3)
    assert dco.frequency(time, signal, 0.5e-9, 2.9e-9) == pytest.approx(4.0e9, rel=1e-5)
    time, signal = sine(2.1e9, 3e-9)
    assert dco.frequency(time, signal, 0.0, 3e-9) == pytest.approx(2.1e9, rel=1e-5)


def test_step_correction_is_applied():
    time = np.arange(0.0, 3e-9, STEP)
    plain = 0.9 * np.sin(2 * np.pi * 4.4e9 * time)
    assert dco.frequency(time, plain, 0.5e-9, 2.9e-9) / 4.4e9 - 1 == pytest.approx(0.0016, rel=0.05)


def test_too_few_cycles_fail():
    time, signal = sine(4.0e9, 3e-9)
    with pytest.raises(dco.MeasureError):
        dco.frequency(time, signal, 0.0, 0.5e-9)


def test_whole_run_against_the_tank(tmp_path):
    fixed, units = synthetic_run(tmp_path)
    results = dco.figures(*read_run(tmp_path))

    bands = synthetic_bands(fixed, units)
    assert results["f_high_ghz"] == pytest.approx(bands[63, 127] / 1e9, rel=2e-6)
    assert results["f_low_ghz"] == pytest.approx(bands[0, 0] / 1e9, rel=2e-6)
    assert results["slope_ppm_k"] == pytest.approx(-20.0, abs=0.5)
    assert results["fine_step_khz"] == pytest.approx(np.max(np.diff(bands, axis=1)) / 1e3, rel=0.02)
    assert abs(results["model_error_ppm"]) < 10.0

    inside = [coarse for coarse in range(64) if bands[coarse, 0] <= 4e9 <= bands[coarse, -1]]
    margins = [min(4e9 - bands[coarse, 0], bands[coarse, -1] - 4e9) for coarse in inside]
    assert results["band_code"] == inside[int(np.argmax(margins))]
    assert results["cover_mhz"] == pytest.approx(max(margins) / 1e6, abs=0.05)
    band = results["band_code"]
    assert results["kdco_khz"] == pytest.approx((bands[band, -1] - bands[band, 0]) / 127e3, rel=0.01)
    assert abs(bands[band, results["fine_code"]] - 4e9) <= 0.5 * np.max(np.diff(bands[band])) + 1.0
    steps = np.diff(bands, axis=1)
    assert results["dnl_lsb"] == pytest.approx(np.max(steps.max(axis=1) / steps.mean(axis=1)), rel=0.02)
    assert results["pushing_mhz_v"] == pytest.approx(-170.0, rel=0.01)
    assert results["swing_min_v"] == pytest.approx(0.70, abs=0.005)


def test_least_swing_in_any_segment(tmp_path):
    synthetic_run(tmp_path, least=(3, 0.3))
    assert dco.figures(*read_run(tmp_path))["swing_min_v"] == pytest.approx(0.60, abs=0.005)
    synthetic_run(tmp_path, least=(30, 0.4))
    assert dco.figures(*read_run(tmp_path))["swing_min_v"] == pytest.approx(0.80, abs=0.005)


def test_pushing_has_its_sign(tmp_path):
    synthetic_run(tmp_path, pushing_hz_v=80e6)
    assert dco.figures(*read_run(tmp_path))["pushing_mhz_v"] == pytest.approx(80.0, rel=0.02)


@pytest.mark.parametrize("slope", [0.6, -0.2, 1.1])
def test_common_mode_slope_has_its_sign_and_size(tmp_path, slope):
    synthetic_run(tmp_path, common_mode_slope=slope)
    assert dco.figures(*read_run(tmp_path))["common_mode_slope"] == pytest.approx(slope, abs=0.02)


def test_pushed_run_without_its_tank_node_fails(tmp_path):
    synthetic_run(tmp_path)
    table, warm, pushed = read_run(tmp_path)
    del pushed["v(p)"]
    with pytest.raises(dco.MeasureError):
        dco.figures(table, warm, pushed)


def test_drift_of_the_bias_is_taken_out(tmp_path):
    fixed, units = synthetic_run(tmp_path, drift_ppm=40.0)
    results = dco.figures(*read_run(tmp_path))
    steps = np.diff(synthetic_bands(fixed, units), axis=1)
    assert results["dnl_lsb"] == pytest.approx(np.max(steps.max(axis=1) / steps.mean(axis=1)), rel=0.02)
    assert results["fine_step_khz"] == pytest.approx(np.max(steps) / 1e3, rel=0.02)


def test_pushed_run_without_a_supply_step_fails(tmp_path):
    synthetic_run(tmp_path)
    table, warm, pushed = read_run(tmp_path)
    pushed["supply"] = np.full_like(pushed["time"], 1.2)
    with pytest.raises(dco.MeasureError):
        dco.figures(table, warm, pushed)


def test_run_without_a_second_reference_fails(tmp_path):
    synthetic_run(tmp_path)
    table, warm, pushed = read_run(tmp_path)
    runs = dco.segments(table)
    states = np.array([state for _, _, state in runs], dtype=float)
    times = np.array([np.mean(dco.window(a, b)) for a, b, _ in runs])
    off = np.nonzero(np.all(states == 0, axis=1))[0]
    keep = np.setdiff1d(np.arange(len(runs)), off[1:])
    with pytest.raises(dco.MeasureError):
        dco.remove_drift(times[keep], states[keep], np.full(len(keep), 4e9))


def test_differential_nonlinearity_in_both_orders():
    even = np.array([[1.0, 2.0, 3.0, 4.0], [10.0, 12.0, 14.0, 16.0]])
    assert dco.differential_nonlinearity(even) == pytest.approx(1.0)
    uneven = np.array([[1.0, 2.0, 3.0, 4.0], [10.0, 11.0, 14.0, 16.0]])
    assert dco.differential_nonlinearity(uneven) == pytest.approx(1.5)
    assert dco.differential_nonlinearity(uneven[::-1]) == pytest.approx(1.5)
    assert dco.differential_nonlinearity(uneven[:, ::-1]) == pytest.approx(1.5)


def test_least_overlap_in_both_orders():
    bands = np.array([[3.90e9, 3.93e9], [3.92e9, 3.95e9], [3.94e9, 3.97e9]])
    assert dco.least_overlap(bands) == pytest.approx(100 / 3, rel=1e-6)
    uneven = np.array([[3.90e9, 3.93e9], [3.91e9, 3.94e9], [3.935e9, 3.965e9]])
    assert dco.least_overlap(uneven) == pytest.approx(100 / 6, rel=1e-6)
    assert dco.least_overlap(uneven[::-1]) == pytest.approx(100 / 6, rel=1e-6)


def test_largest_step_in_both_orders():
    rows = np.array([[1.0, 2.0, 3.0], [1.0, 1.5, 4.0]])
    assert dco.largest_step(rows) == pytest.approx(2.5)
    assert dco.largest_step(rows[::-1]) == pytest.approx(2.5)
    assert dco.largest_step(rows[:, ::-1]) == pytest.approx(2.5)


def test_cover_picks_the_best_band_in_both_orders():
    bands = np.array([[3.99e9, 4.02e9], [3.995e9, 4.025e9]])
    margin, band = dco.cover(bands)
    assert (margin, band) == (pytest.approx(10e6), 0)
    margin, band = dco.cover(bands[::-1])
    assert (margin, band) == (pytest.approx(10e6), 1)


def test_cover_is_negative_outside_every_band():
    margin, _ = dco.cover(np.array([[4.01e9, 4.04e9], [3.95e9, 3.98e9]]))
    assert margin == pytest.approx(-10e6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dco.MeasureError):
        dco.read_table(tmp_path / "dco.data")


def test_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path)
    text = (tmp_path / "dco.data").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "dco.data").write_text("\n".join(text) + "\n")
    with pytest.raises(dco.MeasureError):
        dco.read_table(tmp_path / "dco.data")


def test_truncated_run_fails(tmp_path):
    synthetic_run(tmp_path)
    lines = (tmp_path / "dco.data").read_text().splitlines()
    (tmp_path / "dco.data").write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(dco.MeasureError):
        dco.figures(*read_run(tmp_path))


def test_missing_pushed_run_fails(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path)
    (tmp_path / "dco_pushed.data").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() == 1
    assert "=" not in capsys.readouterr().out


def test_band_ends_of_the_fitted_tank(tmp_path, monkeypatch, capsys):
    fixed, units = synthetic_run(tmp_path)
    bands = synthetic_bands(fixed, units)
    ends = dco.band_ends(dco.read_table(tmp_path / "dco.data"))
    assert ends.shape == (64, 2)
    assert ends[:, 0] == pytest.approx(bands[:, 0], rel=2e-6)
    assert ends[:, 1] == pytest.approx(bands[:, 127], rel=2e-6)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main(["bands"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [int(row[0]) for row in rows] == list(range(64))
    assert float(rows[63][2]) == pytest.approx(bands[63, 127], rel=2e-6)
    assert float(rows[0][1]) == pytest.approx(bands[0, 0], rel=2e-6)


def test_band_ends_without_data_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main(["bands"]) == 1
    assert capsys.readouterr().out == ""


def bench_text():
    return (ROOT / "benches" / "dco.sp").read_text()


def test_corner_run_keeps_the_register():
    deck = dco.bench_deck(bench_text(), "/h/header.spice", "/h/cells.spice", sample=False)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert re.search(r"(?m)^xdut .* dco$", deck)
    assert "dco_banks" not in deck
    assert "$ROOT" not in deck and f".include {ROOT}/spice/dco.sp" in deck


def test_sample_runs_the_bank_inverters():
    deck = dco.bench_deck(bench_text(), "/h/header.spice", "/h/cells.spice", sample=True)
    assert re.search(r"(?m)^xdut .* dco_banks$", deck)
    assert not re.search(r"(?m)^xdut .* dco$", deck)
    assert f".include {ROOT}/benches/dco_banks.sp" in deck


def test_sample_without_one_instance_fails():
    text = bench_text().replace(" dco\n", " dco_tank\n")
    with pytest.raises(dco.MeasureError):
        dco.bench_deck(text, "/h/header.spice", "/h/cells.spice", sample=True)
    twice = re.sub(r"(?m)^(xdut .*)$", r"\1\n\1", bench_text())
    with pytest.raises(dco.MeasureError):
        dco.bench_deck(twice, "/h/header.spice", "/h/cells.spice", sample=True)


def test_run_without_the_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert dco.main(["run"]) == 1
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "run.sp").exists()
