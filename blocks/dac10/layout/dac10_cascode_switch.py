"""dac10_cascode_switch: a segment's cascode and its differential switch pair over one substrate tap."""

from layout import draw
from layout.sky130_tech import rules, routing_grid

NAME = "dac10_cascode_switch"
PORTS = ("S", "VCAS", "SWP", "SWN", "OUTP", "OUTN", "VSS")


def generate(sizing, templates, grids):
    design = draw.new_design(NAME, sizing)
    placement = grids["placement_basic"]

    # placement, cascode first
    mos = templates["nmos_g5v0d10v5"]
    cascode = mos.generate(name="MC", params=draw.mos_params(sizing["cascode"]))
    switch_p = mos.generate(name="MP", params=draw.mos_params(sizing["switch"]))
    switch_n = mos.generate(name="MN", params=draw.mos_params(sizing["switch"]))
    devices = [cascode, switch_p, switch_n]
    tap = templates["ptap"].generate(name="TAP", params={"width": int(sum(device.width for device in devices))})
    design.place(tap, placement, [0, 0])
    design.place(devices, placement, placement.mn.top_left(tap))

    # nets of the columns
    nets = {
        "COM": draw.terminals(cascode, "D") + draw.terminals(switch_p, "S") + draw.terminals(switch_n, "S"),
        "S": draw.terminals(cascode, "S"),
        "OUTP": draw.terminals(switch_p, "D"),
        "OUTN": draw.terminals(switch_n, "D"),
    }

    # met2 bus heights
    columns = [pin for pins in nets.values() for pin in pins]
    joined = {net: pins for net, pins in nets.items() if net == "COM" or len(pins) > 1}
    heights = dict.fromkeys(joined, draw.bus_y(columns))
    if len(joined) > 1:
        bottom = max(int(pin.xy[0][1]) for pin in columns)
        top = min(int(pin.xy[1][1]) for pin in columns)
        low = bottom + rules.WIRE_END
        high = low + rules.BUS_MET2 + rules.MET2_SPACE
        if high + rules.WIRE_END > top:
            raise draw.LayoutError(f"{NAME}: columns of {top - bottom} nm leave no room for two met2 buses")
        heights = {net: low if net == "COM" else high for net in joined}
    vertical = draw.unique_tracks([(draw.center(pin)[0], "met1") for pin in columns])
    horizontal = sorted(set(heights.values()))
    grid = routing_grid("routing_cascode_switch", templates, vertical, [(y, "met2") for y in horizontal])

    # buses and their vias
    for net, pins in joined.items():
        row = draw.track(grid, y=heights[net])
        tracks = [draw.track(grid, x=draw.center(pin)[0]) for pin in pins]
        design.route(grid=grid, mn=[[tracks[0], row], [tracks[-1], row]])
        design.via(grid=grid, mn=[[column, row] for column in tracks])

    # ports
    draw.label(design, nets["S"][0], "S")
    draw.label(design, cascode.pins["G"], "VCAS")
    draw.label(design, switch_p.pins["G"], "SWP")
    draw.label(design, switch_n.pins["G"], "SWN")
    draw.label(design, nets["OUTP"][0], "OUTP")
    draw.label(design, nets["OUTN"][0], "OUTN")
    draw.label(design, tap.pins["B"], "VSS")
    return design
