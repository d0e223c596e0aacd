"""Operating points of the devices stacked in a segment, shared by the stack sizing and the bias sizing."""

import dataclasses
import math

from ..process import ProcessError

# VDS kept above vdsat by each stacked device at every corner, beyond its threshold shift
SATURATION_MARGIN_V = 0.1
MISMATCH_SIGMAS = 3
SOLVER_STEPS = 40
SOLVER_TOLERANCE_V = 1e-5


@dataclasses.dataclass(frozen=True)
class Part:
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def area_um2(self):
        return self.w_um * self.l_um


def threshold_sigma_v(device, part):
    return device.avt_mv_um * 1e-3 / math.sqrt(part.w_um * part.l_um)


def operating_point(device, corner, part, current_a, vsb=0.0, vds=None):
    return device.recalled_point(corner, part.w_um, part.l_um, current_a, vsb_v=vsb, vds_v=vds)


def common_source_voltage(device, corner, gate_v, switch, current_a, drain_v, start=None):
    """Switch source voltage with its gate at gate_v, solved with the body effect it sets itself, and remembered
    by the device for the same switch and voltages. The search starts at start when given, and again from its
    own guesses if that start fails."""
    def solve():
        if start is not None:
            try:
                return _common_source(device, corner, gate_v, switch, current_a, drain_v, start)
            except ProcessError:
                pass
        return _common_source(device, corner, gate_v, switch, current_a, drain_v)

    return device.recalled(("common source", corner, gate_v, switch, current_a, drain_v), solve)


def _common_source(device, corner, gate_v, switch, current_a, drain_v, start=None):
    def residual(source):
        return gate_v - source - operating_point(device, corner, switch, current_a, vsb=source,
                                                 vds=drain_v - source).vgs

    # short secant steps
    if start is None:
        before, after = gate_v - 1.6, gate_v - 1.5
        error_before, error_after = residual(before), residual(after)
    else:
        before = after = start
        error_before = error_after = residual(start)
    for _ in range(SOLVER_STEPS):
        if abs(error_after) < SOLVER_TOLERANCE_V:
            return after
        slope = (error_after - error_before) / (after - before) if after != before else -1.2
        step = max(-0.3, min(0.3, -error_after / (slope if slope < -0.5 else -1.2)))
        before, error_before = after, error_after
        after = after + step
        error_after = residual(after)
    raise ProcessError(f"{device.name} at {corner}: the switch source voltage did not settle in {SOLVER_STEPS} steps")


def threshold_shifts(source_device, switch_device, unit, cascode, switch):
    """Adverse threshold shifts of MISMATCH_SIGMAS sigma that eat into each device's room above vdsat.

    The unit's drain falls with the cascode's threshold; the cascode's drain (the switch source) falls with the
    switch's threshold while its source rises as its own falls; the switch's drain room shrinks as its
    threshold falls."""
    unit_vt, cascode_vt = threshold_sigma_v(source_device, unit), threshold_sigma_v(source_device, cascode)
    switch_vt = threshold_sigma_v(switch_device, switch)
    return {"unit": MISMATCH_SIGMAS * math.hypot(unit_vt, cascode_vt),
            "cascode": MISMATCH_SIGMAS * math.hypot(cascode_vt, switch_vt),
            "switch": MISMATCH_SIGMAS * switch_vt}


def output_low_v(spec, vdd):
    """The output at its lowest, VDD less the full scale into the load."""
    return vdd - spec.full_scale_ma * 1e-3 * spec.load_ohm


def switch_bias(spec, switch_device, corner, vdd, switch, segment_current, start=None):
    """Switch source voltage and the switch's room above vdsat, with the output at its lowest. start is a guess
    of the source voltage."""
    gate = vdd - spec.gate_drop_v
    output_low = output_low_v(spec, vdd)
    common = common_source_voltage(switch_device, corner, gate, switch, segment_current, output_low, start)
    found = operating_point(switch_device, corner, switch, segment_current, vsb=common, vds=output_low - common)
    return {"gate": gate, "output_low": output_low, "common": common, "point": found,
            "room": output_low - common - found.vdsat}


def unit_current_at(device, corner, part, vgs, vds, guess):
    """Current of one unit at a given VGS and VDS, by Newton steps on its log from the table's VGS."""
    current = guess
    for _ in range(SOLVER_STEPS):
        found = operating_point(device, corner, part, current, vds=vds)
        if abs(found.vgs - vgs) < 1e-7:
            return current
        current *= math.exp(max(-0.5, min(0.5, found.gm_over_id * (vgs - found.vgs))))
    raise ProcessError(f"{device.name} at {corner}: the unit current at VGS {vgs:.4g} V did not settle")
