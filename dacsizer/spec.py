"""Block specification as the designer writes it in specs/NAME.toml."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from .files import read_text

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
    update_rate_msps: float
    settling_ns: float
    full_scale_ma: float
    full_scale_tolerance_pct: float
    load_ohm: float
    load_pf: float
    load_mismatch_pct: float
    # None leaves the split of the bits to the segmentation search
    binary_bits: int | None
    inl_lsb: float
    dnl_lsb: float
    impedance_lsb: float
    gradient_inl_lsb: float
    gradient_dnl_lsb: float
    carry_dnl_lsb: float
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
        return self.dnl_lsb - self.impedance_lsb - self.gradient_dnl_lsb - self.carry_dnl_lsb

    @property
    def period_ns(self):
        return 1e3 / self.update_rate_msps

    @property
    def corner_share_pct(self):
        """Share of the full-scale tolerance left for the mirror ratio and the corners."""
        return self.full_scale_tolerance_pct - self.iref_share_pct - self.reference_mismatch_share_pct


# The dynamic bench judges settling up to this long before the next clock edge
WINDOW_MARGIN_NS = 0.5

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def cell_name(value, key):
    """A plain cell name, since names become file and subcircuit names."""
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise SpecError(f"{key}: {value!r} is not a plain cell name (a letter, then letters, digits or _)")
    return value


# Every key the specification knows, the optional ones too
KEYS = (
    "name", "kit", "process",
    "dac.bits", "dac.update_rate_msps", "dac.settling_ns", "dac.full_scale_ma", "dac.full_scale_tolerance_pct",
    "dac.load_ohm", "dac.load_pf", "dac.load_mismatch_pct",
    "segmentation.binary_bits",
    "error.inl_lsb", "error.dnl_lsb", "error.impedance_lsb", "error.gradient_inl_lsb", "error.gradient_dnl_lsb",
    "error.carry_dnl_lsb",
    "yield.samples", "yield.target",
    "driver.high_drop_v",
    "bias.iref_ua", "bias.iref_share_pct", "bias.mismatch_share_pct",
    "devices.source", "devices.switch",
)
TABLES = {key.rpartition(".")[0] for key in KEYS} - {""}


def _check_keys(table, path, prefix=""):
    """Refuse the first key, in the file's order, that the specification does not know."""
    for key, value in table.items():
        dotted = f"{prefix}{key}"
        if dotted in KEYS:
            continue
        if dotted not in TABLES:
            raise SpecError(f"{path}: {dotted}: not a key of the specification")
        if not isinstance(value, dict):
            raise SpecError(f"{path}: {dotted}: {value!r} is not a table")
        _check_keys(value, path, dotted + ".")


class Reader:
    """Reads keys from the parsed table, naming the key in every refusal."""

    def __init__(self, table, path):
        self.table, self.path = table, path

    def value(self, key):
        """The key's value, or None where the file leaves it out; TOML has no null of its own."""
        node = self.table
        for part in key.split("."):
            node = node.get(part)
            if node is None:
                return None
        return node

    def has(self, key):
        return self.value(key) is not None

    def get(self, key):
        value = self.value(key)
        if value is None:
            raise SpecError(f"{self.path}: {key}: missing")
        return value

    def number(self, key, low=None, high=None, strict=False, integer=False):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
            kind = "a whole number" if integer else "a number"
            raise SpecError(f"{self.path}: {key}: {value!r} is not {kind}")
        if not math.isfinite(value):
            raise SpecError(f"{self.path}: {key}: {value} is not a finite number")
        if strict and not (low < value < high):
            raise SpecError(f"{self.path}: {key}: {value} is not strictly between {low:g} and {high:g}")
        if low is not None and value < low or high is not None and value > high:
            span = f"{low:g} to {high:g}" if high is not None else f"at least {low:g}"
            raise SpecError(f"{self.path}: {key}: {value} is outside {span}")
        return value

    def text(self, key):
        value = self.get(key)
        if not isinstance(value, str) or not value:
            raise SpecError(f"{self.path}: {key}: {value!r} is not a name")
        return value

    def name(self, key):
        try:
            return cell_name(self.get(key), key)
        except SpecError as error:
            raise SpecError(f"{self.path}: {error}") from None


def _parse(path):
    text = read_text(path, SpecError, "a specification")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None


def load(path):
    path = Path(path)
    table = _parse(path)
    _check_keys(table, path)
    read = Reader(table, path)

    kit = read.text("kit")
    if kit not in KITS:
        raise SpecError(f"{path}: kit: {kit} is not a kit on this machine ({', '.join(KITS)})")
    bits = read.number("dac.bits", 4, 14, integer=True)
    rate = read.number("dac.update_rate_msps", 0, 1e4, strict=True)
    window = 1e3 / rate - WINDOW_MARGIN_NS
    if window <= 0:
        raise SpecError(f"{path}: dac.update_rate_msps: {rate:g} MS/s leaves no settling window, since the bench "
                        f"judges settling up to {WINDOW_MARGIN_NS:g} ns before the next edge")
    settling = window
    if read.has("dac.settling_ns"):
        settling = read.number("dac.settling_ns", 0, 1e6, strict=True)
        if settling > window + 1e-12:
            raise SpecError(f"{path}: dac.settling_ns: {settling:g} ns is past the bench's window of {window:g} ns, "
                            f"the update period less {WINDOW_MARGIN_NS:g} ns")
    binary_bits = (read.number("segmentation.binary_bits", 0, bits, integer=True)
                   if read.has("segmentation.binary_bits") else None)

    block = Spec(
        path=path,
        name=read.name("name"),
        kit=kit,
        process=path.parent / read.text("process"),
        bits=bits,
        update_rate_msps=rate,
        settling_ns=settling,
        full_scale_ma=read.number("dac.full_scale_ma", 0, 1e3, strict=True),
        full_scale_tolerance_pct=read.number("dac.full_scale_tolerance_pct", 0, 100, strict=True),
        load_ohm=read.number("dac.load_ohm", 0, 1e6, strict=True),
        load_pf=read.number("dac.load_pf", 0, 1e6),
        load_mismatch_pct=read.number("dac.load_mismatch_pct", 0, 100),
        binary_bits=binary_bits,
        inl_lsb=read.number("error.inl_lsb", 0, 1e3, strict=True),
        dnl_lsb=read.number("error.dnl_lsb", 0, 1, strict=True),
        impedance_lsb=read.number("error.impedance_lsb", 0, 1e3),
        gradient_inl_lsb=read.number("error.gradient_inl_lsb", 0, 1e3),
        gradient_dnl_lsb=read.number("error.gradient_dnl_lsb", 0, 1e3),
        carry_dnl_lsb=read.number("error.carry_dnl_lsb", 0, 1e3),
        samples=read.number("yield.samples", 1, 10_000, integer=True),
        all_pass=read.number("yield.target", 0, 1, strict=True),
        gate_drop_v=read.number("driver.high_drop_v", 0, 1),
        iref_ua=read.number("bias.iref_ua", 0, 1e4, strict=True),
        iref_share_pct=read.number("bias.iref_share_pct", 0, 100),
        reference_mismatch_share_pct=read.number("bias.mismatch_share_pct", 0, 100, strict=True),
        source_device=read.name("devices.source"),
        switch_device=read.name("devices.switch"),
    )

    # shares against their limits
    if block.mismatch_inl_lsb <= 0:
        raise SpecError(f"{path}: error.inl_lsb: the impedance and gradient shares "
                        f"({block.impedance_lsb:g} + {block.gradient_inl_lsb:g} LSB) leave nothing of "
                        f"{block.inl_lsb:g} LSB for mismatch")
    if block.mismatch_dnl_lsb <= 0:
        raise SpecError(f"{path}: error.dnl_lsb: the impedance, gradient and carry shares "
                        f"({block.impedance_lsb:g} + {block.gradient_dnl_lsb:g} + {block.carry_dnl_lsb:g} LSB) leave "
                        f"nothing of {block.dnl_lsb:g} LSB for mismatch")
    if block.corner_share_pct <= 0:
        raise SpecError(f"{path}: dac.full_scale_tolerance_pct: the IREF and mismatch shares "
                        f"({block.iref_share_pct:g} + {block.reference_mismatch_share_pct:g} %) leave nothing of "
                        f"{block.full_scale_tolerance_pct:g} % for the ratio and the corners")
    return block
