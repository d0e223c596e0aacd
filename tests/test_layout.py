import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from blocks.dac10.layout import dac10_cascode_switch, dac10_unit, dac10_unit_array
from checks import guard_ring
from tests.cases.guard_ring_cases import ARRAY_CASES
from dacsizer.current_steering import sizing_json
from layout import draw, generate, sky130_tech
from layout.sky130_tech import gds, templates

FIXTURE = CASES / "sizing_dac10.json"
CELLS = {module.NAME: module.PORTS for module in (dac10_unit, dac10_cascode_switch, dac10_unit_array)}
LAYERS = gds.read_layermap()
TECH = sky130_tech.load()


def sizing(**changes):
    data = json.loads(FIXTURE.read_text())
    for key, value in changes.items():
        part, field = key.split("__")
        data[part][field] = value
    return data


def top_cell(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer=LAYERS["met1", "label"]):
    index = layout.find_layer(*layer)
    return [] if index is None else [shape.text for shape in cell.shapes(index).each(kdb.Shapes.STexts)]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    generate.write(json.loads(FIXTURE.read_text()), folder)
    return folder


def test_layer_table_matches_kit():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    text = properties.read_text()
    kit = {name: tuple(map(int, numbers)) for name, *numbers in
           re.findall(r"<name>(\S+)\s+-\s+(\d+)/(\d+)</name>", text)}
    ours = gds.read_layermap()
    assert ours
    for (name, purpose), numbers in ours.items():
        assert kit.get(f"{name}.{purpose}") == numbers, f"{name}.{purpose}"


def test_garbled_layer_table(tmp_path):
    path = tmp_path / "bad.layermap"
    path.write_text("met1 drawing 68\n")
    with pytest.raises(gds.ExportError, match="expected"):
        gds.read_layermap(path)


def test_cells_written_with_their_top_cells(written):
    for name in CELLS:
        layout, tops = top_cell(written / f"{name}.gds")
        assert [cell.name for cell in tops] == [name]


def test_ports_labelled_on_met1(written):
    for name, ports in CELLS.items():
        layout, (cell,) = top_cell(written / f"{name}.gds")
        texts = labels(layout, cell)
        assert sorted(text.string for text in texts) == sorted(ports)
        pins, metal = region(layout, cell, LAYERS["met1", "pin"]), region(layout, cell, LAYERS["met1", "drawing"])
        for text in texts:
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (spot & pins).is_empty(), text.string
            assert not (spot & metal).is_empty(), text.string


def test_array_holds_active_and_dummy_units(written):
    layout, (cell,) = top_cell(written / "dac10_unit_array.gds")
    gates = region(layout, cell, LAYERS["poly", "drawing"]) & region(layout, cell, LAYERS["diff", "drawing"])
    array = json.loads(FIXTURE.read_text())["array"]
    total = (array["rows"] + 2 * array["dummy_rings"]) * (array["columns"] + 2 * array["dummy_rings"])
    assert gates.count() == total == dac10_unit_array.unit_count(json.loads(FIXTURE.read_text()))[0]
    assert total - array["rows"] * array["columns"] == 20
    # one drain via and one gate via on each active unit, none on a dummy
    assert region(layout, cell, LAYERS["via", "drawing"]).count() == 2 * array["rows"] * array["columns"]


def test_array_guard_ring(written):
    faults, summary = guard_ring.check(written / "dac10_unit_array.gds", "dac10_unit_array")
    assert faults == []
    assert summary == "guard ring: closed around 36 gates, 342 of 342 contacts tied to VSS"


@pytest.mark.parametrize("name", sorted(ARRAY_CASES))
def test_array_guard_ring_faults(written, tmp_path, name):
    edit, file_format, expected = ARRAY_CASES[name]
    layout, (cell,) = top_cell(written / "dac10_unit_array.gds")
    edit(layout, cell)
    options = kdb.SaveLayoutOptions()
    options.format = file_format
    path = tmp_path / "dac10_unit_array.gds"
    layout.write(str(path), options)
    faults, summary = guard_ring.check(path, "dac10_unit_array")
    assert len(faults) == 1 and faults[0].startswith(expected), faults
    assert summary is None


def write_unit(data, path):
    return sky130_tech.export(dac10_unit.generate(data, *TECH), path)


def test_half_width_unit(tmp_path):
    layout, (cell,) = top_cell(write_unit(sizing(unit__w_um=0.42), tmp_path / "dac10_unit.gds"))
    diff = region(layout, cell, LAYERS["diff", "drawing"])
    assert diff.count() == 1
    assert diff.bbox().height() == 420


def test_fingers_split_the_width():
    assert draw.mos_params({"w_um": 0.84, "l_um": 6.0, "fingers": 2}) == {"w": 420, "l": 6000, "nf": 2}


@pytest.mark.parametrize("field, good, bad", [("w_um", 0.42, 0.415), ("l_um", 0.5, 0.495)])
def test_device_limits(tmp_path, field, good, bad):
    assert write_unit(sizing(**{f"unit__{field}": good}), tmp_path / "good.gds").is_file()
    with pytest.raises(templates.TemplateError):
        write_unit(sizing(**{f"unit__{field}": bad}), tmp_path / "bad.gds")


def test_off_grid_width():
    with pytest.raises(templates.TemplateError, match="off the 5 nm grid"):
        sky130_tech.nm(0.4225)


def test_contact_row_without_room():
    assert templates.cut_row(0, 170, 170, 170) == [0]
    with pytest.raises(templates.TemplateError, match="no room"):
        templates.cut_row(0, 165, 170, 170)


def test_bus_height_is_the_lowest_column_centre():
    low = sky130_tech.templates.rect("met1", 0, 0, 260, 1000)
    high = sky130_tech.templates.rect("met1", 500, 0, 760, 4000)
    assert draw.bus_y([low, high]) == draw.bus_y([high, low]) == 500


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("switch"), "missing 'switch'"),
    (lambda data: data["unit"].pop("l_um"), "unit.l_um must be a positive number"),
    (lambda data: data["array"].update(rows=0), "array.rows must be an integer of at least 1"),
    (lambda data: data["cascode"].update(fingers=1.5), "cascode.fingers must be a positive integer"),
])
def test_bad_sizing(tmp_path, change, message):
    data = json.loads(FIXTURE.read_text())
    change(data)
    with pytest.raises(sizing_json.SizingError, match=re.escape(message)):
        generate.write(data, tmp_path)
    assert not list(tmp_path.iterdir())


def test_command_line(tmp_path):
    run = [sys.executable, "-m", "layout.generate", str(FIXTURE), str(tmp_path / "out")]
    good = subprocess.run(run, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(f"{name}.gds" for name in CELLS)
    assert [line.split(": ")[1].endswith(" um") for line in good.stdout.splitlines()] == [True] * len(CELLS)


def test_missing_and_garbled_sizing(tmp_path, capsys):
    assert generate.main([str(tmp_path / "absent.json"), str(tmp_path / "none")]) == 1
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"unit": {"w_um": 0.84,')
    assert generate.main([str(garbled), str(tmp_path / "none")]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert generate.main([str(garbled)]) == 2
    assert not (tmp_path / "none").exists()


def test_a_failed_write_leaves_the_whole_gds_set_as_it_was(tmp_path, capsys):
    folder = tmp_path / "gds"
    generate.write(json.loads(FIXTURE.read_text()), folder)
    blocked = folder / "dac10_unit_array.gds"
    blocked.unlink()
    blocked.mkdir()
    before = {path.name: path.read_bytes() for path in folder.iterdir() if path.is_file()}
    wider = tmp_path / "sizing.json"
    wider.write_text(FIXTURE.read_text().replace('"w_um": 0.84', '"w_um": 1.68'))

    assert generate.main([str(wider), str(folder)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and "is a folder" in error
    assert {path.name: path.read_bytes() for path in folder.iterdir() if path.is_file()} == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds", "sizing.json"]


def test_a_sizing_of_another_block_has_no_generators(tmp_path, capsys):
    other = tmp_path / "sizing.json"
    other.write_text(FIXTURE.read_text().replace('"name": "dac10"', '"name": "dac8"'))
    assert generate.main([str(other), str(tmp_path / "gds")]) == 1
    assert "no layout generators for block dac8" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
