"""The record of the sine bench and its spurious-free range, against hand calculations and a direct DFT."""

import cmath
import math

import pytest

from dacsizer.current_steering import spectrum, transfer


def tone(samples, cycles, spurs=()):
    """A unit cosine of whole cycles with spurs given as (bin, amplitude)."""
    return [math.cos(2 * math.pi * cycles * index / samples)
            + sum(amplitude * math.cos(2 * math.pi * place * index / samples + 0.3) for place, amplitude in spurs)
            for index in range(samples)]


def direct_sfdr(record, cycles):
    """The same figure from a DFT summed term by term."""
    count = len(record)
    mean = sum(record) / count
    magnitudes = [abs(sum((value - mean) * cmath.exp(-2j * math.pi * place * index / count)
                          for index, value in enumerate(record))) for place in range(count // 2 + 1)]
    spurs = [magnitude for place, magnitude in enumerate(magnitudes) if place not in (0, cycles)]
    return 20 * math.log10(magnitudes[cycles] / max(spurs))


def test_codes_of_the_dac10_tone():
    codes = spectrum.sine_codes(10, 19, 500)
    assert len(codes) == 500
    assert (min(codes), max(codes)) == (0, 1023)
    assert codes[0] == 512 and codes[375] == 1023 and codes[125] == 0


@pytest.mark.parametrize("cycles, samples, reason", [
    (250, 500, "Nyquist"), (0, 500, "Nyquist"), (20, 500, "repeat"),
])
def test_codes_outside_the_zone_or_repeating_fail(cycles, samples, reason):
    with pytest.raises(transfer.TransferError, match=reason):
        spectrum.sine_codes(10, cycles, samples)


def test_a_spur_just_past_60_dbc_reads_as_such():
    amplitude = 10 ** (-60.1 / 20)
    dbc, place = spectrum.sfdr(tone(500, 19, [(57, amplitude)]), 19)
    assert dbc == pytest.approx(60.1, abs=1e-6)
    assert place == 57


@pytest.mark.parametrize("second, third, worst, place", [(1e-3, 3e-4, 60.0, 38), (3e-4, 1e-3, 60.0, 57)])
def test_the_larger_spur_sets_the_range_in_either_order(second, third, worst, place):
    dbc, found = spectrum.sfdr(tone(500, 19, [(38, second), (57, third)]), 19)
    assert dbc == pytest.approx(worst, abs=1e-6)
    assert found == place


def test_an_aliased_harmonic_is_inside_the_first_zone():
    # the 14th harmonic of bin 19 lands on 266, which folds to 500 - 266 = 234
    dbc, place = spectrum.sfdr(tone(500, 19, [(266, 1e-2)]), 19)
    assert place == 234 and dbc == pytest.approx(40.0, abs=1e-6)


def test_the_range_agrees_with_a_direct_dft():
    record = [float(code) for code in spectrum.sine_codes(10, 19, 500)]
    dbc, _ = spectrum.sfdr(record, 19)
    assert dbc == pytest.approx(direct_sfdr(record, 19), abs=1e-6)
    assert 70 < dbc < 100


@pytest.mark.parametrize("record, cycles, reason", [
    ([1.0, 2.0, float("nan"), 1.0, 0.0, 1.0], 1, "not finite"),
    ([1.0, 2.0, 3.0], 1, "at least 4"),
    (tone(500, 19), 250, "Nyquist"),
    ([1.0] * 500, 19, "no tone"),
    ([1.0, 0.0, -1.0, 0.0], 1, "no spur"),
])
def test_a_broken_record_fails(record, cycles, reason):
    with pytest.raises(transfer.TransferError, match=reason):
        spectrum.sfdr(record, cycles)


# the record from segment currents

def test_switching_at_the_major_carry_by_hand():
    # 5 + 5 split: segments U0 to U30, then B0 to B4 at 31 to 35
    assert sorted(spectrum.switching(511, 512, 5, 5)) == [(15, 1), (31, -1), (32, -1), (33, -1), (34, -1), (35, -1)]
    assert sorted(spectrum.switching(544, 512, 5, 5)) == [(16, -1)]
    assert sorted(spectrum.switching(0, 1023, 5, 5)) == [*((segment, 1) for segment in range(36))]
    assert spectrum.switching(700, 700, 5, 5) == []


def test_period_averages_by_hand():
    # 1 unary and 1 binary bit: segments U0 of 2 uA and B0 of 1 uA, with next to nothing through the off side
    on, off = [2e-6, 1e-6], [1e-15, 1e-15]
    losses = {("unary", "on"): [(1, 0.1)], ("unary", "off"): [(1, 0.2)], ("B0", "on"): [(1, 0.3)],
              ("B0", "off"): [(1, 0.4)]}
    averages = spectrum.period_averages([0, 3, 2, 1], on, off, 1, 1, losses)

    # 1 -> 0 turns B0 off, 0 -> 3 turns both on, 3 -> 2 turns B0 off, 2 -> 1 turns U0 off and B0 on
    expected = [0 + 1 * 0.4, 3 - 2 * 0.1 - 1 * 0.3, 2 + 1 * 0.4, 1 + 2 * 0.2 - 1 * 0.3]
    assert [value * 1e6 for value in averages] == pytest.approx(expected, abs=1e-6)


def test_losses_that_change_with_the_code_by_hand():
    # The same as above with each loss 0.1 higher at code 3 than at code 0, read at the middle of each
    # transition: 1.5 for 0 -> 3, 0.5 for 1 -> 0, 2.5 for 3 -> 2 and 1.5 for 2 -> 1
    on, off = [2e-6, 1e-6], [1e-15, 1e-15]
    losses = {("unary", "on"): [(0, 0.1), (3, 0.2)], ("unary", "off"): [(0, 0.2), (3, 0.3)],
              ("B0", "on"): [(3, 0.4), (0, 0.3)], ("B0", "off"): [(0, 0.4), (3, 0.5)]}
    averages = spectrum.period_averages([0, 3, 2, 1], on, off, 1, 1, losses)
    expected = [0 + 1 * (0.4 + 0.1 / 6), 3 - 2 * 0.15 - 1 * 0.35, 2 + 1 * (0.4 + 0.25 / 3),
                1 + 2 * 0.25 - 1 * 0.35]
    assert [value * 1e6 for value in averages] == pytest.approx(expected, abs=1e-6)


def test_a_loss_is_linear_through_its_nearest_two_points():
    points = [(256.5, 0.10), (768.5, 0.12), (512.5, 0.20)]
    assert spectrum.loss_at(points, 256.5) == pytest.approx(0.10)
    assert spectrum.loss_at(points, 384.5) == pytest.approx(0.15)
    assert spectrum.loss_at(points, 1000.5) == pytest.approx(0.12 - 0.08 * 232 / 256)
    assert spectrum.loss_at([(512, 0.3)], 7) == 0.3


@pytest.mark.parametrize("edit, reason", [
    (lambda losses: losses.pop(("B0", "off")), "no loss for B0 off"),
    (lambda losses: losses.update({("B0", "off"): [(0, float("nan"))]}), "not a list of finite"),
    (lambda losses: losses.update({("B0", "off"): []}), "not a list of finite"),
    (lambda losses: losses.update({("B0", "off"): [(0, 0.1), (0, 0.2)]}), "one code twice"),
])
def test_losses_that_are_missing_or_garbled_fail(edit, reason):
    on, off = [2e-6, 1e-6], [1e-15, 1e-15]
    losses = {("unary", "on"): [(1, 0.1)], ("unary", "off"): [(1, 0.2)], ("B0", "on"): [(1, 0.3)],
              ("B0", "off"): [(1, 0.4)]}
    edit(losses)
    with pytest.raises(transfer.TransferError, match=reason):
        spectrum.period_averages([0, 3], on, off, 1, 1, losses)


def test_a_code_outside_the_transfer_fails():
    on, off = [2e-6, 1e-6], [1e-15, 1e-15]
    losses = {(name, direction): [(1, 0.1)] for name in ("unary", "B0") for direction in ("on", "off")}
    with pytest.raises(transfer.TransferError, match="outside"):
        spectrum.period_averages([0, 4], on, off, 1, 1, losses)


def test_equal_losses_make_a_linear_filter_of_the_levels():
    # With one loss a for every segment and direction, each period average is (1 - a) of its level and a of
    # the one before
    codes = spectrum.sine_codes(10, 19, 500)
    segments = transfer.segment_order(5, 5)
    on = [32e-6 if name.startswith("U") else 2 ** int(name[1:]) * 1e-6 for name in segments]
    off = [value * 0.01 for value in on]
    losses = {(spectrum.segment_class(name), direction): [(512, 0.15)] for name in segments
              for direction in ("on", "off")}
    levels = transfer.from_segments(on, off, 5, 5)
    expected = [0.85 * levels[code] + 0.15 * levels[codes[index - 1]] for index, code in enumerate(codes)]
    assert spectrum.period_averages(codes, on, off, 5, 5, losses) == pytest.approx(expected, abs=1e-12)


def test_a_slower_binary_path_raises_a_spur():
    codes = spectrum.sine_codes(10, 19, 500)
    segments = transfer.segment_order(5, 5)
    on = [32e-6 if name.startswith("U") else 2 ** int(name[1:]) * 1e-6 for name in segments]
    off = [value * 1e-9 for value in on]
    losses = {(spectrum.segment_class(name), direction): [(512, 0.15)] for name in segments
              for direction in ("on", "off")}
    matched, _ = spectrum.sfdr(spectrum.period_averages(codes, on, off, 5, 5, losses), 19)
    losses.update({(f"B{bit}", "on"): [(512, 0.25)] for bit in range(5)})
    skewed, _ = spectrum.sfdr(spectrum.period_averages(codes, on, off, 5, 5, losses), 19)
    assert skewed < matched - 6


def test_an_on_off_loss_difference_gives_the_second_harmonic_by_hand():
    # With unary steps only, each period average misses (l_on + l_off) / 2 of the code step and
    # (l_on - l_off) / 2 of its magnitude. The step of a sine of amplitude A is 2 A sin(w / 2) cos(...), and
    # |cos| has a second harmonic of 4 / (3 pi), which sets the spur.
    codes = spectrum.sine_codes(10, 19, 500)
    on, off = [1e-6] * 1023, [1e-6] * 1023
    losses = {("unary", "on"): [(512, 0.1104)], ("unary", "off"): [(512, 0.0702)]}
    dbc, place = spectrum.sfdr(spectrum.period_averages(codes, on, off, 10, 0, losses), 19)
    step = 2 * 511.5 * math.sin(math.pi * 19 / 500)
    spur = step * 4 / (3 * math.pi) * (0.1104 - 0.0702) / 2
    assert place == 38
    assert dbc == pytest.approx(20 * math.log10(511.5 / spur), abs=0.1)


def test_a_loss_that_grows_with_the_code_gives_a_second_harmonic_by_hand():
    # A loss of l0 + k (x - 511.5) / 511.5 at the middle code x of each step misses k sin(...) of each code
    # step in quadrature with the tone, whose product holds a second harmonic of half the step's amplitude
    codes = spectrum.sine_codes(10, 19, 500)
    on, off = [1e-6] * 1023, [1e-6] * 1023
    line = [(0, 0.1 - 0.005), (1023, 0.1 + 0.005)]
    dbc, place = spectrum.sfdr(spectrum.period_averages(codes, on, off, 10, 0,
                                                        {("unary", "on"): line, ("unary", "off"): line}), 19)
    spur = 2 * 511.5 * math.sin(math.pi * 19 / 500) / 2 * 0.005
    assert place == 38
    assert dbc == pytest.approx(20 * math.log10(511.5 / spur), abs=0.2)


def test_the_spectrum_of_the_rounded_codes_alone():
    # The 500 codes of dac10's record, rounded to whole codes and nothing else, put their largest spur in bin
    # 229 at 73.1 dBc, the bin where the bench's record of the schematic has its own
    found, spur = spectrum.sfdr(spectrum.sine_codes(10, 19, 500), 19)
    assert spur == 229
    assert found == pytest.approx(73.14, abs=0.01)


def test_levels_of_a_tone_and_one_spur_by_hand():
    levels = dict(spectrum.levels_dbc(tone(500, 19, spurs=[(57, 0.001)]), 19))
    assert len(levels) == 250 and levels[19] == pytest.approx(0.0, abs=1e-9)
    assert levels[57] == pytest.approx(-60.0, abs=1e-6)
    assert levels[58] is None or levels[58] < -200


def test_levels_refuse_a_record_without_a_tone():
    with pytest.raises(transfer.TransferError, match="no tone"):
        spectrum.levels_dbc([0.0] * 500, 19)
