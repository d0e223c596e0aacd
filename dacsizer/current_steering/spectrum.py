"""Spectrum of a segmented current-steering DAC playing a coherent sine, from its segment currents and the
period averages of its switching segments.

Each segment adds its current into OUTP when on and takes it from OUTN when off. Averaged over an update
period, a segment that switches at the period's start delivers only the share of its step that its step
response reaches on average, and the rest is its loss. The loss of each class and direction is known at a
few codes and taken as linear in the code between and beyond them. The period average of the differential
output is then the static transfer at the new code less each switching segment's step times its loss at
the middle of the two codes. The spurious-free range is read from the DFT of a record of whole cycles over
the first Nyquist zone.
"""

import math

import numpy

from .transfer import TransferError, from_segments, segment_order

DIRECTIONS = ("on", "off")


def sine_codes(bits, cycles, samples):
    """Offset-binary codes of a full-scale sine of whole cycles, rounded half up."""
    if not 0 < cycles < samples / 2:
        raise TransferError(f"{cycles} cycles in {samples} samples lie outside the first Nyquist zone")
    if math.gcd(cycles, samples) != 1:
        raise TransferError(f"{cycles} cycles in {samples} samples repeat the same codes within the record")
    full = (1 << bits) - 1
    return [math.floor(full / 2 + full / 2 * math.sin(2 * math.pi * cycles * index / samples) + 0.5)
            for index in range(samples)]


def segment_class(segment):
    """Unary segments share one class, and each binary segment is a class of its own."""
    return "unary" if segment.startswith("U") else segment


def switching(before, after, unary_bits, binary_bits):
    """(index in segment_order, +1 turning on or -1 turning off) of every segment that switches between two
    codes."""
    unary = (1 << unary_bits) - 1
    low, high = before >> binary_bits, after >> binary_bits
    changes = [(segment, 1) for segment in range(low, high)] + [(segment, -1) for segment in range(high, low)]
    for bit in range(binary_bits):
        was, now = before >> bit & 1, after >> bit & 1
        if was != now:
            changes.append((unary + bit, now - was))
    return changes


def loss_at(points, code):
    """The loss at a code from (code, loss) points, linear through the nearest two and constant for one."""
    if len(points) == 1:
        return points[0][1]
    (first, low), (second, high) = sorted(points, key=lambda point: abs(point[0] - code))[:2]
    return low + (high - low) * (code - first) / (second - first)


def _checked(losses, wanted):
    missing = sorted(wanted - set(losses))
    if missing:
        raise TransferError(f"no loss for {', '.join(f'{name} {direction}' for name, direction in missing)}")
    for key in wanted:
        points = losses[key]
        if not points or not all(len(point) == 2 and all(math.isfinite(value) for value in point) for point in points):
            raise TransferError(f"the loss of {' '.join(key)} is not a list of finite (code, loss) points")
        if len({code for code, _ in points}) != len(points):
            raise TransferError(f"the loss of {' '.join(key)} gives one code twice")
    return losses


def period_averages(codes, on, off, unary_bits, binary_bits, losses):
    """The period-averaged differential output current of a record that repeats, the code before the first
    being the last. losses maps (class, direction) to (code, loss) points, the loss being the share of a step
    that its period average misses."""
    segments = segment_order(unary_bits, binary_bits)
    levels = from_segments(on, off, unary_bits, binary_bits)
    steps = [one + other for one, other in zip(on, off)]
    losses = _checked(losses, {(segment_class(segment), direction) for segment in segments
                               for direction in DIRECTIONS})
    averages = []
    for index, code in enumerate(codes):
        if not 0 <= code < len(levels):
            raise TransferError(f"code {code} lies outside the transfer's {len(levels)} codes")
        before, average = codes[index - 1], levels[code]
        for segment, sense in switching(before, code, unary_bits, binary_bits):
            points = losses[(segment_class(segments[segment]), "on" if sense > 0 else "off")]
            average -= sense * steps[segment] * loss_at(points, (before + code) / 2)
        averages.append(average)
    return averages


def _magnitudes(record, cycles):
    values = numpy.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) < 4:
        raise TransferError(f"a record needs at least 4 samples, not {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise TransferError("the record holds a value that is not finite")
    if not 0 < cycles < len(values) / 2:
        raise TransferError(f"{cycles} cycles in {len(values)} samples lie outside the first Nyquist zone")
    magnitudes = numpy.abs(numpy.fft.rfft(values - values.mean()))
    if not magnitudes[cycles] > 0:
        raise TransferError("the record holds no tone")
    return magnitudes


def sfdr(record, cycles):
    """Spurious-free dynamic range in dBc of a record of whole cycles of one tone over the first Nyquist
    zone, and the bin of the largest spur."""
    magnitudes = _magnitudes(record, cycles)
    tone = magnitudes[cycles]
    spurs = numpy.delete(magnitudes[1:], cycles - 1)
    bins = numpy.delete(numpy.arange(1, len(magnitudes)), cycles - 1)
    largest = int(numpy.argmax(spurs))
    if not spurs[largest] > 0:
        raise TransferError("the record holds no spur, so its range is unbounded")
    return 20 * math.log10(tone / spurs[largest]), int(bins[largest])


def levels_dbc(record, cycles):
    """Level of every bin of the first Nyquist zone but DC against the tone, in dBc. A bin that holds nothing
    reads None."""
    magnitudes = _magnitudes(record, cycles)
    tone = magnitudes[cycles]
    return [(index, 20 * math.log10(value / tone) if value > 0 else None)
            for index, value in enumerate(magnitudes) if index > 0]
