"""The dynamic bench of dac10: its figures on bench waveforms built by hand, and the whole bench on the 4-bit
stand-in in ngspice."""

import json
import math

import pytest

from blocks.dac10.benches import common, dynamic
from dacsizer.process import Process
from conftest import ROOT, corner_header
from test_static_bench import printed

NS = 1e-9
VDD = 3.3
LSB_V = 195.5e-6


def bench_waveform(bits, tau, delay=1.0 * NS, supply_ma=1.0, step=0.02 * NS, high=None):
    """A waveform of the bench's schedule: each code latched at its edge and reached exponentially after a
    delay, a supply current of full scale plus supply_ma, and CLK rising at every whole period."""
    period = common.period_ns() * NS
    latched = [0, *dynamic.codes(bits)]
    stop = len(latched) * period + period / 4
    full_scale = 2e-3

    def level(code):
        return high if high is not None and code == (1 << bits) - 1 else code * LSB_V

    table = {"time": [], "vout": [], "isupply": [], "iload": [], "clock": []}
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        update = min(int(time // period), len(latched) - 1)
        before, after = level(latched[max(update - 1, 0)]), level(latched[update])
        since = time - update * period - delay
        table["time"].append(time)
        table["vout"].append(before if since <= 0 else after + (before - after) * math.exp(-since / tau))
        table["iload"].append(full_scale)
        table["isupply"].append(full_scale + supply_ma * 1e-3)
        table["clock"].append(VDD if time % period < period / 2 else 0.0)
    return table


def test_settling_and_supply_by_hand():
    tau = 2.0 * NS
    found = dynamic.figures(bench_waveform(10, tau), 10, VDD)

    # a full-scale step of 2046 half LSBs settles after the delay and tau ln 2046
    expected = (1.0 * NS + tau * math.log(2046)) / NS
    assert found["settle_up_ns"] == pytest.approx(expected, abs=0.03)
    assert found["settle_down_ns"] == pytest.approx(expected, abs=0.03)
    assert found["band_uv"] == pytest.approx(LSB_V / 2 * 1e6, rel=1e-3)
    assert found["idd_over_fs_ma"] == pytest.approx(1.0, rel=1e-9)
    assert found["full_scale_ma"] == pytest.approx(2.0)


def test_an_output_rc_three_times_too_slow_reports_above_the_limit():
    tau = 17.5 * NS / math.log(2046)
    assert dynamic.figures(bench_waveform(10, tau), 10, VDD)["settle_up_ns"] < 20
    slow = dynamic.figures(bench_waveform(10, 3 * tau), 10, VDD)
    assert slow["settle_up_ns"] > 20 and slow["settle_down_ns"] > 20


@pytest.mark.parametrize("settles_ns, passes", [(19.4, True), (19.6, False)])
def test_settling_just_inside_and_just_past_the_window(settles_ns, passes):
    tau = (settles_ns - 1.0) * NS / math.log(2046)
    found = dynamic.figures(bench_waveform(10, tau), 10, VDD)
    assert (max(found["settle_up_ns"], found["settle_down_ns"]) <= 20) == passes


def test_the_band_follows_the_held_levels():
    found = dynamic.figures(bench_waveform(10, 1 * NS, high=1023 * LSB_V * 0.82), 10, VDD)
    assert found["band_uv"] == pytest.approx(LSB_V * 0.82 / 2 * 1e6, rel=1e-3)


def test_a_waveform_with_an_edge_missing_fails():
    table = bench_waveform(10, 1 * NS)
    cut = next(index for index, time in enumerate(table["time"]) if time > 335 * NS)
    table = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(dynamic.BenchError, match="16 rising clock edges, expected 17"):
        dynamic.figures(table, 10, VDD)


def test_an_output_that_falls_with_the_code_fails():
    with pytest.raises(dynamic.BenchError, match="not above"):
        dynamic.figures(bench_waveform(10, 1 * NS, high=-0.1), 10, VDD)


def test_the_schedule_holds_each_full_scale_code_three_cycles():
    schedule = dynamic.codes(10)
    assert len(schedule) <= 16
    assert schedule[:6] == [1023] * 3 + [0] * 3
    assert schedule == dynamic.codes(10)


def test_data_change_in_the_low_phase():
    lines = common.clock_and_data(2, 0, [3, 1])
    assert lines[1] == "vclk clk 0 pulse({vdd} 0 9.9500n 0.1000n 0.1000n 9.9000n 20.0000n)"
    assert lines[2] == "vd0 d0 0 pwl(0 0 14.9500n 0 15.0500n {vdd})"
    assert lines[3] == "vd1 d1 0 pwl(0 0 14.9500n 0 15.0500n {vdd} 34.9500n {vdd} 35.0500n 0)"


# the whole bench on the stand-in

def test_bench_prints_the_two_figures(signoff, stand_in, capsys):
    assert dynamic.main(["--sizing", str(stand_in[0])]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"settle_ns", "idd_over_fs_ma"}
    assert 0 < figures["settle_ns"] < 19.5
    assert figures["idd_over_fs_ma"] > 0


def test_the_band_at_ff_cold_is_taken_from_its_own_levels(tmp_path, stand_in):
    sizing = json.loads(stand_in[0].read_text())
    resistor = Process.load(ROOT / "process" / "sky130_g5v0d10v5.json").load_resistor
    found = {}
    for name in ("tt", "ff_cold"):
        header, vdd = corner_header(tmp_path, name)
        found[name], _, _ = dynamic.simulate(header, stand_in[1], tmp_path / name, sizing, vdd,
                                             dict(method="gear", reltol=1e-6, trtol=7, step_ps=100, klu=True))

    # The differential output swings 2 R I_FS, so half an LSB is R I_FS / (2^bits - 1), and both the loads and
    # the full scale move with the corner
    for name, figures in found.items():
        ohm = resistor.resistance(name, sizing["load"]["w_um"], sizing["load"]["l_um"])
        assert figures["band_uv"] == pytest.approx(ohm * figures["full_scale_ma"] * 1e-3 / 15 * 1e6, rel=0.02)
    assert found["ff_cold"]["band_uv"] < 0.9 * found["tt"]["band_uv"]
