import copy
import json

import pytest

from dacsizer import cli
from dacsizer.current_steering import extracted, netlist
from conftest import CASES

SIZING = json.loads((CASES / "sizing_dac10.json").read_text())
SIZING["array"] = {"rows": 2, "columns": 2, "dummy_rings": 1}


def test_one_device_per_unit_passes():
    faults, summary = extracted.check(CASES / "extracted_array_good.spice", SIZING)
    assert faults == []
    assert summary.startswith("4 unit sources and 12 dummies")


@pytest.mark.parametrize("case, fault", [
    ("extracted_array_merged.spice", "3 unit sources on VBIAS, where the array has 4"),
    ("extracted_array_multiplied.spice", "carries a multiplier"),
    ("extracted_array_missing_unit.spice", "3 unit sources on VBIAS"),
    ("extracted_array_extra_unit.spice", "5 unit sources on VBIAS"),
    ("extracted_array_short_length.spice", "is not one unit"),
])
def test_a_merged_or_miscounted_array_fails(case, fault):
    faults, _ = extracted.check(CASES / case, SIZING)
    assert any(fault in line for line in faults)


def test_length_just_inside_tolerance_passes(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text((CASES / "extracted_array_good.spice").read_text().replace("l=6\n", "l=5.95\n", 1))
    assert extracted.check(path, SIZING)[0] == []


def test_dummy_count_is_checked():
    sizing = copy.deepcopy(SIZING)
    sizing["array"]["dummy_rings"] = 2
    faults, _ = extracted.check(CASES / "extracted_array_good.spice", sizing)
    assert any("dummy units" in line for line in faults)


@pytest.mark.parametrize("case, reason", [
    ("extracted_array_garbled.spice", "can't read the device card"),
    ("extracted_array_absent.spice", "no such file"),
    ("sizing_dac10.json", "no subcircuit dac10_unit_array"),
])
def test_unreadable_netlist_fails(case, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        extracted.check(CASES / case, SIZING)


def test_command_line_fails_on_a_merge(tmp_path, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    assert cli.main(["count-units", str(CASES / "extracted_array_merged.spice"), str(sizing)]) == 1
    assert "3 unit sources" in capsys.readouterr().err
    assert cli.main(["count-units", str(CASES / "extracted_array_good.spice"), str(sizing)]) == 0


def test_a_dummy_of_another_size_fails():
    faults, _ = extracted.check(CASES / "extracted_array_wide_dummy.spice", SIZING)
    assert any("X4: w=50 l=0.5 is not one unit" in line for line in faults)


@pytest.mark.parametrize("case, reason", [
    ("extracted_array_bad_number.spice", "can't read ps=."),
    ("extracted_array_non_utf8.spice", "not UTF-8 text"),
])
def test_unreadable_card_or_text_fails_in_one_line(tmp_path, capsys, case, reason):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    assert cli.main(["count-units", str(CASES / case), str(sizing)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and reason in error


@pytest.mark.parametrize("case, reason", [
    ("sizing_unit_width_zero.json", "unit.w_um must be a positive number, got 0"),
    ("sizing_unit_width_text.json", "unit.w_um must be a positive number, got '0.84'"),
])
def test_count_units_refuses_a_bad_sizing_in_one_line(capsys, case, reason):
    assert cli.main(["count-units", str(CASES / "extracted_array_good.spice"), str(CASES / case)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and reason in error
