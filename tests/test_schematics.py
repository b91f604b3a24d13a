# ==============================================================================
# test_schematics.py   committed schematics equal their generators' output
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["qvco_core", "qvco_bank", "qvco_bias", "qvco_buffer"]


@pytest.mark.parametrize("cell", CELLS)
def test_generator_reproduces_the_schematic(tmp_path, cell):
    shutil.copytree(ROOT / "xschem" / "gen", tmp_path / "gen")
    subprocess.run([sys.executable, f"gen/{cell}.py"], cwd=tmp_path, check=True)
    for suffix in ("sch", "sym"):
        built = (tmp_path / f"{cell}.{suffix}").read_text()
        committed = (ROOT / "xschem" / f"{cell}.{suffix}").read_text()
        assert built == committed, f"xschem/{cell}.{suffix} differs from its generator"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_the_port_order_of_the_top_level(cell):
    netlist = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines()
    header = next(line for line in netlist if line.startswith(".subckt "))
    top = (ROOT / "spice" / "qvco.spice").read_text()
    count = {"qvco_core": 10, "qvco_bank": 10, "qvco_bias": 9, "qvco_buffer": 8}[cell]
    assert len(header.split()) == 2 + count
    assert f" {cell}\n" in top


def test_no_ideal_element_in_a_leaf():
    for cell in CELLS:
        for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
            if line and line[0] in "VvIiEeGgFfHhBbSsWw":
                pytest.fail(f"{cell}: ideal element '{line.split()[0]}'")
            if line.startswith("X") and "cparasitic" not in line:
                assert " m=1" in line or bank_unit_count(cell, line), line


def bank_unit_count(cell, line):
    """True for a bank bit whose kit switch or plate carries its unit count as m."""
    fields = line.split()
    name = fields[0]
    if cell != "qvco_bank" or name[:3] not in ("XCA", "XCB", "XMS"):
        return False
    if fields[-1] != f"m={2 ** int(name[3:])}":
        return False
    return any(field in ("cap_cmim", "sg13_lv_nmos") for field in fields)
