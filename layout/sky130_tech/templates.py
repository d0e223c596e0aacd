"""Templates of the sky130_tech package: the g5v0d10v5 NMOS, the p+ tap, the p+ guard ring and via1."""

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r

LIBNAME = "sky130_tech"


class TemplateError(ValueError):
    pass


def snap(value):
    return int(value) // r.GRID * r.GRID


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])


def cut_row(start, stop, size, space):
    """Lower edges of the most cuts of one size that fit in [start, stop], centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise TemplateError(f"no room for a {size} nm cut in {stop - start} nm")
    used = count * size + (count - 1) * space
    first = start + snap((stop - start - used) // 2)
    return [first + index * (size + space) for index in range(count)]


def virtual_instance(cellname, shapes, pins, size, name, shape, pitch, transform, params):
    elements = {f"{cellname}_{index}": item for index, item in enumerate(shapes)}
    elements.update(pins)
    return VirtualInstance(
        name=name,
        xy=np.array([0, 0]),
        libname=LIBNAME,
        cellname=cellname,
        native_elements=elements,
        shape=shape,
        pitch=pitch,
        transform=transform,
        unit_size=np.array(size),
        pins=pins,
        params=params,
    )


def nm(value_um):
    """Micrometres to nanometres on the 5 nm grid, refusing values off the grid."""
    value = round(float(value_um) * 1000)
    if value % r.GRID:
        raise TemplateError(f"{value_um} um is off the {r.GRID} nm grid")
    return value


# g5v0d10v5 NMOS

def mos_frame(params):
    width, length, fingers = int(params["w"]), int(params["l"]), int(params.get("nf", 1))
    if width < r.MV_GATE_WIDTH_MIN:
        raise TemplateError(f"finger width {width} nm is below {r.MV_GATE_WIDTH_MIN} nm")
    if length < r.MV_GATE_LENGTH_MIN:
        raise TemplateError(f"gate length {length} nm is below {r.MV_GATE_LENGTH_MIN} nm")
    if fingers < 1:
        raise TemplateError(f"{fingers} fingers")
    if width % r.GRID or length % r.GRID:
        raise TemplateError(f"w {width} nm or l {length} nm is off the {r.GRID} nm grid")
    pitch = r.SD_LENGTH + length
    diff = (r.DIFF_MARGIN, r.MOS_BELOW, r.DIFF_MARGIN + (fingers + 1) * r.SD_LENGTH + fingers * length,
            r.MOS_BELOW + width)
    bar_y0 = diff[3] + r.POLY_BAR_GAP
    return {
        "w": width,
        "l": length,
        "nf": fingers,
        "diff": diff,
        "size": (diff[2] + r.DIFF_MARGIN, diff[3] + r.MOS_ABOVE),
        "columns": [r.DIFF_MARGIN + r.SD_LENGTH // 2 + index * pitch for index in range(fingers + 1)],
        "gates": [r.DIFF_MARGIN + r.SD_LENGTH + index * pitch for index in range(fingers)],
        "bar": (bar_y0, bar_y0 + r.POLY_BAR),
        "gate_y": bar_y0 + r.POLY_BAR // 2,
        "bus_y": diff[1] + snap(width // 2),
    }


def mos_column(frame, x):
    """Contacts, li1 and met1 over one source or drain column centred at x."""
    shapes = []
    y0, y1 = frame["diff"][1], frame["diff"][3]
    contacts = cut_row(y0 + r.DIFF_LICON_ENCLOSURE, y1 - r.DIFF_LICON_ENCLOSURE, r.LICON, r.LICON_SPACE)
    for y in contacts:
        shapes.append(rect("licon1", x - r.LICON // 2, y, x + r.LICON // 2, y + r.LICON))
    li_y0 = min(y0, contacts[0] - r.LI_LICON_ENCLOSURE_END)
    li_y1 = max(y1, contacts[-1] + r.LICON + r.LI_LICON_ENCLOSURE_END)
    shapes.append(rect("li1", x - r.LICON // 2, li_y0, x + r.LICON // 2, li_y1))
    cuts = cut_row(li_y0, li_y1, r.MCON, r.MCON_SPACE)
    for y in cuts:
        shapes.append(rect("mcon", x - r.MCON // 2, y, x + r.MCON // 2, y + r.MCON))
    met_y0 = min(y0, cuts[0] - r.MET1_MCON_ENCLOSURE_END)
    met_y1 = max(y1, cuts[-1] + r.MCON + r.MET1_MCON_ENCLOSURE_END)
    metal = rect("met1", x - r.COLUMN_MET1 // 2, met_y0, x + r.COLUMN_MET1 // 2, met_y1)
    return shapes + [metal], metal


def mos_gate(frame):
    """Poly fingers, the poly bar above the diffusion with its contacts, li1 and the met1 gate strip."""
    shapes = []
    diff = frame["diff"]
    bar_y0, bar_y1 = frame["bar"]
    for x in frame["gates"]:
        shapes.append(rect("poly", x, diff[1] - r.POLY_ENDCAP, x + frame["l"], bar_y0))
    bar_x0, bar_x1 = frame["gates"][0], frame["gates"][-1] + frame["l"]
    shapes.append(rect("poly", bar_x0, bar_y0, bar_x1, bar_y1))

    contact_y = bar_y0 + r.POLY_LICON_ENCLOSURE_END
    contacts = cut_row(bar_x0 + r.POLY_LICON_ENCLOSURE, bar_x1 - r.POLY_LICON_ENCLOSURE, r.LICON, r.LICON_SPACE)
    for x in contacts:
        shapes.append(rect("licon1", x, contact_y, x + r.LICON, contact_y + r.LICON))
    shapes.append(rect("npc", contacts[0] - r.NPC_LICON_ENCLOSURE, contact_y - r.NPC_LICON_ENCLOSURE,
                       contacts[-1] + r.LICON + r.NPC_LICON_ENCLOSURE, contact_y + r.LICON + r.NPC_LICON_ENCLOSURE))
    li_x0 = min(bar_x0, contacts[0] - r.LI_LICON_ENCLOSURE_END)
    li_x1 = max(bar_x1, contacts[-1] + r.LICON + r.LI_LICON_ENCLOSURE_END)
    shapes.append(rect("li1", li_x0, contact_y, li_x1, contact_y + r.LICON))
    cuts = cut_row(li_x0, li_x1, r.MCON, r.MCON_SPACE)
    for x in cuts:
        shapes.append(rect("mcon", x, contact_y, x + r.MCON, contact_y + r.MCON))
    gate_y = frame["gate_y"]
    metal = rect("met1", min(bar_x0, cuts[0] - r.MET1_MCON_ENCLOSURE_END), gate_y - r.STRIP_MET1 // 2,
                 max(bar_x1, cuts[-1] + r.MCON + r.MET1_MCON_ENCLOSURE_END), gate_y + r.STRIP_MET1 // 2)
    return shapes + [metal], metal


def mos_shapes(params):
    frame = mos_frame(params)
    width, height = frame["size"]
    diff = frame["diff"]
    shapes = [
        rect("diff", *diff),
        rect("nsdm", 0, diff[1] - r.IMPLANT_ENCLOSURE, width, diff[3] + r.IMPLANT_ENCLOSURE),
        rect("hvntm", 0, diff[1] - r.HV_ENCLOSURE, width, diff[3] + r.HV_ENCLOSURE),
        rect("hvi", 0, 0, width, height),
    ]
    pins = {}
    for index, x in enumerate(frame["columns"]):
        column, metal = mos_column(frame, x)
        shapes += column
        name = ("S" if index % 2 == 0 else "D") + str(index)
        pins[name] = Pin(xy=metal.xy.copy(), layer=["met1", "drawing"], netname=name)
    gate, metal = mos_gate(frame)
    shapes += gate
    pins["G"] = Pin(xy=metal.xy.copy(), layer=["met1", "drawing"], netname="G")
    return frame, shapes, pins


def mos_bbox(params):
    return np.array([[0, 0], list(mos_frame(params)["size"])])


def mos_pins(params):
    return mos_shapes(params)[2]


def mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    frame, shapes, pins = mos_shapes(params)
    return virtual_instance("nmos_g5v0d10v5", shapes, pins, frame["size"], name, shape, pitch, transform, params)


# p+ substrate tap

def tap_shapes(params):
    width = int(params["width"])
    if width % r.GRID or width < r.LICON + 2 * r.TAP_LICON_ENCLOSURE:
        raise TemplateError(f"tap width {width} nm is too short or off the grid")
    y0, y1 = r.TAP_BELOW, r.TAP_BELOW + r.TAP_HEIGHT
    height = y1 + r.TAP_ABOVE
    contact_y = y0 + (r.TAP_HEIGHT - r.LICON) // 2
    shapes = [
        rect("tap", 0, y0, width, y1),
        rect("psdm", -r.IMPLANT_ENCLOSURE, y0 - r.IMPLANT_ENCLOSURE, width + r.IMPLANT_ENCLOSURE,
             y1 + r.IMPLANT_ENCLOSURE),
        rect("hvi", -r.HV_ENCLOSURE, y0 - r.HV_ENCLOSURE, width + r.HV_ENCLOSURE, height),
    ]
    contacts = cut_row(r.TAP_LICON_ENCLOSURE, width - r.TAP_LICON_ENCLOSURE, r.LICON, r.LICON_SPACE)
    for x in contacts:
        shapes.append(rect("licon1", x, contact_y, x + r.LICON, contact_y + r.LICON))
    li_x0 = contacts[0] - r.LI_LICON_ENCLOSURE_END
    li_x1 = contacts[-1] + r.LICON + r.LI_LICON_ENCLOSURE_END
    shapes.append(rect("li1", li_x0, contact_y, li_x1, contact_y + r.LICON))
    for x in cut_row(li_x0, li_x1, r.MCON, r.MCON_SPACE):
        shapes.append(rect("mcon", x, contact_y, x + r.MCON, contact_y + r.MCON))
    rail_y = contact_y + r.LICON // 2
    rail = rect("met1", 0, rail_y - r.RAIL_MET1 // 2, width, rail_y + r.RAIL_MET1 // 2)
    shapes.append(rail)
    pins = {"B": Pin(xy=rail.xy.copy(), layer=["met1", "drawing"], netname="B")}
    return (width, height), shapes, pins


def tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    size, shapes, pins = tap_shapes(params)
    return virtual_instance("ptap", shapes, pins, size, name, shape, pitch, transform, params)


# p+ guard ring

def ring_shapes(params):
    """A closed p+ ring: each layer is four rectangles that overlap in the corners."""
    width, height = int(params["width"]), int(params["height"])
    band = r.TAP_HEIGHT
    if width % r.GRID or height % r.GRID or min(width, height) < 4 * band:
        raise TemplateError(f"guard ring {width} x {height} nm is too small or off the grid")

    def sides(layer, inset, thickness):
        outer = (-inset, -inset, width + inset, height + inset)
        return [
            rect(layer, outer[0], outer[1], outer[2], outer[1] + thickness),
            rect(layer, outer[0], outer[3] - thickness, outer[2], outer[3]),
            rect(layer, outer[0], outer[1], outer[0] + thickness, outer[3]),
            rect(layer, outer[2] - thickness, outer[1], outer[2], outer[3]),
        ]

    shapes = sides("tap", 0, band)
    shapes += sides("psdm", r.IMPLANT_ENCLOSURE, band + 2 * r.IMPLANT_ENCLOSURE)
    shapes.append(rect("hvi", -r.HV_ENCLOSURE, -r.HV_ENCLOSURE, width + r.HV_ENCLOSURE, height + r.HV_ENCLOSURE))

    low = (band - r.LICON) // 2

    def cuts(layer, size, space, end):
        """Cuts on all four sides; the bottom and top rows stop end short of the ring's inner corners."""
        along = cut_row(low + end, width - low - end, size, space)
        up = cut_row(low + size + space, height - low - size - space, size, space)
        found = [rect(layer, x, y, x + size, y + size) for x in along for y in (low, height - low - size)]
        return found + [rect(layer, x, y, x + size, y + size) for y in up for x in (low, width - low - size)]

    shapes += cuts("licon1", r.LICON, r.LICON_SPACE, r.LI_LICON_ENCLOSURE_END)
    shapes += sides("li1", -low, r.LICON)
    shapes += cuts("mcon", r.MCON, r.MCON_SPACE, 0)

    metal = sides("met1", -(band - r.RAIL_MET1) // 2, r.RAIL_MET1)
    shapes += metal
    pins = {"B": Pin(xy=metal[0].xy.copy(), layer=["met1", "drawing"], netname="B")}
    return (width, height), shapes, pins


def ring_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    size, shapes, pins = ring_shapes(params)
    return virtual_instance("ptap_ring", shapes, pins, size, name, shape, pitch, transform, params)


# via1

def via1_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    cut, enclosure, end = r.VIA // 2, r.MET_VIA_ENCLOSURE, r.MET_VIA_ENCLOSURE_END
    shapes = [
        rect("via", -cut, -cut, cut, cut),
        rect("met1", -cut - enclosure, -cut - end, cut + enclosure, cut + end),
        rect("met2", -cut - end, -cut - enclosure, cut + end, cut + enclosure),
    ]
    return virtual_instance("via1", shapes, {}, (0, 0), name, shape, pitch, transform, params)


def load_templates():
    library = TemplateLibrary(name=LIBNAME)
    library.append(UserDefinedTemplate(name="nmos_g5v0d10v5", bbox_func=mos_bbox, pins_func=mos_pins,
                                       generate_func=mos_generate))
    library.append(UserDefinedTemplate(
        name="ptap", bbox_func=lambda params: np.array([[0, 0], list(tap_shapes(params)[0])]),
        pins_func=lambda params: tap_shapes(params)[2], generate_func=tap_generate))
    library.append(UserDefinedTemplate(
        name="ptap_ring", bbox_func=lambda params: np.array([[0, 0], list(ring_shapes(params)[0])]),
        pins_func=lambda params: ring_shapes(params)[2], generate_func=ring_generate))
    library.append(UserDefinedTemplate(name="via1", bbox_func=lambda params: np.array([[0, 0], [0, 0]]),
                                       pins_func=lambda params: {}, generate_func=via1_generate))
    return library
