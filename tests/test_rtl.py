import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
BENCHES = [
    "tb_error",
    "tb_delta_sigma",
    "tb_fraction",
    "tb_saturation",
    "tb_gear",
    "tb_tracking_start",
    "tb_timing",
    "tb_lock",
    "tb_reset",
    "tb_clamp",
]


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL in rtl/"
    return [str(path) for path in sources]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    vvp = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-s", bench, "-o", str(vvp),
         str(BENCH_DIR / f"{bench}.sv"), *rtl_sources()],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    summary = re.search(r"^checks (\d+) errors (\d+)$", run.stdout, re.M)
    assert summary, output
    assert int(summary[1]) > 0 and int(summary[2]) == 0, output


def test_synthesis():
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(
        ["yosys", "-p", "read_slang rtl/*.sv; synth -top loop_control; stat"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-4000:]
    stat = output[output.rindex("Printing statistics"):]
    assert "=== loop_control ===" in stat
    assert "DLATCH" not in stat, stat

    # the code register and integrator are real flip-flops
    flops = sum(int(count) for count, _ in re.findall(r"^\s+(\d+)\s+\$_(DFF\w*)_$", stat, re.M))
    assert flops >= 7 + 20 + 13, stat
