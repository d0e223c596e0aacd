import copy
import math

import pytest

from dacsizer import cli, spec
from dacsizer.current_steering import bias, sizing, timing
from conftest import CASES, ROOT, inverter_delays


@pytest.fixture(scope="module")
def process():
    from dacsizer.process import Process
    return Process.load(ROOT / "process" / "sky130_g5v0d10v5.json")


@pytest.fixture(scope="module")
def devices(process):
    nmos, pmos = process.device("nfet_g5v0d10v5"), process.polarity("p")
    return nmos, pmos, bias.logic_sizes(nmos, pmos)


@pytest.fixture(scope="module")
def corners(process, devices):
    return timing.corner_timings(process, *devices[:2])


@pytest.fixture(scope="module")
def block(dac10_spec):
    return dac10_spec


@pytest.fixture(scope="module")
def dac10(dac10_sizing):
    return copy.deepcopy(dac10_sizing)


# clock buffer

def test_buffer_steps_by_hand():
    # f^3 = 36 + f^2 solves to f = 3.665, so the stages are 1, 3.665 and 13.43 reference inverters
    assert timing.buffer_stages(3, 36, 1.0) == [1, 4, 13]
    assert timing.buffer_stages(1, 36, 1.0) == [1]


def test_the_buffer_of_least_arrival_is_taken(block, devices, corners):
    logic = devices[2]
    chosen = timing.size_clock_buffer(block, corners, logic, 36)
    gates = timing.logic_gates(logic)

    def latest(stages):
        return max(timing.clock_path(found, gates, stages, 36, stages[-1])["clki_ps"] for found in corners.values())

    arrivals = {count: latest(timing.buffer_stages(count, 36, 1.0)) for count in timing.STAGE_COUNTS}
    assert len(chosen["stages"]) == min(arrivals, key=arrivals.get)
    assert chosen["stages"] == [1, 4, 13]


def test_the_fewest_closing_fingers_that_close_in_time(block, devices, corners):
    # An eighth of the 20 ns period is 2.5 ns: one finger closes CLKI too late at ss_hot, two in time
    logic = devices[2]
    chosen = timing.size_clock_buffer(block, corners, logic, 36)
    gates = timing.logic_gates(logic)
    slow = corners["ss_hot"]
    closing = {soft: timing.clock_path(slow, gates, [1, 4, 13], 36, soft)["closing_clki_ps"] for soft in (1, 2)}
    assert closing[1] > 2500 >= closing[2]
    assert chosen["closing_fingers"] == 2
    assert chosen["closing_limit_ps"] == pytest.approx(2500)


def test_fewer_closing_fingers_close_later_and_open_sooner(devices, corners):
    gates = timing.logic_gates(devices[2])
    found = corners["tt"]
    one, two = (timing.clock_path(found, gates, [1, 4, 13], 36, soft) for soft in (1, 2))
    assert one["closing_clki_ps"] > two["closing_clki_ps"] and one["closing_clkb_ps"] > two["closing_clkb_ps"]
    assert one["clki_ps"] < two["clki_ps"] and one["clkb_ps"] < two["clkb_ps"]


@pytest.mark.xfail(reason="the stages are whole fingers, so one more latch can round a stage up and arrive "
                          "up to 6 ps sooner", strict=True)
@pytest.mark.parametrize("segments", [10, 36, 200])
def test_more_latches_never_arrive_sooner(block, devices, segments, corners):
    logic = devices[2]
    fewer = timing.size_clock_buffer(block, corners, logic, segments)
    more = timing.size_clock_buffer(block, corners, logic, segments + 1)
    assert more["corners"]["ss_hot"]["clki_ps"] >= fewer["corners"]["ss_hot"]["clki_ps"] - 0.1


def test_ten_times_the_latches_arrive_later(block, devices, corners):
    arrivals = [timing.size_clock_buffer(block, corners, devices[2], segments)["corners"]["ss_hot"]["clki_ps"]
                for segments in (4, 40, 400)]
    assert arrivals == sorted(arrivals) and arrivals[0] < arrivals[-1]


def test_a_wider_stage_into_a_wider_load_keeps_its_delay(devices, corners):
    gates = timing.logic_gates(devices[2])
    found = corners["tt"]
    for edge in ("rise", "fall"):
        one = found.delay_ps(timing.inverter(gates, 1), edge, 4 * found.inverter_ff)
        three = found.delay_ps(timing.inverter(gates, 3), edge, 12 * found.inverter_ff)
        assert three == pytest.approx(one, rel=0.01)


def test_wide_stage_against_a_transient(process, devices, corners, tmp_path):
    """Three reference inverters in parallel driving twelve, at ss_hot: the scaled stage delay against ngspice's,
    within 20 %."""
    found = corners["ss_hot"]
    gates = timing.logic_gates(devices[2])
    simulated = inverter_delays(process, "ss_hot", 3, 12, tmp_path)
    for edge in ("rise", "fall"):
        predicted = found.delay_ps(timing.inverter(gates, 3), edge, 12 * found.inverter_ff)
        print(f"{edge}: predicted {predicted:.1f} ps, ngspice {simulated[edge]:.1f} ps")
        assert predicted == pytest.approx(simulated[edge], rel=0.2)


# settling

def test_output_pole_by_hand(dac10, process):
    # ln(2 x 1023) x R (1 pF + 36 switch drains of 2 um), R the load at the corner
    for name, found in dac10["settling"]["corners"].items():
        drain = process.device("nfet_g5v0d10v5").capacitance(name).drain_ff(dac10["switch"]["w_um"])
        expected = math.log(2046) * dac10["load"]["ohm"][name] * (1000 + 36 * drain) * 1e-6
        assert found["output_ns"] == pytest.approx(expected, abs=2e-4)


def test_parts_add_to_the_prediction(dac10):
    for found in dac10["settling"]["corners"].values():
        assert found["total_ns"] == pytest.approx(sum(found[f"{part}_ns"] for part in timing.PARTS), abs=5e-4)


def test_slow_corner_settles_last(dac10):
    corners = dac10["settling"]["corners"]
    assert corners["ss_hot"]["total_ns"] > corners["tt"]["total_ns"] > corners["ff_cold"]["total_ns"]
    assert dac10["settling"]["worst_corner"] == "ss_hot"


def test_the_limit_defaults_to_the_window(dac10):
    assert dac10["settling"]["limit_ns"] == pytest.approx(19.5)
    assert dac10["spec"]["update_rate_msps"] == 50.0


def test_sizing_md_prints_the_settling_of_each_corner(dac10):
    from dacsizer.current_steering import report
    text = report.markdown(dac10)
    section = text[text.index("## Clock buffer and settling"):text.index("## Cascode bias")]
    for name, found in dac10["settling"]["corners"].items():
        assert f"{found['total_ns']:.3f}" in section
    for part in timing.PARTS:
        assert f"| {timing.NAMES[part]} (ns) |" in section


# the update rate as an input

def test_nine_bits_at_100_msps_settle_in_their_window(tmp_path):
    assert cli.main(["size", str(CASES / "spec_9bit_100msps.toml"), "--build", str(tmp_path)]) == 0
    import json
    found = json.loads((tmp_path / "dac9" / "sizing.json").read_text())
    assert found["settling"]["limit_ns"] == pytest.approx(9.5)
    assert all(corner["total_ns"] <= 9.5 for corner in found["settling"]["corners"].values())


def test_the_rate_sets_the_limit_and_the_closing_edges(tmp_path):
    # A fifth of the period leaves a fifth of the time to close the latches, so the faster block closes them
    # with 3 fingers where the slower one needs only 1
    import json
    found = {}
    for case in ("spec_9bit_100msps", "spec_9bit_20msps"):
        assert cli.main(["size", str(CASES / f"{case}.toml"), "--build", str(tmp_path / case)]) == 0
        found[case] = json.loads((tmp_path / case / "dac9" / "sizing.json").read_text())
    assert found["spec_9bit_100msps"]["settling"]["limit_ns"] == pytest.approx(9.5)
    assert found["spec_9bit_20msps"]["settling"]["limit_ns"] == pytest.approx(49.5)
    assert found["spec_9bit_100msps"]["clock_buffer"]["closing_fingers"] == 3
    assert found["spec_9bit_20msps"]["clock_buffer"]["closing_fingers"] == 1


def test_ten_bits_at_200_msps_take_fewer_latches(tmp_path):
    # At a 5 ns period the 36 latches of the 5 + 5 split can't be closed within 0.625 ns, so the search takes
    # 6 binary bits and 21 latches, which settle inside the 4.5 ns window
    import json
    assert cli.main(["size", str(CASES / "spec_10bit_200msps.toml"), "--build", str(tmp_path)]) == 0
    found = json.loads((tmp_path / "dac10" / "sizing.json").read_text())
    five = next(entry for entry in found["segmentation"]["splits"] if entry["binary_bits"] == 5)
    assert five["refused"].startswith("dac.update_rate_msps: the clock buffer of 36 latches closes them")
    assert found["segmentation"]["binary_bits"] == 6
    assert all(corner["total_ns"] <= 4.5 for corner in found["settling"]["corners"].values())


def test_a_rate_past_the_clock_path_is_refused_in_one_line(tmp_path, capsys):
    # At 2.5 ns no split's clock buffer closes its latches within an eighth of the period
    assert cli.main(["size", str(CASES / "spec_10bit_400msps.toml"), "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert "dac.update_rate_msps: every split of the 10 bits is refused" in error
    assert "an eighth of the period" in error


def limited(tmp_path, settling_ns, binary_bits=None):
    """dac10's specification with a settling limit, and a pinned split where given."""
    path = tmp_path / "spec.toml"
    text = (ROOT / "specs" / "dac10.toml").read_text().replace('"../process/', f'"{ROOT}/process/')
    text = text.replace("update_rate_msps = 50.0\n", f"update_rate_msps = 50.0\nsettling_ns = {settling_ns:.4f}\n")
    if binary_bits is not None:
        text = text.replace("[error]", f"[segmentation]\nbinary_bits = {binary_bits}\n\n[error]")
    path.write_text(text)
    return spec.load(path)


def worst_of(sizing_json):
    return max(corner["total_ns"] for corner in sizing_json["settling"]["corners"].values())


def test_a_limit_far_below_the_prediction_is_refused(tmp_path, dac10, process):
    # Half a nanosecond below the prediction is more than the whole of the cascode nodes' part, which is all
    # that another stack could save, so at ss_hot the switches miss the limit before any stack is solved
    block = limited(tmp_path, worst_of(dac10) - 0.5, binary_bits=5)
    with pytest.raises(spec.SpecError, match=rf"dac.settling_ns: no stack that stays saturated settles within "
                                             rf"{block.settling_ns:g} ns at every corner; the closest takes at least "
                                             rf"2.0\d\d ns at ss_hot, where the largest part is the clock buffer"):
        sizing.size(block, process)


def test_a_limit_just_below_the_prediction_takes_a_quicker_stack(tmp_path, dac10, process):
    block = limited(tmp_path, worst_of(dac10) - 0.001, binary_bits=5)
    split = sizing.size_split(block, process, 5)
    assert (split.cascode.w_um, split.switch.w_um) != (dac10["cascode"]["w_um"], dac10["switch"]["w_um"])
    assert max(found["total_ns"] for found in split.settling.values()) <= block.settling_ns


def test_a_limit_just_below_the_prediction_still_sizes(tmp_path, dac10, process):
    # The quicker stack at 5 + 5 keeps its binary cascodes' carry error inside the share, so 5 + 5 stays
    block = limited(tmp_path, worst_of(dac10) - 0.001)
    found = sizing.size(block, process)
    assert worst_of(found) <= block.settling_ns
    assert found["segmentation"]["binary_bits"] == 5
    assert found["cascode"]["w_um"] != dac10["cascode"]["w_um"]


def test_a_limit_just_above_the_prediction_sizes_the_same(tmp_path, dac10, process):
    found = sizing.size(limited(tmp_path, worst_of(dac10) + 0.001), process)
    assert (found["unit"], found["cascode"], found["switch"]) == (dac10["unit"], dac10["cascode"], dac10["switch"])


def test_a_pair_dropped_for_a_wider_unit_would_not_have_settled(process, monkeypatch):
    # The same splits with every pair solved again for every unit; at 3 binary bits no stack settles
    block = spec.load(CASES / "spec_settling_tight.toml")
    pruned = sizing.size_split(block, process, 4)
    with pytest.raises(spec.SpecError) as refused:
        sizing.size_split(block, process, 3)
    monkeypatch.setattr(sizing, "MISSED_MARGIN", math.inf)
    full = sizing.size_split(block, process, 4)
    assert (pruned.unit, pruned.cascode, pruned.switch) == (full.unit, full.cascode, full.switch)
    with pytest.raises(spec.SpecError) as refused_in_full:
        sizing.size_split(block, process, 3)
    assert str(refused.value) == str(refused_in_full.value)
