#!/usr/bin/env python3
"""Transfer of the vernier TDC from the swept-offset run of benches/tdc.sp.

The deck writes tdc_transfer.txt with `wrdata` (one time column, then v(start),
v(stop) and v(q0) to v(q11)). Every REF edge is one conversion: its offset is
the time from the start (REF) edge to the nearest stop (DIV) edge at the TDC's
ports, and its code is the number of q at 1, which must hold from 1.5 ns to
4.5 ns after REF rises. The latest change of any q after REF, over the
conversions in the linear range, is printed as settle_ns.

The transition T(j) is the offset where the code first reaches j. The step is
the mean LSB, (T(last) - T(first)) / (last - first). The linear range runs from
half a step before the first transition to half a step after the last, so an
ideal 12-stage TDC spans 12 steps. Every conversion inside it must be stable
and within one LSB of the ideal staircase through T(first) and T(last);
otherwise the range shrinks to the longest run of conversions that are. The
TDC saturates when every conversion outside the range, and at least two on
each side, reads 0 below it and 12 above it.

T(6), the boundary of codes 5 and 6 as DIV after REF at the ports, is printed
as boundary_ps. A sweep that never reaches code 6 fails.

The logic is timed with the word arriving at the maximum input delay of q in
flow/constraint.sdc. That delay less settle_ns is printed as
arrival_margin_ns.
"""

import os
import re
import sys

import numpy as np

from waveforms import MeasureError, read_waveforms, rising_edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONSTRAINTS = os.path.join(ROOT, "flow", "constraint.sdc")
ARRIVAL = re.compile(r"^set_input_delay\s+-max\s+(\S+)\s+-clock\s+ref_clk\s+\[get_ports\s+\{q\[\*\]\}\]\s*$", re.M)

stages = 12
columns = ["start", "stop"] + [f"q{index}" for index in range(stages)]
settled_after = 1.5e-9
held_until = 4.5e-9
outside_needed = 2
boundary_code = 6


def conversions(time, waves):
    """Offset, code and settling time of every complete conversion.

    A code that changes between settled_after and held_until reads -1.
    """
    low, high = np.min(waves["start"]), np.max(waves["start"])
    if high - low < 0.5:
        raise MeasureError(f"start swings only {high - low:.3f} V")
    threshold = (low + high) / 2
    starts = rising_edges(time, waves["start"], threshold)
    stops = rising_edges(time, waves["stop"], threshold)
    if len(starts) < 10 or len(stops) < 10:
        raise MeasureError(f"only {len(starts)} start and {len(stops)} stop edges")
    period = np.median(np.diff(starts))
    bits = np.array([waves[f"q{index}"] > threshold for index in range(stages)])
    code = bits.sum(axis=0)
    offsets, codes, settles = [], [], []
    for edge in starts:
        if edge + held_until > time[-1]:
            break
        nearest = stops[np.argmin(np.abs(stops - edge))]
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no stop edge within a quarter period of start at {edge:.4e} s")
        window = (time >= edge + settled_after) & (time <= edge + held_until)
        if not np.any(window):
            raise MeasureError(f"no time point in the hold window after {edge:.4e} s")
        held = code[window]
        conversion = (time >= edge) & (time <= edge + held_until)
        changes = np.flatnonzero(np.any(np.diff(bits[:, conversion], axis=1), axis=0))
        settle = time[conversion][changes[-1] + 1] - edge if len(changes) else 0.0
        offsets.append(nearest - edge)
        codes.append(int(held[0]) if np.all(held == held[0]) else -1)
        settles.append(settle)
    if len(offsets) < 10:
        raise MeasureError(f"only {len(offsets)} complete conversions")
    order = np.argsort(offsets)
    return np.array(offsets)[order], np.array(codes)[order], np.array(settles)[order]


def transitions(offsets, codes):
    """Offset of each code transition found in the sweep, keyed by the code reached."""
    found = {}
    for level in range(1, stages + 1):
        reached = np.flatnonzero(codes >= level)
        if len(reached) == 0:
            continue
        first = reached[0]
        if first == 0:
            raise MeasureError(f"code {codes[0]} at the earliest offset: the sweep starts inside the range")
        found[level] = (offsets[first - 1] + offsets[first]) / 2
    return found


def transfer(offsets, codes, settles):
    """Step, linear range, saturation flag and latest settling time in the range."""
    valid = codes >= 0
    if np.count_nonzero(valid) < 2 or np.polyfit(offsets[valid], codes[valid], 1)[0] <= 0:
        raise MeasureError("the code does not rise as stop moves later")
    found = transitions(offsets, codes)
    if len(found) < 2:
        raise MeasureError(f"only {len(found)} code transitions in the sweep")
    first, last = min(found), max(found)
    step = (found[last] - found[first]) / (last - first)
    if step <= 0:
        raise MeasureError("transitions out of order")
    lower = found[first] - step / 2
    upper = found[last] + step / 2
    ideal = np.clip(np.floor((offsets - found[first]) / step) + first, 0, stages)
    good = valid & (np.abs(codes - ideal) <= 1)
    inside = (offsets >= lower) & (offsets <= upper)

    # longest run of good conversions inside the range
    best, start = (0, -1, -1), None
    for index in np.flatnonzero(inside):
        if good[index]:
            start = index if start is None else start
            if index - start + 1 > best[0]:
                best = (index - start + 1, start, index)
        else:
            start = None
    if best[0] == 0:
        raise MeasureError("no conversion inside the range follows the staircase")
    _, low, high = best
    if np.all(good[inside]):
        span = (lower, upper)
    else:
        begin = lower if low == np.flatnonzero(inside)[0] else (offsets[low - 1] + offsets[low]) / 2
        end = upper if high == np.flatnonzero(inside)[-1] else (offsets[high] + offsets[high + 1]) / 2
        span = (begin, end)
        kept = {level: at for level, at in found.items() if begin <= at <= end}
        if len(kept) < 2:
            raise MeasureError("fewer than two transitions in the linear range")
        step = (kept[max(kept)] - kept[min(kept)]) / (max(kept) - min(kept))

    below = offsets < span[0]
    above = offsets > span[1]
    saturates = (
        np.count_nonzero(below) >= outside_needed
        and np.count_nonzero(above) >= outside_needed
        and np.all(codes[below] == 0)
        and np.all(codes[above] == stages)
    )
    if boundary_code not in found:
        raise MeasureError(f"the code never reaches {boundary_code}, so the sweep has no boundary_ps")
    in_range = (offsets >= span[0]) & (offsets <= span[1])
    return {
        "step": step,
        "range": span[1] - span[0],
        "saturates": int(saturates),
        "settle": float(np.max(settles[in_range])),
        "boundary": found[boundary_code],
        "transitions": found,
    }


def word_arrival(text):
    """The latest arrival of the TDC word after REF that the constraints take, in seconds."""
    found = ARRIVAL.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} maximum input delays of q against ref_clk in the constraints, not one")
    try:
        return float(found[0]) * 1e-9
    except ValueError:
        raise MeasureError(f"input delay {found[0]!r} of q is not a number") from None


def read_arrival(path=CONSTRAINTS):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        return word_arrival(stream.read())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = read_waveforms(os.path.join(folder, "tdc_transfer.txt"), columns)
        offsets, codes, settles = conversions(time, waves)
        result = transfer(offsets, codes, settles)
        arrival = read_arrival()
    except MeasureError as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    for offset, code in zip(offsets, codes):
        print(f"offset {offset * 1e12:7.1f} ps  code {code}")
    print(f"step_ps = {result['step'] * 1e12:.3f}")
    print(f"range_ps = {result['range'] * 1e12:.2f}")
    print(f"saturates = {result['saturates']}")
    print(f"settle_ns = {result['settle'] * 1e9:.3f}")
    print(f"arrival_margin_ns = {(arrival - result['settle']) * 1e9:.3f}")
    print(f"boundary_ps = {result['boundary'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
