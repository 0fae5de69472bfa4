#!/usr/bin/env python3
import math
import os
import sys
import time
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from model import corners, figures, loop, measure, noise  # noqa: E402

# The design as the logic holds it (rtl/rodclk_ctrl.sv): an 8-level rotating
# reference-delay dither, alpha in 1/16 code joining the delta-sigma
# unrounded, frequency steering and alpha x4 at a saturated conversion in
# tracking. Every start that the model runs is a resume from retained codes,
# so it takes the resume gears: 60 cycles at alpha x4 and rho x32, then 60 at
# alpha x1 and rho x2, with alpha x8 at a saturated conversion in both.
DESIGN = loop.Design(levels=8, sequence="rotate", alpha_bits=4, proportional_fraction=True,
                     schedule=((60, 2, 5, 3), (60, 0, 1, 3)), steering=True, saturated_shift=2)

# The logic as the transistor loop runs it: the dither and gains of DESIGN,
# tracking gains from the first conversion and no frequency steering, which
# the cosim wrapper leaves out.
TRANSISTOR_DESIGN = replace(DESIGN, schedule=(), steering=False)
TRANSISTOR_PARAMETERS = {"LEVELS": DESIGN.levels, "ALPHA_BITS": DESIGN.alpha_bits,
                         "PROPORTIONAL_FRACTION": int(DESIGN.proportional_fraction)}
PHASE_ERROR_PS = 50.0

# The dither moves the loop's lock point later by the cell's delay at level 0
# and about half a TDC step. At tt the lock deck measured 52.3 ps
# (runs/dither.md); ss and ff scale it by the cell's delay at level 0 there
# (79.381 and 38.608 ps against 54.659 ps, dither bench, runs/dither.md).
DITHER_SHIFT_PS = {"tt": 52.3, "ss": 52.3 * 79.381 / 54.659, "ff": 52.3 * 38.608 / 54.659}


class BenchError(RuntimeError):
    pass


def corner_from_blocks():
    from model import blocks
    return corners.from_blocks(blocks.extract())


def plot(directory, corner, spectra):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = spectra["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for key, name in (("free_running", "DCO free running"), ("total", "loop, every source"),
                      ("quantisation", "TDC, dither and delta-sigma"), ("flicker", "DCO 1/f^3 in the loop")):
        axes.semilogx(frequency, noise.to_dbc(frequency, spectra[key]), label=name)
    axes.axvspan(noise.LOW_HZ, noise.HIGH_HZ, color="0.92")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 2.000 GHz (dBc/Hz)")
    axes.set_title(f"phase noise at {corner['name']}, estimate from simulated device noise "
                   f"({spectra['jitter_ps']:.3f} ps rms)", fontsize=9)
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = os.path.join(directory, "phase_noise.png")
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def model_figures(corner, design=DESIGN):
    spectra = noise.jitter(corner, design)
    bands = figures.bandwidth(corner, design)
    alpha, rho = design.constants(corner)
    results = {
        "jitter_ps": spectra["jitter_ps"],
        "bandwidth_mhz": figures.furthest([row[0] for row in bands.values()], 2e6) / 1e6,
        "peaking_db": max(row[1] for row in bands.values()),
        "relock_cycles": figures.relock_cycles(corner, design),
        "drift_relock_us": figures.drift_relock_us(corner, design),
        "relock_wake_cycles": figures.wake_relock_cycles(corner, design),
        "quantisation_jitter_ps": spectra["quantisation_ps"],
        "model_dj_ps": figures.deterministic_jitter(corner, design),
        "drift_codes": figures.drift_codes(corner),
        "alpha": alpha,
        "rho": rho,
    }
    for amplitude, (bandwidth, peaking, _) in bands.items():
        results[f"bandwidth_{amplitude:g}ps_mhz"] = bandwidth / 1e6
        results[f"peaking_{amplitude:g}ps_db"] = peaking
    return results, spectra


def transistor_figures(corner, directory):
    from model import transistor

    alpha, rho = TRANSISTOR_DESIGN.constants(corner)
    presets = {
        "coarse": corner["lock_band"],
        "fine": int(round(corner["lock_fine"])),
        "alpha": alpha,
        "rho": rho,
        "wake_gears": 0,
        "gear_cycles": 0,
        "boundary_s": (corner["tdc_boundary_ps"] + DITHER_SHIFT_PS[corner["name"]]) * 1e-12,
        "phase_error_s": PHASE_ERROR_PS * 1e-12,
        "fine_step_hz": corner["kdco_hz"],
        "parameters": TRANSISTOR_PARAMETERS,
    }
    result = transistor.run(presets, directory)

    lock_point = result["lock_point_s"]
    measured = (np.asarray(result["phase_s"], dtype=float) - lock_point) * 1e12
    step_ps = corner["tdc_step_ps"]
    # a run that ends outside one step never settled, so the model is compared over all of it
    if abs(measured[-1]) > step_ps:
        settle = len(measured)
    else:
        settle = max(10, measure.settling_cycle(measured, step_ps))

    # the model starts where the transistor run started: its error and its retained code against its own lock code
    deck_lock = result["fine_given"] - (result["preset_frequency_hz"] - corners.TARGET_HZ) / corner["kdco_hz"]
    case = loop.Case(cycles=len(measured), error_ps=measured[0], fine_offset=result["fine_used"] - deck_lock)
    model = loop.run(corner, TRANSISTOR_DESIGN, case)["phase_ps"]

    return {
        "settled": int(result["settled"]),
        "count_ok": int(result["count_ok"]),
        "sign_ok": min(int(result["sign_ok"]), measure.corrects_sign(measured, step_ps)),
        "model_error_pct": measure.step_error_pct(model, measured, settle),
        "dj_ps": float(result["dj_ps"]),
        "power_mw": float(result["power_mw"]),
        "settling_cycles": settle,
        "initial_error_ps": float(measured[0]),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: bench.py model|loop", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not os.path.isdir(directory):
        print("bench: SIGNOFF_DIR is not set or not a folder", file=sys.stderr)
        return 1
    started = time.process_time()
    try:
        corner = corner_from_blocks()
        results, spectra = model_figures(corner)
        plot(directory, corner, spectra)
        if argv[1] == "loop":
            results.update(transistor_figures(corner, directory))
    except Exception as error:
        print(f"bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"python_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
