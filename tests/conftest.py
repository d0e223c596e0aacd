import json
import os
from pathlib import Path

import pytest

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
