import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"

# every case of cases.py, as cocotb names them
CASES = [
    "cold_start/name=tt",
    "cold_start/name=ss",
    "cold_start/name=ff",
    "measured_bands/name=tt",
    "measured_bands/name=ss",
    "measured_bands/name=ff",
    "dither_step",
    "no_band",
    "gain_out_of_range/scale=2.5",
    "gain_out_of_range/scale=0.4",
    "band_end/lock_fine=2.0",
    "band_end/lock_fine=125.0",
    "skew_sweep",
    "band_hop",
    "standby_wake",
    "standby_enables",
    "saturated_frequency_error/direction=down",
    "saturated_frequency_error/direction=up",
    "reference_lost",
    "phase_step_ff",
    "registers",
]


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    return sources


def reset_test(work):
    vvp = work / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(vvp),
                            str(BENCH / "reset_test.sv"), *map(str, rtl_sources())],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise BenchError("reset test does not compile:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("reset test did not finish:\n" + (run.stdout + run.stderr)[-2000:])
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"reset test: {line}")
    return read_reset_log(run.stdout)


def read_reset_log(text):
    found = re.findall(r"^logic\.reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1 or "$finish called" not in text:
        raise BenchError("reset test printed no single count:\n" + text[-2000:])
    return int(found[0])


def cocotb_cases(work):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(ROOT), str(BENCH)]
    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=rtl_sources(), hdl_toplevel="rodclk_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(hdl_toplevel="rodclk_ctrl", test_module="cases", build_dir=build, test_dir=work,
                results_xml=str(results), seed=1, log_file=work / "cases.log")
    return read_results(results)


def read_results(results, expected=CASES):
    """Outcome of every case from cocotb's results: None for a pass, else the failure's message."""
    if not Path(results).is_file():
        raise BenchError(f"no results from the cocotb run at {results}")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results at {results} cannot be read: {error}") from error
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if case.find("skipped") is not None:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = None if failure is None else (failure.get("message") or "failed")
    if sorted(outcomes) != sorted(expected):
        raise BenchError(f"cases run {sorted(outcomes)} differ from the list {sorted(expected)}")
    return outcomes


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = reset_test(work)
        outcomes = cocotb_cases(work)
    except (BenchError, subprocess.SubprocessError, OSError, ImportError) as error:
        print(f"logic bench cannot run: {error}")
        return 1

    misses = {name: message for name, message in outcomes.items() if message is not None}
    for name in CASES:
        print(f"{'miss' if name in misses else 'pass'}: {name}" + (f": {misses[name]}" if name in misses else ""))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {cpu.ru_utime + cpu.ru_stime:.1f} s in simulations")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(outcomes)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
