"""The static bench of dac10 on a 4-bit stand-in that our own netlist writer draws, in ngspice on the kit's
models."""

import json
import math

import pytest

from blocks.dac10.benches import static
from dacsizer import spice
from dacsizer.current_steering import sizing_json, transfer
from conftest import CASES, ROOT, four_bits

BROKEN = CASES / "static_dac4_broken.spice"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    corner = json.loads((ROOT / "process" / "sky130_g5v0d10v5.json").read_text())["corners"]["tt"]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(spice.header(corner, seed=1))
    return path


@pytest.fixture
def signoff(monkeypatch, tmp_path, header, stand_in):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(stand_in[1]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().split("\n"))}


def test_ports_on_continuation_lines_pass():
    static.check_ports(CASES / "static_ports_continued.spice", "dac4", 4)


@pytest.mark.parametrize("netlist, cell, bits, reason", [
    ("static_ports_swapped.spice", "dac4", 4, "expected D3 D2 D1 D0 CLK IREF OUTP OUTN"),
    ("static_ports_continued.spice", "dac4", 5, "expected D4 D3"),
    ("static_ports_continued.spice", "dac10", 10, "no subcircuit dac10"),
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


def test_two_points_match_every_code_on_the_stand_in(signoff, header, stand_in):
    sizing_path, stand_in_netlist = stand_in
    sizing = sizing_json.read(sizing_path)
    by_points, found, full_scale, seconds, peak = static.simulate_currents(header, stand_in_netlist,
                                                                            signoff / "points", sizing, 3.3)
    _, sweep, _, _ = static.simulate(header, stand_in_netlist, signoff / "swept", sizing)
    superposed, by_steps, full_scale_swept = static.figures(sizing, sweep)
    _, sweep, _, _ = static.simulate(header, stand_in_netlist, signoff / "direct", sizing, direct=True)
    every, by_codes, full_scale_direct = static.figures(sizing, sweep, direct=True)

    # the two points give currents, the sweeps voltages across the loads, so they agree once each is in LSB
    # from its first code
    def in_lsb(whole, lsb):
        return [(value - whole[0]) / lsb for value in whole]

    assert transfer.largest_difference(in_lsb(by_points, found.lsb), in_lsb(every, by_codes.lsb), 1.0)[0] < 0.01
    assert transfer.largest_difference(superposed, every, by_codes.lsb)[0] < 0.01
    for figures in (found, by_steps):
        assert figures.inl == pytest.approx(by_codes.inl, abs=0.005)
        assert figures.dnl == pytest.approx(by_codes.dnl, abs=0.005)

    # 15 units of a 2 uA unit, from 20 uA into a reference of 10 units
    assert full_scale == pytest.approx(0.030, rel=0.05)
    assert full_scale == pytest.approx(full_scale_direct, rel=1e-6)
    assert full_scale == pytest.approx(full_scale_swept, rel=1e-6)
    assert seconds > 0 and peak > 0


@pytest.mark.parametrize("method", ["currents", "sweep"])
def test_bench_prints_the_three_figures(signoff, stand_in, capsys, method):
    assert static.main(["--sizing", str(stand_in[0]), "--method", method]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"inl_lsb", "dnl_lsb", "ifs_ma"}
    assert all(math.isfinite(value) and value >= 0 for value in figures.values())

    # the table that the datasheet plots holds the printed worst figures
    lines = (signoff / static.PROFILE).read_text().splitlines()
    assert lines[0] == "code,inl_lsb,dnl_lsb" and len(lines) == 17 and lines[1] == "0,0,"
    inl = [abs(float(line.split(",")[1])) for line in lines[1:]]
    dnl = [abs(float(line.split(",")[2])) for line in lines[2:]]
    assert max(inl) == pytest.approx(figures["inl_lsb"], rel=1e-5)
    assert max(dnl) == pytest.approx(figures["dnl_lsb"], rel=1e-5)


# printed currents

def test_currents_by_hand():
    sizing = four_bits()
    names = [static.probe(sizing, segment, side) for side in ("p", "n")
             for segment in transfer.segment_order(2, 2)]
    values = [8.1e-6, 7.9e-6, 8.0e-6, 2.0e-6, 1.1e-6, 8.0e-6, 8.0e-6, 8.0e-6, 2.1e-6, 1.0e-6]
    output = "\n".join(f"{name} = {value}" for name, value in zip(names, values)) + "\ni(vload) = -3.0e-05\n"
    on, off, full_scale = static.currents(sizing, output)
    assert on == pytest.approx(values[:5]) and off == pytest.approx(values[5:])
    assert full_scale == pytest.approx(0.030)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("= 7.9e-06", "= 7.9e-06\n@m.xdut.xstack_u1.xmp.msky130_fd_pr__nfet_g5v0d10v5[id] = 1"),
     "2 times"),
    (lambda text: text.replace("i(vload) = -3.0e-05\n", ""), "i\\(vload\\) 0 times"),
    (lambda text: text.replace("= 7.9e-06", "= 7,9e-06"), "not a number"),
    (lambda text: text.replace("= 7.9e-06", "= nan"), "not finite"),
    (lambda text: "", "0 times"),
])
def test_missing_or_garbled_currents_fail(edit, reason):
    sizing = four_bits()
    names = [static.probe(sizing, segment, side) for side in ("p", "n")
             for segment in transfer.segment_order(2, 2)]
    values = ["8.1e-06", "7.9e-06", "8e-06", "2e-06", "1.1e-06", "8e-06", "8e-06", "8e-06", "2.1e-06", "1e-06"]
    output = "\n".join(f"{name} = {value}" for name, value in zip(names, values)) + "\ni(vload) = -3.0e-05\n"
    with pytest.raises(transfer.TransferError, match=reason):
        on, off, _ = static.currents(sizing, edit(output))
        transfer.from_segments(on, off, 2, 2)


def two_points(sizing, full_scale):
    """ngspice's printout of the two points on the 4-bit stand-in, with i(vload) as given."""
    names = [static.probe(sizing, segment, side) for side in ("p", "n")
             for segment in transfer.segment_order(2, 2)]
    values = ["8.1e-06", "7.9e-06", "8e-06", "2e-06", "1.1e-06", "8e-06", "8e-06", "8e-06", "2.1e-06", "1e-06"]
    return "\n".join(f"{name} = {value}" for name, value in zip(names, values)) + f"\ni(vload) = {full_scale}\n"


@pytest.mark.parametrize("full_scale, shown", [("nan", "nan"), ("-nan", "nan"), ("-inf", "inf"), ("inf", "-inf")])
def test_a_full_scale_current_that_is_not_finite_fails(full_scale, shown):
    with pytest.raises(transfer.TransferError, match=f"the full-scale current is {shown} mA, not a finite number"):
        static.currents(four_bits(), two_points(four_bits(), full_scale))


def test_a_full_scale_current_past_the_largest_float_fails():
    with pytest.raises(transfer.TransferError, match="the full-scale current is inf mA"):
        static.currents(four_bits(), two_points(four_bits(), "-1e306"))


@pytest.mark.parametrize("current", [math.nan, math.inf])
def test_a_swept_full_scale_current_that_is_not_finite_fails(current):
    sweep = {"vout": [0.0, 1.0, 2.0, 4.0, 8.0, 12.0, 15.0], "iload": [3e-5] * 6 + [current]}
    with pytest.raises(transfer.TransferError, match="the full-scale current is .* mA, not a finite number"):
        static.figures(four_bits(), sweep)


@pytest.mark.parametrize("full_scale, shown", [("nan", "nan"), ("-inf", "inf")])
def test_bench_fails_in_one_line_and_prints_no_figure_on_a_full_scale_current_that_is_not_finite(
        full_scale, shown, monkeypatch, tmp_path, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(four_bits()))
    output = two_points(four_bits(), full_scale)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "static_ports_continued.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(spice, "run_measured", lambda deck, folder, name: (output, 0.1, 1e8))
    assert static.main(["--sizing", str(sizing)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip().splitlines() == [f"static: the full-scale current is {shown} mA, not a finite number"]
