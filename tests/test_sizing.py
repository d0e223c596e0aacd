import copy
import dataclasses
import json
import math

import pytest

from dacsizer import cli, spec
from dacsizer.current_steering import mismatch, segmentation, sizing, timing
from dacsizer.process import Process
from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def block(dac10_spec):
    return dac10_spec


@pytest.fixture(scope="module")
def process(dac10_process):
    return dac10_process


@pytest.fixture(scope="module")
def nfet(process):
    return process.device("nfet_g5v0d10v5")


@pytest.fixture(scope="module")
def candidates(dac10_candidates):
    return dac10_candidates


@pytest.fixture(scope="module")
def result(dac10_sizing):
    return copy.deepcopy(dac10_sizing)


@pytest.fixture(scope="module")
def four_binary(block, process, candidates):
    """dac10 pinned at 4 binary bits, where both kinds of reference bias at every corner."""
    return sizing.size(dataclasses.replace(block, binary_bits=4), process, candidates)


def at_its_split(block, process):
    """A spec at the split it pins, sized without the other splits of the segmentation table."""
    return sizing.size(block, process, [sizing.size_candidate(block, process, block.binary_bits)])


def sized(case, process):
    return at_its_split(spec.load(CASES / case), process)


def edited(tmp_path, *edits, binary_bits=None):
    text = (ROOT / "specs" / "dac10.toml").read_text()
    if binary_bits is not None:
        text = text.replace("[error]", f"[segmentation]\nbinary_bits = {binary_bits}\n\n[error]", 1)
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# unit

def test_unit_is_twice_the_kit_minimum_and_its_half_is_in_a_bin(result, nfet):
    unit = result["unit"]
    assert unit["w_um"] >= 2 * nfet.wmin_um
    assert unit["bin"] == nfet.bin(unit["w_um"], unit["l_um"]) is not None
    assert unit["half_width_bin"] == nfet.bin(unit["w_um"] / 2, unit["l_um"]) is not None


def test_a_unit_at_the_kit_minimum_is_refused_for_its_half_width(nfet):
    assert not sizing._in_bins(nfet, sizing.Part(nfet.wmin_um, 6.0))
    assert sizing._in_bins(nfet, sizing.Part(2 * nfet.wmin_um, 6.0))


def test_unit_meets_the_sigma_target_at_every_corner(result):
    target = result["yield"]["sigma_unit_target_pct"]
    assert all(corner["sigma_unit_pct"] <= target for corner in result["corners"].values())


def test_unit_one_grid_step_shorter_misses_the_target(result, block, process, nfet):
    # at each corner's unit drain, where the sizing judges the unit
    shorter = sizing.Part(result["unit"]["w_um"], result["unit"]["l_um"] - sizing.LENGTH_GRID_UM)
    worst = max(sizing.unit_sigma(nfet, corner, shorter, block.unit_current_a,
                                  result["corners"][corner]["headroom"]["unit_drain_v"]) for corner in process.corners)
    assert 100 * worst > result["yield"]["sigma_unit_target_pct"]


def test_governing_corner_has_the_highest_gm_over_id(result):
    corners = result["corners"]
    assert result["governing_corner"] == max(corners, key=lambda name: corners[name]["gm_over_id"])
    assert result["governing_corner"] == "ff_cold"


def test_a_unit_that_needs_between_18_7_and_20_um_is_found(process, nfet):
    found = sized("spec_long_unit.toml", process)
    assert found["unit"]["w_um"] == pytest.approx(0.84)
    assert 18.7 < found["unit"]["l_um"] <= nfet.table_lmax_um


def test_a_unit_out_of_reach_names_the_widths_and_lengths_tried(process):
    with pytest.raises(spec.SpecError, match="error.inl_lsb: .* out of reach at every width up to 3.36 um and "
                                             "length up to 20 um"):
        sized("spec_12bit.toml", process)


# stack

def test_stack_is_saturated_with_mismatch_at_every_corner(result):
    for corner in result["corners"].values():
        room = corner["headroom"]
        for device in ("unit", "cascode", "switch"):
            assert room[f"{device}_margin_v"] >= 0
            assert room[f"{device}_room_v"] >= sizing.SATURATION_MARGIN_V + room[f"{device}_shift_v"]
        assert corner["unit_impedance_ohm"] >= result["required_unit_impedance_ohm"]


def test_each_device_sits_at_its_own_drain_and_body_voltage(result, block, nfet):
    for name, corner in result["corners"].items():
        room = corner["headroom"]
        unit = sizing.Part(result["unit"]["w_um"], result["unit"]["l_um"])
        cascode = sizing.Part(result["cascode"]["w_um"], result["cascode"]["l_um"])
        segment = result["segmentation"]["units_per_segment"] * block.unit_current_a
        at_drain = nfet.operating_point(name, unit.w_um, unit.l_um, block.unit_current_a,
                                        vds_v=room["unit_drain_v"])
        lifted = nfet.operating_point(name, cascode.w_um, cascode.l_um, segment, vsb_v=room["unit_drain_v"],
                                      vds_v=room["common_source_v"] - room["unit_drain_v"])
        assert room["unit_vgs_v"] == pytest.approx(at_drain.vgs, abs=1e-4)
        assert room["cascode_vdsat_v"] == pytest.approx(lifted.vdsat, abs=1e-4)
        assert room["cascode_gate_v"] == pytest.approx(room["unit_drain_v"] + lifted.vgs, abs=1e-4)


def test_unit_and_cascode_get_equal_margins(result):
    for corner in result["corners"].values():
        room = corner["headroom"]
        assert room["unit_margin_v"] == pytest.approx(room["cascode_margin_v"], abs=1e-3)


def test_switch_gate_sits_at_the_drivers_lowest_high_level(result, block):
    for corner in result["corners"].values():
        room = corner["headroom"]
        assert room["switch_gate_v"] == pytest.approx(room["vdd_v"] - block.gate_drop_v)
        assert room["common_source_v"] == pytest.approx(room["switch_gate_v"] - room["switch_vgs_v"], abs=1e-4)


def test_the_first_stack_fails_with_mismatch_and_a_lower_switch_gate(block, process, nfet):
    # the first sizing's stack
    unit, small = sizing.Part(0.84, 5.95), sizing.Part(0.84, 0.5)
    room = sizing.stack(block, nfet, nfet, "ss_hot", 3.0, unit, small, small, 16)
    assert room["cascode_room_v"] > 0
    assert room["cascode_margin_v"] < 0
    assert not sizing.saturated(room)


def test_a_lower_switch_gate_eats_the_margin_one_for_one(block, process, nfet, result, tmp_path):
    unit = sizing.Part(result["unit"]["w_um"], result["unit"]["l_um"])
    cascode = sizing.Part(result["cascode"]["w_um"], result["cascode"]["l_um"])
    switch = sizing.Part(result["switch"]["w_um"], result["switch"]["l_um"])
    units = result["segmentation"]["units_per_segment"]
    lower = spec.load(edited(tmp_path, ("high_drop_v = 0.1", "high_drop_v = 0.2")))
    base = sizing.stack(block, nfet, nfet, "ss_hot", 3.0, unit, cascode, switch, units)
    dropped = sizing.stack(lower, nfet, nfet, "ss_hot", 3.0, unit, cascode, switch, units)
    moved = (base["unit_margin_v"] + base["cascode_margin_v"]) - (dropped["unit_margin_v"] + dropped["cascode_margin_v"])
    assert moved == pytest.approx(0.1, abs=0.02)
    assert not sizing.saturated(dropped)


def test_no_smaller_stack_holds(result, block, process, nfet):
    """Every cascode and switch pair of less area than the chosen one fails at some corner, solved in full."""
    unit = sizing.Part(result["unit"]["w_um"], result["unit"]["l_um"])
    chosen = result["cascode"]["w_um"] * result["cascode"]["l_um"] + 2 * result["switch"]["w_um"] * result["switch"]["l_um"]
    needed = result["required_unit_impedance_ohm"]
    units = result["segmentation"]["units_per_segment"]
    tried = 0
    for switch_width in sizing.SWITCH_WIDTHS_UM:
        for cascode_length in sizing.CASCODE_LENGTHS_UM:
            for cascode_width in sizing.CASCODE_WIDTHS_UM:
                cascode, switch = sizing.Part(cascode_width, cascode_length), sizing.Part(switch_width, 0.5)
                if cascode.area_um2 + 2 * switch.area_um2 >= chosen - 1e-9:
                    continue
                tried += 1
                holds = True
                for name, corner in process.corners.items():
                    try:
                        room = sizing.stack(block, nfet, nfet, name, corner["vdd"], unit, cascode, switch, units)
                    except sizing.ProcessError:
                        holds = False
                        break
                    holds &= sizing.saturated(room) and room["unit_impedance_ohm"] >= needed
                assert not holds, (cascode, switch)
    assert tried > 0


def test_a_wider_unit_is_tried_when_the_narrowest_leaves_no_stack(process, nfet):
    found = sized("spec_10ma.toml", process)
    block = spec.load(CASES / "spec_10ma.toml")
    narrowest = sizing.unit_candidates(block, nfet, process.corners, found["yield"]["sigma_unit_target_pct"] / 100)[0]
    assert found["unit"]["w_um"] > narrowest.w_um
    assert sizing.size_stack(block, nfet, nfet, process.corners, narrowest, 16,
                             found["required_unit_impedance_ohm"]) is None
    assert all(min(corner["headroom"][f"{device}_margin_v"] for device in ("unit", "cascode", "switch")) >= 0
               for corner in found["corners"].values())


# error budget

def test_predicted_worst_of_forty_by_hand(result):
    # The worst of 40 has the distribution K(x / (sigma sqrt(N)))^40, so its median solves
    # 1 - 2 exp(-2 y^2) = 0.5^(1/40), y = 1.5423, and x = 1.5423 x 0.013586 x sqrt(1023) = 0.6702 LSB.
    corner = result["corners"][result["governing_corner"]]
    assert corner["sigma_unit_pct"] == pytest.approx(1.3586, abs=0.001)
    assert corner["median_worst_inl_lsb"] == pytest.approx(0.6702, abs=0.002)
    assert result["yield"]["monte_carlo_median_worst_inl_lsb"] == pytest.approx(0.6702, abs=0.03)


def test_half_width_sigma_ratio_by_hand(result, nfet):
    # A half-width unit on the reference's gate runs at the unit's current density and half its current, so
    # its sigma is sqrt(2) times the unit's at the same gm/ID, which the narrow device lowers a little
    for name, corner in result["corners"].items():
        full = nfet.operating_point(name, 0.84, result["unit"]["l_um"], 1.955e-6).gm_over_id
        half = nfet.operating_point(name, 0.42, result["unit"]["l_um"], 0.9775e-6).gm_over_id
        assert corner["half_width_sigma_ratio"] == pytest.approx(math.sqrt(2) * half / full, rel=0.002)
        assert 1.25 < corner["half_width_sigma_ratio"] < 1.5


def test_monte_carlo_of_the_sizing_meets_its_laws(result):
    # 10^4 draws at p near 0.999 have a binomial sigma of about 0.0004, so 0.002 is five of them
    corner = result["corners"][result["governing_corner"]]
    assert result["yield"]["monte_carlo_inl_yield"] == pytest.approx(corner["inl_yield"], abs=0.002)
    assert result["yield"]["monte_carlo_dnl_yield"] == pytest.approx(corner["dnl_yield"], abs=0.002)
    assert result["yield"]["monte_carlo_dnl_yield"] == pytest.approx(mismatch.per_sample_yield(0.95, 40), abs=0.002)


def test_mismatch_gets_what_the_systematic_shares_leave(result):
    error = result["error"]
    assert error["mismatch_inl_lsb"] == pytest.approx(1.0 - 0.01 - 0.04)
    assert error["mismatch_dnl_lsb"] == pytest.approx(0.5 - 0.01 - 0.02 - 0.03)


def test_dnl_sets_the_unit_where_the_carries_are_wide(process):
    # At 4 + 4 bits the INL alone would allow 3.10 %, but the carries then pass with 0.958 a sample
    found = sized("spec_8bit_1ma.toml", process)
    yields = found["yield"]
    assert yields["sigma_dnl_target_pct"] < yields["sigma_inl_target_pct"]
    assert yields["sigma_unit_target_pct"] == yields["sigma_dnl_target_pct"]
    for corner in found["corners"].values():
        assert corner["dnl_yield"] >= yields["per_sample"] - 1e-6
    assert yields["monte_carlo_dnl_yield"] == pytest.approx(yields["per_sample"], abs=0.002)


def test_impedance_inl_by_hand():
    # With unequal loads the bow is dR N^2 / (8 Z): 1 ohm x 1023^2 / (8 x 1e8) = 0.001308 LSB.
    assert sizing.impedance_inl(1023, 50.0, 0.02, 1e8) == pytest.approx(0.001308, rel=0.01)
    # With equal loads only the second-order term is left, about 0.048 (R / Z)^2 N^3 = 0.00128 LSB at 10 Mohm.
    assert sizing.impedance_inl(1023, 50.0, 0.0, 1e7) == pytest.approx(0.00128, rel=0.02)


def test_required_impedance_sits_at_the_impedance_share(block):
    needed = sizing.required_impedance(block)
    share = block.impedance_lsb
    assert sizing.impedance_inl(block.units, block.load_ohm, block.load_mismatch_pct / 100, needed) <= share
    assert sizing.impedance_inl(block.units, block.load_ohm, block.load_mismatch_pct / 100, 0.99 * needed) > share


def test_impedance_inl_stays_in_its_share_at_every_corner(result):
    assert all(corner["impedance_inl_lsb"] <= result["error"]["impedance_lsb"]
               for corner in result["corners"].values())


# splits

def test_all_unary_draws_one_unit_a_segment(process):
    found = sized("spec_all_unary.toml", process)
    assert found["segmentation"]["units_per_segment"] == 1
    assert found["array"]["rows"] * found["array"]["columns"] == 1


def test_all_binary_sizes_for_the_msb_segment(process):
    found = sized("spec_all_binary_6bit.toml", process)
    assert found["segmentation"]["units_per_segment"] == 32
    assert found["segmentation"]["segments"] == 6
    assert found["array"]["rows"] * found["array"]["columns"] == 32


def test_all_binary_at_2_ma_is_refused_by_its_dnl_sigma(process):
    # With the carry share taken off the DNL, the MSB's carry needs a unit sigma that no unit reaches, before
    # the 512-unit segment's headroom is tried
    with pytest.raises(spec.SpecError, match="error.dnl_lsb: a unit sigma of 0.388 % is out of reach"):
        sized("spec_all_binary.toml", process)


@pytest.mark.parametrize("units, shape", [(1, (1, 1)), (2, (2, 1)), (8, (4, 2)), (16, (4, 4)), (32, (8, 4))])
def test_array_shape_holds_the_segment_exactly(units, shape):
    assert sizing.array_shape(units) == shape


# reference

def test_reference_shares_iref_among_fingers_widened_to_the_unit_current_density(result, nfet):
    # IREF over the unit current is 20 / 1.955 = 10.23, so 10 fingers of 0.84 x 10.23 / 10 = 0.859 um carry it
    # at the unit's density, and centring the corners moves them on the 5 nm grid. 10 whole units would set
    # the full scale 2.3 % high before any corner.
    reference, unit = result["reference"], result["unit"]
    assert reference["units"] == 10
    assert reference["unit_current_ua"] == pytest.approx(2.0)
    assert reference["whole_unit_ratio_pct"] == pytest.approx(2.3, abs=0.01)
    assert reference["w_um"] == pytest.approx(0.84 * 20 / (10 * 1.955), rel=0.01)
    assert reference["l_um"] == unit["l_um"]
    assert nfet.bin(reference["w_um"], reference["l_um"]) == unit["bin"] == reference["bin"]
    assert reference["worst_error_pct"] < reference["whole_unit_worst_error_pct"]


def test_reference_takes_the_kind_with_the_smaller_worst_error(four_binary):
    reference = four_binary["reference"]
    assert reference["worst_error_pct"] < reference["other_worst_error_pct"]
    errors = [abs(corner["full_scale_ma"] / 2.0 - 1) * 100 for corner in reference["corners"].values()]
    assert max(errors) == pytest.approx(reference["worst_error_pct"], abs=0.01)


def test_reference_takes_the_only_kind_that_biases(result):
    # At 32 units a segment, one copy of the segment's cascode can't carry IREF at every corner
    reference = result["reference"]
    assert reference["cascodes"] == 0
    assert reference["full_scale_ma_by_kind"]["cascoded"] is None
    assert reference["other_worst_error_pct"] is None


def test_reference_fits_its_shares_of_the_full_scale_tolerance(result, block):
    reference = result["reference"]
    assert reference["worst_error_pct"] <= block.corner_share_pct
    assert all(corner["mismatch_3sigma_pct"] <= block.reference_mismatch_share_pct
               for corner in reference["corners"].values())


def test_reference_mismatch_by_hand(result):
    # Fingers of 0.855 um have 0.84 / 0.855 of a unit's area, so 3 x 1.3586 % x sqrt(0.9825 / 10 + 1/1023)
    # = 1.284 % at ff_cold
    assert result["reference"]["corners"]["ff_cold"]["mismatch_3sigma_pct"] == pytest.approx(1.284, abs=0.002)


# At its chosen 5 + 5 split dac10's reference is 0.766 % off at its worst corner and has 1.284 % of mismatch at
# 3 sigma. The split is pinned, so that the search can't move away from a refused reference.
@pytest.mark.parametrize("edit, reason", [
    (("mismatch_share_pct = 2.0", "mismatch_share_pct = 1.28"),
     "bias.mismatch_share_pct: a reference of 10 units gives 1.28 %"),
    (("iref_share_pct = 5.0", "iref_share_pct = 7.24"),
     r"bias.iref_ua: a reference of 10 fingers sets the full scale 0.77 % away from 2 mA at its worst corner, past "
     r"the 0.76 % left for the ratio and the corners by 0.006 %; 10 whole units alone set it 2.30 % high"),
    (("iref_ua = 20.0", "iref_ua = 0.9"), "bias.iref_ua: 0.9 uA is less than half a unit current"),
])
def test_a_reference_past_its_share_is_refused(tmp_path, process, edit, reason):
    with pytest.raises(spec.SpecError, match=reason):
        at_its_split(spec.load(edited(tmp_path, edit, binary_bits=5)), process)


@pytest.mark.parametrize("edit", [("mismatch_share_pct = 2.0", "mismatch_share_pct = 1.29"),
                                  ("iref_share_pct = 5.0", "iref_share_pct = 7.23")])
def test_a_reference_just_inside_its_share_is_taken(tmp_path, process, edit):
    assert at_its_split(spec.load(edited(tmp_path, edit, binary_bits=5)), process)["reference"]["units"] == 10


def test_a_reference_of_widened_fingers_sizes_where_whole_units_miss_their_share(process):
    # IREF over the unit current is 20 / 1.4656 = 13.65, so 14 whole units set the full scale 2.5 % low before
    # any corner, and 13 fingers 1.05 times as wide set it right
    block = dataclasses.replace(spec.load(CASES / "spec_11bit_3ma.toml"), binary_bits=5)
    reference = at_its_split(block, process)["reference"]
    assert reference["whole_unit_ratio_pct"] == pytest.approx(-2.52, abs=0.01)
    assert reference["whole_unit_worst_error_pct"] > block.corner_share_pct >= reference["worst_error_pct"]
    assert reference["units"] == 13
    assert reference["w_um"] == pytest.approx(0.84 * 13.65 / 13, rel=0.02)


# output

def test_layout_keys_are_written(tmp_path):
    assert cli.main(["size", str(ROOT / "specs" / "dac10.toml"), "--build", str(tmp_path)]) == 0
    written = json.loads((tmp_path / "dac10" / "sizing.json").read_text())
    for part in ("unit", "cascode", "switch"):
        assert {"w_um", "l_um", "fingers", "device"} <= set(written[part])
    assert written["array"] == {"rows": 8, "columns": 4, "dummy_rings": 1}
    text = (tmp_path / "dac10" / "sizing.md").read_text()
    assert text.startswith("# dac10 sizing")
    assert "## Reference" in text and "## Error budget" in text and "## Segmentation" in text
    assert ("IREF is shared by 10 fingers of 0.855/6.75 um" in text
            and "whole units would set the full scale 2.30 % high before any corner, and 1.964 % off" in text)
    assert "would take at least 23356 um2, against 20771 um2 here, so no cascode per unit can win" in text
    assert math.isfinite(written["corners"]["ss_hot"]["headroom"]["cascode_margin_v"])


@pytest.mark.parametrize("case", ["spec_8bit_1ma.toml", "spec_all_binary_6bit.toml"])
def test_quick_bounds_drop_no_stack_that_holds(case, process, nfet, monkeypatch):
    """The same stack with the quick bound and the early end of the drain solve switched off."""
    block = spec.load(CASES / case)
    split = sizing.size_split(block, process, block.binary_bits)
    monkeypatch.setattr(sizing, "BOUND_SLACK_V", 10.0)
    slow = sizing.size_stack(block, nfet, nfet, process.corners, split.unit, split.segments.largest_units,
                             split.needed_ohm)
    assert slow is not None
    assert (slow[0], slow[1]) == (split.cascode, split.switch)


def test_a_pinned_split_is_reported_as_itself(four_binary, candidates):
    split = candidates[4].split
    assert four_binary["segmentation"]["binary_bits"] == 4
    assert four_binary["segmentation"]["units_per_segment"] == 16
    assert four_binary["segmentation"]["chosen_by"] == "segmentation.binary_bits"
    assert four_binary["yield"]["sigma_dnl_target_pct"] == pytest.approx(100 * split.dnl_target, abs=1e-4)
    assert (four_binary["cascode"]["w_um"], four_binary["cascode"]["l_um"]) == (split.cascode.w_um, split.cascode.l_um)


# periphery of every split

def test_every_split_that_sizes_has_its_periphery(candidates):
    sized = [candidate for candidate in candidates if candidate.sized]
    assert len(sized) == 7
    for candidate in sized:
        assert len(candidate.periphery["binary_cascodes"]) == candidate.binary_bits
        assert candidate.periphery["cascode_bias"]["mirror"]["room_v"]


def test_dac10_pinned_at_six_binary_bits_builds(block, process, candidates):
    found = sizing.size(dataclasses.replace(block, binary_bits=6), process, candidates)
    assert found["segmentation"]["binary_bits"] == 6
    assert min(found["cascode_bias"]["mirror"]["room_v"].values()) >= 0.2


# settling refusals

def test_the_settling_limit_is_named_by_the_key_that_sets_it(block):
    assert sizing.settling_key(block) == "dac.update_rate_msps"
    assert sizing.settling_key(spec.load(CASES / "spec_settling_window.toml")) == "dac.update_rate_msps"
    assert sizing.settling_key(spec.load(CASES / "spec_settling_tight.toml")) == "dac.settling_ns"


def test_a_window_that_no_stack_settles_in_names_the_update_rate(block, process, nfet):
    def slow(unit, cascode, switch, corner, room):
        return {**{f"{part}_ns": 1.0 for part in timing.PARTS}, "output_ns": 90.0, "total_ns": 95.0}

    segments = sizing.Segments(10, 5)
    with pytest.raises(sizing.LateSettling) as refused:
        sizing.size_unit_and_stack(block, nfet, nfet, process.corners, 0.0125, segments,
                                   sizing.required_impedance(block), settles=slow)
    assert str(refused.value).startswith(
        f"{block.path}: dac.update_rate_msps: no stack that stays saturated settles within the 19.5 ns window of the "
        f"update period at every corner; the closest takes at least 95.000 ns at ")
    assert str(refused.value).endswith("where the largest part is the output pole, 90.000 ns")
    assert sizing.late_settling(block, process, segments) is None


@pytest.mark.parametrize("slowest", ["tt", "ff_cold"])
def test_a_settling_refusal_gives_the_slowest_corner_of_the_closest_pair(block, process, nfet, slowest):
    """Every pair misses the limit, and the least settling at one corner is well past the others'. The refusal
    gives that corner, whichever comes first."""
    def slow(unit, cascode, switch, corner, room):
        total = 50.0 if corner == slowest else 30.0
        return {**{f"{part}_ns": 1.0 for part in timing.PARTS}, "output_ns": total - 5.0, "total_ns": total}

    with pytest.raises(sizing.LateSettling, match=rf"the closest takes at least 50.000 ns at {slowest}, "):
        sizing.size_unit_and_stack(block, nfet, nfet, process.corners, 0.0125, sizing.Segments(10, 5),
                                   sizing.required_impedance(block), settles=slow)


# carry share

def test_a_carry_estimate_past_its_share_is_refused(process):
    with pytest.raises(spec.SpecError, match="error.carry_dnl_lsb: the binary cascodes leave an estimated carry "
                                             "error of -0.0309 LSB at ff_cold with the switch gates at VDD, past "
                                             "the share of 0.0135 LSB"):
        at_its_split(spec.load(CASES / "spec_carry_share_past.toml"), process)


def test_a_carry_estimate_inside_its_share_sizes(process):
    found = at_its_split(spec.load(CASES / "spec_carry_share_inside.toml"), process)
    carries = [value for values in found["carry_error_lsb"].values() for value in values.values()]
    assert max(map(abs, carries)) == pytest.approx(0.0125, abs=1e-4)
    assert found["error"]["carry_dnl_lsb"] == 0.014


@pytest.mark.parametrize("step, refused", [(-2e-4, True), (2e-4, False)])
def test_the_carry_check_at_its_edge(dac10_spec, process, dac10_candidates, step, refused):
    """dac10's periphery again, with the carry share just under and just over the largest estimate, whatever its
    sign, corner and gate level."""
    chosen = segmentation.choose(dac10_spec, dac10_candidates)
    carries = chosen.periphery["carry_error_lsb"]
    worst = max(abs(value) for values in carries.values() for value in values.values() if value is not None)
    edited = dataclasses.replace(dac10_spec, carry_dnl_lsb=worst + step)
    if refused:
        with pytest.raises(spec.SpecError, match="error.carry_dnl_lsb: the binary cascodes leave an estimated carry"):
            sizing.periphery(edited, process, chosen.split)
    else:
        assert sizing.periphery(edited, process, chosen.split)["carry_error_lsb"] == carries


@pytest.mark.xfail(reason="the stack search does not see the carry, so a split whose least stack leaves its carry past "
                          "the share is refused without another stack being tried", strict=True)
def test_a_split_refused_by_its_carry_tries_another_stack(process):
    assert at_its_split(spec.load(CASES / "spec_carry_share_past.toml"), process)["binary_cascodes"]


def test_the_search_leaves_a_split_whose_carry_is_past_its_share(process):
    found = sizing.size(dataclasses.replace(spec.load(CASES / "spec_carry_share_past.toml"), binary_bits=None),
                        process)
    splits = {entry["binary_bits"]: entry for entry in found["segmentation"]["splits"]}
    assert splits[5]["refused"].startswith("error.carry_dnl_lsb: the binary cascodes leave an estimated carry")
    assert found["segmentation"]["binary_bits"] != 5
    assert not splits[found["segmentation"]["binary_bits"]].get("refused")


# a cascode in every unit

def test_unit_cascode_bound_by_hand(result):
    # 1023 x ((0.84 + 1.529) x (6.35 + 1.48) + (0.42 + 1.529) x (0.5 + 1.48)) = 1023 x (18.5493 + 3.8590)
    # = 22923.7 um2, and 36 segments keep two 1.5/0.5 switches, 72 x 3.029 x 1.98 = 431.8 um2
    bound = result["unit_cascodes"]
    assert (bound["unit_w_um"], bound["unit_l_um"]) == (0.84, 6.35)
    assert bound["units_and_stacks_bound_um2"] == pytest.approx(23355.5, abs=0.1)
    assert bound["units_and_stacks_um2"] == pytest.approx(19945.3 + 825.9, abs=0.2)
    assert not bound["could_win"]


@pytest.mark.parametrize("order", [1, -1])
def test_unit_cascode_bound_takes_the_least_unit(dac10_spec, process, dac10_candidates, monkeypatch, order):
    small, large = sizing.Part(0.84, 1.0), sizing.Part(3.36, 20.0)
    monkeypatch.setattr(sizing, "unit_candidates", lambda *args, **kwargs: [small, large][::order])
    bound = sizing.unit_cascode_bound(dac10_spec, process, segmentation.choose(dac10_spec, dac10_candidates))
    assert (bound["unit_w_um"], bound["unit_l_um"]) == (0.84, 1.0)
    assert bound["could_win"]


# cost

# About 10 % above the 7,423 solves and 16,093 crossings that the search and the finishing took
def test_dac10_sizes_within_its_count_of_solves(block):
    process = Process.load(ROOT / block.process)
    assert process.counts() == {"solves": 0, "crossings": 0}
    sizing.size(block, process, sizing.search(block, process))
    counts = process.counts()
    assert counts["solves"] < 8200
    assert counts["crossings"] < 17700
