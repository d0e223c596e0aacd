"""dac10_unit_array: the active unit sources inside rings of dummy units and a p+ guard ring."""

from layout import draw
from layout.sky130_tech import rules, routing_grid

NAME = "dac10_unit_array"
PORTS = ("D", "VBIAS", "VSS")

# gap from the unit rows to the guard ring's inner edge on the left, right and bottom
RING_GAP = 600
# row taps stop short of the array's sides so that their psdm stays apart from the ring's
TAP_INSET = 100
# distance of the met2 spines from the array's sides
SPINE_OFFSET = 300


def unit_count(sizing):
    array = sizing["array"]
    rows = array["rows"] + 2 * array["dummy_rings"]
    columns = array["columns"] + 2 * array["dummy_rings"]
    return rows * columns, array["rows"] * array["columns"]


def generate(sizing, templates, grids):
    design = draw.new_design(NAME, sizing)
    placement = grids["placement_basic"]
    array = sizing["array"]
    rings = array["dummy_rings"]
    rows, columns = array["rows"] + 2 * rings, array["columns"] + 2 * rings

    def active(row, column):
        return rings <= row < rows - rings and rings <= column < columns - rings

    # placement
    params = draw.mos_params(sizing["unit"])
    taps, units = [], []
    y = 0
    for row in range(rows):
        row_units = [templates["nmos_g5v0d10v5"].generate(name=f"{'U' if active(row, column) else 'X'}{row}_{column}",
                                                          params=params) for column in range(columns)]
        width = int(row_units[0].width) * columns
        tap = templates["ptap"].generate(name=f"TAP{row}", params={"width": width - 2 * TAP_INSET})
        design.place(tap, placement, placement.mn([TAP_INSET, y]))
        design.place(row_units, placement, placement.mn([0, y + int(tap.height)]))
        taps.append(tap)
        units.append(row_units)
        y = int(row_units[0].bbox[1][1])
    top = y

    # guard ring
    band = rules.TAP_HEIGHT
    outer = (-RING_GAP - band, -RING_GAP - band, width + RING_GAP + band, top + rules.TAP_BELOW + band)
    ring = templates["ptap_ring"].generate(name="RING", params={"width": outer[2] - outer[0],
                                                                "height": outer[3] - outer[1]})
    design.place(ring, placement, placement.mn([outer[0], outer[1]]))

    # routing grid
    ring_left, ring_right = outer[0] + band // 2, outer[2] - band // 2
    drain_spine, gate_spine = -SPINE_OFFSET, width + SPINE_OFFSET
    vertical = [(ring_left, "met1"), (drain_spine, "met2"), (gate_spine, "met2"), (ring_right, "met1")]
    for unit in (unit for row_units in units for unit in row_units):
        vertical += [(draw.center(pin)[0], "met1") for pin in draw.terminals(unit, "S") + draw.terminals(unit, "D")]
        vertical.append((draw.center(unit.pins["G"])[0], "met1"))
    rails = [int(draw.center(tap.pins["B"])[1]) for tap in taps] + [outer[3] - band // 2]
    buses = [draw.bus_y(draw.terminals(row_units[0], "D")) for row_units in units]
    gates = [int(draw.center(row_units[0].pins["G"])[1]) for row_units in units]
    horizontal = [(y, "met1") for y in rails] + [(y, "met2") for y in buses + gates]
    grid = routing_grid("routing_array", templates, draw.unique_tracks(vertical), sorted(horizontal))

    def at(shape, y):
        return [draw.track(grid, x=draw.center(shape)[0]), draw.track(grid, y=y)]

    # VSS rails
    for y in rails[:-1]:
        design.route(grid=grid, mn=[[draw.track(grid, x=ring_left), draw.track(grid, y=y)],
                                    [draw.track(grid, x=ring_right), draw.track(grid, y=y)]])

    # sources and dummies to VSS
    for row, row_units in enumerate(units):
        for column, unit in enumerate(row_units):
            tied = draw.terminals(unit, "S") + ([] if active(row, column) else draw.terminals(unit, "D"))
            for pin in tied:
                design.route(grid=grid, mn=[at(pin, rails[row]), at(pin, buses[row])])
            if not active(row, column):
                design.route(grid=grid, mn=[at(unit.pins["G"], gates[row]), at(unit.pins["G"], rails[row + 1])])

    # drain buses and spine
    active_rows = range(rings, rows - rings)
    for row in active_rows:
        drains = [pin for column in range(rings, columns - rings) for pin in draw.terminals(units[row][column], "D")]
        bus = draw.track(grid, y=buses[row])
        design.route(grid=grid, mn=[[draw.track(grid, x=drain_spine), bus], at(drains[-1], buses[row])])
        design.via(grid=grid, mn=[at(pin, buses[row]) for pin in drains])
    if len(active_rows) > 1:
        spine = draw.track(grid, x=drain_spine)
        design.route(grid=grid, mn=[[spine, draw.track(grid, y=buses[active_rows[0]])],
                                    [spine, draw.track(grid, y=buses[active_rows[-1]])]])

    # gate lines and spine
    for row in active_rows:
        strips = [units[row][column].pins["G"] for column in range(rings, columns - rings)]
        line = draw.track(grid, y=gates[row])
        design.route(grid=grid, mn=[at(strips[0], gates[row]), [draw.track(grid, x=gate_spine), line]])
        design.via(grid=grid, mn=[at(strip, gates[row]) for strip in strips])
    if len(active_rows) > 1:
        spine = draw.track(grid, x=gate_spine)
        design.route(grid=grid, mn=[[spine, draw.track(grid, y=gates[active_rows[0]])],
                                    [spine, draw.track(grid, y=gates[active_rows[-1]])]])

    # ports
    first = units[rings][rings]
    draw.label(design, draw.terminals(first, "D")[0], "D")
    draw.label(design, first.pins["G"], "VBIAS")
    draw.label(design, ring.pins["B"], "VSS")
    return design
