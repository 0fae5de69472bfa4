import os
import re
import subprocess
from pathlib import Path

import numpy as np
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
    "tb_edge_counter",
    "tb_ref_monitor",
    "tb_steering",
    "tb_resume",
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


LANDED = "1a020e9"
LANDED_MODULES = ("loop_control", "pi_filter", "lock_detect")


def landed_sources(folder):
    """The loop logic of the landed commit, with every module renamed."""
    paths = []
    for module in LANDED_MODULES:
        text = subprocess.run(["git", "show", f"{LANDED}:rtl/{module}.sv"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
        for name in LANDED_MODULES:
            text = re.sub(rf"\b{name}\b", f"{name}_landed", text)
        path = folder / f"{module}_landed.sv"
        path.write_text(text)
        paths.append(str(path))
    return paths


def test_equivalence(tmp_path):
    """The same tdc words give the same codes and lock, cycle by cycle, as the landed loop."""
    vvp = tmp_path / "tb_equivalence.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-s", "tb_equivalence", "-o", str(vvp),
         str(BENCH_DIR / "tb_equivalence.sv"), *rtl_sources(), *landed_sources(tmp_path)],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-4000:]
    assert "FAIL" not in output, output[-4000:]
    summary = re.search(r"^checks (\d+) errors (\d+)$", run.stdout, re.M)
    assert summary and int(summary[1]) >= 8 * 40000 and int(summary[2]) == 0, output[-4000:]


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


def test_synthesis_whole_logic():
    """rodclk_ctrl on the kit's cells: no latch, no cell left unmapped, every wire driven."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.is_file(), liberty
    env = dict(os.environ, TMPDIR="/tmp")
    script = (f"read_liberty -lib {liberty}; read_slang rtl/*.sv; synth -top rodclk_ctrl; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; check -assert; "
              f"stat -liberty {liberty}")
    run = subprocess.run(["yosys", "-p", script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-4000:]
    stat = output[output.rindex("Printing statistics"):]
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+[-\d.E+]+\s+(\S+)$", stat, re.M)
             if name not in ("cells", "wires", "bits", "ports")}
    assert cells and all(name.startswith("sg13g2_") for name in cells), cells
    assert not any(name.startswith(("sg13g2_dlh", "sg13g2_dll", "sg13g2_lgcp")) for name in cells), cells
    total = re.search(r"^\s+(\d+)\s+[-\d.E+]+\s+cells$", stat, re.M)
    assert total and int(total[1]) == sum(cells.values()), stat
    print(f"rodclk_ctrl: {total[1]} cells, {sum(count for name, count in cells.items() if 'df' in name)} flip-flops")



FILTER_DESIGNS = {
    # the filter of the transistor decks
    "rounded": dict(levels=1, alpha_bits=2, proportional_fraction=False, alpha=8, rho=49,
                    schedule=((40, 2, 4), (60, 1, 2))),
    # the dithered filter of rodclk_ctrl
    "dithered": dict(levels=8, alpha_bits=4, proportional_fraction=True, alpha=22, rho=45,
                     schedule=((40, 1, 3), (60, 0, 1))),
}


@pytest.mark.parametrize("design", FILTER_DESIGNS)
def test_filter_against_model(design, tmp_path):
    """pi_filter gives the codes of model/filter.py for the same conversions, cycle by cycle."""
    import sys
    sys.path.insert(0, str(ROOT))
    from model.filter import Gears, PIFilter

    settings = FILTER_DESIGNS[design]
    rng = np.random.default_rng(7)
    cycles = 6000
    codes = []
    code = 6
    for k in range(cycles):
        if k % 50 == 0:
            code = int(rng.choice([0, 12, rng.integers(0, 13), 5, 6]))
        elif code not in (0, 12):
            code = int(np.clip(code + rng.integers(-1, 2), 0, 12))
        codes.append(code)
    levels = [int(format(k % settings["levels"], "03b")[::-1], 2) if settings["levels"] == 8 else 0
              for k in range(cycles)]
    (tmp_path / "conversions.hex").write_text("".join(f"{(level << 4) | code:02x}\n"
                                                      for code, level in zip(codes, levels)))

    reference = PIFilter(alpha=settings["alpha"], rho=settings["rho"], gears=Gears(settings["schedule"]),
                         preset=64, levels=settings["levels"], alpha_bits=settings["alpha_bits"],
                         proportional_fraction=settings["proportional_fraction"])
    expected = []
    for code, level in zip(codes, levels):
        reference.capture(code, level)
        expected.append(reference.update())

    (first, alpha_first, rho_first), (_, alpha_second, rho_second) = settings["schedule"]
    overrides = {"LEVELS": settings["levels"], "ALPHA_BITS": settings["alpha_bits"],
                 "PROPORTIONAL_FRACTION": int(settings["proportional_fraction"]),
                 "ALPHA": settings["alpha"], "RHO": settings["rho"],
                 "ALPHA_SHIFT_FIRST": alpha_first, "RHO_SHIFT_FIRST": rho_first,
                 "ALPHA_SHIFT_SECOND": alpha_second, "RHO_SHIFT_SECOND": rho_second, "CYCLES": cycles}
    vvp = tmp_path / "tb_filter_model.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_filter_model", "-o", str(vvp),
         *[f"-Ptb_filter_model.{name}={value}" for name, value in overrides.items()],
         str(BENCH_DIR / "tb_filter_model.sv"), str(ROOT / "rtl" / "pi_filter.sv")],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    got = [int(line) for line in (tmp_path / "codes.txt").read_text().split()]
    assert len(got) == cycles
    mismatches = [(k, got[k], expected[k]) for k in range(cycles) if got[k] != expected[k]]
    assert not mismatches, mismatches[:10]
    assert max(expected) - min(expected) >= 40 and {0, 12} <= set(codes)
