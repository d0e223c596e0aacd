"""Helpers shared by the cell generators."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from layout import sky130_tech
from layout.sky130_tech import rules


class LayoutError(ValueError):
    pass


def mos_params(part):
    """Template parameters of one device: finger width and length in nm, and the finger count."""
    fingers = int(part.get("fingers", 1))
    return {"w": sky130_tech.nm(part["w_um"] / fingers), "l": sky130_tech.nm(part["l_um"]), "nf": fingers}


def new_design(name, sizing):
    return Design(name=name, libname=sizing["name"])


def terminals(instance, kind):
    """Pins of one kind ('S', 'D' or 'G') of a placed device, left to right."""
    pins = [pin for name, pin in instance.pins.items() if name[0] == kind]
    return sorted(pins, key=lambda pin: pin.xy[0][0])


def center(shape):
    xy = np.asarray(shape.xy)
    return (xy[0] + xy[1]) // 2


def track(grid, x=None, y=None):
    """Abstract index of the track at a physical position."""
    axis, value = ((grid.vgrid, x) if y is None else (grid.hgrid, y))
    index = axis.phy2abs[int(value)]
    if index is None:
        raise LayoutError(f"{grid.name}: no track at {int(value)} nm")
    return int(index)


def label(design, shape, netname):
    """Port label: a met1 pin rectangle over the shape, written with its text on met1 label."""
    pin = Pin(xy=np.asarray(shape.xy).copy(), layer=["met1", "pin"], netname=netname, name=f"pin_{netname}")
    design.append(pin)
    return pin


def unique_tracks(tracks):
    seen = {}
    for position, layer in tracks:
        if seen.setdefault(int(position), layer) != layer:
            raise LayoutError(f"two layers on the track at {position} nm")
    return sorted(seen.items())


def bus_y(pins):
    """Height for a met2 bus over met1 columns whose bottoms are level: the lowest column centre."""
    return min(int(center(pin)[1]) // rules.GRID * rules.GRID for pin in pins)
