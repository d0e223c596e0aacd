"""Reader of sizing.json for the netlist writer, the unit counter and the layout generators."""

import json
import math
from pathlib import Path

from ..files import read_text
from ..spec import SpecError, cell_name

PARTS = ("unit", "cascode", "switch")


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


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def _whole(value, least):
    return not isinstance(value, bool) and isinstance(value, int) and value >= least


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
        entry = sizing.get(part)
        if not isinstance(entry, dict):
            raise SizingError(f"{source}: missing '{part}'")
        try:
            cell_name(entry.get("device"), f"{part}.device")
        except SpecError as error:
            raise SizingError(f"{source}: {error}") from None
        for key in ("w_um", "l_um"):
            if not _positive(entry.get(key)):
                raise SizingError(f"{source}: {part}.{key} must be a positive number, got {entry.get(key)!r}")
        if not _whole(entry.get("fingers", 1), 1):
            raise SizingError(f"{source}: {part}.fingers must be a positive integer, got {entry.get('fingers')!r}")

    # array
    array = sizing.get("array")
    if not isinstance(array, dict):
        raise SizingError(f"{source}: missing 'array'")
    for key, least in (("rows", 1), ("columns", 1), ("dummy_rings", 0)):
        if not _whole(array.get(key), least):
            raise SizingError(f"{source}: array.{key} must be an integer of at least {least}, got {array.get(key)!r}")
    return sizing
