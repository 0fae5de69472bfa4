import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, loop  # noqa: E402
from model.filter import Gears, PIFilter  # noqa: E402

LOGIC = ["rtl/loop_control.sv", "rtl/pi_filter.sv", "rtl/lock_detect.sv"]
ALPHA = 21
RHO = 42


def conversions(count, seed):
    """TDC codes that start saturated and saturate again inside the first gear."""
    rng = np.random.default_rng(seed)
    codes = [12]
    code = 11
    for k in range(1, count):
        if k in (20, 21, 22, 90):
            code = 0 if k == 90 else 12
        else:
            code = int(np.clip((code if 0 < code < 12 else 6) + rng.integers(-1, 2), 1, 11))
        codes.append(code)
    return codes


def logic_codes(tmp_path, codes, **parameters):
    (tmp_path / "conversions.hex").write_text("".join(f"{code:x}\n" for code in codes))
    parameters = dict(parameters, CYCLES=len(codes), ALPHA=ALPHA, RHO=RHO)
    vvp = tmp_path / "tb_loop_control.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_loop_control", "-o", str(vvp),
         *[f"-Ptb_loop_control.{name}={int(value)}" for name, value in parameters.items()],
         str(ROOT / "tests" / "rtl" / "tb_loop_control.sv"), *[str(ROOT / path) for path in LOGIC]],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert len(rows) == len(codes)
    return [int(row[0]) for row in rows], [int(row[1]) for row in rows]


def model_codes(codes, design, preset, integ=None, ds=0, tracking=False):
    reference = PIFilter(alpha=ALPHA, rho=RHO, gears=Gears(design.schedule), preset=preset, levels=design.levels,
                         proportional_fraction=design.proportional_fraction, alpha_bits=design.alpha_bits,
                         saturated_shift=design.saturated_shift)
    if integ is not None:
        reference.integ = integ
    reference.ds_acc = ds
    if tracking:
        reference.start_tracking()
    dither = loop.Dither(design.levels, design.sequence)
    levels, fine = [], []
    for code in codes:
        levels.append(dither.next())
        reference.capture(code, levels[-1])
        fine.append(reference.update())
    return levels, fine


def test_resume_gears_follow_the_model(tmp_path):
    """Through both resume gears and into tracking, the logic gives the model's codes."""
    codes = conversions(160, 3)
    levels, fine = logic_codes(tmp_path, codes, RESUME_GEARS=1)
    expected_levels, expected = model_codes(codes, bench.RESUME_DESIGN, 64)
    assert levels == expected_levels
    mismatches = [(k, fine[k], expected[k]) for k in range(len(codes)) if fine[k] != expected[k]]
    assert not mismatches, mismatches[:10]
    assert max(expected) - min(expected) >= 10


def test_first_conversion_is_an_extra_gear():
    # the resume schedule of the logic: one uncounted conversion, then 60 and 60
    assert bench.RESUME_DESIGN.schedule == ((1, 2, 5, 2), (60, 2, 5, 3), (60, 0, 1, 3))
    assert Gears(bench.RESUME_DESIGN.schedule).length == 121


def test_model_without_the_extra_gear_differs(tmp_path):
    # the same codes through the plain schedule of DESIGN leave the logic at the first saturated conversion
    codes = conversions(40, 3)
    _, fine = logic_codes(tmp_path, codes, RESUME_GEARS=1)
    design = bench.RESUME_DESIGN.__class__(**{**bench.RESUME_DESIGN.__dict__, "schedule": bench.DESIGN.schedule})
    _, expected = model_codes(codes, design, 64)
    assert fine[0] != expected[0]


def test_carried_state_follows_the_model(tmp_path):
    """Tracking gains from a carried integrator fraction and delta-sigma accumulator."""
    codes = conversions(60, 5)
    fraction, ds = 0x9A3C, 0x6E01
    levels, fine = logic_codes(tmp_path, codes, RESUME_GEARS=0, FINE_PRESET=57, INTEG_PRESET_FRACTION=fraction,
                               DS_PRESET=ds)
    _, expected = model_codes(codes, bench.TRANSISTOR_DESIGN, 57, integ=(57 << 16) | fraction, ds=ds,
                              tracking=True)
    assert fine == expected
    _, without = model_codes(codes, bench.TRANSISTOR_DESIGN, 57, tracking=True)
    assert fine != without


@pytest.mark.parametrize("fraction", [0, 0xFFFF])
def test_integrator_fraction_moves_the_first_code(tmp_path, fraction):
    # a conversion at the lock point leaves the code at the integrator plus the accumulator
    codes = [6] * 8
    _, fine = logic_codes(tmp_path, codes, RESUME_GEARS=0, FINE_PRESET=40, INTEG_PRESET_FRACTION=fraction,
                          DS_PRESET=0x8000)
    _, expected = model_codes(codes, bench.TRANSISTOR_DESIGN, 40, integ=(40 << 16) | fraction, ds=0x8000,
                              tracking=True)
    assert fine == expected
