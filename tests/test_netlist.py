import json
import re

import pytest

from dacsizer import cli
from dacsizer.current_steering import block, netlist
from conftest import CASES

SIZING = json.loads((CASES / "sizing_dac10.json").read_text())


def test_array_has_one_instance_per_unit_source():
    text = netlist.texts(SIZING)["dac10_unit_array"]
    units = [line for line in text.splitlines() if line.startswith("XU")]
    assert len(units) == SIZING["array"]["rows"] * SIZING["array"]["columns"]
    assert all("w=0.84 l=6" in line for line in units)
    assert not re.search(r"(?i)\bm(ult)?\s*=", text)


@pytest.mark.parametrize("card", ["m=16", "mult=16", "M = 2"])
def test_a_multiplied_unit_source_is_refused(card):
    text = netlist.texts(SIZING)["dac10_unit_array"].replace("l=6\n", f"l=6 {card}\n", 1)
    with pytest.raises(netlist.NetlistError, match="multiplies a device"):
        netlist.check_no_multiplier(text)


def test_ports_in_subcircuit_headers():
    for role, ports in netlist.PORTS.items():
        cell = netlist.cell(SIZING, role)
        assert f".subckt {cell} {ports}" in netlist.texts(SIZING)[cell]


def test_block_netlist_holds_every_cell():
    text = block.text(SIZING)
    roles = ("unit", "cascode_switch", "inverter", "nand2", "nor2", "aoi21", "latch", "driver", "decoder", "bias", "load")
    assert all(f".subckt dac10_{role} " in text for role in roles)
    assert ".subckt dac10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CLK IREF OUTP OUTN VLOAD VDD VSS" in text


def test_missing_sizing_is_refused(tmp_path, capsys):
    assert cli.main(["netlist", str(tmp_path / "sizing.json")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_sizing_is_refused(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"unit": {"w_um": 0.84,')
    assert cli.main(["netlist", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert sorted(tmp_path.iterdir()) == [path]


def test_sizing_without_a_part_is_refused(tmp_path, capsys):
    broken = {key: value for key, value in SIZING.items() if key != "switch"}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(broken))
    assert cli.main(["netlist", str(path)]) == 1
    assert "switch" in capsys.readouterr().err


BAD_SIZINGS = [
    ("sizing_unit_width_zero.json", "unit.w_um must be a positive number, got 0"),
    ("sizing_unit_width_negative.json", "unit.w_um must be a positive number, got -0.84"),
    ("sizing_unit_width_nan.json", "NaN is not a number that sizing.json may hold"),
    ("sizing_unit_width_text.json", "unit.w_um must be a positive number, got '0.84'"),
    ("sizing_rows_zero.json", "array.rows must be an integer of at least 1, got 0"),
    ("sizing_rows_negative.json", "array.rows must be an integer of at least 1, got -3"),
    ("sizing_name_escape.json", "name: '../../escape' is not a plain cell name"),
    ("sizing_name_absolute.json", "name: '/tmp/escape' is not a plain cell name"),
    ("sizing_non_utf8.json", "not UTF-8 text"),
]


def snapshot(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.mark.parametrize("case, reason", BAD_SIZINGS)
def test_bad_sizing_leaves_the_netlists_as_they_were(tmp_path, capsys, case, reason):
    good = tmp_path / "sizing.json"
    good.write_text((CASES / "sizing_dac10.json").read_text())
    assert cli.main(["netlist", str(good)]) == 0
    before = snapshot(tmp_path)
    good.write_bytes((CASES / case).read_bytes())
    before[good] = good.read_bytes()
    capsys.readouterr()

    assert cli.main(["netlist", str(good)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and reason in error
    assert snapshot(tmp_path) == before
    assert not (tmp_path.parent / "escape").exists()


def test_a_failed_write_leaves_the_whole_set_as_it_was(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text((CASES / "sizing_dac10.json").read_text())
    assert cli.main(["netlist", str(path)]) == 0
    blocked = tmp_path / "cells" / "dac10_unit_array.spice"
    blocked.unlink()
    blocked.mkdir()
    before = snapshot(tmp_path)
    path.write_text((CASES / "sizing_dac10.json").read_text().replace('"w_um": 0.84', '"w_um": 1.68'))
    before[path] = path.read_bytes()
    capsys.readouterr()

    assert cli.main(["netlist", str(path)]) == 1
    assert "is a folder" in capsys.readouterr().err
    assert snapshot(tmp_path) == before
