"""Figures of the transistor loop run, from the table that model/transistor.py has ngspice write.

Cycle k is the k-th conversion that the filter uses. Its phase is DIV minus REF
at the TDC's ports, and its code the TDC word where the logic captures it. The
TDC step and the lock point (the boundary of codes 5 and 6) are fitted from the
run's own unsaturated codes.
"""

import os
import sys

import numpy as np

from waveforms import MeasureError, read_table, rising_edges

columns = (["v(ref)", "v(div)", "v(lock)"] + [f"v(q{index})" for index in range(12)]
           + ["v(clk_out)", "v(xtop.p)", "v(xtop.n)", "i(vsupply)"])
# the fine code at the bank drivers: three binary lines and fifteen thermometer lines of eight
fine_lines = ["v(f0)", "v(f1)", "v(f2)"] + [f"v(t{level})" for level in range(1, 16)]
locked_columns = columns + fine_lines
ratio = 32
output_ratio = 2
window = 10
capture_delay = 4e-9
flag_delay = 7.5e-9
# the code register loads on the first DIV2 edge after REF falls, so the code is steady before the next REF edge
code_delay = 7.5e-9
edges_per_period = ratio // output_ratio
lock_boundary = 6
# a move away from the lock point smaller than this share of a step is drift, not a correction
sign_tolerance = 0.1


def conversions(time, waves, supply, first=None, least=window + 2):
    """REF edge, phase, code and lock flag of each conversion from the one at first (a time near its REF edge) on,
    at least least of them."""
    threshold = supply / 2
    ref_edges = rising_edges(time, waves["v(ref)"], threshold)
    div_edges = rising_edges(time, waves["v(div)"], threshold)
    if len(div_edges) < 2:
        raise MeasureError(f"only {len(div_edges)} DIV edges")
    period = np.median(np.diff(ref_edges)) if len(ref_edges) > 2 else 0
    if period <= 0:
        raise MeasureError(f"only {len(ref_edges)} REF edges")
    refs, phases, codes, flags = [], [], [], []
    # REF edges before the first conversion only clock the logic's reset
    # synchroniser. Without a given start, that is every edge before the
    # divider's first edge.
    start = div_edges[0] if first is None else first
    for edge in ref_edges[ref_edges > start - period / 2]:
        sample = edge + capture_delay
        if sample > time[-1]:
            break
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no DIV edge within half a period of REF at {edge:.4e} s")
        bits = [np.interp(sample, time, waves[f"v(q{index})"]) > threshold for index in range(12)]
        refs.append(edge)
        phases.append(nearest - edge)
        codes.append(int(sum(bits)))
        flag_time = min(edge + flag_delay, time[-1])
        flags.append(bool(np.interp(flag_time, time, waves["v(lock)"]) > threshold))
    if len(refs) < least:
        raise MeasureError(f"only {len(refs)} conversions")
    return np.array(refs), np.array(phases), np.array(codes), np.array(flags)


def fit_step(phases, codes):
    # only unsaturated codes follow phase = offset + step * (code + 0.5)
    inside = (codes > 0) & (codes < 12)
    if len(np.unique(codes[inside])) < 3:
        raise MeasureError("fewer than three distinct TDC codes; the step cannot be fitted")
    step, offset = np.polyfit(codes[inside] + 0.5, phases[inside], 1)
    if step <= 0:
        raise MeasureError(f"TDC code falls as DIV comes later (fitted step {step * 1e12:.1f} ps)")
    return step, offset + lock_boundary * step


def settled(errors, step, flag):
    return int(bool(flag) and bool(np.all(np.abs(errors[-window:]) <= step)))


def sign_ok(errors, step):
    """1 if the error moved toward zero from the first corrected cycle and never away.

    The code that cycle 0 gives loads half a cycle before conversion 2, so the
    move from 0 to 1 is the free-running DCO's and is left out. The approach ends
    at the first cycle within one step of the lock point or past it, since a
    loop that overshoots can jump over that step and then return toward lock
    from the other side.
    """
    errors = np.asarray(errors)
    if len(errors) < 4 or abs(errors[0]) <= step:
        raise MeasureError("the run starts inside one step of the lock point; no correction to judge")
    side = np.sign(errors[0])
    reached = np.flatnonzero((np.abs(errors) <= step) | (side * errors < 0))
    end = reached[0] if len(reached) else len(errors) - 1
    moves = side * np.diff(errors[1:end + 1])
    tolerance = sign_tolerance * step
    toward = len(moves) > 0 and side * (errors[end] - errors[1]) < -tolerance
    largest = max(abs(errors[0]), abs(errors[1])) + tolerance
    never_away = bool(np.all(moves <= tolerance)) and bool(np.all(np.abs(errors[1:]) <= largest))
    return int(toward and never_away)


def tank_cycles(time, tank, instants):
    """Tank periods elapsed at each instant, from the rising zero crossings."""
    crossings = rising_edges(time, tank, 0.0)
    if len(crossings) < 2 or instants[0] < crossings[0] or instants[-1] > crossings[-1]:
        raise MeasureError("the tank has no zero crossings around the window")
    index = np.searchsorted(crossings, instants, side="right") - 1
    fraction = (instants - crossings[index]) / (crossings[index + 1] - crossings[index])
    return index + fraction


def count_ok(time, tank, refs):
    periods = np.diff(tank_cycles(time, tank, refs))
    return int(bool(np.all(np.abs(periods - ratio) < 0.5))), periods


def tie(time, clock, supply, start, end):
    """Time-interval error of the rising edges in [start, end] against a fitted ideal clock."""
    edges = rising_edges(time, clock, supply / 2)
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) < 20:
        raise MeasureError(f"only {len(edges)} clk_out edges in the window")
    index = np.arange(len(edges))
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index), slope


def power(time, current, supply, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10 or time[0] > start or time[-1] < end:
        raise MeasureError("the supply current does not cover the window")
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    drawn = -np.trapezoid(i, t) / (end - start) * supply
    if drawn <= 0:
        raise MeasureError(f"the supply delivers no power ({drawn:.3e} W)")
    return drawn


def window_figures(time, waves, supply, refs):
    """Tank count, clk_out's time-interval error and power over the ten periods that end at the last REF edge."""
    start, end = refs[-window - 1], refs[-1]
    tank = waves["v(xtop.p)"] - waves["v(xtop.n)"]
    counted, periods = count_ok(time, tank, refs[-window - 1:])
    errors_tie, clock_period = tie(time, waves["v(clk_out)"], supply, start, end)
    dco_period = (end - start) / (window * ratio)
    if abs(clock_period / (output_ratio * dco_period) - 1) > 0.01:
        raise MeasureError(f"clk_out runs at {1e-9 / clock_period:.4g} GHz, not the DCO divided by {output_ratio}")
    drawn = power(time, waves["i(vsupply)"], supply, start, end)
    return {"count_ok": counted, "periods": periods, "tie": errors_tie, "power": drawn, "start": start, "end": end}


def judge(path, supply, gears=0, first=None):
    time, waves = read_table(path, columns)
    refs, phases, codes, flags = conversions(time, waves, supply, first)
    step, lock_point = fit_step(phases, codes)
    errors = phases - lock_point
    measured = window_figures(time, waves, supply, refs)
    start, end = measured["start"], measured["end"]
    locked = np.flatnonzero(flags)
    lock_cycle = int(locked[0]) if len(locked) else -1
    in_lock = bool(flags[-1]) and lock_cycle >= 0 and len(phases) - window - 1 >= max(lock_cycle, gears)
    return {
        "settled": settled(errors, step, in_lock),
        "count_ok": measured["count_ok"],
        "sign_ok": sign_ok(errors, step),
        "dj_ps": float(np.ptp(measured["tie"]) * 1e12),
        "power_mw": float(measured["power"] * 1e3),
        "lock_flag": int(flags[-1]),
        "lock_cycle": lock_cycle,
        "cycles": len(phases),
        "initial_error_ps": float(errors[0] * 1e12),
        "final_error_ps": float(np.max(np.abs(errors[-window:])) * 1e12),
        "step_fit_ps": float(step * 1e12),
        "lock_point_ps": float(lock_point * 1e12),
        "window_s": [float(start), float(end)],
        "periods": [float(value) for value in measured["periods"]],
        "phase_s": [float(value) for value in phases],
        "codes": [int(value) for value in codes],
        "ref_s": [float(value) for value in refs],
        "lock_point_s": float(lock_point),
        "step_s": float(step),
        "initial_error_s": float(errors[0]),
    }


def fine_codes(time, waves, supply, refs):
    """Fine code that the DCO holds late in each reference period from refs on."""
    threshold = supply / 2
    samples = np.asarray(refs) + code_delay
    if len(samples) == 0 or samples[-1] > time[-1]:
        raise MeasureError("the bank lines do not cover the window")
    bits = {name: np.interp(samples, time, waves[name]) > threshold for name in fine_lines}
    codes = bits["v(f0)"] + 2 * bits["v(f1)"] + 4 * bits["v(f2)"]
    levels = np.column_stack([bits[f"v(t{level})"] for level in range(1, 16)])
    # a thermometer code is a run of ones from level 1
    if np.any(np.diff(levels.astype(int), axis=1) > 0):
        raise MeasureError("the bank's thermometer lines are not a thermometer code")
    return codes + 8 * levels.sum(axis=1)


def split_tie(errors, per_period=edges_per_period):
    """Peak-to-peak of the window's clk_out error in three parts.

    The wander is the mean of each reference period, the pattern the part
    that repeats every period, and the rest what is left.
    """
    errors = np.asarray(errors, dtype=float)
    periods = len(errors) // per_period
    if periods < 2:
        raise MeasureError(f"{len(errors)} clk_out edges hold fewer than two reference periods")
    table = errors[:periods * per_period].reshape(periods, per_period)
    means = table.mean(axis=1)
    pattern = (table - means[:, None]).mean(axis=0)
    rest = table - means[:, None] - pattern[None, :]
    return {"pattern": float(np.ptp(pattern)), "wander": float(np.ptp(means)), "rest": float(np.ptp(rest))}


def handover(phases, codes, model_phases, model_codes):
    """Mean phase and mean code of the window less the model's over the same cycles, the hand-over residual."""
    pairs = ((phases, model_phases, "phase"), (codes, model_codes, "code"))
    for measured, model, name in pairs:
        if len(measured) == 0 or len(measured) != len(model):
            raise MeasureError(f"{len(measured)} measured and {len(model)} model values of the {name}")
        if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
            raise MeasureError(f"the {name} is not finite")
    return float(np.mean(phases) - np.mean(model_phases)), float(np.mean(codes) - np.mean(model_codes))


def judge_window(path, supply, lock_point, first):
    """Figures of a run that starts in lock: the last ten periods, with the lock point of the step run."""
    time, waves = read_table(path, locked_columns)
    refs, phases, codes, _ = conversions(time, waves, supply, first, least=window + 1)
    measured = window_figures(time, waves, supply, refs)
    split = split_tie(measured["tie"])
    return {
        "count_ok": measured["count_ok"],
        "dj_ps": float(np.ptp(measured["tie"]) * 1e12),
        "pattern_ps": split["pattern"] * 1e12,
        "wander_ps": split["wander"] * 1e12,
        "rest_ps": split["rest"] * 1e12,
        "power_mw": float(measured["power"] * 1e3),
        "cycles": len(refs),
        "periods": [float(value) for value in measured["periods"]],
        "errors_ps": [float(value) for value in (phases - lock_point) * 1e12],
        "codes": [int(value) for value in codes],
        "fine": [int(value) for value in fine_codes(time, waves, supply, refs[-window - 1:-1])],
        "ref_s": [float(value) for value in refs],
        "window_s": [float(measured["start"]), float(measured["end"])],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
        figures = judge(os.path.join(folder, "loop.dat"), supply)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"loop measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
