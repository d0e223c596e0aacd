"""Cascode gate bias, binary segment cascodes, logic device sizes and output loads of a current-steering block.

The cascode gate comes from a copy of one segment's units, which sinks the segment current from a PMOS
mirror into a stack of two diodes. The upper diode is a copy of the segment cascode, so it sets the cascode
gate one cascode VGS above the lower diode, as in the array. The lower diode is a row of wide short fingers in
weak inversion, sized so that the unit drain lands where the stack's tightest corner wants it. Its VGS falls
with temperature, and so does the unit drain that the tightest corner (low supply, hot) needs."""

import math

from . import sizing as stack_sizing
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
BINARY_CASCODE_COARSE_STEPS = 10
BINARY_CASCODE_LONGEST_UM = 8.0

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
    """Unit drain voltage of a segment whose cascode gate sits at gate, by bisection."""
    low, high = 0.0, min(gate, common)
    while high - low > DRAIN_TOLERANCE_V:
        drain = 0.5 * (low + high)
        vgs = source.operating_point(corner, cascode.w_um, cascode.l_um, segment_current, vsb_v=drain,
                                     vds_v=max(common - drain, 0.2)).vgs
        low, high = (drain, high) if drain + vgs < gate else (low, drain)
    return 0.5 * (low + high)


def margins(spec, source, switch_device, corner, unit, cascode, switch, room, drain):
    """Unit and cascode margins of the largest segment's stack with the unit drain at drain."""
    segment_current = room["segment_current_a"]
    shifts = stack_sizing.threshold_shifts(source, switch_device, unit, cascode, switch)
    unit_point = source.operating_point(corner, unit.w_um, unit.l_um, spec.unit_current_a, vds_v=drain)
    common = room["common_source_v"]
    cascode_point = source.operating_point(corner, cascode.w_um, cascode.l_um, segment_current, vsb_v=drain,
                                           vds_v=max(common - drain, 0.2))
    return {
        "unit_margin_v": drain - unit_point.vdsat - stack_sizing.SATURATION_MARGIN_V - shifts["unit"],
        "cascode_margin_v": (common - drain - cascode_point.vdsat - stack_sizing.SATURATION_MARGIN_V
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


def _fitted_widths(drain_at, target):
    """The two finger widths on the grid whose unit drains bracket target, or none. A wider diode sits lower."""
    widths = [round(WIDTH_GRID_UM * step, 4) for step in range(round(DIODE_WIDTHS_UM[0] / WIDTH_GRID_UM),
                                                                  round(DIODE_WIDTHS_UM[1] / WIDTH_GRID_UM) + 1)]
    low, high = 0, len(widths) - 1
    try:
        if drain_at(widths[high]) > target:
            return ()
        if drain_at(widths[low]) <= target:
            return (widths[low],)
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if drain_at(widths[middle]) > target else (low, middle)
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
    voltage below its switch's source. Lengths are tried around the one of equal current density."""
    found = []
    largest = segments.largest_units * spec.unit_current_a
    for bit in range(segments.binary_bits):
        units = 2 ** bit
        current = units * spec.unit_current_a
        targets, drains, slopes = {}, {}, {}
        for name, corner in corners.items():
            drain = bias["corners"][name]["unit_drain_v"]
            common = stack_sizing.switch_bias(spec, switch_device, name, corner["vdd"], switch, current)["common"]
            targets[name] = source.operating_point(name, cascode.w_um, cascode.l_um, largest, vsb_v=drain,
                                                   vds_v=max(common - drain, 0.2)).vgs
            drains[name] = (drain, max(common - drain, 0.2))
            point = source.operating_point(name, unit.w_um, unit.l_um, spec.unit_current_a, vds_v=drain)
            slopes[name] = point.gds / spec.unit_current_a

        def error_of(width, length):
            if source.bin(width, length) is None:
                return None
            try:
                errors = {name: source.operating_point(name, width, length, current, vsb_v=drains[name][0],
                                                       vds_v=drains[name][1]).vgs - targets[name] for name in corners}
            except ProcessError:
                return None
            return max(units * slopes[name] * abs(error) for name, error in errors.items()), width, length, errors

        # coarse lengths, then the grid around each width's best
        coarse = BINARY_CASCODE_COARSE_STEPS * LENGTH_GRID_UM
        tried = []
        for width in BINARY_CASCODE_WIDTHS_UM:
            equal = cascode.l_um * (width / cascode.w_um) * (segments.largest_units / units)
            low = max(source.lmin_um, equal / 2)
            high = min(BINARY_CASCODE_LONGEST_UM, equal * 2)
            tried += [error_of(width, round(low + step * coarse, 4)) for step in range(round((high - low) / coarse) + 1)]
        tried = [entry for entry in tried if entry]
        best, widths = None, {}
        for entry in tried:
            if entry[1] not in widths or entry[0] < widths[entry[1]][0]:
                widths[entry[1]] = entry
        for coarse_best in widths.values():
            near = [error_of(coarse_best[1], round(coarse_best[2] + step * LENGTH_GRID_UM, 4))
                    for step in range(-BINARY_CASCODE_COARSE_STEPS // 2, BINARY_CASCODE_COARSE_STEPS // 2 + 1)]
            best = min([entry for entry in near if entry] + ([best] if best else []), key=lambda entry: entry[0])
        if best is None:
            raise SpecError(f"{spec.path}: segmentation: no cascode of the table's sizes carries binary segment "
                            f"{bit} at every corner")
        _, width, length, errors = best
        found.append({"device": source.model, "w_um": width, "l_um": length, "bin": source.bin(width, length),
                      "units": units, "vgs_error_mv": {name: round(1e3 * error, 2) for name, error in errors.items()},
                      "current_error_units": {name: round(units * slopes[name] * error, 5)
                                              for name, error in errors.items()}})
    return found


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
