#!/usr/bin/env python3
"""Judge the closed-loop lock run from the waveforms that benches/lock.sp writes.

The deck writes lock.dat with `wrdata` (one time column, then v(ref), v(div),
v(lock) and v(q0) to v(q11)). Each reference cycle from the divider's first
edge on gives the phase of DIV against REF from the rising edges, and the TDC
code read 4 ns after REF rises, where the logic captures it. The TDC step and
the lock point (the boundary of codes 5 and 6) are fitted from every pair of
phase and unsaturated code in the run, so the run needs no figure from another
bench.
"""

import os
import sys

import numpy as np

from waveforms import MeasureError, read_waveforms, rising_edges

columns = ["ref", "div", "lock"] + [f"q{index}" for index in range(12)]
window = 16
capture_delay = 4e-9
lock_boundary = 6


def cycles(time, waves, supply):
    threshold = supply / 2
    ref_edges = rising_edges(time, waves["ref"], threshold)
    div_edges = rising_edges(time, waves["div"], threshold)
    if len(ref_edges) < window + 4 or len(div_edges) < window + 4:
        raise MeasureError(f"only {len(ref_edges)} REF and {len(div_edges)} DIV edges")
    period = np.median(np.diff(ref_edges))
    phases, codes = [], []
    # REF edges before the divider's first edge only clock the logic's reset synchroniser
    for edge in ref_edges[ref_edges > div_edges[0] - period / 2]:
        sample = edge + capture_delay
        if sample > time[-1]:
            break
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no DIV edge within half a period of REF at {edge:.4e} s")
        bits = [np.interp(sample, time, waves[f"q{index}"]) > threshold for index in range(12)]
        phases.append(nearest - edge)
        codes.append(int(sum(bits)))
    return np.array(phases), np.array(codes)


def fit_step(phases, codes):
    # only unsaturated codes follow phase = offset + step * (code + 0.5)
    inside = (codes > 0) & (codes < 12)
    if len(np.unique(codes[inside])) < 3:
        raise MeasureError("fewer than three distinct TDC codes; the step cannot be fitted")
    step, offset = np.polyfit(codes[inside] + 0.5, phases[inside], 1)
    if step <= 0:
        raise MeasureError(f"TDC code falls as DIV comes later (fitted step {step * 1e12:.1f} ps)")
    return step, offset


def judge(time, waves):
    supply = max(np.max(waves["ref"]), np.max(waves["div"]))
    phases, codes = cycles(time, waves, supply)
    flag = waves["lock"][-1] > supply / 2
    figures = {"lock_flag": int(flag), "cycles": len(phases)}
    codes_held = bool(np.all(np.isin(codes[-window:], (lock_boundary - 1, lock_boundary))))
    try:
        step, offset = fit_step(phases, codes)
    except MeasureError:
        # a loop that never swept the TDC can still be judged unlocked by its codes
        if codes_held:
            raise
        return {"locked": 0, **figures, "last_codes_held": 0}
    lock_point = offset + lock_boundary * step
    error = phases - lock_point
    inside = np.abs(error) <= step
    settled = len(error) - np.argmin(inside[::-1]) if not inside.all() else 0
    return {
        "locked": int(flag and codes_held and bool(np.all(inside[-window:]))),
        **figures,
        "last_codes_held": int(codes_held),
        "initial_error_ps": error[0] * 1e12,
        "final_error_ps": np.max(np.abs(error[-window:])) * 1e12,
        "settled_cycle": int(settled),
        "step_fit_ps": step * 1e12,
        "lock_point_ps": lock_point * 1e12,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = read_waveforms(os.path.join(folder, "lock.dat"), columns)
        figures = judge(time, waves)
    except MeasureError as error:
        print(f"lock measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
