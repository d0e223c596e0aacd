import json

import pytest

from budget import run_rates as rates, sizing_rates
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


@pytest.mark.parametrize("case, splits, finished", [("spec_all_binary_6bit.toml", 7, "sized"),
                                                    ("spec_12bit.toml", 0, "refused")])
def test_sizing_rates_count_the_splits_that_size(case, splits, finished):
    block, seconds, sized, finishing, outcome = sizing_rates.measure(CASES / case)
    assert (sized, outcome) == (splits, finished)
    assert seconds > 0 and finishing > 0
