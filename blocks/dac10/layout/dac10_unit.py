"""dac10_unit: one unit current source with its own substrate tap."""

from layout import draw
from layout.sky130_tech import routing_grid

NAME = "dac10_unit"
PORTS = ("D", "VBIAS", "VSS")


def generate(sizing, templates, grids):
    design = draw.new_design(NAME, sizing)
    placement = grids["placement_basic"]

    # placement
    device = templates["nmos_g5v0d10v5"].generate(name="M1", params=draw.mos_params(sizing["unit"]))
    tap = templates["ptap"].generate(name="TAP", params={"width": int(device.width)})
    design.place(tap, placement, [0, 0])
    design.place(device, placement, placement.mn.top_left(tap))

    # routing grid
    sources, drains = draw.terminals(device, "S"), draw.terminals(device, "D")
    rail_y = int(draw.center(tap.pins["B"])[1])
    bus = draw.bus_y(drains)
    vertical = draw.unique_tracks([(draw.center(pin)[0], "met1") for pin in sources + drains])
    grid = routing_grid("routing_unit", templates, vertical, [(rail_y, "met1"), (bus, "met2")])
    rail, bus_track = draw.track(grid, y=rail_y), draw.track(grid, y=bus)

    # sources to the tap
    for pin in sources:
        column = draw.track(grid, x=draw.center(pin)[0])
        design.route(grid=grid, mn=[[column, rail], [column, bus_track]])

    # drains joined on met2
    if len(drains) > 1:
        first, last = (draw.track(grid, x=draw.center(pin)[0]) for pin in (drains[0], drains[-1]))
        design.route(grid=grid, mn=[[first, bus_track], [last, bus_track]])
        design.via(grid=grid, mn=[[draw.track(grid, x=draw.center(pin)[0]), bus_track] for pin in drains])

    # ports
    draw.label(design, drains[0], "D")
    draw.label(design, device.pins["G"], "VBIAS")
    draw.label(design, tap.pins["B"], "VSS")
    return design
