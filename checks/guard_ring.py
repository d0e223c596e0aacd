"""Check that a cell's p+ guard ring is closed, encloses every gate and is tied to VSS.

The top cell of the GDS is read flat. The ring is a loop of p+ tap (tap under psdm) whose
hull holds every gate (poly over diff); of several such loops the innermost is judged. It is
tied when no stretch of it longer than MAX_CONTACT_GAP_UM lacks licon1 and the li1 over those
contacts reaches, through mcon, met1, via and met2, a met1 shape labelled VSS in the top cell.
"""

import sys
from pathlib import Path

import klayout.db as kdb

TAP = (65, 44)
PSDM = (94, 20)
DIFF = (65, 20)
POLY = (66, 20)
LICON1 = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET1_LABELS = [(68, 5), (68, 20), (68, 16)]
GROUND = "VSS"

# Longest stretch of ring allowed without licon1. This is our own limit, not a kit rule.
MAX_CONTACT_GAP_UM = 10.0


class LayoutError(Exception):
    pass


def read_top_cell(path):
    if not Path(path).is_file():
        raise LayoutError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"more than one top cell in {path}: {names}")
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


def reaches_ground(conductors, cuts, start, labels):
    """Flood from the li1 at start through the cuts; true once a VSS-labelled met1 is reached."""
    reached = [start] + [kdb.Region() for _ in cuts]
    for _ in range(sum(conductor.count() for conductor in conductors) + 1):
        before = sum(region.count() for region in reached)
        for level, cut in enumerate(cuts):
            up = cut.overlapping(reached[level])
            reached[level + 1] = conductors[level + 1].overlapping(up) | reached[level + 1]
            down = cut.overlapping(reached[level + 1])
            reached[level] = conductors[level].overlapping(down) | reached[level]
        if sum(region.count() for region in reached) == before:
            break
    return not reached[1].interacting(labels).is_empty()


def check(path):
    """Return (faults, summary) for the GDS at path."""
    try:
        layout, top = read_top_cell(path)
    except LayoutError as error:
        return [f"guard ring: {error}"], None

    def region(layer):
        return flat_region(layout, top, layer)

    # Pieces that touch only at a corner stay apart, so such a ring counts as open.
    ptap = (region(TAP) & region(PSDM)).merged(True, 0)
    gates = region(POLY) & region(DIFF)
    plural = "" if gates.count() == 1 else "s"

    # closed loop around the gates
    loop = find_loop(ptap, gates)
    if loop is None:
        if ptap.is_empty():
            return [f"guard ring missing: no p+ tap (tap {TAP[0]}/{TAP[1]} under psdm {PSDM[0]}/{PSDM[1]})"], None
        if gates.is_empty() or gates.bbox().inside(ptap.bbox()):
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

    # path to a VSS label
    conductors = [region(LI1), region(MET1), region(MET2)]
    cuts = [region(MCON), region(VIA)]
    labels = ground_labels(layout, top)
    start = conductors[0].overlapping(contacts)
    if start.is_empty():
        faults.append("guard ring not tied: no li1 over the ring's licon1")
    elif labels.is_empty():
        faults.append(f"guard ring not tied: no {GROUND} label on met1 in top cell {top.name}")
    elif not reaches_ground(conductors, cuts, start, labels):
        faults.append(f"guard ring not tied: ring li1 does not reach the met1 labelled {GROUND}")
    if faults:
        return faults, None
    return [], f"guard ring: closed around {gates.count()} gate{plural}, {contacts.count()} contacts, tied to {GROUND}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m checks.guard_ring CELL.gds", file=sys.stderr)
        return 2
    faults, summary = check(argv[0])
    for fault in faults:
        print(fault, file=sys.stderr)
    if faults:
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
