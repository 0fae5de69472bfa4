"""Device counts of the closed-loop deck against the budgets of runs/cpu.md."""

from functools import lru_cache
from pathlib import Path
import os

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/dco.sp", "spice/coil.sp", "spice/div32.sp", "spice/outdiv.sp", "spice/tdc.sp",
          "spice/rodclk.sp", "benches/supply.sp", "benches/loop_harness.sp"]
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "cap_cmim")
TOP = "harness"


def instances(path, top_name):
    """Subcircuit name to the list of instantiated subcircuits, lines outside any subcircuit under top_name."""
    found = {}
    current = top_name
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            current = top_name
        elif keyword.startswith("x"):
            found.setdefault(current, []).append([word for word in words if "=" not in word][-1])
    return found


@pytest.fixture(scope="module")
def count():
    netlists = sorted((ROOT / "build/xschem").glob("*.spice"))
    schematics = sorted((ROOT / "xschem").glob("*.sch"))
    assert [path.stem for path in netlists] == [path.stem for path in schematics], "leaf netlists missing: run make netlists"
    children = {}
    for path in [KIT_CELLS, *netlists, *(ROOT / level for level in LEVELS)]:
        assert path.is_file(), path
        for name, used in instances(path, TOP if path.name == "loop_harness.sp" else "").items():
            if name:
                children.setdefault(name, []).extend(used)

    @lru_cache(None)
    def devices(name):
        transistors, passives = 0, 0
        for child in children[name]:
            if child in TRANSISTORS:
                transistors += 1
            elif child in PASSIVES:
                passives += 1
            else:
                assert child in children, f"{name} uses unknown {child}"
                inner = devices(child)
                transistors += inner[0]
                passives += inner[1]
        return transistors, passives

    return devices


def test_dco_with_banks(count):
    assert sum(count("dco_tank")) <= 150


def test_tdc(count):
    assert sum(count("tdc")) <= 400


def test_closed_loop(count):
    transistors, _ = count(TOP)
    assert count("rodclk_analog")[0] + 24 * 2 == transistors
    assert transistors <= 700


def test_counter_sees_every_level(count):
    # the kit register alone would break the closed-loop budget
    assert count("dco")[0] - count("dco_tank")[0] == 536
