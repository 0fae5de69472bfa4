import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

CARRIER = 4.0e9
PERIOD = 1 / CARRIER


# codes and bands

def test_line_levels_of_a_code():
    levels = blocks.line_levels(34, 89)
    assert [levels[f"c{bit}"] for bit in range(6)] == [0, 1, 0, 0, 0, 1]
    assert [levels[f"f{bit}"] for bit in range(3)] == [1, 0, 0]
    assert [levels[f"t{level}"] for level in range(1, 16)] == [1] * 11 + [0] * 4


def test_line_levels_out_of_range():
    with pytest.raises(blocks.ExtractError):
        blocks.line_levels(64, 0)
    with pytest.raises(blocks.ExtractError):
        blocks.line_levels(0, 128)


def test_crossing_code_interpolates():
    codes = [0, 64, 127]
    hz = [3.99e9, 4.006e9, 4.0218e9]
    assert blocks.crossing_code(codes, hz) == pytest.approx(40.0)
    assert blocks.crossing_code(codes[::-1], hz[::-1]) == pytest.approx(40.0)
    assert blocks.crossing_code(codes, [4.01e9, 4.02e9, 4.03e9]) is None


def test_crossing_code_fails_on_a_falling_band():
    with pytest.raises(blocks.ExtractError):
        blocks.crossing_code([0, 64, 127], [4.02e9, 4.0e9, 3.99e9])


def band(low_hz, gain_hz=250e3):
    codes = np.array([0, 64, 127])
    return codes, low_hz + gain_hz * codes


@pytest.mark.parametrize("order", [1, -1])
def test_choose_band_takes_the_code_nearest_mid_scale(order):
    # 4 GHz at code 20 in band 33, 63.5 + 2 in band 32, out of band 34
    bands = {33: band(4e9 - 20 * 250e3), 32: band(4e9 - 65.5 * 250e3), 34: band(4e9 + 1e6)}
    chosen = dict(sorted(bands.items(), key=lambda item: order * item[0]))
    number, code = blocks.choose_band(chosen)
    assert number == 32
    assert code == pytest.approx(65.5)


def test_choose_band_fails_when_no_band_holds_the_target():
    with pytest.raises(blocks.ExtractError):
        blocks.choose_band({10: band(3.0e9), 11: band(3.1e9)})


def synthetic_bank(coarse, fine):
    # 1/f^2 falls by the same share for every coarse weight and every fine code
    inverse = 1 / 3.6e9**2 * (1 - 0.0062 * coarse - 0.000063 * fine)
    return 1 / np.sqrt(inverse)


def test_fit_bank_finds_the_lock_code():
    survey = blocks.survey_codes()
    predict = blocks.fit_bank(survey, [synthetic_bank(*code) for code in survey])
    band_found, fine_found = blocks.predicted_lock(predict)
    truth = {number: (np.arange(128), synthetic_bank(number, np.arange(128))) for number in range(64)}
    band_true, code_true = blocks.choose_band(truth)
    assert band_found == band_true
    assert fine_found == round(code_true)
    assert predict(band_true, 64) == pytest.approx(synthetic_bank(band_true, 64), rel=1e-9)


def test_drivers_invert_and_switch_at_segment_starts():
    text = blocks.drivers([(32, 64), (33, 64)], 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # c0 rises at the second segment, so its inverter's input falls there
    start = blocks.segment_starts(2)[1]
    assert lines["vc0in"] == f"vc0in c0_src 0 pwl(0 1.2 {start * 1e9:.4f}n 1.2 {(start + blocks.EDGE_S) * 1e9:.4f}n 0)"
    assert lines["vc5in"] == "vc5in c5_src 0 pwl(0 0)"
    assert "xt8drive t8 t8_n vdd 0 sg13g2_inv_1" in lines["xt8drive"]


def test_other_temperature_stays_in_range():
    assert blocks.other_temperature(27) == 67
    assert blocks.other_temperature(105) == 65
    assert blocks.other_temperature(-40) == 0


def test_tank_load_puts_each_side_on_its_own_node():
    lines = blocks.tank_load("ss", "u").splitlines()
    assert lines == ["cloadpu pu 0 2.2484e-14", "rloadpu pu 0 5101", "cloadnu nu 0 2.1396e-14", "rloadnu nu 0 4470.67"]


def test_tank_load_fails_at_an_unknown_corner():
    with pytest.raises(blocks.ExtractError):
        blocks.tank_load("sf")


def test_fill_fails_on_a_missing_value():
    with pytest.raises(blocks.ExtractError):
        blocks.fill("dco_codes.sp", {"header": "h"})


def test_environment_fails_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.ExtractError):
        blocks.environment()


# impulse sensitivity function

def sensitivity(phase):
    return 4e11 * np.sin(phase - 1.0) + 5e10


def kicked_pair(creep=0.0, settle=3 * PERIOD):
    times, signs = blocks.kick_times(PERIOD)
    time = np.arange(0, times[-1] + blocks.KICK_SPACING_PERIODS * PERIOD, 0.5e-12)
    phase = np.zeros_like(time)
    centres = times + blocks.KICK_RISE_S + blocks.KICK_FLAT_S / 2
    for centre, sign in zip(centres, signs):
        shift = sensitivity(2 * np.pi * ((centre * CARRIER) % 1.0)) * sign * blocks.KICK_CHARGE_C
        after = time > centre
        phase[after] += shift * (1 - creep * np.exp(-(time[after] - centre) / settle))
    unkicked = np.sin(2 * np.pi * CARRIER * time)
    kicked = np.sin(2 * np.pi * CARRIER * time + phase)
    return time, kicked, unkicked, times, signs, centres


@pytest.mark.parametrize("creep", [0.0, 0.4])
def test_kick_response_recovers_a_known_sensitivity(creep):
    time, kicked, unkicked, times, signs, centres = kicked_pair(creep)
    phases, shifts = blocks.kick_response(time, kicked, unkicked, times, signs)
    expected_phase = 2 * np.pi * ((centres * CARRIER) % 1.0)
    assert np.allclose(np.angle(np.exp(1j * (phases - expected_phase))), 0, atol=2e-3)
    assert np.allclose(shifts, sensitivity(phases), atol=0.01 * 4e11)


def test_kick_response_sign_of_an_advance():
    time, kicked, unkicked, times, signs, _ = kicked_pair()
    # the same waves with kicked and unkicked swapped read the opposite shift
    _, shifts = blocks.kick_response(time, kicked, unkicked, times, signs)
    _, swapped = blocks.kick_response(time, unkicked, kicked, times, signs)
    assert np.allclose(swapped, -shifts, rtol=1e-3, atol=1e8)


def test_kick_response_fails_on_a_garbled_wave():
    time, kicked, unkicked, times, signs, _ = kicked_pair()
    garbled = kicked.copy()
    garbled[len(garbled) // 2] = -2 * np.sign(garbled[len(garbled) // 2] or 1.0)
    with pytest.raises(blocks.ExtractError):
        blocks.kick_response(time, garbled, unkicked, times, signs)
    with pytest.raises(blocks.ExtractError):
        blocks.kick_response(time, np.ones_like(time), unkicked, times, signs)


def test_settled_lag_extrapolates_an_exponential():
    crossings = np.arange(0, 20 * PERIOD, PERIOD / 2)
    lag = 1e-13 * (1 - 0.5 * np.exp(-crossings / (2 * PERIOD)))
    assert blocks.settled_lag(crossings, lag, crossings[-1]) == pytest.approx(1e-13, rel=2e-3)


def test_fit_isf_recovers_fourier_terms():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    coefficients, residual = blocks.fit_isf(phases, sensitivity(phases))
    assert coefficients[0] == pytest.approx(5e10)
    assert np.allclose(blocks.isf_at(coefficients, [0.3, 2.0, 5.0]), sensitivity(np.array([0.3, 2.0, 5.0])))
    assert residual < 1e-3 * 4e11


def test_fit_isf_needs_enough_kicks():
    with pytest.raises(blocks.ExtractError):
        blocks.fit_isf(np.linspace(0, 6, 8), np.ones(8))


def test_bias_points_follow_the_cycle():
    time = np.arange(0, 3e-9, 1e-12)
    positive = 0.6 + 0.5 * np.sin(2 * np.pi * CARRIER * time)
    negative = 0.6 - 0.5 * np.sin(2 * np.pi * CARRIER * time)
    phases, held_p, held_n = blocks.bias_points(time, positive, negative, positive - negative, 2.9e-9, count=8)
    assert np.allclose(held_p, 0.6 + 0.5 * np.sin(phases), atol=1e-4)
    assert np.allclose(held_n, 0.6 - 0.5 * np.sin(phases), atol=1e-4)


# phase noise from the sensitivity and the noise

GAIN = 4e11
WHITE = 1e-22


def spectra(power_p, power_n, power_sum, flicker=None, count=16):
    devices = flicker or {"x.m1": (1e-30, 1e-30, 4e-30)}
    result = []
    for _ in range(count):
        entry = {}
        for index, (output, power) in enumerate((("p", power_p), ("n", power_n), ("sum", power_sum))):
            entry[output] = (np.array([power, power]),
                             {device: np.array([levels[index], levels[index]]) for device, levels in devices.items()})
        result.append(entry)
    return result


def phases(count=16):
    return 2 * np.pi * np.arange(count) / count


SINE = np.array([0.0, 0.0, GAIN])


@pytest.mark.parametrize("power_sum, factor", [(2 * WHITE, 1.0), (0.0, 2.0), (4 * WHITE, 0.0)])
def test_white_noise_through_the_sensitivity(power_sum, factor):
    # uncorrelated, opposite (a source between p and n) and common to both nodes
    white, _, _ = blocks.phase_noise(SINE, phases(), spectra(WHITE, WHITE, power_sum))
    assert white == pytest.approx(factor * GAIN**2 * WHITE / (8 * np.pi**2), abs=1e-9 * GAIN**2 * WHITE)


@pytest.mark.parametrize("same_sign, factor", [(True, 4.0), (False, 0.0)])
def test_flicker_noise_through_the_mean_sensitivity(same_sign, factor):
    level = 1e-12 / blocks.FLICKER_HZ
    devices = {"x.m5": (level, level, 4 * level if same_sign else 0.0)}
    constant = np.array([5e10, 0.0, GAIN])
    _, flicker, shares = blocks.phase_noise(constant, phases(), spectra(WHITE, WHITE, 2 * WHITE, devices))
    assert flicker == pytest.approx(factor * (5e10) ** 2 * 1e-12 / (8 * np.pi**2), abs=1e-6 * flicker + 1e-12)
    assert set(shares) == {"x.m5"}


def test_phase_noise_fails_on_mismatched_devices():
    noise = spectra(WHITE, WHITE, 2 * WHITE)
    noise[3]["n"] = (noise[3]["n"][0], {"x.other": np.array([1.0, 1.0])})
    with pytest.raises(blocks.ExtractError):
        blocks.phase_noise(SINE, phases(), noise)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.x1.nmos\tvoltage-density
\t2\tonoise_n.x1.nmos_flicker\tvoltage-density
\t3\tonoise_n.x1.nmos_flicker\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+05
\t2.0e-09
\t3.0e-10
\t4.0e-10
\t2.5e-09
 1\t4.0e+09
\t1.0e-09
\t1.0e-12
\t0.0e+00
\t1.5e-09
"""


def test_read_raw_and_flicker_generators(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    names, table = blocks.read_raw(path)
    assert names[0] == "frequency" and table.shape == (2, 5)
    total, flicker = blocks.noise_spectra(names, table)
    assert total == pytest.approx([6.25e-18, 2.25e-18])
    # the two flicker generators of one device add as powers
    assert flicker["n.x1.nmos"] == pytest.approx([2.5e-19, 1e-24])


@pytest.mark.parametrize("text", ["", RAW.replace("\t2.0e-09\n", ""), RAW.replace("4.0e-10", "nan"),
                                  RAW.replace("onoise_spectrum", "onoise_total")])
def test_read_raw_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(blocks.ExtractError):
        names, table = blocks.read_raw(path)
        blocks.noise_spectra(names, table)


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(blocks.ExtractError):
        blocks.read_raw(tmp_path / "none.raw")


# tdc

def conversion(offset, code, step=10e-12, lead_step=10e-12):
    # stage j flips when the lag at its inputs reaches -5 ps; the lag falls by lead_step a stage
    leads = np.array([-60e-12 + lead_step * (stage - 1) for stage in blocks.TAP_STAGES])
    return {"offset": offset, "code": code, "leads": leads}


def staircase_code(offset, first=-50e-12, step=10e-12):
    return int(np.clip(np.floor((offset - first) / step) + 1, 0, 12))


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_of_a_transition(order):
    offsets = [-80e-12, -21e-12, -9e-12, 3e-12, 40e-12]
    found = [conversion(offset, staircase_code(offset)) for offset in offsets][::order]
    # code 6 starts at 0 ps: stage 5 flips between -9 and 3 ps
    assert blocks.bracket(found, 5) == pytest.approx((-9e-12, 3e-12))
    assert blocks.bracket(found, 4) == pytest.approx((-21e-12, -9e-12))


def test_bracket_fails_on_codes_that_fall():
    found = [conversion(-5e-12, 7), conversion(5e-12, 4)]
    with pytest.raises(blocks.ExtractError):
        blocks.bracket(found, 5)


def test_next_offset_takes_a_guess_well_inside():
    assert blocks.next_offset(-30e-12, 3e-12, -2e-12) == pytest.approx(-2e-12)
    assert blocks.next_offset(-30e-12, np.inf, -2e-12) == pytest.approx(-2e-12)
    assert blocks.next_offset(-30e-12, -1e-12, -2e-12) == pytest.approx(-2e-12)
    # a narrow bracket keeps the guess a quarter of it from either end
    assert blocks.next_offset(-86.1e-12, -82.1e-12, -85.6e-12) == pytest.approx(-85.1e-12)
    assert blocks.next_offset(-86.1e-12, -82.1e-12, -84.0e-12) == pytest.approx(-84.0e-12)
    assert blocks.next_offset(-1e-12, 0.0, -2e-12) == pytest.approx(-0.75e-12)
    # a guess beyond a half-open bracket steps in from its end
    assert blocks.next_offset(-1e-12, np.inf, -8e-12) == pytest.approx(0.0)
    assert blocks.next_offset(-np.inf, 1e-12, 8e-12) == pytest.approx(0.0)
    with pytest.raises(blocks.ExtractError):
        blocks.next_offset(-np.inf, np.inf, 0.0)


def test_next_offset_steps_in_from_a_guess_within_half_a_step():
    # a guess 5 ps above the lower end of a wide bracket, with a 14 ps step, moves to 7 ps above it
    assert blocks.next_offset(-92e-12, -12e-12, -87e-12, 14e-12) == pytest.approx(-85e-12)
    assert blocks.next_offset(-92e-12, -12e-12, -60e-12, 14e-12) == pytest.approx(-60e-12)
    assert blocks.next_offset(-92e-12, -12e-12, -17e-12, 14e-12) == pytest.approx(-19e-12)


@pytest.mark.parametrize("guess", [-117e-12, -100e-12])
def test_next_offset_steps_in_by_half_a_step(guess):
    # a guess near or above the upper end jumps half a step below it, not a sliver
    assert blocks.next_offset(-260e-12, -118.6e-12, guess, 14e-12) == pytest.approx(-125.6e-12)
    assert blocks.next_offset(-140e-12, -118.6e-12, guess, 14e-12) == pytest.approx(-125.6e-12)
    assert blocks.next_offset(-134e-12, -118.6e-12, guess, 14e-12) == pytest.approx(-125.6e-12)
    assert blocks.next_offset(118.6e-12, 260e-12, -guess, 14e-12) == pytest.approx(125.6e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_staircase_step_of_codes_inside_the_range(order):
    found = [conversion(offset, staircase_code(offset)) for offset in (-300e-12, -41e-12, -9e-12, 22e-12, 300e-12)]
    assert blocks.staircase_step(found[::order]) == pytest.approx(10e-12, rel=0.1)
    assert blocks.staircase_step([conversion(-300e-12, 0), conversion(-9e-12, 5), conversion(300e-12, 12)]) is None


def drifting(offset):
    # lags fall 9 ps a stage from 55 ps ahead of the offset, and stage j flips at a lag of -5 + 2 j ps
    leads = np.array([-55e-12 + 9e-12 * stage for stage in blocks.TAP_STAGES])
    lags = offset - leads
    flips = lags > np.array([-5e-12 + 2e-12 * stage for stage in blocks.TAP_STAGES])
    code = int(np.argmin(flips)) + 1 if not np.all(flips) else 12
    return {"offset": offset, "code": code, "leads": leads}


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_line_follows_the_drift(order):
    found = [drifting(offset) for offset in (-47e-12, -21e-12, 6e-12, 31e-12)][::order]
    threshold = blocks.threshold_line(found)
    assert threshold(8) - threshold(3) == pytest.approx(10e-12, abs=3e-12)
    # stage 5 flips where offset + 10 ps reaches 5 ps: 15 ps less the lead offset
    truth = -55e-12 + 9e-12 * 5 + (-5e-12 + 10e-12)
    assert blocks.predicted(found, 5, threshold) == pytest.approx(truth, abs=3e-12)


def test_threshold_line_needs_conversions_inside_the_range():
    leads = np.zeros(11)
    with pytest.raises(blocks.ExtractError):
        blocks.threshold_line([{"offset": -1e-10, "code": 0, "leads": leads},
                               {"offset": 1e-10, "code": 12, "leads": leads}])


def test_rising_edges_interpolate():
    time = np.arange(0, 1e-9, 10e-12)
    wave = np.clip((time - 0.3e-9) / 40e-12, 0, 1) * 1.2
    assert blocks.rising_edges(time, wave, 0.6) == pytest.approx([0.32e-9])


def test_read_columns_fails_on_garbled_tables(tmp_path):
    path = tmp_path / "table.data"
    path.write_text("time v(start)\n" + "1 2\n" * 50)
    with pytest.raises(blocks.ExtractError):
        blocks.read_columns(path)
    path.write_text("time v(start)\n" + "1 x\n" * 200)
    with pytest.raises(blocks.ExtractError):
        blocks.read_columns(path)
    with pytest.raises(blocks.ExtractError):
        blocks.read_columns(tmp_path / "none.data")


def test_printed_reads_one_value():
    log = "trip                =  6.216917e-01\ninoise_total = 4.1772460828e-04\n"
    assert blocks.printed(log, "inoise_total") == pytest.approx(4.1772460828e-04)
    assert blocks.printed(log, "trip") == pytest.approx(0.6216917)


@pytest.mark.parametrize("log", ["", "inoise_total = nan\n", "inoise_total = 1\ninoise_total = 2\n"])
def test_printed_fails_on_a_missing_or_doubled_value(log):
    with pytest.raises(blocks.ExtractError):
        blocks.printed(log, "inoise_total")


def conversion_table(start, stop, code, settles, vdd=1.2, step=10e-12, length=4e-9):
    # start and stop ramps, and a code that reads all ones until settles after start, then code ones
    time = np.arange(0, length, step)
    table = {"time": time,
             "v(start)": np.clip((time - start) / 40e-12, 0, 1) * vdd,
             "v(stop)": np.clip((time - stop) / 40e-12, 0, 1) * vdd}
    for stage in range(blocks.TDC_STAGES):
        table[f"v(q{stage})"] = np.where((time < start + settles) | (stage < code), vdd, 0.0)
    for stage in blocks.TAP_STAGES:
        table[f"v(xtdc.start{stage})"] = np.clip((time - start - 50e-12 * stage) / 40e-12, 0, 1) * vdd
        table[f"v(xtdc.stop{stage})"] = np.clip((time - stop - 50e-12 * stage) / 40e-12, 0, 1) * vdd
    return table


@pytest.mark.parametrize("late", [0.0, 0.4e-9])
def test_conversion_is_read_after_the_later_edge(late):
    # the code settles 1.3 ns after the later edge; with stop 0.4 ns late that is 1.7 ns after start
    start, stop = 0.5e-9, 0.5e-9 + late - 30e-12
    table = conversion_table(start, stop, 4, late + 1.3e-9)
    found = blocks.conversions(table, 1, 1.2)
    assert found[0]["code"] == 4
    assert found[0]["offset"] == pytest.approx(late - 30e-12, abs=1e-12)
    assert found[0]["leads"] == pytest.approx(np.zeros(11), abs=1e-12)


def test_conversion_that_settles_late_fails():
    table = conversion_table(0.5e-9, 0.47e-9, 4, 1.8e-9)
    with pytest.raises(blocks.ExtractError):
        blocks.conversions(table, 1, 1.2)


def test_conversion_count_must_match():
    table = conversion_table(0.5e-9, 0.47e-9, 4, 1.0e-9)
    with pytest.raises(blocks.ExtractError):
        blocks.conversions(table, 2, 1.2)


def test_inside_the_range():
    assert [blocks.inside({"code": code}) for code in (0, 1, 2, 11, 12)] == [False, False, True, True, False]
