import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from checks import guard_ring
from tests.cases.guard_ring_cases import CASES


def build(cells, path, file_format="GDS2"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, items in cells.items():
        cell = made[name]
        for kind, *values in items:
            if kind == "box":
                layer, x1, y1, x2, y2 = values
                cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
            elif kind == "label":
                layer, x, y, text = values
                cell.shapes(layout.layer(*layer)).insert(kdb.DText(text, x, y))
            else:
                child, x, y = values
                cell.insert(kdb.DCellInstArray(made[child].cell_index(), kdb.DTrans(kdb.DVector(x, y))))
    options = kdb.SaveLayoutOptions()
    options.format = file_format
    layout.write(str(path), options)
    return path


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path, capsys):
    cells, expected = CASES[name]
    path = build(cells, tmp_path / f"{name}.gds")
    status = guard_ring.main([str(path), "top"])
    output = capsys.readouterr()
    if expected is None:
        assert status == 0, output.err
        assert output.out.startswith("guard ring: closed")
        assert output.err == ""
    else:
        assert status == 1
        assert output.err.splitlines()[0].startswith(expected), output.err
        assert output.out == ""


def test_missing_file(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "absent.gds"), "top"]) == 1
    assert capsys.readouterr().err.startswith("guard ring: no such file")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert guard_ring.main([str(path), "top"]) == 1
    assert capsys.readouterr().err.startswith("guard ring: cannot read")


def test_truncated_file(tmp_path, capsys):
    cells, _ = CASES["closed"]
    path = build(cells, tmp_path / "closed.gds")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert guard_ring.main([str(path), "top"]) == 1
    assert capsys.readouterr().err.startswith("guard ring: cannot read")


def test_oasis_named_gds(tmp_path, capsys):
    path = build(CASES["closed"][0], tmp_path / "closed.gds", file_format="OASIS")
    assert guard_ring.main([str(path), "top"]) == 1
    output = capsys.readouterr()
    assert output.err == f"guard ring: cannot read {path}: not a GDSII file\n"
    assert output.out == ""


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert guard_ring.main([str(path), "top"]) == 1
    assert capsys.readouterr().err == f"guard ring: cannot read {path}: not a GDSII file\n"


def test_summary(tmp_path, capsys):
    path = build(CASES["closed"][0], tmp_path / "closed.gds")
    assert guard_ring.main([str(path), "top"]) == 0
    assert capsys.readouterr().out == "guard ring: closed around 4 gates, 46 of 46 contacts tied to VSS\n"


@pytest.mark.parametrize("argv", [[], ["closed.gds"], ["closed.gds", "top", "spare"]])
def test_usage(argv, capsys):
    assert guard_ring.main(argv) == 2
    assert capsys.readouterr().err.startswith("usage: python3 -m checks.guard_ring CELL.gds CELL_NAME")


def test_command_line(tmp_path):
    passing = build(CASES["closed"][0], tmp_path / "closed.gds")
    failing = build(CASES["gap"][0], tmp_path / "gap.gds")
    run = [sys.executable, "-m", "checks.guard_ring"]
    good = subprocess.run(run + [str(passing), "top"], cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run(run + [str(failing), "top"], cwd=ROOT, capture_output=True, text=True)
    renamed = subprocess.run(run + [str(passing), "dac10_unit_array"], cwd=ROOT, capture_output=True, text=True)
    usage = subprocess.run(run + [str(passing)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.count("\n") == 1
    assert bad.returncode == 1 and bad.stderr.startswith("guard ring open")
    assert renamed.returncode == 1 and renamed.stderr.startswith("guard ring: top cell is top, not dac10_unit_array")
    assert usage.returncode == 2 and usage.stdout == ""
