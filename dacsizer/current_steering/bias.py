"""Cascode gate bias, binary segment cascodes, logic device sizes and output loads of a current-steering block.

The cascode gate comes from a copy of one segment's units, which sinks the segment current from a PMOS
mirror into a stack of two diodes. The upper diode is a copy of the segment cascode, so it sets the cascode
gate one cascode VGS above the lower diode, as in the array. The lower diode is a row of wide short fingers in
weak inversion, sized so that the unit drain lands where the stack's tightest corner wants it. Its VGS falls
with temperature, and so does the unit drain that the tightest corner (low supply, hot) needs."""

import functools
import math

from .devices import SATURATION_MARGIN_V, switch_bias, threshold_shifts
from ..process import ProcessError
from ..spec import SpecError

DIODE_WIDTHS_UM = (1.0, 5.0)
DIODE_FINGERS = range(1, 33)
WIDTH_GRID_UM = 0.01
MIRROR_LENGTHS_UM = (1.0, 2.0, 4.0)
MIRROR_WIDTHS_UM = (1.0, 2.0, 5.0)
MIRROR_FINGERS = (1, 2, 4, 8)
# The table has no drain sweep of the PMOS, so its current can't be solved at the output's VSD. The mirror is
# kept twice the stack's margin above vdsat, where a 0.1 V margin lost 11 mV of cascode gate at ss_hot.
MIRROR_ROOM_V = 0.2
SOLVER_STEPS = 60
DRAIN_TOLERANCE_V = 1e-6

# Logic devices: gates and latches use the plain pair; the driver's last stage pulls up hard and down softly,
# so its outputs rise faster than they fall and cross high, keeping one switch of the pair on
LOGIC_SIZES = {"n": (0.84, 0.5), "p": (1.68, 0.5), "driver_up": (4.0, 0.5), "driver_down": (0.42, 2.0)}

BINARY_CASCODE_WIDTHS_UM = (0.42, 0.6, 0.84, 1.0, 1.25, 1.5, 2.0)
BINARY_CASCODE_LONGEST_UM = 8.0
# Widths whose lengths are fitted again at their own drain voltage, after all are fitted at the table's VDS
BINARY_CASCODE_REFINED_WIDTHS = 2

# MOS capacitor on the cascode gate, this many times the gate capacitance of all the cascodes it holds. At
# every full-scale step the switches' common nodes jump together and kick the cascode gates through their
# overlap. Without it dac10's cascode gate jumped 28 mV at ss_hot and the output settled 0.85 ns later.
DECOUPLING_RATIO = 5
DECOUPLING_FINGER_UM = (5.0, 5.0)

LOAD_WIDTH_UM = 10.0
LENGTH_GRID_UM = 0.01


def _diode_vgs(device, corner, w_um, l_um, current, vsb=0.0):
    """VGS of a diode-connected finger, with its drain at its gate."""
    vgs = device.operating_point(corner, w_um, l_um, current, vsb_v=vsb).vgs
    for _ in range(SOLVER_STEPS):
        updated = device.operating_point(corner, w_um, l_um, current, vsb_v=vsb, vds_v=vgs).vgs
        if abs(updated - vgs) < 1e-7:
            return updated
        vgs = updated
    raise ProcessError(f"{device.name} at {corner}: the diode of {w_um:g}/{l_um:g} did not settle")


def cascode_gate(source, corner, diode, fingers, cascode, current):
    """Lower diode voltage and cascode gate voltage of the bias stack at one corner."""
    lower = _diode_vgs(source, corner, diode[0], diode[1], current / fingers)
    upper = _diode_vgs(source, corner, cascode.w_um, cascode.l_um, current, vsb=lower)
    return lower, lower + upper


def unit_drain(source, corner, cascode, segment_current, gate, common):
    """Unit drain voltage of a segment whose cascode gate sits at gate, by secant steps kept inside a bracket."""
    def residual(drain):
        return drain + source.operating_point(corner, cascode.w_um, cascode.l_um, segment_current, vsb_v=drain,
                                              vds_v=max(common - drain, 0.2)).vgs - gate

    low, high = 0.0, min(gate, common)
    before, after = 0.5 * high, 0.5 * high + 0.01
    error_before = residual(before)
    for _ in range(SOLVER_STEPS):
        error_after = residual(after)
        low, high = (after, high) if error_after < 0 else (low, after)
        slope = (error_after - error_before) / (after - before)
        following = after - error_after / slope if slope > 0.5 else 0.5 * (low + high)
        if not low < following < high:
            following = 0.5 * (low + high)
        if abs(following - after) < DRAIN_TOLERANCE_V or high - low < DRAIN_TOLERANCE_V:
            return following
        before, error_before, after = after, error_after, following
    raise ProcessError(f"{source.name} at {corner}: the unit drain under a cascode gate of {gate:.4g} V did not "
                       f"settle")


def margins(spec, source, switch_device, corner, unit, cascode, switch, room, drain):
    """Unit and cascode margins of the largest segment's stack with the unit drain at drain."""
    segment_current = room["segment_current_a"]
    shifts = threshold_shifts(source, switch_device, unit, cascode, switch)
    unit_point = source.operating_point(corner, unit.w_um, unit.l_um, spec.unit_current_a, vds_v=drain)
    common = room["common_source_v"]
    cascode_point = source.operating_point(corner, cascode.w_um, cascode.l_um, segment_current, vsb_v=drain,
                                           vds_v=max(common - drain, 0.2))
    return {
        "unit_margin_v": drain - unit_point.vdsat - SATURATION_MARGIN_V - shifts["unit"],
        "cascode_margin_v": (common - drain - cascode_point.vdsat - SATURATION_MARGIN_V
                             - shifts["cascode"]),
    }


def _evaluate(spec, source, switch_device, corners, unit, cascode, switch, rooms, diode, fingers, current):
    found = {}
    for name in corners:
        room = rooms[name]
        lower, gate = cascode_gate(source, name, diode, fingers, cascode, current)
        drain = unit_drain(source, name, cascode, room["segment_current_a"], gate, room["common_source_v"])
        found[name] = {"diode_v": lower, "cascode_gate_v": gate, "unit_drain_v": drain,
                       **margins(spec, source, switch_device, name, unit, cascode, switch, room, drain)}
    return found


def _least(found):
    return min(min(entry["unit_margin_v"], entry["cascode_margin_v"]) for entry in found.values())


def _cut_bracket(value, low, high):
    """Neighbouring grid steps around the zero of a function that rises with the step, from a bracket with
    value(low) < 0 <= value(high), cut at the secant's grid steps on either side of its zero. value gives None
    where the table can't, and the cut stops there. value should remember what it gave."""
    while high - low > 1:
        guess = low + value(low) * (low - high) / (value(high) - value(low))
        below = min(max(math.floor(guess), low + 1), high - 1)
        for step in (below, below + 1):
            if low < step < high:
                found = value(step)
                if found is None:
                    return low, high
                low, high = (step, high) if found < 0 else (low, step)
    return low, high


def _fitted_widths(drain_at, target):
    """The two finger widths on the grid whose unit drains bracket target, or none. A wider diode sits lower."""
    widths = [round(WIDTH_GRID_UM * step, 4) for step in range(round(DIODE_WIDTHS_UM[0] / WIDTH_GRID_UM),
                                                                  round(DIODE_WIDTHS_UM[1] / WIDTH_GRID_UM) + 1)]
    known = {}

    def below_target(index):
        if index not in known:
            known[index] = target - drain_at(widths[index])
        return known[index]

    try:
        if below_target(len(widths) - 1) < 0:
            return ()
        if below_target(0) >= 0:
            return (widths[0],)
        low, high = _cut_bracket(below_target, 0, len(widths) - 1)
    except ProcessError:
        return ()
    return widths[low], widths[high]


def size_cascode_bias(spec, source, switch_device, pmos, corners, unit, cascode, switch, rooms, segment_units):
    """Lower diode and PMOS mirror of the cascode bias, and the stack margins that the bias leaves.

    The lower diode's width is fitted so that the unit drain at the corner with the least equal margin is
    the one the stack sizing solved, and the fewest fingers whose margins hold at every corner win."""
    current = segment_units * spec.unit_current_a
    rooms = {name: {**room, "segment_current_a": current} for name, room in rooms.items()}
    tightest = min(rooms, key=lambda name: min(rooms[name]["unit_margin_v"], rooms[name]["cascode_margin_v"]))
    length = source.lmin_um
    target_drain = rooms[tightest]["unit_drain_v"]
    best = None
    room = rooms[tightest]
    for fingers in DIODE_FINGERS:
        def drain_at(width):
            gate = cascode_gate(source, tightest, (width, length), fingers, cascode, current)[1]
            return unit_drain(source, tightest, cascode, current, gate, room["common_source_v"])

        for width in _fitted_widths(drain_at, target_drain):
            try:
                found = _evaluate(spec, source, switch_device, corners, unit, cascode, switch, rooms,
                                  (width, length), fingers, current)
            except ProcessError:
                continue
            if best is None or _least(found) > _least(best[2]):
                best = (fingers, width, found)
        if best and _least(best[2]) >= 0:
            break
    if best is None or _least(best[2]) < 0:
        least = f"{1e3 * _least(best[2]):.1f} mV" if best else "no diode in the table's widths"
        raise SpecError(f"{spec.path}: driver.high_drop_v and dac.full_scale_ma: no lower diode of the cascode "
                        f"bias keeps the unit and the cascode margins at every corner (best {least})")
    fingers, width, found = best
    mirror = _size_mirror(spec, pmos, corners, found, current)
    return {
        "copy_units": segment_units,
        "current_ua": round(current * 1e6, 4),
        "diode": {"device": source.model, "w_um": width, "l_um": length, "fingers": fingers,
                  "bin": source.bin(width, length)},
        "mirror": mirror,
        "fitted_at": tightest,
        "corners": {name: {key: round(value, 4) for key, value in entry.items()} for name, entry in found.items()},
    }


def _size_mirror(spec, pmos, corners, found, current):
    """Longest, then smallest, PMOS pair whose output keeps MIRROR_ROOM_V above vdsat below the cascode gate at
    every corner, since a long mirror copies the current best across the drop from its diode to the cascode
    gate."""
    options = sorted(((w, l, fingers) for w in MIRROR_WIDTHS_UM for l in MIRROR_LENGTHS_UM
                      for fingers in MIRROR_FINGERS), key=lambda size: (-size[1], size[0] * size[2]))
    for w, l, fingers in options:
        if pmos.bin(w, l) is None:
            continue
        try:
            rooms = {}
            for name, corner in corners.items():
                point = pmos.operating_point(name, w, l, current / fingers)
                rooms[name] = corner["vdd"] - found[name]["cascode_gate_v"] - point.vdsat
        except ProcessError:
            continue
        if min(rooms.values()) >= MIRROR_ROOM_V:
            return {"device": pmos.model, "w_um": w, "l_um": l, "fingers": fingers, "bin": pmos.bin(w, l),
                    "room_v": {name: round(room, 4) for name, room in rooms.items()}}
    raise SpecError(f"{spec.path}: dac.full_scale_ma: no PMOS of the cascode bias mirror stays saturated below the "
                    f"cascode gate at every corner")


def size_binary_cascodes(spec, source, switch_device, corners, unit, cascode, switch, bias, segments):
    """A cascode for each binary segment whose VGS at its own current matches the segment cascode's, so that
    every segment's units sit at the same drain voltage.

    With one cascode for all, a segment of fewer units has a smaller cascode VGS and a higher unit drain, and
    its units carry more current through their output conductance, which sets a DNL at every carry. Each
    binary cascode is the candidate of least worst-corner current error of its segment, in units: its units
    times the unit's gds/ID times its VGS difference, at the unit drain as body voltage and at its own drain
    voltage below its switch's source. Lengths are searched from the one of equal current density."""
    found = []
    largest = segments.largest_units * spec.unit_current_a
    for bit in range(segments.binary_bits):
        units = 2 ** bit
        current = units * spec.unit_current_a
        targets, drains, slopes = {}, {}, {}
        for name, corner in corners.items():
            drain = bias["corners"][name]["unit_drain_v"]
            common = switch_bias(spec, switch_device, name, corner["vdd"], switch, current)["common"]
            targets[name] = source.operating_point(name, cascode.w_um, cascode.l_um, largest, vsb_v=drain,
                                                   vds_v=max(common - drain, 0.2)).vgs
            drains[name] = (drain, max(common - drain, 0.2))
            point = source.operating_point(name, unit.w_um, unit.l_um, spec.unit_current_a, vds_v=drain)
            slopes[name] = point.gds / spec.unit_current_a

        def error_of(width, length, shifts=None):
            """The candidate's entry, at its own drain voltage, or at the table's with shifts added to each
            corner's VGS when given."""
            if source.bin(width, length) is None:
                return None
            try:
                if shifts is None:
                    found = {name: source.operating_point(name, width, length, current, vsb_v=drains[name][0],
                                                          vds_v=drains[name][1]).vgs for name in corners}
                else:
                    found = {name: source.operating_point(name, width, length, current, vsb_v=drains[name][0]).vgs
                             + shifts[name] for name in corners}
            except ProcessError:
                return None
            errors = {name: found[name] - targets[name] for name in corners}
            weighted = [units * slopes[name] * error for name, error in errors.items()]
            return max(map(abs, weighted)), width, length, errors, max(weighted) + min(weighted)

        def step_of(width):
            return lambda step, shifts=None: error_of(width, round(step * LENGTH_GRID_UM, 4), shifts)

        shortest = math.ceil(source.lmin_um / LENGTH_GRID_UM - 1e-6)
        longest = math.floor(BINARY_CASCODE_LONGEST_UM / LENGTH_GRID_UM + 1e-6)
        starts = {width: round(cascode.l_um * (width / cascode.w_um) * (segments.largest_units / units)
                               / LENGTH_GRID_UM) for width in BINARY_CASCODE_WIDTHS_UM}

        # drain voltage's shift of VGS
        zero = dict.fromkeys(corners, 0.0)
        shifts = zero
        for width, start in starts.items():
            length = min(max(start, shortest), longest)
            exact, table = step_of(width)(length), step_of(width)(length, zero)
            if exact and table:
                shifts = {name: exact[3][name] - table[3][name] for name in corners}
                break

        # every width at the table's VDS, then the best few at their own
        quick = {}
        for width, start in starts.items():
            fitted = _fitted_length(functools.partial(step_of(width), shifts=shifts), start, shortest, longest)
            if fitted:
                quick[width] = fitted
        best, refined = None, 0
        for width in sorted(quick, key=lambda width: quick[width][0]):
            if refined == BINARY_CASCODE_REFINED_WIDTHS:
                break
            fitted = _fitted_length(step_of(width), round(quick[width][2] / LENGTH_GRID_UM), shortest, longest, 1)
            if fitted:
                refined += 1
                if best is None or fitted[0] < best[0]:
                    best = fitted
        if best is None:
            raise SpecError(f"{spec.path}: segmentation: no cascode of the table's sizes carries binary segment "
                            f"{bit} at every corner")
        _, width, length, errors, _ = best
        found.append({"device": source.model, "w_um": width, "l_um": length, "bin": source.bin(width, length),
                      "units": units, "vgs_error_mv": {name: round(1e3 * error, 2) for name, error in errors.items()},
                      "current_error_units": {name: round(units * slopes[name] * error, 5)
                                              for name, error in errors.items()}})
    return found


def _fitted_length(error_at, start, shortest, longest, jump=None):
    """The entry of least worst-corner error between two grid steps of length, searched from start, or None
    where start is outside the table or its bins.

    Each corner's error rises with length, so the worst corner's error is least where the largest and the
    smallest weighted errors balance, and their sum rises through zero there. From start the search steps
    towards that zero, doubling its step, until the sum changes sign, and then cuts the bracket at the
    secant's grid steps on either side. Where the table ends first, the last length it can bias is taken. The
    first step is jump, or a tenth of start."""
    known = {}

    def at(step):
        if step not in known:
            known[step] = error_at(step)
        return known[step]

    start = min(max(start, shortest), longest)
    if at(start) is None:
        return None
    direction = -1 if at(start)[4] > 0 else 1
    here, jump = start, jump or max(1, start // 10)
    while True:
        there = min(max(here + direction * jump, shortest), longest)
        if there == here:
            return at(here)
        if at(there) is None:
            # last length the table biases
            while abs(there - here) > 1:
                middle = (here + there) // 2
                here, there = (middle, there) if at(middle) is not None else (here, middle)
            return at(here)
        if (at(there)[4] > 0) != (at(here)[4] > 0):
            break
        here, jump = there, 2 * jump
    low, high = _cut_bracket(lambda step: None if at(step) is None else at(step)[4], *sorted((here, there)))
    return min(at(low), at(high), key=lambda entry: entry[0])


def size_decoupling(source, corners, cascode, segments):
    """Fingers of the MOS capacitor on the cascode gate, sized at the corner of least gate capacitance."""
    width, length = DECOUPLING_FINGER_UM
    if source.bin(width, length) is None:
        raise ProcessError(f"{source.name}: the decoupling finger {width:g}/{length:g} falls in no model bin")
    ratios = [DECOUPLING_RATIO * segments * source.capacitance(name).gate_ff(cascode.w_um, cascode.l_um)
              / source.capacitance(name).gate_ff(width, length) for name in corners]
    fingers = max(1, math.ceil(max(ratios)))
    least = min(source.capacitance(name).gate_ff(width, length) for name in corners)
    return {"device": source.model, "w_um": width, "l_um": length, "fingers": fingers,
            "bin": source.bin(width, length), "capacitance_ff": round(fingers * least, 1)}


def logic_sizes(nmos, pmos):
    parts = {}
    for role, (w, l) in LOGIC_SIZES.items():
        device = pmos if role in ("p", "driver_up") else nmos
        parts[role] = {"device": device.model, "w_um": w, "l_um": l, "bin": device.bin(w, l)}
    return parts


def size_loads(spec, process):
    """Length of each poly load at LOAD_WIDTH_UM for the specification's load at tt, and its value per corner."""
    resistor = process.load_resistor
    typical = resistor.corner("tt")
    length = round(spec.load_ohm * (LOAD_WIDTH_UM + typical["width_offset_um"]) / typical["sheet_ohm"]
                   / LENGTH_GRID_UM) * LENGTH_GRID_UM
    return {
        "device": resistor.model,
        "w_um": LOAD_WIDTH_UM,
        "l_um": round(length, 4),
        "ohm": {name: round(resistor.resistance(name, LOAD_WIDTH_UM, length), 3) for name in process.corners},
    }
