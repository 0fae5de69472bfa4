#!/usr/bin/env python3
"""Write and run one step of the loop bring-up: the lock deck with some blocks behavioural.

Steps swap one block group a step from behavioural models to transistors, in the
order bias, reference, tdc, dco, divider. The corner is typical. The deck is
benches/lock.sp with its block includes replaced.
"""

import os
import re
import subprocess
import sys
import time

root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
order = ["bias", "reference", "tdc", "dco", "divider"]
groups = {
    "bias": {"cells": ["bias_beta"], "files": []},
    "reference": {"cells": ["ref_buffer", "ref_retime"], "files": []},
    "tdc": {"cells": ["tdc_stage"], "files": ["spice/tdc.sp"]},
    "divider": {"cells": ["etspc_div2", "tspc_div2", "etspc_div23", "dco_retime", "out_buffer"],
                "files": ["spice/div32.sp", "spice/outdiv.sp"]},
    "dco": {"cells": ["dco_core", "dco_coarse_unit", "dco_fine_unit"], "files": ["spice/dco.sp", "spice/coil.sp"]},
}
behavioural = {
    "bias": ["bias_beta"], "reference": ["ref_buffer", "ref_retime"], "tdc": ["tdc"],
    "divider": ["div32", "outdiv", "out_buffer"], "dco": ["dco_tank"],
}
# boundary of tdc codes 5 and 6 (DIV after REF) of the behavioural tdc, and
# the error to start from; the transistor tdc's boundary is the lock deck's
behavioural_offset = 60e-12
initial_error = 50e-12
calibration_tref = 8.2e-9
header = f"""* bring-up at tt, 1.2 V, 27 C
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {kit}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def behavioural_subckts(names):
    text = ""
    for path in ["bringup/dco.sp", "bringup/div32.sp", "bringup/tdc.sp", "bringup/cells.sp"]:
        body = open(os.path.join(root, path)).read()
        for match in re.finditer(r"^\.subckt (\S+).*?^\.ends", body, re.S | re.M):
            if match.group(1) in names:
                text += match.group(0) + "\n"
    return text


def compose(step):
    transistor = order[:step]
    lines = open(os.path.join(root, "benches/lock.sp")).read().splitlines()
    deck = [lines[0], header]
    swapped = {f for group in transistor for f in groups[group]["files"]}
    for line in lines[1:]:
        # the start-up current is for the transistor tank
        if line.startswith("istart") and "dco" not in transistor:
            continue
        match = re.match(r"\.include \$ROOT/(spice/\S+)", line)
        if match and match.group(1) not in swapped and match.group(1) != "spice/rodclk.sp":
            continue
        if match or line.startswith(".include $ROOT/"):
            # inline as signoff does, so that $ROOT inside is replaced too
            deck.append(open(os.path.join(root, line.split("$ROOT/")[1])).read())
            continue
        deck.append(line)
    cells = [cell for group in transistor for cell in groups[group]["cells"]]
    for cell in cells:
        deck.insert(2, f".include {root}/build/xschem/{cell}.spice")
    names = [name for group in order if group not in transistor for name in behavioural[group]]
    deck.insert(2, behavioural_subckts(names))
    text = "\n".join(deck).replace("$ROOT", root).replace("$PDK_ROOT", os.path.dirname(kit))
    if "LOGIC_VVP" in os.environ:
        text = text.replace(f"{root}/build/rtl/loop_cosim.vvp", os.environ["LOGIC_VVP"])
    return text, transistor


def simulate(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    subprocess.run(["cp", f"{kit}/libs.tech/ngspice/.spiceinit", folder], check=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
    return result.returncode, open(os.path.join(folder, "run.log")).read()


def calibrate(folder, text, lock_offset):
    # The first reference edge loads no new code, so the divider's edges are
    # the same as in the full run. The conversion used first is the first
    # DIV edge from 8.3 ns on, so that a reference edge a period before it
    # can still clock the logic's reset synchroniser.
    text = re.sub(r"^\.param tref=.*$", f".param tref={calibration_tref:.6e}", text, flags=re.M)
    text = re.sub(r"\.tran 5p \S+ 0 5p", ".tran 5p 17.5n 0 5p", text)
    text = re.sub(r"^wrdata .*$", "meas tran first_div when v(div)=0.6 rise=1 td=8.3n\n"
                  "meas tran buffered_ref when v(ref)=0.6 rise=1", text, flags=re.M)
    code, log = simulate(os.path.join(folder, "calibrate"), text)
    values = dict(re.findall(r"^(first_div|buffered_ref)\s+=\s+(\S+)", log, re.M))
    if code or len(values) != 2:
        raise SystemExit(f"calibration run failed, see {folder}/calibrate/run.log")
    delay = float(values["buffered_ref"]) - (calibration_tref - 8e-9)
    return float(values["first_div"]) - lock_offset - initial_error - delay


def main(argv):
    step = int(argv[1])
    label = f"step{step}" + (f"_{argv[2]}" if len(argv) > 2 else "")
    folder = os.path.join(root, "build", "bringup", label)
    text, transistor = compose(step)
    boundary = re.search(r"^\.param boundary=(\S+)p$", text, re.M)
    if not boundary:
        raise SystemExit("the lock deck gives no .param boundary in ps")
    lock_offset = float(boundary[1]) * 1e-12 if "tdc" in transistor else behavioural_offset
    tref = calibrate(folder, text, lock_offset)
    print(f"step {step}: first reference edge at {tref * 1e9:.4f} ns")
    text = re.sub(r"^\.param tref=.*$", f".param tref={tref:.6e}", text, flags=re.M)
    began = time.time()
    code, log = simulate(folder, text)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    result = subprocess.CompletedProcess([], code)
    print(f"step {step}: transistors {', '.join(transistor) or 'none'}; ngspice exit {result.returncode}; "
          f"cpu {cpu:.0f} s; wall {time.time() - began:.0f} s")
    measured = subprocess.run([sys.executable, os.path.join(root, "measure", "lock.py"), folder],
                              capture_output=True, text=True)
    print(measured.stdout + measured.stderr, end="")
    return result.returncode or measured.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
