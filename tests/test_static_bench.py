"""The static bench of dac10 on its 4-bit stand-in, in ngspice on the kit's models."""

import json
import math

import pytest

from blocks.dac10.benches import static
from dacsizer import spice
from dacsizer.current_steering import sizing_json, transfer
from conftest import CASES, ROOT

STAND_IN = CASES / "static_dac4.spice"
SIZING = CASES / "sizing_static_dac4.json"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    corner = json.loads((ROOT / "process" / "sky130_g5v0d10v5.json").read_text())["corners"]["tt"]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(spice.header(corner, seed=1))
    return path


@pytest.fixture
def signoff(monkeypatch, tmp_path, header):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAND_IN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().split("\n"))}


def test_ports_on_continuation_lines_pass():
    static.check_ports(CASES / "static_ports_continued.spice", "dac4", 4)


@pytest.mark.parametrize("netlist, cell, bits, reason", [
    ("static_ports_swapped.spice", "dac4", 4, "expected D3 D2 D1 D0 CLK IREF OUTP OUTN"),
    ("static_dac4.spice", "dac4", 5, "expected D4 D3"),
    ("static_dac4.spice", "dac10", 10, "no subcircuit dac10"),
])
def test_other_ports_fail(netlist, cell, bits, reason):
    with pytest.raises(static.BenchError, match=reason):
        static.check_ports(CASES / netlist, cell, bits)


def test_codes_a_rounding_step_below_an_integer_decode_right(tmp_path):
    codes = [0, 14.9999999999, 3 - 1e-12, 8 - 1e-9, 1]
    deck = "\n".join(["* decoder of the static bench", ".param vdd=3.3", *static.stimulus(4, codes),
                      *(f"r{bit} d{bit} 0 1k" for bit in range(4)), ".dc vindex 0 4 1", ".control", "run",
                      "set wr_singlescale", "wrdata bits.txt v(d0) v(d1) v(d2) v(d3)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "decoder")
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "bits.txt").read_text().split("\n") if line]
    decoded = [sum(round(level / 3.3) << bit for bit, level in enumerate(row[1:])) for row in rows]
    assert decoded == [0, 15, 3, 8, 1]


def test_klu_only_when_asked():
    assert ".options klu" in static.deck("h.spice", "n.spice", "dac4", 4, [0, 1, 2, 4, 8, 15], klu=True)
    assert "klu" not in static.deck("h.spice", "n.spice", "dac4", 4, [0, 1, 2, 4, 8, 15], klu=False)


def test_superposition_matches_every_code_on_the_stand_in(signoff, header):
    sizing = sizing_json.read(SIZING)
    _, sweep, seconds, peak = static.simulate(header, STAND_IN, signoff / "superposed", sizing)
    superposed, by_segments, full_scale = static.figures(sizing, sweep)
    _, sweep, _, _ = static.simulate(header, STAND_IN, signoff / "direct", sizing, direct=True)
    every, by_codes, full_scale_direct = static.figures(sizing, sweep, direct=True)
    difference, _ = transfer.largest_difference(superposed, every, by_codes.lsb)
    assert difference < 0.01
    assert by_segments.inl == pytest.approx(by_codes.inl, abs=0.005)
    assert by_segments.dnl == pytest.approx(by_codes.dnl, abs=0.005)

    # 15 units of 2 uA from a 20 uA reference of 10 units
    assert full_scale == pytest.approx(0.030, rel=0.05)
    assert full_scale == pytest.approx(full_scale_direct, rel=1e-6)
    assert seconds > 0 and peak > 0


def test_bench_prints_the_three_figures(signoff, capsys):
    assert static.main(["--sizing", str(SIZING)]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"inl_lsb", "dnl_lsb", "ifs_ma"}
    assert all(math.isfinite(value) and value >= 0 for value in figures.values())


def test_failed_simulation_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "static_dac4_broken.spice"))
    assert static.main(["--sizing", str(SIZING)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice failed" in captured.err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_setting_exits_non_zero(signoff, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert static.main(["--sizing", str(SIZING)]) == 1
    assert name in capsys.readouterr().err


def test_missing_sizing_exits_non_zero(signoff, capsys):
    assert static.main(["--sizing", str(CASES / "sizing_absent.json")]) == 1
    assert "no such file" in capsys.readouterr().err
