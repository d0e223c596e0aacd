import pytest

from dacsizer import spice
from conftest import CASES

LIBRARY = CASES / "process_sky130.lib.spice"


def section_ss(resistance, capacitance, rescap):
    return [".param mc_mm_switch=0",
            f".include {CASES}/continuous/parameters_fet_ss.spice",
            f".include {CASES}/continuous/parameters_res_{resistance}.spice",
            f".include {CASES}/continuous/parameters_cap_{capacitance}.spice",
            f".include {CASES}/continuous/models_fet.spice",
            f".include {CASES}/rescap/{rescap}.spice"]


def test_typical_corner_writes_out_the_library_section():
    cards = spice.model_lines({"process": "ss", "res": "typ", "cap": "typ"}, library=LIBRARY)
    assert cards == section_ss("nom", "nom", "res_typical__cap_typical")


def test_passive_corner_swaps_the_section_files():
    cards = spice.model_lines({"process": "ss", "res": "high", "cap": "high"}, library=LIBRARY)
    assert cards == section_ss("high", "high", "res_high__cap_high")


def test_passive_corner_without_files_to_swap_fails():
    with pytest.raises(spice.SpiceError, match="no passive corner"):
        spice.model_lines({"process": "ff", "res": "low", "cap": "low"}, library=LIBRARY)


def test_missing_section_fails():
    with pytest.raises(spice.SpiceError, match="no section tt"):
        spice.model_lines({"process": "tt", "res": "low", "cap": "low"}, library=LIBRARY)


def test_mismatch_section_of_the_kit_turns_mismatch_on():
    cards = spice.model_lines({"process": "tt", "res": "typ", "cap": "typ"}, mismatch=True)
    assert ".param MC_MM_SWITCH=1" in cards


def test_values_reads_each_printed_number():
    output = "Circuit: x\ni(vd0) = -1.95e-06\ni(vd1) = -1.90e-06\nv(s) = 5.4e-01\n"
    assert spice.values(output, "i(vd0)") == [-1.95e-06]
    assert spice.values(output, "v(s)") == [0.54]
    assert spice.values(output, "v(t)") == []


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nx1 a b nosuchsubcircuit\n.op\n.end\n", tmp_path)


def test_missing_kit_raises(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.model_lines({"process": "tt", "res": "typ", "cap": "typ"})


def test_header_holds_models_temperature_and_vdd():
    corner = {"process": "ss", "res": "typ", "cap": "typ", "temp": 125, "vdd": 3.0}
    lines = spice.header(corner, library=LIBRARY).split("\n")
    assert lines[1:] == [*section_ss("nom", "nom", "res_typical__cap_typical"), ".option seed=1", ".temp 125",
                         ".param vdd=3.0", ""]


def test_header_with_a_seed_draws_mismatch():
    lines = spice.header({"process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 3.3}, seed=7).split("\n")
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=7" in lines
