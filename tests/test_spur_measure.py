import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import spur  # noqa: E402
from waveforms import MeasureError  # noqa: E402

carrier = 4.0e9
offset = 125e6
step = 2.5e-12
stop = spur.WINDOW_START + spur.CYCLES * spur.PERIOD


def record(path, phase=lambda time: 0.0 * time, extra=None, length=spur.LENGTH, amplitude=0.5, supply=None,
           loads=None):
    time = np.arange(0, length, step)
    angle = 2 * np.pi * carrier * time + phase(time)
    wave = np.sin(angle) if extra is None else np.sin(angle) + extra(time)
    vdd = np.full_like(time, 1.2) if supply is None else supply(time)
    clock = np.zeros_like(time)
    if loads is not None:
        for load in loads:
            clock[(time > load - 2e-9) & (time <= load)] = 1.2
    columns = [time, amplitude * wave, -amplitude * wave, vdd, clock] + [np.zeros_like(time)] * 3
    with open(path, "w") as handle:
        handle.write("time v(p) v(n) v(vdd) v(ckr) v(ref) v(stop) v(start)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    return path


def tone(size, frequency=offset, start=0.3):
    return lambda time: size * np.sin(2 * np.pi * frequency * time + start)


# a phase tone of size beta has sidebands of beta/2
@pytest.mark.parametrize("size", [0.004, 0.01, 0.02])
def test_phase_tone_at_the_reference(tmp_path, size):
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", tone(size)))
    assert spur_dbc == pytest.approx(20 * np.log10(size / 2), abs=0.1)


def test_phase_of_the_tone_does_not_matter(tmp_path):
    readings = [spur.measure(record(tmp_path / "spur.dat", tone(0.01, start=start)))[0]
                for start in (0.0, 1.0, 2.5)]
    assert np.ptp(readings) < 0.05


# an added sideband of size a is half phase and half amplitude modulation,
# and reads a/2 as a phase sideband on either side of the carrier
@pytest.mark.parametrize("side", [-1, 1])
def test_either_sideband(tmp_path, side):
    size = 0.02
    extra = lambda time: size * np.sin(2 * np.pi * (carrier + side * offset) * time)  # noqa: E731
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", extra=extra))
    assert spur_dbc == pytest.approx(20 * np.log10(size / 2), abs=0.2)


@pytest.mark.parametrize("frequency", [62.5e6, 140.625e6, 250e6])
def test_tone_off_the_bin(tmp_path, frequency):
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", tone(0.05, frequency)))
    assert spur_dbc < 20 * np.log10(0.05 / 2) - 40


def test_frequency_offset_and_drift_are_removed(tmp_path):
    drift = lambda time: 2 * np.pi * 3e6 * time + tone(0.01)(time)  # noqa: E731
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", drift))
    assert spur_dbc == pytest.approx(20 * np.log10(0.005), abs=0.1)


def code_phase(codes, loads, step_hz=250e3):
    """Phase of a dco whose frequency steps by step_hz a code at each load,
    the bank lines moving over 0.2 ns."""
    def phase(time):
        frequency = np.zeros_like(time)
        for load, before, after in zip(loads, codes[:-1], codes[1:]):
            ramp = np.clip((time - load - spur.CODE_SETTLE + 0.2e-9) / 0.2e-9, 0, 1)
            frequency += (after - before) * step_hz * ramp
        frequency += codes[0] * step_hz
        return 2 * np.pi * np.cumsum(frequency) * step
    return phase


def test_code_pattern_alone_is_no_spur(tmp_path):
    loads = spur.load_times()
    codes = np.random.default_rng(3).integers(35, 41, len(loads) + 1)
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", code_phase(codes, loads), loads=loads))
    assert spur_dbc < -90


def test_code_pattern_with_a_tone(tmp_path):
    loads = spur.load_times()
    codes = np.random.default_rng(4).integers(35, 41, len(loads) + 1)
    pattern = code_phase(codes, loads)
    both = lambda time: pattern(time) + tone(0.004)(time)  # noqa: E731
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat", both, loads=loads))
    assert spur_dbc == pytest.approx(20 * np.log10(0.002), abs=0.2)


def test_loads_off_schedule_fail(tmp_path):
    loads = spur.load_times() + 1.5e-9
    with pytest.raises(MeasureError):
        spur.measure(record(tmp_path / "spur.dat", tone(0.01), loads=loads))


def test_clean_carrier_reads_far_below_the_row(tmp_path):
    spur_dbc, _ = spur.measure(record(tmp_path / "spur.dat"))
    assert spur_dbc < -100


def test_supply_ripple(tmp_path):
    supply = lambda time: 1.2 + 3e-3 * np.sin(2 * np.pi * offset * time) + 1e-3 * np.sin(4 * np.pi * offset * time)  # noqa: E731
    _, ripple = spur.measure(record(tmp_path / "spur.dat", supply=supply))
    assert ripple == pytest.approx(3.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.measure(tmp_path / "spur.dat")


def test_empty_file_fails(tmp_path):
    (tmp_path / "spur.dat").write_text("")
    with pytest.raises(MeasureError):
        spur.measure(tmp_path / "spur.dat")


def test_wrong_columns_fail(tmp_path):
    path = record(tmp_path / "spur.dat", tone(0.01))
    text = path.read_text().replace("v(vdd)", "v(vss)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        spur.measure(path)


def test_garbled_values_fail(tmp_path):
    path = record(tmp_path / "spur.dat", tone(0.01))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        spur.measure(path)


def test_not_a_number_fails(tmp_path):
    path = record(tmp_path / "spur.dat", tone(0.01))
    lines = path.read_text().splitlines()
    fields = lines[9000].split()
    fields[1] = "nan"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        spur.measure(path)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.measure(record(tmp_path / "spur.dat", length=stop - 1e-9))


def test_dead_tank_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.measure(record(tmp_path / "spur.dat", amplitude=0.01))


def test_missing_edges_fail(tmp_path):
    gap = lambda time: np.where((time > 30e-9) & (time < 31e-9), -2.0, 0.0)  # noqa: E731
    with pytest.raises(MeasureError):
        spur.measure(record(tmp_path / "spur.dat", extra=gap))


@pytest.mark.parametrize("switching, still, passes", [
    (-50.0, -70.0, True),
    (-70.0, -50.0, False),
    (-50.0, -55.0, False),
    (-55.0, -50.0, False),
])
def test_still_bench_must_read_ten_db_lower(switching, still, passes):
    assert (spur.floor_message(switching, still) is None) == passes


def pwl_value(line, time):
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


def level_at(text, time):
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vlevel")}
    return sum(int(pwl_value(lines[f"vlevel{bit}"], time) > 0.6) << bit for bit in range(3))


def code_at(text, time):
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vd")}
    bits = [pwl_value(lines[f"vd{bit}"], time) > 0.6 for bit in range(13)]
    fine = sum(bit << index for index, bit in enumerate(bits[:7]))
    coarse = sum(bit << index for index, bit in enumerate(bits[7:]))
    return coarse, fine


def test_stimulus_carries_the_codes_in_order():
    corner = spur.CORNERS["tt"]
    codes = [37, 39, 36, 38]
    phases = [0.5, -0.5, 1.0]
    text = spur.stimulus(codes, phases, [0, 4, 2], corner, 1.2, still=False)
    assert code_at(text, 1e-9) == (corner["coarse"], 37)
    for cycle, code in enumerate(codes[1:]):
        after = spur.FIRST_RISE + cycle * spur.PERIOD + spur.CODE_DELAY + 0.1e-9
        assert code_at(text, after) == (corner["coarse"], code)


def test_stimulus_moves_the_level_after_each_fall():
    corner = spur.CORNERS["tt"]
    levels = [3, 7, 0, 4]
    text = spur.stimulus([37, 39, 36, 38, 40], [0.5, -0.5, 1.0, 0.0], levels, corner, 1.2, still=False)
    assert level_at(text, 0.0) == 3
    for cycle, level in enumerate(levels):
        rise = spur.FIRST_RISE + cycle * spur.PERIOD
        assert level_at(text, rise) == level
        assert level_at(text, rise + spur.PERIOD / 2 + spur.LEVEL_DELAY - 0.01e-9) == level
    for cycle, level in enumerate(levels[1:]):
        fall = spur.FIRST_RISE + cycle * spur.PERIOD + spur.PERIOD / 2
        assert level_at(text, fall + spur.LEVEL_DELAY + spur.CODE_EDGE + 0.01e-9) == level


def test_still_stimulus_holds_after_the_first_load():
    corner = spur.CORNERS["tt"]
    text = spur.stimulus([37, 39, 36, 38], [0.5, -0.5, 1.0], [6, 1, 5], corner, 1.2, still=True)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    late = np.linspace(spur.STILL_AFTER + 0.1e-9, spur.LENGTH, 50)
    for name in ("vref", "vclock", "vstop"):
        assert np.ptp(pwl_value(lines[name], late)) == 0
    assert pwl_value(lines["vref"], 0.0) == pytest.approx(1.2)
    assert pwl_value(lines["vref"], spur.FIRST_RISE) == 0
    assert code_at(text, spur.LENGTH) == (corner["coarse"], 37)
    assert level_at(text, 0.0) == 6
    assert level_at(text, spur.LENGTH) == 6


ROTATION = [0, 4, 2, 6, 1, 5, 3, 7]


def pattern_text(cycles=30, level=lambda cycle: ROTATION[cycle % 8], locked=1):
    return "\n".join(f"{38 + (cycle % 3) - 1} 6 {locked} {level(cycle)} {0.1 * cycle:.4f}"
                     for cycle in range(cycles))


def test_pattern_parse():
    codes, phases, levels = spur.parse_pattern(pattern_text(), 10, 9)
    assert codes == [37, 38, 39, 37, 38, 39, 37, 38, 39, 37]
    assert phases == pytest.approx([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8])
    assert levels == [2, 6, 1, 5, 3, 7, 0, 4, 2]


@pytest.mark.parametrize("text", ["", "x 6 1 0 0.1\n" * 30, "38 6 1 0\n" * 30, "38 6 1 0.1\n" * 30,
                                  "138 6 1 0 0.1\n" * 30, pattern_text(locked=0), pattern_text(cycles=18),
                                  pattern_text(level=lambda cycle: 8), pattern_text(level=lambda cycle: "x"),
                                  pattern_text(level=lambda cycle: -1), pattern_text(level=lambda cycle: 3)])
def test_pattern_garbled_fails(text):
    with pytest.raises(MeasureError):
        spur.parse_pattern(text, 10, 9)


def test_stop_edge_at_the_lock_point():
    corner = spur.CORNERS["ss"]
    phases = [4.0, -7.5, 12.0]
    text = spur.stimulus([50, 51, 52, 53], phases, [7, 0, 3], corner, 1.14, still=False)
    line = next(line for line in text.splitlines() if line.startswith("vstop"))
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    rising = np.flatnonzero((values[:-1] == 0) & (values[1:] > 0))
    middles = (times[rising] + times[rising + 1]) / 2
    rises = spur.FIRST_RISE + spur.PERIOD * np.arange(len(phases))
    start = corner["buffer_ps"] + corner["dither_ps"]
    expected = rises + 1e-12 * (start + corner["boundary_ps"] + np.array(phases))
    assert middles == pytest.approx(expected, abs=1e-15)


def test_stimulus_sets_the_step():
    text = spur.stimulus([37, 38], [0.0], [0], spur.CORNERS["tt"], 1.2, still=False)
    assert f".csparam maxstep={spur.MAX_STEP:.6g}" in text.splitlines()


# edges of a tank slowed as a trapezoidal step of 5 ps slows it
@pytest.mark.parametrize("frequency", [3.99e9, 4.0e9, 4.02e9])
def test_tank_frequency_takes_out_the_step(frequency):
    slowed = np.arctan(np.pi * frequency * 5e-12) / (np.pi * 5e-12)
    edges = np.arange(400) / slowed
    assert spur.tank_frequency(edges, 10e-9, 90e-9, 64, 5e-12) == pytest.approx(frequency, abs=2e3)
    assert spur.tank_frequency(edges, 10e-9, 90e-9, 64, 2.5e-12) < frequency - 3e6


def test_tank_frequency_needs_edges():
    with pytest.raises(MeasureError):
        spur.tank_frequency(np.arange(40) / 4e9, 0.0, 10e-9, 64, 5e-12)


def ports(offsets_ps, corner, supply=1.2):
    """Start and stop waves whose rises lie offsets_ps apart, one pair a reference cycle."""
    time = np.arange(0, spur.FIRST_RISE + spur.PERIOD * len(offsets_ps), 1e-12)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)
    for cycle, offset_ps in enumerate(offsets_ps):
        rise = spur.FIRST_RISE + 1e-12 * (corner["buffer_ps"] + corner["dither_ps"]) + cycle * spur.PERIOD
        start += supply * np.clip((time - rise) / 40e-12 + 0.5, 0, 1) * (time < rise + 3e-9)
        late = rise + 1e-12 * offset_ps
        stop += supply * np.clip((time - late) / 40e-12 + 0.5, 0, 1) * (time < late + 3e-9)
    return time, start, stop


# the cell delays start by the level's units, so stop follows it by that much less
def test_offsets_at_the_lock_point():
    corner = spur.CORNERS["tt"]
    phases = np.linspace(-20, 20, 12)
    levels = np.array(ROTATION + ROTATION[:4])
    time, start, stop = ports(corner["boundary_ps"] + phases - levels * corner["dither_step_ps"], corner)
    errors = spur.offset_error_ps(time, start, stop, 1.2, phases, levels, corner, 0.0)
    assert len(errors) == 12
    assert np.max(np.abs(errors)) < 0.05


def test_offsets_with_the_level_added():
    corner = spur.CORNERS["ff"]
    phases = np.zeros(12)
    levels = np.array(ROTATION + ROTATION[:4])
    time, start, stop = ports(corner["boundary_ps"] + levels * corner["dither_step_ps"], corner)
    errors = spur.offset_error_ps(time, start, stop, 1.2, phases, levels, corner, 0.0)
    assert errors == pytest.approx(2 * levels * corner["dither_step_ps"], abs=0.05)


def test_offsets_of_the_wrong_sign():
    corner = spur.CORNERS["tt"]
    phases = np.zeros(12)
    time, start, stop = ports(np.full(12, -corner["boundary_ps"]), corner)
    errors = spur.offset_error_ps(time, start, stop, 1.2, phases, np.zeros(12, dtype=int), corner, 0.0)
    assert errors == pytest.approx(np.full(12, -2 * corner["boundary_ps"]), abs=0.05)


def test_offsets_without_stop_fail():
    corner = spur.CORNERS["tt"]
    time, start, _ = ports(np.zeros(12), corner)
    with pytest.raises(MeasureError):
        spur.offset_error_ps(time, start, np.zeros_like(time), 1.2, np.zeros(12), np.zeros(12, dtype=int), corner,
                             0.0)


def test_cells_that_the_netlist_lacks():
    netlist = ".subckt dco_core p n vtail en vdd vss\n.ends\n.SUBCKT Ref_Buffer a y vdd vss\n.ends\n"
    assert spur.missing_cells(netlist) == ["bias_beta", "dco_coarse_unit", "dco_fine_unit", "ref_dither",
                                           "ref_retime", "tdc_stage"]
    assert spur.missing_cells("") == spur.CELLS
    assert spur.missing_cells("".join(f".subckt {cell} a b\n.ends\n" for cell in spur.CELLS)) == []


def test_deck_includes_header_and_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in spur.CELLS))
    text = spur.deck("header.spice", str(netlist))
    lines = text.splitlines()
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert not any("xschem" in line for line in lines)
    assert "$ROOT" not in text and "$PDK_ROOT" not in text


def test_deck_with_a_cell_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in spur.CELLS[1:]))
    with pytest.raises(MeasureError, match=spur.CELLS[0]):
        spur.deck("header.spice", str(netlist))


def stepped_record(path, phase=lambda time: 0.0 * time):
    """A tank on a grid of 5 ps steps, 1 ps for 300 ps after every reference
    rise, slowed as the trapezoidal rule slows it on that grid."""
    grid = [np.arange(0, spur.FIRST_RISE, 5e-12)]
    for rise in spur.FIRST_RISE + spur.PERIOD * np.arange(int(spur.LENGTH / spur.PERIOD) + 1):
        grid += [np.arange(rise, rise + 300e-12, 1e-12), np.arange(rise + 300e-12, rise + spur.PERIOD, 5e-12)]
    time = np.unique(np.concatenate(grid))
    time = time[np.concatenate(([True], np.diff(time) > 0.5e-12)) & (time < spur.LENGTH)]
    omega = 2 * np.pi * carrier
    steps = np.diff(time)
    lag = np.concatenate(([0.0], np.cumsum(omega * (omega * steps) ** 2 / 12 * steps)))
    wave = 0.5 * np.sin(omega * time - lag + phase(time))
    zeros = np.zeros_like(time)
    with open(path, "w") as handle:
        handle.write("time v(p) v(n) v(vdd) v(ckr) v(ref) v(stop) v(start)\n")
        np.savetxt(handle, np.column_stack([time, wave, -wave, zeros + 1.2, zeros, zeros, zeros, zeros]),
                   fmt="%.12e")
    return path


def test_step_pattern_is_taken_out(tmp_path):
    path = stepped_record(tmp_path / "spur.dat")
    spur_dbc, _ = spur.measure(path)
    assert spur_dbc < -100
    time, waves = spur.read_waveforms(path, spur.COLUMNS)
    knots = spur.knots_of(time, waves["ckr"], 1.2, spur.WINDOW_START)
    raw = spur.rising_edges(time, waves["p"] - waves["n"], 0.0)
    assert spur.sideband_dbc(raw, knots) > -90


def test_tone_on_a_step_pattern(tmp_path):
    spur_dbc, _ = spur.measure(stepped_record(tmp_path / "spur.dat", tone(0.004)))
    assert spur_dbc == pytest.approx(20 * np.log10(0.002), abs=0.2)


# alpha = 16 G_ALPHA / G and rho = 4096 G_RHO / G, with G taken through the
# cell's step: 0.4724 ps a code over eight steps of 1.0562 ps at tt
def test_gains_of_the_dithered_filter():
    assert spur.gains(spur.CORNERS["tt"]) == (21, 44)
    assert spur.gains(spur.CORNERS["ss"]) == (32, 67)
    assert spur.gains(spur.CORNERS["ff"]) == (14, 29)


def test_lock_pattern_of_the_logic(tmp_path):
    corner = spur.CORNERS["tt"]
    codes, phases, levels = spur.lock_pattern(corner, str(tmp_path), 16)
    assert len(codes) == 17 and len(phases) == 16
    start = ROTATION.index(levels[0])
    assert levels == (ROTATION * 3)[start:start + 16]
    assert set(codes) <= {55, 56, 57, 58}

    # the tdc code of every cycle is the phase less the level's delay
    rows = [line.split() for line in (tmp_path / "spur_lock.txt").read_text().splitlines()]
    rows = [fields for fields in rows if len(fields) == 5]
    for fields in rows[100:]:
        level, phase = int(fields[3]), float(fields[4])
        expected = int(np.floor((phase - level * corner["dither_step_ps"]) / corner["step_ps"])) + 6
        assert int(fields[1]) == min(max(expected, 0), 12)
    held = [float(fields[4]) for fields in rows[spur.SETTLED_CYCLES:]]
    assert 0 < np.mean(held) < corner["step_ps"]
