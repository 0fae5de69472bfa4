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


def run(alpha=8, rho=49, wake_gears=True, step_ps=9.5, gain_ps=0.5, error_ps=50.0,
        offset_codes=0.0, cycles=48, noise_ps=1.0, start=4, seed=1):
    rng = np.random.default_rng(seed)
    late = (load_ns - period_ns) / period_ns
    phase = error_ps
    integrator = 0.0
    accumulator = 0.0
    gear_count = 0 if wake_gears else 100
    codes = [0.0, 0.0]
    phases = []
    for cycle in range(cycles):
        phases.append(phase)
        tdc = int(np.clip(np.floor((phase + rng.normal(0, noise_ps)) / step_ps) + 6, 0, 12))
        twice_error = 2 * tdc - 11
        code = 0.0
        if cycle >= start:
            boost = 2 if gear_count < 40 else 1 if gear_count < 100 else 0
            shift = 4 if gear_count < 40 else 2 if gear_count < 100 else 0
            saturated = tdc in (0, 12)
            if saturated:
                boost = 2
            else:
                integrator += rho * 2 ** shift * twice_error / 8192
            gear_count = min(gear_count + 1, 100)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=10)
    arguments = parser.parse_args()
    print("gears     offset  largest |error| of the last 16 cycles, median and worst over seeds (ps)")
    for wake_gears in (True, False):
        for offset in (-2, 0, 2):
            worst = [np.max(np.abs(run(wake_gears=wake_gears, offset_codes=offset, seed=seed)[-16:]))
                     for seed in range(arguments.seeds)]
            label = "wake" if wake_gears else "tracking"
            print(f"{label:9s} {offset:+d}      {np.median(worst):5.1f}  {np.max(worst):5.1f}")


if __name__ == "__main__":
    main()
