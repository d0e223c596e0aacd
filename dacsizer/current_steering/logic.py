"""Digital periphery of a segmented current-steering block: thermometer decoders, the local decode of each
unary segment, the matched-delay path of the binary bits, and a latch and a switch driver per segment.

The unary bits split into row bits (the upper half, rounded up) and column bits. Each is decoded to a
thermometer code by a tree of two-input gates, one level per bit beyond the first, and each unary segment
takes its own AOI21 of its row, the next row and its column. The binary bits pass through as many inverter
pairs as the deeper decoder has levels, then an AOI21 wired as an inverter, so that every segment's data
reaches its latch through the same kind of gate."""

# Devices of each gate, and of the latch and driver of one segment
GATE_DEVICES = {"inverter": 2, "nand2": 4, "nor2": 4, "aoi21": 6}
LATCH_DEVICES = 8
DRIVER_DEVICES = 6


def unary_split(unary_bits):
    """Row bits and column bits of the unary decoder."""
    return (unary_bits + 1) // 2, unary_bits // 2


def decoder_devices(bits):
    """Devices of a bits-wide binary-to-thermometer decoder: 2^k - 2 gates of a two-input gate and an inverter
    at level k, for k from 2 to bits."""
    gate = GATE_DEVICES["nand2"] + GATE_DEVICES["inverter"]
    return gate * sum(2 ** level - 2 for level in range(2, bits + 1))


def decoder_levels(bits):
    return max(bits - 1, 0)


def clock_devices(clock):
    """Devices of the clock buffer: its inverter stages, and the two last stages, each of the last stage's
    fingers on its opening side and the closing fingers on the other."""
    stages = clock["stages"]
    return GATE_DEVICES["inverter"] * sum(stages[:-1]) + 2 * (stages[-1] + clock["closing_fingers"])


def digital_devices(unary_bits, binary_bits, clock):
    """Device count of each part of the digital periphery for one split of the bits."""
    rows, columns = unary_split(unary_bits)
    unary = 2 ** unary_bits - 1
    segments = unary + binary_bits
    levels = max(decoder_levels(rows), decoder_levels(columns))
    return {
        "row_decoder": decoder_devices(rows),
        "column_decoder": decoder_devices(columns),
        "local_decode": unary * GATE_DEVICES["aoi21"],
        "binary_delay": binary_bits * (2 * levels * GATE_DEVICES["inverter"] + GATE_DEVICES["aoi21"]),
        "latches": segments * LATCH_DEVICES,
        "drivers": segments * DRIVER_DEVICES,
        "clock": clock_devices(clock),
    }
