import json
import os
from pathlib import Path

import pytest

from dacsizer import spec, spice
from dacsizer.current_steering import block, sizing
from dacsizer.process import Process

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


# one sizing of dac10 for the whole session; tests take copies of it

@pytest.fixture(scope="session")
def dac10_spec():
    return spec.load(ROOT / "specs" / "dac10.toml")


@pytest.fixture(scope="session")
def dac10_process(dac10_spec):
    return Process.load(ROOT / dac10_spec.process)


@pytest.fixture(scope="session")
def dac10_candidates(dac10_spec, dac10_process):
    return sizing.search(dac10_spec, dac10_process)


@pytest.fixture(scope="session")
def dac10_sizing(dac10_spec, dac10_process, dac10_candidates):
    return sizing.size(dac10_spec, dac10_process, dac10_candidates)


# inverter delays in ngspice

def inverter_delays(process, corner_name, fingers, fanout, folder):
    """50 % delays in ps of fingers reference inverters in parallel driving fanout more, from fingers more
    driven by 100 ps edges, with the output rising and falling."""
    sizes, corner = process.logic_inverter, process.corners[corner_name]
    models = {role: process.polarity(role).model for role in sizes}
    half = corner["vdd"] / 2
    lines = [f"* {fingers} inverters into {fanout} at {corner_name}", *spice.model_lines(corner),
             f".temp {corner['temp']}", ".subckt inverter a y vdd vss",
             f"xp y a vdd vdd {models['p']} w={sizes['p'][0]} l={sizes['p'][1]}",
             f"xn y a vss vss {models['n']} w={sizes['n'][0]} l={sizes['n'][1]}", ".ends",
             f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0", f"vin in 0 pulse(0 {corner['vdd']} 1n 100p 100p 5n 10n)",
             *(f"xdrive{index} in a vdd vss inverter" for index in range(fingers)),
             *(f"xtest{index} a y vdd vss inverter" for index in range(fingers)),
             *(f"xload{index} y z{index} vdd vss inverter" for index in range(fanout)),
             ".control", "tran 1p 11n 0 1p",
             f"meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
             f"meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1", ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", folder)
    return {edge: spice.values(output, edge)[0] * 1e12 for edge in ("rise", "fall")}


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
    (folder / "dac4.spice").write_text(block.text(sizing))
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
