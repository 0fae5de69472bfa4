#!/usr/bin/env python3
"""Reference spur of the DCO in lock, from its edge times.

Run by signoff as a command bench: it takes the corner's lock pattern (fine
codes and dither levels) from the RTL filter, writes the stimulus of
benches/spur.sp, runs the deck with the TDC, the dither cell and the retiming
flop switching and again with them held still, and prints
spur_dbc, spur_still_dbc and the supply ripple at the reference frequency,
with the DCO's frequency and the TDC's largest offset error from its lock
point over the window as checks of the lock.
"""

import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from waveforms import MeasureError, read_waveforms, rising_edges, tank_frequency  # noqa: E402
from model.bench import TRANSISTOR_DESIGN, TRANSISTOR_PARAMETERS  # noqa: E402
from model.corners import DITHER_STEP_PS  # noqa: E402
from model.linear import code_gain_ps  # noqa: E402

REFERENCE_HZ = 125e6
PERIOD = 8e-9
CYCLES = 8
LEAST_MARGIN_DB = 10.0

# Source timing. Ref starts high and falls once 1.2 ns into the run, between
# two clock edges, which loads the first code. It rises 2 ns in and every
# period after, and the code lines follow 0.5 ns after a rising edge. The
# dither's level lines move 0.3 ns after ref starts to fall, as the logic's
# falling-edge flops move them. The window opens at the second load after the
# first, about 13 ns later, once the tank's amplitude has settled: the still
# bench's floor falls by about 2 dB for each nanosecond of settling.
FIRST_FALL = 1.2e-9
FIRST_RISE = 2.0e-9
STILL_AFTER = 2.5e-9
EDGE = 100e-12
CODE_DELAY = 0.5e-9
CODE_EDGE = 50e-12
LEVEL_DELAY = 0.3e-9
WINDOW_START = 14e-9
STOP_EDGE = 100e-12

# 50 points a dco cycle. With the slowing taken out in phase_edges, spur_dbc at
# tt reads 1.1 dB lower at 2.5 ps, for 1.6 times the CPU.
MAX_STEP = 5e-12

# The retiming flop's clock is the loop's quarter-rate tap, which rises about
# three ripple stages before DIV and so 200 ps before ref at the flop.
CLOCK_PERIOD = 1e-9
CLOCK_LEAD = 200e-12
CLOCK_EDGE = 30e-12

# The register loads on the first clock edge after ref falls, and the bank
# lines have moved 0.3 ns later. In lock the code is held between loads, so
# the phase is piecewise linear with its knots there.
LOAD_LAG = 1.07e-9
CODE_SETTLE = 0.3e-9
LOAD_TOLERANCE = 0.5e-9
FIRST_KNOT = FIRST_RISE + PERIOD / 2 + LOAD_LAG + CODE_SETTLE
LENGTH = FIRST_KNOT + PERIOD * (np.ceil((WINDOW_START - FIRST_KNOT) / PERIOD) + CYCLES) + 0.5e-9

# Lock of each corner: the tdc bench's step and code 5 to 6 boundary, the
# band and fractional fine code at which the dco holds 4.000 GHz in this bench
# on its own supply, the fine step, the reference buffer's delay from the
# start of the source's edge to ref, and the dither cell's delay from ref to
# the tdc's start at level 0 (runs/spur.md names the runs). The cell's step is
# the dither bench's, as the gain normalisation takes it.
CORNERS = {
    "tt": {"step_ps": 9.561, "boundary_ps": -61.05, "coarse": 32, "lock_code": 56.5, "kdco_khz": 236.2,
           "buffer_ps": 137.5, "dither_ps": 51.06, "dither_step_ps": DITHER_STEP_PS["tt"]},
    "ss": {"step_ps": 13.192, "boundary_ps": -83.41, "coarse": 40, "lock_code": 24.9, "kdco_khz": 205.5,
           "buffer_ps": 164.6, "dither_ps": 73.85, "dither_step_ps": DITHER_STEP_PS["ss"]},
    "ff": {"step_ps": 6.371, "boundary_ps": -46.27, "coarse": 23, "lock_code": 80.0, "kdco_khz": 277.8,
           "buffer_ps": 120.5, "dither_ps": 36.12, "dither_step_ps": DITHER_STEP_PS["ff"]},
}

# the project's cells that the bench holds
CELLS = ["bias_beta", "dco_core", "dco_coarse_unit", "dco_fine_unit", "ref_buffer", "ref_dither", "ref_retime",
         "tdc_stage"]

SETTLED_CYCLES = 2000

COLUMNS = ["p", "n", "vdd", "ckr", "ref", "stop", "start"]
LEVELS = TRANSISTOR_PARAMETERS["LEVELS"]


def gain_ps(kdco_khz):
    """Phase that one fine code moves DIV in one reference cycle."""
    return code_gain_ps(kdco_khz * 1e3)


def gains(corner):
    """Alpha and rho as the gain normalisation sets them for the dithered logic
    that the loop bench runs, from this corner's figures."""
    return TRANSISTOR_DESIGN.constants({"kdco_hz": corner["kdco_khz"] * 1e3, "tdc_step_ps": corner["step_ps"],
                                        "dither_step_ps": corner["dither_step_ps"]})


def parse_pattern(text, first, count):
    """Fine codes, DIV phases (ps) and dither levels of count cycles from
    cycle first of the RTL lock run; the code list starts one cycle earlier,
    with the code that the register holds before the first of them."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and all(re.fullmatch(r"\d+", field) for field in fields[:4]):
            rows.append((int(fields[0]), int(fields[2]), int(fields[3]), float(fields[4])))
    if len(rows) < first + count:
        raise MeasureError(f"the lock run gave {len(rows)} cycles, not {first + count}")
    window = rows[first - 1:first + count]
    codes = [code for code, _, _, _ in window]
    levels = [level for _, _, level, _ in window[1:]]
    if any(code > 127 for code in codes):
        raise MeasureError("fine code above 127")
    if any(level >= LEVELS for level in levels):
        raise MeasureError(f"dither level above {LEVELS - 1}")
    if len(set(levels)) < min(LEVELS, count):
        raise MeasureError(f"the pattern holds {len(set(levels))} dither levels, not {LEVELS}")
    if not all(locked for _, locked, _, _ in window):
        raise MeasureError("the filter is not in lock over the pattern")
    return codes, [phase for _, _, _, phase in window[1:]], levels


def lock_pattern(corner, folder, count):
    alpha, rho = gains(corner)
    preset = int(round(corner["lock_code"]))
    program = os.path.join(folder, "spur_lock.vvp")
    parameters = {
        "FINE_PRESET": preset,
        "ALPHA": alpha,
        "RHO": rho,
        **TRANSISTOR_PARAMETERS,
        "STEP_PS": corner["step_ps"],
        "DITHER_PS": corner["dither_step_ps"],
        "GAIN_PS": gain_ps(corner["kdco_khz"]),
        "LOCK_CODE": corner["lock_code"],
        "CYCLES": SETTLED_CYCLES + count + 1,
    }
    command = ["iverilog", "-g2012", "-o", program, "-s", "spur_lock"]
    command += [f"-Pspur_lock.{name}={value}" for name, value in parameters.items()]
    logic = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    command += logic + [os.path.join(ROOT, "rtl", "cosim", "spur_lock.sv")]
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    with open(os.path.join(folder, "spur_lock.txt"), "w") as handle:
        handle.write(result.stdout)
    return parse_pattern(result.stdout, SETTLED_CYCLES, count)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def line_points(times, values, edge):
    """PWL points of a line that holds values[0] and takes values[k] at times[k - 1]."""
    points = [(0.0, values[0])]
    for time, before, after in zip(times, values[:-1], values[1:]):
        if after != before:
            points += [(time, before), (time + edge, after)]
    return points


def stimulus(codes, phases, levels, corner, supply, still):
    """Sources of the reference, the retiming clock, stop, the 13 code lines
    and the dither's three level lines."""
    rises = FIRST_RISE + PERIOD * np.arange(len(phases))
    lines = [f".csparam length={LENGTH:.6g}", f".csparam maxstep={MAX_STEP:.6g}"]

    # Reference: high at the start, so that its first fall loads the register
    # through the retiming flop, away from either clock edge. Still, it stays
    # low after that fall.
    reference = [(0.0, supply), (FIRST_FALL, supply), (FIRST_FALL + EDGE, 0.0)]
    if not still:
        for rise in rises:
            reference += [(rise, 0.0), (rise + EDGE, supply), (rise + PERIOD / 2, supply),
                          (rise + PERIOD / 2 + EDGE, 0.0)]
    lines.append(f"vref refsource 0 {pwl(reference)}")

    # retiming clock
    clock_start = (FIRST_RISE + 1e-12 * corner["buffer_ps"] - CLOCK_LEAD - CLOCK_EDGE / 2) % CLOCK_PERIOD
    if still:
        clock = [(0.0, 0.0)]
        time = clock_start
        high = True
        while not high or time + CLOCK_PERIOD / 2 < STILL_AFTER:
            clock += [(time, 0.0 if high else supply), (time + CLOCK_EDGE, supply if high else 0.0)]
            time += CLOCK_PERIOD / 2
            high = not high
        lines.append(f"vclock clocksource 0 {pwl(clock)}")
    else:
        lines.append(f"vclock clocksource 0 pulse(0 {supply:.6g} {clock_start:.6g} {CLOCK_EDGE:.6g} "
                     f"{CLOCK_EDGE:.6g} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6g} {CLOCK_PERIOD:.6g})")

    # Stop at the lock point plus the loop's phase in that cycle. The lock
    # point is the boundary after the start that the cell gives at level 0,
    # and the level's own delay is left to the cell.
    stop = [(0.0, 0.0)]
    if not still:
        for rise, phase in zip(rises, phases):
            delay = corner["buffer_ps"] + corner["dither_ps"] + corner["boundary_ps"] + phase
            edge = rise + 1e-12 * delay - STOP_EDGE / 2
            stop += [(edge, 0.0), (edge + STOP_EDGE, supply), (edge + PERIOD / 2, supply),
                     (edge + PERIOD / 2 + STOP_EDGE, 0.0)]
    lines.append(f"vstop stopsource 0 {pwl(stop)}")

    # code lines: fine[6:0] then coarse[5:0]
    changes = rises + CODE_DELAY
    shown = codes[:1] if still else codes
    for bit in range(13):
        if bit < 7:
            values = [supply * ((code >> bit) & 1) for code in shown]
        else:
            values = [supply * ((corner["coarse"] >> (bit - 7)) & 1)]
        lines.append(f"vd{bit} d{bit}source 0 {pwl(line_points(changes, values, CODE_EDGE))}")

    # level lines, moved after each fall of ref for the conversion that follows
    changes = rises[:-1] + PERIOD / 2 + LEVEL_DELAY
    shown = levels[:1] if still else levels
    for bit in range(3):
        values = [supply * ((level >> bit) & 1) for level in shown]
        lines.append(f"vlevel{bit} level{bit}source 0 {pwl(line_points(changes, values, CODE_EDGE))}")
    return "\n".join(lines) + "\n"


def phase_edges(time, differential):
    """Rising zero crossings of the tank voltage, less the delay of the
    trapezoidal rule up to each.

    A trapezoidal step h slows an LC tank at w by (w h)^2 / 12 of its
    frequency. The steps shrink around every edge of the TDC, the flop and the
    code lines, so the slowing varies at the reference rate and would read as
    a spur of about -86 dBc at tt with 5 ps steps. The phase that it has taken
    from the record's own steps is added back at each edge.
    """
    if np.ptp(differential) < 0.1:
        raise MeasureError(f"tank swing {np.ptp(differential):.3g} V: not oscillating")
    edges = rising_edges(time, differential, 0.0)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} tank edges")
    omega = 2 * np.pi * (len(edges) - 1) / (edges[-1] - edges[0])
    steps = np.diff(time)
    lag = np.concatenate(([0.0], np.cumsum(omega * (omega * steps) ** 2 / 12 * steps)))
    return edges - np.interp(edges, time, lag) / omega


def sideband_dbc(edges, knots, offset_hz=REFERENCE_HZ):
    """Phase-modulation sideband at offset_hz, in dBc, from the edge times
    between the first and last of knots, which lie one reference period apart.

    The phase is taken against its chord between consecutive knots, the times
    at which the register has loaded. A held code gives a constant frequency
    between loads, so the code pattern and the mean frequency leave nothing,
    while a tone that ends where it starts over the window keeps its whole
    coefficient at offset_hz.
    """
    start, stop = knots[0], knots[-1]
    inside = (edges > start) & (edges < stop)
    if np.count_nonzero(inside) < 64 or edges[0] >= start or edges[-1] <= stop:
        raise MeasureError(f"{np.count_nonzero(inside)} edges in the window, which the record must span")
    intervals = np.diff(edges)
    if np.max(intervals) > 1.5 * np.median(intervals) or np.min(intervals) < 0.5 * np.median(intervals):
        raise MeasureError("edge intervals outside half to one and a half of their median")

    count = np.arange(len(edges), dtype=float)
    at_knots = np.interp(knots, edges, count)
    times = np.concatenate((knots, edges[inside]))
    cycles = np.concatenate((at_knots, count[inside]))
    order = np.argsort(times)
    times, cycles = times[order], cycles[order]
    phase = 2 * np.pi * (cycles - np.interp(times, knots, at_knots))

    product = phase * np.exp(-2j * np.pi * offset_hz * times)
    beta = 2 * abs(np.sum((product[1:] + product[:-1]) / 2 * np.diff(times))) / (stop - start)
    return 20 * np.log10(max(beta, 1e-12) / 2)


def ripple_mv(time, supply, start, stop, offset_hz=REFERENCE_HZ):
    """Peak amplitude of the supply at offset_hz over [start, stop]."""
    grid = np.arange(start, stop, 1e-12)
    if grid[-1] > time[-1]:
        raise MeasureError("the supply record ends before the window")
    wave = np.interp(grid, time, supply)
    return 2e3 * abs(np.mean((wave - wave.mean()) * np.exp(-2j * np.pi * offset_hz * grid)))


def load_times():
    """Nominal register loads: the first retiming clock edge after each fall of ref."""
    falls = FIRST_RISE + PERIOD / 2 + PERIOD * np.arange(int(LENGTH / PERIOD) + 1)
    return falls + LOAD_LAG


def knots_of(time, clock, supply, start):
    """The CYCLES + 1 register loads from start on, with the bank lines
    settled: from the record, or nominal where the register clock stays still."""
    falls = rising_edges(time, -clock, -supply / 2) + CODE_SETTLE
    nominal = load_times() + CODE_SETTLE
    nominal = nominal[nominal >= start][:CYCLES + 1]
    if len(nominal) < CYCLES + 1:
        raise MeasureError("the run is too short for the window")
    falls = falls[falls >= start - LOAD_TOLERANCE]
    if len(falls) == 0:
        return nominal
    falls = falls[:CYCLES + 1]
    if len(falls) != len(nominal) or np.max(np.abs(falls - nominal)) > LOAD_TOLERANCE:
        raise MeasureError(f"register loads at {np.round(falls * 1e9, 2)} ns, "
                           f"not at {np.round(nominal * 1e9, 2)} ns")
    if np.ptp(np.diff(falls)) > 2e-12:
        raise MeasureError("register loads not one reference period apart")
    return falls


def measure(path):
    time, waves = read_waveforms(path, COLUMNS)
    knots = knots_of(time, waves["ckr"], np.median(waves["vdd"]), WINDOW_START)
    if time[-1] < knots[-1]:
        raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, before the window closes at {knots[-1]:.4g} s")
    edges = phase_edges(time, waves["p"] - waves["n"])
    return sideband_dbc(edges, knots), ripple_mv(time, waves["vdd"], knots[0], knots[-1])


def offset_error_ps(time, start, stop, supply, phases, levels, corner, begin):
    """Stop after start at the TDC's ports, less the lock point plus the loop's
    phase of that cycle less the level's delay, for every start from begin on."""
    rises = rising_edges(time, start, supply / 2)
    stops = rising_edges(time, stop, supply / 2)
    rises = rises[rises >= begin]
    if len(rises) < CYCLES or len(stops) == 0:
        raise MeasureError(f"{len(rises)} start and {len(stops)} stop edges in the window")
    errors = []
    for rise in rises:
        cycle = int(round((rise - FIRST_RISE - 1e-12 * (corner["buffer_ps"] + corner["dither_ps"])) / PERIOD))
        if cycle >= len(phases):
            break
        nearest = stops[np.argmin(np.abs(stops - rise))]
        expected = corner["boundary_ps"] + phases[cycle] - levels[cycle] * corner["dither_step_ps"]
        errors.append((nearest - rise) * 1e12 - expected)
    return np.array(errors)


def lock_check(path, phases, levels, corner):
    """The dco's frequency over the window and the TDC's offset errors."""
    time, waves = read_waveforms(path, COLUMNS)
    supply = np.median(waves["vdd"])
    knots = knots_of(time, waves["ckr"], supply, WINDOW_START)
    edges = rising_edges(time, waves["p"] - waves["n"], 0.0)
    frequency = tank_frequency(edges, knots[0], knots[-1], 64, MAX_STEP)
    errors = offset_error_ps(time, waves["start"], waves["stop"], supply, phases, levels, corner,
                             knots[0] - PERIOD)
    return frequency, errors


def floor_message(switching, still):
    """None if the still bench reads at least LEAST_MARGIN_DB under the switching one."""
    if still <= switching - LEAST_MARGIN_DB:
        return None
    return (f"the still bench reads {still:.2f} dBc, less than {LEAST_MARGIN_DB:.0f} dB under "
            f"{switching:.2f} dBc, so the figure is not clear of the simulator's own floor")


def simulate(folder, deck_text, stimulus_text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "stimulus.sp"), "w") as handle:
        handle.write(stimulus_text)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck_text)
    shutil.copy(os.path.join(os.environ["SIGNOFF_DIR"], ".spiceinit"), folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|.*error:)", line)]
    if result.returncode != 0 or failed or "Transient analysis time" not in text:
        raise MeasureError(f"{folder}: ngspice failed (exit {result.returncode}), see run.log")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def missing_cells(netlist_text):
    """Cells of the bench that the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    return [cell for cell in CELLS if cell not in defined]


def deck(header, netlist):
    """benches/spur.sp with the corner's header and cells in front, and the paths resolved."""
    with open(netlist) as handle:
        missing = missing_cells(handle.read())
    if missing:
        raise MeasureError(f"{netlist} defines no {', '.join(missing)} (the bench's cell list)")
    with open(os.path.join(ROOT, "benches", "spur.sp")) as handle:
        title, *body = handle.read().splitlines()
    includes = [f".include {path}" for path in [header, netlist]]
    text = "\n".join([title, *includes, *body]) + "\n"
    return text.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(corner_name, length=None, step=None):
    global LENGTH, MAX_STEP
    folder = os.environ["SIGNOFF_DIR"]
    if corner_name not in CORNERS:
        raise MeasureError(f"no lock pattern for corner {corner_name}")
    if length is not None:
        LENGTH = length
    if step is not None:
        MAX_STEP = step
    corner = CORNERS[corner_name]
    supply = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    cycles = int(np.ceil((LENGTH - FIRST_RISE) / PERIOD)) + 1
    codes, phases, levels = lock_pattern(corner, folder, cycles)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    figures = {}
    for mode in ("switching", "still"):
        cpu = simulate(os.path.join(folder, mode), text,
                       stimulus(codes, phases, levels, corner, supply, mode == "still"))
        figures[mode] = cpu
        print(f"{mode}: {cpu:.1f} CPU s", file=sys.stderr)
    return codes, phases, levels, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--length", type=float, help="simulated time in seconds, for timing the deck")
    parser.add_argument("--step", type=float, help="largest time step in seconds, for checking the step")
    arguments = parser.parse_args()
    try:
        corner_name = os.environ.get("SIGNOFF_CORNER", "")
        codes, phases, levels, cpu = run(corner_name, arguments.length, arguments.step)
        print(f"lock pattern: {' '.join(map(str, codes))}", file=sys.stderr)
        print(f"dither levels: {' '.join(map(str, levels))}", file=sys.stderr)
        for mode, seconds in cpu.items():
            print(f"cpu_{mode}_s = {seconds:.1f}")
        if arguments.length is not None:
            return 0
        folder = os.environ["SIGNOFF_DIR"]
        switching, ripple = measure(os.path.join(folder, "switching", "spur.dat"))
        still, still_ripple = measure(os.path.join(folder, "still", "spur.dat"))
        frequency, errors = lock_check(os.path.join(folder, "switching", "spur.dat"), phases, levels,
                                       CORNERS[corner_name])
    except (MeasureError, KeyError, subprocess.CalledProcessError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"spur_dbc = {switching:.2f}")
    print(f"spur_still_dbc = {still:.2f}")
    print(f"ripple_mv = {ripple:.4f}")
    print(f"ripple_still_mv = {still_ripple:.4f}")
    print(f"frequency_ghz = {frequency / 1e9:.6f}")
    print(f"offset_error_ps = {np.max(np.abs(errors)):.2f}")
    message = floor_message(switching, still)
    if message:
        print(f"spur: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
