import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
sys.path.insert(0, str(ROOT / "measure"))
import dco as dco_measure  # noqa: E402

TARGET_HZ = 4.0e9
COARSE_BITS = 6
FINE_CODES = 128
FINE_MIDDLE = 64

# code segments of the dco decks
STEP_S = 5e-12
EDGE_S = 30e-12
FIRST_SEGMENT_S = 6e-9
SEGMENT_S = 2.5e-9
WINDOW_S = 1.4e-9
GUARD_S = 0.05e-9
TEMPERATURE_STEP_K = 40.0
TEMPERATURE_RANGE_C = (-40.0, 105.0)

BANK_LINES = ([f"c{bit}" for bit in range(COARSE_BITS)] + ["f0", "f1", "f2"]
              + [f"t{level}" for level in range(1, 16)])

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|is not a valid .* line|^Undefined parameter|Unable to open input file|"
                        r"^Too (few|many) parameters for subcircuit", re.M)


class ExtractError(RuntimeError):
    pass


# Capacitance (F) and conductance (S) that the dividers put on each tank node at
# the closed loop's common mode and swing, from the tank_load bench
# (signoff sim signoff/rodclk.toml tank_load --corner C --samples 0, runs/tank_load.md,
# 2026-12-23): the loop divider on p, the output divider with its buffer on n.
TANK_LOAD = {
    "tt": {"p": (24.554e-15, 147.72e-6), "n": (24.880e-15, 198.73e-6)},
    "ss": {"p": (22.484e-15, 196.04e-6), "n": (21.396e-15, 223.68e-6)},
    "ff": {"p": (26.291e-15, 114.94e-6), "n": (27.502e-15, 168.84e-6)},
}


def tank_load(corner, suffix=""):
    """Lines that load p and n (with suffix) as the dividers do at this corner."""
    if corner not in TANK_LOAD:
        raise ExtractError(f"no divider load for the tank at corner {corner}")
    lines = []
    for side in ("p", "n"):
        capacitance, conductance = TANK_LOAD[corner][side]
        node = side + suffix
        lines.append(f"cload{node} {node} 0 {capacitance:.6g}")
        lines.append(f"rload{node} {node} 0 {1.0 / conductance:.6g}")
    return "\n".join(lines)


# decks

def fill(template, values):
    text = (DECKS / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise ExtractError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"not set: {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(setting[name]).is_file():
            raise ExtractError(f"{name}: {setting[name]} is missing")
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise ExtractError(f"{stdcells} is missing")
    return {
        "header": setting["SIGNOFF_HEADER"],
        "netlist": setting["SIGNOFF_NETLIST"],
        "folder": Path(setting["SIGNOFF_DIR"]),
        "corner": setting["SIGNOFF_CORNER"],
        "temp": float(setting["SIGNOFF_TEMP"]),
        "vdd": float(setting["SIGNOFF_VDD"]),
        "stdcells": str(stdcells),
        "root": str(ROOT),
    }


def simulate(setting, name, text, cpu):
    """Run one deck in the run folder. Returns its log; any error raises."""
    folder = setting["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = log.read_text()
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise ExtractError(f"{name}: ngspice failed ({'; '.join(errors[:3]) or f'exit code {done.returncode}'}), see {log}")
    return output


# dco codes

def line_levels(coarse, fine):
    """Bank line levels (1 = high) of a code, as the register and decoder set them."""
    if not (0 <= coarse < 2**COARSE_BITS and 0 <= fine < FINE_CODES):
        raise ExtractError(f"code ({coarse}, {fine}) out of range")
    levels = {f"c{bit}": (coarse >> bit) & 1 for bit in range(COARSE_BITS)}
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(3)})
    levels.update({f"t{level}": int(fine >> 3 >= level) for level in range(1, 16)})
    return levels


def segment_starts(count):
    return np.concatenate(([0.0], FIRST_SEGMENT_S + SEGMENT_S * np.arange(count - 1)))


def drivers(codes, vdd, suffix=""):
    """Kit inverters on the bank lines, their inputs from sources through 1 kOhm with 30 ps edges."""
    starts = segment_starts(len(codes))
    lines = []
    for name in BANK_LINES:
        inputs = [vdd * (1 - line_levels(*code)[name]) for code in codes]
        points = [f"0 {inputs[0]:g}"]
        for start, before, after in zip(starts[1:], inputs[:-1], inputs[1:]):
            if after != before:
                points.append(f"{start * 1e9:.4f}n {before:g} {(start + EDGE_S) * 1e9:.4f}n {after:g}")
        line = name + suffix
        lines.append(f"v{line}in {line}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{line}in {line}_src {line}_n 1k")
        lines.append(f"x{line}drive {line} {line}_n vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def other_temperature(temp):
    warmer = temp + TEMPERATURE_STEP_K
    return warmer if warmer <= TEMPERATURE_RANGE_C[1] else temp - TEMPERATURE_STEP_K


def code_segments(codes):
    """(start, window start, window stop) of every segment."""
    starts = segment_starts(len(codes))
    stops = np.append(starts[1:], starts[-1] + SEGMENT_S)
    return [(start, stop - GUARD_S - WINDOW_S, stop - GUARD_S) for start, stop in zip(starts, stops)]


OTHER_RUN = """
* first segment again at the second temperature
option temp={temp}
tran 5p {stop} 0 5p
let vd = v(p)-v(n)
wrdata {table} vd tsense
rusage all"""


def run_codes(setting, name, codes, cpu, warm=True):
    """Frequency, swing and current of the tank at each code, and with warm the temperature slope
    from the first code run again at the other temperature (None without warm)."""
    segments = code_segments(codes)
    other = other_temperature(setting["temp"])
    other_run = OTHER_RUN.format(temp=f"{other:g}", stop=f"{segments[0][2] * 1e9 + 0.05:.4f}n",
                                 table=f"{name}_other.data") if warm else ""
    text = fill("dco_codes.sp", {
        "header": setting["header"], "netlist": setting["netlist"], "stdcells": setting["stdcells"],
        "root": setting["root"], "drivers": drivers(codes, setting["vdd"]),
        "load": tank_load(setting["corner"]),
        "stop": f"{segments[-1][2] * 1e9 + 0.05:.4f}n", "table": f"{name}.data", "other_run": other_run,
    })
    simulate(setting, name, text, cpu)
    try:
        table = dco_measure.read_table(str(setting["folder"] / f"{name}.data"))
        measured = []
        for start, first, last in segments:
            inside = (table["time"] >= first) & (table["time"] <= last)
            measured.append({
                "hz": dco_measure.frequency(table["time"], table["vd"], first, last),
                "swing_v": 0.5 * (np.max(table["vd"][inside]) - np.min(table["vd"][inside])),
                "current_ma": 1e3 * np.mean(table["idd"][inside]),
            })
        if not warm:
            return measured, None
        warm_table = dco_measure.read_table(str(setting["folder"] / f"{name}_other.data"))
        first, last = segments[0][1:]
        other_hz = dco_measure.frequency(warm_table["time"], warm_table["vd"], first, last)
    except dco_measure.MeasureError as error:
        raise ExtractError(f"{name}: {error}") from error
    shift = warm_table["tsense"][-1] - table["tsense"][-1]
    if abs(shift - (other - setting["temp"])) > 0.5:
        raise ExtractError(f"{name}: the second run is at {warm_table['tsense'][-1]:g} C, not {other:g} C")
    slope = (other_hz / measured[0]["hz"] - 1.0) / shift * 1e6
    return measured, slope


def survey_codes():
    """Middle code, each coarse bit flipped from it, and the fine ends."""
    codes = [(32, FINE_MIDDLE)]
    codes += [(32 | (1 << bit), FINE_MIDDLE) for bit in range(COARSE_BITS - 1)]
    codes += [(32, 0), (32, FINE_CODES - 1), (0, FINE_MIDDLE)]
    return codes


def fit_bank(codes, hz):
    """Linear fit of 1/f^2 against the coarse bits and the fine code. Returns f(coarse, fine)."""
    design = np.array([[1.0] + [(coarse >> bit) & 1 for bit in range(COARSE_BITS)] + [fine / FINE_CODES]
                       for coarse, fine in codes])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ExtractError("the survey codes do not separate every coarse bit")
    solution = np.linalg.lstsq(design, 1.0 / np.asarray(hz) ** 2, rcond=None)[0]

    def predict(coarse, fine):
        bits = np.array([(coarse >> bit) & 1 for bit in range(COARSE_BITS)], dtype=float)
        inverse = solution[0] + bits @ solution[1:1 + COARSE_BITS] + solution[-1] * np.asarray(fine) / FINE_CODES
        return 1.0 / np.sqrt(inverse)

    return predict


def crossing_code(fine_codes, hz, target=TARGET_HZ):
    """Fine code (real) where the piecewise-linear f(code) reaches target, or None outside the range."""
    order = np.argsort(fine_codes)
    codes = np.asarray(fine_codes, dtype=float)[order]
    values = np.asarray(hz, dtype=float)[order]
    if np.any(np.diff(values) <= 0):
        raise ExtractError("frequency does not rise with the fine code")
    if not values[0] <= target <= values[-1]:
        return None
    return float(np.interp(target, values, codes))


def choose_band(bands):
    """Band whose fine range puts target nearest mid-scale: {band: (codes, hz)} -> (band, real code)."""
    best = None
    for band, (codes, hz) in sorted(bands.items()):
        code = crossing_code(codes, hz)
        if code is not None and (best is None or abs(code - (FINE_CODES - 1) / 2) < abs(best[1] - (FINE_CODES - 1) / 2)):
            best = (band, code)
    if best is None:
        raise ExtractError(f"{TARGET_HZ / 1e9:.3f} GHz lies in none of the bands {sorted(bands)}")
    return best


def predicted_lock(predict):
    fine = np.arange(FINE_CODES)
    bands = {band: (fine, predict(band, fine)) for band in range(2**COARSE_BITS)}
    band, code = choose_band(bands)
    return band, int(round(code))


def lock_codes(band, fine):
    if not 0 < band < 2**COARSE_BITS - 1:
        raise ExtractError(f"band {band} has no neighbour on one side")
    near = int(np.clip(fine, 8, FINE_CODES - 9))
    codes = [(band, fine)]
    codes += [(band, near - 8), (band, near + 8), (band, 0), (band, FINE_MIDDLE), (band, FINE_CODES - 1)]
    for neighbour in (band - 1, band + 1):
        codes += [(neighbour, 0), (neighbour, FINE_MIDDLE), (neighbour, FINE_CODES - 1)]
    return list(dict.fromkeys(codes))


def extract_dco(setting, cpu):
    survey = survey_codes()
    measured, _ = run_codes(setting, "dco_survey", survey, cpu, warm=False)
    band, fine = predicted_lock(fit_bank(survey, [point["hz"] for point in measured]))

    for attempt in range(3):
        codes = lock_codes(band, fine)
        measured, slope = run_codes(setting, f"dco_lock{attempt}", codes, cpu)
        hz = {code: point["hz"] for code, point in zip(codes, measured)}
        bands = {}
        for (coarse, code), value in hz.items():
            bands.setdefault(coarse, ([], []))
            bands[coarse][0].append(code)
            bands[coarse][1].append(value)
        chosen, real = choose_band(bands)
        if chosen == band:
            break
        band, fine = chosen, int(round(real))
    else:
        raise ExtractError("band search did not settle on one band in three runs")

    lock = int(round(real))
    codes_in_band = np.array(bands[band][0])
    hz_in_band = np.array(bands[band][1])
    order = np.argsort(codes_in_band)
    lock_hz = float(np.interp(lock, codes_in_band[order], hz_in_band[order]))
    near = int(np.clip(fine, 8, FINE_CODES - 9))
    kdco = (hz[(band, near + 8)] - hz[(band, near - 8)]) / 16
    top = FINE_CODES - 1
    return {
        "dco_band": band,
        "dco_fine_code": lock,
        "dco_lock_hz": lock_hz,
        "dco_kdco_hz": kdco,
        "dco_kdco_band_hz": {coarse: (hz[(coarse, top)] - hz[(coarse, 0)]) / top for coarse in (band - 1, band, band + 1)},
        "dco_band_step_below_hz": hz[(band, FINE_MIDDLE)] - hz[(band - 1, FINE_MIDDLE)],
        "dco_band_step_above_hz": hz[(band + 1, FINE_MIDDLE)] - hz[(band, FINE_MIDDLE)],
        "dco_band_step_hz": 0.5 * (hz[(band + 1, FINE_MIDDLE)] - hz[(band - 1, FINE_MIDDLE)]),
        "dco_points": [(coarse, code, value) for (coarse, code), value in hz.items()],
        "dco_slope_ppm_k": slope,
        "dco_swing_v": measured[0]["swing_v"],
        "dco_current_ma": measured[0]["current_ma"],
        "dco_slope_code": codes[0],
    }


# impulse sensitivity function

ISF_SETTLE_S = 4e-9
ISF_STEP_S = 5e-12
KICK_CHARGE_C = 20e-15
KICK_RISE_S = 1e-12
KICK_FLAT_S = 2e-12
KICK_COUNT = 24
KICK_SPACING_PERIODS = 6
ISF_HARMONICS = 6


def kick_times(period, count=KICK_COUNT, spacing=KICK_SPACING_PERIODS):
    """Start and sign of every kick. Each kick lands 1/count of a cycle later than the one before,
    and the signs alternate, so that a shift that grows with the square of the charge averages out."""
    index = np.arange(count)
    times = ISF_SETTLE_S + index * spacing * period + index / count * period
    signs = np.where(index % 2 == 0, 1.0, -1.0)
    return times, signs


def kick_source(times, signs, charge=KICK_CHARGE_C):
    peak = charge / (KICK_RISE_S + KICK_FLAT_S)
    points = ["0 0"]
    for start, sign in zip(times, signs):
        corners = [start, start + KICK_RISE_S, start + KICK_RISE_S + KICK_FLAT_S, start + 2 * KICK_RISE_S + KICK_FLAT_S]
        values = [0.0, sign * peak, sign * peak, 0.0]
        points += [f"{time * 1e12:.4f}p {value:.6g}" for time, value in zip(corners, values)]
    return " ".join(points)


def zero_crossings(time, wave):
    """Times where wave crosses zero, by linear interpolation, and whether each one rises."""
    change = np.flatnonzero(np.signbit(wave[:-1]) != np.signbit(wave[1:]))
    if len(change) < 4:
        raise ExtractError(f"only {len(change)} zero crossings")
    fraction = wave[change] / (wave[change] - wave[change + 1])
    return time[change] + fraction * (time[change + 1] - time[change]), wave[change + 1] > wave[change]


def settled_lag(crossings, lag, end):
    """Lag that the last three cycles before end tend to, by Aitken's extrapolation.

    A kick's phase keeps creeping for several cycles while the amplitude settles, so the
    last value alone would leave part of each shift to the next kick."""
    before = np.flatnonzero(crossings <= end)
    if len(before) < 6:
        raise ExtractError(f"too few crossings before {end:.4e} s")
    last_six = lag[before[-6:]]
    means = [np.mean(last_six[index:index + 2]) for index in (0, 2, 4)]
    first, last = means[1] - means[0], means[2] - means[1]
    ratio = last / first if first != 0 else 0.0
    ratio = min(max(ratio, 0.0), 0.9)
    return means[2] + last * ratio / (1 - ratio)


def kick_response(time, kicked, unkicked, times, signs, charge=KICK_CHARGE_C):
    """Phase of each kick in the cycle (0 at the rising crossing of the unkicked wave) and its phase shift per charge.

    The shift is read from the lag of the kicked wave's crossings behind the unkicked one's,
    settled after the kick and before the next one."""
    crossings, rising = zero_crossings(time, unkicked)
    moved, moved_rising = zero_crossings(time, kicked)
    if len(moved) != len(crossings) or np.any(moved_rising != rising):
        raise ExtractError("the kicked and unkicked tanks do not cross zero in step")
    lag = moved - crossings
    if np.max(np.abs(lag)) > 0.25 * np.median(np.diff(crossings)):
        raise ExtractError("the kicked tank lags by more than an eighth of a period")
    ends = np.append(times[1:], time[-1])
    phases, shifts = [], []
    baseline = 0.0
    for start, sign, end in zip(times, signs, ends):
        rises = crossings[rising & (crossings <= start)]
        if len(rises) < 3:
            raise ExtractError(f"no whole cycle before the kick at {start:.4e} s")
        period = rises[-1] - rises[-2]
        if end - start < 4 * period:
            raise ExtractError(f"less than four cycles after the kick at {start:.4e} s")
        settled = settled_lag(crossings, lag, end)
        centre = start + KICK_RISE_S + KICK_FLAT_S / 2
        phases.append(2 * np.pi * (((centre - rises[-1]) / period) % 1.0))
        shifts.append(-2 * np.pi * (settled - baseline) / period / (sign * charge))
        baseline = settled
    return np.array(phases), np.array(shifts)


def fit_isf(phases, sensitivity, harmonics=ISF_HARMONICS):
    """Fourier series of the sensitivity over the cycle: (coefficients, rms residual)."""
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    design = np.column_stack(columns)
    if len(phases) < design.shape[1] + 2:
        raise ExtractError(f"{len(phases)} kicks for {design.shape[1]} Fourier terms")
    coefficients = np.linalg.lstsq(design, sensitivity, rcond=None)[0]
    residual = np.sqrt(np.mean((design @ coefficients - sensitivity) ** 2))
    return coefficients, residual


def isf_at(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(order * phases) + coefficients[2 * order] * np.sin(order * phases)
    return value


def run_isf(setting, code, lock_hz, cpu, count=KICK_COUNT, spacing=KICK_SPACING_PERIODS):
    period = 1.0 / lock_hz
    times, signs = kick_times(period, count, spacing)
    stop = times[-1] + spacing * period
    text = fill("dco_isf.sp", {
        "header": setting["header"], "netlist": setting["netlist"], "stdcells": setting["stdcells"],
        "root": setting["root"], "drivers": drivers([code], setting["vdd"]),
        "drivers_unkicked": drivers([code], setting["vdd"], "u"),
        "load": tank_load(setting["corner"]), "load_unkicked": tank_load(setting["corner"], "u"),
        "kicks": kick_source(times, signs), "step": f"{ISF_STEP_S * 1e12:g}p", "stop": f"{stop * 1e9:.4f}n",
        "table": "dco_isf.data",
    })
    simulate(setting, "dco_isf", text, cpu)
    try:
        table = dco_measure.read_table(str(setting["folder"] / "dco_isf.data"))
    except dco_measure.MeasureError as error:
        raise ExtractError(f"dco_isf: {error}") from error
    phases, shifts = kick_response(table["time"], table["vk"], table["vu"], times, signs)
    return phases, shifts, table


# device noise along the cycle

NOISE_POINTS = 16

# the reference buffer's input noise counts up to the bandwidth of the 100 ps REF edge that drives it
REFERENCE_EDGE_S = 100e-12
REFERENCE_BAND_HZ = 1 / (2 * REFERENCE_EDGE_S)
FLICKER_HZ = 1e5
NOISE_OUTPUTS = {"p": "sensep", "n": "sensen", "sum": "sensesum"}


def bias_points(time, positive, negative, differential, before, count=NOISE_POINTS):
    """Phases and node voltages of count points of the last whole cycle before a time."""
    crossings, rising = zero_crossings(time, differential)
    rises = crossings[rising & (crossings < before)]
    if len(rises) < 2:
        raise ExtractError("no whole cycle before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    phases = 2 * np.pi * np.arange(count) / count
    moments = start + phases / (2 * np.pi) * period
    return phases, np.interp(moments, time, positive), np.interp(moments, time, negative)


def noise_runs(held_p, held_n, frequency_hz):
    lines = []
    for index, (voltage_p, voltage_n) in enumerate(zip(held_p, held_n)):
        lines += [f"alter vholdp dc = {voltage_p:.6f}", f"alter vholdn dc = {voltage_n:.6f}"]
        for output, node in NOISE_OUTPUTS.items():
            lines += [f"noise v({node}) vholdp lin 2 {FLICKER_HZ:g} {frequency_hz:.6g} 1",
                      "setplot previous", f"write noise_{index}_{output}.raw", "setplot const"]
    return "\n".join(lines)


def printed(log, name):
    """The one value that the log prints as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise ExtractError(f"{len(found)} values of {name} in the log")
    value = float(found[0])
    if not np.isfinite(value):
        raise ExtractError(f"{name} is not finite")
    return value


def read_raw(path):
    """Vectors of an ascii raw file: (names, values[points, vectors]). Repeated names are kept."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise ExtractError(f"{path.name}: not a raw file ({error})") from error
    if len(numbers) != points * (count + 1):
        raise ExtractError(f"{path.name}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise ExtractError(f"{path.name}: unreadable values ({error})") from error
    if not np.all(np.isfinite(table)):
        raise ExtractError(f"{path.name}: values that are not finite")
    return names, table


def noise_spectra(names, table):
    """Total noise power at each frequency, and each device's flicker power, from a noise1 plot."""
    if "onoise_spectrum" not in names:
        raise ExtractError("no onoise_spectrum in the noise plot")
    total = table[:, names.index("onoise_spectrum")] ** 2
    flicker = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"onoise_(.+?)_(flicker|1overf)", name)
        if match:
            flicker[match[1]] = flicker.get(match[1], 0.0) + table[:, column] ** 2
    if not flicker:
        raise ExtractError("no flicker generators in the noise plot")
    return total, flicker


def phase_noise(coefficients, phases, spectra):
    """Coefficients of L(f) = white / f^2 + flicker / f^3 from the sensitivity to charge into p
    (rad/C, Fourier coefficients) and the noise at each point of the cycle.

    spectra[k][output] is (total power at FLICKER_HZ and at the carrier, {device: flicker power});
    output is "p", "n" or "sum" (the current into p, into n, and both). The tank is symmetric,
    so the sensitivity to charge into n is that into p half a cycle later."""
    phases = np.asarray(phases, dtype=float)
    into_p = isf_at(coefficients, phases)
    into_n = isf_at(coefficients, phases + np.pi)

    # white: the cycle's mean of the noise power seen through the sensitivity
    white_power = []
    for k, spectrum in enumerate(spectra):
        power_p, power_n, power_sum = (spectrum[output][0][1] for output in ("p", "n", "sum"))
        white_power.append(into_p[k] ** 2 * power_p + into_n[k] ** 2 * power_n
                           + into_p[k] * into_n[k] * (power_sum - power_p - power_n))
    white = np.mean(white_power) / (8 * np.pi**2)

    # flicker: each device's slow noise through the cycle's mean of its sensitivity
    devices = set(spectra[0]["p"][1])
    for spectrum in spectra:
        for output in ("p", "n", "sum"):
            if set(spectrum[output][1]) != devices:
                raise ExtractError("the noise runs list different flicker generators")
    flicker = 0.0
    contributions = {}
    for device in sorted(devices):
        level = {output: np.array([spectrum[output][1][device][0] for spectrum in spectra]) * FLICKER_HZ
                 for output in ("p", "n", "sum")}
        cross = 0.5 * (level["sum"] - level["p"] - level["n"])
        sign = 1.0 if np.sum(cross) >= 0 else -1.0
        mean = np.mean(into_p * np.sqrt(level["p"]) + sign * into_n * np.sqrt(level["n"]))
        contributions[device] = mean**2 / (8 * np.pi**2)
        flicker += contributions[device]
    return white, flicker, contributions


def run_noise(setting, code, phases, held_p, held_n, carrier_hz, cpu):
    text = fill("ref_noise.sp", {
        "header": setting["header"], "netlist": setting["netlist"], "stdcells": setting["stdcells"],
        "reference_band": f"{REFERENCE_BAND_HZ:g}",
    })
    reference = printed(simulate(setting, "ref_noise", text, cpu), "inoise_total")
    text = fill("dco_noise.sp", {
        "header": setting["header"], "netlist": setting["netlist"], "stdcells": setting["stdcells"],
        "root": setting["root"], "drivers": drivers([code], setting["vdd"]),
        "runs": noise_runs(held_p, held_n, carrier_hz),
    })
    simulate(setting, "dco_noise", text, cpu)
    spectra = []
    for index in range(len(phases)):
        spectrum = {}
        for output in NOISE_OUTPUTS:
            names, table = read_raw(setting["folder"] / f"noise_{index}_{output}.raw")
            if table.shape[0] != 2:
                raise ExtractError(f"noise_{index}_{output}.raw: {table.shape[0]} frequencies, not 2")
            spectrum[output] = noise_spectra(names, table)
        spectra.append(spectrum)
    return spectra, reference


# tdc

TDC_STAGES = 12
TDC_PERIOD_S = 8e-9
TDC_REF_DELAY_S = 1e-9
TDC_SLOT_S = 2e-9
TDC_EDGE_S = 40e-12
TDC_SETTLED_S = 1.5e-9
TDC_HELD_S = 3.5e-9
LAST_HELD_S = 2.0e-9
TDC_MAX_STEP_S = 5e-12
BOUNDARY_STAGE = 5
TAP_STAGES = range(1, TDC_STAGES)


def divider_source(offsets):
    """c2 edges: the first of every four makes the stop edge, offsets after the reference source's edge."""
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        first = TDC_REF_DELAY_S + index * TDC_PERIOD_S + offset
        for edge in range(4):
            rise = first + edge * TDC_SLOT_S
            fall = rise + TDC_SLOT_S / 2
            points += [f"{rise * 1e12:.3f}p 0", f"{(rise + TDC_EDGE_S) * 1e12:.3f}p {{vdd}}",
                       f"{fall * 1e12:.3f}p {{vdd}}", f"{(fall + TDC_EDGE_S) * 1e12:.3f}p 0"]
    return " ".join(points)


def tdc_columns():
    codes = [f"v(q{stage})" for stage in range(TDC_STAGES)]
    taps = [f"v(xtdc.start{stage})" for stage in TAP_STAGES] + [f"v(xtdc.stop{stage})" for stage in TAP_STAGES]
    return codes, taps


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(table, count, vdd):
    """Port offset (stop after start), code and per-stage lead of every conversion.

    The lead of stage j is x - (stop - start at the stage's inputs), the offset at which
    stop and start would reach stage j together."""
    time = table["time"]
    threshold = vdd / 2
    starts = rising_edges(time, table["v(start)"], threshold)
    stops = rising_edges(time, table["v(stop)"], threshold)
    if len(starts) != count or len(stops) != count:
        raise ExtractError(f"{len(starts)} start and {len(stops)} stop edges for {count} conversions")
    codes, taps = tdc_columns()
    results = []
    for start, stop in zip(starts, stops):
        # a stage decides only once both edges have passed it, so the code
        # settles from the later of the two
        window = (time >= max(start, stop) + TDC_SETTLED_S) & (time <= min(start + TDC_HELD_S, time[-1]))
        if np.count_nonzero(window) < 2:
            raise ExtractError(f"no time points to read the code after {start:.4e} s")
        bits = np.array([table[name][window] > threshold for name in codes])
        code = bits.sum(axis=0)
        if np.any(code != code[0]):
            raise ExtractError(f"the code after {start:.4e} s does not hold")
        if not np.all(bits[:code[0], 0]) or np.any(bits[code[0]:, 0]):
            raise ExtractError(f"the code after {start:.4e} s is not a thermometer code")
        leads = []
        for stage in TAP_STAGES:
            edge_start = rising_edges(time, table[f"v(xtdc.start{stage})"], threshold)
            edge_stop = rising_edges(time, table[f"v(xtdc.stop{stage})"], threshold)
            later_start = edge_start[(edge_start > start) & (edge_start < start + TDC_PERIOD_S / 4)]
            later_stop = edge_stop[(edge_stop > min(start, stop)) & (edge_stop < max(start, stop) + TDC_PERIOD_S / 4)]
            if len(later_start) == 0 or len(later_stop) == 0:
                raise ExtractError(f"stage {stage} sees no edge after {start:.4e} s")
            leads.append((stop - start) - (later_stop[0] - later_start[0]))
        results.append({"offset": stop - start, "code": int(code[0]), "leads": np.array(leads)})
    return results


def run_tdc(setting, name, offsets, cpu):
    count = len(offsets)
    codes, taps = tdc_columns()
    text = fill("tdc_conversions.sp", {
        "header": setting["header"], "netlist": setting["netlist"], "stdcells": setting["stdcells"],
        "root": setting["root"], "ref_delay": f"{TDC_REF_DELAY_S * 1e9:g}n", "period": f"{TDC_PERIOD_S * 1e9:g}n",
        "ref_high": f"{(TDC_PERIOD_S / 2 - 0.1e-9) * 1e9:g}n",
        "div": divider_source(offsets),
        "stop": f"{(TDC_REF_DELAY_S + (count - 1) * TDC_PERIOD_S + LAST_HELD_S + 0.1e-9) * 1e9:.3f}n",
        "max_step": f"{TDC_MAX_STEP_S * 1e12:g}p", "table": f"{name}.data",
        "codes": " ".join(codes), "taps": " ".join(taps),
    })
    simulate(setting, name, text, cpu)
    table = read_columns(setting["folder"] / f"{name}.data")
    return conversions(table, count, setting["vdd"])


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path.name} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ExtractError(f"{path.name}: unreadable ({error})") from error
    if not header or header[0] != "time" or data.shape[0] < 100 or data.shape[1] != len(header):
        raise ExtractError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path.name}: values that are not finite")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return {name: data[keep, column] for column, name in enumerate(header)}


FIRST_OFFSETS_S = (-450e-12, -300e-12, -220e-12, -140e-12)
WIDTH_S = {3: 8.0e-12, 5: 2.5e-12, 7: 8.0e-12}
PRIOR_S = 2e-12
WARM_UP_S = 5e-12
MOST_PASSES = 4


def stage_delta(conversion, stage):
    """Stop after start at the inputs of a tapped stage."""
    return conversion["offset"] - conversion["leads"][stage - TAP_STAGES[0]]


def inside(conversion):
    """Whether a conversion's code lies between two tapped stages, so that it places a threshold."""
    return TAP_STAGES[0] < conversion["code"] <= TAP_STAGES[-1]


def threshold_line(found):
    """Lag at a stage's inputs where its sense amplifier flips, as a line over the stage number.

    Each conversion inside the range places the threshold between the lags of the last stage
    that it sets and the first that it leaves. The threshold grows by about 2 ps a stage, so
    the stages do not share one; the line only places conversions."""
    stages, levels = [], []
    for conversion in found:
        code = conversion["code"]
        if inside(conversion):
            stages.append(code - 0.5)
            levels.append(0.5 * (stage_delta(conversion, code - 1) + stage_delta(conversion, code)))
    if not stages:
        raise ExtractError("no conversion inside the range")
    if len(set(stages)) < 2:
        return lambda stage: float(np.mean(levels))
    slope, offset = np.polyfit(stages, levels, 1)
    return lambda stage: offset + slope * stage


def predicted(found, stage, threshold):
    """Port offset where the stage's lag reaches its threshold, from the conversion whose lag is nearest it."""
    level = threshold(stage)
    nearest = min(found, key=lambda conversion: abs(stage_delta(conversion, stage) - level))
    return nearest["offset"] + level - stage_delta(nearest, stage)


def bracket(found, stage):
    """Port offsets between which stage flips: the latest conversion that leaves it at 0, the earliest that sets it."""
    below = [conversion["offset"] for conversion in found if conversion["code"] <= stage]
    above = [conversion["offset"] for conversion in found if conversion["code"] > stage]
    low = max(below) if below else -np.inf
    high = min(above) if above else np.inf
    if not low < high:
        raise ExtractError(f"the codes do not rise monotonically at stage {stage}")
    return low, high


def next_offset(low, high, guess, step=None):
    """Next conversion for a transition bracketed by low and high, near the guess.

    In a bracket up to 4 PRIOR_S wide the guess is kept at least a quarter of the bracket from
    either end. In a wider one a guess within half a step (PRIOR_S without a step) of an end, or
    outside, steps in from that end by half a step (PRIOR_S / 2) or to the middle, whichever is
    nearer. The threshold line places a transition a few ps to one side at some corners, so a
    guess that keeps missing on one side would otherwise creep a few ps a run."""
    if not np.isfinite(low) and not np.isfinite(high):
        raise ExtractError("a transition has no conversion on either side")
    width = high - low
    if width <= 4 * PRIOR_S:
        return float(np.clip(guess, low + width / 4, high - width / 4))
    inward = step / 2 if step else PRIOR_S / 2
    near = max(PRIOR_S, inward)
    if low + near <= guess <= high - near:
        return guess
    if guess - low < high - guess:
        return min(low + inward, 0.5 * (low + high))
    return max(high - inward, 0.5 * (low + high))


def staircase_step(found):
    """Mean step of the conversions inside the range, from a line of offset over code, or None."""
    points = [(conversion["code"], conversion["offset"]) for conversion in found if inside(conversion)]
    if len({code for code, _ in points}) < 2:
        return None
    codes, offsets = np.array(points).T
    step = np.polyfit(codes, offsets, 1)[0]
    return step if step > 0 else None


def run_tdc_pass(setting, name, targets, shift, cpu):
    """Conversions at the target port offsets in rising order, after one warm-up conversion just
    below the first. The warm-up is dropped: the first conversion after the dividers start reads
    up to two codes high, since the lines and sense amplifiers hold no earlier conversion."""
    targets = sorted(targets)
    offsets = [targets[0] - WARM_UP_S - shift] + [target - shift for target in targets]
    return run_tdc(setting, name, offsets, cpu)[1:]


def extract_tdc(setting, cpu):
    # The first run opens over 100 ps below the range, where the first conversion's error cannot
    # change the code, so it needs no warm-up. Its other offsets are 80 ps apart, so that the
    # path delays of every corner leave at least one inside the range or one on each side of it.
    first = run_tdc(setting, "tdc_pass0", list(FIRST_OFFSETS_S), cpu)
    if first[0]["code"] != 0:
        raise ExtractError(f"the first conversion reads code {first[0]['code']}, not 0")
    shift = first[1]["offset"] - FIRST_OFFSETS_S[1]
    found = list(first)

    for attempt in range(1, MOST_PASSES + 2):
        targets = []
        if not any(inside(conversion) for conversion in found):
            low, high = bracket(found, BOUNDARY_STAGE)
            if not (np.isfinite(low) and np.isfinite(high)):
                raise ExtractError("the first run neither saturates at both ends nor converts inside the range")
            targets.append(0.5 * (low + high))
        else:
            threshold = threshold_line(found)
            step = staircase_step(found)
            for stage, width in WIDTH_S.items():
                low, high = bracket(found, stage)
                if high - low > width:
                    targets.append(next_offset(low, high, predicted(found, stage, threshold), step))
        if not targets:
            break
        if attempt > MOST_PASSES:
            for stage, width in WIDTH_S.items():
                low, high = bracket(found, stage)
                if high - low > width:
                    raise ExtractError(f"the code {stage} to {stage + 1} transition is {(high - low) * 1e12:.2f} ps "
                                       f"wide after {MOST_PASSES} passes")
            break
        found += run_tdc_pass(setting, f"tdc_pass{attempt}", targets, shift, cpu)

    transitions = {stage + 1: 0.5 * sum(bracket(found, stage)) for stage in WIDTH_S}
    step = (transitions[8] - transitions[4]) / 4
    if step <= 0:
        raise ExtractError("the transitions do not rise with the code")

    return {
        "tdc_step_ps": step * 1e12,
        "tdc_boundary_ps": transitions[BOUNDARY_STAGE + 1] * 1e12,
        "tdc_transitions_ps": {code: value * 1e12 for code, value in transitions.items()},
        "tdc_uncertainty_ps": {stage + 1: 0.5 * np.diff(bracket(found, stage))[0] * 1e12 for stage in WIDTH_S},
        "tdc_conversions": len(found),
        "tdc_runs": attempt,
        "tdc_codes": sorted((conversion["offset"] * 1e12, conversion["code"]) for conversion in found),
    }


# phase noise of the dco

OFFSETS_HZ = 10 ** np.linspace(4, 8, 41)


def extract_phase_noise(setting, code, carrier_hz, cpu):
    kicks, shifts, table = run_isf(setting, code, carrier_hz, cpu)
    coefficients, residual = fit_isf(kicks, shifts)
    phases, held_p, held_n = bias_points(table["time"], table["v(pu)"], table["v(nu)"], table["vu"], ISF_SETTLE_S)
    spectra, reference = run_noise(setting, code, phases, held_p, held_n, carrier_hz, cpu)
    white, flicker, contributions = phase_noise(coefficients, phases, spectra)
    if not (np.isfinite(white) and np.isfinite(flicker) and white > 0 and flicker >= 0):
        raise ExtractError(f"phase noise coefficients {white:g} and {flicker:g} are not usable")
    level = white / OFFSETS_HZ**2 + flicker / OFFSETS_HZ**3
    rms = np.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))
    largest = sorted(contributions.items(), key=lambda item: -item[1])[:5]
    return {
        "pn_f2_hz": white,
        "pn_f3_hz2": flicker,
        "pn_corner_hz": flicker / white,
        "pn_offset_hz": OFFSETS_HZ.tolist(),
        "pn_dbc_hz": (10 * np.log10(level)).tolist(),
        "pn_1mhz_dbc_hz": float(10 * np.log10(white / 1e12 + flicker / 1e18)),
        "pn_flicker_shares": {device: value / flicker for device, value in largest} if flicker > 0 else {},
        "isf_phase_rad": kicks.tolist(),
        "isf_rad_per_fc": (shifts * 1e-15).tolist(),
        "isf_rms_rad_per_fc": rms * 1e-15,
        "isf_dc_rad_per_fc": coefficients[0] * 1e-15,
        "isf_fit_residual_rad_per_fc": residual * 1e-15,
        "ref_noise_v": reference,
        "ref_jitter_fs": reference / (setting["vdd"] / REFERENCE_EDGE_S) * 1e15,
    }


def extract(noise=True):
    """Block figures at the corner that signoff set, from the cells' netlists there; the DCO's
    phase noise only with noise."""
    setting = environment()
    cpu = {}
    result = {"corner": setting["corner"], "temp_c": setting["temp"], "vdd_v": setting["vdd"]}
    result.update(extract_dco(setting, cpu))
    if noise:
        code = (result["dco_band"], result["dco_fine_code"])
        result.update(extract_phase_noise(setting, code, result["dco_lock_hz"], cpu))
    result.update(extract_tdc(setting, cpu))
    result["cpu_s"] = cpu
    result["cpu_total_s"] = sum(cpu.values())

    # a record of the run beside its decks and logs
    with open(setting["folder"] / "blocks.json", "w") as stream:
        json.dump(result, stream, indent=1, default=plain)
    return result


def plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not written")


def main():
    try:
        result = extract()
    except ExtractError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, (bool, int, np.integer)):
            print(f"{name} = {value}")
        elif isinstance(value, (float, np.floating)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
