"""Reader of sizing.json for the netlist writer, the unit counter and the layout generators."""

import json
import math
from pathlib import Path

from ..files import read_text
from ..spec import SpecError, cell_name

PARTS = ("unit", "cascode", "switch")
LOGIC_ROLES = ("n", "p", "driver_up", "driver_down")


class SizingError(SpecError):
    pass


def _refuse_constant(constant):
    raise SizingError(f"{constant} is not a number that sizing.json may hold")


def read(path):
    path = Path(path)
    text = read_text(path, SizingError, "sizing.json", "no such file; run 'dacsizer size' first")
    try:
        sizing = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    check(sizing, path)
    return sizing


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def _whole(value, least):
    return not isinstance(value, bool) and isinstance(value, int) and value >= least


def _table(sizing, key, source):
    entry = sizing.get(key)
    if not isinstance(entry, dict):
        raise SizingError(f"{source}: missing '{key}'")
    return entry


def _part(entry, part, source):
    if not isinstance(entry, dict):
        raise SizingError(f"{source}: missing '{part}'")
    try:
        cell_name(entry.get("device"), f"{part}.device")
    except SpecError as error:
        raise SizingError(f"{source}: {error}") from None
    for key in ("w_um", "l_um"):
        if not positive(entry.get(key)):
            raise SizingError(f"{source}: {part}.{key} must be a positive number, got {entry.get(key)!r}")
    if not _whole(entry.get("fingers", 1), 1):
        raise SizingError(f"{source}: {part}.fingers must be a positive integer, got {entry.get('fingers')!r}")


def check(sizing, source="sizing.json"):
    """Refuse a sizing that would write a wrong netlist or layout, naming the first bad key."""
    if not isinstance(sizing, dict):
        raise SizingError(f"{source}: expected an object at the top")

    # block name
    try:
        cell_name(sizing.get("name"), "name")
    except SpecError as error:
        raise SizingError(f"{source}: {error}") from None

    # devices
    for part in PARTS:
        _part(sizing.get(part), part, source)

    # bits and their split
    bits = _table(sizing, "spec", source).get("bits")
    if not _whole(bits, 1):
        raise SizingError(f"{source}: spec.bits must be a positive integer, got {bits!r}")
    segmentation = _table(sizing, "segmentation", source)
    for key in ("unary_bits", "binary_bits"):
        if not _whole(segmentation.get(key), 0):
            raise SizingError(f"{source}: segmentation.{key} must be a whole number, got {segmentation.get(key)!r}")
    if segmentation["unary_bits"] + segmentation["binary_bits"] != bits:
        raise SizingError(f"{source}: segmentation splits {segmentation['unary_bits']} + "
                          f"{segmentation['binary_bits']} bits, not {bits}")

    # periphery
    reference = _table(sizing, "reference", source)
    for key, least in (("units", 1), ("cascodes", 0)):
        if not _whole(reference.get(key), least):
            raise SizingError(f"{source}: reference.{key} must be an integer of at least {least}, "
                              f"got {reference.get(key)!r}")
    for key in ("w_um", "l_um"):
        if not positive(reference.get(key)):
            raise SizingError(f"{source}: reference.{key} must be a positive number, got {reference.get(key)!r}")
    bias = _table(sizing, "cascode_bias", source)
    if not _whole(bias.get("copy_units"), 1):
        raise SizingError(f"{source}: cascode_bias.copy_units must be a positive integer, got {bias.get('copy_units')!r}")
    _part(bias.get("diode"), "cascode_bias.diode", source)
    _part(bias.get("mirror"), "cascode_bias.mirror", source)
    cascodes = sizing.get("binary_cascodes")
    if not isinstance(cascodes, list) or len(cascodes) != segmentation["binary_bits"]:
        raise SizingError(f"{source}: binary_cascodes must list one cascode for each of the "
                          f"{segmentation['binary_bits']} binary bits")
    for bit, entry in enumerate(cascodes):
        _part(entry, f"binary_cascodes[{bit}]", source)
    logic = _table(sizing, "logic", source)
    for role in LOGIC_ROLES:
        _part(logic.get(role), f"logic.{role}", source)
    _part(sizing.get("load"), "load", source)

    # array
    array = sizing.get("array")
    if not isinstance(array, dict):
        raise SizingError(f"{source}: missing 'array'")
    for key, least in (("rows", 1), ("columns", 1), ("dummy_rings", 0)):
        if not _whole(array.get(key), least):
            raise SizingError(f"{source}: array.{key} must be an integer of at least {least}, got {array.get(key)!r}")
    return sizing
