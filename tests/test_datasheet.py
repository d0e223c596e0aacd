import json
import shutil

import pytest

from blocks.dac10 import datasheet
from conftest import CASES, ROOT

CORNERS = ("tt", "ss_hot", "ff_cold")
# (INL, DNL) of samples 1 to 3 at each corner; the worst INL is ff_cold's third, the worst DNL ss_hot's second
SAMPLES = {
    "tt": [(0.30, 0.20), (0.41, 0.25), (0.35, 0.10)],
    "ss_hot": [(0.25, 0.30), (0.38, 0.4876), (0.20, 0.31)],
    "ff_cold": [(0.50, 0.22), (0.44, 0.35), (0.6469, 0.41)],
}
CORNER_ROWS = {
    "full_scale": {"tt": 2.0086, "ss_hot": 1.9886, "ff_cold": 2.0145},
    "settling": {"tt": 1.398, "ss_hot": 2.076, "ff_cold": 1.0337},
    "supply_current": {"tt": 0.2847, "ss_hot": 0.2697, "ff_cold": 0.3026},
}


def values_text():
    lines = ["row,where,value,unit,netlist"]
    for column, row in enumerate(("inl", "dnl")):
        for corner, samples in SAMPLES.items():
            for sample, figures in enumerate(samples, 1):
                lines.append(f"{row},{corner} sample {sample},{figures[column]},LSB,schematic")
    for row, corners in CORNER_ROWS.items():
        lines += [f"{row},{corner},{value},x,schematic" for corner, value in corners.items()]
    lines.append("sfdr,tt,73.91,dBc,schematic")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path):
    folder = tmp_path / "dac10"
    (folder / "spec" / "sine" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    shutil.copy(CASES / "datasheet_table.md", folder / "spec" / "table.md")
    (folder / "spec" / "values.csv").write_text(values_text())
    for corner in CORNERS:
        for sample in (1, 2, 3):
            static = folder / "spec" / "static" / f"{corner}_sample_{sample}"
            static.mkdir(parents=True)
            rows = ["code,inl_lsb,dnl_lsb", "0,0,"] + [f"{code},{0.1 * code % 0.3},{0.05 * sample}"
                                                      for code in range(1, 8)]
            (static / "linearity.csv").write_text("\n".join(rows) + "\n")
    spectrum = ["bin,frequency_mhz,dbc"] + [f"{index},{index / 10},{0 if index == 19 else -80}"
                                            for index in range(1, 251)]
    (folder / "spec" / "sine" / "tt" / "spectrum.csv").write_text("\n".join(spectrum) + "\n")
    return folder


def write(tmp_path, folder=None):
    return datasheet.write(folder or run_folder(tmp_path), tmp_path / "doc", "in the test",
                           limits=ROOT / "signoff" / "dac10.limits.toml", design=ROOT / "doc" / "design.rst",
                           pending=ROOT / "signoff" / "pending")


def test_a_run_gives_every_row_with_its_worst_corner_and_margin(tmp_path):
    text = write(tmp_path).read_text()
    assert "| inl | at most 1 LSB | 0.6469 LSB | ff_cold, sample 3 | 0.3531 LSB | met on the schematic; pending:" in text
    assert "| dnl | at most 0.5 LSB | 0.4876 LSB | ss_hot, sample 2 | 0.0124 LSB |" in text
    assert "| full_scale | 1.8 to 2.2 mA | 2.0145 mA | ff_cold | 0.1855 mA |" in text
    assert "| core_area | at most 200000 um2 |  |  |  | not measured; pending: the top cell" in text
    assert "| sfdr | at least 60 dBc | 73.91 dBc | tt | 13.91 dBc | met on the schematic (stretch); pending:" in text
    assert "| CLK | input | 50 MHz update clock |" in text
    assert "from sign-off's figures in the test, whose verdict was SIGNOFF OPEN" in text
    for name in ("linearity.png", "spectrum.png"):
        assert (tmp_path / "doc" / "dac10_datasheet" / name).read_bytes().startswith(b"\x89PNG")


def test_worst_takes_the_least_margin_in_either_order():
    above, below = ("tt", None, 0.9), ("ss_hot", None, 0.4)
    assert datasheet.worst([above, below], None, 1.0) == above
    assert datasheet.worst([below, above], None, 1.0) == above
    assert datasheet.worst([above, below], 0.0, None) == below
    assert datasheet.worst([below, above], 0.0, None) == below
    high, low = ("tt", None, 2.15), ("ff_cold", None, 1.9)
    assert datasheet.worst([high, low], 1.8, 2.2) == high
    assert datasheet.worst([low, high], 1.8, 2.2) == high


def test_a_figure_just_past_its_limit_has_a_negative_margin():
    assert datasheet.margin(1.0001, None, 1.0) < 0 < datasheet.margin(0.9999, None, 1.0)
    assert datasheet.margin(59.99, 60.0, None) < 0 < datasheet.margin(60.01, 60.0, None)
    assert datasheet.margin(2.2001, 1.8, 2.2) < 0 and datasheet.margin(1.7999, 1.8, 2.2) < 0


def test_the_plotted_sample_is_the_largest_of_its_corner_in_either_order():
    figures = [("tt", 1, 0.30), ("tt", 2, 0.41), ("ff_cold", 1, 0.50), ("ff_cold", 2, 0.44)]
    assert datasheet.worst_samples({"inl": figures}, "inl") == {"tt": 2, "ff_cold": 1}
    assert datasheet.worst_samples({"inl": figures[::-1]}, "inl") == {"tt": 2, "ff_cold": 1}


def garble_report(folder):
    (folder / "report.json").write_text('{"verdict": "OPEN", "checks": {"spec": ')


def drop_inl_from_report(folder):
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "inl"]
    del report["figures"]["spec.inl.schematic"]
    (folder / "report.json").write_text(json.dumps(report))


def drop_row_from_values(folder):
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("dnl,")))


def drop_corner_from_values(folder):
    path = folder / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("settling,tt")))


def drop_line_from_table(folder):
    path = folder / "spec" / "table.md"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "full-scale" not in line))


def disagree_with_report(folder):
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.inl.schematic"] = 0.7
    (folder / "report.json").write_text(json.dumps(report))


def garble_values(folder):
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("inl,tt sample 1,0.3,", "inl,tt sample 1,x0.3,"))


def drop_linearity(folder):
    (folder / "spec" / "static" / "ff_cold_sample_3" / "linearity.csv").unlink()


def drop_spectrum(folder):
    (folder / "spec" / "sine" / "tt" / "spectrum.csv").unlink()


REFUSED = [
    (garble_report, "not JSON"),
    (drop_inl_from_report, "the spec section has no inl row"),
    (drop_row_from_values, "no dnl figures, where report.json gives 0.4876"),
    (drop_corner_from_values, "the settling row has no figure at tt"),
    (drop_line_from_table, "table.md: no line for the full_scale row"),
    (disagree_with_report, "the worst inl figure, 0.6469, is not report.json's 0.7"),
    (garble_values, "line 2 holds 'x0.3', which is not a number"),
    (drop_linearity, "ff_cold_sample_3/linearity.csv: no such file"),
    (drop_spectrum, "tt/spectrum.csv: no such file"),
]


@pytest.mark.parametrize("edit, message", REFUSED, ids=[edit.__name__ for edit, _ in REFUSED])
def test_a_missing_or_garbled_input_is_refused_in_one_line(tmp_path, edit, message, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    edit(folder)
    monkeypatch.chdir(ROOT)
    assert datasheet.main([str(tmp_path / "doc"), "--signoff", str(folder), "--run", "in the test"]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not (tmp_path / "doc").exists()
