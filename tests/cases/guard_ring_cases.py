"""Guard-ring check cases: cells drawn as rectangles and labels in um, written to GDS by the tests."""

import klayout.db as kdb

from layout.sky130_tech.gds import read_layermap

LAYERS = read_layermap()
TAP = LAYERS["tap", "drawing"]
DIFF = LAYERS["diff", "drawing"]
POLY = LAYERS["poly", "drawing"]
LICON1 = LAYERS["licon1", "drawing"]
LI1 = LAYERS["li1", "drawing"]
MCON = LAYERS["mcon", "drawing"]
MET1 = LAYERS["met1", "drawing"]
MET1_PIN = LAYERS["met1", "pin"]
MET1_LABEL = LAYERS["met1", "label"]
PSDM = LAYERS["psdm", "drawing"]
NSDM = LAYERS["nsdm", "drawing"]
POLY_DATATYPE_0 = (POLY[0], 0)

CUT = 0.17
WIDTH = 1.0
SIZE = 24.0


def box(layer, x1, y1, x2, y2):
    return ("box", layer, x1, y1, x2, y2)


def label(layer, x, y, text):
    return ("label", layer, x, y, text)


def place(cell, x, y):
    return ("place", cell, x, y)


def cut(layer, x, y):
    return box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def transistor(x, y, poly=POLY):
    items = [box(DIFF, x - 1.5, y - 1.0, x + 1.5, y + 1.0)]
    if poly is not None:
        items.append(box(poly, x - 0.25, y - 2.0, x + 0.25, y + 2.0))
    return items


def transistors(poly=POLY):
    return [item for x in (8, 16) for y in (8, 16) for item in transistor(x, y, poly)]


def sides(low=0.0, high=SIZE):
    """Bottom, top, left and right of a square ring; left and right abut bottom and top."""
    return [
        (low, low, high, low + WIDTH),
        (low, high - WIDTH, high, high),
        (low, low + WIDTH, low + WIDTH, high - WIDTH),
        (high - WIDTH, low + WIDTH, high, high - WIDTH),
    ]


def centers(start, end, pitch=2.0):
    points = []
    position = start + pitch / 2
    while position < end:
        points.append(position)
        position += pitch
    return points


def contacts(rects, layer=LICON1):
    items = []
    for x1, y1, x2, y2 in rects:
        if x2 - x1 > y2 - y1:
            items += [cut(layer, x, (y1 + y2) / 2) for x in centers(x1, x2)]
        else:
            items += [cut(layer, (x1 + x2) / 2, y) for y in centers(y1, y2)]
    return items


def tap(rects, implant=PSDM, li1=True):
    items = []
    for x1, y1, x2, y2 in rects:
        items += [box(TAP, x1, y1, x2, y2), box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)]
        if li1:
            items.append(box(LI1, x1, y1, x2, y2))
    return items


def strap(rect, name="VSS"):
    """met1 over one side, mcon under it and a pin with its label in the middle."""
    x1, y1, x2, y2 = rect
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return contacts([rect], MCON) + [
        box(MET1, *rect),
        box(MET1_PIN, x - 0.5, y1, x + 0.5, y2),
        label(MET1_LABEL, x, y, name),
    ]


def ring(rects=None, implant=PSDM, li1=True, licon=True):
    rects = sides() if rects is None else rects
    items = tap(rects, implant, li1)
    if licon:
        items += contacts(rects)
    return items


def bottom_row(gap):
    """Contacts of the bottom side with one stretch of gap um between two neighbouring cuts."""
    first = 1.0
    second = first + CUT + gap
    xs = [first] + [second + 2.0 * step for step in range(int((SIZE - second) / 2.0) + 1)]
    return [cut(LICON1, x, WIDTH / 2) for x in xs if x + CUT / 2 < SIZE]


def split(rect, start, end):
    """The two pieces of rect left when start to end along its longer side is taken out."""
    x1, y1, x2, y2 = rect
    if x2 - x1 > y2 - y1:
        return [(x1, y1, start, y2), (end, y1, x2, y2)]
    return [(x1, y1, x2, start), (x1, end, x2, y2)]


def metal_ring(rects):
    """p+ tap and licon1 on all four sides, li1, mcon and met1 on rects, VSS pinned on the bottom side."""
    items = tap(sides(), li1=False) + contacts(sides()) + contacts(sides(), MCON)
    for rect in rects:
        items += [box(LI1, *rect), box(MET1, *rect)]
    return items + [box(MET1_PIN, 11.5, 0, 12.5, WIDTH), label(MET1_LABEL, 12, WIDTH / 2, "VSS")]


BOTTOM, TOP, LEFT, RIGHT = sides()
ISLAND = (12.8, SIZE - WIDTH, 13.2, SIZE)

# cells per case (the top cell is the one no other places) and the fault line expected, None for a pass
CASES = {
    "closed": (
        {"top": transistors() + ring() + strap(BOTTOM)},
        None,
    ),
    "closed_hierarchical": (
        {
            "top": [place("unit", x, y) for x in (8, 16) for y in (8, 16)]
            + [place("ring", 0, 0), label(MET1_LABEL, 12, 0.5, "VSS")],
            "unit": transistor(0, 0),
            "ring": ring() + strap(BOTTOM, name="ground"),
        },
        None,
    ),
    "label_on_met1_pin": (
        {
            "top": transistors()
            + ring()
            + contacts([BOTTOM], MCON)
            + [box(MET1, *BOTTOM), box(MET1_PIN, 2.5, 0, 3.5, WIDTH), label(MET1_PIN, 3, 0.5, "VSS")]
        },
        None,
    ),
    "label_on_met1_drawing": (
        {"top": transistors() + ring() + contacts([BOTTOM], MCON) + [box(MET1, *BOTTOM), label(MET1, 3, 0.5, "VSS")]},
        None,
    ),
    "contact_gap_at_limit": (
        {"top": transistors() + tap(sides()) + contacts([TOP, LEFT, RIGHT]) + bottom_row(10.0) + strap(BOTTOM)},
        None,
    ),
    "contact_gap_past_limit": (
        {"top": transistors() + tap(sides()) + contacts([TOP, LEFT, RIGHT]) + bottom_row(10.001) + strap(BOTTOM)},
        "guard ring not tied: more than 10 um of ring without licon1",
    ),
    "gap": (
        {"top": transistors() + ring(split(BOTTOM, 11.75, 12.25) + [TOP, LEFT, RIGHT]) + strap(BOTTOM)},
        "guard ring open",
    ),
    "c_shaped": (
        {"top": transistors() + ring([BOTTOM, TOP, LEFT]) + strap(BOTTOM)},
        "guard ring open",
    ),
    "corner_touch": (
        {"top": transistors() + ring([BOTTOM, (0, SIZE - WIDTH, SIZE - WIDTH, SIZE), LEFT, RIGHT]) + strap(BOTTOM)},
        "guard ring open",
    ),
    "implant_gap": (
        {
            "top": transistors()
            + tap([BOTTOM, LEFT, RIGHT])
            + tap(split(TOP, 11.0, 13.0))
            + [box(TAP, 11.0, SIZE - WIDTH, 13.0, SIZE), box(NSDM, 11.0, SIZE - WIDTH - 0.125, 13.0, SIZE + 0.125)]
            + contacts(sides())
            + strap(BOTTOM)
        },
        "guard ring open",
    ),
    "no_ring": (
        {"top": transistors() + [box(MET1, *BOTTOM), label(MET1_LABEL, 12, 0.5, "VSS")]},
        "guard ring missing: no p+ tap",
    ),
    "n_tap_ring": (
        {"top": transistors() + ring(implant=NSDM) + strap(BOTTOM)},
        "guard ring missing: no p+ tap",
    ),
    "device_outside": (
        {"top": transistors() + transistor(30, 12) + ring() + strap(BOTTOM)},
        "guard ring missing: no closed p+ tap loop encloses all 5 gates, 1 outside near (30.000, 12.000)",
    ),
    "no_contacts": (
        {"top": transistors() + ring(licon=False) + strap(BOTTOM)},
        "guard ring not tied: no licon1 on the ring",
    ),
    "no_li1": (
        {"top": transistors() + ring(li1=False) + strap(BOTTOM)},
        "guard ring not tied: no li1 over the ring's licon1",
    ),
    "metal_not_at_label": (
        {
            "top": transistors()
            + ring()
            + contacts([BOTTOM], MCON)
            + [box(MET1, *BOTTOM), box(MET1, 0, -3, 24, -2), label(MET1_LABEL, 12, -2.5, "VSS")]
        },
        "guard ring not tied: ring li1 does not reach the met1 labelled VSS",
    ),
    "no_vss_label": (
        {"top": transistors() + ring() + strap(BOTTOM, name="VDD")},
        "guard ring not tied: no VSS label on met1 in top cell top",
    ),
    "label_in_child_only": (
        {"top": transistors() + [place("ring", 0, 0)], "ring": ring() + strap(BOTTOM)},
        "guard ring not tied: no VSS label on met1 in top cell top",
    ),
    "inner_ring_tied": (
        {"top": transistors() + ring(sides(3.0, 21.0)) + strap(sides(3.0, 21.0)[0]) + ring(sides(-3.0, 27.0))},
        None,
    ),
    "outer_ring_tied": (
        {"top": transistors() + ring(sides(3.0, 21.0)) + ring(sides(-3.0, 27.0)) + strap(sides(-3.0, 27.0)[0])},
        "guard ring not tied: ring li1 does not reach the met1 labelled VSS",
    ),
    "metal_ring_tied": (
        {"top": transistors() + metal_ring(sides())},
        None,
    ),
    "legs_cut_above_bottom": (
        {"top": transistors() + metal_ring([BOTTOM, TOP] + split(LEFT, 1.2, 1.6) + split(RIGHT, 1.2, 1.6))},
        "guard ring not tied: ring li1 does not reach the met1 labelled VSS at 34 of 46 contacts, "
        "the lowest near (0.500, 2.000)",
    ),
    "one_contact_untied": (
        {"top": transistors() + metal_ring([BOTTOM, LEFT, RIGHT, ISLAND] + split(TOP, 12.7, 13.3))},
        "guard ring not tied: ring li1 does not reach the met1 labelled VSS at 1 of 46 contacts, "
        "the lowest near (13.000, 23.500)",
    ),
    "poly_removed": (
        {"top": transistors(poly=None) + ring() + strap(BOTTOM)},
        "guard ring: no gates (poly over diff) in top cell top, nothing to enclose",
    ),
    "poly_on_datatype_0": (
        {"top": transistors(poly=POLY_DATATYPE_0) + ring() + strap(BOTTOM)},
        "guard ring: no gates (poly over diff) in top cell top, nothing to enclose",
    ),
    "ring_only": (
        {"top": ring() + strap(BOTTOM)},
        "guard ring: no gates (poly over diff) in top cell top, nothing to enclose",
    ),
    "renamed_top_cell": (
        {"dac10_unit": transistors() + ring() + strap(BOTTOM)},
        "guard ring: top cell is dac10_unit, not top,",
    ),
    "two_top_cells": (
        {"top": transistors() + ring() + strap(BOTTOM), "spare": transistor(0, 0)},
        "guard ring: more than one top cell",
    ),
    "no_cells": (
        {},
        "guard ring: no top cell",
    ),
}


def shapes_of(layout, top, layer):
    return kdb.Region(top.shapes(layout.layer(*layer)))


def replace(layout, top, layer, region):
    shapes = top.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def ring_hole(layout, top):
    """Box of the hole in the p+ tap loop of a flat cell."""
    ptap = shapes_of(layout, top, TAP) & shapes_of(layout, top, PSDM)
    (loop,) = [polygon for polygon in ptap.merged().each() if polygon.holes()]
    return kdb.Polygon(list(loop.each_point_hole(0))).bbox()


def cut_legs(layout, top):
    """li1 and met1 cut across both side legs of the ring just above its bottom side, 0.1 um high."""
    hole, outline = ring_hole(layout, top), top.bbox()
    height = int(round(0.1 / layout.dbu))
    band = kdb.Region()
    band.insert(kdb.Box(outline.left, hole.bottom, hole.left, hole.bottom + height))
    band.insert(kdb.Box(hole.right, hole.bottom, outline.right, hole.bottom + height))
    for layer in (LI1, MET1):
        replace(layout, top, layer, shapes_of(layout, top, layer) - band)


def rename(layout, top):
    top.name = "dac10_unit"


def unchanged(layout, top):
    pass


def remove_poly(layout, top):
    top.shapes(layout.layer(*POLY)).clear()


def poly_to_datatype_0(layout, top):
    poly = shapes_of(layout, top, POLY)
    top.shapes(layout.layer(*POLY)).clear()
    replace(layout, top, POLY_DATATYPE_0, poly)


def ring_only(layout, top):
    """Everything inside the ring's hole taken out, labels too."""
    hole = ring_hole(layout, top)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each(kdb.Shapes.STexts)]
        texts = [text for text in texts if not hole.contains(text.position())]
        outside = kdb.Region(shapes) - kdb.Region(hole)
        shapes.clear()
        shapes.insert(outside)
        for text in texts:
            shapes.insert(text)


# edits of the dac10_unit_array drawn from tests/cases/sizing_dac10.json, the format it is then saved in and the fault line expected
NO_GATES = "guard ring: no gates (poly over diff) in top cell dac10_unit_array, nothing to enclose"
ARRAY_CASES = {
    "legs_cut_above_bottom": (
        cut_legs,
        "GDS2",
        "guard ring not tied: ring li1 does not reach the met1 labelled VSS at 213 of 342 contacts, "
        "the lowest near (-0.770, -0.320)",
    ),
    "renamed_top_cell": (rename, "GDS2", "guard ring: top cell is dac10_unit, not dac10_unit_array,"),
    "saved_as_oasis": (unchanged, "OASIS", "guard ring: cannot read"),
    "poly_removed": (remove_poly, "GDS2", NO_GATES),
    "poly_on_datatype_0": (poly_to_datatype_0, "GDS2", NO_GATES),
    "ring_only": (ring_only, "GDS2", NO_GATES),
}
