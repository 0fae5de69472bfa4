#!/usr/bin/env python3
import argparse
import json
import os
import sys
import time
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import corners, figures, loop, measure, noise  # noqa: E402
from model.bench import DESIGN  # noqa: E402

DETECTORS = {
    "none (RTL today)": loop.Design(),
    "none, alpha 1/16, unrounded": loop.Design(alpha_bits=4, proportional_fraction=True),
    "4 rotating": loop.Design(levels=4),
    "4 PRBS": loop.Design(levels=4, sequence="prbs"),
    "8 rotating": loop.Design(levels=8),
    "8 PRBS": loop.Design(levels=8, sequence="prbs"),
    "8 rotating, alpha 1/16, unrounded": loop.Design(levels=8, alpha_bits=4, proportional_fraction=True),
    "8 PRBS, alpha 1/16, unrounded": loop.Design(levels=8, sequence="prbs", alpha_bits=4, proportional_fraction=True),
    "16 rotating, alpha 1/16, unrounded": loop.Design(levels=16, alpha_bits=4, proportional_fraction=True),
}

SCHEDULES = {
    "40 x4/x16, 60 x2/x4, 60 x1/x2": ((40, 2, 4), (60, 1, 2), (60, 0, 1)),
    "20 x4/x16, 40 x2/x8, 60 x1/x2": ((20, 2, 4), (40, 1, 3), (60, 0, 1)),
    "40 x2/x16, 60 x1/x4, 60 x1/x2": ((40, 1, 4), (60, 0, 2), (60, 0, 1)),
    "tracking gains": (),
    "40 x4/x16, 60 x2/x4 (RTL today)": ((40, 2, 4), (60, 1, 2)),
    "16 x2/x4": ((16, 1, 2),),
    "40 x2/x4, 40 x1/x2": ((40, 1, 2), (40, 0, 1)),
    "40 x2/x8, 60 x1/x2": ((40, 1, 3), (60, 0, 1)),
    "40 x2/x16, 60 x1/x4": ((40, 1, 4), (60, 0, 2)),
}

# relock after drift on the extracted corners, each with the RTL's frequency steering
DRIFT_DESIGNS = {
    "40 x2/x8, 60 x1/x2, no steering": replace(DESIGN, steering=False, schedule=((40, 1, 3), (60, 0, 1)),
                                               saturated_shift=2),
    "40 x2/x8, 60 x1/x2": replace(DESIGN, steering=True, schedule=((40, 1, 3), (60, 0, 1)), saturated_shift=2),
    "40 x4/x8, 60 x1/x2": replace(DESIGN, steering=True, schedule=((40, 2, 3), (60, 0, 1)), saturated_shift=2),
    "40 x2/x16, 60 x1/x2": replace(DESIGN, steering=True, schedule=((40, 1, 4), (60, 0, 1)), saturated_shift=2),
    "40 x4/x16, 60 x1/x2": replace(DESIGN, steering=True, schedule=((40, 2, 4), (60, 0, 1)), saturated_shift=2),
    "40 x4/x16, 60 x2/x4": replace(DESIGN, steering=True, schedule=((40, 2, 4), (60, 1, 2)), saturated_shift=2),
    "60 x4/x32, 60 x1/x2": replace(DESIGN, steering=True, schedule=((60, 2, 5), (60, 0, 1)), saturated_shift=2),
    "60 x4/x32, 60 x1/x2, no steering": replace(DESIGN, steering=False, schedule=((60, 2, 5), (60, 0, 1)),
                                                saturated_shift=2),
    "60 x4/x32, 60 x1/x2, integrator free when saturated": replace(DESIGN, schedule=((60, 2, 5), (60, 0, 1)),
                                                                   saturated_shift=2, hold_saturated=False),
    "60 x4/x32, 60 x1/x2, saturated x8": replace(DESIGN, schedule=((60, 2, 5), (60, 0, 1)), saturated_shift=3),
    "60 x4/x32, 60 x1/x2, saturated x8 in the gears, x4 in tracking": DESIGN,
}

RATIOS = (0.8, 0.9, 1.1, 1.2)
NAMES = ("tt", "ss", "ff")


def bandwidth_cells(corner, design, dither_ratio=1.0):
    cells = []
    for amplitude in figures.AMPLITUDES_PS:
        magnitude = figures.transfer(corner, design, amplitude, dither_ratio=dither_ratio)
        try:
            bandwidth, peaking = measure.bandwidth_and_peaking(figures.SWEEP_HZ, magnitude)
            cells.append(f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
        except measure.MeasureError:
            cells.append(f"above {figures.SWEEP_HZ[-1] / 1e6:g} MHz, {max(0.0, 20 * figures.np.log10(magnitude.max())):.2f} dB")
    return cells


def detectors():
    print("| corner | detector | ALPHA, RHO | 1 ps | 2 ps | ten-cycle p-p in lock |")
    print("|---|---|---|---|---|---|")
    for name in NAMES:
        corner = corners.typed(name)
        for label, design in DETECTORS.items():
            cells = bandwidth_cells(corner, design)
            dj = figures.deterministic_jitter(corner, design)
            alpha, rho = design.constants(corner)
            print(f"| {name} | {label} | {alpha}, {rho} | {cells[0]} | {cells[1]} | {dj:.2f} ps |", flush=True)


def ratios():
    print("| corner | dither step / (TDC step / 8) | 1 ps | 2 ps |")
    print("|---|---|---|---|")
    for name in NAMES:
        corner = corners.typed(name)
        for ratio in RATIOS:
            cells = bandwidth_cells(corner, DESIGN, ratio)
            print(f"| {name} | {ratio:g} | {cells[0]} | {cells[1]} |", flush=True)


def schedules(slope=None):
    print("| gears | corner | relock from 50 ps | relock from the wake-up error | relock after 40 C | "
          "ten-cycle p-p, first gear | ten-cycle p-p, second gear |")
    print("|---|---|---|---|---|---|---|")
    for label, schedule in SCHEDULES.items():
        design = replace(DESIGN, schedule=schedule)
        for name in NAMES:
            corner = corners.typed(name)
            if slope is not None:
                corner["slope_ppm_k"] = slope
            first = second = 0.0
            for offset in (-0.3, 0.0, 0.3):
                result = loop.run(corner, design, loop.Case(cycles=140, error_ps=0.5, fine_offset=offset, tracking=False))
                first = max(first, measure.peak_to_peak(result["phase_ps"][5:40], 11))
                second = max(second, measure.peak_to_peak(result["phase_ps"][45:100], 11))
            print(f"| {label} | {name} | {figures.relock_cycles(corner, design)} | "
                  f"{figures.wake_relock_cycles(corner, design)} | {figures.drift_relock_us(corner, design):.2f} us | "
                  f"{first:.1f} ps | {second:.1f} ps |", flush=True)


def design():
    print("| corner | ALPHA, RHO | bandwidth, peaking at 1 ps | at 2 ps | relock from 50 ps | from the wake-up error | "
          "after 40 C | drift | ten-cycle p-p in lock | in-band jitter of the noiseless loop |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name in NAMES:
        corner = corners.typed(name)
        cells = bandwidth_cells(corner, DESIGN)
        alpha, rho = DESIGN.constants(corner)
        frequency, quiet = noise.time_domain(corner, DESIGN, dco=False, reference=False)
        inside = (frequency >= noise.LOW_HZ / 2) & (frequency <= noise.HIGH_HZ * 1.5)
        quantisation = measure.integrated_jitter(frequency[inside], quiet[inside], noise.LOW_HZ, noise.HIGH_HZ)
        print(f"| {name} | {alpha}, {rho} | {cells[0]} | {cells[1]} | {figures.relock_cycles(corner, DESIGN)} | "
              f"{figures.wake_relock_cycles(corner, DESIGN)} | {figures.drift_relock_us(corner, DESIGN):.2f} us | "
              f"{figures.drift_codes(corner):.1f} codes | {figures.deterministic_jitter(corner, DESIGN):.2f} ps | "
              f"{quantisation * 1e12:.3f} ps |", flush=True)


def drift(paths):
    """Relock rows of every drift design on corners from the blocks.json of model bench runs."""
    print("| gears | corner | drift | relock from 50 ps | from the wake-up error | after 40 C |")
    print("|---|---|---|---|---|---|")
    extracted = []
    for path in paths:
        with open(path) as stream:
            extracted.append(corners.from_blocks(json.load(stream)))
    for label, design in DRIFT_DESIGNS.items():
        for corner in extracted:
            cells = []
            for figure in (figures.relock_cycles, figures.wake_relock_cycles, figures.drift_relock_us):
                try:
                    value = figure(corner, design)
                    cells.append(f"{value:.2f} us" if figure is figures.drift_relock_us else str(value))
                except measure.MeasureError:
                    cells.append("no relock")
            print(f"| {label} | {corner['name']} | {figures.drift_codes(corner):.1f} codes | {' | '.join(cells)} |",
                  flush=True)


def main():
    parser = argparse.ArgumentParser(description="tables of the model's design choices at the typed-in or extracted corners")
    parser.add_argument("table", choices=("design", "detectors", "ratios", "schedules", "drift"))
    parser.add_argument("--slope", type=float, help="DCO temperature slope in ppm/K at every corner, for schedules")
    parser.add_argument("--blocks", nargs="+", default=[], help="blocks.json of model bench runs, for drift")
    arguments = parser.parse_args()
    started = time.process_time()
    if arguments.table == "schedules":
        schedules(arguments.slope)
    elif arguments.table == "drift":
        drift(arguments.blocks)
    else:
        {"design": design, "detectors": detectors, "ratios": ratios}[arguments.table]()
    print(f"\nCPU {time.process_time() - started:.0f} s")


if __name__ == "__main__":
    main()
