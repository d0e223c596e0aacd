"""Counts the unit sources of an extracted unit array against the array in sizing.json."""

import re
from pathlib import Path

from ..files import read_text
from .netlist import NetlistError, cell

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}
TOLERANCE = 0.01


def devices(text, where):
    """(name, nodes, model, parameters) of each X card, with continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())

    found = []
    for card in cards:
        if not card.upper().startswith("X"):
            continue
        words = re.sub(r"\s*=\s*", "=", card).split()
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6:
            raise NetlistError(f"{where}: can't read the device card '{card[:80]}'")
        parameters = {}
        for word in words[6:]:
            name, _, value = word.partition("=")
            number = NUMBER.fullmatch(value)
            if not name or not number or number[2].lower() not in SCALE:
                raise NetlistError(f"{where}: can't read {word} in '{card[:80]}'")
            parameters[name.lower()] = float(number[1]) * SCALE[number[2].lower()]
        found.append((plain[0], plain[1:5], plain[5], parameters))
    return found


def check(netlist_path, sizing):
    """Lines describing each fault; none when the extracted array holds one device per unit source and dummy.

    An extractor that merged parallel units into one device, or gave one a multiplier, would let them
    share one mismatch draw in every bench that simulates the extracted netlist.
    """
    path = Path(netlist_path)
    text = read_text(path, NetlistError, "a netlist")
    array_cell = cell(sizing, "unit_array")
    if f".subckt {array_cell.lower()} " not in text.lower().replace("\t", " "):
        raise NetlistError(f"{path}: no subcircuit {array_cell}")
    unit, array = sizing["unit"], sizing["array"]
    expected = array["rows"] * array["columns"]
    rings = array["dummy_rings"]
    dummies = (array["rows"] + 2 * rings) * (array["columns"] + 2 * rings) - expected

    faults, active, idle = [], [], []
    for name, (drain, gate, source, body), model, parameters in devices(text, path):
        if model != unit["device"]:
            faults.append(f"{name}: model {model} is not the unit's {unit['device']}")
            continue
        if parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
            faults.append(f"{name}: carries a multiplier, so its units would share one mismatch draw")
        (active if gate == "VBIAS" else idle).append(name)

        # size of units and dummies
        width, length = parameters.get("w"), parameters.get("l")
        if width is None or length is None:
            faults.append(f"{name}: no w or l")
        elif abs(width / unit["w_um"] - 1) > TOLERANCE or abs(length / unit["l_um"] - 1) > TOLERANCE:
            faults.append(f"{name}: w={width:g} l={length:g} is not one unit (w={unit['w_um']:g} l={unit['l_um']:g})")

    if len(active) != expected:
        faults.append(f"{len(active)} unit sources on VBIAS, where the array has {expected}")
    if len(idle) != dummies:
        faults.append(f"{len(idle)} dummy units, where {rings} ring(s) hold {dummies}")
    return faults, f"{len(active)} unit sources and {len(idle)} dummies, one device each"
