import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOGIC = ["rtl/cosim/loop_cosim.sv", "rtl/loop_control.sv", "rtl/pi_filter.sv", "rtl/lock_detect.sv"]

REF_DELAY = 1e-9
REF_PERIOD = 8e-9
RESET_RELEASE = 20.5e-9
END = 560e-9


def ngspice(deck, folder, env=None):
    shutil.copy(CASES / deck, folder / deck)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-4000:]
    for trouble in ("Timestep too small", "Error", "error", "mismatched"):
        assert trouble not in log, log[-4000:]
    return log


def tdc_code(time):
    if time < 201.6e-9:
        return 8
    if time < 401.6e-9:
        return 5
    return 12


def kit_tdc_code(time):
    return 8 if time < 69.6e-9 else 5


def reference(fine_preset=64, coarse_preset=32, alpha=8, rho=49, start_cycles=2,
              code_at=tdc_code, end=END):
    """Fine code after each ref rising edge and lock after each falling edge."""
    cycles = int((end - REF_DELAY) / REF_PERIOD)
    reset_sync = 0
    wait = 0
    gear = 0
    prop, step, hold = 0, 0, True
    integ, acc, fine = fine_preset << 13, 0, fine_preset
    lock, near, saturated_run, last = False, 0, 0, 6
    fines, locks = [], []
    for k in range(cycles):
        rise = REF_DELAY + k * REF_PERIOD
        if rise > RESET_RELEASE:
            if reset_sync == 2:
                if not hold:
                    integ = min(max(integ + step, 0), (1 << 20) - 1)
                total = acc + (integ & 8191)
                acc = total & 8191
                fine = min(max(prop + (integ >> 13) + (total >> 13), 0), 127)
            reset_sync = min(reset_sync + 1, 2)
        fines.append(fine)

        if reset_sync == 2:
            if wait < start_cycles:
                wait += 1
            else:
                code = code_at(rise + REF_PERIOD / 2)
                e2 = 2 * code - 11
                saturated = code in (0, 12)
                shift_alpha = 2 if gear < 40 or saturated else 1 if gear < 100 else 0
                shift_rho = 4 if gear < 40 else 2 if gear < 100 else 0
                magnitude = ((alpha << shift_alpha) * abs(e2) + 4) >> 3
                prop = magnitude if e2 > 0 else -magnitude
                step = (rho << shift_rho) * e2
                hold = saturated
                gear = min(gear + 1, 100)
                slip = (code == 0 and last == 12) or (code == 12 and last == 0)
                if slip or (saturated and saturated_run >= 15):
                    lock = False
                elif 4 <= code <= 7 and near >= 15:
                    lock = True
                near = min(near + 1, 16) if 4 <= code <= 7 else 0
                saturated_run = min(saturated_run + 1, 16) if saturated else 0
                last = code
        locks.append(lock)
    return fines, locks, coarse_preset


def build_logic(folder, **parameters):
    overrides = [f"-Ploop_cosim.{name.upper()}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(folder / "loop_cosim.vvp"), *LOGIC],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr


@pytest.mark.parametrize("top, reversed_order", [("order_down", True), ("order_up", False)])
def test_port_order(top, reversed_order, tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(tmp_path / "cosim_order.vvp"),
                            str(CASES / "cosim_order.sv")], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    log = ngspice("cosim_order.cir", tmp_path)

    # node k of the input list rises at k + 1 ns
    rose = {int(bit): int(ps) for bit, ps in re.findall(r"order: in\[(\d)\] rose at (\d+) ps", log)}
    assert len(rose) == 4, log
    for bit, ps in rose.items():
        node = round(ps / 1000) - 1
        assert node == (3 - bit if reversed_order else bit), rose

    # output bit i is set at 10 + i ns and reaches node k of the output list
    for node in range(4):
        found = re.search(rf"^rise{node}\s+=\s+(\S+)", log, re.M)
        assert found, log
        bit = round(float(found[1]) * 1e9) - 10
        assert bit == (3 - node if reversed_order else node), (node, found[1])


def codes(levels):
    """Fine and coarse code from the 24 bank lines: coarse, binary fine, thermometer."""
    coarse = sum(int(levels[bit]) << bit for bit in range(6))
    binary = sum(int(levels[6 + bit]) << bit for bit in range(3))
    thermometer = levels[9:24]
    level = int(np.count_nonzero(thermometer))
    assert np.array_equal(thermometer, np.arange(1, 16) <= level), thermometer
    return coarse, binary + 8 * level


@pytest.mark.parametrize("parameters", [
    {},
    {"coarse_preset": 45, "fine_preset": 30, "start_cycles": 1},
])
def test_loop_cosim(parameters, tmp_path):
    build_logic(tmp_path, **parameters)
    ngspice("loop_cosim.cir", tmp_path)
    data = np.loadtxt(tmp_path / "loop_cosim.txt")
    assert data.shape[0] > 1000 and data.shape[1] == 27
    assert data[-1, 0] == pytest.approx(END, abs=1e-12)
    time = data[:, 0]
    volts = data[:, 2:]
    levels = volts < 0.6

    fines, locks, coarse_preset = reference(**parameters)

    # retained codes from the start, before the first register clock
    first = volts[np.searchsorted(time, 0.5e-9)]
    assert np.all((first < 0.05) | (first > 1.15)), first
    assert codes(levels[np.searchsorted(time, 0.5e-9)]) == (coarse_preset, fines[0])

    mismatches = []
    for k, (fine, lock) in enumerate(zip(fines, locks)):
        # the register loads on ckr falling at +4.3 ns and is read at +6 ns,
        # lock just before the next rising edge
        rise = REF_DELAY + k * REF_PERIOD
        index = np.searchsorted(time, rise + 6e-9)
        assert np.all((volts[index, :24] < 0.05) | (volts[index, :24] > 1.15)), (k, volts[index])
        got_coarse, got_fine = codes(levels[index, :24])
        got_lock = bool(volts[np.searchsorted(time, rise + 7.5e-9), 24] > 0.6)
        if (got_fine, got_coarse, got_lock) != (fine, coarse_preset, lock):
            mismatches.append((k, got_fine, fine, got_coarse, got_lock, lock))
    assert not mismatches, mismatches[:10]

    # the register holds its code between falling edges of ckr
    rise = REF_DELAY + 30 * REF_PERIOD
    before = levels[np.searchsorted(time, rise + 4.2e-9), :24]
    assert codes(before) == (coarse_preset, fines[29])

    # late DIV raises the code, early DIV lowers it, and lock is set and cleared
    assert fines[25] > fines[9] > fines[0]
    assert fines[45] < fines[27] < fines[25]
    assert any(locks) and not locks[-1]


def test_loop_cosim_with_kit_cells(tmp_path):
    """REF and ckr from kit inverters, bank lines from kit inverters, 5 ps maximum step."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), spiceinit
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    build_logic(tmp_path)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    ngspice("loop_cosim_kit.cir", tmp_path, env)

    end = 100e-9
    data = np.loadtxt(tmp_path / "loop_cosim_kit.txt")
    assert data[-1, 0] == pytest.approx(end, abs=1e-12)
    time = data[:, 0]
    fines, _, _ = reference(code_at=kit_tdc_code, end=end)
    got = []
    for k in range(len(fines)):
        row = data[np.searchsorted(time, REF_DELAY + k * REF_PERIOD + 6e-9), 2:]
        assert np.all((row < 0.05) | (row > 1.15)), (k, row)
        got.append(codes(row > 0.6)[1])
    assert got == fines
    assert max(fines) > 64 > fines[-1]
