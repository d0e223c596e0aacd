import json
import math
from pathlib import Path

import pytest

from dacsizer.process import Process, ProcessError
from conftest import inverter_delays

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "process" / "sky130_g5v0d10v5.json"
UNIT_CURRENT = 1.955e-6

# Measured with ngspice 45 on the combined library at VDS 1.0 V and VSB 0: (W, L, corner, VGS, gm/ID)
PROBES = [
    (0.42, 4.6, "tt", 1.505, 2.668), (0.42, 4.6, "ss_hot", 1.649, 1.941), (0.42, 4.6, "ff_cold", 1.399, 3.471),
    (0.84, 8, "tt", 1.459, 2.934), (0.84, 8, "ss_hot", 1.540, 2.267), (0.84, 8, "ff_cold", 1.394, 3.647),
]


@pytest.fixture(scope="module")
def process():
    return Process.load(TABLE)


@pytest.fixture(scope="module")
def nfet(process):
    return process.device("nfet_g5v0d10v5")


def written(tmp_path, change):
    data = json.loads(TABLE.read_text())
    change(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_table_loads(process, nfet):
    assert process.corners == {
        "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
        "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 125, "res": "high", "cap": "high"},
        "ff_cold": {"process": "ff", "vdd": 3.6, "temp": -40, "res": "low", "cap": "low"},
    }
    assert nfet.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert nfet.avt_mv_um == 8.2
    assert (nfet.wmin_um, nfet.lmin_um, nfet.lmax_um) == (0.42, 0.5, 20.2)
    pfet = process.device("pfet_g5v0d10v5")
    assert pfet.model == "sky130_fd_pr__pfet_g5v0d10v5"
    assert pfet.avt_mv_um == 12.0


def test_table_names_its_generator_first():
    assert TABLE.read_text().split("\n")[0].startswith(
        '{"generated_by": "python3 process/characterise.py signoff/dac10.limits.toml process/sky130_g5v0d10v5.json"')


def test_missing_file_fails(tmp_path):
    with pytest.raises(ProcessError, match="absent.json: cannot read"):
        Process.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TABLE.read_text()[:5000])
    with pytest.raises(ProcessError, match="garbled.json: not JSON"):
        Process.load(path)


@pytest.mark.parametrize("key", ["kit", "corners", "devices", "transfer", "output", "bins", "id_a"])
def test_missing_key_fails(tmp_path, key):
    def remove(data):
        device = data["devices"]["nfet_g5v0d10v5"]
        owner = {"kit": data, "corners": data, "devices": data, "transfer": device, "output": device, "bins": device,
                 "id_a": device["transfer"]["corners"]["ss_hot"][7]}[key]
        del owner[key]
    with pytest.raises(ProcessError, match=f"{key} is missing"):
        Process.load(written(tmp_path, remove))


def test_missing_curve_fails(tmp_path):
    path = written(tmp_path, lambda data: data["devices"]["pfet_g5v0d10v5"]["transfer"]["corners"]["tt"].pop())
    with pytest.raises(ProcessError, match="misses some of its grid's curves"):
        Process.load(path)


def test_other_kit_fails(tmp_path):
    path = written(tmp_path, lambda data: data["kit"].update(name="nokit"))
    with pytest.raises(ProcessError, match="kit.name is nokit, not sky130A"):
        Process.load(path)


def test_unknown_device_fails(process):
    with pytest.raises(ProcessError, match="no device 'nfet_01v8'"):
        process.device("nfet_01v8")


@pytest.mark.parametrize("w, l, expected", [
    (0.42, 1, "nhv_model.53"), (0.41, 1, None),
    (0.7499, 1, "nhv_model.53"), (0.75, 1, "nhv_model.46"),
    (0.84, 0.5, "nhv_model.49"), (0.84, 0.49, None),
    (0.84, 20.19, "nhv_model.43"), (0.84, 20.2, None),
])
def test_bin_edges(nfet, w, l, expected):
    assert nfet.bin(w, l) == expected


@pytest.mark.parametrize("w, l, corner, vgs, gm_over_id", PROBES)
def test_operating_point_against_ngspice_probes(nfet, w, l, corner, vgs, gm_over_id):
    point = nfet.operating_point(corner, w, l, UNIT_CURRENT)
    assert point.vgs == pytest.approx(vgs, abs=2e-3)
    assert point.gm_over_id == pytest.approx(gm_over_id, rel=0.015)
    assert point.gm == pytest.approx(point.gm_over_id * UNIT_CURRENT)
    assert 0 < point.gds < point.gm / 10
    assert 0 < point.vdsat < point.vds


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_gm_over_id_against_finite_difference_of_the_table(nfet, corner):
    # At a grid curve and a grid VGS with equal steps on both sides, gm/ID is close to the central difference
    # (ln ID(VGS + h) - ln ID(VGS - h)) / 2h of the table's own currents; ngspice's gm is not used.
    data = json.loads(TABLE.read_text())["devices"]["nfet_g5v0d10v5"]["transfer"]
    curve = next(curve for curve in data["corners"][corner]
                 if (curve["w_um"], curve["l_um"], curve["vsb_v"]) == (0.84, 8, 0))
    vgs = data["vgs_v"]
    node = vgs.index(1.3)
    assert vgs[node + 1] - vgs[node] == pytest.approx(vgs[node] - vgs[node - 1])
    currents = curve["id_a"]
    difference = (math.log(currents[node + 1]) - math.log(currents[node - 1])) / (vgs[node + 1] - vgs[node - 1])
    point = nfet.operating_point(corner, 0.84, 8, currents[node])
    assert point.vgs == pytest.approx(1.3, abs=1e-3)
    assert point.gm_over_id == pytest.approx(difference, rel=0.03)


def test_gm_over_id_orders_the_corners(nfet):
    points = {corner: nfet.operating_point(corner, 0.84, 6, UNIT_CURRENT) for corner in ("tt", "ss_hot", "ff_cold")}
    assert points["ss_hot"].gm_over_id < points["tt"].gm_over_id < points["ff_cold"].gm_over_id


def test_body_effect_raises_vgs(nfet):
    grounded = nfet.operating_point("tt", 2, 0.5, 30e-6)
    lifted = nfet.operating_point("tt", 2, 0.5, 30e-6, vsb_v=1.6)
    assert lifted.vgs > grounded.vgs + 0.1


def test_pfet_operating_point(process):
    point = process.device("pfet_g5v0d10v5").operating_point("tt", 2, 1, 10e-6)
    assert 0.8 < point.vgs < 2.5
    assert point.gm_over_id > 1


@pytest.mark.parametrize("w, l, current, vsb, reason", [
    (5.01, 8, UNIT_CURRENT, 0, "W 5.01 is outside"), (0.41, 8, UNIT_CURRENT, 0, "W 0.41 is outside"),
    (0.84, 20.01, UNIT_CURRENT, 0, "L 20.01 is outside"), (0.84, 0.49, UNIT_CURRENT, 0, "L 0.49 is outside"),
    (0.84, 8, UNIT_CURRENT, 2.41, "VSB 2.41 is outside"), (0.84, 8, UNIT_CURRENT, -0.01, "VSB -0.01 is outside"),
    (0.84, 8, 1.0, 0, "outside the table's"), (0.84, 8, 1e-20, 0, "outside the table's"),
    (0.84, 8, 0.0, 0, "must be a positive number"),
])
def test_outside_the_table_fails(nfet, w, l, current, vsb, reason):
    with pytest.raises(ProcessError, match=reason):
        nfet.operating_point("tt", w, l, current, vsb)


@pytest.mark.parametrize("w, l, vsb", [(5, 20, 2.4), (0.42, 0.5, 0)])
def test_table_edges_are_inside(nfet, w, l, vsb):
    assert nfet.operating_point("tt", w, l, 20e-6, vsb).vgs > 0


def test_output_curves_rise_and_flatten(nfet):
    curves = nfet.output_curves("tt")
    expected = {(l, vgs) for l in (0.5, 1, 4, 16) for vgs in (1.2, 1.8, 2.4)}
    assert {(curve.l_um, curve.vgs) for curve in curves} == expected
    for curve in curves:
        assert all(later >= earlier for earlier, later in zip(curve.id, curve.id[1:])) and curve.id[-1] > curve.id[0]
        assert curve.gds[-1] < curve.gds[0] / 5
    with pytest.raises(ProcessError, match="no output curves"):
        nfet.output_curves("fs")


def test_unknown_corner_fails(nfet):
    with pytest.raises(ProcessError, match="no such corner"):
        nfet.operating_point("fs", 0.84, 8, UNIT_CURRENT)


# Measured with ngspice 45 as -deriv(i(vd)) of DC sweeps in 0.1 V steps, good to 10 to 20 %: gds in S of the unit
# (W 0.84, L 5.95, VSB 0) at VDS 0.5, 0.7, 0.9 and 1.5 V
UNIT_GDS = {"tt": (5.9e-7, 1.2e-7, 4.7e-8, 1.6e-8), "ss_hot": (1.2e-6, 2.6e-7, 6.9e-8, 1.4e-8),
            "ff_cold": (3.1e-7, 8.3e-8, 4.2e-8, 1.7e-8)}

# Measured with ngspice 45 at the VGS that carries the current on a 0.5 mV VGS sweep at each VDS:
# (corner, W, L, current, VSB, VDS, VGS, gm, gds)
DRAIN_PROBES = [
    ("tt", 0.84, 5.95, UNIT_CURRENT, 0, 0.3, 1.4418, 4.378e-6, 3.727e-6),
    ("ss_hot", 0.84, 5.95, UNIT_CURRENT, 0, 0.3, 1.6261, 2.605e-6, 4.834e-6),
    ("ff_cold", 0.84, 5.95, UNIT_CURRENT, 0, 0.3, 1.3484, 6.527e-6, 2.495e-6),
    ("tt", 0.84, 5.95, UNIT_CURRENT, 0, 0.5, 1.3736, 6.207e-6, 5.593e-7),
    ("ss_hot", 0.84, 5.95, UNIT_CURRENT, 0, 0.5, 1.4515, 4.234e-6, 1.336e-6),
    ("ff_cold", 0.84, 5.95, UNIT_CURRENT, 0, 0.5, 1.3212, 7.991e-6, 2.811e-7),
    ("tt", 2.5, 1.5, 31e-6, 0.5, 0.5, 1.6110, 8.217e-5, 1.494e-5),
    ("tt", 2.5, 1.5, 31e-6, 0.5, 1.5, 1.5741, 9.523e-5, 1.066e-6),
    ("ss_hot", 2.5, 1.5, 31e-6, 0.9, 0.7, 1.8055, 6.644e-5, 8.378e-6),
    ("ff_cold", 2.5, 1.5, 31e-6, 0.9, 0.7, 1.6252, 1.164e-4, 3.722e-6),
]


def drain_of(data):
    return data["devices"]["nfet_g5v0d10v5"]["drain"]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_unit_gds_against_ngspice_drain_sweeps(nfet, corner):
    for vds, gds in zip((0.5, 0.7, 0.9, 1.5), UNIT_GDS[corner]):
        point = nfet.operating_point(corner, 0.84, 5.95, UNIT_CURRENT, vds_v=vds)
        assert point.gds == pytest.approx(gds, rel=0.25), vds


@pytest.mark.parametrize("corner, w, l, current, vsb, vds, vgs, gm, gds", DRAIN_PROBES)
def test_point_at_vds_against_ngspice_probes(nfet, corner, w, l, current, vsb, vds, vgs, gm, gds):
    point = nfet.operating_point(corner, w, l, current, vsb, vds_v=vds)
    assert (point.id, point.vsb, point.vds) == (current, vsb, vds)
    assert point.vgs == pytest.approx(vgs, abs=3e-3 if l > 5 else 12e-3)
    assert point.gm == pytest.approx(gm, rel=0.03)
    assert point.gds == pytest.approx(gds, rel=0.15)


@pytest.mark.parametrize("corner, w, l, current, vsb", [("tt", 0.84, 5.95, UNIT_CURRENT, 0),
                                                        ("ss_hot", 2.5, 1.5, 31e-6, 0.7)])
def test_table_vds_gives_the_plain_point(nfet, corner, w, l, current, vsb):
    plain = nfet.operating_point(corner, w, l, current, vsb)
    moved = nfet.operating_point(corner, w, l, current, vsb, vds_v=1.0)
    assert moved.vds == plain.vds == 1.0
    for name in ("vgs", "gm", "gds", "vdsat"):
        assert getattr(moved, name) == pytest.approx(getattr(plain, name), rel=1e-6), name


def test_a_point_counts_one_solve_and_its_crossings(process, nfet):
    before = process.counts()
    nfet.operating_point("tt", 0.84, 5.95, UNIT_CURRENT, vds_v=0.9)
    after = process.counts()
    assert after["solves"] == before["solves"] + 1
    assert after["crossings"] >= before["crossings"] + 1


def test_a_recalled_point_is_solved_once(process, nfet):
    first = nfet.recalled_point("ss_hot", 1.0, 2.0, 5e-6, 0.3, 0.7)
    counts = process.counts()
    assert nfet.recalled_point("ss_hot", 1.0, 2.0, 5e-6, 0.3, 0.7) is first
    assert process.counts() == counts
    with pytest.raises(ProcessError, match="W \\(drain sweep\\) 0.83 is outside"):
        nfet.recalled_point("tt", 0.83, 2.0, 5e-6, 0.0, 0.7)
    with pytest.raises(ProcessError, match="W \\(drain sweep\\) 0.83 is outside"):
        nfet.recalled_point("tt", 0.83, 2.0, 5e-6, 0.0, 0.7)
    assert process.counts()["solves"] == counts["solves"] + 1


def test_warm_points_settle_where_plain_ones_do(nfet):
    for vds in (0.5, 0.55, 0.9, 0.3, 2.0):
        warm = nfet.operating_point("ff_cold", 2.0, 1.0, 20e-6, 0.4, vds, warm=True)
        plain = nfet.operating_point("ff_cold", 2.0, 1.0, 20e-6, 0.4, vds)
        assert warm.vgs == pytest.approx(plain.vgs, abs=1e-10)
        for name in ("gm", "gds", "vdsat"):
            assert getattr(warm, name) == pytest.approx(getattr(plain, name), rel=1e-9), name


def test_unit_moves_the_right_way_with_vds(nfet):
    points = [nfet.operating_point("tt", 0.84, 5.95, UNIT_CURRENT, vds_v=vds) for vds in (0.2, 0.3, 0.5, 1.0, 2.5)]
    assert all(later.gds < earlier.gds for earlier, later in zip(points, points[1:]))
    assert all(later.vgs < earlier.vgs for earlier, later in zip(points, points[1:]))
    assert all(later.gm > earlier.gm for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("w, vsb, vds, reason", [
    (0.84, 0, 0.19, "VDS \\(drain sweep\\) 0.19 is outside the table's 0.2 to 2.5"),
    (0.84, 0, 2.51, "VDS \\(drain sweep\\) 2.51 is outside"),
    (0.83, 0, 1.0, "W \\(drain sweep\\) 0.83 is outside the table's 0.84 to 5"),
    (0.84, 2.41, 1.0, "VSB \\(drain sweep\\) 2.41 is outside"),
    (0.84, 0, "0.5", "VDS '0.5' is not a number"), (0.84, 0, math.nan, "VDS nan is not a number"),
])
def test_outside_the_drain_sweep_fails(nfet, w, vsb, vds, reason):
    with pytest.raises(ProcessError, match=reason):
        nfet.operating_point("tt", w, 5.95, UNIT_CURRENT, vsb, vds_v=vds)


@pytest.mark.parametrize("vds", [0.2, 2.5])
def test_drain_sweep_edges_are_inside(nfet, vds):
    assert nfet.operating_point("tt", 0.84, 5.95, UNIT_CURRENT, vds_v=vds).vds == vds


@pytest.mark.parametrize("row, scale, inside", [(0, 1.01, True), (0, 0.99, False), (-1, 0.99, True),
                                               (-1, 1.01, False)])
def test_current_just_past_the_drain_sweep_rows_fails(nfet, row, scale, inside):
    curve = next(curve for curve in drain_of(json.loads(TABLE.read_text()))["corners"]["tt"]
                 if (curve["w_um"], curve["l_um"], curve["vsb_v"]) == (2, 1, 1.2))
    query = ("tt", 2, 1, curve["id_a"][row] * scale, 1.2)
    if inside:
        assert nfet.operating_point(*query, vds_v=1.0).vgs == pytest.approx(curve["vgs_v"][row], abs=0.03)
    else:
        with pytest.raises(ProcessError, match="outside its rows'"):
            nfet.operating_point(*query, vds_v=1.0)


def test_pfet_takes_no_vds(process):
    with pytest.raises(ProcessError, match="no drain sweep"):
        process.device("pfet_g5v0d10v5").operating_point("tt", 2, 1, 10e-6, vds_v=0.5)


def test_drain_sweep_meets_the_transfer_curves_at_their_vds(nfet):
    # Each row's current at the reference VDS must need the row's own VGS on the transfer curves.
    drain = drain_of(json.loads(TABLE.read_text()))
    assert drain["reference_vds_v"] == nfet.vds
    for corner, curves in drain["corners"].items():
        for curve in curves:
            for vgs, current in zip(curve["vgs_v"], curve["id_a"]):
                point = nfet.operating_point(corner, curve["w_um"], curve["l_um"], current, curve["vsb_v"])
                assert point.vgs == pytest.approx(vgs, abs=3e-3), (corner, curve["w_um"], curve["l_um"])


@pytest.mark.parametrize("change, reason", [
    (lambda drain: drain["corners"]["tt"][5].pop("gds_ratio"), "gds_ratio is missing"),
    (lambda drain: drain["corners"]["tt"][5]["id_ratio"].pop(), "id_ratio is missing or does not hold 7 rows"),
    (lambda drain: drain["corners"]["tt"][5]["id_ratio"][2].pop(), "id_ratio has 10 values, not 11"),
    (lambda drain: drain["corners"]["tt"][5]["gds_ratio"][2].__setitem__(3, 0), "must be positive"),
    (lambda drain: drain["corners"]["ss_hot"].pop(), "misses some of its grid's curves"),
    (lambda drain: drain["corners"].pop("ff_cold"), "corners differ"),
    (lambda drain: drain.update(reference_vds_v=1.2), "reference_vds_v is not"),
    (lambda drain: drain["corners"]["tt"][5]["vgs_v"].reverse(), "vgs_v must rise"),
    (lambda drain: drain.update(w_um=[0.84, 2.5, 5]), "w_um: 2.5 is not on the table's grid"),
])
def test_garbled_drain_sweep_fails(tmp_path, change, reason):
    with pytest.raises(ProcessError, match=reason):
        Process.load(written(tmp_path, lambda data: change(drain_of(data))))


def test_table_without_drain_sweep_takes_no_vds(tmp_path):
    path = written(tmp_path, lambda data: data["devices"]["nfet_g5v0d10v5"].pop("drain"))
    nfet = Process.load(path).device("nfet_g5v0d10v5")
    assert nfet.operating_point("tt", 0.84, 5.95, UNIT_CURRENT).vds == 1.0
    with pytest.raises(ProcessError, match="no drain sweep"):
        nfet.operating_point("tt", 0.84, 5.95, UNIT_CURRENT, vds_v=0.5)


# capacitance and logic timing

CORNERS = ("ss_hot", "tt", "ff_cold")


def test_capacitance_and_logic_timing_follow_the_corners(process):
    for polarity in ("n", "p"):
        device = process.polarity(polarity)
        for corner in CORNERS:
            capacitance = device.capacitance(corner)
            assert 1 < capacitance.gate_ff_per_um2 < 4
            assert capacitance.gate_ff(0.42, device.lmin_um) > 0 and capacitance.drain_ff(0.42) > 0
    timings = [process.logic(corner) for corner in CORNERS]
    for name in ("rise_intrinsic_ps", "rise_ps_per_ff", "fall_intrinsic_ps", "fall_ps_per_ff"):
        slow, typical, fast = (getattr(timing, name) for timing in timings)
        assert slow > typical > fast > 0, name
    assert process.logic_inverter == {"n": (0.84, 0.5), "p": (1.68, 0.5)}


def capacitance_of(data):
    return data["devices"]["nfet_g5v0d10v5"]["capacitance"]


@pytest.mark.parametrize("change, read, reason", [
    (lambda data: data["devices"]["nfet_g5v0d10v5"].pop("capacitance"), "capacitance", "capacitance is missing"),
    (lambda data: data.pop("logic"), "logic", "logic is missing"),
    (lambda data: data.pop("logic"), "logic_inverter", "logic is missing"),
    (lambda data: capacitance_of(data)["corners"]["tt"].update(gate_ff_per_um2="1.8"), "capacitance",
     "gate_ff_per_um2 is missing or not a number"),
    (lambda data: capacitance_of(data)["corners"]["ss_hot"].update(drain_ff_per_um=-0.3), "capacitance",
     "drain_ff_per_um must be positive"),
    (lambda data: capacitance_of(data)["corners"]["ff_cold"].update(gate_ff_per_um=math.nan), "capacitance",
     "gate_ff_per_um is missing or not a number"),
    (lambda data: capacitance_of(data)["corners"]["tt"].update(gate_ff_per_um=-1), "capacitance",
     "lmin_um \\+ gate_ff_per_um must be positive"),
    (lambda data: capacitance_of(data)["corners"].pop("ff_cold"), "capacitance", "corners differ"),
    (lambda data: data["logic"]["corners"]["tt"]["rise"].update(ps_per_ff="6.9"), "logic",
     "ps_per_ff is missing or not a number"),
    (lambda data: data["logic"]["corners"]["ss_hot"]["fall"].update(intrinsic_ps=-45), "logic",
     "intrinsic_ps must be positive"),
    (lambda data: data["logic"]["corners"]["ff_cold"]["fall"].update(ps_per_ff=math.nan), "logic",
     "ps_per_ff is missing or not a number"),
    (lambda data: data["logic"]["corners"]["tt"].pop("fall"), "logic", "fall is missing"),
    (lambda data: data["logic"]["corners"].pop("ss_hot"), "logic", "corners differ"),
    (lambda data: data["logic"]["inverter"]["n"].update(device="pfet_g5v0d10v5"), "logic_inverter",
     "not the table's device of polarity n"),
    (lambda data: data["logic"]["inverter"]["p"].update(w_um=0), "logic_inverter", "must be positive"),
])
def test_missing_or_garbled_timing_fails_when_read(tmp_path, change, read, reason):
    process = Process.load(written(tmp_path, change))
    with pytest.raises(ProcessError, match=reason):
        if read == "capacitance":
            process.device("nfet_g5v0d10v5").capacitance("tt")
        elif read == "logic":
            process.logic("tt")
        else:
            process.logic_inverter


def test_unknown_corner_of_capacitance_and_logic_fails(process, nfet):
    with pytest.raises(ProcessError, match="no corner 'fs'"):
        nfet.capacitance("fs")
    with pytest.raises(ProcessError, match="no corner 'fs'"):
        process.logic("fs")


@pytest.mark.xfail(reason="the mean cgg at VDS = VDD/2 misses the Miller and inversion charge of a switching gate: "
                          "the table predicts 80 and 74 ps where ngspice gives 148 and 114 ps", raises=AssertionError,
                   strict=True)
def test_fanout_of_four_delay_against_a_transient(process, tmp_path):
    """The reference inverter at tt driving four copies of itself: the table's delay at four times the inverter's
    input gate capacitance against ngspice's, within 20 %."""
    sizes = process.logic_inverter
    load = 4 * sum(process.polarity(role).capacitance("tt").gate_ff(*sizes[role]) for role in sizes)
    simulated = inverter_delays(process, "tt", 1, 4, tmp_path)
    timing = process.logic("tt")
    predicted = {"rise": timing.rise_intrinsic_ps + timing.rise_ps_per_ff * load,
                 "fall": timing.fall_intrinsic_ps + timing.fall_ps_per_ff * load}
    print(f"FO4 at {load:.2f} fF: predicted {predicted}, simulated {simulated} ps")
    assert predicted == pytest.approx(simulated, rel=0.2)


def test_fanout_of_four_by_the_switching_charge(process, tmp_path):
    """The same, with each copy's input taken at the switching charge that the delay per copy gives, within
    10 %."""
    timing = process.logic("tt")
    simulated = inverter_delays(process, "tt", 1, 4, tmp_path)
    predicted = {edge: getattr(timing, f"{edge}_intrinsic_ps")
                 + getattr(timing, f"{edge}_ps_per_ff") * 4 * timing.input_ff(edge) for edge in simulated}
    assert predicted == pytest.approx(simulated, rel=0.1)
