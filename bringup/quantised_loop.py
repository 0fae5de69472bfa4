#!/usr/bin/env python3
"""Cycle model of the quantised loop, used to choose the gains of the lock run.

The TDC reads floor(x / step) + 6 for a DIV phase x against the boundary of
codes 5 and 6, with Gaussian noise on that boundary. The filter follows
rtl/pi_filter.sv: a proportional term rounded half away from zero, an
integrator in 2^-13 code held while saturated, the gear shift, and a
first-order delta-sigma carry. A code from the conversion at time zero loads at
+12.3 ns, so it acts for 46 % of the next reference cycle and then in full.
"""

import argparse

import numpy as np

period_ns = 8.0
load_ns = 12.3


# wake-up gears of rtl/pi_filter.sv: (cycles, alpha shift, rho shift)
wake_schedule = [(40, 2, 4), (60, 1, 2)]


def run(alpha=8, rho=49, wake_gears=True, step_ps=9.5, gain_ps=0.5, error_ps=50.0,
        offset_codes=0.0, cycles=48, noise_ps=1.0, start=4, seed=1, schedule=None):
    """Phase of DIV against the code boundary, cycle by cycle.

    schedule lists the gears after start as (cycles, alpha shift, rho shift);
    the tracking gains follow. By default it is the wake-up gears or none.
    """
    if schedule is None:
        schedule = wake_schedule if wake_gears else []
    ends = np.cumsum([gear[0] for gear in schedule])
    rng = np.random.default_rng(seed)
    late = (load_ns - period_ns) / period_ns
    phase = error_ps
    integrator = 0.0
    accumulator = 0.0
    gear_count = 0
    codes = [0.0, 0.0]
    phases = []
    for cycle in range(cycles):
        phases.append(phase)
        tdc = int(np.clip(np.floor((phase + rng.normal(0, noise_ps)) / step_ps) + 6, 0, 12))
        twice_error = 2 * tdc - 11
        code = 0.0
        if cycle >= start:
            gear = np.searchsorted(ends, gear_count, side="right")
            boost, shift = schedule[gear][1:] if gear < len(schedule) else (0, 0)
            saturated = tdc in (0, 12)
            if saturated:
                boost = 2
            else:
                integrator += rho * 2 ** shift * twice_error / 8192
            gear_count += 1
            proportional = np.sign(twice_error) * np.floor((alpha * 2 ** boost * abs(twice_error) + 4) / 8)
            whole = np.floor(integrator)
            accumulator += integrator - whole
            carry = accumulator >= 1
            accumulator -= carry
            code = proportional + whole + carry
        codes.append(code)
        applied = offset_codes + late * codes[-3] + (1 - late) * codes[-2]
        phase -= gain_ps * applied
    return np.array(phases)


def settled(phases, step_ps):
    """First cycle from which the phase stays within one step of the boundary."""
    inside = np.abs(phases) <= step_ps
    return 0 if inside.all() else len(phases) - np.argmin(inside[::-1])


def compare_schedules(seeds=8):
    """Relock from retained codes up to half a code off, at the gains that
    normalisation gives for each TDC step, and relock after 12 codes of drift."""
    schedules = {
        "tracking gains": [],
        "alpha x2, rho x4 for 16": [(16, 1, 2)],
        "wake-up gears": wake_schedule,
    }
    print("schedule                  step   settled  last 16 cycles  drift relock")
    for name, schedule in schedules.items():
        for step in (6.4, 9.5, 13.2):
            alpha, rho = round(8 * step / 9.5), round(49 * step / 9.5)
            settles, errors, drifts = [], [], []
            for seed in range(seeds):
                offset = np.random.default_rng(100 + seed).uniform(-0.5, 0.5)
                common = dict(alpha=alpha, rho=rho, step_ps=step, seed=seed, start=0, schedule=schedule)
                phases = run(offset_codes=offset, cycles=40, **common)
                settles.append(settled(phases, step))
                errors.append(np.max(np.abs(phases[-16:])))
                drifts.append(settled(run(offset_codes=12 + offset, cycles=600, **common), step))
            print(f"{name:24s} {step:5.1f}   {max(settles):5d}   {max(errors):8.1f} ps"
                  f"   {max(drifts) * period_ns / 1000:6.2f} us")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--schedules", action="store_true", help="compare the gears of a relock")
    arguments = parser.parse_args()
    if arguments.schedules:
        compare_schedules()
        return
    print("gears     offset  largest |error| of the last 16 cycles, median and worst over seeds (ps)")
    for wake_gears in (True, False):
        for offset in (-2, 0, 2):
            worst = [np.max(np.abs(run(wake_gears=wake_gears, offset_codes=offset, seed=seed)[-16:]))
                     for seed in range(arguments.seeds)]
            label = "wake" if wake_gears else "tracking"
            print(f"{label:9s} {offset:+d}      {np.median(worst):5.1f}  {np.max(worst):5.1f}")


if __name__ == "__main__":
    main()
