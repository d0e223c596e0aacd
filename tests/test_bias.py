import copy
import importlib.util
import json

import pytest

from dacsizer import spec
from dacsizer.current_steering import bias, sizing
from dacsizer.process import Process, ProcessError
from conftest import ROOT

TABLE = ROOT / "process" / "sky130_g5v0d10v5.json"
characterise_spec = importlib.util.spec_from_file_location("characterise", ROOT / "process" / "characterise.py")
characterise = importlib.util.module_from_spec(characterise_spec)
characterise_spec.loader.exec_module(characterise)


@pytest.fixture(scope="module")
def process(dac10_process):
    return dac10_process


@pytest.fixture(scope="module")
def block(dac10_spec):
    return dac10_spec


@pytest.fixture(scope="module")
def result(dac10_sizing):
    return copy.deepcopy(dac10_sizing)


# cascode bias

def test_bias_puts_the_unit_drain_where_the_tightest_corner_wants_it(result):
    found = result["cascode_bias"]
    tightest = found["fitted_at"]
    wanted = result["corners"][tightest]["headroom"]["unit_drain_v"]
    assert tightest == "ss_hot"

    # one step of the width grid moves the drain by under a millivolt at these widths
    assert found["corners"][tightest]["unit_drain_v"] == pytest.approx(wanted, abs=0.001)


def test_bias_keeps_every_margin(result):
    for corner in result["cascode_bias"]["corners"].values():
        assert corner["unit_margin_v"] >= 0 and corner["cascode_margin_v"] >= 0


def test_mirror_keeps_its_room_and_a_tighter_room_takes_another_mirror(block, process, result, monkeypatch):
    mirror = result["cascode_bias"]["mirror"]
    least = min(mirror["room_v"].values())
    assert least >= bias.MIRROR_ROOM_V
    source, switch_device = process.device(block.source_device), process.device(block.switch_device)
    split = sizing.size_split(block, process, result["segmentation"]["binary_bits"])
    arguments = (block, source, switch_device, process.polarity("p"), process.corners, split.unit, split.cascode,
                 split.switch, split.rooms, split.segments.largest_units)

    # just past the chosen mirror's least room
    monkeypatch.setattr(bias, "MIRROR_ROOM_V", least + 0.001)
    tighter = bias.size_cascode_bias(*arguments)["mirror"]
    assert (tighter["w_um"], tighter["l_um"], tighter["fingers"]) != (mirror["w_um"], mirror["l_um"], mirror["fingers"])
    assert min(tighter["room_v"].values()) >= least + 0.001


def test_no_mirror_at_all_is_refused_in_one_line(block, process, result, monkeypatch):
    source, switch_device = process.device(block.source_device), process.device(block.switch_device)
    split = sizing.size_split(block, process, result["segmentation"]["binary_bits"])
    monkeypatch.setattr(bias, "MIRROR_ROOM_V", 5.0)
    with pytest.raises(spec.SpecError, match="no PMOS of the cascode bias mirror") as error:
        bias.size_cascode_bias(block, source, switch_device, process.polarity("p"), process.corners, split.unit,
                               split.cascode, split.switch, split.rooms, split.segments.largest_units)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("drains, target, widths", [
    # a wider diode sits lower: 1 / w falls to 0.4975 V at w = 2.01005, between the grid's 2.01 and 2.02
    (lambda width: 1.0 / width, 0.4975, (2.01, 2.02)),
    (lambda width: 0.1, 0.5, (1.0,)),
    (lambda width: 9.0, 0.5, ()),
])
def test_fitted_widths_bracket_the_target(drains, target, widths):
    assert bias._fitted_widths(drains, target) == pytest.approx(widths)


# binary cascodes

def test_each_binary_cascode_beats_the_unary_one(block, process, result):
    """With the switch gates at VDD less the driver's drop, each binary segment's unit drain sits nearer the
    unary segments' under its own cascode than under a copy of the unary cascode."""
    from dacsizer.current_steering.devices import Part, common_source_voltage

    source = process.device(block.source_device)
    cascode = Part(result["cascode"]["w_um"], result["cascode"]["l_um"])
    switch = Part(result["switch"]["w_um"], result["switch"]["l_um"])
    for entry in result["binary_cascodes"]:
        current = entry["units"] * block.unit_current_a
        for name, corner in process.corners.items():
            found = result["cascode_bias"]["corners"][name]
            room = result["corners"][name]["headroom"]
            common = common_source_voltage(source, name, room["switch_gate_v"], switch, current, room["output_low_v"])
            shared = bias.unit_drain(source, name, cascode, current, found["cascode_gate_v"], common)
            assert abs(entry["drain_difference_mv"]["gate_at_drop"][name]) < 1e3 * abs(shared - found["unit_drain_v"])


def test_carry_estimate_sign_by_hand(block, process, result):
    """A binary segment whose unit drain sits above the unary segments' carries more current per unit, so its
    current error is positive: units x gds/ID x drain difference, with gds/ID of the unit at the unary drain."""
    source = process.device(block.source_device)
    unit = result["unit"]
    entry = result["binary_cascodes"][-1]
    for name in process.corners:
        drain = result["cascode_bias"]["corners"][name]["unit_drain_v"]
        slope = source.operating_point(name, unit["w_um"], unit["l_um"], block.unit_current_a, vds_v=drain).gds
        expected = entry["units"] * slope / block.unit_current_a * entry["drain_difference_mv"]["gate_at_drop"][name]
        assert entry["current_error_units"]["gate_at_drop"][name] == pytest.approx(expected / 1e3, abs=2e-5)


def test_binary_cascodes_follow_the_bits(result):
    assert [entry["units"] for entry in result["binary_cascodes"]] == [1, 2, 4, 8, 16]


# loads

def test_load_length_by_hand(result):
    # tt sheet 48.2 ohm and width offset -0.056 um: 50 x (10 - 0.056) / 48.2 = 10.315 um, 10.32 on the grid
    load = result["load"]
    assert (load["w_um"], load["l_um"]) == (10.0, 10.32)
    assert load["ohm"]["tt"] == pytest.approx(48.2 * 10.32 / 9.944, abs=0.001)
    assert load["ohm"]["ss_hot"] > load["ohm"]["tt"] > load["ohm"]["ff_cold"]


def test_resistor_fit_by_hand():
    # 1 V across l = 20 um at w = 5 and 20 um with sheet 50 ohm and offset -0.05 um: G = (w - 0.05) / 1000
    table = {"i(vr0)": [-(5 - 0.05) / 1000], "i(vr1)": [-(20 - 0.05) / 1000]}
    fit = characterise.resistor_fit("test", table)
    assert fit == {"sheet_ohm": pytest.approx(50.0), "width_offset_um": pytest.approx(-0.05)}


@pytest.mark.parametrize("table", [
    {"i(vr0)": [-0.002], "i(vr1)": [-0.001]},
    {"i(vr0)": [0.001], "i(vr1)": [-0.004]},
    {"i(vr0)": [-0.001]},
    {"i(vr0)": [-0.001, -0.002], "i(vr1)": [-0.004]},
])
def test_resistor_fit_refuses_what_it_can_not_read(table):
    with pytest.raises(characterise.CharacteriseError):
        characterise.resistor_fit("test", table)


def test_table_without_load_resistor_fails_only_when_asked(tmp_path):
    data = json.loads(TABLE.read_text())
    del data["load_resistor"]
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    process = Process.load(path)
    with pytest.raises(ProcessError, match="no load_resistor table"):
        process.load_resistor


@pytest.mark.parametrize("edit, reason", [
    (lambda data: data["load_resistor"]["corners"]["tt"].update(sheet_ohm=-48.2), "must be positive"),
    (lambda data: data["load_resistor"]["corners"]["tt"].update(sheet_ohm="48.2"), "sheet_ohm"),
    (lambda data: data["load_resistor"]["corners"].pop("ff_cold"), "differ from corners"),
])
def test_garbled_load_resistor_fails(tmp_path, edit, reason):
    data = json.loads(TABLE.read_text())
    edit(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ProcessError, match=reason):
        Process.load(path).load_resistor


def test_one_device_of_each_polarity(tmp_path, process):
    assert process.polarity("p").name == "pfet_g5v0d10v5"
    data = json.loads(TABLE.read_text())
    data["devices"]["pfet_copy"] = copy.deepcopy(data["devices"]["pfet_g5v0d10v5"])
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ProcessError, match="2 devices of polarity 'p'"):
        Process.load(path).polarity("p")
