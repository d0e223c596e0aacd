"""Grids of the sky130_tech package: the placement grid and routing grids built on a cell's tracks."""

import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import rules as r

# wire width and extension
TRACKS = {
    ("met1", "vertical"): (r.COLUMN_MET1, 0),
    ("met2", "vertical"): (r.BUS_MET2, r.BUS_MET2 // 2),
    ("met1", "horizontal"): (r.RAIL_MET1, 0),
    ("met2", "horizontal"): (r.BUS_MET2, r.WIRE_END),
}


class GridError(ValueError):
    pass


def placement_grid(name="placement_basic"):
    vertical = OneDimGrid(name=name + "_v", scope=[0, r.GRID], elements=[0])
    horizontal = OneDimGrid(name=name + "_h", scope=[0, r.GRID], elements=[0])
    return PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal)


def one_dim(name, tracks):
    positions = [position for position, _ in tracks]
    if positions != sorted(set(positions)):
        raise GridError(f"{name}: tracks must be distinct and in order: {positions}")
    if any(position % r.GRID for position in positions):
        raise GridError(f"{name}: a track is off the {r.GRID} nm grid: {positions}")
    return OneDimGrid(name=name, scope=[positions[0], positions[-1] + r.GRID], elements=positions)


def routing_grid(name, templates, vertical, horizontal):
    """Routing grid over tracks given as (position, layer) pairs in nanometres."""
    styles = {"vertical": [TRACKS[(layer, "vertical")] for _, layer in vertical],
              "horizontal": [TRACKS[(layer, "horizontal")] for _, layer in horizontal]}

    def mapping(values, dtype=int):
        return CircularMapping(elements=values, dtype=dtype)

    def layers(tracks, purpose):
        return CircularMapping(elements=np.array([[layer, purpose] for _, layer in tracks], dtype=object),
                               dtype=object)

    via = templates["via1"]
    viamap = CircularMappingArray(elements=np.array([[via] * len(horizontal)] * len(vertical), dtype=object),
                                  dtype=object)
    return RoutingGrid(
        name=name,
        vgrid=one_dim(name + "_v", vertical),
        hgrid=one_dim(name + "_h", horizontal),
        vwidth=mapping([width for width, _ in styles["vertical"]]),
        hwidth=mapping([width for width, _ in styles["horizontal"]]),
        vextension=mapping([end for _, end in styles["vertical"]]),
        hextension=mapping([end for _, end in styles["horizontal"]]),
        vlayer=layers(vertical, "drawing"),
        hlayer=layers(horizontal, "drawing"),
        pin_vlayer=layers(vertical, "pin"),
        pin_hlayer=layers(horizontal, "pin"),
        viamap=viamap,
        xcolor=CircularMapping(elements=[None] * len(vertical), dtype=object),
        ycolor=CircularMapping(elements=[None] * len(horizontal), dtype=object),
        primary_grid="vertical",
        vextension0=mapping([end for _, end in styles["vertical"]]),
        hextension0=mapping([end for _, end in styles["horizontal"]]),
    )


def load_grids(templates):
    library = GridLibrary(name="sky130_tech_grids")
    library.append(placement_grid())
    return library
