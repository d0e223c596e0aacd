"""GDS writer for laygo2 designs on the kit's layer numbers, built on klayout.db."""

from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

LAYERMAP = Path(__file__).with_name("sky130_tech.layermap")
DBU_UM = 0.001
LABEL_SIZE = 100


class ExportError(ValueError):
    pass


def read_layermap(path=LAYERMAP):
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            raise ExportError(f"{path}:{number}: expected 'name purpose layer datatype', got {line!r}")
        table[(words[0], words[1])] = (int(words[2]), int(words[3]))
    return table


class Writer:
    """Flattens a design into one top cell named after it. laygo2's own gdspy export puts pin labels on
    layer 0 and drops texts, so Magic would see no ports; pins go on the metal's pin and label purposes here."""

    def __init__(self, layermap):
        self.layermap = layermap
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM

    def layer(self, name, purpose):
        key = (str(name), str(purpose))
        if key not in self.layermap:
            raise ExportError(f"layer {key[0]}.{key[1]} is not in the layer map")
        return self.layout.layer(*self.layermap[key])

    def box(self, cell, layer, xy):
        (x0, y0), (x1, y1) = np.sort(np.asarray(xy, dtype=np.int64), axis=0)
        if x0 == x1 or y0 == y1:
            raise ExportError(f"empty shape on {layer}: {np.asarray(xy).tolist()}")
        cell.shapes(self.layer(*layer)).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

    def rect(self, cell, item, offset):
        xy = np.asarray(item.xy) + offset
        extension = np.array([[-item.hextension, -item.vextension], [item.hextension, item.vextension]])
        self.box(cell, item.layer, np.sort(xy, axis=0) + extension)

    def pin(self, cell, item, offset):
        xy = np.asarray(item.xy) + offset
        metal = str(item.layer[0])
        self.box(cell, (metal, "pin"), xy)
        x, y = (xy[0] + xy[1]) // 2
        text = kdb.Text(str(item.netname), kdb.Trans(int(x), int(y)))
        text.size = LABEL_SIZE
        cell.shapes(self.layer(metal, "label")).insert(text)

    def text(self, cell, item, offset):
        x, y = np.asarray(item.xy)[0] + offset
        cell.shapes(self.layer(*item.layer)).insert(kdb.Text(str(item.text), kdb.Trans(int(x), int(y))))

    def virtual(self, cell, item, offset):
        if item.transform != "R0":
            raise ExportError(f"instance {item.name}: transform {item.transform} is not supported")
        columns, rows = (1, 1) if item.shape is None else tuple(int(n) for n in item.shape)
        pitch = np.zeros(2, dtype=np.int64) if item.pitch is None else np.asarray(item.pitch)
        for column in range(columns):
            for row in range(rows):
                origin = offset + np.asarray(item.xy) + pitch * np.array([column, row])
                for element in item.native_elements.values():
                    if isinstance(element, Rect):
                        self.rect(cell, element, origin)

    def design(self, design):
        cell = self.layout.create_cell(design.name)
        origin = np.zeros(2, dtype=np.int64)
        for name, item in design.items():
            if isinstance(item, VirtualInstance):
                self.virtual(cell, item, origin)
            elif isinstance(item, Pin):
                self.pin(cell, item, origin)
            elif isinstance(item, Rect):
                self.rect(cell, item, origin)
            elif isinstance(item, Text):
                self.text(cell, item, origin)
            elif isinstance(item, Instance):
                raise ExportError(f"{name}: instance of {item.cellname} has no shapes to flatten")
            else:
                raise ExportError(f"{name}: cannot write a {type(item).__name__}")
        return cell


def export(design, path, layermap=LAYERMAP, generator="layout.generate"):
    """Write one laygo2 Design as a flat GDS whose only top cell is named after the design.

    GDS has no comment lines, so the library name carries the generator's name.
    """
    writer = Writer(read_layermap(layermap))
    writer.design(design)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = generator
    writer.layout.write(str(path), options)
    return Path(path)
