"""Block specification as the designer writes it in specs/NAME.toml."""

import dataclasses
import tomllib
from pathlib import Path

KITS = ("sky130A",)


class SpecError(ValueError):
    """A specification the tool refuses; the message is one line naming the key."""


@dataclasses.dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    kit: str
    process: Path
    bits: int
    full_scale_ma: float
    full_scale_tolerance_pct: float
    load_ohm: float
    load_mismatch_pct: float
    vdd_v: float
    binary_bits: int
    inl_lsb: float
    dnl_lsb: float
    impedance_lsb: float
    gradient_inl_lsb: float
    gradient_dnl_lsb: float
    samples: int
    all_pass: float
    gate_drop_v: float
    iref_ua: float
    iref_share_pct: float
    reference_mismatch_share_pct: float
    source_device: str
    switch_device: str

    @property
    def units(self):
        return 2 ** self.bits - 1

    @property
    def unit_current_a(self):
        return self.full_scale_ma * 1e-3 / self.units

    @property
    def mismatch_inl_lsb(self):
        return self.inl_lsb - self.impedance_lsb - self.gradient_inl_lsb

    @property
    def mismatch_dnl_lsb(self):
        return self.dnl_lsb - self.impedance_lsb - self.gradient_dnl_lsb

    @property
    def corner_share_pct(self):
        """Share of the full-scale tolerance left for the mirror ratio and the corners."""
        return self.full_scale_tolerance_pct - self.iref_share_pct - self.reference_mismatch_share_pct


def _get(table, key, path):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{path}: {key}: missing")
        node = node[part]
    return node


def _number(table, key, path, low=None, high=None, strict=False, integer=False):
    value = _get(table, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        kind = "a whole number" if integer else "a number"
        raise SpecError(f"{path}: {key}: {value!r} is not {kind}")
    if strict and not (low < value < high):
        raise SpecError(f"{path}: {key}: {value} is not strictly between {low:g} and {high:g}")
    if low is not None and value < low or high is not None and value > high:
        span = f"{low:g} to {high:g}" if high is not None else f"at least {low:g}"
        raise SpecError(f"{path}: {key}: {value} is outside {span}")
    return value


def _text(table, key, path):
    value = _get(table, key, path)
    if not isinstance(value, str) or not value:
        raise SpecError(f"{path}: {key}: {value!r} is not a name")
    return value


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None

    kit = _text(table, "kit", path)
    if kit not in KITS:
        raise SpecError(f"{path}: kit: {kit} is not a kit on this machine ({', '.join(KITS)})")
    bits = _number(table, "dac.bits", path, 4, 14, integer=True)
    binary_bits = _number(table, "segmentation.binary_bits", path, 0, bits, integer=True)

    block = Spec(
        path=path,
        name=_text(table, "name", path),
        kit=kit,
        process=Path(_text(table, "process", path)),
        bits=bits,
        full_scale_ma=_number(table, "dac.full_scale_ma", path, 0, 1e3, strict=True),
        full_scale_tolerance_pct=_number(table, "dac.full_scale_tolerance_pct", path, 0, 100, strict=True),
        load_ohm=_number(table, "dac.load_ohm", path, 0, 1e6, strict=True),
        load_mismatch_pct=_number(table, "dac.load_mismatch_pct", path, 0, 100),
        vdd_v=_number(table, "dac.vdd_v", path, 0, 10, strict=True),
        binary_bits=binary_bits,
        inl_lsb=_number(table, "error.inl_lsb", path, 0, 1e3, strict=True),
        dnl_lsb=_number(table, "error.dnl_lsb", path, 0, 1, strict=True),
        impedance_lsb=_number(table, "error.impedance_lsb", path, 0, 1e3),
        gradient_inl_lsb=_number(table, "error.gradient_inl_lsb", path, 0, 1e3),
        gradient_dnl_lsb=_number(table, "error.gradient_dnl_lsb", path, 0, 1e3),
        samples=_number(table, "yield.samples", path, 1, 10_000, integer=True),
        all_pass=_number(table, "yield.target", path, 0, 1, strict=True),
        gate_drop_v=_number(table, "driver.high_drop_v", path, 0, 1),
        iref_ua=_number(table, "bias.iref_ua", path, 0, 1e4, strict=True),
        iref_share_pct=_number(table, "bias.iref_share_pct", path, 0, 100),
        reference_mismatch_share_pct=_number(table, "bias.mismatch_share_pct", path, 0, 100, strict=True),
        source_device=_text(table, "devices.source", path),
        switch_device=_text(table, "devices.switch", path),
    )

    # shares against their limits
    if block.mismatch_inl_lsb <= 0:
        raise SpecError(f"{path}: error.inl_lsb: the impedance and gradient shares "
                        f"({block.impedance_lsb:g} + {block.gradient_inl_lsb:g} LSB) leave nothing of "
                        f"{block.inl_lsb:g} LSB for mismatch")
    if block.mismatch_dnl_lsb <= 0:
        raise SpecError(f"{path}: error.dnl_lsb: the impedance and gradient shares "
                        f"({block.impedance_lsb:g} + {block.gradient_dnl_lsb:g} LSB) leave nothing of "
                        f"{block.dnl_lsb:g} LSB for mismatch")
    if block.corner_share_pct <= 0:
        raise SpecError(f"{path}: dac.full_scale_tolerance_pct: the IREF and mismatch shares "
                        f"({block.iref_share_pct:g} + {block.reference_mismatch_share_pct:g} %) leave nothing of "
                        f"{block.full_scale_tolerance_pct:g} % for the ratio and the corners")
    return block
