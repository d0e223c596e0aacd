"""dacsizer compare on sign-off reports written for the test: ratios at the bound, corners in both orders,
and reports that are missing or garbled."""

import json
import shutil

import pytest

from dacsizer import cli
from dacsizer.current_steering import compare
from conftest import CASES

PREDICTED = {"tt": (0.58, 0.31, 1.379), "ss_hot": (0.44, 0.24, 1.304), "ff_cold": (0.72, 0.39, 1.445)}
SETTLING = {"tt": 1.78, "ss_hot": 2.55, "ff_cold": 1.34}


def sizing():
    """The test sizing of dac10 with the predictions of each corner."""
    found = json.loads((CASES / "sizing_dac10.json").read_text())
    found["corners"] = {name: {"median_worst_inl_lsb": inl, "median_worst_dnl_lsb": dnl,
                               "half_width_sigma_ratio": ratio} for name, (inl, dnl, ratio) in PREDICTED.items()}
    found.update({"yield": {"samples": 40}, "error": {"inl_lsb": 1.0},
                  "settling": {"corners": {name: {"total_ns": value} for name, value in SETTLING.items()}}})
    return found


def values(worst, samples=40, netlist="schematic", late=None):
    """values.csv with every corner's samples lying below its worst, which the last sample takes. worst maps a
    corner to (INL, DNL) as ratios of the prediction, and late a corner to how far the prediction lies above
    the bench's settling, as a fraction of it."""
    lines = ["row,where,value,unit,netlist"]
    for row, column in (("inl", 0), ("dnl", 1)):
        for corner, ratios in worst.items():
            peak = PREDICTED[corner][column] * ratios[column]
            for sample in range(1, samples + 1):
                value = peak if sample == samples else peak * (0.5 + 0.01 * sample)
                lines.append(f"{row},{corner} sample {sample},{value:.6f},LSB,{netlist}")
    lines.append("full_scale,tt,2.02829,mA,schematic")
    for corner, predicted in SETTLING.items():
        lines.append(f"settling,{corner},{predicted / (1 + (late or {}).get(corner, 0)):.6f},ns,{netlist}")
    return "\n".join(lines) + "\n"


def report_folder(tmp_path, worst, report="compare_report.json", late=None):
    folder = tmp_path / "dac10"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / report, folder / "report.json")
    (folder / "spec" / "values.csv").write_text(values(worst, late=late))
    return folder / "report.json"


EVEN = {name: (1.0, 1.0) for name in PREDICTED}


def test_a_run_at_the_predictions_passes(tmp_path):
    found, failed = compare.run(report_folder(tmp_path, EVEN), sizing())
    assert not failed
    assert "| schematic | ff_cold | 0.720 | 0.720 | 1.000 | 0.390 | 0.390 | 1.000 | 0.692 | yes |" in found
    assert "| schematic | tt | 0.580 | 0.580 | 1.000 | 0.310 | 0.310 | 1.000 | 0.725 | no |" in found
    assert "| schematic | ss_hot | 2.550 | 2.550 | +0.0 % |" in found


@pytest.mark.parametrize("difference, fails", [(0.24, False), (0.26, True), (-0.24, False), (-0.26, True)])
def test_settling_just_inside_and_just_outside(tmp_path, difference, fails):
    found, failed = compare.run(report_folder(tmp_path, EVEN, late={"ss_hot": difference}), sizing())
    assert failed == fails
    assert ("fail: schematic ss_hot settling" in found) == fails
    assert f"| schematic | ss_hot | 2.550 | {2.55 / (1 + difference):.3f} | {100 * difference:+.1f} % |" in found


@pytest.mark.parametrize("late", [{"tt": 0.4, "ff_cold": 0.1}, {"tt": 0.1, "ff_cold": 0.4}])
def test_one_late_corner_fails_in_either_order(tmp_path, late):
    found, failed = compare.run(report_folder(tmp_path, EVEN, late=late), sizing())
    bad = next(name for name, difference in late.items() if difference > 0.25)
    assert failed
    assert [line for line in found.split("\n") if line.startswith("fail")] == [
        f"fail: schematic {bad} settling: the bench's {SETTLING[bad] / 1.4:.4g} ns against predicted "
        f"{SETTLING[bad]:.4g} ns, +40.0 %, past 25 %"]


def test_the_settling_difference_by_hand():
    # 2.55 ns predicted against 2.04 ns simulated is 2.55 / 2.04 - 1 = +25 % exactly, which still passes
    table, failures = compare.compare_settling(sizing(), {("schematic", "tt"): 1.78, ("schematic", "ss_hot"): 2.04,
                                                          ("schematic", "ff_cold"): 1.34})
    assert [row[4] for row in table if row[1] == "ss_hot"] == [pytest.approx(0.25)]
    assert not failures


@pytest.mark.parametrize("ratio, fails", [(1.49, False), (1.51, True), (0.67, False), (0.66, True)])
@pytest.mark.parametrize("column", [0, 1])
def test_ratios_just_inside_and_just_outside(tmp_path, ratio, fails, column):
    worst = {**EVEN, "ss_hot": (ratio, 1.0) if column == 0 else (1.0, ratio)}
    found, failed = compare.run(report_folder(tmp_path, worst), sizing())
    assert failed == fails
    assert ("fail: schematic ss_hot" in found) == fails


@pytest.mark.parametrize("worst", [{**EVEN, "tt": (1.6, 1.0), "ff_cold": (1.1, 1.0)},
                                   {**EVEN, "tt": (1.1, 1.0), "ff_cold": (1.6, 1.0)}])
def test_one_bad_corner_fails_in_either_order(tmp_path, worst):
    found, failed = compare.run(report_folder(tmp_path, worst), sizing())
    bad = next(name for name, ratios in worst.items() if ratios[0] > 1.5)
    assert failed
    assert [line for line in found.split("\n") if line.startswith("fail")] == [
        f"fail: schematic {bad} inl: Monte Carlo {PREDICTED[bad][0] * 1.6:.4g} LSB against predicted "
        f"{PREDICTED[bad][0]:.4g} LSB, a ratio of 1.600, outside 1/1.5 to 1.5"]


def test_the_catch_threshold_by_hand():
    # the fault scales INL by the half-width unit's sigma ratio, so a clean worst above 1 / 1.445 is caught
    table, _ = compare.compare(sizing(), {("schematic", "ff_cold"): {
        "inl": {sample: 0.70 for sample in range(1, 41)}, "dnl": {sample: 0.39 for sample in range(1, 41)}}},
        40, 1.0)
    (_, corner, _, clean, threshold), = [row for row in table if row[1] == "ff_cold"]
    assert threshold == pytest.approx(0.692, abs=0.001)
    assert clean > threshold


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.run(tmp_path / "report.json", sizing())


@pytest.mark.parametrize("case, reason", [
    ("compare_report_no_spec.json", "no spec section"),
    ("compare_report_garbled.json", "not JSON"),
    ("compare_report_no_dnl.json", "no dnl row"),
])
def test_a_report_without_its_spec_section_or_garbled_fails(tmp_path, case, reason):
    with pytest.raises(compare.CompareError, match=reason):
        compare.run(report_folder(tmp_path, EVEN, case), sizing())


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("inl,tt sample 7,", "inl,tt sample x,"), "not at a sample"),
    (lambda text: text.replace("inl,tt sample 7,0.3", "inl,tt sample 7,O.3"), "not a number"),
    (lambda text: text.replace("inl,tt sample 7,0.3", "inl,tt sample 7,-0.3"), "not a magnitude"),
    (lambda text: text.replace("inl,tt sample 7,", "inl,tt sample 8,"), "repeats"),
    (lambda text: text.replace("row,where", "line,where"), "not sign-off's values"),
    (lambda text: "row,where,value,unit,netlist\n", "no seeded samples"),
    (lambda text: text.replace("settling,tt,", "settling,tt,x"), "not a number"),
    (lambda text: text.replace("settling,tt,", "settling,tt,-"), "not a positive figure"),
    (lambda text: text + "settling,tt,1.7,ns,schematic\n", "repeats settling of tt"),
    (lambda text: "".join(line + "\n" for line in text.split("\n") if line and not line.startswith("settling")),
     "no settling figures"),
])
def test_garbled_values_fail(tmp_path, edit, reason):
    path = report_folder(tmp_path, EVEN)
    values_path = path.parent / "spec" / "values.csv"
    values_path.write_text(edit(values_path.read_text()))
    with pytest.raises(compare.CompareError, match=reason):
        compare.run(path, sizing())


def test_missing_values_fail(tmp_path):
    path = report_folder(tmp_path, EVEN)
    (path.parent / "spec" / "values.csv").unlink()
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.run(path, sizing())


def test_a_corner_short_of_samples_fails(tmp_path):
    path = report_folder(tmp_path, EVEN)
    values_path = path.parent / "spec" / "values.csv"
    values_path.write_text("".join(line + "\n" for line in values_path.read_text().split("\n")
                                   if line and not line.startswith("dnl,ff_cold sample 40,")))
    found, failed = compare.run(path, sizing())
    assert failed
    assert "fail: schematic ff_cold dnl: 39 samples numbered 1 to 39, expected 1 to 40" in found


def test_a_corner_with_no_samples_fails(tmp_path):
    path = report_folder(tmp_path, EVEN)
    values_path = path.parent / "spec" / "values.csv"
    values_path.write_text("".join(line + "\n" for line in values_path.read_text().split("\n")
                                   if line and ",ss_hot sample" not in line))
    found, failed = compare.run(path, sizing())
    assert failed and "fail: schematic ss_hot: no seeded samples" in found


@pytest.mark.parametrize("key, value", [("half_width_sigma_ratio", None), ("median_worst_inl_lsb", 0.0),
                                        ("median_worst_dnl_lsb", "0.3")])
def test_a_sizing_without_its_predictions_fails(tmp_path, key, value):
    broken = sizing()
    broken["corners"]["ss_hot"][key] = value
    with pytest.raises(compare.CompareError, match=f"corners.ss_hot.{key}"):
        compare.run(report_folder(tmp_path, EVEN), broken)


def test_a_corner_without_its_settling_fails(tmp_path):
    path = report_folder(tmp_path, EVEN)
    values_path = path.parent / "spec" / "values.csv"
    values_path.write_text("".join(line + "\n" for line in values_path.read_text().split("\n")
                                   if line and not line.startswith("settling,ff_cold")))
    found, failed = compare.run(path, sizing())
    assert failed and "fail: schematic ff_cold settling: no figure" in found


@pytest.mark.parametrize("value", [None, 0.0, "2.5", float("nan")])
def test_a_sizing_without_its_settling_prediction_fails(tmp_path, value):
    broken = sizing()
    broken["settling"]["corners"]["tt"]["total_ns"] = value
    with pytest.raises(compare.CompareError, match="settling.corners.tt.total_ns"):
        compare.run(report_folder(tmp_path, EVEN), broken)


def test_the_command_fails_in_one_line(tmp_path, capsys):
    path = report_folder(tmp_path, {**EVEN, "tt": (2.0, 1.0)})
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(sizing()))
    assert cli.main(["compare", str(path), str(sizing_path)]) == 1
    captured = capsys.readouterr()
    assert "fail: schematic tt inl" in captured.out
    assert captured.err.count("\n") == 1
