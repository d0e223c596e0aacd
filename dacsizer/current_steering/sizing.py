"""Sizes the unit current source, each segment's cascode and switch pair, and the reference mirror, at every
split of the bits into unary and binary segments."""

import dataclasses
import functools
import math

import numpy as np

from . import bias, mismatch, segmentation, timing
from .devices import (MISMATCH_SIGMAS, SATURATION_MARGIN_V, SOLVER_STEPS, SOLVER_TOLERANCE_V, Part, operating_point,
                      switch_bias, threshold_shifts, threshold_sigma_v, unit_current_at)
from ..process import ProcessError
from ..spec import WINDOW_MARGIN_NS, SpecError

# Unit width floor in kit minimum widths, so that a half-width unit still falls in a model bin
WIDTH_FLOOR = 2

UNIT_WIDTH_STEPS = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
LENGTH_GRID_UM = 0.05
LENGTH_STEP = 1.25
VSB_STEP_V = 0.05
CASCODE_LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
CASCODE_WIDTHS_UM = (0.84, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
SWITCH_WIDTHS_UM = (0.84, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
# How far below zero the stack search's quick margin figures may fall before a stack is dropped. The quick
# bound has read up to 32 mV below the solved margins at ff_cold.
BOUND_SLACK_V = 0.05
MONTE_CARLO_DRAWS = 10_000
REFERENCE_WIDTH_GRID_UM = 0.005
BOLTZMANN_OVER_CHARGE = 8.617333e-5
# A wider unit adds drain capacitance at the cascode's source and hardly moves the cascode's bias, so a pair
# whose settling misses the limit by more than this share with one unit is not solved again with a wider one.
# At dac10's 7 + 3 split at ss_hot, each of 48 sampled pairs settled at least 0.4 % more slowly with each
# wider unit.
MISSED_MARGIN = 0.002


@dataclasses.dataclass(frozen=True)
class Segments:
    """Counts of the segments and their units for one split of the bits."""

    bits: int
    binary_bits: int

    @property
    def unary_bits(self):
        return self.bits - self.binary_bits

    @property
    def unary(self):
        return 2 ** self.unary_bits - 1

    @property
    def count(self):
        return self.unary + self.binary_bits

    @property
    def largest_units(self):
        return 2 ** self.binary_bits if self.unary else 2 ** (self.binary_bits - 1)


def unit_sigma(device, corner, part, current_a, vds=None):
    """Relative sigma of the unit current, gm/ID x sigma(VT)."""
    point = operating_point(device, corner, part, current_a, vds=vds)
    return point.gm_over_id * threshold_sigma_v(device, part)


def _worst_sigma(device, corners, part, current_a, drains=None):
    sigmas = {corner: unit_sigma(device, corner, part, current_a, drains and drains[corner]) for corner in corners}
    return max(sigmas.values()), sigmas


def _in_bins(device, part):
    finger = part.w_um / part.fingers
    return device.bin(finger, part.l_um) is not None and device.bin(finger / 2, part.l_um) is not None


def _fits(device, part):
    return device.bin(part.w_um / part.fingers, part.l_um) is not None


def _longest(device):
    return min(device.lmax_um, device.table_lmax_um)


def _meets(device, order, width, length, current_a, target):
    """Whether the unit sigma meets the target at every corner of order. The first corner that misses, or that
    the table can't bias, ends the check and moves to the front of order."""
    for corner in order:
        try:
            missed = unit_sigma(device, corner, Part(width, length), current_a) > target
        except ProcessError:
            missed = True
        if missed:
            order.remove(corner)
            order.insert(0, corner)
            return False
    return True


def _on_grid(length):
    return round(math.ceil(length / LENGTH_GRID_UM - 1e-6) * LENGTH_GRID_UM, 4)


def _shortest_length(device, order, width, current_a, target):
    """Shortest length on the layout grid whose worst-corner sigma meets the target, or None. order lists the
    corners, each that misses moved to its front.

    Lengths are stepped up by LENGTH_STEP from the shortest to the table's longest, and the first step that
    meets the target is bisected from the one before it. Where the longest length can carry the current and
    misses the target, no shorter one is tried. The bisection ends once both ends round up to the same grid
    length."""
    shortest = math.ceil(device.lmin_um / LENGTH_GRID_UM - 1e-6) * LENGTH_GRID_UM
    longest = math.floor(_longest(device) / LENGTH_GRID_UM + 1e-6) * LENGTH_GRID_UM
    lengths = [shortest]
    while lengths[-1] * LENGTH_STEP < longest:
        lengths.append(lengths[-1] * LENGTH_STEP)
    lengths.append(longest)
    try:
        if _worst_sigma(device, order, Part(width, longest), current_a)[0] > target:
            return None
    except ProcessError:
        pass
    for short, long in zip([None, *lengths], lengths):
        if not _meets(device, order, width, long, current_a, target):
            continue
        if short is None:
            return round(long, 4)
        low, high = short, long
        while high - low > LENGTH_GRID_UM / 50 and _on_grid(low) != _on_grid(high):
            middle = 0.5 * (low + high)
            low, high = (low, middle) if _meets(device, order, width, middle, current_a, target) else (middle, high)
        length = _on_grid(high)
        while not _meets(device, order, width, length, current_a, target):
            length = round(length + LENGTH_GRID_UM, 4)
            if length > longest + 1e-9:
                return None
        return length
    return None


def unit_candidates(spec, device, corners, target, key="error.inl_lsb", known=None):
    """Shortest unit meeting the sigma target at each width step, inside a model bin at full and half width.
    known holds the candidates of targets already searched, for splits that share a target."""
    known = {} if known is None else known
    if target in known:
        return list(known[target])
    found, order = [], list(corners)
    for step in UNIT_WIDTH_STEPS:
        width = round(WIDTH_FLOOR * device.wmin_um * step, 4)
        length = _shortest_length(device, order, width, spec.unit_current_a, target)
        if length is not None and _in_bins(device, Part(width, length)):
            found.append(Part(width, length))
    if not found:
        widest = WIDTH_FLOOR * device.wmin_um * UNIT_WIDTH_STEPS[-1]
        raise SpecError(f"{spec.path}: {key}: a unit sigma of {100 * target:.3g} % is out of reach at every width up to "
                        f"{widest:g} um and length up to {_longest(device):g} um, in model bins at full and half width")
    found.sort(key=lambda part: (part.area_um2, part.w_um))
    known[target] = tuple(found)
    return found


class NoRoom(ProcessError):
    """The unit and the cascode can't both keep their margins, whatever the unit drain voltage."""


def _unit_drain(source_device, corner, unit, cascode, unit_current, segment_current, common, shifts, start=None,
                give_up=None, slopes=None):
    """Unit drain voltage that leaves the unit and the cascode equal room above vdsat, margin and threshold
    shift, with each at its own drain and body voltage.

    The sum of the two rooms hardly moves with the drain voltage, so with give_up the search stops as soon as
    their mean margin falls below it, and it ends with NoRoom too where the balanced margins settle below zero.
    slopes maps a corner to the secant slope that its last search ended with, which the first step takes, and
    receives this search's."""
    drain = start if start and 0 < start < common else common / 2
    slopes = {} if slopes is None else slopes
    first, before = slopes.get(corner, -2.0), None
    for _ in range(SOLVER_STEPS):
        unit_point = operating_point(source_device, corner, unit, unit_current, vds=drain)
        cascode_point = operating_point(source_device, corner, cascode, segment_current, vsb=drain,
                                        vds=common - drain)
        unit_room = drain - unit_point.vdsat - shifts["unit"]
        cascode_room = common - drain - cascode_point.vdsat - shifts["cascode"]
        if give_up is not None and (unit_room + cascode_room) / 2 - SATURATION_MARGIN_V < give_up:
            raise NoRoom(f"{source_device.name} at {corner}: no room for the unit and the cascode")
        # secant steps, from a slope near -2
        residual = cascode_room - unit_room
        slope = (residual - before[1]) / (drain - before[0]) if before and drain != before[0] else first
        step = -residual / (slope if slope < -0.5 else -2.0)
        if abs(step) < SOLVER_TOLERANCE_V:
            if before:
                slopes[corner] = slope
            if give_up is not None and min(drain - unit_point.vdsat - SATURATION_MARGIN_V - shifts["unit"],
                                           common - drain - cascode_point.vdsat - SATURATION_MARGIN_V
                                           - shifts["cascode"]) < 0:
                raise NoRoom(f"{source_device.name} at {corner}: no room for the unit and the cascode")
            return drain, unit_point, cascode_point
        before = (drain, residual)
        drain = min(max(drain + step, 0.5 * drain), common - 0.5 * (common - drain))
    raise ProcessError(f"{source_device.name} at {corner}: the unit drain voltage did not settle in {SOLVER_STEPS} steps")


def stack(spec, source_device, switch_device, corner, vdd, unit, cascode, switch, segment_units, switched=None,
          start=None, give_up=None, slopes=None):
    """Bias, margins and unit impedance of one segment's stack at one corner, with the output at its lowest.
    give_up ends a stack whose unit and cascode margins fall below it early, or settle below zero, with NoRoom.
    start and slopes start the search for the unit drain voltage as in _unit_drain."""
    unit_current = spec.unit_current_a
    segment_current = segment_units * unit_current
    switched = switched or switch_bias(spec, switch_device, corner, vdd, switch, segment_current)
    shifts = threshold_shifts(source_device, switch_device, unit, cascode, switch)
    common = switched["common"]
    drain, unit_point, cascode_point = _unit_drain(source_device, corner, unit, cascode, unit_current,
                                                   segment_current, common, shifts, start, give_up, slopes)

    # body transconductance
    shifted = operating_point(source_device, corner, cascode, segment_current, vsb=drain + VSB_STEP_V,
                              vds=common - drain)
    body = cascode_point.gm * (shifted.vgs - cascode_point.vgs) / VSB_STEP_V
    sources = 1 / (segment_units * unit_point.gds)
    segment = sources + (1 + (cascode_point.gm + body) * sources) / cascode_point.gds

    unit_room = drain - unit_point.vdsat
    cascode_room = common - drain - cascode_point.vdsat
    return {
        "vdd_v": vdd,
        "switch_gate_v": switched["gate"],
        "output_low_v": switched["output_low"],
        "common_source_v": common,
        "switch_vgs_v": switched["gate"] - common,
        "unit_drain_v": drain,
        "unit_vgs_v": unit_point.vgs,
        "cascode_gate_v": drain + cascode_point.vgs,
        "unit_vdsat_v": unit_point.vdsat,
        "cascode_vdsat_v": cascode_point.vdsat,
        "switch_vdsat_v": switched["point"].vdsat,
        "unit_room_v": unit_room,
        "cascode_room_v": cascode_room,
        "switch_room_v": switched["room"],
        "unit_shift_v": shifts["unit"],
        "cascode_shift_v": shifts["cascode"],
        "switch_shift_v": shifts["switch"],
        "unit_margin_v": unit_room - SATURATION_MARGIN_V - shifts["unit"],
        "cascode_margin_v": cascode_room - SATURATION_MARGIN_V - shifts["cascode"],
        "switch_margin_v": switched["room"] - SATURATION_MARGIN_V - shifts["switch"],
        "unit_impedance_ohm": segment_units * segment,
        "cascode_gm_s": cascode_point.gm + body,
        "switch_gm_s": switched["point"].gm,
        "switch_gm_over_id": switched["point"].gm_over_id,
    }


def saturated(room):
    return min(room["unit_margin_v"], room["cascode_margin_v"], room["switch_margin_v"]) >= 0


def impedance_inl(units, load_ohm, load_mismatch, impedance):
    """Largest |endpoint INL| in LSB of the differential output when every unit has the given impedance.
    Each side's units share their load, so k units on a side give k I / (1 + k R / Z)."""
    codes = np.arange(units + 1)
    positive = codes / (1 + codes * load_ohm * (1 + load_mismatch / 2) / impedance)
    negative = (units - codes) / (1 + (units - codes) * load_ohm * (1 - load_mismatch / 2) / impedance)
    transfer = positive - negative
    lsb = (transfer[-1] - transfer[0]) / units
    return float(np.abs((transfer - transfer[0]) / lsb - codes).max())


def required_impedance(spec):
    """Least unit impedance that keeps impedance_inl within the specification's impedance share."""
    low, high = 1e3, 1e15
    for _ in range(100):
        middle = math.sqrt(low * high)
        if impedance_inl(spec.units, spec.load_ohm, spec.load_mismatch_pct / 100, middle) > spec.impedance_lsb:
            low = middle
        else:
            high = middle
    return high


def _cascodes(device):
    return [Part(width, length) for length in CASCODE_LENGTHS_UM for width in CASCODE_WIDTHS_UM
            if _fits(device, Part(width, length))]


def _switches(device):
    return [Part(width, device.lmin_um) for width in SWITCH_WIDTHS_UM if _fits(device, Part(width, device.lmin_um))]


def _biased(biases, spec, switch_device, corners, switch, name, segment_current):
    """switch_bias remembered in biases, or None where the table can't bias the switch. The last switch biased at
    the same corner gives the first guess of the source voltage."""
    if (switch, name) not in biases:
        start = next((found["common"] for (_, corner), found in reversed(biases.items()) if corner == name and found),
                     None)
        try:
            biases[switch, name] = switch_bias(spec, switch_device, name, corners[name]["vdd"], switch,
                                               segment_current, start)
        except ProcessError:
            biases[switch, name] = None
    return biases[switch, name]


def _floor(device, corner, part, current_a, vsb=0.0):
    """vdsat at the table's VDS, a little below its value at the lower VDS that the stack gives."""
    try:
        return operating_point(device, corner, part, current_a, vsb=vsb).vdsat
    except ProcessError:
        return math.inf


def size_stack(spec, source_device, switch_device, corners, unit, segment_units, needed, biases=None,
               settles=None, late=None, missed=None):
    """Least total area of cascode and switch pair that keeps the stack saturated at every corner, or None.
    settles, when given, takes the cascode, the switch, the corner and its stack and returns the predicted
    settling there; a pair whose settling passes spec.settling_ns is dropped and its least figure kept in late.
    missed maps a pair and a corner to the narrowest unit width at which it passed the limit by more than
    MISSED_MARGIN, and such a pair is not solved again with a unit at least as wide.

    Pairs are tried in order of area. A wider switch only raises its source, which gives the unit and the cascode
    more room and the cascode more impedance, so a cascode is first tried once with the widest switch and dropped
    if it fails there. A pair is solved in full only where a quick bound leaves it room: the unit and the cascode
    must fit below the switch source with their vdsat at the table's VDS, the cascode's at the lowest body
    voltage it can have."""
    segment_current = segment_units * spec.unit_current_a
    cascodes = _cascodes(source_device)
    switches = _switches(switch_device)
    biases = {} if biases is None else biases
    drains, slopes = {}, {}

    def biased(switch, name):
        return _biased(biases, spec, switch_device, corners, switch, name, segment_current)

    def solved(cascode, switch, name):
        switched = biased(switch, name)
        if switched is None:
            return None
        try:
            room = stack(spec, source_device, switch_device, name, corners[name]["vdd"], unit, cascode, switch,
                         segment_units, switched, drains.get(name), -BOUND_SLACK_V, slopes)
        except ProcessError:
            return None
        drains[name] = room["unit_drain_v"]
        return room

    def holds(room, with_switch=True):
        if room is None or room["unit_impedance_ohm"] < needed:
            return False
        return min(room["unit_margin_v"], room["cascode_margin_v"]) >= 0 and (
            not with_switch or room["switch_margin_v"] >= 0)

    def keep_late(found, name, floor=False):
        if late is not None and ("total_ns" not in late or found["total_ns"] < late["total_ns"]):
            late.update(found, corner=name, floor=floor)

    def in_time(cascode, switch, name, room):
        if settles is None:
            return True
        found = settles(cascode, switch, name, room)
        if found["total_ns"] <= spec.settling_ns:
            return True
        keep_late(found, name)
        if missed is not None and found["total_ns"] > spec.settling_ns * (1 + MISSED_MARGIN):
            missed[cascode, switch, name] = min(missed.get((cascode, switch, name), math.inf), unit.w_um)
        return False

    def missed_before(cascode, switch):
        return missed is not None and any(unit.w_um >= missed.get((cascode, switch, name), math.inf)
                                          for name in corners)

    # Only the cascode nodes' part of the settling depends on the cascode. Its least is that of the smallest
    # cascode with the most transconductance any device has at the segment current, ID / (kT/q), so a switch
    # that misses the limit there misses it with every cascode.
    smallest = Part(min(part.w_um for part in cascodes), min(part.l_um for part in cascodes))

    def quick_enough(cascode, switch, names):
        """Whether the pair's least settling passes the limit at every corner. Where it misses, the slowest corner's
        least settling is kept."""
        if settles is None:
            return True
        floors = {}
        for name in names:
            switched = biased(switch, name)
            if switched is None:
                return False
            thermal_v = BOLTZMANN_OVER_CHARGE * (corners[name]["temp"] + 273.15)
            room = {"switch_gm_over_id": switched["point"].gm_over_id, "cascode_gm_s": segment_current / thermal_v,
                    "switch_gm_s": switched["point"].gm}
            floors[name] = settles(cascode, switch, name, room)
        slowest = max(floors, key=lambda name: floors[name]["total_ns"])
        if floors[slowest]["total_ns"] > spec.settling_ns:
            keep_late(floors[slowest], slowest, floor=True)
            return False
        return True

    switches = [switch for switch in switches if quick_enough(smallest, switch, corners)]
    if not switches:
        return None

    unit_floor = {name: _floor(source_device, name, unit, spec.unit_current_a) for name in corners}
    cascode_floor = {}

    def bound(cascode, switch, name):
        switched = biased(switch, name)
        shifts = threshold_shifts(source_device, switch_device, unit, cascode, switch)
        if switched is None or switched["room"] - SATURATION_MARGIN_V - shifts["switch"] < 0:
            return -math.inf
        if (cascode, name) not in cascode_floor:
            lowest = unit_floor[name] + SATURATION_MARGIN_V
            cascode_floor[cascode, name] = _floor(source_device, name, cascode, segment_current, vsb=lowest)
        return (switched["common"] - unit_floor[name] - cascode_floor[cascode, name] - 2 * SATURATION_MARGIN_V
                - shifts["unit"] - shifts["cascode"])

    # last failing corner first
    order = list(corners)

    def held(cascode, switch, with_switch=True):
        rooms = {}
        for name in order:
            hopeful = not with_switch or bound(cascode, switch, name) >= -BOUND_SLACK_V
            room = solved(cascode, switch, name) if hopeful else None
            if not holds(room, with_switch) or with_switch and not in_time(cascode, switch, name, room):
                order.remove(name)
                order.insert(0, name)
                return None
            rooms[name] = room
        return rooms

    widest, screened = switches[-1], {}
    candidates = sorted(((cascode, switch) for switch in switches for cascode in cascodes),
                        key=lambda pair: (pair[0].area_um2 + 2 * pair[1].area_um2, pair[1].w_um, pair[0].l_um))
    for cascode, switch in candidates:
        if not quick_enough(cascode, switch, corners) or missed_before(cascode, switch):
            continue
        if cascode not in screened:
            screened[cascode] = switch == widest or held(cascode, widest, with_switch=False) is not None
        if not screened[cascode]:
            continue
        rooms = held(cascode, switch)
        if rooms is not None:
            return cascode, switch, {name: rooms[name] for name in corners}
    return None


def _hopeless(spec, source, switch_device, corners, units, segment_units, biases):
    """Whether even the best of each part leaves no room at some corner: the highest switch source of any switch
    that keeps its own margin, less the least vdsat of any unit and of any cascode at the table's VDS, the
    margins and the least threshold shifts. Loosened by BOUND_SLACK_V like the bound of size_stack."""
    segment_current = segment_units * spec.unit_current_a
    switches = _switches(switch_device)
    cascodes = _cascodes(source)
    largest = max(cascodes, key=lambda part: part.area_um2)
    for name in corners:
        commons = []
        for switch in switches:
            switched = _biased(biases, spec, switch_device, corners, switch, name, segment_current)
            if switched and switched["room"] - SATURATION_MARGIN_V - MISMATCH_SIGMAS * threshold_sigma_v(
                    switch_device, switch) >= 0:
                commons.append((switched["common"], switch))
        if not commons:
            return True
        common, switch = max(commons, key=lambda pair: pair[0])
        unit_floor = min(_floor(source, name, unit, spec.unit_current_a) for unit in units)
        shifts = min((threshold_shifts(source, switch_device, unit, largest, switch) for unit in units),
                     key=lambda shift: shift["unit"] + shift["cascode"])

        # The room falls as the cascode floor rises, so one cascode with room is as good as the least floor.
        # Wide short cascodes have the least vdsat and come first.
        for cascode in sorted(cascodes, key=lambda part: part.l_um / part.w_um):
            cascode_floor = _floor(source, name, cascode, segment_current, vsb=unit_floor + SATURATION_MARGIN_V)
            room = common - unit_floor - cascode_floor - 2 * SATURATION_MARGIN_V - shifts["unit"] - shifts["cascode"]
            if room >= -BOUND_SLACK_V:
                break
        else:
            return True
    return False


class LateSettling(SpecError):
    """No stack that stays saturated settles within the settling limit."""


def settling_key(spec):
    """The key that sets the settling limit: dac.settling_ns where the specification sets it below the bench's
    window, or else the update rate, whose period sets the window."""
    if spec.settling_ns < spec.period_ns - WINDOW_MARGIN_NS - 1e-9:
        return "dac.settling_ns"
    return "dac.update_rate_msps"


def size_unit_and_stack(spec, source, switch_device, corners, target, segments, needed, key="error.inl_lsb",
                        known=None, settles=None):
    """Least total gate area of all units and all segment stacks, trying wider units when a narrow one leaves
    no stack that stays saturated."""
    best = None
    stack_floor = 3 * min(CASCODE_WIDTHS_UM) * source.lmin_um
    units = unit_candidates(spec, source, corners, target, key, known)
    biases, late, missed = {}, {}, {}
    hopeless = _hopeless(spec, source, switch_device, corners, units, segments.largest_units, biases)
    for unit in [] if hopeless else units:
        if best and spec.units * unit.area_um2 + segments.count * stack_floor >= best[0]:
            break
        while True:
            found = size_stack(spec, source, switch_device, corners, unit, segments.largest_units, needed, biases,
                               settles and functools.partial(settles, unit), late, missed)
            if found is None:
                break
            cascode, switch, rooms = found
            drains = {name: room["unit_drain_v"] for name, room in rooms.items()}
            # sigma at the real drain
            if _worst_sigma(source, corners, unit, spec.unit_current_a, drains)[0] <= target:
                break
            unit = Part(unit.w_um, round(unit.l_um + LENGTH_GRID_UM, 4))
            if unit.l_um > _longest(source) or not _in_bins(source, unit):
                found = None
                break
        if found is None:
            continue
        total = spec.units * unit.area_um2 + segments.count * (cascode.area_um2 + 2 * switch.area_um2)
        if best is None or total < best[0]:
            best = (total, unit, cascode, switch, rooms)
    if best is None and late:
        part = timing.largest_part(late)
        closest = "the closest takes at least" if late["floor"] else "the closest takes"
        settling = settling_key(spec)
        limit = (f"{spec.settling_ns:g} ns" if settling == "dac.settling_ns"
                 else f"the {spec.settling_ns:g} ns window of the update period")
        raise LateSettling(f"{spec.path}: {settling}: no stack that stays saturated settles within {limit} at every "
                           f"corner; {closest} {late['total_ns']:.3f} ns at {late['corner']}, where the largest part "
                           f"is the {timing.NAMES[part]}, {late[part + '_ns']:.3f} ns")
    if best is None:
        # The split is a key of the specification only where the specification pins it.
        pinned = " and segmentation.binary_bits" if segments.binary_bits == spec.binary_bits else ""
        raise SpecError(f"{spec.path}: dac.full_scale_ma{pinned}: the largest segment of "
                        f"{segments.largest_units} units carries {segments.largest_units * spec.unit_current_a * 1e3:.3g} "
                        f"mA, and no unit, cascode and switch stay saturated with their mismatch, with the unit "
                        f"impedance the INL needs, at every corner")
    return best[1:]


def reference_bias(spec, device, corner, reference, cascode, room, count, cascodes):
    """Gate voltage that the reference sets with IREF shared by count fingers of the reference part, and their
    drain voltage. With cascodes, each of that many copies of the segment's cascode carries an equal part of
    IREF. A diode reference settles where it does whatever its first guess, so the device remembers it."""
    iref = spec.iref_ua * 1e-6
    share = iref / count
    if not cascodes:
        def diode():
            vgs = bias.diode_vgs(device, corner, reference.w_um, reference.l_um, share, start=room["unit_vgs_v"])
            return vgs, vgs

        return device.recalled(("diode reference", corner, reference, share), diode)
    drain, before = room["unit_drain_v"], None
    for _ in range(SOLVER_STEPS):
        vgs = operating_point(device, corner, reference, share, vds=drain).vgs
        updated = room["cascode_gate_v"] - operating_point(device, corner, cascode, iref / cascodes, vsb=drain,
                                                           vds=vgs - drain).vgs
        if abs(updated - drain) < 1e-7:
            return vgs, updated

        # secant steps on the change, whose slope a plain step takes as -1
        change, following = updated - drain, updated
        if before is not None and drain != before[0]:
            slope = (change - before[1]) / (drain - before[0])
            if -3 < slope < -0.5:
                following = drain - change / slope
        before, drain = (drain, change), following
    raise ProcessError(f"{device.name} at {corner}: the cascoded reference did not settle")


def _reference_figures(spec, device, corners, unit, reference, cascode, rooms, count, copies):
    """Unit gate, reference drain and full scale at every corner for a reference of count fingers of the given
    part, or None where it can't carry IREF at some corner."""
    figures = {}
    try:
        for name in corners:
            vgs, drain = reference_bias(spec, device, name, reference, cascode, rooms[name], count, copies)
            current = unit_current_at(device, name, unit, vgs, rooms[name]["unit_drain_v"],
                                      spec.iref_ua * 1e-6 / count)
            figures[name] = {"bias_v": vgs, "reference_drain_v": drain, "full_scale_ma": 1e3 * current * spec.units}
    except ProcessError:
        return None
    return figures


def _full_scale_errors(spec, figures):
    return [figure["full_scale_ma"] / spec.full_scale_ma - 1 for figure in figures.values()]


def size_reference(spec, device, corners, unit, cascode, rooms, sigmas, segment_units):
    """The reference mirror: how many fingers share IREF, how wide they are and whether they are cascoded.

    Whole units are counted as IREF over the unit current, rounded, and nothing else can lower the reference's
    mismatch, since a larger device would sit in another model bin than the array's units. Where IREF is not a
    whole number of unit currents, that rounding alone sets the full scale off by up to half a unit in the
    count. So the count below IREF over the unit current is also tried with fingers at the unit's length, widened
    to take IREF at the unit's current density and then moved on the width grid to centre the corners, as long
    as they stay in the unit's model bin. Of all these, diode or cascoded, the one of least worst full-scale
    error over the corners whose mismatch stays inside its share is taken."""
    iref = spec.iref_ua * 1e-6
    count = round(iref / spec.unit_current_a)
    if count < 1:
        raise SpecError(f"{spec.path}: bias.iref_ua: {spec.iref_ua:g} uA is less than half a unit current")
    cascodes = max(1, round(iref / (segment_units * spec.unit_current_a)))
    ratio_pct = 100 * (iref / (count * spec.unit_current_a) - 1)
    fewer = max(1, math.floor(iref / spec.unit_current_a + 1e-9))
    unit_bin = device.bin(unit.w_um, unit.l_um)

    def grid(width):
        return round(round(width / REFERENCE_WIDTH_GRID_UM) * REFERENCE_WIDTH_GRID_UM, 4)

    def spread(fingers, reference):
        scale = unit.area_um2 / reference.area_um2
        return {name: 100 * MISMATCH_SIGMAS * sigma * math.sqrt(scale / fingers + 1 / spec.units)
                for name, sigma in sigmas.items()}

    options, least_spread = [], None
    for copies in (0, cascodes):
        tries = [(count, unit.w_um), (fewer, grid(unit.w_um * iref / (fewer * spec.unit_current_a)))]
        tried = set()
        while tries:
            fingers, width = tries.pop(0)
            if (fingers, width) in tried or device.bin(width, unit.l_um) != unit_bin:
                continue
            tried.add((fingers, width))
            reference = Part(width, unit.l_um)
            figures = _reference_figures(spec, device, corners, unit, reference, cascode, rooms, fingers, copies)
            if figures is None:
                continue
            errors = _full_scale_errors(spec, figures)
            found_spread = max(spread(fingers, reference).values())
            least_spread = found_spread if least_spread is None else min(least_spread, found_spread)
            if found_spread <= spec.reference_mismatch_share_pct:
                options.append((max(map(abs, errors)), width != unit.w_um, copies, fingers, reference, figures))
            if width != unit.w_um and len(tried) < 3:
                tries.append((fingers, grid(width * (1 + (max(errors) + min(errors)) / 2))))
    if not options:
        least = least_spread if least_spread is not None else max(spread(count, unit).values())
        if least > spec.reference_mismatch_share_pct:
            raise SpecError(f"{spec.path}: bias.mismatch_share_pct: a reference of {count} units gives {least:.2f} % "
                            f"of full scale at 3 sigma, past {spec.reference_mismatch_share_pct:g} %")
        raise SpecError(f"{spec.path}: bias.iref_ua: neither a diode nor a cascoded reference of {count} units "
                        f"can carry {spec.iref_ua:g} uA at every corner")

    def best(keep=lambda option: True):
        kept = [option for option in options if keep(option)]
        return min(kept, key=lambda option: option[:3]) if kept else None

    worst, _, copies, fingers, reference, figures = best()
    if 100 * worst > spec.corner_share_pct:
        raise SpecError(f"{spec.path}: bias.iref_ua: a reference of {fingers} fingers sets the full scale "
                        f"{100 * worst:.2f} % away from {spec.full_scale_ma:g} mA at its worst corner, past the "
                        f"{spec.corner_share_pct:g} % left for the ratio and the corners by "
                        f"{100 * worst - spec.corner_share_pct:.3f} %; {count} whole units alone set it "
                        f"{abs(ratio_pct):.2f} % {'high' if ratio_pct > 0 else 'low'} before any corner")
    kinds = {"diode": 0, "cascoded": cascodes}
    other = best(lambda option: option[2] != copies)
    whole = best(lambda option: not option[1])
    corners_spread = spread(fingers, reference)
    return {
        "units": fingers,
        "cascodes": copies,
        "w_um": reference.w_um,
        "l_um": reference.l_um,
        "bin": device.bin(reference.w_um, reference.l_um),
        "unit_current_ua": round(spec.iref_ua / fingers, 4),
        "whole_unit_ratio_pct": round(ratio_pct, 3),
        "worst_error_pct": round(100 * worst, 3),
        "other_worst_error_pct": round(100 * other[0], 3) if other else None,
        "whole_unit_worst_error_pct": round(100 * whole[0], 3) if whole else None,
        "full_scale_ma_by_kind": {kind: {name: round(figure["full_scale_ma"], 4) for name, figure in found[5].items()}
                                  if (found := best(lambda option: option[2] == key)) else None
                                  for kind, key in kinds.items()},
        "corners": {name: {"bias_v": round(figure["bias_v"], 4),
                           "reference_drain_v": round(figure["reference_drain_v"], 4),
                           "full_scale_ma": round(figure["full_scale_ma"], 4),
                           "mismatch_3sigma_pct": round(corners_spread[name], 3)}
                    for name, figure in figures.items()},
    }


def array_shape(units_per_segment):
    """Rows and columns of the drawn unit array of one segment, square or twice as many rows as columns."""
    rows = 2 ** math.ceil(math.log2(units_per_segment) / 2)
    return rows, units_per_segment // rows


@dataclasses.dataclass(frozen=True)
class Split:
    """The unit and the stack of one split of the bits, and what set them."""

    segments: Segments
    inl_target: float
    dnl_target: float
    needed_ohm: float
    unit: Part
    cascode: Part
    switch: Part
    rooms: dict
    clock: dict = None
    settling: dict = None

    @property
    def target(self):
        return min(self.inl_target, self.dnl_target)


def sigma_targets(spec, segments):
    """Largest unit sigma that the INL row allows, and the DNL row at this split."""
    sample_yield = mismatch.per_sample_yield(spec.all_pass, spec.samples)
    return (mismatch.sigma_for_yield(spec.units, spec.mismatch_inl_lsb, sample_yield),
            mismatch.sigma_for_dnl(segments.unary_bits, segments.binary_bits, spec.mismatch_dnl_lsb, sample_yield))


def late_settling(spec, process, segments, known=None):
    """The settling limit's refusal of a split whose clock buffer can't close its latches in time, so that its
    stacks are never tried, behind the buffer that opens the quickest; or None. Only a limit that the
    specification sets below the bench's window is looked at, since the update rate sets the window."""
    if settling_key(spec) != "dac.settling_ns":
        return None
    inl_target, dnl_target = sigma_targets(spec, segments)
    key = "error.inl_lsb" if inl_target <= dnl_target else "error.dnl_lsb"
    settles = timing.model(spec, process, segments, late=True)[1]
    try:
        size_unit_and_stack(spec, process.device(spec.source_device), process.device(spec.switch_device),
                            process.corners, min(inl_target, dnl_target), segments, required_impedance(spec), key,
                            known, settles)
    except LateSettling as error:
        return str(error).removeprefix(f"{spec.path}: ")
    except (SpecError, ProcessError):
        pass
    return None


def size_split(spec, process, binary_bits, known=None):
    """Unit, cascode and switch pair for one split of the bits, at the yield target of both rows. known carries
    the unit candidates from split to split."""
    source = process.device(spec.source_device)
    switch_device = process.device(spec.switch_device)
    segments = Segments(spec.bits, binary_bits)
    inl_target, dnl_target = sigma_targets(spec, segments)
    key = "error.inl_lsb" if inl_target <= dnl_target else "error.dnl_lsb"
    needed = required_impedance(spec)
    clock, settles = timing.model(spec, process, segments)
    unit, cascode, switch, rooms = size_unit_and_stack(spec, source, switch_device, process.corners,
                                                       min(inl_target, dnl_target), segments, needed, key, known,
                                                       settles)
    settling = {name: settles(unit, cascode, switch, name, room) for name, room in rooms.items()}
    return Split(segments, inl_target, dnl_target, needed, unit, cascode, switch, rooms, clock, settling)


def size_candidate(spec, process, binary_bits, known=None):
    """One split sized with its reference, periphery and area, or refused with the reason in one line."""
    segments = Segments(spec.bits, binary_bits)
    inl_target, dnl_target = sigma_targets(spec, segments)
    source = process.device(spec.source_device)
    try:
        split = size_split(spec, process, binary_bits, known)
        drains = {name: room["unit_drain_v"] for name, room in split.rooms.items()}
        sigmas = _worst_sigma(source, process.corners, split.unit, spec.unit_current_a, drains)[1]
        reference = size_reference(spec, source, process.corners, split.unit, split.cascode, split.rooms, sigmas,
                                   segments.largest_units)
        rest = periphery(spec, process, split)
    except timing.LateClosing as error:
        return segmentation.Candidate(segments, inl_target, dnl_target,
                                      reason=str(error).removeprefix(f"{spec.path}: "),
                                      also=late_settling(spec, process, segments, known))
    except SpecError as error:
        return segmentation.Candidate(segments, inl_target, dnl_target,
                                      reason=str(error).removeprefix(f"{spec.path}: "))
    except ProcessError as error:
        return segmentation.Candidate(segments, inl_target, dnl_target, reason=f"process: {error}")
    found = segmentation.area(spec.units, segments, split.unit, split.cascode, split.switch, reference,
                              split.clock)
    return segmentation.Candidate(segments, inl_target, dnl_target, split, sigmas, reference, found, rest)


def check_devices(spec, process):
    """Refuse a source or switch device that is not an n-channel device of the table, since the units sink the
    output current through NMOS switches."""
    for key, name in (("devices.source", spec.source_device), ("devices.switch", spec.switch_device)):
        try:
            device = process.device(name)
        except ProcessError as error:
            raise SpecError(f"{spec.path}: {key}: {error}") from None
        if device.polarity != "n":
            raise SpecError(f"{spec.path}: {key}: {name} is a {device.polarity}-channel device, and the array's units "
                            f"and switches sink the output current through n-channel devices")


def search(spec, process):
    """Every split of the bits from all unary to all binary, sized or refused, with the unit candidates shared.
    A split that the specification pins is sized first, and its refusal ends the search."""
    check_devices(spec, process)
    known, found = {}, {}
    if spec.binary_bits is not None:
        pinned = size_candidate(spec, process, spec.binary_bits, known)
        if not pinned.sized:
            raise SpecError(f"{spec.path}: {pinned.reason}")
        found[spec.binary_bits] = pinned
    for binary_bits in range(spec.bits + 1):
        if binary_bits not in found:
            found[binary_bits] = size_candidate(spec, process, binary_bits, known)
    return [found[binary_bits] for binary_bits in range(spec.bits + 1)]


def unit_cascode_bound(spec, process, chosen):
    """Least area that a cascode in every unit could give the chosen split, against the area it has.

    A cascode in each unit at the unit's current sets every unit's drain alike, whatever its segment, so the
    carry share would go to mismatch and a shorter unit would do. The bound takes the least unit for that
    target, adds the kit's smallest device to each unit and drops the segments' cascodes. Where it is not under
    the split's area, no cascode per unit can win. The tool sizes and draws segment cascodes only."""
    source = process.device(spec.source_device)
    segments, split = chosen.segments, chosen.split
    released = dataclasses.replace(spec, carry_dnl_lsb=0.0)
    target = min(sigma_targets(released, segments))
    unit = min(unit_candidates(released, source, process.corners, target), key=segmentation.footprint_um2)
    smallest = Part(source.wmin_um, source.lmin_um)
    bound = (spec.units * (segmentation.footprint_um2(unit) + segmentation.footprint_um2(smallest))
             + segments.count * 2 * segmentation.footprint_um2(split.switch))
    area = chosen.area.units + chosen.area.stacks
    return {"unit_w_um": unit.w_um, "unit_l_um": unit.l_um, "sigma_target_pct": round(100 * target, 4),
            "cascode_w_um": smallest.w_um, "cascode_l_um": smallest.l_um,
            "units_and_stacks_bound_um2": round(bound, 1), "units_and_stacks_um2": round(area, 1),
            "could_win": bound < area}


def size(spec, process, candidates=None):
    """The whole sizing as the dictionary that sizing.json holds, at the split that the segmentation search
    chooses from the candidates (searched here when not given)."""
    source = process.device(spec.source_device)
    switch_device = process.device(spec.switch_device)
    corners = process.corners
    check_devices(spec, process)
    candidates = candidates or search(spec, process)
    chosen = segmentation.choose(spec, candidates)
    split, sigmas, reference = chosen.split, chosen.sigmas, chosen.reference
    segments, unit, cascode, switch, rooms = split.segments, split.unit, split.cascode, split.switch, split.rooms
    inl_target, dnl_target, target, needed = split.inl_target, split.dnl_target, split.target, split.needed_ohm
    sample_yield = mismatch.per_sample_yield(spec.all_pass, spec.samples)
    drains = {name: room["unit_drain_v"] for name, room in rooms.items()}
    worst = max(sigmas.values())
    governing = max(sigmas, key=sigmas.get)
    rows, columns = array_shape(segments.largest_units)

    # A half-width unit on the reference's gate runs at the unit's current density, so at half its current.
    # The table's drain sweeps start at twice the kit's least width, so both are taken at its own drain voltage.
    half_width = Part(unit.w_um / 2, unit.l_um, unit.fingers)

    per_corner = {}
    for name in corners:
        point = operating_point(source, name, unit, spec.unit_current_a, vds=drains[name])
        per_corner[name] = {
            "gm_over_id": round(point.gm_over_id, 4),
            "vgs_v": round(point.vgs, 4),
            "sigma_unit_pct": round(100 * sigmas[name], 4),
            "half_width_sigma_ratio": round(unit_sigma(source, name, half_width, spec.unit_current_a / 2)
                                            / unit_sigma(source, name, unit, spec.unit_current_a), 4),
            "inl_yield": round(mismatch.inl_yield(sigmas[name], spec.units, spec.mismatch_inl_lsb), 6),
            "dnl_yield": round(mismatch.dnl_yield(sigmas[name], segments.unary_bits, segments.binary_bits,
                                                  spec.mismatch_dnl_lsb), 6),
            "median_worst_inl_lsb": round(mismatch.median_worst_inl(sigmas[name], spec.units, spec.samples), 4),
            "median_worst_dnl_lsb": round(mismatch.median_worst_dnl(sigmas[name], segments.unary_bits,
                                                                    segments.binary_bits, spec.samples), 4),
            "unit_impedance_ohm": float(f"{rooms[name]['unit_impedance_ohm']:.4g}"),
            "impedance_inl_lsb": float(f"{impedance_inl(spec.units, spec.load_ohm, spec.load_mismatch_pct / 100, rooms[name]['unit_impedance_ohm']):.3g}"),
            "headroom": {key: round(value, 4) for key, value in rooms[name].items()
                         if key not in ("unit_impedance_ohm", "cascode_gm_s", "switch_gm_s", "switch_gm_over_id")},
        }
    worst_inl, worst_dnl = mismatch.transfer_errors(worst, segments.unary_bits, segments.binary_bits,
                                                    MONTE_CARLO_DRAWS, seed=1)

    def part(device, piece, current):
        return {"device": device.model, "w_um": piece.w_um, "l_um": piece.l_um, "fingers": piece.fingers,
                "current_ua": round(current * 1e6, 4), "bin": device.bin(piece.w_um / piece.fingers, piece.l_um)}

    segment_current = segments.largest_units * spec.unit_current_a
    unit_entry = part(source, unit, spec.unit_current_a)
    unit_entry["half_width_bin"] = source.bin(unit.w_um / unit.fingers / 2, unit.l_um)
    stack_area = cascode.area_um2 + 2 * switch.area_um2
    return {
        "generated_by": f"dacsizer size {spec.path}",
        "name": spec.name,
        "kit": spec.kit,
        "process_table": str(spec.process),
        "spec": {"bits": spec.bits, "update_rate_msps": spec.update_rate_msps, "settling_ns": spec.settling_ns,
                 "full_scale_ma": spec.full_scale_ma, "load_pf": spec.load_pf,
                 "full_scale_tolerance_pct": spec.full_scale_tolerance_pct, "load_ohm": spec.load_ohm,
                 "load_mismatch_pct": spec.load_mismatch_pct,
                 "switch_gate_drop_v": spec.gate_drop_v},
        "error": {"inl_lsb": spec.inl_lsb, "dnl_lsb": spec.dnl_lsb, "impedance_lsb": spec.impedance_lsb,
                  "gradient_inl_lsb": spec.gradient_inl_lsb, "gradient_dnl_lsb": spec.gradient_dnl_lsb,
                  "carry_dnl_lsb": spec.carry_dnl_lsb,
                  "mismatch_inl_lsb": round(spec.mismatch_inl_lsb, 6),
                  "mismatch_dnl_lsb": round(spec.mismatch_dnl_lsb, 6)},
        "yield": {"samples": spec.samples, "all_pass": spec.all_pass, "per_sample": round(sample_yield, 6),
                  "sigma_inl_target_pct": round(100 * inl_target, 4),
                  "sigma_dnl_target_pct": round(100 * dnl_target, 4),
                  "sigma_unit_target_pct": round(100 * target, 4),
                  "monte_carlo_inl_yield": float(np.mean(worst_inl < spec.mismatch_inl_lsb)),
                  "monte_carlo_dnl_yield": float(np.mean(worst_dnl < spec.mismatch_dnl_lsb)),
                  "monte_carlo_median_worst_inl_lsb": round(mismatch.median_worst(worst_inl, spec.samples), 4),
                  "monte_carlo_median_worst_dnl_lsb": round(mismatch.median_worst(worst_dnl, spec.samples), 4)},
        "governing_corner": governing,
        "segmentation": segmentation.section(spec, candidates, chosen),
        "unit": unit_entry,
        "cascode": part(source, cascode, segment_current),
        "switch": part(switch_device, switch, segment_current),
        "reference": reference,
        "gate_area_um2": {"units": round(spec.units * unit.area_um2, 2),
                          "stacks": round(segments.count * stack_area, 2),
                          "reference": round(reference["units"] * reference["w_um"] * reference["l_um"]
                                             + reference["cascodes"] * cascode.area_um2, 2)},
        "required_unit_impedance_ohm": float(f"{needed:.4g}"),
        "array": {"rows": rows, "columns": columns, "dummy_rings": 1},
        "corners": per_corner,
        "clock_buffer": split.clock,
        "settling": {"limit_ns": spec.settling_ns,
                     "corners": split.settling,
                     "worst_corner": max(split.settling, key=lambda name: split.settling[name]["total_ns"])},
        **chosen.periphery,
        "unit_cascodes": unit_cascode_bound(spec, process, chosen),
    }


def periphery(spec, process, split):
    """Cascode bias, logic devices and loads, which every split shares in kind."""
    source = process.device(spec.source_device)
    switch_device = process.device(spec.switch_device)
    pmos = process.polarity("p")
    cascode_bias = bias.size_cascode_bias(spec, source, switch_device, pmos, process.corners, split.unit,
                                          split.cascode, split.switch, split.rooms, split.segments.largest_units)
    cascode_bias["decoupling"] = bias.size_decoupling(source, process.corners, split.cascode, split.segments.count)
    binary_cascodes = bias.size_binary_cascodes(spec, source, switch_device, process.corners, split.unit,
                                                split.cascode, split.switch, cascode_bias, split.segments)

    # carry estimate against its share
    def summed(level, name):
        errors = [entry["current_error_units"][level][name] for entry in binary_cascodes]
        return None if None in errors else sum(errors)

    carries = {level: {name: summed(level, name) for name in process.corners} for level in bias.GATE_LEVELS}
    level, worst = max(((level, name) for level in carries for name in carries[level]
                        if carries[level][name] is not None), key=lambda case: abs(carries[case[0]][case[1]]))
    if abs(carries[level][worst]) > spec.carry_dnl_lsb:
        raise SpecError(f"{spec.path}: error.carry_dnl_lsb: the binary cascodes leave an estimated carry error of "
                        f"{carries[level][worst]:.3g} LSB at {worst} with the switch gates at "
                        f"{bias.GATE_LEVEL_NAMES[level]}, past the share of {spec.carry_dnl_lsb:g} LSB")
    return {
        "cascode_bias": cascode_bias,
        "binary_cascodes": binary_cascodes,
        "carry_error_lsb": {level: {name: None if value is None else round(value, 4) for name, value in values.items()}
                            for level, values in carries.items()},
        "logic": bias.logic_sizes(switch_device, pmos),
        "load": bias.size_loads(spec, process),
    }
