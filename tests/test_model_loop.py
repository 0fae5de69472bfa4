import os

import numpy as np
import pytest

from model import corners, linear, loop, measure
from model.filter import Gears, PIFilter, Steering
from model.plant import BandTable, Plant, read_band_ends, tdc_code, thermometer

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def typical():
    return corners.typed("tt")


# corners

def test_typed_corners_are_complete():
    for name in ("tt", "ss", "ff"):
        corner = corners.typed(name)
        assert corner["tdc_step_ps"] > 0 and corner["runs"]["dco"] and corner["runs"]["tdc"]


def test_a_corner_without_a_figure_fails(typical):
    typical["kdco_hz"] = None
    with pytest.raises(corners.CornerError):
        corners.check(typical)
    with pytest.raises(corners.CornerError):
        corners.typed("nokit")


def test_block_figures_give_the_lock_code():
    blocks = {"corner": "tt", "tdc_step_ps": 8.6, "tdc_boundary_ps": 9.0, "dco_band": 34, "dco_fine_code": 38,
              "dco_lock_hz": 4.0e9 + 0.25 * 240e3, "dco_kdco_hz": 240e3, "dco_band_step_hz": 12e6,
              "dco_slope_ppm_k": -5.0, "pn_f2_hz": 10.0, "pn_f3_hz2": 1e6, "ref_jitter_fs": 50.0}
    corner = corners.from_blocks(blocks)
    assert corner["lock_fine"] == pytest.approx(37.75)
    assert corner["dither_step_ps"] == corners.DITHER_STEP_PS["tt"]
    with pytest.raises(corners.CornerError):
        corners.from_blocks(dict(blocks, corner="nokit"))
    quiet = {key: value for key, value in blocks.items() if key not in corners.NOISE}
    assert "pn_f2_hz" not in corners.from_blocks(quiet, noise=False)
    assert corners.from_blocks(quiet, noise=False)["lock_fine"] == pytest.approx(37.75)
    with pytest.raises(corners.CornerError):
        corners.from_blocks(quiet)
    del blocks["dco_kdco_hz"]
    with pytest.raises(corners.CornerError):
        corners.from_blocks(blocks)


# DCO

def test_tank_holds_four_gigahertz_at_the_lock_code(typical):
    plant = Plant(typical)
    tank = plant.tank
    assert tank.frequency(34, typical["lock_fine"]) == pytest.approx(4.0e9, rel=1e-12)
    assert tank.fine_gain(34, 38) == pytest.approx(typical["kdco_hz"], rel=0.01)
    assert tank.frequency(35, 38) - tank.frequency(34, 38) == pytest.approx(12.2e6, rel=0.05)
    assert tank.frequency(63, 127) == pytest.approx(typical["f_high_hz"], rel=1e-6)
    assert tank.lock_code(34) == pytest.approx(typical["lock_fine"])


def test_higher_code_is_faster_and_the_gain_grows_with_frequency(typical):
    tank = Plant(typical).tank
    assert tank.frequency(34, 39) > tank.frequency(34, 38) > tank.frequency(33, 38)
    assert tank.fine_gain(40) > tank.fine_gain(30)


def test_off_target_corner_has_no_band_at_four_gigahertz():
    tank = Plant(corners.off_target("tt")).tank
    assert all(tank.lock_code(band) is None for band in range(64))
    assert Plant(corners.gain_scaled("tt", 2.5)).tank.fine_gain(34) == pytest.approx(2.5 * 238.3e3, rel=0.02)


def band_ends(step_hz=12e6, span_hz=30e6):
    low = 3.6e9 + step_hz * np.arange(64)
    return np.column_stack([low, low + span_hz])


def test_band_table_gives_its_ends_and_the_lock_code(typical):
    table = BandTable(band_ends())
    assert table.frequency(33, 0) == pytest.approx(3.996e9, rel=1e-12)
    assert table.frequency(33, 127) == pytest.approx(4.026e9, rel=1e-12)
    code = table.lock_code(33)
    assert code == pytest.approx(127 * 4e6 / 30e6, rel=0.02)
    assert table.frequency(33, code) == pytest.approx(4.0e9, rel=1e-12)
    assert table.lock_code(34) is None and table.lock_code(32) is not None
    assert table.fine_gain(33) == pytest.approx(30e6 / 127, rel=0.01)
    plant = Plant(dict(typical, band_table=table), coarse=33, fine=0)
    assert plant.frequency() == pytest.approx(3.996e9, rel=1e-9)


def test_band_table_that_does_not_rise_fails():
    ends = band_ends()
    with pytest.raises(corners.CornerError):
        BandTable(ends[::-1])
    with pytest.raises(corners.CornerError):
        BandTable(ends[:, ::-1])
    with pytest.raises(corners.CornerError):
        BandTable(ends[:63])


def test_band_table_file_read_and_garbled_fails(tmp_path):
    ends = band_ends()
    lines = ["# band, frequency at fine code 0 and at fine code 127 (Hz)"]
    lines += [f"{band} {low:.6e} {high:.6e}" for band, (low, high) in enumerate(ends)]
    path = tmp_path / "bands.txt"
    path.write_text("\n".join(lines) + "\n")
    assert read_band_ends(path).frequency(10, 127) == pytest.approx(ends[10, 1], rel=1e-6)
    for garbled in (lines[:20] + lines[21:], lines[:5] + ["4 3.6e9"] + lines[6:], lines[:5] + ["4 3.6e9 fast"] + lines[6:]):
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(corners.CornerError):
            read_band_ends(path)
    with pytest.raises(OSError):
        read_band_ends(tmp_path / "none.txt")


def test_measured_band_tables_hold_four_gigahertz():
    for name in ("tt", "ss", "ff"):
        table = read_band_ends(os.path.join(CASES, f"dco_bands_{name}.txt"))
        assert any(table.lock_code(band) is not None for band in range(64)), name


def test_temperature_moves_the_frequency_by_the_slope(typical):
    plant = Plant(typical)
    before = plant.frequency()
    plant.set_temperature_step(40)
    assert plant.frequency() / before - 1 == pytest.approx(-5.11032e-6 * 40, rel=1e-6)


# divider and TDC

def test_tdc_codes_either_side_of_the_boundary():
    assert tdc_code(9.0 + 0.1, 8.65, 9.0) == 6
    assert tdc_code(9.0 - 0.1, 8.65, 9.0) == 5
    assert tdc_code(9.0 + 1.5 * 8.65, 8.65, 9.0) == 7
    assert tdc_code(9.0 - 1.5 * 8.65, 8.65, 9.0) == 4
    assert tdc_code(300.0, 8.65, 9.0) == 12
    assert tdc_code(-300.0, 8.65, 9.0) == 0
    assert thermometer(5) == 0b000000011111
    assert thermometer(12) == 0xFFF and thermometer(0) == 0


def test_late_div_reads_a_high_code(typical):
    late = Plant(typical, error_ps=1.5 * typical["tdc_step_ps"]).step()
    early = Plant(typical, error_ps=-1.5 * typical["tdc_step_ps"]).step()
    assert late["tdc"] == 7 and early["tdc"] == 4
    assert late["phase_ps"] == pytest.approx(1.5 * typical["tdc_step_ps"], abs=1e-6)


def test_divider_counts_thirty_two_periods(typical):
    plant = Plant(typical, fine=38)
    counts = [plant.step()["div_count"] for _ in range(64)]
    assert sum(counts) in (63, 64, 65)

    fast = Plant(typical, coarse=63, fine=127)
    edges = sum(fast.step()["div_count"] for _ in range(1000))
    assert edges == pytest.approx(1000 * typical["f_high_hz"] / 4.0e9, abs=1)


def test_phase_ramps_by_the_code_gain(typical):
    plant = Plant(typical, fine=38)
    plant.set_codes(34, 39)
    phases = [plant.step()["phase_ps"] for _ in range(12)]
    frequency = plant.tank.frequency(34, 39)
    # DIV comes earlier by one reference period less 32 DCO periods every cycle
    assert np.diff(phases[2:]) == pytest.approx(8000 * (4e9 / frequency - 1), rel=1e-6)
    assert linear.code_gain_ps(typical["kdco_hz"]) == pytest.approx(-8000 * (4e9 / (4e9 + typical["kdco_hz"]) - 1),
                                                                    rel=1e-4)


def test_code_loads_after_ref_falls(typical):
    plant = Plant(typical, fine=38)
    plant.set_codes(34, 50)
    result = plant.step()
    assert 4000 <= result["load_ps"] <= 4500
    assert result["fine"] == 50


def test_standby_stops_and_restarts_with_a_random_phase(typical):
    plant = Plant(typical, seed=5)
    plant.step()
    plant.set_enable(False)
    off = plant.step()
    assert not off["valid"] and off["div_count"] == 0 and off["q"] == 0
    errors = []
    for _ in range(200):
        plant.set_enable(False)
        plant.step()
        plant.set_enable(True)
        errors.append(plant.step()["wake_error_ps"])
    errors = np.array(errors)
    delay = typical["wake_delay_ps"]
    assert errors.min() >= delay - corners.WAKE_SPREAD_PS and errors.max() <= delay + corners.WAKE_SPREAD_PS
    assert errors.max() - errors.min() > 200


# filter

def test_filter_step_by_hand():
    # tdc 11 at tracking gains: 2e = 11, alpha e = (8 x 11 + 4) // 8 = 11 codes, rho e = 49 x 11 in 2^-13 code
    loop_filter = PIFilter(alpha=8, rho=49, preset=38)
    loop_filter.start_tracking()
    loop_filter.capture(11)
    assert loop_filter.update() == 38 + 11
    assert loop_filter.integ == 38 * 8192 + 539
    assert loop_filter.ds_acc == 539


def test_filter_holds_the_integrator_while_saturated():
    loop_filter = PIFilter(alpha=8, rho=49, preset=38)
    loop_filter.capture(12)
    # alpha x4 at saturation: (32 x 13 + 4) // 8 = 52 codes, integrator held
    assert loop_filter.update() == 38 + 52
    assert loop_filter.integ == 38 * 8192


@pytest.mark.parametrize("shift, up, down", [(2, 52, 44), (3, 104, 88)])
def test_saturated_gain_follows_its_shift(shift, up, down):
    # alpha x4 or x8 at saturation, in quarter codes and rounded: (8 << shift) x 13 at code 12, x 11 at code 0
    loop_filter = PIFilter(alpha=8, rho=49, preset=10, saturated_shift=shift)
    loop_filter.capture(12)
    assert loop_filter.update() == 10 + up
    loop_filter = PIFilter(alpha=8, rho=49, preset=120, saturated_shift=shift)
    loop_filter.capture(0)
    assert loop_filter.update() == 120 - down


def test_gear_schedule_counts():
    gears = Gears(((40, 1, 3), (60, 0, 1)))
    assert gears.shifts(0) == (1, 3) and gears.shifts(39) == (1, 3)
    assert gears.shifts(40) == (0, 1) and gears.shifts(99) == (0, 1)
    assert gears.shifts(100) == (0, 0) and gears.length == 100


def test_gear_may_set_its_saturated_shift():
    gears = Gears(((60, 2, 5, 3), (60, 0, 1)))
    assert gears.shifts(0) == (2, 5) and gears.saturated_shift(59, 2) == 3
    assert gears.saturated_shift(60, 2) == 2 and gears.saturated_shift(120, 2) == 2
    # alpha x8 at a saturated conversion in the first gear, x4 once it ends
    loop_filter = PIFilter(alpha=8, rho=49, preset=10, gears=gears)
    loop_filter.capture(12)
    assert loop_filter.update() == 10 + 104
    loop_filter = PIFilter(alpha=8, rho=49, preset=10, gears=gears)
    loop_filter.start_tracking()
    loop_filter.capture(12)
    assert loop_filter.update() == 10 + 52


def test_delta_sigma_averages_the_fraction():
    loop_filter = PIFilter(alpha=8, rho=49, preset=38)
    loop_filter.integ = int(38.25 * 8192)
    loop_filter.hold_q = True
    codes = [loop_filter.update() for _ in range(400)]
    assert np.mean(codes) == pytest.approx(38.25, abs=0.01)
    assert set(codes) == {38, 39}


def test_dither_error_is_subtracted():
    loop_filter = PIFilter(levels=8)
    # e = tdc - 6 + level / 8
    assert loop_filter.twice_error(6, 0) == 0
    assert loop_filter.twice_error(5, 4) == 2 * 8 * (-1 + 0.5)
    assert loop_filter.twice_error(7, 7) == 2 * 8 * (1 + 7 / 8)
    assert PIFilter().twice_error(5) == -1 and PIFilter().twice_error(6) == 1


# frequency steering

def steps_of(steering, codes, rho=49, slips=None):
    slips = slips or [0] * len(codes)
    steps = []
    for code, slip in zip(codes, slips):
        steering.capture(code, rho, slip)
        steps.append(steering.step if steering.steer else None)
    return steps


@pytest.mark.parametrize("code, sign", [(12, 1), (0, -1)])
def test_creep_after_thirty_two_saturated_conversions(code, sign):
    # rho x 44 in 2^-13 code, so x 8 with the integrator's 16 fractional bits
    steps = steps_of(Steering(fraction=16), [code] * 40)
    assert steps[:31] == [None] * 31
    assert steps[31:] == [sign * 49 * 44 * 8] * 9


def test_creep_restarts_after_a_conversion_in_range():
    steps = steps_of(Steering(), [12] * 31 + [6] + [0] * 31)
    assert steps == [None] * 63
    assert steps_of(Steering(), [12] * 31 + [0] * 2)[-1] == -49 * 44


def test_slips_step_by_the_slip_rate():
    # two slow slips 100 cycles apart: 1079000 x rho >> 6 in 2^-13 code
    slips = [1] + [0] * 99 + [1]
    steps = steps_of(Steering(), [6] * 101, slips=slips)
    assert steps[:100] == [None] * 100
    assert steps[100] == (1079000 * 49) >> 6
    fast = steps_of(Steering(), [6] * 101, slips=[-s for s in slips])
    assert fast[100] == -((1079000 * 49) >> 6)


def test_slips_in_turn_or_too_close_do_not_steer():
    assert steps_of(Steering(), [6] * 21, slips=[1] + [0] * 19 + [-1]) == [None] * 21
    assert steps_of(Steering(), [6] * 4, slips=[1, 0, 0, 1]) == [None] * 4


def test_steering_step_replaces_the_held_integrator():
    loop_filter = PIFilter(alpha=8, rho=49, preset=38, steering=True)
    loop_filter.start_tracking()
    for _ in range(32):
        loop_filter.capture(12)
        loop_filter.update()
    assert loop_filter.integ == 38 * 8192
    loop_filter.capture(12)
    loop_filter.update()
    assert loop_filter.integ == 38 * 8192 + 49 * 44


def test_slip_counter_counts_between_falling_edges():
    counter = loop.SlipCounter()
    # one DIV edge in each interval between falling edges, then one interval without
    steps = [[1000.0], [1000.0], [1000.0], [1000.0], [6000.0], [6000.0], [6000.0], [6000.0], [6000.0]]
    slips = [counter.capture(edges) for edges in steps]
    # the interval from the fourth falling edge to the fifth holds no edge, seen two captures later
    assert slips == [0, 0, 0, 0, 0, 0, 1, 0, 0]
    counter = loop.SlipCounter()
    # an edge after REF falls and another before the next fall: two in the sixth interval
    slips = [counter.capture(edges) for edges in [[1000.0]] * 4 + [[1000.0, 5000.0]] + [[1000.0]] * 3]
    assert slips == [0, 0, 0, 0, 0, 0, 0, -1]


# linear loop and gain normalisation

def test_normalised_gains_give_the_linear_bandwidth():
    frequency = np.logspace(4, np.log10(60e6), 3000)
    magnitude = np.abs(linear.closed_loop(frequency, loop.G_ALPHA, loop.G_RHO))
    bandwidth, peaking = measure.bandwidth_and_peaking(frequency, magnitude)
    assert bandwidth == pytest.approx(1.89e6, rel=0.03)
    assert 0.4 < peaking < 1.0
    assert abs(linear.closed_loop(1e3, loop.G_ALPHA, loop.G_RHO)) == pytest.approx(1.0, abs=1e-3)


def test_normalisation_constants_at_the_corners():
    design = loop.Design(alpha_bits=4)
    assert design.constants(corners.typed("tt")) == (21, 45)
    assert design.constants(corners.typed("ss")) == (33, 71)
    assert design.constants(corners.typed("ff")) == (12, 26)
    assert linear.normalised_gain(238.336e3, 8.646) == pytest.approx(0.05513, rel=1e-3)


def test_the_cell_dither_step_scales_the_normalised_gains(typical):
    # a dither step of 0.8 of s/8 reads G 1/0.8 high through the detector, so both gains fall by 0.8
    design = loop.Design(levels=8, alpha_bits=4)
    assert design.dither_ratio(typical) == 1.0
    typical["dither_step_ps"] = 0.8 * typical["tdc_step_ps"] / 8
    assert design.dither_ratio(typical) == pytest.approx(0.8)
    assert design.dither_ratio(typical, 1.1) == pytest.approx(0.88)
    assert design.constants(typical) == (round(21 * 0.8), round(45 * 0.8))
    assert loop.Design(levels=1).dither_ratio(typical) == 1.0


def test_the_cell_dither_step_delays_the_reference(typical, monkeypatch):
    delays = []
    monkeypatch.setattr(Plant, "set_reference_delay", lambda plant, delay: delays.append(delay))
    design = loop.Design(levels=8, alpha_bits=4, proportional_fraction=True, schedule=())
    loop.run(typical, design, loop.Case(cycles=8))
    assert sorted(delays) == pytest.approx([(level - 4) * typical["tdc_step_ps"] / 8 for level in range(8)])
    delays.clear()
    typical["dither_step_ps"] = 1.5
    loop.run(typical, design, loop.Case(cycles=8))
    assert sorted(delays) == pytest.approx([(level - 4) * 1.5 for level in range(8)])


# the quantised loop against the transistor lock run

def test_model_follows_the_typical_lock_run(typical):
    measured = np.loadtxt(os.path.join(CASES, "lock_tt_attempt3.txt")).ravel() - typical["tdc_boundary_ps"]
    design = loop.Design(alpha=8, rho=49, normalise=False, schedule=())
    result = loop.run(typical, design, loop.Case(cycles=measured.size, error_ps=measured[0],
                                                 fine_offset=38 - typical["lock_fine"]))
    settle = measure.settling_cycle(measured, typical["tdc_step_ps"])
    assert settle == 13
    assert measure.step_error_pct(result["phase_ps"], measured, settle) < 20
    assert measure.settling_cycle(result["phase_ps"], typical["tdc_step_ps"]) == pytest.approx(settle, abs=3)


def test_loop_corrects_either_sign(typical):
    design = loop.tracking(loop.Design())
    for error in (50.0, -50.0):
        result = loop.run(typical, design, loop.Case(cycles=80, error_ps=error))
        assert measure.corrects_sign(result["phase_ps"], typical["tdc_step_ps"]) == 1
        assert abs(result["phase_ps"][-1]) < typical["tdc_step_ps"]
