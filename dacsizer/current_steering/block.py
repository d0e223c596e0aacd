"""Transistor-level schematic of a whole segmented current-steering block, written from sizing.json.

The top cell holds every unit source as its own instance, a cascode and switch pair, a latch and a driver per
segment, the decoder, the cascode bias with the reference mirror, and the two loads. Data bits are offset
binary, most significant first in the port list. A segment that is on steers its current into OUTP. Latches
are transparent while CLK is high, so a DC bench that holds CLK high sees the decoder straight through."""

from . import logic, transfer
from . import netlist

NMOS_BODY, PMOS_BODY = "VSS", "VDD"


def _data(sizing):
    return " ".join(f"D{bit}" for bit in reversed(range(sizing["spec"]["bits"])))


def _off_lines(sizing):
    return " ".join(f"OFF_{segment}" for segment in segment_names(sizing))


def ports(sizing):
    return f"{_data(sizing)} CLK IREF OUTP OUTN VLOAD VDD VSS"


def name(sizing, role):
    return f"{sizing['name']}_{role}"


def segment_names(sizing):
    segmentation = sizing["segmentation"]
    return transfer.segment_order(segmentation["unary_bits"], segmentation["binary_bits"])


def segment_units(sizing):
    binary_bits = sizing["segmentation"]["binary_bits"]
    return {segment: 2 ** binary_bits if segment.startswith("U") else 2 ** int(segment[1:])
            for segment in segment_names(sizing)}


# Parts of several fingers are written a finger an instance, so fingers never reaches the card
def _device(label, drain, gate, source, body, part):
    return f"X{label} {drain} {gate} {source} {body} {part['device']} w={part['w_um']:.4g} l={part['l_um']:.4g}"


class _Cell:
    def __init__(self, cell, cell_ports):
        self.lines = [f".subckt {cell} {cell_ports}"]

    def add(self, line):
        self.lines.append(line)

    def done(self):
        return [*self.lines, ".ends", ""]


# logic gates

def gates(sizing):
    n, p = sizing["logic"]["n"], sizing["logic"]["p"]
    cells = []

    cell = _Cell(name(sizing, "inverter"), "A Y VDD VSS")
    cell.add(_device("MP", "Y", "A", "VDD", PMOS_BODY, p))
    cell.add(_device("MN", "Y", "A", "VSS", NMOS_BODY, n))
    cells += cell.done()

    cell = _Cell(name(sizing, "nand2"), "A B Y VDD VSS")
    cell.add(_device("MPA", "Y", "A", "VDD", PMOS_BODY, p))
    cell.add(_device("MPB", "Y", "B", "VDD", PMOS_BODY, p))
    cell.add(_device("MNA", "Y", "A", "X", NMOS_BODY, n))
    cell.add(_device("MNB", "X", "B", "VSS", NMOS_BODY, n))
    cells += cell.done()

    cell = _Cell(name(sizing, "nor2"), "A B Y VDD VSS")
    cell.add(_device("MPA", "X", "A", "VDD", PMOS_BODY, p))
    cell.add(_device("MPB", "Y", "B", "X", PMOS_BODY, p))
    cell.add(_device("MNA", "Y", "A", "VSS", NMOS_BODY, n))
    cell.add(_device("MNB", "Y", "B", "VSS", NMOS_BODY, n))
    cells += cell.done()

    # Y = not (A1 and A2 or B)
    cell = _Cell(name(sizing, "aoi21"), "A1 A2 B Y VDD VSS")
    cell.add(_device("MPA1", "X", "A1", "VDD", PMOS_BODY, p))
    cell.add(_device("MPA2", "X", "A2", "VDD", PMOS_BODY, p))
    cell.add(_device("MPB", "Y", "B", "X", PMOS_BODY, p))
    cell.add(_device("MNA1", "Y", "A1", "Z", NMOS_BODY, n))
    cell.add(_device("MNA2", "Z", "A2", "VSS", NMOS_BODY, n))
    cell.add(_device("MNB", "Y", "B", "VSS", NMOS_BODY, n))
    cells += cell.done()
    return cells


def latch(sizing):
    """Transmission-gate latch, transparent while CLK is high. Q follows D and QB is its complement."""
    n, p = sizing["logic"]["n"], sizing["logic"]["p"]
    cell = _Cell(name(sizing, "latch"), "D CLK CLKB Q QB VDD VSS")
    cell.add(_device("MNI", "D", "CLK", "M", NMOS_BODY, n))
    cell.add(_device("MPI", "D", "CLKB", "M", PMOS_BODY, p))
    cell.add(_device("MP1", "QB", "M", "VDD", PMOS_BODY, p))
    cell.add(_device("MN1", "QB", "M", "VSS", NMOS_BODY, n))
    cell.add(_device("MP2", "Q", "QB", "VDD", PMOS_BODY, p))
    cell.add(_device("MN2", "Q", "QB", "VSS", NMOS_BODY, n))
    cell.add(_device("MNF", "Q", "CLKB", "M", NMOS_BODY, n))
    cell.add(_device("MPF", "Q", "CLK", "M", PMOS_BODY, p))
    return cell.done()


def driver(sizing):
    """Two skewed inverters: SWP is the complement of Q and SWN the complement of QB. QB leads Q by one
    inverter in the latch, so QB passes an always-on transmission gate first, which delays it by about as much."""
    n, p = sizing["logic"]["n"], sizing["logic"]["p"]
    up, down = sizing["logic"]["driver_up"], sizing["logic"]["driver_down"]
    cell = _Cell(name(sizing, "driver"), "Q QB SWP SWN VDD VSS")
    cell.add(_device("MNT", "QB", "VDD", "QD", NMOS_BODY, n))
    cell.add(_device("MPT", "QB", "VSS", "QD", PMOS_BODY, p))
    cell.add(_device("MPP", "SWP", "Q", "VDD", PMOS_BODY, up))
    cell.add(_device("MNP", "SWP", "Q", "VSS", NMOS_BODY, down))
    cell.add(_device("MPN", "SWN", "QD", "VDD", PMOS_BODY, up))
    cell.add(_device("MNN", "SWN", "QD", "VSS", NMOS_BODY, down))
    return cell.done()


# decoder

def _thermometer(cell, sizing, prefix, bits):
    """Add a binary-to-thermometer tree of the input bits (least significant first) to cell, and return the
    net of each line T1 .. T(2^bits - 1), where Tj is high when the input is at least j."""
    inverter, nand2, nor2 = name(sizing, "inverter"), name(sizing, "nand2"), name(sizing, "nor2")
    lines = {1: bits[0]}
    for level in range(2, len(bits) + 1):
        top, half = bits[level - 1], 2 ** (level - 1)
        following = {half: top}
        for line in range(1, 2 ** level):
            if line == half:
                continue
            below = lines[line] if line < half else lines[line - half]
            gate = nor2 if line < half else nand2
            inner, out = f"{prefix}{level}_{line}_N", f"{prefix}{level}_{line}"
            cell.add(f"X{prefix}G{level}_{line} {top} {below} {inner} VDD VSS {gate}")
            cell.add(f"X{prefix}I{level}_{line} {inner} {out} VDD VSS {inverter}")
            following[line] = out
        lines = following
    return lines


def decoder(sizing):
    """Row and column thermometer decoders, an AOI21 per unary segment, and the binary bits through as many
    inverter pairs as the deeper decoder has levels and an AOI21 wired as an inverter. Each output OFF_x is
    high when segment x is off."""
    unary_bits, binary_bits = sizing["segmentation"]["unary_bits"], sizing["segmentation"]["binary_bits"]
    rows, columns = logic.unary_split(unary_bits)
    segments = segment_names(sizing)
    cell = _Cell(name(sizing, "decoder"), f"{_data(sizing)} {_off_lines(sizing)} VDD VSS")
    aoi21, inverter = name(sizing, "aoi21"), name(sizing, "inverter")

    # thermometer lines, with the constant ends
    column_bits = [f"D{binary_bits + bit}" for bit in range(columns)]
    row_bits = [f"D{binary_bits + columns + bit}" for bit in range(rows)]
    row_lines = _thermometer(cell, sizing, "R", row_bits) if rows else {}
    column_lines = _thermometer(cell, sizing, "C", column_bits) if columns else {}
    row_lines.update({0: "VDD", 2 ** rows: "VSS"})
    column_lines.update({2 ** columns: "VSS"})

    # local decode: on when the row is above r, or at r with the column above c
    for segment in segments:
        if not segment.startswith("U"):
            continue
        index = int(segment[1:])
        row, column = divmod(index, 2 ** columns)
        cell.add(f"XL{segment} {row_lines[row]} {column_lines[column + 1]} {row_lines[row + 1]} OFF_{segment} "
                 f"VDD VSS {aoi21}")

    # binary path of matched depth
    levels = max(logic.decoder_levels(rows), logic.decoder_levels(columns))
    for bit in range(binary_bits):
        net = f"D{bit}"
        for stage in range(2 * levels):
            following = f"BD{bit}_{stage}"
            cell.add(f"XBI{bit}_{stage} {net} {following} VDD VSS {inverter}")
            net = following
        cell.add(f"XLB{bit} {net} VDD VSS OFF_B{bit} VDD VSS {aoi21}")
    return cell.done()


# clock buffer

def clock_buffer(sizing):
    """Inverter stages of growing size that make CLKB, and one more of the last size that makes CLKI from it.
    The two last stages open the latches with all their fingers and close them with a few, because a fast closing
    edge kicks every latch's output and so the switch gates. A stage of several fingers is that many devices or
    inverters in parallel."""
    clock, logic = sizing["clock_buffer"], sizing["logic"]
    stages, closing = clock["stages"], clock["closing_fingers"]
    inverter = name(sizing, "inverter")
    cell = _Cell(name(sizing, "clock"), "CLK CLKB CLKI VDD VSS")
    nets = ["CLK", *(f"C{index}" for index in range(1, len(stages))), "CLKB", "CLKI"]
    for index, fingers in enumerate(stages[:-1]):
        for finger in range(fingers):
            cell.add(f"XS{index}_{finger} {nets[index]} {nets[index + 1]} VDD VSS {inverter}")

    # CLKB falls to open, CLKI rises to open
    last, before = stages[-1], nets[-3]
    for finger in range(last):
        cell.add(_device(f"MBN{finger}", "CLKB", before, "VSS", NMOS_BODY, logic["n"]))
        cell.add(_device(f"MIP{finger}", "CLKI", "CLKB", "VDD", PMOS_BODY, logic["p"]))
    for finger in range(closing):
        cell.add(_device(f"MBP{finger}", "CLKB", before, "VDD", PMOS_BODY, logic["p"]))
        cell.add(_device(f"MIN{finger}", "CLKI", "CLKB", "VSS", NMOS_BODY, logic["n"]))
    return cell.done()


# bias and loads

def bias(sizing):
    """Reference fingers from IREF, whose gate net IREF biases every unit, and the cascode gate from a copy of
    one segment through a PMOS mirror into a wide lower diode and a copy of the segment cascode, held by a MOS
    capacitor."""
    unit, cascode = sizing["unit"], sizing["cascode"]
    reference, stack = sizing["reference"], sizing["cascode_bias"]
    finger = {**unit, "w_um": reference["w_um"], "l_um": reference["l_um"]}
    cell = _Cell(name(sizing, "bias"), "IREF VCAS VDD VSS")
    if reference["cascodes"]:
        cell.add("* cascoded reference: IREF through copies of the segment cascode into the units")
        for index in range(reference["units"]):
            cell.add(_device(f"MR{index}", "RD", "IREF", "VSS", NMOS_BODY, finger))
        for index in range(reference["cascodes"]):
            cell.add(_device(f"MRC{index}", "IREF", "VCAS", "RD", NMOS_BODY, cascode))
    else:
        for index in range(reference["units"]):
            cell.add(_device(f"MR{index}", "IREF", "IREF", "VSS", NMOS_BODY, finger))
    for index in range(stack["copy_units"]):
        cell.add(_device(f"MK{index}", "PD", "IREF", "VSS", NMOS_BODY, unit))
    mirror = stack["mirror"]
    for index in range(mirror.get("fingers", 1)):
        cell.add(_device(f"MPD{index}", "PD", "PD", "VDD", PMOS_BODY, mirror))
        cell.add(_device(f"MPO{index}", "VCAS", "PD", "VDD", PMOS_BODY, mirror))
    cell.add(_device("MT", "VCAS", "VCAS", "X", NMOS_BODY, cascode))
    diode = stack["diode"]
    for index in range(diode["fingers"]):
        cell.add(_device(f"MB{index}", "X", "X", "VSS", NMOS_BODY, diode))
    for index in range(stack["decoupling"]["fingers"]):
        cell.add(_device(f"MD{index}", "VSS", "VCAS", "VSS", NMOS_BODY, stack["decoupling"]))
    return cell.done()


def binary_stacks(sizing):
    """A cascode and switch pair for each binary segment, with the cascode that matches its current."""
    switch = sizing["switch"]
    cells = []
    for bit, cascode in enumerate(sizing["binary_cascodes"]):
        cell = _Cell(name(sizing, f"cascode_switch_b{bit}"), "S VCAS SWP SWN OUTP OUTN VSS")
        cell.add(_device("MC", "COM", "VCAS", "S", NMOS_BODY, cascode))
        cell.add(_device("MP", "OUTP", "SWP", "COM", NMOS_BODY, switch))
        cell.add(_device("MN", "OUTN", "SWN", "COM", NMOS_BODY, switch))
        cells += cell.done()
    return cells


def load(sizing):
    part = sizing["load"]
    cell = _Cell(name(sizing, "load"), "OUTP OUTN VLOAD")
    for label, net in (("RP", "OUTP"), ("RN", "OUTN")):
        cell.add(f"X{label} {net} VLOAD {part['device']} w={part['w_um']:.4g} l={part['l_um']:.4g}")
    return cell.done()


# top cell

def top(sizing, unit_cell, stack_cell):
    cell = _Cell(sizing["name"], ports(sizing))
    cell.add(f"XDECODER {_data(sizing)} {_off_lines(sizing)} VDD VSS {name(sizing, 'decoder')}")
    cell.add(f"XCLOCK CLK CLKB CLKI VDD VSS {name(sizing, 'clock')}")
    cell.add(f"XBIAS IREF VCAS VDD VSS {name(sizing, 'bias')}")
    cell.add(f"XLOAD OUTP OUTN VLOAD {name(sizing, 'load')}")
    for segment, units in segment_units(sizing).items():
        cell.add(f"XLATCH_{segment} OFF_{segment} CLKI CLKB Q_{segment} QB_{segment} VDD VSS {name(sizing, 'latch')}")
        cell.add(f"XDRIVER_{segment} Q_{segment} QB_{segment} SWP_{segment} SWN_{segment} VDD VSS "
                 f"{name(sizing, 'driver')}")
        stack = stack_cell if segment.startswith("U") else name(sizing, f"cascode_switch_b{segment[1:]}")
        cell.add(f"XSTACK_{segment} S_{segment} VCAS SWP_{segment} SWN_{segment} OUTP OUTN VSS {stack}")
        for index in range(units):
            cell.add(f"XUNIT_{segment}_{index} S_{segment} IREF VSS {unit_cell}")
    return cell.done()


def text(sizing, leaf_cells=None, unit_cell=None, stack_cell=None):
    """The whole schematic for benches and, once the top cell is drawn, for LVS: the drawn leaf cells, the
    periphery's cells and the top cell. Other leaf cells may stand in, for tests of the rest."""
    if leaf_cells is None:
        leaf_cells = [line for role in ("unit", "cascode_switch") for line in [*netlist.WRITERS[role](sizing), ""]]
        unit_cell, stack_cell = netlist.cell(sizing, "unit"), netlist.cell(sizing, "cascode_switch")
    lines = [f"* {sizing['name']}: generated by 'dacsizer netlist' from sizing.json; do not edit", *leaf_cells,
             *gates(sizing), *latch(sizing), *driver(sizing), *decoder(sizing), *clock_buffer(sizing), *bias(sizing),
             *binary_stacks(sizing), *load(sizing),
             *top(sizing, unit_cell, stack_cell)]
    whole = "\n".join(lines)
    netlist.check_no_multiplier(whole)
    return whole
