"""Settling of a current-steering block from its latching clock edge, and the clock buffer sized for its fan-out.

Every gate on the way from CLK to the switch pair is a stage whose delay is the process table's reference
inverter delay, scaled by the stage's drive and its load. The switch pair crosses midway between its rising and
its falling gate, and the current then settles through the cascode nodes and the output pole into half an LSB.
The parts add, which overstates the settling of poles that overlap. The clock buffer's closing edges are slowed
on purpose, as far as the period allows."""

import dataclasses
import functools
import math

from . import bias
from ..process import ProcessError
from ..spec import SpecError

STAGE_COUNTS = (1, 3, 5, 7)
# The latches must be closed this share of the period after CLK falls: D changes a quarter period after it,
# and a slow closing edge still conducts a while past its half-way point
CLOSING_SHARE_OF_PERIOD = 1 / 8
# Share of a rising edge's 10 to 90 % time in its 50 % delay, for a single-pole stage
EDGE_OVER_DELAY = 2.2 / 0.69
# Share of a saturated device's gate capacitance that lies between its gate and its source
SOURCE_GATE_SHARE = 2 / 3
# Drives are compared at this gate voltage or the supply, whichever is lower, inside the table's sweep
TABLE_TOP_VGS_V = 3.3
PARTS = ("clock", "latch", "driver", "switch", "cascode_nodes", "output")
NAMES = {"clock": "clock buffer", "latch": "latch", "driver": "switch driver", "switch": "switch edge",
         "cascode_nodes": "cascode nodes", "output": "output pole"}


@dataclasses.dataclass(frozen=True)
class Gate:
    """A logic stage: its pull-up and pull-down, each as (device, W, L, fingers)."""

    up: tuple
    down: tuple


class Timing:
    """Stage delays at one corner, from the process table's reference inverter."""

    def __init__(self, process, nmos, pmos, corner):
        self.corner, self.vdd = corner, process.corners[corner]["vdd"]
        self.logic = process.logic(corner)
        self.nmos, self.pmos = nmos, pmos
        self.capacitance = {"n": nmos.capacitance(corner), "p": pmos.capacitance(corner)}
        reference = process.logic_inverter
        self.reference = Gate(("p", *reference["p"], 1), ("n", *reference["n"], 1))
        self._drives = {}
        self.reference_drive = {"up": self.drive(self.reference.up), "down": self.drive(self.reference.down)}
        self.reference_width_um = self.self_width_um(self.reference)

        # A switching gate draws more charge than its mean capacitance, so gate loads are scaled by gate area
        # from the reference inverter's input as its delay per fan-out gives it
        self.inverter_ff = (self.logic.input_ff("rise") + self.logic.input_ff("fall")) / 2
        self.gate_ff_per_um2 = self.inverter_ff / sum(w * l for w, l in reference.values())

    def drive(self, part):
        """On current of a part with its gate at VDD, at the table's VDS, from a guess scaled by W/L from the last
        part of the same polarity."""
        polarity, w, l, fingers = part
        if (polarity, w, l) not in self._drives:
            device = self.nmos if polarity == "n" else self.pmos
            vgs = min(self.vdd, TABLE_TOP_VGS_V)
            known = [(current, width, length) for (side, width, length), current in self._drives.items()
                     if side == polarity]
            guess = known[-1][0] * known[-1][2] / known[-1][1] * w / l if known else None
            self._drives[polarity, w, l] = on_current(device, self.corner, w, l, vgs, guess)
        return fingers * self._drives[polarity, w, l]

    def switch_gate_ff(self, part):
        """Mean gate capacitance of a switch, whose source follows its gate, so that it draws less than a logic
        input."""
        polarity, w, l, fingers = part
        return fingers * self.capacitance[polarity].gate_ff(w, l)

    def gate_ff(self, part):
        """Switching charge of a logic gate input over VDD."""
        _, w, l, fingers = part
        return fingers * self.gate_ff_per_um2 * w * l

    def drain_ff(self, part):
        polarity, w, _, fingers = part
        return fingers * self.capacitance[polarity].drain_ff(w)

    def input_ff(self, gate):
        return self.gate_ff(gate.up) + self.gate_ff(gate.down)

    def self_width_um(self, gate):
        """Width on the output node. The schematic draws no diffusion, so a gate's own load is its devices'
        overlap, which grows with their width."""
        return gate.up[1] * gate.up[3] + gate.down[1] * gate.down[3]

    def strength(self, gate, edge):
        side = "up" if edge == "rise" else "down"
        return self.drive(getattr(gate, side)) / self.reference_drive[side]

    def delay_ps(self, gate, edge, load_ff, strength=None):
        """50 % delay of one stage whose output moves by edge, rise or fall, into load_ff beyond its own
        drains. strength, when given, replaces the gate's own drive over the reference inverter's."""
        strength = strength or self.strength(gate, edge)
        intrinsic = getattr(self.logic, f"{edge}_intrinsic_ps") * self.self_width_um(gate) / self.reference_width_um
        return (intrinsic + getattr(self.logic, f"{edge}_ps_per_ff") * load_ff) / strength


def on_current(device, corner, w_um, l_um, vgs, guess=None):
    """Drain current of one finger at a gate voltage, by Newton steps on its log, halved where a step leaves
    the table. They start from guess, or from a small current where guess is missing or outside the table."""
    small = 1e-6 * w_um / l_um
    current, step, guessed = guess or small, 0.0, guess is not None
    for _ in range(60):
        try:
            point = device.operating_point(corner, w_um, l_um, current * math.exp(step))
        except ProcessError:
            if abs(step) >= 1e-6:
                step /= 2
            elif guessed and current == guess:
                current, guessed = small, False
            else:
                raise
            continue
        current *= math.exp(step)
        if abs(point.vgs - vgs) < 1e-6:
            return current
        step = max(-0.5, min(0.5, point.gm_over_id * (vgs - point.vgs)))
    raise ProcessError(f"{device.name} at {corner}: the current of {w_um:g}/{l_um:g} at VGS {vgs:g} V did not settle")


def _opposite(edge):
    return "fall" if edge == "rise" else "rise"


def logic_gates(logic):
    """The periphery's gates from the sizing's logic devices, a finger each."""
    def part(role, polarity):
        entry = logic[role]
        return (polarity, entry["w_um"], entry["l_um"], 1)

    n, p = part("n", "n"), part("p", "p")
    return {"inverter": Gate(p, n), "driver": Gate(part("driver_up", "p"), part("driver_down", "n")),
            "n": n, "p": p}


def inverter(gates, fingers, up=None):
    base = gates["inverter"]
    return Gate((*base.up[:3], up or fingers), (*base.down[:3], fingers))


def clock_path(timing, gates, stages, segments, soft):
    """Arrival of CLKB and CLKI after CLK's rising edge in ps, opening the latches, and after its falling edge,
    closing them. The stages make CLKB, and one more stage makes CLKI from it. The two last stages pull hard
    the way that opens and softly the way that closes. Every latch loads each phase with one NMOS and one PMOS
    gate. soft is the closing fingers of the two last stages."""
    latch_ff = timing.gate_ff(gates["n"]) + timing.gate_ff(gates["p"])
    last = stages[-1]
    clock_b = inverter(gates, last, up=soft)
    clock_i = Gate((*gates["inverter"].up[:3], last), (*gates["inverter"].down[:3], soft))
    chain = [inverter(gates, fingers) for fingers in stages[:-1]] + [clock_b]
    found = {}
    for name, first in (("", "fall"), ("closing_", "rise")):
        time, edge = 0.0, first
        for index, gate in enumerate(chain):
            if index + 1 < len(chain):
                load = timing.input_ff(chain[index + 1])
            else:
                load = segments * latch_ff + timing.input_ff(clock_i)
            time += timing.delay_ps(gate, edge, load)
            edge = _opposite(edge)
        found[f"{name}clkb_ps"] = time
        found[f"{name}clki_ps"] = time + timing.delay_ps(clock_i, edge, segments * latch_ff)
    return found


def buffer_stages(count, segments, gate_ratio):
    """Fingers of count stages in geometric steps from one reference inverter, so that the last drives the
    latches' gates, gate_ratio reference inputs each, and the CLKI stage of its own size."""
    def last_load(step):
        return segments * gate_ratio + step ** (count - 1)

    low, high = 1.0, 1e3
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if middle ** count < last_load(middle) else (low, middle)
    return [max(1, round(high ** index)) for index in range(count)]


# Every split of a search shares the stage delays
@functools.lru_cache(maxsize=8)
def corner_timings(process, nmos, pmos):
    return {name: Timing(process, nmos, pmos, name) for name in process.corners}


class LateClosing(SpecError):
    """No clock buffer closes the latches within an eighth of the period."""


def size_clock_buffer(spec, timings, logic, segments, late=False):
    """The stage count of least CLKI arrival at the slowest corner and the fingers of each stage, with the
    fewest closing fingers that close the latches in time at every corner. A fast closing edge kicks every
    latch output, and through the drivers the switch gates, by a few LSB of output. timings holds a Timing
    of every corner. With late, a buffer that can't close the latches in time is kept with one closing finger,
    the quickest to open, rather than refused."""
    gates = logic_gates(logic)
    some = next(iter(timings.values()))
    ratio = (some.gate_ff(gates["n"]) + some.gate_ff(gates["p"])) / some.input_ff(gates["inverter"])
    best = None
    for count in STAGE_COUNTS:
        stages = buffer_stages(count, segments, ratio)
        arrivals = {name: clock_path(timing, gates, stages, segments, stages[-1]) for name, timing in timings.items()}
        latest = max(arrival["clki_ps"] for arrival in arrivals.values())
        if best is None or latest < best[0] - 1e-9:
            best = (latest, stages)
    stages = best[1]
    limit = 1e3 * spec.period_ns * CLOSING_SHARE_OF_PERIOD
    for soft in range(1, stages[-1] + 1):
        arrivals = {name: clock_path(timing, gates, stages, segments, soft) for name, timing in timings.items()}
        if max(arrival["closing_clki_ps"] for arrival in arrivals.values()) <= limit:
            break
    else:
        if not late:
            slowest = max(arrivals, key=lambda name: arrivals[name]["closing_clki_ps"])
            raise LateClosing(f"{spec.path}: dac.update_rate_msps: the clock buffer of {segments} latches closes "
                              f"them {arrivals[slowest]['closing_clki_ps'] / 1e3:.3f} ns after CLK falls at "
                              f"{slowest}, past {limit / 1e3:.3f} ns, an eighth of the period")
        soft = 1
        arrivals = {name: clock_path(timing, gates, stages, segments, soft) for name, timing in timings.items()}
    return {"stages": stages, "closing_fingers": soft, "closing_limit_ps": round(limit, 1),
            "corners": {name: {key: round(value, 1) for key, value in arrival.items()}
                        for name, arrival in arrivals.items()}}


def _latch_and_driver(timing, gates, switch_part, opens_at, data_edge):
    """Times from the latch's opening phase to the two switch gates. data_edge is how the latch's inner node
    moves: fall for a segment turning on, rise for one turning off. The decoder's gate drives it through the
    latch's input gate, two devices in series, so half the drive."""
    n, p, base, driver = gates["n"], gates["p"], gates["inverter"], gates["driver"]
    junctions = timing.drain_ff(n) + timing.drain_ff(p)
    driver_input = timing.input_ff(driver)
    middle_ff = timing.input_ff(base) + 2 * junctions
    time = opens_at + timing.delay_ps(base, data_edge, middle_ff, strength=1 / 2)
    # QB drives the Q inverter and, through the always-on gate, the driver's second input
    complement_edge = _opposite(data_edge)
    complement = time + timing.delay_ps(base, complement_edge, timing.input_ff(base) + 2 * junctions + driver_input)
    delayed = complement + timing.delay_ps(base, complement_edge, driver_input + junctions, strength=1)
    true = complement + timing.delay_ps(base, data_edge, driver_input + junctions)
    load = timing.switch_gate_ff(switch_part)
    # SWP is the complement of Q and SWN the complement of the delayed QB
    positive_edge, negative_edge = complement_edge, data_edge
    positive = true + timing.delay_ps(driver, positive_edge, load)
    negative = delayed + timing.delay_ps(driver, negative_edge, load)
    return {"positive_ps": positive, "negative_ps": negative, "positive_edge": positive_edge,
            "latch_ps": max(true, delayed) - opens_at}


def switching(timing, logic, clock, segments, switch, room):
    """Times from the clock edge through the clock buffer, the latch and the driver to the switch pair's
    crossing, and the switch edge, for a segment turning on and one turning off."""
    gates = logic_gates(logic)
    arrival = clock_path(timing, gates, clock["stages"], segments.count, clock["closing_fingers"])
    switch_part = ("n", switch.w_um, switch.l_um, switch.fingers)

    # switch steering range from its overdrive
    overdrive = 2 / room["switch_gm_over_id"]
    steering_v = 2 * math.sqrt(2) * overdrive

    load = timing.switch_gate_ff(switch_part)
    slopes = sum(0.8 * timing.vdd / (EDGE_OVER_DELAY * timing.delay_ps(gates["driver"], edge, load))
                 for edge in ("rise", "fall"))

    steps = {}
    for name, opens, edge in (("on", arrival["clki_ps"], "fall"), ("off", arrival["clkb_ps"], "rise")):
        found = _latch_and_driver(timing, gates, switch_part, opens, edge)
        rising = found["positive_ps"] if found["positive_edge"] == "rise" else found["negative_ps"]
        falling = found["negative_ps"] if found["positive_edge"] == "rise" else found["positive_ps"]
        crossing = (rising + falling) / 2
        steps[name] = {"clock": opens, "latch": found["latch_ps"],
                       "driver": crossing - opens - found["latch_ps"], "switch": steering_v / slopes / 2}
    return steps


def predict(spec, timing, logic, clock, segments, unit, cascode, switch, room, load_ohm, steps=None):
    """Predicted settling in ns at the timing's corner and its parts, for the larger of a full-scale step up
    and down. room is the largest segment's stack there and load_ohm the load at that corner. steps, when
    given, are switching's for the same switch and room."""
    steps = steps or switching(timing, logic, clock, segments, switch, room)

    # cascode nodes, each settled from its segment's current
    capacitance = timing.capacitance["n"]
    segment_units = segments.largest_units
    unit_node_ff = (segment_units * capacitance.drain_ff(unit.w_um) + capacitance.drain_ff(cascode.w_um)
                    + SOURCE_GATE_SHARE * capacitance.gate_ff(cascode.w_um, cascode.l_um))
    common_node_ff = (2 * capacitance.drain_ff(switch.w_um) + capacitance.drain_ff(cascode.w_um)
                      + SOURCE_GATE_SHARE * capacitance.gate_ff(switch.w_um, switch.l_um))
    nodes_ps = math.log(2 * segment_units) * (unit_node_ff / room["cascode_gm_s"] * 1e-3
                                              + common_node_ff / room["switch_gm_s"] * 1e-3)

    # output pole, settled from full scale
    output_ff = 1e3 * spec.load_pf + segments.count * capacitance.drain_ff(switch.w_um)
    output_ps = math.log(2 * spec.units) * load_ohm * output_ff * 1e-3

    worst = max(steps, key=lambda name: sum(steps[name].values()))
    parts = {**steps[worst], "cascode_nodes": nodes_ps, "output": output_ps}
    found = {f"{part}_ns": round(parts[part] / 1e3, 4) for part in PARTS}
    found["total_ns"] = round(sum(parts.values()) / 1e3, 4)
    found["step"] = "up" if worst == "on" else "down"
    found["output_pole_ps"] = round(load_ohm * output_ff * 1e-3, 2)
    return found


def model(spec, process, segments, late=False):
    """The clock buffer of a split and a function that predicts the settling of a unit, cascode, switch and
    stack at one corner. late keeps a buffer that can't close the latches in time, as size_clock_buffer does."""
    nmos, pmos = process.device(spec.switch_device), process.polarity("p")
    logic = bias.logic_sizes(nmos, pmos)
    corners = corner_timings(process, nmos, pmos)
    clock = size_clock_buffer(spec, corners, logic, segments.count, late)
    loads = bias.size_loads(spec, process)["ohm"]

    # the switching parts depend on the switch and its bias alone
    steps = {}

    def settles(unit, cascode, switch, corner, room):
        key = (corner, switch, room["switch_gm_over_id"])
        if key not in steps:
            steps[key] = switching(corners[corner], logic, clock, segments, switch, room)
        return predict(spec, corners[corner], logic, clock, segments, unit, cascode, switch, room, loads[corner],
                       steps[key])

    return clock, settles


def largest_part(found):
    return max(PARTS, key=lambda part: found[f"{part}_ns"])
