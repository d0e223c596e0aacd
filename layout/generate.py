"""Draws a block's cells from its sizing.json: python3 -m layout.generate SIZING_JSON OUT_DIR."""

import importlib
import sys
from pathlib import Path

import klayout.db as kdb

from dacsizer.current_steering import sizing_json
from dacsizer.publish import PublishError, replace_together
from layout import draw, sky130_tech
from layout.sky130_tech.gds import ExportError
from layout.sky130_tech.templates import TemplateError


def generators(sizing):
    block = sizing["name"]
    try:
        return importlib.import_module(f"blocks.{block}.layout").GENERATORS
    except ModuleNotFoundError as error:
        # a module missing inside the generators is their own fault, not a missing block
        if error.name not in (f"blocks.{block}", f"blocks.{block}.layout"):
            raise
        raise draw.LayoutError(f"no layout generators for block {block} (blocks/{block}/layout)") from None


def designs(sizing):
    templates, grids = sky130_tech.load()
    return [generator.generate(sizing, templates, grids) for generator in generators(sizing)]


def write(sizing, folder):
    """Draw every cell, then replace the GDS files of the set together, or none of them."""
    sizing_json.check(sizing)
    drawn = designs(sizing)
    with replace_together(folder) as scratch:
        for design in drawn:
            sky130_tech.export(design, scratch / f"{design.name}.gds")
    return [Path(folder) / f"{design.name}.gds" for design in drawn]


def size_um(path):
    """Width and height of the top cell of a written GDS."""
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.top_cells()[0].dbbox()
    return box.width(), box.height()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m layout.generate SIZING_JSON OUT_DIR", file=sys.stderr)
        return 2
    try:
        paths = write(sizing_json.read(argv[0]), argv[1])
    except (sizing_json.SizingError, draw.LayoutError, TemplateError, ExportError, PublishError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"layout: {error.filename or argv[1]}: {error.strerror or error}", file=sys.stderr)
        return 1
    for path in paths:
        width, height = size_um(path)
        print(f"{path}: {width:.3f} x {height:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
