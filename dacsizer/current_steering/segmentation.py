"""Area of each split of the bits into unary and binary segments, and the choice among the splits.

The analog area of a split is the drawn footprint of its unit sources, segment stacks and reference, each
device estimated as (W + a)(L + b) with a and b fitted to the project's drawn cells. The digital area is an
estimate from the device count of the periphery, because no logic cell is drawn yet. The tool takes the split
that the specification pins, or else the least total area of the splits that size."""

import dataclasses

from . import mismatch
from .devices import Part
from .logic import digital_devices
from ..spec import SpecError

# Solved so that the footprints give the signed-off areas of dac10_unit and dac10_cascode_switch exactly
FOOTPRINT_WIDTH_UM = 1.529
FOOTPRINT_LENGTH_UM = 1.48
# An estimate: a 5 V CMOS inverter pair on about a 1.6 um x 5.3 um slice, with routing
LOGIC_DEVICE_UM2 = 8.0

PARTS = ("units", "stacks", "reference", "digital")
ESTIMATED = ("digital",)


def footprint_um2(part):
    return (part.w_um + FOOTPRINT_WIDTH_UM) * (part.l_um + FOOTPRINT_LENGTH_UM)


@dataclasses.dataclass(frozen=True)
class Area:
    units: float
    stacks: float
    reference: float
    digital: float
    digital_devices: int

    @property
    def total(self):
        return self.units + self.stacks + self.reference + self.digital


def area(units, segments, unit, cascode, switch, reference, clock):
    """Area of the unit sources, of a cascode and switch pair per segment, of the reference's fingers and
    cascodes, and of the digital periphery with its clock buffer."""
    devices = sum(digital_devices(segments.unary_bits, segments.binary_bits, clock).values())
    return Area(units=units * footprint_um2(unit),
                stacks=segments.count * (footprint_um2(cascode) + 2 * footprint_um2(switch)),
                reference=(reference["units"] * footprint_um2(Part(reference["w_um"], reference["l_um"]))
                           + reference["cascodes"] * footprint_um2(cascode)),
                digital=devices * LOGIC_DEVICE_UM2,
                digital_devices=devices)


@dataclasses.dataclass(frozen=True)
class Candidate:
    """One split of the bits, sized with its reference, periphery and area, or refused with the reason. also is
    the reason of a later check that refuses the split as well, where the first check's refusal hid it."""

    segments: object
    inl_target: float
    dnl_target: float
    split: object = None
    sigmas: dict = None
    reference: dict = None
    area: Area = None
    periphery: dict = None
    reason: str = None
    also: str = None

    @property
    def binary_bits(self):
        return self.segments.binary_bits

    @property
    def sized(self):
        return self.reason is None

    @property
    def set_by(self):
        return "error.inl_lsb" if self.inl_target <= self.dnl_target else "error.dnl_lsb"


def _key(reason):
    return reason.split(": ", 1)[0]


def _ordered(keys):
    return ", ".join(sorted(set(keys), key=keys.index))


def refusal(spec, candidates):
    """One line for a specification refused at every split, naming the key that refuses the most splits. A split
    that a later check refuses as well counts for both keys, and the example is a split that the key refused
    first where there is one."""
    refusers = [[_key(candidate.reason)] + ([_key(candidate.also)] if candidate.also else [])
                for candidate in candidates]
    counted = [key for found in refusers for key in found]
    key = max(counted, key=counted.count)
    examples = ([(candidate, candidate.reason) for candidate in candidates if _key(candidate.reason) == key]
                + [(candidate, candidate.also) for candidate in candidates
                   if candidate.also and _key(candidate.also) == key])
    example, reason = examples[0]
    refused = [found for found in refusers if key in found]
    before = [found[0] for found in refused if found[0] != key]
    rest = [found[0] for found in refusers if key not in found]
    parts = [f"{len(refused)} of {len(candidates)} by this key"] if rest else []
    if before:
        parts.append(f"{len(before)} of them also by {_ordered(before)}")
    share = "".join(f", {part}" for part in parts)
    if rest:
        share += f"{',' if before else ''} and the rest by {_ordered(rest)}"
    return (f"{spec.path}: {key}: every split of the {spec.bits} bits is refused{share}; at {example.binary_bits} "
            f"binary bits, {reason.split(': ', 1)[1]}")


def choose(spec, candidates):
    """The split that the specification pins, or the least total area of the splits that size."""
    if spec.binary_bits is not None:
        pinned = {candidate.binary_bits: candidate for candidate in candidates}[spec.binary_bits]
        if not pinned.sized:
            raise SpecError(f"{spec.path}: {pinned.reason}")
        return pinned
    sized = [candidate for candidate in candidates if candidate.sized]
    if not sized:
        raise SpecError(refusal(spec, candidates))
    return min(sized, key=lambda candidate: (candidate.area.total, candidate.binary_bits))


def _size(part):
    return {"w_um": part.w_um, "l_um": part.l_um}


def _areas(measured):
    return {**{name: round(getattr(measured, name), 1) for name in PARTS}, "total": round(measured.total, 1)}


def row(spec, candidate, chosen):
    """One split as the table of sizing.json holds it."""
    segments = candidate.segments
    entry = {
        "binary_bits": segments.binary_bits,
        "unary_bits": segments.unary_bits,
        "segments": segments.count,
        "units_per_segment": segments.largest_units,
        "sigma_inl_target_pct": round(100 * candidate.inl_target, 4),
        "sigma_dnl_target_pct": round(100 * candidate.dnl_target, 4),
        "sigma_unit_target_pct": round(100 * min(candidate.inl_target, candidate.dnl_target), 4),
        "target_set_by": candidate.set_by,
        "pinned": segments.binary_bits == spec.binary_bits,
        "chosen": candidate is chosen,
    }
    if not candidate.sized:
        entry["refused"] = candidate.reason
        return entry
    split, sigmas, measured = candidate.split, candidate.sigmas, candidate.area
    governing = max(sigmas, key=sigmas.get)
    sigma = sigmas[governing]
    entry.update({
        "unit": _size(split.unit),
        "cascode": _size(split.cascode),
        "switch": _size(split.switch),
        "governing_corner": governing,
        "sigma_unit_pct": round(100 * sigma, 4),
        "inl_yield": round(mismatch.inl_yield(sigma, spec.units, spec.mismatch_inl_lsb), 6),
        "dnl_yield": round(mismatch.dnl_yield(sigma, segments.unary_bits, segments.binary_bits,
                                              spec.mismatch_dnl_lsb), 6),
        "reference_units": candidate.reference["units"],
        "reference_cascodes": candidate.reference["cascodes"],
        "digital_devices": measured.digital_devices,
        "area_um2": _areas(measured),
        "estimate": {name: name in ESTIMATED for name in PARTS},
    })
    return entry


def section(spec, candidates, chosen):
    """The segmentation entry of sizing.json: the chosen split, how it was chosen, the area model and every
    split."""
    segments = chosen.segments
    return {
        "unary_bits": segments.unary_bits,
        "binary_bits": segments.binary_bits,
        "unary_segments": segments.unary,
        "segments": segments.count,
        "units_per_segment": segments.largest_units,
        "chosen_by": "segmentation.binary_bits" if spec.binary_bits is not None else "least total area",
        "area_um2": _areas(chosen.area),
        "area_model": {"footprint": "(w_um + footprint_width_um) x (l_um + footprint_length_um) per device",
                       "footprint_width_um": FOOTPRINT_WIDTH_UM, "footprint_length_um": FOOTPRINT_LENGTH_UM,
                       "fitted_to": ["dac10_unit", "dac10_cascode_switch"],
                       "logic_device_um2": LOGIC_DEVICE_UM2, "estimated": list(ESTIMATED)},
        "splits": [row(spec, candidate, chosen) for candidate in candidates],
    }
