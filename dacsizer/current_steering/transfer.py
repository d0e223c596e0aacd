"""Static transfer of a segmented current-steering DAC and its endpoint INL and DNL.

The static bench reads each segment's current at its two switches: into OUTN at the all-off code and into
OUTP at the all-on code. The differential current at any code is then the sum over its segments, those on
into OUTP less those off into OUTN, and the endpoint INL and DNL follow as "alr-dac-sizer architecture",
section "Specification", defines them. For the cross-checks, the same superposition also works from the
output at the all-off code and at the codes that switch on one segment more each (binary bit b alone at
code 2^b, unary segment j as the step from code (j-1) 2^B to j 2^B), and a sweep of every code gives the
figures directly.
"""

import math
from collections import namedtuple
from pathlib import Path

MOST_BITS = 14

Linearity = namedtuple("Linearity", "lsb inl inl_code dnl dnl_code")


class TransferError(ValueError):
    pass


def split(sizing):
    """The unary and binary bits of sizing.json's segmentation."""
    segmentation = sizing.get("segmentation") if isinstance(sizing, dict) else None
    if not isinstance(segmentation, dict):
        raise TransferError("sizing.json has no 'segmentation'")
    bits = []
    for key in ("unary_bits", "binary_bits"):
        value = segmentation.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise TransferError(f"segmentation.{key} must be a whole number of at least 0, got {value!r}")
        bits.append(value)
    if not 1 <= sum(bits) <= MOST_BITS:
        raise TransferError(f"segmentation gives {sum(bits)} bits; a block has 1 to {MOST_BITS}")
    return tuple(bits)


def measured_codes(unary_bits, binary_bits):
    """All off, each binary bit alone, each unary step, then all on."""
    binary = [1 << bit for bit in range(binary_bits)]
    unary = [segment << binary_bits for segment in range(1, 1 << unary_bits)]
    return [0, *binary, *unary, (1 << (unary_bits + binary_bits)) - 1]


def direct_codes(unary_bits, binary_bits):
    return list(range(1 << (unary_bits + binary_bits)))


def _finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise TransferError(f"{what} holds a value that is not finite")
    return values


def contributions(outputs, unary_bits, binary_bits):
    """The all-off output, each binary bit's contribution and each unary segment's, from the outputs at
    measured_codes in that order."""
    count = len(measured_codes(unary_bits, binary_bits))
    if len(outputs) != count:
        raise TransferError(f"expected {count} measured outputs, got {len(outputs)}")
    outputs = _finite(outputs, "the measured outputs")
    off = outputs[0]
    binary = [output - off for output in outputs[1:1 + binary_bits]]
    steps = [off, *outputs[1 + binary_bits:count - 1]]
    unary = [after - before for before, after in zip(steps, steps[1:])]
    return off, binary, unary


def superposed(outputs, unary_bits, binary_bits):
    """The output at every code as the sum of the contributions of the segments that the code turns on."""
    off, binary, unary = contributions(outputs, unary_bits, binary_bits)
    levels = [off]
    for contribution in unary:
        levels.append(levels[-1] + contribution)
    transfer = []
    for code in range(1 << (unary_bits + binary_bits)):
        low = sum(contribution for bit, contribution in enumerate(binary) if code >> bit & 1)
        transfer.append(levels[code >> binary_bits] + low)
    return transfer


def segment_order(unary_bits, binary_bits):
    """Segment names in the order of the currents: the unary segments, then the binary ones."""
    return [f"U{index}" for index in range((1 << unary_bits) - 1)] + [f"B{bit}" for bit in range(binary_bits)]


def from_segments(on, off, unary_bits, binary_bits):
    """The differential output current at every code, from each segment's current into OUTP when on and
    into OUTN when off, in segment_order."""
    count = len(segment_order(unary_bits, binary_bits))
    if len(on) != count or len(off) != count:
        raise TransferError(f"expected {count} currents each way, got {len(on)} on and {len(off)} off")
    on, off = _finite(on, "the on currents"), _finite(off, "the off currents")
    if min(on + off) <= 0:
        raise TransferError("a segment carries no current into the switch that should conduct it")
    unary = (1 << unary_bits) - 1

    # unary levels, then the binary part of each code
    levels = [sum(on[:level]) - sum(off[level:unary]) for level in range(unary + 1)]
    transfer = []
    for code in range(1 << (unary_bits + binary_bits)):
        low = sum(on[unary + bit] if code >> bit & 1 else -off[unary + bit] for bit in range(binary_bits))
        transfer.append(levels[code >> binary_bits] + low)
    return transfer


def worst(errors, first_code):
    """The largest magnitude and its code; a tie goes to the lower code."""
    magnitude, index = max((abs(error), -index) for index, error in enumerate(errors))
    return magnitude, first_code - index


def profile(transfer):
    """Endpoint LSB, and the INL of every code and the DNL of every step in LSB, of a transfer over every code.
    The DNL list starts with the step into code 1."""
    transfer = _finite(transfer, "the transfer")
    count = len(transfer)
    if count < 2 or count & (count - 1):
        raise TransferError(f"a transfer has a power of two codes, of at least 2, not {count}")
    lsb = (transfer[-1] - transfer[0]) / (count - 1)
    if not lsb > 0:
        raise TransferError(f"the transfer does not rise from the first code to the last (LSB {lsb:.4g})")
    inl = [(value - transfer[0]) / lsb - code for code, value in enumerate(transfer)]
    dnl = [(after - before) / lsb - 1 for before, after in zip(transfer, transfer[1:])]
    return lsb, inl, dnl


def linearity(transfer):
    """Endpoint LSB, and the largest |INL| and |DNL| in LSB with their codes, of a transfer over every code.
    An affine map of the transfer leaves both figures as they are."""
    lsb, inl, dnl = profile(transfer)
    return Linearity(lsb, *worst(inl, 0), *worst(dnl, 1))


def write_profile(path, transfer):
    """The INL and DNL of every code as CSV, for the datasheet's plots."""
    _, inl, dnl = profile(transfer)
    lines = ["code,inl_lsb,dnl_lsb"]
    lines += [f"{code},{inl[code]:.6g},{'' if code == 0 else f'{dnl[code - 1]:.6g}'}" for code in range(len(inl))]
    Path(path).write_text("\n".join(lines) + "\n")


def largest_difference(first, second, lsb):
    """The largest |first - second| over codes, in LSB, and its code."""
    if len(first) != len(second):
        raise TransferError(f"transfers of {len(first)} and {len(second)} codes can't be compared")
    if not (math.isfinite(lsb) and lsb > 0):
        raise TransferError(f"an LSB of {lsb!r} can't scale a difference")
    differences = [(one - other) / lsb for one, other in zip(_finite(first, "the first transfer"),
                                                             _finite(second, "the second transfer"))]
    return worst(differences, 0)


def read_sweep(path, names, count, scale=None):
    """{column name: values} of the table that ngspice's wrdata writes with wr_singlescale and wr_vecnames:
    a header of names, the sweep's scale first, then count rows of numbers, or at least two where count is
    None. A scale named here must head the first column and is returned too."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").split("\n")
    except FileNotFoundError:
        raise TransferError(f"{path}: no such file; the simulation wrote no sweep") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TransferError(f"{path}: can't be read ({error})") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise TransferError(f"{path}: empty")

    # header
    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name.lower() not in header[1:]]
    if scale is not None and header[0] != scale.lower():
        missing.insert(0, f"{scale} first")
    if missing:
        raise TransferError(f"{path}: no column {', '.join(missing)}")

    # rows
    if count is None and len(rows) - 1 < 2:
        raise TransferError(f"{path}: {len(rows) - 1} points, expected at least 2")
    if count is not None and len(rows) - 1 != count:
        raise TransferError(f"{path}: {len(rows) - 1} points, expected {count}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise TransferError(f"{path}: line {number} has {len(row)} values, expected {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise TransferError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TransferError(f"{path}: line {number} holds a value that is not finite")
        table.append(values)
    columns = [scale] * (scale is not None) + list(names)
    return {name: [values[header.index(name.lower())] for values in table] for name in columns}


def check_codes(applied, expected):
    """Refuse a sweep whose decoded codes are not the ones asked for."""
    decoded, expected = [math.floor(value + 0.5) for value in applied], list(expected)
    if len(decoded) != len(expected):
        raise TransferError(f"{len(decoded)} codes applied, expected {len(expected)}")
    if decoded != expected:
        wrong = next(index for index, (one, other) in enumerate(zip(decoded, expected)) if one != other)
        raise TransferError(f"point {wrong} applied code {decoded[wrong]}, expected {expected[wrong]}")
