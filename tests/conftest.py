import json
import os
from pathlib import Path

import pytest

from dacsizer import spice
from dacsizer.current_steering import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


# 4-bit stand-in of the whole block for the benches

def four_bits():
    """The test sizing of dac10 cut to 2 unary and 2 binary bits and named dac4."""
    sizing = json.loads((CASES / "sizing_dac10.json").read_text())
    sizing["name"] = "dac4"
    sizing["spec"]["bits"] = 4
    sizing["segmentation"].update(unary_bits=2, binary_bits=2, units_per_segment=4)
    sizing["binary_cascodes"] = sizing["binary_cascodes"][2:]
    return sizing


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    sizing = four_bits()
    (folder / "sizing.json").write_text(json.dumps(sizing))
    (folder / "dac4.spice").write_text(netlist.block_text(sizing))
    return folder / "sizing.json", folder / "dac4.spice"


def corner_header(folder, name):
    corner = json.loads((ROOT / "process" / "sky130_g5v0d10v5.json").read_text())["corners"][name]
    path = folder / f"header_{name}.spice"
    path.write_text(spice.header(corner))
    return path, corner["vdd"]


# Sign-off's settings for a bench command on the stand-in at tt, without mismatch
@pytest.fixture
def signoff(monkeypatch, tmp_path, stand_in):
    header, vdd = corner_header(tmp_path, "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(stand_in[1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return tmp_path
