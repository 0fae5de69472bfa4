#!/usr/bin/env python3
"""Delay steps of the reference dither cell from the run of benches/dither.sp.

The deck writes dither_edges.txt with `wrdata` (one time column, then v(ref),
v(start), v(d0), v(d1), v(d2) and v(temperature)). Every rising REF edge at the
cell's input is one conversion. Its delay runs from ref to the start edge that
follows it within half a nanosecond, both at half the supply, and its level is
read from d2 d1 d0 at the cell's ports. The level lines must sit at a logic
level and stay there from 3 ns before the edge to 1 ns after it. The first
conversion follows the operating point and is left out.

The step is (D(7) - D(0)) / 7, where D is a level's mean delay, and dnl_max and
dnl_min are the largest and smallest of the seven level steps over it. ratio is
the step over one eighth of the TDC step at the run's corner, which the deck's
temperature names. repeat_ps is the widest spread of one level's delays, which
shows how much the previous level and the switching of the lines move an edge.
"""

import os
import sys

import numpy as np

from waveforms import MeasureError, read_waveforms, rising_edges

columns = ["ref", "start", "d0", "d1", "d2", "temperature"]
levels = 8
follow_within = 0.5e-9
steady_before = 3e-9
steady_after = 1e-9

# TDC step_ps of the tdc bench on the schematic, 2026-12-22 (README results table)
tdc_steps_ps = {27.0: ("tt", 8.65), 105.0: ("ss", 12.28), -40.0: ("ff", 5.93)}


def corner_step(temperature):
    """Corner and TDC step for the temperature that the deck read back."""
    for known, (corner, step) in tdc_steps_ps.items():
        if abs(temperature - known) < 0.5:
            return corner, step * 1e-12
    raise MeasureError(f"no TDC step is typed in for a run at {temperature:.2f} C")


def crossings(time, wave, threshold):
    """Every crossing of threshold in either direction."""
    rising = rising_edges(time, wave, threshold)
    falling = rising_edges(time, -wave, -threshold)
    return np.sort(np.concatenate((rising, falling)))


def rise_time(time, wave, edge, low, high):
    """20 to 80 % rise time of the rising edge through edge."""
    lower = rising_edges(time, wave, low + 0.2 * (high - low))
    upper = rising_edges(time, wave, low + 0.8 * (high - low))
    before = lower[lower <= edge]
    after = upper[upper >= edge]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError(f"edge at {edge:.4e} s does not pass 20 and 80 %")
    return after[0] - before[-1]


def conversions(time, waves):
    """Level, delay, start rise time and ref rise time of every conversion."""
    low, high = np.min(waves["ref"]), np.max(waves["ref"])
    if high - low < 0.5:
        raise MeasureError(f"ref swings only {high - low:.3f} V")
    threshold = (low + high) / 2
    start_low, start_high = np.min(waves["start"]), np.max(waves["start"])
    if start_high - start_low < 0.5:
        raise MeasureError(f"start swings only {start_high - start_low:.3f} V")
    refs = rising_edges(time, waves["ref"], threshold)
    starts = rising_edges(time, waves["start"], threshold)
    if len(refs) < levels + 1:
        raise MeasureError(f"only {len(refs)} ref edges")
    bit_changes = [crossings(time, waves[f"d{bit}"], threshold) for bit in range(3)]

    records = []
    for edge in refs[1:]:
        following = starts[(starts > edge) & (starts < edge + follow_within)]
        if len(following) != 1:
            raise MeasureError(f"{len(following)} start edges within {follow_within * 1e9:.1f} ns of ref at {edge:.4e} s")
        if edge - steady_before < time[0] or edge + steady_after > time[-1]:
            raise MeasureError(f"ref edge at {edge:.4e} s too near the ends of the run to check its level")
        level = 0
        for bit in range(3):
            changes = bit_changes[bit]
            if np.any((changes > edge - steady_before) & (changes < edge + steady_after)):
                raise MeasureError(f"d{bit} changes within {steady_before * 1e9:.0f} ns before or "
                                   f"{steady_after * 1e9:.0f} ns after ref at {edge:.4e} s")
            value = np.interp(edge, time, waves[f"d{bit}"])
            if low + 0.2 * (high - low) < value < low + 0.8 * (high - low):
                raise MeasureError(f"d{bit} at {value:.3f} V, not a logic level, at {edge:.4e} s")
            level += int(value > threshold) << bit
        records.append((level, following[0] - edge,
                        rise_time(time, waves["start"], following[0], start_low, start_high),
                        rise_time(time, waves["ref"], edge, low, high)))
    return records


def staircase(records, tdc_step):
    """Step, its spread, the ratio to s/8 and the edge figures."""
    delays = {level: [] for level in range(levels)}
    for level, delay, _, _ in records:
        delays[level].append(delay)
    missing = [level for level, found in delays.items() if not found]
    if missing:
        raise MeasureError(f"no conversion at level {', '.join(str(level) for level in missing)}")
    means = np.array([np.mean(delays[level]) for level in range(levels)])
    step = (means[-1] - means[0]) / (levels - 1)
    if step <= 0:
        raise MeasureError("the delay does not grow with the level")
    steps = np.diff(means)
    return {
        "step": step,
        "dnl_max": float(np.max(steps) / step),
        "dnl_min": float(np.min(steps) / step),
        "ratio": step / (tdc_step / 8),
        "repeat": max(np.ptp(found) for found in delays.values()),
        "delay": means[0],
        "means": means,
        "rise": max(record[2] for record in records),
        "ref_rise": max(record[3] for record in records),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = read_waveforms(os.path.join(folder, "dither_edges.txt"), columns)
        corner, tdc_step = corner_step(float(np.median(waves["temperature"])))
        result = staircase(conversions(time, waves), tdc_step)
    except MeasureError as error:
        print(f"dither: {error}", file=sys.stderr)
        return 1
    print(f"corner {corner}, TDC step {tdc_step * 1e12:.2f} ps")
    for level, mean in enumerate(result["means"]):
        print(f"level {level}  delay {mean * 1e12:8.3f} ps")
    print(f"step_ps = {result['step'] * 1e12:.4f}")
    print(f"dnl_max = {result['dnl_max']:.4f}")
    print(f"dnl_min = {result['dnl_min']:.4f}")
    print(f"ratio = {result['ratio']:.4f}")
    print(f"repeat_ps = {result['repeat'] * 1e12:.4f}")
    print(f"delay_ps = {result['delay'] * 1e12:.3f}")
    print(f"rise_ps = {result['rise'] * 1e12:.3f}")
    print(f"ref_rise_ps = {result['ref_rise'] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
