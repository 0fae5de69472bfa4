#!/usr/bin/env python3
import os
import sys

import numpy as np

# the run at the fixed drive, then the run at 20 % below the dco's least swing
DATA_FILES = {"": "divider.txt", "_low_swing": "divider_low.txt"}

# tank node, loop divider outputs with the ratio of the last one, and output
# divider of each pair: three DCO rates at the tank's common mode, and 4.6 GHz
# 30 mV above and below it with only the first ripple stage
GROUPS = {
    "a": ("v(pa)", "v(div2a)", "v(diva)", 32, "v(outa)"),
    "b": ("v(pb)", "v(div2b)", "v(divb)", 32, "v(outb)"),
    "c": ("v(pc)", "v(div2c)", "v(divc)", 32, "v(outc)"),
    "h": ("v(ph)", "v(div2h)", "v(c1h)", 4, "v(outh)"),
    "l": ("v(pl)", "v(div2l)", "v(c1l)", 4, "v(outl)"),
}
SWEEP_COPIES = 10
MARGIN = ("v(pm)", "v(div2m)", "v(c1m)", "v(outm)", "v(vddm)", "v(selm)")
DROP_STEP = 0.025  # V a step of the margin pair's supply
RIPPLE = ("v(xdivb.c1)", "v(xdivb.c2)", "v(xdivb.c3)")
SUPPLIES = {"power_div32_mw": "i(vsupply32)", "power_outdiv_mw": "i(vsupplyout)"}
POWER_WINDOW = (3e-9, 10e-9)

PERIOD_TOLERANCE = 0.25  # DCO periods
SETTLE = 6  # DCO periods after a control edge before periods are judged
STOPPED = 4  # DCO periods after the enable falls by which the output is low
LOOP_SETTLE = 16  # DCO periods of loop divider start-up after the enable
GLITCH = 0.75  # DCO periods


class MeasureError(Exception):
    pass


def required_columns():
    names = ["time", "v(en)", "v(sel)", "v(pd)"]
    for tank, div2, last, _, out in GROUPS.values():
        names += [tank, div2, last, out]
    names += list(MARGIN)
    for copy in range(SWEEP_COPIES):
        names += [f"v(outs{copy})", f"v(xs{copy}.en)", f"v(xs{copy}.sel)"]
    names += list(RIPPLE) + list(SUPPLIES.values())
    return names


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number ({error})")
    if not header or not rows:
        raise MeasureError(f"{path} is empty")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {name: data[:, k] for k, name in enumerate(header)}
    missing = [name for name in required_columns() if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    if rising:
        index = np.where((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.where((value[:-1] >= level) & (value[1:] < level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def dco_period(time, tank, vdd):
    edges = crossings(time, tank, vdd / 2)
    edges = edges[edges > 1e-9]
    if len(edges) < 10:
        raise MeasureError("tank node does not oscillate")
    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise MeasureError("tank period is not steady")
    return period


def control_edges(time, control, vdd):
    rises = crossings(time, control, vdd / 2, True)
    falls = crossings(time, control, vdd / 2, False)
    return np.sort(np.concatenate([rises, falls]))


def level_at(time, control, moment, vdd):
    return bool(np.interp(moment, time, control) > vdd / 2)


def period_errors(rises, ratio, period, start, stop):
    """Wrong and missing rise-to-rise periods inside [start, stop]."""
    inside = rises[(rises >= start) & (rises <= stop)]
    expected = int((stop - start) / (ratio * period)) - 1
    if expected < 1:
        return 0, 0
    measured = np.diff(inside)
    wrong = int(np.sum(np.abs(measured - ratio * period) > PERIOD_TOLERANCE * period))
    missing = max(0, expected - len(measured))
    return wrong + missing, len(measured)


def pulse_glitches(time, value, vdd, period, start):
    """Pulses narrower than GLITCH periods, and runts that turn back before vdd/2."""
    keep = time >= start
    time, value = time[keep], value[keep]
    edges = np.sort(np.concatenate([
        crossings(time, value, vdd / 2, True),
        crossings(time, value, vdd / 2, False),
    ]))
    count = int(np.sum(np.diff(edges) < GLITCH * period))

    rail = None
    origin = None
    crossed = False
    for sample in value:
        region = "low" if sample < 0.3 * vdd else "high" if sample > 0.7 * vdd else None
        if region is None:
            if origin is None:
                origin, crossed = rail, False
            if (origin == "low") == (sample >= vdd / 2):
                crossed = True
            continue
        if origin is not None and region == origin and not crossed:
            count += 1
        origin = None
        rail = region
    return count


def rising_delay(time, cause, effect, vdd, cause_rising):
    """Mean delay from each effect rise back to the latest cause edge."""
    causes = crossings(time, cause, vdd / 2, cause_rising)
    effects = crossings(time, effect, vdd / 2, True)
    delays = []
    for moment in effects:
        before = causes[causes < moment]
        if len(before):
            delays.append(moment - before[-1])
    if not delays:
        raise MeasureError("no edge to time a delay")
    return float(np.mean(delays))


def average_power(time, current, vdd, window):
    start, stop = window
    if time[-1] < stop:
        raise MeasureError("run ends before the power window")
    keep = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[keep], time[keep])
    return -charge / (time[keep][-1] - time[keep][0]) * vdd


def analyse(table, vdd):
    time = table["time"]
    end = float(time[-1])
    errors = 0
    glitches = 0
    notes = []

    enable = control_edges(time, table["v(en)"], vdd)
    select = control_edges(time, table["v(sel)"], vdd)
    if len(enable) == 0:
        raise MeasureError("enable of the rate sweep never rises")

    for name, (tank, div2, div, last_ratio, out) in GROUPS.items():
        period = dco_period(time, table[tank], vdd)
        # The first toggles after the enable come from the standby state and
        # are not a ratio, so the loop divider is judged once it has started.
        start = enable[0] + LOOP_SETTLE * period
        for signal, ratio in ((div2, 2), (div, last_ratio)):
            rises = crossings(time, table[signal], vdd / 2)
            wrong, seen = period_errors(rises, ratio, period, start, end)
            errors += wrong
            notes.append(f"{signal} at {1e-9 / period:.2f} GHz: {seen} periods, {wrong} wrong or missing")
        rises = crossings(time, table[out], vdd / 2)
        bounds = [enable[0]] + list(select) + [end]
        for left, right in zip(bounds[:-1], bounds[1:]):
            ratio = 3 if level_at(time, table["v(sel)"], right - period, vdd) else 2
            wrong, seen = period_errors(rises, ratio, period, left + SETTLE * period, right)
            errors += wrong
            notes.append(f"{out} /{ratio}: {seen} periods, {wrong} wrong or missing")
        found = pulse_glitches(time, table[out], vdd, period, enable[0])
        glitches += found
        notes.append(f"{out}: {found} glitches")

    period = dco_period(time, table["v(pd)"], vdd)
    for copy in range(SWEEP_COPIES):
        out = table[f"v(outs{copy})"]
        en = table[f"v(xs{copy}.en)"]
        sel = table[f"v(xs{copy}.sel)"]
        edges = control_edges(time, en, vdd)
        if len(edges) < 2:
            raise MeasureError(f"enable of copy {copy} does not switch")
        changes = np.sort(np.concatenate([edges, control_edges(time, sel, vdd)]))
        rises = crossings(time, out, vdd / 2)
        bounds = list(changes) + [end]
        for left, right in zip(bounds[:-1], bounds[1:]):
            settled = left + SETTLE * period
            if not level_at(time, en, right - period, vdd):
                keep = (time >= left + STOPPED * period) & (time <= right)
                if not np.any(keep):
                    raise MeasureError(f"copy {copy}: standby window at {left * 1e9:.3f} ns too short to judge")
                if np.any(out[keep] > 0.3 * vdd):
                    errors += 1
                    notes.append(f"copy {copy}: output not held low from {left * 1e9:.3f} ns")
                continue
            ratio = 3 if level_at(time, sel, right - period, vdd) else 2
            wrong, _ = period_errors(rises, ratio, period, settled, right)
            errors += wrong
        found = pulse_glitches(time, out, vdd, period, edges[0])
        glitches += found
        notes.append(f"sweep copy {copy}: {len(edges)} enable edges, {found} glitches")

    figures = {"errors": errors, "glitches": glitches}
    margin, said = supply_margin(table, vdd, enable[0])
    figures["supply_margin_mv"] = margin
    notes += said
    delay2 = rising_delay(time, table["v(pb)"], table["v(div2b)"], vdd, False)
    chain = delay2
    previous = "v(div2b)"
    for stage in RIPPLE + ("v(divb)",):
        chain += rising_delay(time, table[previous], table[stage], vdd, True)
        previous = stage
    figures["delay_div2_ps"] = delay2 * 1e12
    figures["delay_div_ps"] = chain * 1e12
    for figure, column in SUPPLIES.items():
        figures[figure] = average_power(time, table[column], vdd, POWER_WINDOW) * 1e3
    return figures, notes


def supply_margin(table, vdd, enable):
    """Largest supply drop of the margin pair, in mV, up to which every step divides without error."""
    tank, div2, first, out, supply, select = MARGIN
    time = table["time"]
    end = float(time[-1])
    period = dco_period(time, table[tank], vdd)
    drop = np.round((vdd - table[supply]) / DROP_STEP)
    changes = np.where(np.diff(drop) != 0)[0]
    starts = [enable + LOOP_SETTLE * period] + [float(time[k + 1]) + SETTLE * period for k in changes]
    stops = [float(time[k]) for k in changes] + [end]
    levels = [int(drop[0])] + [int(drop[k + 1]) for k in changes]
    if levels != list(range(len(levels))):
        raise MeasureError(f"margin supply steps are not 0, 1, 2 ... steps down: {levels}")
    select_edges = control_edges(time, table[select], vdd)
    margin = None
    notes = []
    for level, (start, stop) in enumerate(zip(starts, stops)):
        wrong = 0
        low = vdd - level * DROP_STEP
        for name, ratio in ((div2, 2), (first, 4)):
            found, _ = period_errors(crossings(time, table[name], low / 2), ratio, period, start, stop)
            wrong += found
        outs = crossings(time, table[out], low / 2)
        bounds = [start] + [edge for edge in select_edges if start < edge < stop] + [stop]
        for left, right in zip(bounds[:-1], bounds[1:]):
            ratio = 3 if level_at(time, table[select], right - period, low) else 2
            found, _ = period_errors(outs, ratio, period, left + (SETTLE * period if left > start else 0), right)
            wrong += found
        notes.append(f"margin step {level * DROP_STEP * 1e3:.0f} mV: {wrong} wrong or missing")
        if wrong:
            break
        margin = level * DROP_STEP * 1e3
    if margin is None:
        margin = 0.0
    elif margin == (len(levels) - 1) * DROP_STEP * 1e3:
        notes.append("margin pair divides at every step; supply_margin_mv is a lower bound")
    return margin, notes


def both_swings(folder, vdd):
    figures = {"errors": 0, "glitches": 0}
    notes = []
    for suffix, name in DATA_FILES.items():
        table = read_table(os.path.join(folder, name))
        found, said = analyse(table, vdd)
        figures["errors"] += found["errors"]
        figures["glitches"] += found["glitches"]
        label = suffix.strip("_").replace("_", " ") or "fixed drive"
        notes += [f"{label}: {note}" for note in said]
        for figure, value in found.items():
            if figure == "supply_margin_mv":
                figures[figure if suffix else "supply_margin_fixed_mv"] = value
            elif suffix or figure not in ("errors", "glitches"):
                figures[figure + suffix] = value
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("divider: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        figures, notes = both_swings(folder, float(vdd))
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
