"""Checks that a cell's p+ guard ring is closed, encloses every gate and reaches VSS at every contact."""

import sys
from pathlib import Path

import klayout.db as kdb

from layout.sky130_tech.gds import read_layermap

LAYERS = read_layermap()
TAP = LAYERS["tap", "drawing"]
PSDM = LAYERS["psdm", "drawing"]
DIFF = LAYERS["diff", "drawing"]
POLY = LAYERS["poly", "drawing"]
LICON1 = LAYERS["licon1", "drawing"]
LI1 = LAYERS["li1", "drawing"]
MCON = LAYERS["mcon", "drawing"]
MET1 = LAYERS["met1", "drawing"]
VIA = LAYERS["via", "drawing"]
MET2 = LAYERS["met2", "drawing"]
MET1_LABELS = [LAYERS["met1", purpose] for purpose in ("label", "drawing", "pin")]
GROUND = "VSS"

# GDSII files open with a HEADER record: length 6, record type 0x00, data type 0x02.
GDSII_HEADER = bytes([0x00, 0x06, 0x00, 0x02])

# Longest stretch of ring allowed without licon1. This is our own limit, not a kit rule.
MAX_CONTACT_GAP_UM = 10.0


class LayoutError(Exception):
    pass


def read_top_cell(path, name):
    # file and format
    if not Path(path).is_file():
        raise LayoutError(f"no such file: {path}")
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDSII_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from None
    if start != GDSII_HEADER:
        raise LayoutError(f"cannot read {path}: not a GDSII file")

    # layout
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    # one top cell of the name asked
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"more than one top cell in {path}: {names}")
    if tops[0].name != name:
        raise LayoutError(f"top cell is {tops[0].name}, not {name}, in {path}")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def ground_labels(layout, cell):
    labels = kdb.Texts()
    for layer in MET1_LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            if shape.text_string.strip() == GROUND:
                labels.insert(shape.text)
    return labels


def micron_point(layout, region):
    center = region.bbox().center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def lowest_contact(layout, contacts):
    lowest = min(contacts.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    return micron_point(layout, kdb.Region(lowest))


def find_loop(ptap, gates):
    """Innermost p+ tap polygon with a hole whose hull holds every gate."""
    loops = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        hull = kdb.Region(polygon).hulls()
        if gates.not_inside(hull).is_empty():
            loops.append((hull.area(), polygon))
    if not loops:
        return None
    return kdb.Region(min(loops, key=lambda loop: loop[0])[1])


def grounded(conductors, cuts, labels):
    """Conductors joined through the cuts to a met1 shape under a VSS label, lowest level first."""
    reached = [kdb.Region() for _ in conductors]
    reached[1] = conductors[1].interacting(labels)
    for _ in range(sum(conductor.count() for conductor in conductors) + 1):
        before = sum(region.count() for region in reached)
        for level, cut in enumerate(cuts):
            up = cut.overlapping(reached[level])
            reached[level + 1] = conductors[level + 1].overlapping(up) | reached[level + 1]
            down = cut.overlapping(reached[level + 1])
            reached[level] = conductors[level].overlapping(down) | reached[level]
        if sum(region.count() for region in reached) == before:
            break
    return reached


def check(path, name):
    """Return (faults, summary) for the top cell name in the GDS at path.

    The innermost closed p+ tap loop around all gates is the ring, and the li1, met1 and met2
    reached from the met1 under the VSS label must cover every licon1 on it.
    """
    try:
        layout, top = read_top_cell(path, name)
    except LayoutError as error:
        return [f"guard ring: {error}"], None

    def region(layer):
        return flat_region(layout, top, layer)

    # gates to enclose
    gates = region(POLY) & region(DIFF)
    if gates.is_empty():
        return [f"guard ring: no gates (poly over diff) in top cell {top.name}, nothing to enclose"], None
    plural = "" if gates.count() == 1 else "s"

    # Pieces that touch only at a corner stay apart, so such a ring counts as open.
    ptap = (region(TAP) & region(PSDM)).merged(True, 0)

    # closed loop around the gates
    loop = find_loop(ptap, gates)
    if loop is None:
        if ptap.is_empty():
            return [f"guard ring missing: no p+ tap (tap {TAP[0]}/{TAP[1]} under psdm {PSDM[0]}/{PSDM[1]})"], None
        if gates.bbox().inside(ptap.bbox()):
            return [f"guard ring open: p+ tap around the {gates.count()} gate{plural} does not close a loop "
                    f"({ptap.count()} piece{'' if ptap.count() == 1 else 's'})"], None
        outside = gates.not_inside(ptap.hulls())
        return [f"guard ring missing: no closed p+ tap loop encloses all {gates.count()} gate{plural}, "
                f"{outside.count()} outside near {micron_point(layout, outside)}"], None

    # contacts along the loop
    contacts = region(LICON1).inside(loop)
    if contacts.is_empty():
        return ["guard ring not tied: no licon1 on the ring"], None
    faults = []
    reach = int(round(MAX_CONTACT_GAP_UM / 2 / layout.dbu))
    bare = loop - contacts.sized(reach)
    if not bare.is_empty():
        faults.append(f"guard ring not tied: more than {MAX_CONTACT_GAP_UM:g} um of ring without licon1 "
                      f"near {micron_point(layout, bare)}")

    # every contact down from the VSS label
    conductors = [region(LI1), region(MET1), region(MET2)]
    cuts = [region(MCON), region(VIA)]
    labels = ground_labels(layout, top)
    total = contacts.count()
    if conductors[0].overlapping(contacts).is_empty():
        faults.append("guard ring not tied: no li1 over the ring's licon1")
    elif labels.is_empty():
        faults.append(f"guard ring not tied: no {GROUND} label on met1 in top cell {top.name}")
    else:
        untied = contacts.not_inside(grounded(conductors, cuts, labels)[0])
        if untied.count() == total:
            faults.append(f"guard ring not tied: ring li1 does not reach the met1 labelled {GROUND} "
                          f"at any of its {total} contacts")
        elif not untied.is_empty():
            faults.append(f"guard ring not tied: ring li1 does not reach the met1 labelled {GROUND} "
                          f"at {untied.count()} of {total} contacts, the lowest near {lowest_contact(layout, untied)}")
    if faults:
        return faults, None
    return [], f"guard ring: closed around {gates.count()} gate{plural}, {total} of {total} contacts tied to {GROUND}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m checks.guard_ring CELL.gds CELL_NAME", file=sys.stderr)
        return 2
    faults, summary = check(*argv)
    for fault in faults:
        print(fault, file=sys.stderr)
    if faults:
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
