"""Second simulations, in ngspice on the kit's models, of figures the sizing tool takes from its table."""

import json
import math
import statistics

import pytest

from dacsizer import cli, spice
from dacsizer.current_steering import netlist, sizing as sizer
from conftest import CASES, ROOT

UNITS = 300
SEED = 11
MISMATCH_SEEDS = range(1, 11)
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def sized(tmp_path_factory, path):
    build = tmp_path_factory.mktemp("build")
    assert cli.main(["size", str(path), "--build", str(build)]) == 0
    return json.loads(next(build.glob("*/sizing.json")).read_text())


@pytest.fixture(scope="module")
def sizing(dac10_sizing):
    return json.loads(json.dumps(dac10_sizing))


@pytest.fixture(scope="module")
def eight_bit(tmp_path_factory):
    return sized(tmp_path_factory, CASES / "spec_8bit_1ma.toml")


@pytest.fixture(scope="module")
def corners():
    return json.loads((ROOT / "process" / "sky130_g5v0d10v5.json").read_text())["corners"]


def header(corners, corner, mismatch, seed=SEED):
    lines = [f"* at {corner}", *spice.model_lines(corners[corner], mismatch), f".temp {corners[corner]['temp']}"]
    return lines + [f".option seed={seed}"] * mismatch


def probe(instance, quantity):
    return f"@m.{instance}.m{MODEL}[{quantity}]"


@pytest.fixture(scope="module")
def simulated_sigma(sizing, corners, tmp_path_factory):
    """Relative sigma and mean of separately instanced unit currents under the kit's mismatch, per corner."""
    unit = sizing["unit"]
    found = {}
    for corner in corners:
        room = sizing["corners"][corner]["headroom"]
        lines = header(corners, corner, True) + [f"vg g 0 {room['unit_vgs_v']}"]
        for index in range(UNITS):
            lines.append(f"vd{index} d{index} 0 {room['unit_drain_v']}")
            lines.append(f"xu{index} d{index} g 0 0 {unit['device']} w={unit['w_um']} l={unit['l_um']}")
        lines += [".control", "op", *(f"print i(vd{index})" for index in range(UNITS)), ".endc", ".end"]
        output = spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp(corner))
        currents = [-value for index in range(UNITS) for value in spice.values(output, f"i(vd{index})")]
        assert len(currents) == UNITS
        found[corner] = (statistics.stdev(currents) / statistics.mean(currents), statistics.mean(currents))
    return found


def test_unit_sigma_at_governing_corner(sizing, simulated_sigma):
    corner = sizing["governing_corner"]
    predicted = sizing["corners"][corner]["sigma_unit_pct"] / 100
    assert simulated_sigma[corner][0] == pytest.approx(predicted, rel=0.2)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_unit_sigma_and_current_at_each_corner(sizing, simulated_sigma, corner):
    sigma, mean = simulated_sigma[corner]
    assert sigma == pytest.approx(sizing["corners"][corner]["sigma_unit_pct"] / 100, rel=0.2)
    assert mean == pytest.approx(sizing["unit"]["current_ua"] * 1e-6, rel=0.05)


def test_governing_corner_has_the_largest_simulated_sigma(sizing, simulated_sigma):
    assert max(simulated_sigma, key=lambda corner: simulated_sigma[corner][0]) == sizing["governing_corner"]


def stack_deck(sizing, corners, corner, mismatch=False, seed=SEED):
    """One segment's units, cascode and switch pair at the tool's biases, the on switch's drain at the lowest
    output voltage and the off switch's gate at ground."""
    room = sizing["corners"][corner]["headroom"]
    lines = header(corners, corner, mismatch, seed)
    lines += [line for text in netlist.texts(sizing).values() for line in text.splitlines()]
    lines += [
        f"vbias vbias 0 {room['unit_vgs_v']}",
        f"vcas vcas 0 {room['cascode_gate_v']}",
        f"vgate swp 0 {room['switch_gate_v']}",
        f"vp outp 0 {room['output_low_v']}",
        f"vn outn 0 {room['vdd_v']}",
        f"xarray s vbias 0 {netlist.cell(sizing, 'unit_array')}",
        f"xstack s vcas swp 0 outp outn 0 {netlist.cell(sizing, 'cascode_switch')}",
        ".control", "op",
        f"print v(s) v(xstack.com) {probe('xstack.xmc', 'vdsat')} {probe('xstack.xmp', 'vdsat')}",
        *(f"print {probe(f'xarray.xu{row}_{column}', 'vdsat')}" for row in range(sizing["array"]["rows"])
          for column in range(sizing["array"]["columns"])),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated_rooms(sizing, output):
    """VDS less vdsat of the unit with the largest vdsat and of the cascode, the two node voltages and the on
    switch's vdsat."""
    drain, common = spice.values(output, "v(s)")[0], spice.values(output, "v(xstack.com)")[0]
    units = [spice.values(output, probe(f"xarray.xu{row}_{column}", "vdsat"))[0]
             for row in range(sizing["array"]["rows"]) for column in range(sizing["array"]["columns"])]
    return {"unit": drain - max(units), "cascode": common - drain - spice.values(output, probe("xstack.xmc", "vdsat"))[0],
            "drain": drain, "common": common, "switch_vdsat": spice.values(output, probe("xstack.xmp", "vdsat"))[0]}


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_stack_rooms_against_an_operating_point(sizing, corners, corner, tmp_path):
    """VDS less vdsat of each device of the stack, the tool's against ngspice's, within 10 mV."""
    room = sizing["corners"][corner]["headroom"]
    found = simulated_rooms(sizing, spice.run(stack_deck(sizing, corners, corner), tmp_path))
    assert found["drain"] == pytest.approx(room["unit_drain_v"], abs=0.01)
    assert found["common"] == pytest.approx(room["common_source_v"], abs=0.01)
    assert found["cascode"] == pytest.approx(room["cascode_room_v"], abs=0.01)
    assert found["unit"] == pytest.approx(room["unit_room_v"], abs=0.01)
    switch_room = room["output_low_v"] - found["common"] - found["switch_vdsat"]
    assert switch_room == pytest.approx(room["switch_room_v"], abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_eight_bit_stack_keeps_the_rule_in_ngspice(eight_bit, corners, corner, tmp_path):
    room = eight_bit["corners"][corner]["headroom"]
    found = simulated_rooms(eight_bit, spice.run(stack_deck(eight_bit, corners, corner), tmp_path))
    assert found["cascode"] == pytest.approx(room["cascode_room_v"], abs=0.01)
    assert found["cascode"] >= sizer.SATURATION_MARGIN_V + room["cascode_shift_v"] - 0.01
    assert found["unit"] >= sizer.SATURATION_MARGIN_V + room["unit_shift_v"] - 0.01


def test_stack_with_mismatch_keeps_the_rule_at_ss_hot(sizing, corners, tmp_path, capsys):
    """Ten seeds of the kit's mismatch on the segment's stack at ss_hot; the least room of each device is printed
    for doc/budget.rst."""
    least = {"unit": math.inf, "cascode": math.inf, "switch": math.inf}
    output_low = sizing["corners"]["ss_hot"]["headroom"]["output_low_v"]
    for seed in MISMATCH_SEEDS:
        output = spice.run(stack_deck(sizing, corners, "ss_hot", True, seed), tmp_path / str(seed))
        found = simulated_rooms(sizing, output)
        found["switch"] = output_low - found["common"] - found["switch_vdsat"]
        least = {key: min(value, found[key]) for key, value in least.items()}
    with capsys.disabled():
        print("\nleast VDS - vdsat over ten seeds at ss_hot: "
              + ", ".join(f"{key} {value:.3f} V" for key, value in least.items()))
    assert min(least.values()) >= sizer.SATURATION_MARGIN_V


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_unit_impedance_against_a_drain_sweep(sizing, corners, corner, tmp_path):
    """Impedance of one unit behind the shared cascode, from the current change of steps of 10 mV either side
    of the cascode drain's bias, solved to a tight tolerance."""
    room = sizing["corners"][corner]["headroom"]
    cascode = sizing["cascode"]
    lines = header(corners, corner, False)
    lines += netlist.texts(sizing)[netlist.cell(sizing, 'unit_array')].splitlines()
    lines += [
        f"vbias vbias 0 {room['unit_vgs_v']}",
        f"vcas vcas 0 {room['cascode_gate_v']}",
        f"vcom com 0 {room['common_source_v'] - 0.01}",
        f"xarray s vbias 0 {netlist.cell(sizing, 'unit_array')}",
        f"xc com vcas s 0 {cascode['device']} w={cascode['w_um']} l={cascode['l_um']}",
        ".option reltol=1e-7 abstol=1e-16 vntol=1e-12",
        ".control",
        "op", "print i(vcom)",
        f"alter vcom {room['common_source_v'] + 0.01}", "op", "print i(vcom)",
        ".endc", ".end",
    ]
    low, high = spice.values(spice.run("\n".join(lines) + "\n", tmp_path), "i(vcom)")
    units = sizing["segmentation"]["units_per_segment"]
    simulated = units * 0.02 / abs(high - low)
    assert simulated == pytest.approx(sizing["corners"][corner]["unit_impedance_ohm"], rel=0.2)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_full_scale_of_the_reference_against_an_operating_point(sizing, corners, corner, tmp_path):
    """IREF of 20 uA into the chosen reference, and one segment's units at the stack's drain voltage; the full
    scale is the segment's current times the segments a full scale holds."""
    reference = sizing["reference"]
    unit = sizing["unit"]
    room = sizing["corners"][corner]["headroom"]
    lines = header(corners, corner, False)
    lines += netlist.texts(sizing)[netlist.cell(sizing, 'unit_array')].splitlines()
    lines.append("iref 0 ref 20u")
    if reference["cascodes"]:
        cascode = sizing["cascode"]
        lines.append(f"vcas vcas 0 {room['cascode_gate_v']}")
        lines += [f"xc{index} ref vcas low 0 {cascode['device']} w={cascode['w_um']} l={cascode['l_um']}"
                  for index in range(reference["cascodes"])]
        bottom = "low"
    else:
        bottom = "ref"
    lines += [f"xr{index} {bottom} ref 0 0 {unit['device']} w={reference['w_um']} l={reference['l_um']}"
              for index in range(reference["units"])]
    lines += [f"vd d 0 {room['unit_drain_v']}", f"xarray d ref 0 {netlist.cell(sizing, 'unit_array')}",
              ".control", "op", "print i(vd)", ".endc", ".end"]
    current = -spice.values(spice.run("\n".join(lines) + "\n", tmp_path), "i(vd)")[0]
    units = sizing["array"]["rows"] * sizing["array"]["columns"]
    full_scale = 1e3 * current * (2 ** sizing["spec"]["bits"] - 1) / units
    assert full_scale == pytest.approx(reference["corners"][corner]["full_scale_ma"], rel=0.005)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_cascode_bias_against_an_operating_point(sizing, corners, corner, tmp_path):
    """The bias cell from 20 uA of IREF, and one segment with its switch gate at VDD and its output at its
    lowest: the cascode gate and the unit drain, the tool's against ngspice's, within 10 mV."""
    from dacsizer.current_steering import block

    room = sizing["corners"][corner]["headroom"]
    predicted = sizing["cascode_bias"]["corners"][corner]
    lines = header(corners, corner, False)
    lines += [line for text in netlist.texts(sizing).values() for line in text.splitlines()]
    lines += block.bias(sizing)
    lines += [f"vdd vdd 0 {room['vdd_v']}", "iref vdd iref 20u", f"vp outp 0 {room['output_low_v']}",
              f"vn outn 0 {room['vdd_v']}",
              f"xbias iref vcas vdd 0 {block.name(sizing, 'bias')}",
              f"xarray s iref 0 {netlist.cell(sizing, 'unit_array')}",
              f"xstack s vcas vdd 0 outp outn 0 {netlist.cell(sizing, 'cascode_switch')}",
              ".control", "op", "print v(vcas) v(s)", ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path)
    print(f"{corner}: cascode gate {spice.values(output, 'v(vcas)')[0]:.4f} V against {predicted['cascode_gate_v']} V, "
          f"unit drain {spice.values(output, 'v(s)')[0]:.4f} V against {predicted['unit_drain_v']} V")
    assert spice.values(output, "v(vcas)")[0] == pytest.approx(predicted["cascode_gate_v"], abs=0.01)
    assert spice.values(output, "v(s)")[0] == pytest.approx(predicted["unit_drain_v"], abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_driver_outputs_cross_where_both_switches_conduct(sizing, corners, corner, tmp_path):
    """Latch and driver switching both ways, with 5 fF on each output: the two switch gates cross above the
    switch source plus the VGS at which a switch carries 1 % of the segment current, so that the cascode always
    has a switch on."""
    from dacsizer.current_steering import block
    from dacsizer.process import Process

    room = sizing["corners"][corner]["headroom"]
    vdd = room["vdd_v"]
    lines = header(corners, corner, False)
    lines += [*block.gates(sizing), *block.latch(sizing), *block.driver(sizing)]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vd d 0 pulse(0 {vdd} 12n 0.2n 0.2n 20n 40n)",
              f"vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 10n 20n)",
              f"xcb clk clkb vdd vss {block.name(sizing, 'inverter')}",
              f"xci clkb clki vdd vss {block.name(sizing, 'inverter')}",
              f"xl d clki clkb q qb vdd vss {block.name(sizing, 'latch')}",
              f"xd q qb swp swn vdd vss {block.name(sizing, 'driver')}", "cp swp 0 5f", "cn swn 0 5f",
              ".control", "tran 5p 60n",
              "meas tran rise_at when v(swp)=v(swn) td=15n cross=1", "meas tran rise_v find v(swp) at=rise_at",
              "meas tran fall_at when v(swp)=v(swn) td=35n cross=1", "meas tran fall_v find v(swp) at=fall_at",
              ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path)
    switch = sizing["switch"]
    device = Process.load(ROOT / "process" / "sky130_g5v0d10v5.json").device("nfet_g5v0d10v5")
    segment_current = 1e-6 * switch["current_ua"]
    common = room["common_source_v"]
    conducting = device.operating_point(corner, switch["w_um"], switch["l_um"], 0.01 * segment_current,
                                        vsb_v=common).vgs
    for name in ("rise_v", "fall_v"):
        crossing = float(spice.values(output, name)[0])
        print(f"{corner} {name} {crossing:.3f} V against {common + conducting:.3f} V")
        assert crossing > common + conducting


def carry_errors(sizing, corners, corner, folder, own_cascodes=True, level="gate_at_drop"):
    """Current errors of the binary segments' units over the unary segment's, in units, from one operating
    point of one unary segment and every binary segment on the bias cell, each into its own output source,
    with the switch gates at VDD less the driver's drop or at VDD. Without own_cascodes, every binary segment
    takes the unary segment's cascode and switch pair."""
    from dacsizer.current_steering import block

    room = sizing["corners"][corner]["headroom"]
    vdd = room["vdd_v"]
    gate = {"gate_at_drop": vdd - sizing["spec"]["switch_gate_drop_v"], "gate_at_vdd": vdd}[level]
    lines = header(corners, corner, False)
    lines += [line for text in netlist.texts(sizing).values() for line in text.splitlines()]
    lines += [*block.bias(sizing), *block.binary_stacks(sizing)]
    lines += [f"vdd vdd 0 {vdd}", f"vgate swp 0 {gate}", "iref vdd iref 20u",
              f"xbias iref vcas vdd 0 {block.name(sizing, 'bias')}", f"vn outn 0 {vdd}"]
    unary = netlist.cell(sizing, "cascode_switch")
    segments = {"u": (sizing["segmentation"]["units_per_segment"], unary)}
    segments.update({f"b{bit}": (entry["units"], block.name(sizing, f"cascode_switch_b{bit}") if own_cascodes
                                 else unary) for bit, entry in enumerate(sizing["binary_cascodes"])})
    for label, (units, stack) in segments.items():
        lines += [f"vp{label} outp{label} 0 {room['output_low_v']}",
                  f"xstack{label} s{label} vcas swp 0 outp{label} outn 0 {stack}"]
        lines += [f"xunit{label}_{index} s{label} iref 0 {netlist.cell(sizing, 'unit')}" for index in range(units)]
    lines += [".control", "op", *(f"print i(vp{label})" for label in segments), ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", folder)
    per_unit = {label: -spice.values(output, f"i(vp{label})")[0] / units for label, (units, _) in segments.items()}
    return [units * (per_unit[label] / per_unit["u"] - 1) for label, (units, _) in segments.items() if label != "u"]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_binary_cascodes_cut_the_carry_error(sizing, corners, corner, tmp_path, capsys):
    """The binary segments' current errors add up at every carry. With their own cascodes the sum must be
    under a quarter of its value with the unary cascode in every binary segment."""
    own = carry_errors(sizing, corners, corner, tmp_path / "own")
    shared = carry_errors(sizing, corners, corner, tmp_path / "shared", own_cascodes=False)
    with capsys.disabled():
        print(f"\n{corner}: carry error {sum(own):.4f} LSB with own cascodes {[round(error, 4) for error in own]}, "
              f"{sum(shared):.4f} LSB with the unary cascode")
    assert abs(sum(own)) < abs(sum(shared)) / 4


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_carry_error_stays_inside_its_share(sizing, corners, corner, tmp_path, capsys):
    """The nominal carry error that ngspice gives, with every binary segment on its own cascode, within the
    specification's carry share of the DNL."""
    own = carry_errors(sizing, corners, corner, tmp_path)
    with capsys.disabled():
        print(f"\n{corner}: carry error {sum(own):.4f} LSB against the share of {sizing['error']['carry_dnl_lsb']} LSB")
    assert abs(sum(own)) <= sizing["error"]["carry_dnl_lsb"]


@pytest.mark.parametrize("level", ["gate_at_drop", "gate_at_vdd"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_carry_error_of_the_tool_against_an_operating_point(sizing, corners, corner, level, tmp_path, capsys):
    """The tool's sum of the binary segments' current errors against ngspice's, within 0.02 LSB, and of the
    same sign where ngspice's is over 0.005 LSB."""
    own = carry_errors(sizing, corners, corner, tmp_path, level=level)
    predicted = sizing["carry_error_lsb"][level][corner]
    with capsys.disabled():
        print(f"\n{corner} {level}: carry error {sum(own):.4f} LSB in ngspice, {predicted:.4f} LSB by the tool")
    assert sum(own) == pytest.approx(predicted, abs=0.02)
    assert abs(sum(own)) <= 0.005 or (sum(own) > 0) == (predicted > 0)
