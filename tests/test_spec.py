import pytest

from dacsizer import cli, spec
from conftest import CASES, ROOT

REFUSED = [
    ("spec_missing_key.toml", "dac.full_scale_ma: missing"),
    ("spec_garbled.toml", "not a TOML file"),
    ("spec_yield_zero.toml", "yield.target: 0 is not strictly between 0 and 1"),
    ("spec_yield_one.toml", "yield.target: 1 is not strictly between 0 and 1"),
    ("spec_bits_15.toml", "dac.bits: 15 is outside 4 to 14"),
    ("spec_bits_3.toml", "dac.bits: 3 is outside 4 to 14"),
    ("spec_nokit.toml", "kit: nokit is not a kit on this machine"),
    ("spec_sigma_unreachable.toml", "error.inl_lsb:"),
    ("spec_full_scale_headroom.toml", "dac.full_scale_ma and segmentation.binary_bits:"),
    ("spec_binary_bits_11.toml", "segmentation.binary_bits: 11 is outside 0 to 10"),
    ("spec_binary_bits_misspelt.toml", "segmentation.binary_bit: not a key of the specification"),
    ("spec_dnl_missing.toml", "error.dnl_lsb: missing"),
    ("spec_inl_shares_full.toml", "error.inl_lsb: the impedance and gradient shares (0.01 + 0.99 LSB) leave nothing"),
    ("spec_dnl_shares_full.toml", "error.dnl_lsb: the impedance, gradient and carry shares (0.01 + 0.42 + 0.07 LSB) leave nothing"),
    ("spec_full_scale_shares_full.toml", "dac.full_scale_tolerance_pct: the IREF and mismatch shares"),
    ("spec_absent.toml", "no such file"),
    ("spec_load_mismatch_nan.toml", "dac.load_mismatch_pct: nan is not a finite number"),
    ("spec_yield_nan.toml", "yield.target: nan is not a finite number"),
    ("spec_full_scale_inf.toml", "dac.full_scale_ma: inf is not a finite number"),
    ("spec_unknown_table.toml", "yeild: not a key of the specification"),
    ("spec_second_full_scale.toml", "dac.full_scale_mA: not a key of the specification"),
    ("spec_vdd.toml", "dac.vdd_v: not a key of the specification"),
    ("spec_name_escape.toml", "name: '../../escape' is not a plain cell name"),
    ("spec_name_absolute.toml", "name: '/tmp/escape' is not a plain cell name"),
    ("spec_non_utf8.toml", "not UTF-8 text"),
    ("spec_process_non_utf8.toml", "process_table_non_utf8.json: not UTF-8 text"),
    ("", "is a folder, not a specification"),
    ("spec_rate_missing.toml", "dac.update_rate_msps: missing"),
    ("spec_rate_no_window.toml", "dac.update_rate_msps: 2000 MS/s leaves no settling window"),
    ("spec_settling_past_window.toml", "dac.settling_ns: 19.501 ns is past the bench's window of 19.5 ns"),
    ("spec_settling_zero.toml", "dac.settling_ns: 0.0 is not strictly between 0 and 1e+06"),
    ("spec_settling_text.toml", "dac.settling_ns: 'fast' is not a number"),
    ("spec_carry_missing.toml", "error.carry_dnl_lsb: missing"),
    ("spec_carry_negative.toml", "error.carry_dnl_lsb: -0.01 is outside 0 to 1000"),
]


@pytest.mark.parametrize("case, reason", REFUSED)
def test_bad_spec_is_refused_in_one_line_and_writes_nothing(case, reason, tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["size", str(CASES / case), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert reason in error
    assert not build.exists() or not any(build.rglob("*.*"))


@pytest.mark.parametrize("case", ["spec_bits_14.toml", "spec_yield_just_below_one.toml", "spec_inl_shares_nearly_full.toml",
                                  "spec_dnl_shares_nearly_full.toml", "spec_all_binary.toml",
                                  "spec_rate_small_window.toml", "spec_settling_window.toml"])
def test_edge_of_range_is_read(case):
    spec.load(CASES / case)


def test_a_spec_without_a_split_leaves_it_to_the_search():
    assert spec.load(ROOT / "specs" / "dac10.toml").binary_bits is None
    assert spec.load(CASES / "spec_all_binary.toml").binary_bits == 10


def test_an_empty_segmentation_table_leaves_the_split_to_the_search(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "dac10.toml").read_text().replace("[error]", "[segmentation]\n\n[error]", 1))
    assert spec.load(path).binary_bits is None


def test_mismatch_shares_are_what_the_systematic_shares_leave():
    block = spec.load(CASES / "spec_inl_shares_nearly_full.toml")
    assert block.mismatch_inl_lsb == pytest.approx(0.001)
    assert block.mismatch_dnl_lsb == pytest.approx(0.40)


def test_settling_defaults_to_the_window():
    block = spec.load(ROOT / "specs" / "dac10.toml")
    assert block.period_ns == pytest.approx(20)
    assert block.settling_ns == pytest.approx(19.5)
    assert spec.load(CASES / "spec_settling_window.toml").settling_ns == pytest.approx(19.5)


def test_default_spec_is_read():
    block = spec.load(ROOT / "specs" / "dac10.toml")
    assert block.units == 1023
    assert block.unit_current_a == pytest.approx(1.955e-6, rel=1e-3)


def test_wrong_type_names_the_key(tmp_path):
    path = tmp_path / "dac.toml"
    path.write_text((ROOT / "specs" / "dac10.toml").read_text().replace("bits = 10", 'bits = "ten"'))
    with pytest.raises(spec.SpecError, match="dac.bits: 'ten' is not a whole number"):
        spec.load(path)


def test_unwritable_build_folder_is_refused_in_one_line(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the build folder's parent should be\n")
    assert cli.main(["size", str(ROOT / "specs" / "dac10.toml"), "--build", str(blocker / "build")]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert str(blocker) in error


def test_process_table_is_found_from_the_spec_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", str(ROOT / "specs" / "dac10.toml"), "--build", "build"]) == 0
    assert (tmp_path / "build" / "dac10" / "sizing.json").is_file()


@pytest.mark.parametrize("name", ["dac10", "a", "dac_10", "Trim6"])
def test_plain_cell_names_are_read(name):
    assert spec.cell_name(name, "name") == name


@pytest.mark.parametrize("name", ["10dac", "dac-10", "dac10 ", "", "dac/10", "..", None, 10])
def test_names_that_are_not_plain_cell_names_are_refused(name):
    with pytest.raises(spec.SpecError, match="is not a plain cell name"):
        spec.cell_name(name, "name")
