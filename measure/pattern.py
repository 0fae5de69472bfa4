"""Reference-rate pattern of clk_out from benches/output_pattern.sp.

The analog top runs at one corner's lock codes with the reference, so every
block that switches at the reference rate does so while the tank runs free.
The pattern is the mean time-interval error of clk_out at each edge position
after REF, once each reference period's own mean is taken out.
"""

import json
import os
import re
import subprocess
import sys

import numpy as np

from spur import spiceinit
from waveforms import MeasureError, read_table, rising_edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
columns = ["v(ref)", "v(div)", "v(ckr)", "v(clk_out)", "v(xtop.p)", "v(xtop.n)", "v(xtop.retimed)",
           "v(vdd)", "v(xsupply.core)", "i(vsupply)"]
reference_period = 8e-9
edges_per_period = 16
max_step = 2.5e-12


def bank_lines(coarse, fine):
    """Levels of c0..c5, f0..f2 and t1..t15 for the codes, as the code register drives them."""
    if not (0 <= coarse < 64 and 0 <= fine < 128):
        raise MeasureError(f"codes out of range: coarse {coarse}, fine {fine}")
    levels = [(coarse >> bit) & 1 for bit in range(6)] + [(fine >> bit) & 1 for bit in range(3)]
    return levels + [int((fine >> 3) >= level) for level in range(1, 16)]


def stimulus(tref, coarse, fine, stop, step=max_step):
    names = [f"c{index}" for index in range(6)] + [f"f{index}" for index in range(3)] \
        + [f"t{index}" for index in range(1, 16)]
    lines = [f".param tref={tref:.6e} stop={stop:.6e} step={step:.4g}"]
    # each kit inverter takes the complement of its line
    for name, level in zip(names, bank_lines(coarse, fine)):
        lines.append(f"v{name} {name}_n 0 {0 if level else '{vdd}'}")
    return "\n".join(lines) + "\n"


def deck(header, netlist, bench="output_pattern.sp"):
    """A bench with the corner's header and cells in front, and the paths resolved."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        title, body = handle.read().split("\n", 1)
    text = "\n".join([title] + [f".include {path}" for path in (header, netlist)] + [body])
    return text.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def fold(values):
    """Mean and spread at each position of values (periods x edges), each period's own mean taken out first."""
    centred = values - values.mean(axis=1, keepdims=True)
    return centred.mean(axis=0), np.ptp(centred, axis=0)


def pattern(time, clock_out, tank, ref, supply, periods):
    """Pattern of clk_out over the last periods reference periods, and the same for the tank's edges.

    Returns the pattern by edge after REF, its peak to peak, the spread of each
    position over the periods, and the tank's rising crossings by the same measure.
    """
    refs = rising_edges(time, ref, supply / 2)
    if len(refs) < periods + 1:
        raise MeasureError(f"only {len(refs)} REF edges for {periods} periods")
    start, end = refs[-periods - 1], refs[-1]
    edges = rising_edges(time, clock_out, supply / 2)
    edges = edges[(edges >= start) & (edges < end)]
    if len(edges) != periods * edges_per_period:
        raise MeasureError(f"{len(edges)} clk_out edges in {periods} reference periods, not {periods * edges_per_period}")
    # the tank's last rising crossing before each clk_out edge
    crossings = rising_edges(time, tank, 0.0)
    index = np.searchsorted(crossings, edges) - 1
    if len(crossings) < 2 or index[0] < 0 or np.any(np.diff(index) != 2):
        raise MeasureError("the tank does not run two periods for each clk_out edge")

    def error(instants):
        count = np.arange(len(instants))
        slope, intercept = np.polyfit(count, instants, 1)
        return (instants - (intercept + slope * count)).reshape(periods, -1)

    shape, spread = fold(error(edges))
    tank_shape, _ = fold(error(crossings[index]))
    return {
        "pattern_ps": [float(value * 1e12) for value in shape],
        "pattern_pp_ps": float(np.ptp(shape) * 1e12),
        "spread_ps": float(np.max(spread) * 1e12),
        "tank_pattern_pp_ps": float(np.ptp(tank_shape) * 1e12),
        "first_edge_ps": float((edges[0] - start) * 1e12),
        "window_s": [float(start), float(end)],
    }


def ripple(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("no samples in the window")
    return float(np.ptp(wave[inside]))


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    return result.returncode, text, float(found.group(1)) if found else 0.0


def supply_point(folder, header, netlist):
    """v(vdd) and v(xsupply.core) at the operating point, solved with SPARSE."""
    text = deck(header, netlist).replace(".options method=trap klu", ".options sparse")
    text = text[:text.index(".control")] + ".control\nop\nprint v(vdd) v(xsupply.core)\nrusage all\n.endc\n.end\n"
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    code, log, cpu = simulate(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(header, netlist))
    points = {}
    for node in ["vdd", "xsupply.core"]:
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        if code != 0 or not found:
            raise MeasureError(f"{folder}: no operating point with SPARSE either")
        points[node] = float(found.group(1))
    return points, cpu


def run(folder, header, netlist, presets, periods):
    """One corner: presets holds coarse, fine, first_div_s, lock_point_s and ref_delay_s of its lock."""
    os.makedirs(folder, exist_ok=True)
    # REF reaches the tdc where the lock leaves it, the lock point after DIV
    tref = presets["first_div_s"] - presets["lock_point_s"] - presets["ref_delay_s"]
    stop = tref + periods * reference_period + 0.5e-9
    with open(os.path.join(folder, "stimulus.sp"), "w") as handle:
        handle.write(stimulus(tref, presets["coarse"], presets["fine"], stop))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(header, netlist))
    spiceinit(folder)
    code, text, cpu = simulate(folder)
    held = False
    if code != 0 and "Transient op failed" in text:
        # Where KLU finds no operating point, the supply nodes are held at SPARSE's.
        held = True
        points, more = supply_point(folder, header, netlist)
        cpu += more
        with open(os.path.join(folder, "stimulus.sp"), "a") as handle:
            handle.write(" ".join([".ic"] + [f"v({node})={value:.12g}" for node, value in points.items()]) + "\n")
        code, text, more = simulate(folder)
        cpu += more
    if code != 0:
        raise MeasureError(f"{folder}: ngspice failed (exit {code}), see run.log")
    return tref, cpu, held


def delay_change(time, tank, clock_out, supply, step_time, settle=1e-9):
    """Change of the delay from the tank's rising crossing to clk_out across a supply step at step_time.

    The delay is taken modulo a tank period, so it is valid for changes well
    under one period. Edges within settle after the step are left out.
    """
    edges = rising_edges(time, clock_out, supply / 2)
    crossings = rising_edges(time, tank, 0.0)
    edges = edges[edges > crossings[0]] if len(crossings) else edges
    before = edges[(edges > step_time - 1.2e-9) & (edges < step_time)]
    after = edges[edges > step_time + settle]
    if len(before) < 2 or len(after) < 2:
        raise MeasureError(f"{len(before)} clk_out edges before the step and {len(after)} after")
    if np.any(np.diff(after) > 1.5 * np.median(np.diff(before))):
        raise MeasureError("clk_out misses edges after the step")
    delay = lambda instants: instants - crossings[np.searchsorted(crossings, instants) - 1]  # noqa: E731
    return float(np.mean(delay(after)) - np.mean(delay(before)))


def supply_step(folder, header, netlist, common, swing, dv, supply):
    """benches/output_supply.sp at one corner: delay change of the output path for a step of dv on vdd."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "stimulus.sp"), "w") as handle:
        handle.write(f".param common={common:.4g} swing={swing:.4g} dv={dv:.4g}\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(header, netlist, "output_supply.sp"))
    spiceinit(folder)
    code, _, cpu = simulate(folder)
    if code != 0:
        raise MeasureError(f"{folder}: ngspice failed (exit {code}), see run.log")
    data = np.loadtxt(os.path.join(folder, "supply_step.dat"), skiprows=1, ndmin=2)
    time, p, n, clock_out = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    return delay_change(time, p - n, clock_out, supply, 3e-9), cpu


def judge(folder, supply, periods):
    time, waves = read_table(os.path.join(folder, "pattern.dat"), columns)
    tank = waves["v(xtop.p)"] - waves["v(xtop.n)"]
    figures = pattern(time, waves["v(clk_out)"], tank, waves["v(ref)"], supply, periods)
    start, end = figures["window_s"]
    figures["vdd_ripple_mv"] = ripple(time, waves["v(vdd)"], start, end) * 1e3
    figures["core_ripple_mv"] = ripple(time, waves["v(xsupply.core)"], start, end) * 1e3
    return figures


def main(argv):
    if len(argv) == 8 and argv[1] == "step":
        folder, source = argv[2], argv[3]
        common, swing, dv, supply = (float(value) for value in argv[4:8])
        try:
            change, cpu = supply_step(folder, os.path.join(source, "header.spice"),
                                      os.path.join(source, "cells.spice"), common, swing, dv, supply)
        except (MeasureError, OSError, ValueError) as error:
            print(f"pattern: {error}", file=sys.stderr)
            return 1
        print(json.dumps({"delay_change_ps": change * 1e12, "ps_per_mv": change * 1e12 / (dv * 1e3),
                          "cpu_s": cpu}, indent=1))
        return 0
    if len(argv) != 5:
        print("usage: pattern.py FOLDER RUN_FOLDER PERIODS SUPPLY\n"
              "       pattern.py step FOLDER RUN_FOLDER COMMON SWING DV SUPPLY\n"
              "RUN_FOLDER is a loop run's folder, whose header.spice, cells.spice and loop.json it takes",
              file=sys.stderr)
        return 2
    folder, source, periods, supply = argv[1], argv[2], int(argv[3]), float(argv[4])
    try:
        with open(os.path.join(source, "loop.json")) as handle:
            loop = json.load(handle)
        presets = {"coarse": loop["presets"]["coarse"], "fine": loop["fine_used"],
                   "first_div_s": loop["first_div_s"], "lock_point_s": loop["lock_point_s"],
                   "ref_delay_s": loop["ref_delay_s"]}
        tref, cpu, held = run(folder, os.path.join(source, "header.spice"), os.path.join(source, "cells.spice"),
                        presets, periods + 1)
        figures = judge(folder, supply, periods)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    figures.update({"cpu_s": cpu, "tref_s": tref, "supply_held": held, "presets": presets})
    with open(os.path.join(folder, "pattern.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    print(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
