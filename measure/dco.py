#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sel lines of the units in the order that benches/dco.sp writes them
UNITS = ["xdut." + name for name in
         ["c0", "c1", "c2", "c3", "c4", "c5", "f0", "f1", "f2"]
         + [f"t{level}" for level in range(1, 16)]]
COARSE_BITS = 6
FINE_CODES = 128
TARGET_HZ = 4.0e9
WINDOW_S = 1.4e-9
SHORTEST_WINDOW_S = 1.0e-9
SETTLE_S = 0.3e-9
CLOCK_GUARD_S = 0.25e-9
END_GUARD_S = 0.05e-9
SHORTEST_RUN_S = 0.5e-9
FEWEST_CYCLES = 4


class MeasureError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable ({error})")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header")
    if data.shape[0] < 100 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def frequency(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = signal[inside]
    change = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    if len(change) < 2 * FEWEST_CYCLES:
        raise MeasureError(f"{len(change)} zero crossings from {start:.3e} to {stop:.3e} s")

    # cubic through the two samples either side of each crossing, since a straight line leaves
    # errors of a few fs that would read as ppm over a short window
    change = change[(change >= 1) & (change <= len(t) - 3)]
    crossing = t[change] - v[change] * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    points = change[:, None] + np.arange(-1, 3)
    nodes = t[points]
    values = v[points]
    for _ in range(3):
        slope = np.zeros(len(change))
        level = np.zeros(len(change))
        for k in range(4):
            basis = np.ones(len(change))
            derivative = np.zeros(len(change))
            for j in range(4):
                if j == k:
                    continue
                scale = nodes[:, k] - nodes[:, j]
                derivative = (derivative * (crossing - nodes[:, j]) + basis) / scale
                basis = basis * (crossing - nodes[:, j]) / scale
            level += values[:, k] * basis
            slope += values[:, k] * derivative
        crossing = crossing - level / slope

    # one period and one duty offset for every crossing
    falling = (v[change] > 0).astype(float)
    half = np.arange(len(crossing), dtype=float)
    design = np.column_stack([np.ones_like(half), half, falling - falling.mean()])
    solution = np.linalg.lstsq(design, crossing, rcond=None)[0]
    simulated = 1.0 / (2.0 * solution[1])

    # trapezoidal steps of h slow an LC tank to atan(pi f h)/(pi h), 0.16 % at 4.4 GHz and 5 ps
    step = np.mean(np.diff(t))
    return np.tan(np.pi * simulated * step) / (np.pi * step)


def segments(table):
    time = table["time"]
    try:
        levels = np.column_stack([table[name] for name in UNITS])
    except KeyError as error:
        raise MeasureError(f"sel line {error} not written")
    supply = np.max(levels)
    if supply < 0.5:
        raise MeasureError("sel lines never rise")
    selected = levels > supply / 2
    edges = np.nonzero(np.any(selected[1:] != selected[:-1], axis=1))[0] + 1
    bounds = [0, *edges, len(time)]

    # a segment is measured up to the next falling edge of ckr, ahead of the edges of the stimulus
    clock = table.get("ckr")
    if clock is None:
        raise MeasureError("ckr not written")
    low = clock < supply / 2
    falls = time[1:][low[1:] & ~low[:-1]]

    runs = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        start = time[begin]
        if time[end - 1] - start < SHORTEST_RUN_S:
            continue
        later = falls[falls > start]
        stop = later[0] - CLOCK_GUARD_S if len(later) else time[-1] - END_GUARD_S
        runs.append((start, stop, ~selected[begin]))
    return runs


def window(start, stop):
    # the end of a segment, after the bank has settled and clear of every source corner
    first = max(start + SETTLE_S, stop - WINDOW_S)
    if stop - first < SHORTEST_WINDOW_S:
        raise MeasureError(f"segment from {start:.3e} to {stop:.3e} s is too short")
    return first, stop


def remove_drift(times, states, frequencies):
    # the bias still settles while the binary units are measured, so 1/f^2 of the segments with
    # every unit off is interpolated in time and taken out of the fine segments, up to the last one
    off = np.all(states == 0, axis=1)
    if np.count_nonzero(off) < 2:
        raise MeasureError("fewer than two segments with every unit off")
    inverse = 1.0 / frequencies**2
    drift = np.interp(times, times[off], inverse[off] - inverse[off][-1])
    fine = states[:, :COARSE_BITS].sum(axis=1) == 0
    corrected = np.where(fine, inverse - drift, inverse)
    return 1.0 / np.sqrt(corrected)


def measure_runs(table, runs):
    frequencies = []
    for start, stop, _ in runs:
        frequencies.append(frequency(table["time"], table["vd"], *window(start, stop)))
    return np.array(frequencies)


# 1/f^2 against the units that are on, with the coarse bank's curvature and its pull on the fine bank
class Tank:
    def __init__(self, base, coarse, fine, curvature, fine_scale):
        self.base = base
        self.coarse = coarse
        self.fine = fine
        self.curvature = curvature
        self.fine_scale = fine_scale

    def inverse_square(self, state):
        coarse = state[:COARSE_BITS] @ self.coarse
        fine = state[COARSE_BITS:] @ self.fine
        return self.base * (1 + coarse + self.curvature * coarse**2 + (1 + self.fine_scale * coarse) * fine)

    def frequency(self, state):
        return 1.0 / np.sqrt(self.inverse_square(state))


def fit_tank(states, frequencies):
    # 1/f^2 is linear in the tank capacitance, except for the amplitude, which falls as the
    # coarse bank loads the tank, so the coarse units are fitted with one curvature term
    # and the fine bank with one scale against the coarse capacitance
    coarse_on = states[:, :COARSE_BITS].sum(axis=1)
    fine_on = states[:, COARSE_BITS:].sum(axis=1)
    inverse = 1.0 / frequencies**2

    fine_rows = coarse_on == 0
    design = np.column_stack([np.ones(np.count_nonzero(fine_rows)), states[fine_rows, COARSE_BITS:]])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the code segments do not separate every fine unit")
    solution = np.linalg.lstsq(design, inverse[fine_rows], rcond=None)[0]
    base = solution[0]
    fine = solution[1:] / base

    singles = []
    for bit in range(COARSE_BITS):
        rows = (fine_on == 0) & (coarse_on == 1) & (states[:, bit] == 1)
        if not np.any(rows):
            raise MeasureError(f"no segment with coarse unit {bit} alone")
        singles.append(np.mean(inverse[rows]) / base - 1)
    singles = np.array(singles)
    every_coarse = (coarse_on == COARSE_BITS) & (fine_on == 0)
    every_unit = (coarse_on == COARSE_BITS) & (fine_on == states.shape[1] - COARSE_BITS)
    if not np.any(every_coarse) or not np.any(every_unit):
        raise MeasureError("no segment with every coarse unit on, or none with every unit on")
    total = np.mean(inverse[every_coarse]) / base - 1

    def coarse_units(curvature):
        if curvature == 0:
            return singles
        return (np.sqrt(1 + 4 * curvature * singles) - 1) / (2 * curvature)

    def excess(curvature):
        units = coarse_units(curvature)
        return units.sum() + curvature * units.sum()**2 - total

    low, high = -0.2 / total, 0.2 / total
    if excess(low) * excess(high) > 0:
        raise MeasureError("the coarse bank does not fit one curvature")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    curvature = 0.5 * (low + high)
    coarse = coarse_units(curvature)

    span = coarse.sum()
    fine_total = np.mean(inverse[every_unit]) / base - 1 - span - curvature * span**2
    fine_scale = (fine_total / fine.sum() - 1) / span
    return Tank(base, coarse, fine, curvature, fine_scale)


def unit_states(coarse, fine):
    on = [not (coarse >> bit) & 1 for bit in range(COARSE_BITS)]
    on += [not (fine >> bit) & 1 for bit in range(3)]
    level = fine >> 3
    on += [level < unit for unit in range(1, 16)]
    return np.array(on, dtype=float)


def band_table(tank):
    table = np.empty((2**COARSE_BITS, FINE_CODES))
    for coarse in range(2**COARSE_BITS):
        for fine in range(FINE_CODES):
            table[coarse, fine] = tank.frequency(unit_states(coarse, fine))
    return table


def cover(table, target=TARGET_HZ):
    low = table[:, 0]
    high = table[:, -1]
    inside = (low <= target) & (target <= high)
    if np.any(inside):
        margin = np.where(inside, np.minimum(target - low, high - target), -np.inf)
        band = int(np.argmax(margin))
        return margin[band], band
    distance = np.minimum(np.abs(target - low), np.abs(target - high))
    band = int(np.argmin(distance))
    return -distance[band], band


def least_overlap(table):
    span = table[:, -1] - table[:, 0]
    if np.any(span <= 0):
        raise MeasureError("a band whose fine range does not rise")
    order = np.argsort(table[:, 0])
    low = table[order, 0]
    high = table[order, -1]
    share = (high[:-1] - low[1:]) / (0.5 * (span[order][:-1] + span[order][1:]))
    return 100.0 * np.min(share)


def largest_step(table):
    return np.max(np.abs(np.diff(table, axis=1)))


def differential_nonlinearity(table):
    # largest fine step over the mean fine step of its own band, worst band
    steps = np.abs(np.diff(table, axis=1))
    mean = steps.mean(axis=1)
    if np.any(mean <= 0):
        raise MeasureError("a band whose fine range does not move")
    return np.max(steps.max(axis=1) / mean)


def local_step(row, code, reach=8):
    low = max(code - reach, 0)
    high = min(code + reach, len(row) - 1)
    return (row[high] - row[low]) / (high - low)


def least_swing(time, node, runs):
    # single-ended peak to peak of v(p) in each segment's window, least over every segment
    swing = []
    for start, stop, _ in runs:
        first, last = window(start, stop)
        inside = (time >= first) & (time <= last)
        swing.append(np.max(node[inside]) - np.min(node[inside]))
    return min(swing)


def period_mean(time, node, differential, start, stop):
    """Mean of node over the whole tank periods between start and stop."""
    inside = (time >= start) & (time <= stop)
    t, v, d = time[inside], node[inside], differential[inside]
    rising = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if len(rising) < FEWEST_CYCLES:
        raise MeasureError(f"{len(rising)} tank periods from {start:.3e} to {stop:.3e} s")
    begin, end = rising[0], rising[-1]
    return np.trapezoid(v[begin:end + 1], t[begin:end + 1]) / (t[end] - t[begin])


def pushing(table, pushed, first, last):
    # middle code at the corner's supply and at the pushed supply, same window
    if pushed["time"][-1] < last:
        raise MeasureError("the pushed run ends before its window")
    inside = (table["time"] >= first) & (table["time"] <= last)
    moved = (pushed["time"] >= first) & (pushed["time"] <= last)
    if "supply" not in pushed:
        raise MeasureError("supply of the pushed run not written")
    step = np.mean(pushed["supply"][moved]) - np.mean(table["supply"][inside])
    if abs(step) < 0.005:
        raise MeasureError(f"the pushed run moves the supply by {step * 1e3:.1f} mV")
    reference = frequency(table["time"], table["vd"], first, last)
    moved_frequency = frequency(pushed["time"], pushed["vd"], first, last)
    if "v(p)" not in pushed:
        raise MeasureError("v(p) of the pushed run not written")
    common_mode = (period_mean(pushed["time"], pushed["v(p)"], pushed["vd"], first, last)
                   - period_mean(table["time"], table["v(p)"], table["vd"], first, last))
    return (moved_frequency - reference) / step, common_mode / step


def fit(table):
    """The code segments, their frequencies and unit states, and the tank fitted to them."""
    runs = segments(table)
    if len(runs) < 3:
        raise MeasureError(f"{len(runs)} code segments")
    frequencies = measure_runs(table, runs)
    states = np.array([state for _, _, state in runs], dtype=float)

    every_on = np.all(states == 1, axis=1)
    every_off = np.all(states == 0, axis=1)
    if not np.any(every_on) or not np.any(every_off):
        raise MeasureError("no segment with every unit on, or none with every unit off")

    # the reset segment (middle code) is left out of the fit and checks it
    times = np.array([np.mean(window(start, stop)) for start, stop, _ in runs])
    settled = remove_drift(times[1:], states[1:], frequencies[1:])
    return runs, frequencies, states, fit_tank(states[1:], settled)


def band_ends(table):
    """Each band's frequency at fine codes 0 and 127, from the fitted tank."""
    return band_table(fit(table)[3])[:, [0, FINE_CODES - 1]]


def figures(table, warm, pushed):
    runs, frequencies, states, tank = fit(table)
    bands = band_table(tank)
    model_error = tank.frequency(states[0]) / frequencies[0] - 1.0

    margin, band = cover(bands)
    fine = int(np.argmin(np.abs(bands[band] - TARGET_HZ)))

    first, last = window(*runs[0][:2])
    if warm["time"][-1] < last:
        raise MeasureError("the warm run ends before its window")
    reference = frequency(table["time"], table["vd"], first, last)
    warmer = frequency(warm["time"], warm["vd"], first, last)
    rise = warm["tsense"][-1] - table["tsense"][-1]
    if rise <= 0:
        raise MeasureError("the second run is not warmer")

    middle = (table["time"] >= first) & (table["time"] <= last)
    if "v(p)" not in table:
        raise MeasureError("v(p) not written")
    push, common_mode_slope = pushing(table, pushed, first, last)

    return {
        "f_low_ghz": frequencies[np.all(states == 1, axis=1)][0] / 1e9,
        "f_high_ghz": frequencies[np.all(states == 0, axis=1)][-1] / 1e9,
        "cover_mhz": margin / 1e6,
        "overlap_pct": least_overlap(bands),
        "fine_step_khz": largest_step(bands) / 1e3,
        "dnl_lsb": differential_nonlinearity(bands),
        "slope_ppm_k": (warmer / reference - 1.0) / rise * 1e6,
        "pushing_mhz_v": push / 1e6,
        "band_code": band,
        "fine_code": fine,
        "kdco_khz": (bands[band, -1] - bands[band, 0]) / (FINE_CODES - 1) / 1e3,
        "lock_step_khz": local_step(bands[band], fine) / 1e3,
        "idd_ma": np.mean(table["idd"][middle]) * 1e3,
        "swing_min_v": least_swing(table["time"], table["v(p)"], runs),
        "common_mode_v": np.mean(table["v(p)"][middle]),
        "common_mode_slope": common_mode_slope,
        "model_error_ppm": model_error * 1e6,
        "curvature": tank.curvature,
        "fine_scale": tank.fine_scale,
    }


# The register and decoder take about three quarters of the deck's CPU. A
# mismatch sample is judged on the band overlap alone, which the bank-inverter
# form moved by at most 0.7 % in five samples at tt, so a sample runs that form
# (benches/dco_banks.sp) and every corner's own run keeps the register on the
# DCO's supply.
INSTANCE = re.compile(r"^(xdut\s.*\s)dco$", re.M)


def bench_deck(text, header, netlist, sample):
    """benches/dco.sp with the corner's header and cells in front, and the paths resolved."""
    title, _, body = text.partition("\n")
    includes = [f".include {header}", f".include {netlist}"]
    if sample:
        body, count = INSTANCE.subn(r"\1dco_banks", body)
        if count != 1:
            raise MeasureError(f"benches/dco.sp: {count} instances of dco, not one")
        includes.append(".include $ROOT/benches/dco_banks.sp")
    text = "\n".join([title, *includes, body])
    return text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$ROOT", ROOT)


def simulate(folder):
    """Run the deck of this corner or sample in the folder. ngspice writes its log to this
    command's output, where signoff reads it."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.path.isfile(os.environ.get(name, ""))]
    if missing:
        raise MeasureError(f"no file in {', '.join(missing)}")
    with open(os.path.join(ROOT, "benches", "dco.sp")) as stream:
        text = bench_deck(stream.read(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          bool(os.environ.get("SIGNOFF_SEED")))
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(text)
    sys.stdout.flush()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL)
    sys.stdout.flush()
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}")


def main(argv=()):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if list(argv) not in ([], ["run"], ["bands"]):
        print("usage: dco.py [run | bands]", file=sys.stderr)
        return 2
    try:
        if argv == ["run"]:
            simulate(folder)
        table = read_table(os.path.join(folder, "dco.data"))
        if argv == ["bands"]:
            for band, (low, high) in enumerate(band_ends(table)):
                print(f"{band} {low:.6e} {high:.6e}")
            return 0
        warm = read_table(os.path.join(folder, "dco_warm.data"))
        pushed = read_table(os.path.join(folder, "dco_pushed.data"))
        results = figures(table, warm, pushed)
    except MeasureError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
