"""The whole loop on transistors at one signoff corner, as benches/lock.sp builds it, for the `loop` bench."""

import importlib.util
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "measure"))

from waveforms import MeasureError, tank_frequency  # noqa: E402

# measure/loop.py by its path, since model/ has a loop module of its own
_spec = importlib.util.spec_from_file_location("loop_measure", root / "measure" / "loop.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

period = 8e-9
dco_target = 32 / period
max_cycles = 40
settle_window = 10
# the TDC code is read 4 ns after REF rises, so a cycle's code is known 4.6 ns on
code_settled = 4.6e-9
# at least 100 time points a DCO cycle where dj_ps is read
max_step = 2.5e-12
levels = ["spice/dco.sp", "spice/coil.sp", "spice/div32.sp", "spice/outdiv.sp", "spice/tdc.sp",
          "spice/rodclk.sp", "benches/supply.sp"]
logic = ["rtl/loop_control.sv", "rtl/pi_filter.sv", "rtl/lock_detect.sv", "rtl/cosim/loop_cosim.sv"]
harness_logic = "$ROOT/build/rtl/loop_cosim.vvp"
# short run: a reference edge well after the start, the DCO to its first DIV edge
probe_ref = 4e-9
probe_end = 10.5e-9
settled_probe_end = probe_end + period
reset_margin = 0.1e-9
operating_point_failed = re.compile(r"Transient op failed|operating point could not be simulated")
supply_nodes = ["vdd", "xsupply.core"]


class TransistorError(RuntimeError):
    pass


class OperatingPointError(TransistorError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TransistorError(f"not set: {', '.join(missing)}")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise TransistorError(f"{name}: no file {os.environ[name]}")
    return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])


def gear_cycles(presets):
    last = presets.get("parameters", {}).get("GEAR_LAST", 100)
    return int(presets.get("gear_cycles", last if presets["wake_gears"] else 0))


def compile_logic(presets, directory):
    target = Path(directory) / "loop_cosim.vvp"
    parameters = {"COARSE_PRESET": presets["coarse"], "FINE_PRESET": presets["fine"],
                  "ALPHA": presets["alpha"], "RHO": presets["rho"],
                  "WAKE_GEARS": int(presets["wake_gears"]), "START_CYCLES": 0}
    # further parameters of loop_cosim, such as the gear schedule
    parameters.update(presets.get("parameters", {}))
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_cosim"]
    command += [f"-Ploop_cosim.{name}={int(value)}" for name, value in parameters.items()]
    command += [str(root / path) for path in logic]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise TransistorError(f"iverilog failed: {result.stderr.strip()}")
    return target


def kit_cells(netlist):
    # the command's netlist lists the project's cells; the bank drivers are the kit's inverter
    with open(netlist) as handle:
        if re.search(r"^\.subckt\s+sg13g2_inv_1\s", handle.read(), re.M | re.I):
            return ""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"


def harness(vvp):
    text = (root / "benches" / "loop_harness.sp").read_text()
    if text.count(harness_logic) != 1:
        raise TransistorError(f"benches/loop_harness.sp: expected the logic at {harness_logic} once")
    return text.replace(harness_logic, str(vvp))


def deck(title, vvp, tref, stop, control, vdd, step=max_step, initial=None):
    """The closed-loop deck; with stop None, an operating point with SPARSE."""
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             kit_cells(os.environ["SIGNOFF_NETLIST"]).rstrip()]
    lines += [f".include {root / path}" for path in levels]
    lines += [harness(vvp),
              f".param tref={tref:.6e}",
              "",
              "* the tank starts at its steady amplitude from half a cycle of current",
              "istart xtop.p xtop.n pwl(0 0 2p 17m 123p 17m 125p 0)",
              ""]
    if initial:
        lines += ["* supply held at its own operating point, solved with SPARSE, since KLU alone fails there",
                  *[f".ic v({node})={value:.12g}" for node, value in initial.items()],
                  ""]
    if stop is None:
        lines += [".options sparse"]
    else:
        lines += [".options method=trap klu",
                  f".tran {step:.4g} {stop:.6e} 0 {step:.4g}"]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              *control,
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(line for line in lines if line is not None) + "\n"


def ngspice(directory, name, text):
    path = Path(directory) / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (Path(directory) / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    trouble = re.search(r"^.*(Timestep too small|simulation\(s\) aborted|^Error|^ERROR|error:|"
                        r"Unable to open|Undefined parameter|Too (few|many) parameters).*$", log, re.M)
    if result.returncode != 0 or trouble:
        found = trouble.group(0) if trouble else f"exit {result.returncode}"
        kind = OperatingPointError if operating_point_failed.search(log) else TransistorError
        error = kind(f"{name}: ngspice failed ({found}); see {path.with_suffix('.log')}")
        error.cpu = cpu
        raise error
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    return log, cpu, int(points.group(1)) if points else 0


def supply_point(directory, vvp, tref, vdd):
    """The supply nodes' operating point of the deck, solved with SPARSE."""
    names = " ".join(f"v({node})" for node in supply_nodes)
    control = ["op", f"print {names}"]
    log, cpu, _ = ngspice(directory, "supply_op", deck("rodclk closed loop: operating point", vvp, tref, None,
                                                       control, vdd))
    values = {}
    for node in supply_nodes:
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        if not found:
            raise TransistorError(f"supply_op: no value of v({node}) in the log")
        values[node] = float(found.group(1))
    if not all(0.5 * vdd < value <= vdd for value in values.values()):
        raise TransistorError(f"supply_op: supply nodes at {values}")
    return values, cpu


def transient(directory, name, vvp, tref, stop, control, vdd, title, step, state):
    """One transient run. Where KLU finds no operating point, the supply nodes are held at SPARSE's.

    The bank codes only switch capacitors, so the supply's operating point is
    solved once and held for every code (at tt fine 63 and 67 gave the same
    values to twelve digits).
    """
    cpu = 0.0
    if not state.get("klu_failed"):
        try:
            return ngspice(directory, name, deck(title, vvp, tref, stop, control, vdd, step))
        except OperatingPointError as error:
            cpu += error.cpu
            state["klu_failed"] = name
    if "supply" not in state:
        state["supply"], more = supply_point(directory, vvp, tref, vdd)
        cpu += more
    log, more, points = ngspice(directory, name, deck(title, vvp, tref, stop, control, vdd, step,
                                                      initial=state["supply"]))
    return log, cpu + more, points


def place(directory, vvp, presets, vdd, step, state, end=probe_end):
    """First DIV edge, the reference buffer's delay and the DCO's frequency before the last DIV edge, from a short run."""
    control = ["save v(ref) v(div) v(xtop.p) v(xtop.n)",
               "run",
               "wrdata probe.dat v(ref) v(div) v(xtop.p) v(xtop.n)"]
    _, cpu, _ = transient(directory, "probe", vvp, probe_ref + period,
                          end, control, vdd, "rodclk closed loop: first DIV edge", step, state)
    try:
        time, waves = measure.read_table(Path(directory) / "probe.dat",
                                         ["v(ref)", "v(div)", "v(xtop.p)", "v(xtop.n)"], rows=50)
    except MeasureError as error:
        raise TransistorError(str(error)) from error
    ref_edges = measure.rising_edges(time, waves["v(ref)"], vdd / 2)
    div_edges = measure.rising_edges(time, waves["v(div)"], vdd / 2)
    if len(ref_edges) < 1 or len(div_edges) < 1:
        raise TransistorError(f"probe run: {len(ref_edges)} REF and {len(div_edges)} DIV edges")
    delay = ref_edges[0] - probe_ref

    # the DCO's frequency at the preset codes over the last 4 ns before the last DIV edge
    try:
        tank = measure.rising_edges(time, waves["v(xtop.p)"] - waves["v(xtop.n)"], 0.0)
        frequency = tank_frequency(tank, div_edges[-1] - 4e-9, div_edges[-1], 8)
    except MeasureError as error:
        raise TransistorError(f"probe run: {error}") from error
    return div_edges[0], delay, frequency, div_edges[-1], cpu


def reference_time(first_div, frequency, phase_s, delay):
    """REF edge that puts the first conversion's DIV edge phase_s after REF at the TDC's ports.

    The edge a period earlier releases the logic's reset synchroniser. Where
    the first DIV edge comes too early for it, the next one, 32 tank periods
    on, takes the first conversion.
    """
    tref = first_div - phase_s - delay
    if tref - period < reset_margin:
        first_div += 32 / frequency
        tref += 32 / frequency
    return tref, first_div


def centre(presets, frequency, first_div):
    """The fine code moved by the DCO's error at the given code, and the first DIV edge at the new code.

    Trap integration runs the tank about 0.03 % fast at 100 points a cycle and
    0.1 % at the block benches' 50, some 17 fine codes apart, so the fine code
    is centred on this deck's own frequency at the preset codes, as calibration
    would centre it on the chip. The DIV edges move with the code. The tank
    runs from the same start at the new frequency, so the edge moves in
    proportion to its time, within a picosecond of a second short run.
    """
    fine = round(deck_lock(presets, frequency))
    if not 0 <= fine <= 127:
        raise TransistorError(f"the DCO runs at {frequency / 1e9:.6f} GHz at coarse {presets['coarse']} "
                              f"and fine {int(presets['fine'])}; fine {fine} would be needed")
    return fine, moved_edge(presets, frequency, first_div, fine)


def moved_edge(presets, frequency, first_div, fine):
    used = frequency + (fine - int(presets["fine"])) * presets["fine_step_hz"]
    return first_div * frequency / used, used


def deck_lock(presets, frequency):
    """The fine code, not rounded, at which this deck's DCO holds 4.000 GHz."""
    return int(presets["fine"]) - (frequency - dco_target) / presets["fine_step_hz"]


def loop_control(tref, gears, vdd):
    waves = " ".join(["v(ref)", "v(div)", "v(lock)"] + [f"v(q{index})" for index in range(12)]
                     + ["v(clk_out)", "v(xtop.p)", "v(xtop.n)", "i(vsupply)"])
    first_end = max(gears, 0) + 1
    # stop once the flag is up and the gears have ended, ten cycles on
    return [f"save {waves}",
            f"stop when v(lock) > {vdd / 2:.4g}",
            "run",
            "let last = length(time) - 1",
            "let now = time[last]",
            f"if now < {tref + (max_cycles - 1) * period + code_settled - 1e-12:.6e}",
            f"  let cycle = ceil((now - {tref:.6e}) / {period:.4g})",
            f"  if cycle < {first_end}",
            f"    let cycle = {first_end}",
            "  end",
            f"  let finish = {tref:.6e} + (cycle + {settle_window}) * {period:.4g} + {code_settled:.4g}",
            "  delete all",
            "  stop when time > $&finish",
            "  resume",
            "end",
            f"wrdata loop.dat {waves}"]


def start_run(presets, directory, state):
    """Corner, supply, run folder, largest step, shared state and compiled logic of a run of the deck."""
    corner, vdd = environment()
    directory = os.path.abspath(directory)
    os.makedirs(directory, exist_ok=True)
    step = float(presets.get("max_step_s", max_step))
    state = {} if state is None else state
    return corner, vdd, directory, step, state, compile_logic(presets, directory)


def run(presets, directory, state=None):
    """The loop from preset codes with a phase error, until the lock flag and ten more cycles.

    state keeps the supply's operating point where KLU finds none, and may be
    shared with further runs of the same deck.
    """
    corner, vdd, directory, step, state, vvp = start_run(presets, directory, state)
    end = settled_probe_end if presets.get("fine_step_hz") else probe_end
    first_div, delay, frequency, _, probe_cpu = place(directory, vvp, presets, vdd, step, state, end)
    used_frequency = frequency

    # the tail bias settles with a time constant of about 3 ns once the tank
    # swings, and the frequency with it (1.5 fine codes at ff), so the short
    # run lasts two DIV edges and the frequency is taken before the second
    given = int(presets["fine"])
    if presets.get("fine_step_hz"):
        fine, (first_div, used_frequency) = centre(presets, frequency, first_div)
        if fine != given:
            presets = dict(presets, fine=fine)
            vvp = compile_logic(presets, directory)
    tref, first_div = reference_time(first_div, used_frequency, presets["boundary_s"] + presets["phase_error_s"],
                                     delay)

    stop = tref + (max_cycles - 1) * period + code_settled
    control = loop_control(tref, gear_cycles(presets), vdd)
    _, cpu, points = transient(directory, "loop", vvp, tref, stop, control,
                               vdd, f"rodclk closed loop at {corner} from preset codes with a phase error",
                               step, state)

    try:
        figures = measure.judge(Path(directory) / "loop.dat", vdd, gears=gear_cycles(presets), first=tref + delay)
    except MeasureError as error:
        raise TransistorError(f"loop run: {error}") from error
    figures.update({"corner": corner, "cpu_s": probe_cpu + cpu, "loop_cpu_s": cpu, "time_points": points,
                    "max_step_s": step, "first_div_s": first_div, "ref_delay_s": delay, "tref_s": tref,
                    "preset_frequency_hz": frequency, "used_frequency_hz": used_frequency,
                    "fine_given": given, "fine_used": int(presets["fine"]),
                    "operating_point": "sparse" if state.get("klu_failed") else "klu",
                    "presets": {name: value for name, value in presets.items() if name != "parameters"}})
    (Path(directory) / "loop.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def locked_control():
    waves = " ".join(measure.locked_columns)
    return [f"save {waves}", "run", f"wrdata loop.dat {waves}"]


def run_locked(presets, directory, handover, state=None):
    """The loop started in lock from a carried state, for ten periods and the settling before them.

    presets give the codes of the short run and the TDC's lock point
    (boundary_s). handover(lock) gives, for the deck's own lock code, the
    state to start from: the fine code, the integrator's fraction and the
    delta-sigma accumulator below it (fine, fraction, ds), and the phase of
    the first conversion against the lock point (phase_s).
    """
    corner, vdd, directory, step, state, vvp = start_run(presets, directory, state)
    first_div, delay, frequency, settled_edge, probe_cpu = place(directory, vvp, presets, vdd, step, state,
                                                                 settled_probe_end)
    lock = deck_lock(presets, frequency)

    start = handover(lock)
    parameters = dict(presets.get("parameters", {}), INTEG_PRESET_FRACTION=start["fraction"],
                      DS_PRESET=start["ds"])
    held = dict(presets, fine=start["fine"], parameters=parameters)
    if not 0 <= held["fine"] <= 127:
        raise TransistorError(f"hand-over at fine code {held['fine']}")
    vvp = compile_logic(held, directory)
    first_div, used_frequency = moved_edge(presets, frequency, first_div, held["fine"])
    tref, first_div = reference_time(first_div, used_frequency, presets["boundary_s"] + start["phase_s"], delay)

    # The window opens at the first conversion from the DIV edge before which
    # the short run read the frequency. Earlier the bias is still settling.
    settle = max(0, round((settled_edge - first_div) / period))
    conversions = settle + measure.window + 1
    stop = tref + (conversions - 1) * period + code_settled
    control = locked_control()
    _, cpu, points = transient(directory, "loop", vvp, tref, stop, control, vdd,
                               f"rodclk closed loop at {corner} started in lock", step, state)
    try:
        figures = measure.judge_window(Path(directory) / "loop.dat", vdd, presets["boundary_s"], tref + delay)
    except MeasureError as error:
        raise TransistorError(f"loop run: {error}") from error
    if figures["cycles"] != conversions:
        raise TransistorError(f"loop run: {figures['cycles']} conversions, {conversions} expected")
    figures.update({"corner": corner, "cpu_s": probe_cpu + cpu, "loop_cpu_s": cpu, "time_points": points,
                    "max_step_s": step, "first_div_s": first_div, "ref_delay_s": delay, "tref_s": tref,
                    "settled_edge_s": settled_edge, "settle_cycles": settle, "preset_frequency_hz": frequency,
                    "used_frequency_hz": used_frequency, "deck_lock": lock, "fine_given": int(presets["fine"]),
                    "fine_used": held["fine"], "integ_fraction": start["fraction"], "ds": start["ds"],
                    "operating_point": "sparse" if state.get("klu_failed") else "klu"})
    (Path(directory) / "loop.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv):
    # presets as name=value pairs, for a run by hand
    presets = {"coarse": 34, "fine": 38, "alpha": 8, "rho": 49, "wake_gears": 0,
               "boundary_s": 8.93e-12, "phase_error_s": 50e-12}
    for pair in argv[1:]:
        name, value = pair.split("=", 1)
        presets[name] = float(value) if name.endswith(("_s", "_hz")) else int(value)
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = run(presets, directory)
    except TransistorError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        elif isinstance(value, (int, str)):
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
