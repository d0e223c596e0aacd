import copy
import json
import re

import pytest

from dacsizer import spice
from dacsizer.current_steering import block, logic
from dacsizer.process import Process
from conftest import CASES, ROOT

SIZING = json.loads((CASES / "sizing_dac10.json").read_text())
GATES = {
    "inverter": lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nor2": lambda a, b: not (a or b),
    "aoi21": lambda a1, a2, b: not (a1 and a2 or b),
}


def split(unary_bits, binary_bits):
    sizing = copy.deepcopy(SIZING)
    sizing["spec"]["bits"] = unary_bits + binary_bits
    sizing["segmentation"].update(unary_bits=unary_bits, binary_bits=binary_bits)
    sizing["binary_cascodes"] = [sizing["cascode"]] * binary_bits
    return sizing


def subcircuits(text):
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            current = found.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line.startswith("X"):
            current["lines"].append(line.split())
    return found


def decoder_gates(sizing):
    """The decoder's gate instances in the written netlist, each as its words."""
    cells = subcircuits(block.text(sizing, [], "unit", "stack"))
    return cells[block.name(sizing, "decoder")]["lines"]


def evaluate_decoder(sizing, code, gates=None):
    """Logic levels of the decoder's outputs at a code, from its gate instances in the written netlist, or from
    gates already read from it."""
    bits = sizing["spec"]["bits"]
    levels = {"VDD": True, "VSS": False, **{f"D{bit}": bool(code >> bit & 1) for bit in range(bits)}}
    pending = list(gates or decoder_gates(sizing))
    while pending:
        remaining = []
        for words in pending:
            kind = words[-1].removeprefix(f"{sizing['name']}_")
            inputs, output = words[1:-4], words[-4]
            if all(net in levels for net in inputs):
                levels[output] = GATES[kind](*(levels[net] for net in inputs))
            else:
                remaining.append(words)
        assert len(remaining) < len(pending), "the decoder has a loop or an undriven net"
        pending = remaining
    return {segment: not levels[f"OFF_{segment}"] for segment in block.segment_names(sizing)}


def expected_on(sizing, code):
    binary_bits = sizing["segmentation"]["binary_bits"]
    level = code >> binary_bits
    return {segment: (int(segment[1:]) < level if segment.startswith("U") else bool(code >> int(segment[1:]) & 1))
            for segment in block.segment_names(sizing)}


@pytest.mark.parametrize("unary_bits, binary_bits", [(6, 4), (5, 5), (7, 3), (3, 5), (2, 2), (1, 3), (0, 4), (4, 0)])
def test_decoder_turns_on_the_segments_of_every_code(unary_bits, binary_bits):
    sizing = split(unary_bits, binary_bits)
    units, gates = block.segment_units(sizing), decoder_gates(sizing)
    for code in range(2 ** (unary_bits + binary_bits)):
        on = evaluate_decoder(sizing, code, gates)
        assert on == expected_on(sizing, code), code
        assert sum(units[segment] for segment, value in on.items() if value) == code


def test_a_swapped_column_line_is_caught_by_the_decoder_evaluation(monkeypatch):
    original = block._thermometer

    def swapped(cell, sizing, prefix, bits):
        lines = original(cell, sizing, prefix, bits)
        if prefix == "C":
            lines[1], lines[2] = lines[2], lines[1]
        return lines

    monkeypatch.setattr(block, "_thermometer", swapped)
    sizing = split(6, 4)
    gates = decoder_gates(sizing)
    assert any(evaluate_decoder(sizing, code, gates) != expected_on(sizing, code) for code in range(1024))


@pytest.mark.parametrize("unary_bits, binary_bits", [(6, 4), (5, 5), (7, 3), (1, 3), (0, 4)])
def test_digital_devices_match_the_area_estimates_count(unary_bits, binary_bits):
    sizing = split(unary_bits, binary_bits)
    cells = subcircuits(block.text(sizing, [], "unit", "stack"))
    devices = {name: len([words for words in cell["lines"] if "_g5v0d10v5" in words[-3]])
               for name, cell in cells.items()}
    counts = {name: sum(devices.get(words[-1], 0) for words in cell["lines"]) for name, cell in cells.items()}
    segments = len(block.segment_names(sizing))
    clock = devices[block.name(sizing, "clock")] + counts[block.name(sizing, "clock")]
    expected = logic.digital_devices(unary_bits, binary_bits, sizing["clock_buffer"])
    assert counts[block.name(sizing, "decoder")] == (expected["row_decoder"] + expected["column_decoder"]
                                                     + expected["local_decode"] + expected["binary_delay"])
    assert segments * devices[block.name(sizing, "latch")] == expected["latches"]
    assert segments * devices[block.name(sizing, "driver")] == expected["drivers"]
    assert clock == expected["clock"]


def test_every_unit_source_is_its_own_instance():
    text = block.text(SIZING)
    top = subcircuits(text)["dac10"]["lines"]
    units = [words for words in top if words[-1] == "dac10_unit"]
    assert len(units) == 1023
    assert len({words[0] for words in units}) == 1023
    assert not re.search(r"(?im)^X.*\bm(ult)?\s*=", text)
    per_segment = {}
    for words in units:
        per_segment[words[1]] = per_segment.get(words[1], 0) + 1
    assert per_segment == {f"S_{segment}": count for segment, count in block.segment_units(SIZING).items()}


def test_no_ideal_element_in_the_block():
    text = block.text(SIZING)
    elements = {line.split()[0][0].upper() for line in text.splitlines() if line and line[0] not in "*."}
    assert elements == {"X"}
    kit = {word for line in text.splitlines() if line.startswith("X") for word in line.split()
           if word.startswith("sky130_fd_pr__")}
    assert kit == {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_generic_po"}


def test_ports_follow_the_bits():
    assert block.ports(split(3, 5)) == "D7 D6 D5 D4 D3 D2 D1 D0 CLK IREF OUTP OUTN VLOAD VDD VSS"


# ngspice

def _gate_deck(sizing, corner, vdd):
    lines = [f"* gates of {sizing['name']} at {corner['process']}", *spice.model_lines(corner),
             f".temp {corner['temp']}", *block.gates(sizing), f"vdd vdd 0 {vdd}", "vss vss 0 0",
             "va a 0 0", "vb b 0 0", "vc c 0 0",
             f"xinv a yinv vdd vss {block.name(sizing, 'inverter')}",
             f"xnand a b ynand vdd vss {block.name(sizing, 'nand2')}",
             f"xnor a b ynor vdd vss {block.name(sizing, 'nor2')}",
             f"xaoi a b c yaoi vdd vss {block.name(sizing, 'aoi21')}", ".control"]
    for code in range(8):
        lines += [f"alter va dc={vdd * (code & 1)}", f"alter vb dc={vdd * (code >> 1 & 1)}",
                  f"alter vc dc={vdd * (code >> 2 & 1)}", "op",
                  "print v(yinv) v(ynand) v(ynor) v(yaoi)"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("corner_name", ["ss_hot", "ff_cold"])
def test_gates_switch_rail_to_rail_in_ngspice(corner_name, tmp_path):
    corner = Process.load(ROOT / "process/sky130_g5v0d10v5.json").corners[corner_name]
    vdd = corner["vdd"]
    output = spice.run(_gate_deck(SIZING, corner, vdd), tmp_path)
    values = [float(value) for value in re.findall(r"^v\(y\w+\) = (\S+)", output, re.M)]
    assert len(values) == 32
    for code in range(8):
        a, b, c = bool(code & 1), bool(code >> 1 & 1), bool(code >> 2 & 1)
        wanted = [GATES["inverter"](a), GATES["nand2"](a, b), GATES["nor2"](a, b), GATES["aoi21"](a, b, c)]
        for value, level in zip(values[4 * code:4 * code + 4], wanted):
            assert abs(value - (vdd if level else 0)) < 0.01 * vdd
