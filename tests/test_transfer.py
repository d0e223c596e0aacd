import random

import pytest

from blocks.dac10.benches import static
from dacsizer.current_steering import transfer
from conftest import CASES

COLUMNS = static.COLUMNS


def ideal_with(errors, count):
    """A transfer of unit steps with the given INL in LSB at some codes; both ends stay put, so the LSB is 1."""
    return [code + errors.get(code, 0.0) for code in range(count)]


def stepped(dnl, count):
    """A transfer whose steps are 1 + DNL, for a DNL in LSB at some codes that sums to zero."""
    assert sum(dnl.values()) == pytest.approx(0)
    levels = [0.0]
    for code in range(1, count):
        levels.append(levels[-1] + 1 + dnl.get(code, 0.0))
    return levels


def segmented(binary, unary, unary_bits, binary_bits, off=0.0):
    """The outputs at every code and at the measured codes, from segment weights."""
    def output(code):
        low = sum(weight for bit, weight in enumerate(binary) if code >> bit & 1)
        return off + sum(unary[:code >> binary_bits]) + low
    codes = transfer.measured_codes(unary_bits, binary_bits)
    return [output(code) for code in range(1 << (unary_bits + binary_bits))], [output(code) for code in codes]


def ten_bit(unary_error):
    """dac10's 6 + 4 split with ideal segments but the first unary one, which carries unary_error LSB more."""
    unary = [16.0 + unary_error] + [16.0] * 62
    return segmented([1.0, 2.0, 4.0, 8.0], unary, 6, 4)


# codes

def test_measured_codes_of_dac10():
    codes = transfer.measured_codes(6, 4)
    assert len(codes) == 69
    assert codes[:7] == [0, 1, 2, 4, 8, 16, 32]
    assert codes[-3:] == [992, 1008, 1023]


@pytest.mark.parametrize("unary_bits, binary_bits, codes", [(0, 3, [0, 1, 2, 4, 7]), (2, 0, [0, 1, 2, 3, 3]),
                                                            (1, 2, [0, 1, 2, 4, 7])])
def test_measured_codes_of_other_splits(unary_bits, binary_bits, codes):
    assert transfer.measured_codes(unary_bits, binary_bits) == codes


@pytest.mark.parametrize("segmentation", [None, {}, {"unary_bits": 6}, {"unary_bits": -1, "binary_bits": 4},
                                          {"unary_bits": 6, "binary_bits": 4.0}, {"unary_bits": True, "binary_bits": 4},
                                          {"unary_bits": 0, "binary_bits": 0}, {"unary_bits": 8, "binary_bits": 7}])
def test_bad_split_fails(segmentation):
    with pytest.raises(transfer.TransferError):
        transfer.split({"segmentation": segmentation} if segmentation is not None else {})


def test_split_of_dac10():
    assert transfer.split({"segmentation": {"unary_bits": 6, "binary_bits": 4}}) == (6, 4)


# hand-computed transfer

def test_three_bits_by_hand():
    # One unary bit and two binary bits, outputs in mV at codes 0, 1, 2, 4 and 7.
    # Segments: off 0.3, bit 0 2.2, bit 1 4.6, unary 7.2, so the transfer is
    # 0.3 2.5 4.9 7.1 7.5 9.7 12.1 14.3 and the LSB (14.3 - 0.3) / 7 = 2.0.
    # INL 0 0.1 0.3 0.4 -0.4 -0.3 -0.1 0, worst 0.4 at code 3 (tied with code 4, the lower code wins).
    # DNL 0.1 0.2 0.1 -0.8 0.1 0.2 0.1 at codes 1 to 7, worst 0.8 at code 4.
    off, binary, unary = transfer.contributions([0.3, 2.5, 4.9, 7.5, 14.3], 1, 2)
    assert off == pytest.approx(0.3)
    assert binary == pytest.approx([2.2, 4.6])
    assert unary == pytest.approx([7.2])
    whole = transfer.superposed([0.3, 2.5, 4.9, 7.5, 14.3], 1, 2)
    assert whole == pytest.approx([0.3, 2.5, 4.9, 7.1, 7.5, 9.7, 12.1, 14.3])
    found = transfer.linearity(whole)
    assert found.lsb == pytest.approx(2.0)
    assert (found.inl, found.inl_code) == (pytest.approx(0.4), 3)
    assert (found.dnl, found.dnl_code) == (pytest.approx(0.8), 4)


def test_sweep_file_by_hand():
    sweep = transfer.read_sweep(CASES / "static_sweep_good.txt", COLUMNS, 5)
    transfer.check_codes(sweep["applied"], [0, 1, 2, 4, 7])
    whole, found, full_scale = static.figures({"segmentation": {"unary_bits": 1, "binary_bits": 2}}, sweep)
    assert whole == pytest.approx([0.3e-3, 2.5e-3, 4.9e-3, 7.1e-3, 7.5e-3, 9.7e-3, 12.1e-3, 14.3e-3])
    assert (found.inl, found.inl_code, found.dnl, found.dnl_code) == (pytest.approx(0.4), 3, pytest.approx(0.8), 4)
    assert full_scale == pytest.approx(2.001)


def test_superposition_equals_every_code_for_linear_segments():
    draw = random.Random(7)
    binary = [weight * (1 + draw.gauss(0, 0.02)) for weight in (1, 2, 4, 8)]
    unary = [16 * (1 + draw.gauss(0, 0.02)) for _ in range(63)]
    every, measured = segmented(binary, unary, 6, 4, off=-0.1)
    assert transfer.superposed(measured, 6, 4) == pytest.approx(every, abs=1e-12)
    assert transfer.linearity(transfer.superposed(measured, 6, 4)) == pytest.approx(transfer.linearity(every))


def test_affine_map_keeps_the_figures():
    whole = ideal_with({3: 0.3, 9: -0.45, 10: -0.2}, 16)
    plain = transfer.linearity(whole)
    mapped = transfer.linearity([0.7 - 3e-4 * (15 - value) for value in whole])
    assert (mapped.inl, mapped.inl_code, mapped.dnl, mapped.dnl_code) == (
        pytest.approx(plain.inl), plain.inl_code, pytest.approx(plain.dnl), plain.dnl_code)


# limits

def inl_error(target):
    # The first unary segment d LSB heavy gives INL d (1023 - 16) / (1023 + d) at code 16
    return target * 1023 / (1007 - target)


def dnl_error(target):
    # and DNL 1022 d / (1023 + d) at code 16, from code 15 with every binary bit on
    return target * 1023 / (1022 - target)


@pytest.mark.parametrize("target", [1.001, 0.999])
def test_inl_either_side_of_one_lsb(target):
    _, measured = ten_bit(inl_error(target))
    found = transfer.linearity(transfer.superposed(measured, 6, 4))
    assert (found.inl, found.inl_code) == (pytest.approx(target, abs=1e-9), 16)
    assert (found.inl > 1.0) == (target > 1.0)


@pytest.mark.parametrize("target", [0.501, 0.499])
def test_dnl_either_side_of_half_an_lsb(target):
    _, measured = ten_bit(dnl_error(target))
    found = transfer.linearity(transfer.superposed(measured, 6, 4))
    assert (found.dnl, found.dnl_code) == (pytest.approx(target, abs=1e-9), 16)
    assert (found.dnl > 0.5) == (target > 0.5)


@pytest.mark.parametrize("amperes, inside", [(1.7999e-3, False), (1.8001e-3, True), (2.1999e-3, True),
                                             (2.2001e-3, False)])
def test_full_scale_either_side_of_its_limits(amperes, inside):
    sweep = {"applied": [0, 1, 2, 4, 7], "vout": [0.0, 1.0, 2.0, 4.0, 7.0], "iload": [2e-3, 0, 1e-3, 3e-3, amperes]}
    _, _, full_scale = static.figures({"segmentation": {"unary_bits": 1, "binary_bits": 2}}, sweep)
    assert full_scale == pytest.approx(amperes * 1e3)
    assert (1.8 <= full_scale <= 2.2) == inside


# worst codes

@pytest.mark.parametrize("errors, worst", [
    ({3: 0.3, 12: -0.2}, (0.3, 3)),
    ({3: 0.2, 12: -0.3}, (0.3, 12)),
    ({3: -0.3, 12: 0.2}, (0.3, 3)),
    ({3: -0.2, 12: 0.3}, (0.3, 12)),
])
def test_worst_inl_at_a_low_or_a_high_code(errors, worst):
    found = transfer.linearity(ideal_with(errors, 16))
    assert (found.inl, found.inl_code) == (pytest.approx(worst[0]), worst[1])


@pytest.mark.parametrize("dnl, worst", [
    ({2: 0.3, 13: -0.2, 8: -0.1}, (0.3, 2)),
    ({2: 0.2, 13: -0.3, 8: 0.1}, (0.3, 13)),
    ({2: -0.3, 13: 0.2, 8: 0.1}, (0.3, 2)),
    ({2: -0.2, 13: 0.3, 8: -0.1}, (0.3, 13)),
])
def test_worst_dnl_at_a_low_or_a_high_code(dnl, worst):
    found = transfer.linearity(stepped(dnl, 16))
    assert (found.dnl, found.dnl_code) == (pytest.approx(worst[0]), worst[1])


def test_a_tie_goes_to_the_lower_code():
    assert transfer.worst([0.0, -0.5, 0.2, 0.5], 1) == (0.5, 2)


@pytest.mark.parametrize("first, second, worst", [([0.0, 1.3, 2.0, 2.9], [0.0, 1.0, 2.0, 3.0], (0.3, 1)),
                                                  ([0.0, 1.1, 2.0, 2.7], [0.0, 1.0, 2.0, 3.0], (0.3, 3))])
def test_largest_difference_at_a_low_or_a_high_code(first, second, worst):
    magnitude, code = transfer.largest_difference(first, second, 1.0)
    assert (magnitude, code) == (pytest.approx(worst[0]), worst[1])
    assert transfer.largest_difference(second, first, 1.0) == (pytest.approx(worst[0]), worst[1])


# bad transfers and bad simulator output

@pytest.mark.parametrize("whole", [[0.0, 1.0, 2.0], [0.0], [0.0, 1.0, float("nan"), 3.0], [0.0, 1.0, float("inf"), 3.0],
                                   [1.0, 1.0, 1.0, 1.0], [3.0, 2.0, 1.0, 0.0]])
def test_transfer_that_cannot_be_judged_fails(whole):
    with pytest.raises(transfer.TransferError):
        transfer.linearity(whole)


@pytest.mark.parametrize("outputs", [[0.3, 2.5, 4.9, 7.5], [0.3, 2.5, 4.9, 7.5, 14.3, 15.0],
                                     [0.3, 2.5, float("nan"), 7.5, 14.3]])
def test_wrong_count_or_nan_of_measured_outputs_fails(outputs):
    with pytest.raises(transfer.TransferError):
        transfer.superposed(outputs, 1, 2)


def test_transfers_of_different_length_or_a_bad_lsb_fail():
    with pytest.raises(transfer.TransferError):
        transfer.largest_difference([0.0, 1.0], [0.0, 1.0, 2.0], 1.0)
    with pytest.raises(transfer.TransferError):
        transfer.largest_difference([0.0, 1.0], [0.0, 1.0], 0.0)


@pytest.mark.parametrize("case, reason", [
    ("static_sweep_absent.txt", "no such file"),
    ("static_sweep_empty.txt", "empty"),
    ("static_sweep_missing_column.txt", "no column iload"),
    ("static_sweep_garbled.txt", "not a number"),
    ("static_sweep_nan.txt", "not finite"),
    ("static_sweep_infinite.txt", "not finite"),
    ("static_sweep_short.txt", "4 points, expected 5"),
    ("static_sweep_ragged.txt", "line 3 has 3 values"),
])
def test_missing_or_garbled_sweep_fails(case, reason):
    with pytest.raises(transfer.TransferError, match=reason):
        transfer.read_sweep(CASES / case, COLUMNS, 5)


def test_sweep_that_applied_other_codes_fails():
    sweep = transfer.read_sweep(CASES / "static_sweep_wrong_code.txt", COLUMNS, 5)
    with pytest.raises(transfer.TransferError, match="point 3 applied code 3, expected 4"):
        transfer.check_codes(sweep["applied"], [0, 1, 2, 4, 7])
    with pytest.raises(transfer.TransferError, match="4 codes applied"):
        transfer.check_codes(sweep["applied"][:4], [0, 1, 2, 4, 7])


# transfer from the switch currents

def test_from_segments_by_hand():
    # One unary and two binary bits. In uA, U0 carries 4.5 on and 4.0 off, B0 1.1 and 0.8, B1 2.05 and 2.1.
    # The transfer is -6.9 -5.0 -2.75 -0.85 1.6 3.5 5.75 7.65, so the LSB is 14.55 / 7 = 2.078571.
    # INL is -0.085911 -0.003436 -0.089347 0.089347 0.003436 0.085911 at codes 1 to 6. I(k) + I(7 - k) is the
    # same for every k, since each segment is on in exactly one of the two, so INL(k) = -INL(7 - k) and the
    # worst ties between codes 3 and 4, which rounding may break either way.
    # Steps are 1.9 2.25 1.9 2.45 1.9 2.25 1.9, so the worst DNL is 2.45 / 2.078571 - 1 = 0.178694 at code 4.
    whole = transfer.from_segments([4.5, 1.1, 2.05], [4.0, 0.8, 2.1], 1, 2)
    assert whole == pytest.approx([-6.9, -5.0, -2.75, -0.85, 1.6, 3.5, 5.75, 7.65])
    found = transfer.linearity(whole)
    assert found.lsb == pytest.approx(14.55 / 7)
    assert found.inl == pytest.approx(0.089347, abs=1e-6) and found.inl_code in (3, 4)
    assert (found.dnl, found.dnl_code) == (pytest.approx(0.178694, abs=1e-6), 4)


def test_from_segments_equals_the_stepped_superposition_for_equal_currents():
    draw = random.Random(3)
    on = [16 * (1 + draw.gauss(0, 0.02)) for _ in range(63)] + [weight * (1 + draw.gauss(0, 0.02))
                                                                for weight in (1, 2, 4, 8)]
    every, _ = segmented(on[63:], on[:63], 6, 4)
    by_currents, by_codes = transfer.linearity(transfer.from_segments(on, on, 6, 4)), transfer.linearity(every)
    assert (by_currents.inl, by_currents.dnl) == (pytest.approx(by_codes.inl), pytest.approx(by_codes.dnl))
    assert (by_currents.inl_code, by_currents.dnl_code) == (by_codes.inl_code, by_codes.dnl_code)


@pytest.mark.parametrize("on, off, reason", [
    ([4.2, 1.1], [4.0, 0.9, 2.1], "expected 3 currents"),
    ([4.2, 1.1, 2.0], [4.0, 0.9], "expected 3 currents"),
    ([4.2, 1.1, float("nan")], [4.0, 0.9, 2.1], "not finite"),
    ([4.2, 1.1, 2.0], [4.0, 0.0, 2.1], "no current"),
    ([4.2, -1.1, 2.0], [4.0, 0.9, 2.1], "no current"),
])
def test_bad_switch_currents_fail(on, off, reason):
    with pytest.raises(transfer.TransferError, match=reason):
        transfer.from_segments(on, off, 1, 2)


def test_segment_order_of_dac10():
    order = transfer.segment_order(5, 5)
    assert order[:2] == ["U0", "U1"] and order[30:] == ["U30", "B0", "B1", "B2", "B3", "B4"]


def test_profile_of_a_transfer_by_hand(tmp_path):
    lsb, inl, dnl = transfer.profile([0.0, 1.0, 2.5, 3.0])
    assert lsb == 1.0 and inl == [0.0, 0.0, 0.5, 0.0] and dnl == [0.0, 0.5, -0.5]
    transfer.write_profile(tmp_path / "linearity.csv", [0.0, 1.0, 2.5, 3.0])
    assert (tmp_path / "linearity.csv").read_text() == "code,inl_lsb,dnl_lsb\n0,0,\n1,0,0\n2,0.5,0.5\n3,0,-0.5\n"


def test_profile_refuses_a_transfer_that_is_not_finite():
    with pytest.raises(transfer.TransferError):
        transfer.profile([0.0, float("nan"), 2.0, 3.0])
