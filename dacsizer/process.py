"""Process table of the 5 V transistors: corners, mismatch coefficients, model bins and operating points."""

import bisect
import dataclasses
import json
import math
import operator
from pathlib import Path

import numpy as np

KIT = "sky130A"
TOLERANCE = 1e-9
SETTLING_STEPS = 100
MAXIMUM_STEP = 0.5
HALVINGS = 32
NEWTON_STEPS = 30
MEMORY = 256
ANSWERS = 16384
BIN_COLUMNS = ["name", "lmin_um", "lmax_um", "wmin_um", "wmax_um"]
OTHER_NODES = tuple(tuple(other for other in range(4) if other != index) for index in range(4))


class ProcessError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """One transistor's bias; voltages are magnitudes, so vgs is VSG for the PMOS."""

    corner: str
    w_um: float
    l_um: float
    id: float
    vsb: float
    vds: float
    vgs: float
    gm: float
    gds: float
    vdsat: float

    @property
    def gm_over_id(self):
        return self.gm / self.id


@dataclasses.dataclass(frozen=True)
class OutputCurve:
    """ID and gds against VDS at one L and VGS, for the table's output width and VSB."""

    l_um: float
    vgs: float
    vds: tuple
    id: tuple
    gds: tuple


@dataclasses.dataclass(frozen=True)
class Capacitance:
    """Gate and drain junction capacitance of a finger at one corner, in fF with W and L in um."""

    gate_ff_per_um2: float
    gate_ff_per_um: float
    drain_ff_per_um: float

    def gate_ff(self, w_um, l_um):
        return self.gate_ff_per_um2 * w_um * l_um + self.gate_ff_per_um * w_um

    def drain_ff(self, w_um):
        return self.drain_ff_per_um * w_um


@dataclasses.dataclass(frozen=True)
class LogicTiming:
    """50 % delays of the reference inverter at one corner, intrinsic plus a slope per fF of load; rise means the
    output rises."""

    rise_intrinsic_ps: float
    rise_ps_per_ff: float
    rise_ps_per_fanout: float
    fall_intrinsic_ps: float
    fall_ps_per_ff: float
    fall_ps_per_fanout: float

    def input_ff(self, edge):
        """Switching charge of one reference inverter input over VDD, as its delay per copy gives it."""
        return getattr(self, f"{edge}_ps_per_fanout") / getattr(self, f"{edge}_ps_per_ff")


class Device:
    """One transistor's curves. An operating point is solved on cubic Hermite segments of log ID, whose slopes are
    the simulated gm/ID, and combined in log W, log L and VSB without leaving a model bin or extrapolating.

    solves counts the calls of operating_point and crossings the table crossings they took, a measure of the
    sizing's cost that does not move with the machine's load."""

    def __init__(self, name, data, path):
        self.name = name
        self._path = path
        where = f"{path}: devices.{name}"
        self.model = _text(data, "model", where)
        self.polarity = _text(data, "polarity", where)
        mismatch = _section(data, "mismatch", where)
        self.avt_mv_um = round(1e3 * _number(mismatch, "avt_v_um", f"{where}.mismatch"), 9)
        self.wmin_um = _number(data, "wmin_um", where)
        self.lmin_um = _number(data, "lmin_um", where)
        self.lmax_um = _number(data, "lmax_um", where)
        self.bins = _bins(_section(data, "bins", where), f"{where}.bins")
        self._w_edges = sorted({edge for *_, wmin, wmax in self.bins for edge in (wmin, wmax)})
        self._l_edges = sorted({edge for _, lmin, lmax, *_ in self.bins for edge in (lmin, lmax)})
        transfer, here = _section(data, "transfer", where), f"{where}.transfer"
        self.vds = _number(transfer, "vds_v", here)
        self._vgs = _axis(transfer, "vgs_v", here, positive=False)
        self._w = _axis(transfer, "w_um", here)
        self._l = _axis(transfer, "l_um", here)
        self._vsb = _axis(transfer, "vsb_v", here, positive=False)
        self._tables = {corner: self._table(curves, f"{here}.corners.{corner}")
                        for corner, curves in _section(transfer, "corners", here).items()}
        if not self._tables:
            raise ProcessError(f"{here}.corners is empty")
        self._rising = {corner: _rising(table, self._vgs) for corner, table in self._tables.items()}
        self._segments = {corner: _segments(table, self._vgs) for corner, table in self._tables.items()}
        self._increasing = {corner: (np.diff(table[0], axis=-1) > 0).all(axis=-1)
                            for corner, table in self._tables.items()}
        self._curves, self._memory = {}, {}
        self.solves = self.crossings = 0
        self._answers, self._settled = {}, {}
        self._grids = (_Grid.of(self._w, self._w_edges, True), _Grid.of(self._l, self._l_edges, True),
                       _Grid.of(self._vsb, (), False))
        output, here = _section(data, "output", where), f"{where}.output"
        self.output_w_um = _number(output, "w_um", here)
        self.output_vsb = _number(output, "vsb_v", here)
        vds = tuple(_axis(output, "vds_v", here).tolist())
        self._outputs = {corner: [self._output(curve, vds, f"{here}.corners.{corner}[{index}]")
                                  for index, curve in enumerate(_section(output["corners"], corner, here, list))]
                         for corner in _section(output, "corners", here)}
        self._drain = self._drain_sweep(data["drain"], f"{where}.drain") if "drain" in data else None
        self._capacitance = data.get("capacitance")

    @staticmethod
    def _output(curve, vds, where):
        return OutputCurve(_number(curve, "l_um", where), _number(curve, "vgs_v", where), vds,
                           tuple(_array(curve, "id_a", where, len(vds)).tolist()),
                           tuple(_array(curve, "gds_s", where, len(vds)).tolist()))

    def _table(self, curves, where):
        """Arrays over (W, L, VSB, VGS) of log ID, gm/ID, log gds/ID, vdsat and the last two's slopes in VGS."""
        shape = (len(self._w), len(self._l), len(self._vsb), len(self._vgs))
        table = np.full((4, *shape), np.nan)
        if not isinstance(curves, list):
            raise ProcessError(f"{where} is not a list of curves")
        for index, curve in enumerate(curves):
            here = f"{where}[{index}]"
            if not isinstance(curve, dict):
                raise ProcessError(f"{here} is not a curve")
            place = tuple(_grid_index(axis, _number(curve, key, here), f"{here}.{key}")
                          for axis, key in ((self._w, "w_um"), (self._l, "l_um"), (self._vsb, "vsb_v")))
            if not np.isnan(table[(0, *place)]).all():
                raise ProcessError(f"{here} repeats a grid point")
            values = [_array(curve, key, here, len(self._vgs))
                      for key in ("id_a", "gm_over_id", "gds_over_id", "vdsat_v")]
            if (values[0] <= 0).any() or (values[2] <= 0).any():
                raise ProcessError(f"{here}: id_a and gds_over_id must be positive")
            table[(slice(None), *place)] = [np.log(values[0]), values[1], np.log(values[2]), values[3]]
        if np.isnan(table).any():
            raise ProcessError(f"{where} misses some of its grid's curves")
        return np.concatenate([table, np.gradient(table[2:], self._vgs, axis=-1)])

    def _drain_sweep(self, drain, where):
        """Axes of the drain sweep and, per corner, arrays over (W, L, VSB, row) of VGS and over (W, L, VSB, 2, row,
        VDS) of ln ID and ln gds/ID less their values at the table's VDS."""
        if not isinstance(drain, dict):
            raise ProcessError(f"{where} is not a table")
        sweep = {key: _axis(drain, key, where, positive=key != "vsb_v") for key in ("w_um", "l_um", "vsb_v", "vds_v")}
        sweep["places"] = [[_grid_index(whole, value, f"{where}.{key}") for value in sweep[key]]
                           for whole, key in ((self._w, "w_um"), (self._l, "l_um"), (self._vsb, "vsb_v"))]
        if _number(drain, "reference_vds_v", where) != self.vds:
            raise ProcessError(f"{where}: reference_vds_v is not the transfer curves' VDS {self.vds:g} V")
        reference = _grid_index(sweep["vds_v"], self.vds, f"{where}.vds_v (the transfer curves' VDS)")
        rows = len(_axis(drain, "overdrive_v", where, positive=False))
        if rows < 4:
            raise ProcessError(f"{where}: overdrive_v needs four or more rows")
        shape = (*(len(sweep[key]) for key in ("w_um", "l_um", "vsb_v")), rows)
        corners = _section(drain, "corners", where)
        if set(corners) != set(self._tables):
            raise ProcessError(f"{where}.corners differ from the transfer curves' corners")
        sweep["vgs"], sweep["tables"], sweep["scales"] = {}, {}, {}
        for corner, curves in corners.items():
            here = f"{where}.corners.{corner}"
            if not isinstance(curves, list):
                raise ProcessError(f"{here} is not a list of curves")
            vgs = np.full(shape, np.nan)
            table = np.full((2, *shape, len(sweep["vds_v"])), np.nan)
            for index, curve in enumerate(curves):
                there = f"{here}[{index}]"
                place = tuple(_grid_index(sweep[key], _number(curve, key, there), f"{there}.{key}")
                              for key in ("w_um", "l_um", "vsb_v"))
                if not np.isnan(vgs[place]).all():
                    raise ProcessError(f"{there} repeats a grid point")
                vgs[place] = _axis(curve, "vgs_v", there, positive=False)
                if len(vgs[place]) != rows:
                    raise ProcessError(f"{there}: vgs_v has {len(vgs[place])} values, not {rows}")
                ratios = [_rows(curve, key, there, (rows, len(sweep["vds_v"]))) for key in ("id_ratio", "gds_ratio")]
                if min(ratio.min() for ratio in ratios) <= 0:
                    raise ProcessError(f"{there}: id_ratio and gds_ratio must be positive")
                logarithms = np.log(ratios)
                logarithms -= logarithms[..., reference:reference + 1]
                table[(slice(None), *place)] = [logarithms[0], logarithms[1] - logarithms[0]]
            if np.isnan(vgs).any():
                raise ProcessError(f"{here} misses some of its grid's curves")
            sweep["vgs"][corner], sweep["tables"][corner] = vgs, np.ascontiguousarray(np.moveaxis(table, 0, 3))
            sweep["scales"][corner] = _scales(vgs)
        sweep["grids"] = (_Grid.of(sweep["w_um"], self._w_edges, True), _Grid.of(sweep["l_um"], self._l_edges, True),
                          _Grid.of(sweep["vsb_v"], (), False), _Grid.of(sweep["vds_v"], (), False))
        return sweep

    @property
    def table_lmax_um(self):
        """Longest length of the transfer curves, which may fall short of the longest model bin."""
        return float(self._l[-1])

    def output_curves(self, corner):
        """ID-VDS curves at a few L and VGS, at output_w_um and output_vsb."""
        if corner not in self._outputs:
            raise ProcessError(f"{self._path}: {self.name} has no output curves at {corner!r}")
        return list(self._outputs[corner])

    def capacitance(self, corner):
        """Gate and drain capacitance at a corner, from the table's capacitance section."""
        where = f"{self._path}: devices.{self.name}"
        if self._capacitance is None:
            raise ProcessError(f"{where}: capacitance is missing; run 'make process'")
        section, here = _section({"capacitance": self._capacitance}, "capacitance", where), f"{where}.capacitance"
        corners = _section(section, "corners", here)
        if set(corners) != set(self._tables):
            raise ProcessError(f"{here}.corners differ from corners")
        found = {}
        for name, entry in corners.items():
            there = f"{here}.corners.{name}"
            values = [_number(entry, key, there) for key in ("gate_ff_per_um2", "gate_ff_per_um", "drain_ff_per_um")]
            found[name] = Capacitance(*values)
            # gate_ff_per_um is negative where the electrical length falls short of the drawn one
            for key, value in (("gate_ff_per_um2", values[0]), ("drain_ff_per_um", values[2]),
                               ("gate_ff_per_um2 x lmin_um + gate_ff_per_um", found[name].gate_ff(1, self.lmin_um))):
                if not value > 0:
                    raise ProcessError(f"{there}: {key} must be positive, not {value:g}")
        if corner not in found:
            raise ProcessError(f"{here}: no corner {corner!r}")
        return found[corner]

    def bin(self, w_um, l_um):
        """The model bin that ngspice picks for a finger of this size: lmin <= l < lmax and wmin <= w < wmax."""
        for name, lmin, lmax, wmin, wmax in self.bins:
            if lmin - TOLERANCE <= l_um < lmax - TOLERANCE and wmin - TOLERANCE <= w_um < wmax - TOLERANCE:
                return name
        return None

    def operating_point(self, corner, w_um, l_um, id_a, vsb_v=0.0, vds_v=None, warm=False):
        """Bias of a finger W x L carrying id_a at VSB, at the table's VDS or, when given, at vds_v.

        At vds_v, VGS is solved so that the current at vds_v is id_a. gds/ID is the table's at its VDS and that VGS
        times the drain sweep's ratio of gds/ID at vds_v to gds/ID at the table's VDS, and gm/ID is the table's plus
        the slope in VGS of the sweep's ln(ID at vds_v / ID at the table's VDS). vdsat stays the table's value at
        its VDS and that VGS. The drain sweep covers fewer sizes (W, L, VSB) and a narrower VDS range than the
        transfer curves, and a device without one takes no vds_v.

        With warm, the Newton steps at vds_v start where the last points of this size, corner and current settled,
        and start again from id_a if that start leads outside the table.
        """
        self.solves += 1
        what = f"{self._path}: {self.name} at {corner}"
        if corner not in self._tables:
            raise ProcessError(f"{what}: no such corner (the table has {', '.join(self._tables)})")
        for label, value in (("W", w_um), ("L", l_um), ("VSB", vsb_v), ("current", id_a),
                             *([("VDS", vds_v)] if vds_v is not None else [])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ProcessError(f"{what}: {label} {value!r} is not a number")
        if not id_a > 0:
            raise ProcessError(f"{what}: current {id_a!r} A must be a positive number")
        if vds_v is None:
            return self._point(what, corner, w_um, l_um, id_a, vsb_v, self._neighbours(what, corner, w_um, l_um, vsb_v))
        if self._drain is None:
            raise ProcessError(f"{what}: the table has no drain sweep for this device, so VDS stays {self.vds:g} V")
        drain = self._drain_neighbours(what, corner, w_um, l_um, vsb_v, vds_v)
        history = self._settled.get((corner, w_um, l_um, id_a)) if warm else None
        if history:
            try:
                return self._settle(what, corner, w_um, l_um, id_a, vsb_v, vds_v, drain, history)
            except ProcessError:
                pass
        return self._settle(what, corner, w_um, l_um, id_a, vsb_v, vds_v, drain)

    def _settle(self, what, corner, w_um, l_um, id_a, vsb_v, vds_v, drain, history=None):
        """The point at vds_v, by Newton steps from id_a. history holds the ln ratios of the current at the table's
        VDS to id_a that the last two points of this size, corner and current settled at, against their VDS, and
        how far the last one's Newton slope was off its secants. With it, the steps start from the ratio drawn out
        to vds_v, the first step takes that slope scaled and the others secant slopes."""
        current, scale = id_a, 1.0
        if history:
            (first_vds, first), (last_vds, last) = history["ratios"][0], history["ratios"][-1]
            if first_vds != last_vds:
                last += (last - first) / (last_vds - first_vds) * (vds_v - last_vds)
            current, scale = id_a * math.exp(last), history["scale"]

        # Current at the table's VDS that carries id_a at vds_v, by Newton steps on its log. A step is held to
        # MAXIMUM_STEP and kept inside the bracket found so far, because the slope is far from constant in triode.
        low, high = -math.inf, math.inf
        neighbours = before = None
        for _ in range(SETTLING_STEPS):
            try:
                neighbours = neighbours or self._neighbours(what, corner, w_um, l_um, vsb_v)
                point, (shift_id, shift_gds, slope) = self._settling_step(what, corner, w_um, l_um, current, vsb_v,
                                                                          neighbours, drain)
            except ProcessError as error:
                raise ProcessError(f"{error}, on the way to {id_a:.4g} A at VDS {vds_v:g} V") from None
            residual = math.log(current / id_a) + shift_id
            if abs(residual) < 1e-12:
                break
            place = math.log(current)
            low, high = (place, high) if residual < 0 else (low, place)
            newton = 1 + slope / point.gm_over_id
            derivative = newton * scale
            if history and before and before[0] != place:
                derivative = (residual - before[1]) / (place - before[0])
                scale = derivative / newton
            before = (place, residual)
            step = max(-MAXIMUM_STEP, min(MAXIMUM_STEP, -residual / derivative))
            following = place + step
            if not low < following < high:
                following = ((low + high) / 2 if math.isfinite(low + high)
                             else place - math.copysign(MAXIMUM_STEP, residual))
            current = math.exp(following)
        else:
            raise ProcessError(f"{what}: VGS for {id_a:.4g} A at VDS {vds_v:g} V does not settle")
        found = self._settled.setdefault((corner, w_um, l_um, id_a), {"ratios": [], "scale": 1.0})
        found["ratios"] = [*found["ratios"][-1:], (vds_v, math.log(current / id_a))]
        if history:
            found["scale"] = scale
        return OperatingPoint(corner, w_um, l_um, id_a, vsb_v, vds_v, point.vgs, (point.gm_over_id + slope) * id_a,
                              point.gds / current * math.exp(shift_gds) * id_a, point.vdsat)

    def recalled(self, key, solve):
        """What solve() gave for key before, or what it gives now. A refusal is remembered like an answer."""
        found = self._answers.get(key)
        if found is None:
            try:
                found = solve()
            except ProcessError as error:
                found = error
            if len(self._answers) >= ANSWERS:
                del self._answers[next(iter(self._answers))]
            self._answers[key] = found
        if isinstance(found, ProcessError):
            raise ProcessError(str(found))
        return found

    def recalled_point(self, corner, w_um, l_um, id_a, vsb_v=0.0, vds_v=None):
        """operating_point with warm Newton steps, remembered by its exact arguments. An answer from memory is not
        a solve and is not counted as one."""
        return self.recalled(("point", corner, w_um, l_um, id_a, vsb_v, vds_v),
                             lambda: self.operating_point(corner, w_um, l_um, id_a, vsb_v, vds_v, warm=True))

    def _neighbours(self, what, corner, w_um, l_um, vsb_v):
        """Grid places around W x L at VSB: their shares, curves (see _crossing), W and L, and whether all their
        segments rise."""
        key = (corner, w_um, l_um, vsb_v)
        neighbours = self._recall(key)
        if neighbours is None:
            grids = self._grids
            places = _places([_weights(grids[0], w_um, f"{what}: W"), _weights(grids[1], l_um, f"{what}: L"),
                              _weights(grids[2], vsb_v, f"{what}: VSB")])
            neighbours = self._remember(key, self._gather(corner, places, grids[0].values, grids[1].values))
        return neighbours

    def _drain_neighbours(self, what, corner, w_um, l_um, vsb_v, vds_v):
        """The drain sweep's grid places around W x L at VSB like _neighbours, with each place's rows of VGS, the
        products of each row's distances from _scales, and the sweep's ln ratios of ID and gds/ID at vds_v."""
        sweep, key = self._drain, ("drain", corner, w_um, l_um, vsb_v)
        drain = self._recall((*key, vds_v))
        if drain is None:
            grids = sweep["grids"]
            base = self._recall(key)
            if base is None:
                places = _places([_weights(grids[0], w_um, f"{what}: W (drain sweep)"),
                                  _weights(grids[1], l_um, f"{what}: L (drain sweep)"),
                                  _weights(grids[2], vsb_v, f"{what}: VSB (drain sweep)")])
                index = tuple(np.array(part) for part in list(zip(*places))[:3])
                base = self._gather(corner, places, grids[0].values, grids[1].values, sweep["places"])
                base["table"] = sweep["tables"][corner][index]
                base["nodes"] = sweep["vgs"][corner][index].tolist()
                base["scales"] = sweep["scales"][corner][index].tolist()
                self._remember(key, base)
            columns, weights = zip(*_weights(grids[3], vds_v, f"{what}: VDS (drain sweep)"))
            at_vds = base["table"][..., columns[0]:columns[-1] + 1] @ weights
            drain = self._remember((*key, vds_v), dict(base, at_vds=at_vds.tolist()))
        return drain

    def _gather(self, corner, places, widths, lengths, transfer=None):
        """Shares, curves, sizes and rising of grid places (W, L, VSB, share), with transfer mapping them from the
        drain sweep's grid to the transfer curves'."""
        curves, sizes = [], []
        for a, b, c, _ in places:
            sizes.append((widths[a], lengths[b]))
            if transfer is not None:
                a, b, c = transfer[0][a], transfer[1][b], transfer[2][c]
            curve = self._curves.get((corner, a, b, c))
            if curve is None:
                segments = self._segments[corner][a, b, c]
                curve = self._curves[corner, a, b, c] = (
                    self._tables[corner][0, a, b, c].tolist(), [None] * len(segments), segments,
                    bool(self._increasing[corner][a, b, c]), bool(self._rising[corner][a, b, c]))
            curves.append(curve)
        return {"share": [share for *_, share in places], "curves": curves, "sizes": sizes,
                "rising": all(curve[4] for curve in curves)}

    def _recall(self, key):
        value = self._memory.pop(key, None)
        if value is not None:
            self._memory[key] = value
        return value

    def _remember(self, key, value):
        if len(self._memory) >= MEMORY:
            del self._memory[next(iter(self._memory))]
        self._memory[key] = value
        return value

    def _settling_step(self, what, corner, w_um, l_um, current, vsb_v, neighbours, drain):
        """The point at the table's VDS that carries current and the drain sweep's shift there, from one crossing of
        both sets of curves."""
        targets = [_targets(current, w_um, l_um, part) for part in (neighbours, drain)]
        self.crossings += 1
        found = _crossing(neighbours["curves"] + drain["curves"], targets[0] + targets[1],
                          neighbours["rising"] and drain["rising"])
        if found is None:
            # one of the two raises
            return (self._point(what, corner, w_um, l_um, current, vsb_v, neighbours),
                    self._drain_shift(what, w_um, l_um, current, drain))
        count = len(targets[0])
        return (self._point(what, corner, w_um, l_um, current, vsb_v, neighbours, [part[:count] for part in found]),
                self._drain_shift(what, w_um, l_um, current, drain, found[0][count:]))

    def _point(self, what, corner, w_um, l_um, id_a, vsb_v, neighbours, found=None):
        if found is None:
            # same current per square
            targets = _targets(id_a, w_um, l_um, neighbours)
            self.crossings += 1
            found = _crossing(neighbours["curves"], targets, neighbours["rising"])
            if found is None:
                log_id = np.array([curve[0] for curve in neighbours["curves"]])
                low, high = np.exp(log_id.min(axis=1) - targets).max(), np.exp(log_id.max(axis=1) - targets).min()
                raise ProcessError(f"{what}: {id_a:.4g} A at W {w_um:g} L {l_um:g} VSB {vsb_v:g} is outside the "
                                   f"table's {id_a * low:.3g} to {id_a * high:.3g} A")
        vgs, gm_over_id, log_gds_over_id, vdsat = found
        share = neighbours["share"]
        return OperatingPoint(corner, w_um, l_um, id_a, vsb_v, self.vds, _dot(share, vgs),
                              _dot(share, gm_over_id) * id_a, math.exp(_dot(share, log_gds_over_id)) * id_a,
                              _dot(share, vdsat))

    def _drain_shift(self, what, w_um, l_um, current, drain, vgs=None):
        """ln of the drain sweep's ratio of ID at one VDS to ID at the table's VDS, ln of the same ratio of gds/ID,
        and the first's slope in VGS, combined over the sweep's neighbours of W x L, each taken at the VGS that
        carries current (scaled to its size) at the table's VDS. drain holds the neighbours and the sweep's ratios
        at that VDS."""
        if vgs is None:
            self.crossings += 1
            found = _crossing(drain["curves"], _targets(current, w_um, l_um, drain), drain["rising"])
            if found is None:
                raise ProcessError(f"{what}: {current:.4g} A at W {w_um:g} L {l_um:g} is outside the table's current "
                                   f"range on the drain sweep's grid")
            vgs = found[0]
        nodes = drain["nodes"]
        if any(point < row[0] - TOLERANCE or point > row[-1] + TOLERANCE for point, row in zip(vgs, nodes)):
            raise ProcessError(f"{what}: {current:.4g} A at W {w_um:g} L {l_um:g} needs VGS "
                               f"{min(vgs):.3g} to {max(vgs):.3g} V on the drain sweep's grid, outside its rows' "
                               f"{max(row[0] for row in nodes):.3g} to {min(row[-1] for row in nodes):.3g} V")
        shift_id = shift_gds = slope = 0.0
        for share, point, row, scales, (log_id, log_gds) in zip(drain["share"], vgs, nodes, drain["scales"],
                                                                drain["at_vds"]):
            start = min(max(bisect.bisect_left(row, point) - 2, 0), len(row) - 4)
            values, slopes = _local_cubic(row[start:start + 4], scales[start], point)
            shift_id += share * _dot(values, log_id[start:start + 4])
            shift_gds += share * _dot(values, log_gds[start:start + 4])
            slope += share * _dot(slopes, log_id[start:start + 4])
        return shift_id, shift_gds, slope


class LoadResistor:
    """Sheet resistance and electrical width offset of the kit's load resistor at each corner."""

    def __init__(self, data, where):
        self.model = _text(data, "model", where)
        self._corners = {}
        for name, entry in _section(data, "corners", where).items():
            here = f"{where}.corners.{name}"
            if not isinstance(entry, dict):
                raise ProcessError(f"{here} is not a table")
            sheet = _number(entry, "sheet_ohm", here)
            if not sheet > 0:
                raise ProcessError(f"{here}.sheet_ohm must be positive, not {sheet}")
            self._corners[name] = {"sheet_ohm": sheet, "width_offset_um": _number(entry, "width_offset_um", here)}
        self._where = where

    def corner(self, name):
        if name not in self._corners:
            raise ProcessError(f"{self._where}: no corner {name!r}")
        return dict(self._corners[name])

    def resistance(self, corner, w_um, l_um):
        entry = self.corner(corner)
        return entry["sheet_ohm"] * l_um / (w_um + entry["width_offset_um"])


class Process:
    def __init__(self, path, data):
        self.path = Path(path)
        where = str(path)
        kit = _text(_section(data, "kit", where), "name", f"{where}: kit")
        if kit != KIT:
            raise ProcessError(f"{where}: kit.name is {kit}, not {KIT}")
        self._corners = {}
        for name, corner in _section(data, "corners", where).items():
            here = f"{where}: corners.{name}"
            if not isinstance(corner, dict):
                raise ProcessError(f"{here} is not a table")
            self._corners[name] = {"process": _text(corner, "process", here), "vdd": _number(corner, "vdd", here),
                                   "temp": _number(corner, "temp", here), "res": _text(corner, "res", here),
                                   "cap": _text(corner, "cap", here)}
        if not self._corners:
            raise ProcessError(f"{where}: corners is empty")
        self._load = data.get("load_resistor")
        self._logic = data.get("logic")
        devices = _section(data, "devices", where)
        self._devices = {name: Device(name, _section(devices, name, f"{where}: devices"), where) for name in devices}
        for name, device in self._devices.items():
            if set(device._tables) != set(self._corners):
                raise ProcessError(f"{where}: devices.{name}.transfer.corners differ from corners")

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_bytes().decode("utf-8")
        except OSError as error:
            raise ProcessError(f"{path}: cannot read ({error.strerror})") from None
        except UnicodeDecodeError:
            raise ProcessError(f"{path}: not UTF-8 text") from None
        try:
            data = json.loads(text)
        except ValueError as error:
            raise ProcessError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ProcessError(f"{path}: not a JSON object")
        return cls(path, data)

    @property
    def corners(self):
        return {name: dict(corner) for name, corner in self._corners.items()}

    @property
    def load_resistor(self):
        if self._load is None:
            raise ProcessError(f"{self.path}: no load_resistor table; run 'make process'")
        load = LoadResistor(self._load, f"{self.path}: load_resistor")
        if set(load._corners) != set(self._corners):
            raise ProcessError(f"{self.path}: load_resistor.corners differ from corners")
        return load

    def _logic_section(self):
        where = f"{self.path}: logic"
        if self._logic is None:
            raise ProcessError(f"{self.path}: logic is missing; run 'make process'")
        section = _section({"logic": self._logic}, "logic", str(self.path))
        inverter, sizes = _section(section, "inverter", where), {}
        for role in ("n", "p"):
            part, here = _section(inverter, role, f"{where}.inverter"), f"{where}.inverter.{role}"
            device = _text(part, "device", here)
            if device not in self._devices or self._devices[device].polarity != role:
                raise ProcessError(f"{here}: device {device!r} is not the table's device of polarity {role}")
            sizes[role] = tuple(_number(part, key, here) for key in ("w_um", "l_um"))
            if min(sizes[role]) <= 0:
                raise ProcessError(f"{here}: w_um and l_um must be positive")
        corners = _section(section, "corners", where)
        if set(corners) != set(self._corners):
            raise ProcessError(f"{where}.corners differ from corners")
        timings = {}
        for name, entry in corners.items():
            values = []
            for edge in ("rise", "fall"):
                here = f"{where}.corners.{name}.{edge}"
                for key in ("intrinsic_ps", "ps_per_ff", "ps_per_fanout"):
                    value = _number(_section(entry, edge, f"{where}.corners.{name}"), key, here)
                    if not value > 0:
                        raise ProcessError(f"{here}: {key} must be positive, not {value:g}")
                    values.append(value)
            timings[name] = LogicTiming(*values)
        return sizes, timings

    @property
    def logic_inverter(self):
        """(W, L) in um of the reference inverter's NMOS and PMOS."""
        return dict(self._logic_section()[0])

    def logic(self, corner):
        """Delays of the reference inverter at a corner."""
        timings = self._logic_section()[1]
        if corner not in timings:
            raise ProcessError(f"{self.path}: logic: no corner {corner!r}")
        return timings[corner]

    def polarity(self, polarity):
        """The table's one device of the given polarity."""
        found = [device for device in self._devices.values() if device.polarity == polarity]
        if len(found) != 1:
            raise ProcessError(f"{self.path}: {len(found)} devices of polarity {polarity!r}, not one")
        return found[0]

    def counts(self):
        """Operating points solved and table crossings taken so far, summed over the devices."""
        return {"solves": sum(device.solves for device in self._devices.values()),
                "crossings": sum(device.crossings for device in self._devices.values())}

    def device(self, name):
        if name not in self._devices:
            raise ProcessError(f"{self.path}: no device {name!r} (the table has {', '.join(self._devices)})")
        return self._devices[name]


# reading

def _section(data, key, where, kind=dict):
    if not isinstance(data, dict) or key not in data:
        raise ProcessError(f"{where}: {key} is missing")
    if not isinstance(data[key], kind):
        raise ProcessError(f"{where}: {key} is not a {'table' if kind is dict else 'list'}")
    return data[key]


def _text(data, key, where):
    if not isinstance(data, dict) or not isinstance(data.get(key), str):
        raise ProcessError(f"{where}: {key} is missing or not text")
    return data[key]


def _number(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProcessError(f"{where}: {key} is missing or not a number")
    return float(value)


def _array(data, key, where, length=None):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, list) or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                              for item in value):
        raise ProcessError(f"{where}: {key} is missing or not a list of numbers")
    array = np.array(value, dtype=float)
    if length is not None and len(array) != length:
        raise ProcessError(f"{where}: {key} has {len(array)} values, not {length}")
    if not np.isfinite(array).all():
        raise ProcessError(f"{where}: {key} holds a value that is not finite")
    return array


def _rows(data, key, where, shape):
    rows = data.get(key) if isinstance(data, dict) else None
    if not isinstance(rows, list) or len(rows) != shape[0]:
        raise ProcessError(f"{where}: {key} is missing or does not hold {shape[0]} rows")
    return np.array([_array({key: row}, key, where, shape[1]) for row in rows])


def _axis(data, key, where, positive=True):
    axis = _array(data, key, where)
    if len(axis) < 2 or (np.diff(axis) <= 0).any() or (positive and axis[0] <= 0):
        raise ProcessError(f"{where}: {key} must rise through two or more{' positive' if positive else ''} values")
    return axis


def _bins(data, where):
    rows = data.get("rows")
    if data.get("columns") != BIN_COLUMNS or not isinstance(rows, list) or not rows:
        raise ProcessError(f"{where}: needs columns name, lmin_um, lmax_um, wmin_um, wmax_um and some rows")
    bins = []
    for row in rows:
        if (not isinstance(row, list) or len(row) != 5 or not isinstance(row[0], str)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in row[1:])):
            raise ProcessError(f"{where}: cannot read row {row!r}")
        bins.append((row[0], *map(float, row[1:])))
    return bins


def _grid_index(axis, value, where):
    matches = np.nonzero(np.abs(axis - value) <= TOLERANCE * max(1.0, abs(value)))[0]
    if not len(matches):
        raise ProcessError(f"{where}: {value:g} is not on the table's grid")
    return int(matches[0])


# interpolation

@dataclasses.dataclass(frozen=True)
class _Grid:
    """An axis of the table as floats, the nodes its cubics are taken in, and the places of model bin edges on it."""

    values: tuple
    nodes: tuple
    logarithmic: bool
    edges: tuple

    @classmethod
    def of(cls, axis, edges, logarithmic):
        places = []
        for edge in edges:
            place = np.nonzero(np.abs(axis - edge) <= TOLERANCE * max(1.0, edge))[0]
            if len(place):
                places.append((edge, int(place[0])))
        return cls(tuple(axis.tolist()), tuple((np.log(axis) if logarithmic else axis).tolist()), logarithmic,
                   tuple(places))


def _weights(grid, value, what):
    """[(index, weight)] of a local cubic through the grid points around value, kept inside one model bin.

    The models are continuous across bin edges but their slopes are not, so when the grid has points on the edges
    around value only the points between those edges are used, which may leave a straight line.
    """
    axis = grid.values
    if not axis[0] - TOLERANCE * max(1.0, abs(axis[0])) <= value <= axis[-1] + TOLERANCE * max(1.0, abs(axis[-1])):
        raise ProcessError(f"{what} {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}")
    margin = TOLERANCE * max(1.0, abs(value))
    for index, node in enumerate(axis):
        if abs(node - value) <= margin:
            return [(index, 1.0)]
    above = bisect.bisect_left(axis, value)
    lowest, highest = 0, len(axis) - 1
    for edge, place in grid.edges:
        if edge < value:
            lowest = max(lowest, place)
        elif edge > value:
            highest = min(highest, place)
    count = min(4, highest - lowest + 1)
    start = min(max(above - count // 2, lowest), highest + 1 - count)
    chosen = range(start, start + count)
    nodes, point = grid.nodes, math.log(value) if grid.logarithmic else value
    weights = []
    for index in chosen:
        weight = 1.0
        for other in chosen:
            if other != index:
                weight *= (point - nodes[other]) / (nodes[index] - nodes[other])
        weights.append((index, weight))
    return weights


def _places(weights):
    """Indices (W, L, VSB) of the neighbours that weights over three axes pick, and each neighbour's share."""
    return [(a, b, c, weight_w * weight_l * weight_vsb) for a, weight_w in weights[0]
            for b, weight_l in weights[1] for c, weight_vsb in weights[2]]


def _targets(current, w_um, l_um, neighbours):
    currents = [current * width / w_um * l_um / length for width, length in neighbours["sizes"]]
    # underflow below every curve
    return [math.log(current) if current else -math.inf for current in currents]


def _dot(first, second):
    return sum(map(operator.mul, first, second))


def _crossing(curves, targets, rising):
    """Lists of VGS, gm/ID, ln gds/ID and vdsat of each curve where its ln ID reaches its target, or None if one
    does not. A curve is its ln ID over VGS, its segments from _segments as lists (filled on first use) and as an
    array, whether its ln ID rises from node to node and whether its segments rise throughout."""
    vgs, gm_over_id, log_gds_over_id, vdsat = [], [], [], []
    for (log_id, segments, array, increasing, _), target in zip(curves, targets):
        if not increasing:
            # The highest crossing is taken because leakage can flatten a curve's lowest currents.
            index = next((index for index in range(len(log_id) - 2, -1, -1)
                          if log_id[index] <= target <= log_id[index + 1]), None)
            if index is None:
                return None
        elif log_id[0] <= target <= log_id[-1]:
            index = min(bisect.bisect_right(log_id, target), len(log_id) - 1) - 1
        else:
            return None
        if segments[index] is None:
            segments[index] = array[index].tolist()
        (start, step, bottom, top, first, final, quadratic, cubic, gds, gds_slope, gds_quadratic, gds_cubic,
         saturation, saturation_slope, saturation_quadratic, saturation_cubic) = segments[index]
        # Newton on single crossings
        fraction = _fraction(target - bottom, top - bottom, first, quadratic, cubic) if rising else None
        if fraction is None:
            fraction = _bisection((bottom, top), (first, final), target)
        vgs.append(start + fraction * step)
        gm_over_id.append((first + (2 * quadratic + 3 * cubic * fraction) * fraction) / step)
        log_gds_over_id.append(((gds_cubic * fraction + gds_quadratic) * fraction + gds_slope) * fraction + gds)
        vdsat.append(((saturation_cubic * fraction + saturation_quadratic) * fraction + saturation_slope) * fraction
                     + saturation)
    return vgs, gm_over_id, log_gds_over_id, vdsat


def _fraction(gap, rise, slope, quadratic, cubic):
    """Where a rising cubic segment reaches gap above its start, by Newton steps kept inside a bracket, or None."""
    curvature, bend = 3 * cubic, 2 * quadratic
    fraction, low, high = gap / rise, 0.0, 1.0
    for _ in range(NEWTON_STEPS):
        residual = ((cubic * fraction + quadratic) * fraction + slope) * fraction - gap
        if residual < 0:
            low = fraction
        else:
            high = fraction
        derivative = (curvature * fraction + bend) * fraction + slope
        following = fraction - residual / derivative if derivative else math.nan
        if not low <= following <= high:
            following = (low + high) / 2
        if abs(following - fraction) < 1e-14:
            return following
        fraction = following
    return None


def _bisection(ends, slopes, target):
    low, high = 0.0, 1.0
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if _hermite(ends, slopes, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _segments(table, axis):
    """Per curve and VGS segment of a table from _table: the segment's start VGS and width, then, in the segment's
    fraction, ln ID at both ends, its end slopes and its cubic's square and cube coefficients, and the cubic
    coefficients of ln gds/ID and of vdsat from the constant up."""
    step = np.diff(axis)
    first, last = table[..., :-1], table[..., 1:]
    starts = [step * first[[1, 4, 5]], step * last[[1, 4, 5]]]
    rise = last[[0, 2, 3]] - first[[0, 2, 3]]
    quadratic = 3 * rise - 2 * starts[0] - starts[1]
    cubic = starts[0] + starts[1] - 2 * rise
    shape = first.shape[1:]
    columns = [np.broadcast_to(axis[:-1], shape), np.broadcast_to(step, shape), first[0], last[0], starts[0][0],
               starts[1][0], quadratic[0], cubic[0]]
    for channel in (1, 2):
        columns += [first[channel + 1], starts[0][channel], quadratic[channel], cubic[channel]]
    return np.stack(columns, axis=-1)


def _rising(table, axis):
    """Whether every Hermite segment of ln ID rises throughout, for each curve of a table over (W, L, VSB)."""
    step = np.diff(axis)
    rise = np.diff(table[0], axis=-1)
    first, last = step * table[1][..., :-1], step * table[1][..., 1:]
    quadratic = 3 * rise - 2 * first - last
    cubic = first + last - 2 * rise
    dip = (cubic > 0) & (0 < -quadratic) & (-quadratic < 3 * cubic) & (quadratic**2 >= 3 * cubic * first)
    return ((first > 0) & (last > 0) & ~dip).all(axis=-1)


def _scales(nodes):
    """Products of each node's distances to the other three, for every four neighbouring nodes of each row."""
    windows = np.lib.stride_tricks.sliding_window_view(nodes, 4, axis=-1)
    return np.stack([np.prod([windows[..., index] - windows[..., other] for other in OTHER_NODES[index]], axis=0)
                     for index in range(4)], axis=-1)


def _local_cubic(nodes, scales, point):
    """Weights and slope weights at point of the cubic through four nodes, from the products of the nodes'
    distances."""
    first, second, third, fourth = (point - node for node in nodes)
    front, back, fronts, backs = first * second, third * fourth, first + second, third + fourth
    values = (second * back / scales[0], first * back / scales[1], front * fourth / scales[2],
              front * third / scales[3])
    slopes = ((back + second * backs) / scales[0], (back + first * backs) / scales[1],
              (front + fourth * fronts) / scales[2], (front + third * fronts) / scales[3])
    return values, slopes


def _hermite(values, slopes, s):
    """Cubic Hermite segment at fraction s, from end values and end slopes."""
    square, cube = s**2, s**3
    return ((2 * cube - 3 * square + 1) * values[0] + (cube - 2 * square + s) * slopes[0]
            + (-2 * cube + 3 * square) * values[1] + (cube - square) * slopes[1])
