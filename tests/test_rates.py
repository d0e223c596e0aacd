import json
import sys

import pytest

from budget import run_rates as rates, sizing_rates
from dacsizer import spice
from conftest import CASES


def test_rusage_gives_load_and_point_time():
    loading, point = rates.parse_rusage((CASES / "rusage_good.txt").read_text(), 20)
    assert loading == pytest.approx(0.288521)
    assert point == pytest.approx(0.024 / 20)


@pytest.mark.parametrize("case", ["rusage_cut_short.txt", "rusage_garbled.txt"])
def test_incomplete_or_garbled_rusage_fails(case):
    with pytest.raises(rates.RateError, match="rusage report"):
        rates.parse_rusage((CASES / case).read_text(), 20)


def test_check_times_from_a_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"seconds": 5.2}, "lvs": {"seconds": 1.0}}}))
    assert rates.check_times(report) == {"drc": 5.2, "lvs": 1.0}


@pytest.mark.parametrize("text", [None, "{not json", '{"verdict": "OPEN"}', '{"checks": {"drc": {}}}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(rates.RateError):
        rates.check_times(report)


# The 6-bit spec's units below 5 binary bits are so small that its reference misses its mismatch share
@pytest.mark.parametrize("case, splits, finished", [("spec_all_binary_6bit.toml", 2, "sized"),
                                                    ("spec_12bit.toml", 0, "refused")])
def test_sizing_rates_count_the_splits_that_size(case, splits, finished):
    block, seconds, sized, finishing, outcome, counts = sizing_rates.measure(CASES / case)
    assert (sized, outcome) == (splits, finished)
    assert seconds > 0 and finishing > 0
    assert counts["solves"] > 0 and counts["crossings"] > 0


def test_measure_gives_wall_time_and_peak_memory_of_a_child(tmp_path):
    parent = b"x" * 500_000_000
    code, output, seconds, peak = spice.measure([sys.executable, CASES / "rates_child.py"], tmp_path)
    assert (code, output.strip()) == (0, "200000000")
    assert 0.3 <= seconds < 3
    assert 200e6 <= peak < 400e6 < len(parent)


def test_command_that_cannot_start_gives_its_exit_code(tmp_path):
    assert spice.measure(["no-such-command"], tmp_path)[0] == 127


def test_measured_ngspice_run_of_one_resistor(tmp_path):
    output, seconds, peak = spice.run_measured((CASES / "rates_resistor.sp").read_text(), tmp_path, "resistor")
    assert spice.values(output, "i(v1)") == [pytest.approx(-1e-3)]
    assert 0 < seconds < 10
    assert 1e6 < peak < 1e9


def test_deck_that_ngspice_fails_on_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        rates.measure("broken", (CASES / "rates_broken.sp").read_text(), tmp_path)


def test_run_without_rusage_gives_no_figure(tmp_path):
    with pytest.raises(rates.RateError, match="rusage report"):
        rates.measure("resistor", (CASES / "rates_resistor.sp").read_text(), tmp_path)


def test_whole_array_is_every_unit_and_a_ring_of_dummies():
    sizing = json.loads((CASES / "sizing_dac10.json").read_text())
    active, dummies = rates.whole_array(sizing)
    assert (active, dummies) == (1023, 34 * 34 - 1023)
    lines = rates.units(sizing["unit"], active, dummies)
    assert len(lines) == 34 * 34 and len(set(line.split()[0] for line in lines)) == len(lines)
    assert not any(" m=" in line or "mult=" in line for line in lines)


def test_extracted_array_counts_its_devices():
    _, devices = rates.extracted(CASES / "extracted_array_good.spice")
    assert devices == 16
