import copy
import dataclasses
import json
import math
import re
import tomllib

import pytest

from dacsizer import cli, spec
from dacsizer.current_steering import mismatch, report, segmentation, sizing
from dacsizer.process import Process, ProcessError
from conftest import CASES, ROOT

# CELL.area_um2 of the drawn cells in the report of `signoff run signoff/dac10.toml`
DRAWN_UNIT_UM2 = 17.6013
DRAWN_CASCODE_SWITCH_UM2 = 15.37725


@pytest.fixture(scope="module")
def block(dac10_spec):
    return dac10_spec


@pytest.fixture(scope="module")
def process(dac10_process):
    return dac10_process


@pytest.fixture(scope="module")
def candidates(dac10_candidates):
    return dac10_candidates


@pytest.fixture(scope="module")
def result(dac10_sizing):
    return copy.deepcopy(dac10_sizing)


@pytest.fixture(scope="module")
def four_binary(block, process, candidates):
    return sizing.size(dataclasses.replace(block, binary_bits=4), process, candidates)


def fake(binary_bits, total=None, reason=None, also=None):
    """A candidate of 10 bits with the given total area, or refused with the reason."""
    area = segmentation.Area(total, 0.0, 0.0, 0.0, 0) if total is not None else None
    return segmentation.Candidate(sizing.Segments(10, binary_bits), 0.015, 0.02, area=area, reason=reason, also=also)


def refused_in_one_line(path, tmp_path, capsys):
    """The refusal of `dacsizer size` after the specification's path, with nothing written."""
    build = tmp_path / "build"
    assert cli.main(["size", str(path), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert not build.exists() or not any(build.rglob("*.*"))
    return error.split(f"{path}: ", 1)[1].strip()


def held_keys(path):
    tables = tomllib.loads(path.read_text())
    return {f"{table}.{name}" for table, entries in tables.items() if isinstance(entries, dict) for name in entries}


def named_keys(message):
    return set(re.findall(r"\b[a-z]+\.[a-z_]+\b", message))


# area

def test_footprint_gives_both_drawn_cells_within_ten_percent():
    unit = segmentation.footprint_um2(sizing.Part(0.84, 5.95))
    stack = (segmentation.footprint_um2(sizing.Part(1.5, 0.5))
             + 2 * segmentation.footprint_um2(sizing.Part(0.84, 0.5)))
    assert unit == pytest.approx(DRAWN_UNIT_UM2, rel=0.1)
    assert stack == pytest.approx(DRAWN_CASCODE_SWITCH_UM2, rel=0.1)
    # (0.84 + 1.529)(5.95 + 1.48) = 17.6017 and (1.5 + 1.529 + 2 (0.84 + 1.529))(0.5 + 1.48) = 15.3787
    assert unit == pytest.approx(17.6017, abs=1e-3)
    assert stack == pytest.approx(15.3787, abs=1e-3)


def test_area_of_the_chosen_split_by_hand(result):
    # 5 + 5: a unit of 0.84/6.75 is 2.369 x 8.23 = 19.4969 um2, and 1023 of them 19945.3 um2. 36 segments of a
    # 4/0.5 cascode and two 1.5/0.5 switches are 36 x (5.529 + 2 x 3.029) x 1.98 = 825.9 um2, and 10 diode fingers
    # of 0.855/6.75 are 10 x 2.384 x 8.23 = 196.2 um2. The periphery has 48 + 12 row and column decoder devices, 31 x 6 in the local decode,
    # 5 x (2 x 2 x 2 + 6) on the binary path, 36 x 14 in the latches and drivers, and 2 x (1 + 4) + 2 x (13 + 2)
    # in the clock buffer, whose two last stages open with 13 fingers and close with 2, 860 devices or 6880 um2.
    area = result["segmentation"]["area_um2"]
    assert area["units"] == pytest.approx(19945.3, abs=0.1)
    assert area["stacks"] == pytest.approx(825.9, abs=0.1)
    assert area["reference"] == pytest.approx(196.2, abs=0.1)
    assert area["digital"] == pytest.approx(6880.0)
    assert area["total"] == pytest.approx(27847.4, abs=0.2)


# choice

def test_search_takes_the_least_total_of_the_splits_that_size(candidates, result):
    sized = [candidate for candidate in candidates if candidate.sized]
    assert 2 <= len(sized) < len(candidates)
    least = min(sized, key=lambda candidate: candidate.area.total)
    assert result["segmentation"]["binary_bits"] == least.binary_bits == 5
    assert result["segmentation"]["chosen_by"] == "least total area"
    assert all(candidate.area.total > least.area.total for candidate in sized if candidate is not least)


def test_every_split_that_sizes_meets_both_targets_at_the_governing_corner(result):
    per_sample = result["yield"]["per_sample"]
    for entry in result["segmentation"]["splits"]:
        if "refused" not in entry:
            assert entry["inl_yield"] >= per_sample - 1e-6 and entry["dnl_yield"] >= per_sample - 1e-6, entry


def test_unequal_totals_choose_the_smaller_in_either_order(block):
    refused = fake(3, reason="error.dnl_lsb: out of reach")
    assert segmentation.choose(block, [refused, fake(4, 100.0), fake(5, 200.0)]).binary_bits == 4
    assert segmentation.choose(block, [refused, fake(4, 200.0), fake(5, 100.0)]).binary_bits == 5


def test_equal_totals_take_the_fewer_binary_bits(block):
    assert segmentation.choose(block, [fake(5, 100.0), fake(4, 100.0)]).binary_bits == 4


@pytest.mark.parametrize("device_um2, winner", [(0.5, 4), (segmentation.LOGIC_DEVICE_UM2, 5), (30.0, 6)])
def test_the_winner_follows_the_digital_area(block, candidates, monkeypatch, device_um2, winner):
    # 5 beats 4 while a logic device costs more than about 4.9 um2, and 6 beats 5 from about 24 um2
    monkeypatch.setattr(segmentation, "LOGIC_DEVICE_UM2", device_um2)
    costed = [dataclasses.replace(candidate, area=segmentation.area(
        block.units, candidate.segments, candidate.split.unit, candidate.split.cascode, candidate.split.switch,
        candidate.reference, candidate.split.clock)) if candidate.sized else candidate
        for candidate in candidates]
    assert segmentation.choose(block, costed).binary_bits == winner


def test_a_pinned_split_is_taken_over_a_smaller_one(four_binary):
    splits = {entry["binary_bits"]: entry for entry in four_binary["segmentation"]["splits"]}
    assert four_binary["segmentation"]["binary_bits"] == 4
    assert four_binary["segmentation"]["chosen_by"] == "segmentation.binary_bits"
    assert splits[4]["pinned"] and splits[4]["chosen"]
    assert not splits[5]["pinned"] and not splits[5]["chosen"]
    assert splits[5]["area_um2"]["total"] < splits[4]["area_um2"]["total"]
    text = report.markdown(four_binary)
    assert "| 4 | 6 | 67 | 16 |" in text and "| pinned, chosen |" in text
    assert "segmentation.binary_bits pins the split at 4 binary bits" in text


def test_a_pinned_spec_is_searched_from_its_own_split(process, monkeypatch):
    block = spec.load(CASES / "spec_all_binary_6bit.toml")
    order, size_candidate = [], sizing.size_candidate

    def recorded(spec_, process_, binary_bits, known=None):
        order.append(binary_bits)
        return size_candidate(spec_, process_, binary_bits, known)

    monkeypatch.setattr(sizing, "size_candidate", recorded)
    found = sizing.size(block, process)
    assert order == [6, 0, 1, 2, 3, 4, 5]
    splits = found["segmentation"]["splits"]
    assert [entry["binary_bits"] for entry in splits] == list(range(7))
    assert [entry["binary_bits"] for entry in splits if entry["pinned"] and entry["chosen"]] == [6]
    assert found["segmentation"]["chosen_by"] == "segmentation.binary_bits"
    # 1 + 5 and 0 + 6 bits have the same segments and the same DNL law, so the same area, and the search alone
    # would take the first
    assert splits[5]["area_um2"]["total"] == splits[6]["area_um2"]["total"]
    assert segmentation.choose(dataclasses.replace(block, binary_bits=None),
                               [sizing.size_candidate(block, process, bits) for bits in (5, 6)]).binary_bits == 5


def test_a_pinned_split_that_is_refused_stops_with_its_reason():
    pinned = dataclasses.replace(spec.load(ROOT / "specs" / "dac10.toml"), binary_bits=8)
    with pytest.raises(spec.SpecError, match=r"dac10.toml: dac.full_scale_ma and segmentation.binary_bits: the "
                                             r"largest segment of 256 units$"):
        segmentation.choose(pinned, [fake(5, 100.0), fake(8, reason="dac.full_scale_ma and "
                                                               "segmentation.binary_bits: the largest segment of "
                                                               "256 units")])


def test_every_split_refused_gives_one_line_naming_the_key(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["size", str(CASES / "spec_12bit_searched.toml"), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert ("error.inl_lsb: every split of the 12 bits is refused, 7 of 13 by this key and the rest by "
            "error.dnl_lsb; at 0 binary bits, a unit sigma of 0.774 % is out of reach") in error
    assert not build.exists() or not any(build.rglob("*.*"))


def test_every_split_refused_by_one_key_says_so(block):
    refused = [fake(bits, reason=f"bias.iref_ua: {bits} is too many") for bits in range(11)]
    with pytest.raises(spec.SpecError) as raised:
        segmentation.choose(block, refused)
    assert str(raised.value) == (f"{block.path}: bias.iref_ua: every split of the 10 bits is refused; at 0 binary "
                                 f"bits, 0 is too many")


def test_the_key_that_refuses_most_splits_is_named_in_either_order(block):
    few, many = "error.inl_lsb: short", "error.dnl_lsb: long"
    first = [fake(0, reason=few), *(fake(bits, reason=many) for bits in range(1, 11))]
    second = [fake(0, reason=many), *(fake(bits, reason=few) for bits in range(1, 11))]
    assert "error.dnl_lsb: every split of the 10 bits is refused, 10 of 11 by this key and the rest by " \
           "error.inl_lsb; at 1 binary bits, long" in str(pytest.raises(spec.SpecError, segmentation.choose,
                                                                       block, first).value)
    assert "error.inl_lsb: every split of the 10 bits is refused, 10 of 11 by this key and the rest by " \
           "error.dnl_lsb; at 1 binary bits, short" in str(pytest.raises(spec.SpecError, segmentation.choose,
                                                                        block, second).value)


def test_a_split_that_a_later_check_refuses_as_well_counts_for_both_keys(block):
    late, slow, full = ("dac.update_rate_msps: closes late", "dac.settling_ns: settles late",
                        "dac.full_scale_ma: no room")
    hidden = [fake(bits, reason=late) for bits in range(3)]
    found = [fake(bits, reason=late, also=slow) for bits in range(3)]
    rest = [*(fake(bits, reason=slow) for bits in range(3, 6)), *(fake(bits, reason=full) for bits in range(6, 11))]
    assert "dac.full_scale_ma: every split of the 10 bits is refused, 5 of 11" in str(
        pytest.raises(spec.SpecError, segmentation.choose, block, hidden + rest).value)
    assert str(pytest.raises(spec.SpecError, segmentation.choose, block, found + rest).value) == (
        f"{block.path}: dac.settling_ns: every split of the 10 bits is refused, 6 of 11 by this key, 3 of them also "
        f"by dac.update_rate_msps, and the rest by dac.full_scale_ma; at 3 binary bits, settles late")
    assert str(pytest.raises(spec.SpecError, segmentation.choose, block, found).value) == (
        f"{block.path}: dac.update_rate_msps: every split of the 10 bits is refused; at 0 binary bits, closes late")


def test_a_search_that_no_split_survives_names_no_split(tmp_path, capsys):
    # 20 mA leaves no stack of 4 or more units saturated, and the reference of 1 and 2 units past its mismatch
    # share. The search chose the splits, so segmentation.binary_bits is no key to change.
    path = CASES / "spec_10bit_20ma.toml"
    message = refused_in_one_line(path, tmp_path, capsys)
    assert message.startswith("dac.full_scale_ma: every split of the 10 bits is refused, 9 of 11 by this key and the "
                              "rest by bias.mismatch_share_pct; at 2 binary bits, the largest segment of 4 units "
                              "carries 0.0782 mA, and no unit, cascode and switch stay saturated")
    assert "segmentation" not in message
    assert named_keys(message) <= held_keys(path)


def test_a_pinned_split_that_no_stack_holds_names_the_pin(process):
    pinned = spec.load(CASES / "spec_full_scale_headroom.toml")
    searched = dataclasses.replace(pinned, binary_bits=None)
    assert sizing.size_candidate(pinned, process, 4).reason.startswith(
        "dac.full_scale_ma and segmentation.binary_bits: the largest segment of 16 units carries 0.626 mA")
    assert sizing.size_candidate(searched, process, 4).reason.startswith(
        "dac.full_scale_ma: the largest segment of 16 units carries 0.626 mA")


def test_a_settling_limit_that_no_split_meets_leads_the_refusal(tmp_path, capsys):
    # The clock buffers of 127, 64 and 33 latches can't close them within an eighth of the 5 ns period, and
    # behind the quickest buffer to open they miss 1.5 ns as well, like 3 to 5 binary bits. The 64-unit
    # segments of 6 and 7 binary bits have no room at 1 mA.
    path = CASES / "spec_7bit_200msps_settling.toml"
    message = refused_in_one_line(path, tmp_path, capsys)
    assert message.startswith("dac.settling_ns: every split of the 7 bits is refused, 6 of 8 by this key, 3 of them "
                              "also by dac.update_rate_msps, and the rest by dac.full_scale_ma; at 3 binary bits, no "
                              "stack that stays saturated settles within 1.5 ns at every corner; the closest takes at "
                              "least 1.8")
    assert re.search(r"where the largest part is the [a-z ]+, \d\.\d{3} ns$", message)
    assert named_keys(message) <= held_keys(path)
    clock = sizing.size_candidate(spec.load(path), Process.load(spec.load(path).process), 0)
    assert clock.reason.startswith("dac.update_rate_msps: the clock buffer of 127 latches closes them")
    assert clock.also.startswith("dac.settling_ns: no stack that stays saturated settles within 1.5 ns")


def test_the_window_of_the_update_period_sizes_the_spec_that_1_5_ns_refuses(tmp_path):
    text = (CASES / "spec_7bit_200msps_settling.toml").read_text().replace('"../../process/', f'"{ROOT}/process/')
    assert "settling_ns = 1.5\n" in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("settling_ns = 1.5\n", ""))
    assert cli.main(["size", str(path), "--build", str(tmp_path / "build")]) == 0
    found = json.loads((tmp_path / "build" / "dac7" / "sizing.json").read_text())
    assert max(corner["total_ns"] for corner in found["settling"]["corners"].values()) > 1.5


@pytest.mark.parametrize("error, reason", [
    (ProcessError("nfet_g5v0d10v5 at ff_cold: the switch source voltage did not settle"),
     "process: nfet_g5v0d10v5 at ff_cold: the switch source voltage did not settle"),
    (spec.SpecError("PATH: error.dnl_lsb: out of reach"), "error.dnl_lsb: out of reach"),
])
def test_a_split_that_fails_is_refused_with_one_line(block, process, monkeypatch, error, reason):
    def refuse(*arguments, **keywords):
        raise type(error)(str(error).replace("PATH", str(block.path)))

    monkeypatch.setattr(sizing, "size_split", refuse)
    candidate = sizing.size_candidate(block, process, 3)
    assert not candidate.sized and candidate.reason == reason
    assert candidate.inl_target == pytest.approx(0.015491, abs=1e-6)


def test_the_search_shares_one_memo_of_units_across_splits(block, process, monkeypatch):
    memos = []

    def refuse(spec_, process_, binary_bits, known=None):
        memos.append(known)
        raise spec.SpecError(f"{block.path}: error.inl_lsb: out of reach")

    monkeypatch.setattr(sizing, "size_split", refuse)
    found = sizing.search(block, process)
    assert [candidate.binary_bits for candidate in found] == list(range(11))
    assert len(memos) == 11 and all(memo is memos[0] for memo in memos)


# table

def test_the_table_lists_every_split(result):
    splits = result["segmentation"]["splits"]
    assert [entry["binary_bits"] for entry in splits] == list(range(11))
    assert [entry["unary_bits"] for entry in splits] == list(range(10, -1, -1))
    assert [entry["binary_bits"] for entry in splits if entry["chosen"]] == [5]
    assert not any(entry["pinned"] for entry in splits)
    for entry in splits:
        if "refused" in entry:
            assert "area_um2" not in entry
            assert entry["refused"].startswith(("dac.full_scale_ma", "error.dnl_lsb: a unit sigma"))
            continue
        area = entry["area_um2"]
        assert area["total"] == pytest.approx(sum(area[name] for name in segmentation.PARTS), abs=0.3)
        assert entry["estimate"] == {"units": False, "stacks": False, "reference": False, "digital": True}
    assert [entry["binary_bits"] for entry in splits if "refused" in entry] == [7, 8, 9, 10]
    assert [entry["target_set_by"] for entry in splits] == ["error.inl_lsb"] * 5 + ["error.dnl_lsb"] * 6


def test_sizing_md_prints_every_split_and_names_the_estimates(result):
    written = json.loads(json.dumps(result, allow_nan=False))
    text = report.markdown(written)
    table = text[text.index("## Segmentation"):text.index("## Corners")]
    for entry in written["segmentation"]["splits"]:
        assert f"| {entry['binary_bits']} | {entry['unary_bits']} | {entry['segments']} |" in table
    assert table.count("| chosen |") == 1 and "pinned" not in table
    assert table.count("| refused: ") == 4
    assert "digital areas are estimates from device counts" in table
    assert "fitted to the drawn cells dac10_unit and dac10_cascode_switch" in table


# yield law at the chosen split

def test_bridge_law_against_monte_carlo_at_the_chosen_sigma(result):
    # 10^5 draws at a yield near 0.9995 have a binomial sigma of 7e-5, so 5e-4 is about seven of them
    sigma = result["corners"][result["governing_corner"]]["sigma_unit_pct"] / 100
    split = result["segmentation"]
    worst_inl, _ = mismatch.transfer_errors(sigma, split["unary_bits"], split["binary_bits"], 100_000, seed=9)
    assert float((worst_inl < 0.95).mean()) == pytest.approx(mismatch.inl_yield(sigma, 1023, 0.95), abs=5e-4)


def test_bridge_law_by_hand_at_the_chosen_sigma(result):
    # x = 0.95 / (0.013586 sqrt(1023)) = 2.1862, and 1 - 2 exp(-2 x^2) = 1 - 2 exp(-9.5591) = 1 - 2 x 0.0000705542
    # = 0.999859, the next term exp(-8 x^2) being below 1e-16
    corner = result["corners"][result["governing_corner"]]
    assert 0.95 / (0.013586 * math.sqrt(1023)) == pytest.approx(2.1862, abs=1e-4)
    assert mismatch.inl_yield(0.013586, 1023, 0.95) == pytest.approx(0.999859, abs=1e-6)
    assert corner["inl_yield"] == pytest.approx(0.999859, abs=2e-6)
