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
    """A waveform of the bench's steps: each code reached as an ideal step after a delay that its class,
    direction and base code set, and the same clock kick after every edge, which the quiet periods must take
    away. delays maps (class, direction, base) to the delay."""
    period = common.period_ns() * NS
    schedule = sine.schedule(unary_bits, binary_bits)
    latched = [schedule[0], *schedule]

    # the class, direction and base of each step, None for the other updates
    kinds, base = [None], None
    for code, role in sine.plan(unary_bits, binary_bits):
        base = code if role == "quiet" else base
        kinds.append((*role, base) if isinstance(role, tuple) else None)

    stop = len(latched) * period + period / 4
    table = {"time": [], "vout": [], "clock": []}
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        update = min(int(time // period), len(latched) - 1)
        since = time - update * period
        value = latched[update] * 1e-3
        if kinds[update] is not None and since < delays[kinds[update]]:
            value = latched[update - 1] * 1e-3
        if update and since < 0.5 * NS:
            value += kick * math.sin(math.pi * since / (0.5 * NS))
        table["time"].append(time)
        table["vout"].append(value)
        table["clock"].append(VDD if time % period < period / 2 else 0.0)
    return table


def every_delay(delay):
    return {(name, direction, base): delay for name in ("unary", "B0", "B1") for direction in ("on", "off")
            for base in (4, 8)}


def test_the_schedule_steps_each_class_a_quarter_and_three_quarters_up():
    assert sine.bases(5, 5) == [256, 768]
    assert sine.steps(5, 5, 768) == [("unary", 800), ("B0", 769), ("B1", 770), ("B2", 772), ("B3", 776),
                                     ("B4", 784)]
    assert len(sine.schedule(5, 5)) == 27
    assert sine.schedule(2, 2) == [4, 8, 4, 5, 4, 6, 4, 8, 8, 12, 8, 9, 8, 10, 8]
    assert [role for _, role in sine.plan(2, 2)][6:9] == [("B1", "off"), "move", "quiet"]


@pytest.mark.parametrize("unary_bits, binary_bits, schedule", [
    (1, 3, [0, 8, 0, 1, 0, 2, 0, 4, 0]),
    (0, 3, [0, 1, 0, 2, 0, 4, 0]),
    (4, 0, [4, 5, 4, 12, 12, 13, 12]),
])
def test_every_step_of_a_small_split_is_a_code_of_the_block(unary_bits, binary_bits, schedule):
    assert sine.schedule(unary_bits, binary_bits) == schedule
    assert max(schedule) < 1 << (unary_bits + binary_bits)


def test_losses_of_delayed_steps_by_hand():
    delays = every_delay(1.0 * NS)
    delays.update({("unary", "on", 4): 1.0 * NS, ("unary", "on", 8): 1.5 * NS, ("unary", "off", 8): 2.0 * NS,
                   ("B0", "on", 4): 3.0 * NS, ("B0", "off", 4): 0.5 * NS, ("B1", "on", 8): 4.0 * NS})
    found = sine.losses(steps_waveform(2, 2, delays), 2, 2, VDD)
    period = common.period_ns() * NS
    middles = {("unary", 4): 6, ("unary", 8): 10, ("B0", 4): 4.5, ("B0", 8): 8.5, ("B1", 4): 5, ("B1", 8): 9}
    expected = {(name, direction): [(middles[(name, base)], delays[(name, direction, base)] / period)
                                    for base in (4, 8)]
                for name in ("unary", "B0", "B1") for direction in ("on", "off")}
    assert set(found) == set(expected)
    for key, points in expected.items():
        assert [code for code, _ in found[key]] == [code for code, _ in points]
        assert [loss for _, loss in found[key]] == pytest.approx([loss for _, loss in points], abs=1e-3)


def test_a_step_that_does_not_raise_the_output_fails():
    table = steps_waveform(2, 2, every_delay(1.0 * NS))
    table["vout"] = [-value for value in table["vout"]]
    with pytest.raises(sine.BenchError, match="does not raise"):
        sine.losses(table, 2, 2, VDD)


def test_a_waveform_with_an_edge_missing_fails():
    table = steps_waveform(2, 2, every_delay(1.0 * NS))
    cut = next(index for index, time in enumerate(table["time"]) if time > 290 * NS)
    with pytest.raises(sine.BenchError, match="14 rising clock edges, expected 16"):
        sine.losses({name: values[:cut] for name, values in table.items()}, 2, 2, VDD)


# the whole bench on the stand-in

def test_bench_prints_the_range(signoff, stand_in, capsys):
    assert sine.main(["--sizing", str(stand_in[0])]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"sfdr_dbc"}

    # a 4-bit record is limited by its own quantisation, about 6 dB a bit and a little more
    assert 25 < figures["sfdr_dbc"] < 45

    # the table that the datasheet plots: the tone at 1.9 MHz and the largest spur at minus the printed range
    lines = (signoff / sine.SPECTRUM).read_text().splitlines()
    assert lines[0] == "bin,frequency_mhz,dbc" and len(lines) == 251
    levels = {int(line.split(",")[0]): line.split(",") for line in lines[1:]}
    assert levels[19][1:] == ["1.9", "0"]
    spurs = [float(level[2]) for index, level in levels.items() if index != 19 and level[2]]
    assert max(spurs) == pytest.approx(-figures["sfdr_dbc"], abs=1e-4)


def test_the_stand_in_steps_lose_a_small_share_of_a_period(signoff, stand_in):
    sizing = json.loads(stand_in[0].read_text())
    header, vdd = corner_header(signoff, "tt")
    found = sine.simulate(header, stand_in[1], signoff / "run", sizing, vdd)
    assert all(0 < loss < 0.3 for points in found["losses"].values() for _, loss in points)
    assert len(found["record"]) == sine.SAMPLES
