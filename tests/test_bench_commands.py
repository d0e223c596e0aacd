"""What every bench command of dac10 does when its run can't be made: it prints nothing on standard output
and exits non-zero with one line."""

import pytest

from blocks.dac10.benches import dynamic, sine, static
from conftest import CASES
from test_static_bench import BROKEN

BENCHES = [static, dynamic, sine]


@pytest.mark.parametrize("bench", BENCHES, ids=lambda bench: bench.__name__.split(".")[-1])
def test_failed_simulation_exits_non_zero(signoff, stand_in, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BROKEN))
    assert bench.main(["--sizing", str(stand_in[0])]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice failed" in captured.err


@pytest.mark.parametrize("bench", BENCHES, ids=lambda bench: bench.__name__.split(".")[-1])
@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_setting_exits_non_zero(signoff, stand_in, monkeypatch, capsys, name, bench):
    monkeypatch.delenv(name)
    assert bench.main(["--sizing", str(stand_in[0])]) == 1
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("bench", BENCHES, ids=lambda bench: bench.__name__.split(".")[-1])
@pytest.mark.parametrize("value", ["3,3", "-1", "33"])
def test_garbled_supply_exits_non_zero(signoff, stand_in, monkeypatch, capsys, value, bench):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    assert bench.main(["--sizing", str(stand_in[0])]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("bench", BENCHES, ids=lambda bench: bench.__name__.split(".")[-1])
def test_missing_sizing_exits_non_zero(signoff, capsys, bench):
    assert bench.main(["--sizing", str(CASES / "sizing_absent.json")]) == 1
    assert "no such file" in capsys.readouterr().err
