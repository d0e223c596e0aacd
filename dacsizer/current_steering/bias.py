"""Cascode gate bias, binary segment cascodes, logic device sizes and output loads of a current-steering block.

The cascode gate comes from a copy of one segment's units, which sinks the segment current from a PMOS
mirror into a stack of two diodes. The upper diode is a copy of the segment cascode, so it sets the cascode
gate one cascode VGS above the lower diode, as in the array. The lower diode is a row of wide short fingers in
weak inversion, sized so that the unit drain lands where the stack's tightest corner wants it. Its VGS falls
with temperature, and so does the unit drain that the tightest corner (low supply, hot) needs."""

import functools
import math

from .devices import SATURATION_MARGIN_V, Part, common_source_voltage, output_low_v, threshold_shifts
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

# Widths up to the unary cascode's own are tried
BINARY_CASCODE_WIDTHS_UM = (0.42, 0.6, 0.84, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
BINARY_CASCODE_LONGEST_UM = 8.0
# Widths whose lengths are fitted again with the Newton step, after all are fitted from the table
BINARY_CASCODE_REFINED_WIDTHS = 2
# Ends of the switch gate's high level: VDD less driver.high_drop_v, and VDD
GATE_LEVELS = ("gate_at_drop", "gate_at_vdd")
GATE_LEVEL_NAMES = {"gate_at_drop": "VDD less driver.high_drop_v", "gate_at_vdd": "VDD"}

# MOS capacitor on the cascode gate, this many times the gate capacitance of all the cascodes it holds. At
# every full-scale step the switches' common nodes jump together and kick the cascode gates through their
# overlap. Without it dac10's cascode gate jumped 28 mV at ss_hot and the output settled 0.85 ns later.
DECOUPLING_RATIO = 5
DECOUPLING_FINGER_UM = (5.0, 5.0)

LOAD_WIDTH_UM = 10.0
LENGTH_GRID_UM = 0.01


def diode_vgs(device, corner, w_um, l_um, current, vsb=0.0, start=None):
    """VGS of a diode-connected finger, with its drain at its gate, by Newton steps from start or else from its
    VGS at the table's VDS. At a fixed current VGS falls by gds/gm for each volt of VDS."""
    vgs = start if start is not None else device.recalled_point(corner, w_um, l_um, current, vsb_v=vsb).vgs
    for _ in range(SOLVER_STEPS):
        point = device.recalled_point(corner, w_um, l_um, current, vsb_v=vsb, vds_v=vgs)
        step = (point.vgs - vgs) / (1 + point.gds / point.gm)
        vgs += step
        if abs(step) < 1e-7:
            return vgs
    raise ProcessError(f"{device.name} at {corner}: the diode of {w_um:g}/{l_um:g} did not settle")


def cascode_gate(source, corner, diode, fingers, cascode, current):
    """Lower diode voltage and cascode gate voltage of the bias stack at one corner."""
    lower = diode_vgs(source, corner, diode[0], diode[1], current / fingers)
    upper = diode_vgs(source, corner, cascode.w_um, cascode.l_um, current, vsb=lower)
    return lower, lower + upper


def drain_residual(source, corner, part, current, gate, common, drain):
    """How far drain sits above the unit drain that a cascode of part sets, carrying current with its gate at gate
    and its drain at common."""
    return drain + source.recalled_point(corner, part.w_um, part.l_um, current, vsb_v=drain,
                                          vds_v=max(common - drain, 0.2)).vgs - gate


def unit_drain(source, corner, cascode, segment_current, gate, common, start=None):
    """Unit drain voltage of a segment whose cascode gate sits at gate, by secant steps kept inside a bracket,
    from start when given."""
    def residual(drain):
        return drain_residual(source, corner, cascode, segment_current, gate, common, drain)

    low, high = 0.0, min(gate, common)
    before = start if start is not None and low < start < high - 0.01 else 0.5 * high
    after = before + 0.01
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
    unit_point = source.recalled_point(corner, unit.w_um, unit.l_um, spec.unit_current_a, vds_v=drain)
    common = room["common_source_v"]
    cascode_point = source.recalled_point(corner, cascode.w_um, cascode.l_um, segment_current, vsb_v=drain,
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
                point = pmos.recalled_point(name, w, l, current / fingers)
                rooms[name] = corner["vdd"] - found[name]["cascode_gate_v"] - point.vdsat
        except ProcessError:
            continue
        if min(rooms.values()) >= MIRROR_ROOM_V:
            return {"device": pmos.model, "w_um": w, "l_um": l, "fingers": fingers, "bin": pmos.bin(w, l),
                    "room_v": {name: round(room, 4) for name, room in rooms.items()}}
    raise SpecError(f"{spec.path}: dac.full_scale_ma: no PMOS of the cascode bias mirror stays saturated below the "
                    f"cascode gate at every corner")


def size_binary_cascodes(spec, source, switch_device, corners, unit, cascode, switch, bias, segments):
    """A cascode for each binary segment that sets its units at the unary segments' drain voltage, under the
    cascode gate that the bias gives.

    With one cascode for all, a segment of fewer units has a smaller cascode VGS and a higher unit drain, and
    its units carry more current through their output conductance, which sets a DNL at every carry. Each
    binary cascode is the candidate of least worst-corner current error of its segment, in units: its units
    times the unit's gds/ID times the difference of its unit drain from the unary segments', with the cascode
    at its own current and below its own switch source, the switch gates at VDD less driver.high_drop_v. The
    drain comes from one Newton step off the unary drain. Each width up to the unary cascode's is searched from
    the length of equal current density on table points at the table's VDS, set to agree with the Newton step
    at that length, and the best two are searched again with the Newton step. The chosen cascode's error is
    also given with the switch gates at VDD, where the table's body voltages reach that far."""
    gates = {name: bias["corners"][name]["cascode_gate_v"] for name in corners}
    largest = segments.largest_units * spec.unit_current_a
    switch_source_at = {}
    for name, corner in corners.items():
        for level, switch_gate in zip(GATE_LEVELS, (corner["vdd"] - spec.gate_drop_v, corner["vdd"])):
            switch_source_at[level, name] = functools.partial(common_source_voltage, switch_device, name, switch_gate,
                                                              switch, drain_v=output_low_v(spec, corner["vdd"]))
    drains = {(GATE_LEVELS[0], name): bias["corners"][name]["unit_drain_v"] for name in corners}
    for name in corners:
        try:
            drains[GATE_LEVELS[1], name] = unit_drain(source, name, cascode, largest, gates[name],
                                                      switch_source_at[GATE_LEVELS[1], name](current_a=largest),
                                                      drains[GATE_LEVELS[0], name])
        except ProcessError:
            pass
    slopes = {case: source.recalled_point(case[1], unit.w_um, unit.l_um, spec.unit_current_a,
                                           vds_v=drain).gds / spec.unit_current_a for case, drain in drains.items()}
    fitted_cases = [(GATE_LEVELS[0], name) for name in corners]
    shortest = math.ceil(source.lmin_um / LENGTH_GRID_UM - 1e-6)
    longest = math.floor(BINARY_CASCODE_LONGEST_UM / LENGTH_GRID_UM + 1e-6)
    found, switch_sources = [], {}
    for bit in range(segments.binary_bits):
        units = 2 ** bit
        current = units * spec.unit_current_a
        before = switch_sources
        switch_sources = {case: switch_source_at[case](current_a=current, start=before.get(case))
                          for case in fitted_cases}

        def entry_of(width, length, drops):
            weighted = [units * slopes[case] * drop for case, drop in drops.items()]
            return max(map(abs, weighted)), width, length, drops, max(weighted) + min(weighted)

        def newton(part, case, top, slope=None):
            """Drop of the unit drain below the unary segments' under part, and the slope of the residual
            there, from a second point 10 mV lower unless given."""
            here = drain_residual(source, case[1], part, current, gates[case[1]], top, drains[case])
            if slope is None:
                lower = drain_residual(source, case[1], part, current, gates[case[1]], top, drains[case] - 0.01)
                slope = (here - lower) / 0.01
            return here / slope, slope

        def solved(width, length, slopes_at):
            if source.bin(width, length) is None:
                return None
            try:
                return entry_of(width, length, {case: newton(Part(width, length), case, switch_sources[case],
                                                             slopes_at[case])[0] for case in fitted_cases})
            except ProcessError:
                return None

        def vgs_at(width, length):
            return {case: source.recalled_point(case[1], width, length, current, vsb_v=drains[case]).vgs
                    for case in fitted_cases}

        def quick(width, length, base):
            """The Newton step at one length, drawn out to this one by the change of VGS at the table's VDS."""
            if source.bin(width, length) is None:
                return None
            try:
                found = vgs_at(width, length)
            except ProcessError:
                return None
            return entry_of(width, length, {case: drop + (found[case] - vgs) / slope
                                            for case, (drop, vgs, slope) in base.items()})

        def at_step(evaluate, width, **given):
            return lambda step: evaluate(width, round(step * LENGTH_GRID_UM, 4), **given)

        # each width from the table, drawn out from the Newton step at equal density; the residual's slope in
        # the drain hardly moves with the size, so it is taken once
        rough, calibration = {}, None
        for width in (width for width in BINARY_CASCODE_WIDTHS_UM if width <= cascode.w_um):
            start = round(cascode.l_um * (width / cascode.w_um) * (segments.largest_units / units) / LENGTH_GRID_UM)
            start = min(max(start, shortest), longest)
            length = round(start * LENGTH_GRID_UM, 4)
            if source.bin(width, length) is None:
                continue
            try:
                points = {case: newton(Part(width, length), case, switch_sources[case],
                                       calibration and calibration[case]) for case in fitted_cases}
                table = vgs_at(width, length)
            except ProcessError:
                continue
            calibration = calibration or {case: points[case][1] for case in fitted_cases}
            base = {case: (points[case][0], table[case], calibration[case]) for case in fitted_cases}
            fitted = _fitted_length(at_step(quick, width, base=base), start, shortest, longest)
            if fitted:
                rough[width] = fitted

        # the best two again with the Newton step
        best = None
        for width in sorted(rough, key=lambda width: rough[width][0])[:BINARY_CASCODE_REFINED_WIDTHS]:
            fitted = _fitted_length(at_step(solved, width, slopes_at=calibration),
                                    round(rough[width][2] / LENGTH_GRID_UM), shortest, longest, 1)
            if fitted and (best is None or fitted[0] < best[0]):
                best = fitted
        if best is None:
            raise SpecError(f"{spec.path}: dac.full_scale_ma: no cascode of the table's sizes carries binary segment "
                            f"{bit} at every corner")

        # both gate levels for the one chosen
        _, width, length, _, _ = best
        differences = {}
        for case in drains:
            try:
                if case not in switch_sources:
                    switch_sources[case] = switch_source_at[case](current_a=current, start=before.get(case))
                differences[case] = -newton(Part(width, length), case, switch_sources[case])[0]
            except ProcessError:
                if case in fitted_cases:
                    raise SpecError(f"{spec.path}: dac.full_scale_ma: the table can't bias binary segment {bit} "
                                    f"under its cascode {width:g}/{length:g} at {case[1]}") from None
        found.append({"device": source.model, "w_um": width, "l_um": length, "bin": source.bin(width, length),
                      "units": units,
                      "drain_difference_mv": {level: {name: round(1e3 * differences[level, name], 2)
                                                      if (level, name) in differences else None
                                                      for name in corners} for level in GATE_LEVELS},
                      "current_error_units": {level: {name: round(units * slopes[level, name]
                                                                  * differences[level, name], 5)
                                                      if (level, name) in differences else None
                                                      for name in corners} for level in GATE_LEVELS}})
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
