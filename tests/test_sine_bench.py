"""The sine bench of dac10: the losses of its steps on waveforms built by hand, and the whole bench on the
4-bit stand-in in ngspice."""

import json
import math

import pytest

from blocks.dac10.benches import common, sine
from conftest import corner_header
from test_static_bench import printed

NS = 1e-9
VDD = 3.3


def steps_waveform(unary_bits, binary_bits, delays, step=0.01 * NS, kick=2e-3):
    """A waveform of the bench's steps: each code reached as an ideal step after its class's delay for that
    direction, and the same clock kick after every edge, which the quiet period must take away."""
    period = common.period_ns() * NS
    schedule = sine.schedule(unary_bits, binary_bits)
    latched = [schedule[0], *schedule]
    classes = [name for name, _ in sine.steps(unary_bits, binary_bits)]
    stop = len(latched) * period + period / 4
    table = {"time": [], "vout": [], "clock": []}
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        update = min(int(time // period), len(latched) - 1)
        since = time - update * period
        value = latched[update] * 1e-3
        if update >= 2:
            name, direction = classes[(update - 2) // 2], ("on", "off")[update % 2]
            if since < delays[(name, direction)]:
                value = latched[update - 1] * 1e-3
        if update and since < 0.5 * NS:
            value += kick * math.sin(math.pi * since / (0.5 * NS))
        table["time"].append(time)
        table["vout"].append(value)
        table["clock"].append(VDD if time % period < period / 2 else 0.0)
    return table


def test_the_schedule_steps_each_class_from_mid_scale():
    assert sine.steps(2, 2) == [("unary", 12), ("B0", 9), ("B1", 10)]
    assert sine.schedule(2, 2) == [8, 12, 8, 9, 8, 10, 8]
    assert sine.schedule(0, 3) == [4, 5, 4, 6, 4, 8, 4]
    assert len(sine.schedule(5, 5)) == 13


def test_losses_of_delayed_steps_by_hand():
    delays = {("unary", "on"): 1.0 * NS, ("unary", "off"): 2.0 * NS, ("B0", "on"): 3.0 * NS,
              ("B0", "off"): 0.5 * NS, ("B1", "on"): 4.0 * NS, ("B1", "off"): 1.5 * NS}
    found = sine.losses(steps_waveform(2, 2, delays), 2, 2, VDD)
    period = common.period_ns() * NS
    assert found == pytest.approx({key: delay / period for key, delay in delays.items()}, abs=2e-4)


def test_a_step_that_does_not_raise_the_output_fails():
    delays = {(name, direction): 1.0 * NS for name in ("unary", "B0", "B1") for direction in ("on", "off")}
    table = steps_waveform(2, 2, delays)
    table["vout"] = [-value for value in table["vout"]]
    with pytest.raises(sine.BenchError, match="does not raise"):
        sine.losses(table, 2, 2, VDD)


def test_a_waveform_with_an_edge_missing_fails():
    delays = {(name, direction): 1.0 * NS for name in ("unary", "B0", "B1") for direction in ("on", "off")}
    table = steps_waveform(2, 2, delays)
    cut = next(index for index, time in enumerate(table["time"]) if time > 135 * NS)
    with pytest.raises(sine.BenchError, match="expected 8"):
        sine.losses({name: values[:cut] for name, values in table.items()}, 2, 2, VDD)


# the whole bench on the stand-in

def test_bench_prints_the_range(signoff, stand_in, capsys):
    assert sine.main(["--sizing", str(stand_in[0])]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"sfdr_dbc"}

    # a 4-bit record is limited by its own quantisation, about 6 dB a bit and a little more
    assert 25 < figures["sfdr_dbc"] < 45


def test_the_stand_in_steps_lose_a_small_share_of_a_period(signoff, stand_in):
    sizing = json.loads(stand_in[0].read_text())
    header, vdd = corner_header(signoff, "tt")
    found = sine.simulate(header, stand_in[1], signoff / "run", sizing, vdd)
    assert all(0 < loss < 0.3 for loss in found["losses"].values())
    assert len(found["record"]) == sine.SAMPLES
