import pytest

from dacsizer import cli, spec
from dacsizer.current_steering import sizing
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
    ("spec_source_pmos.toml", "devices.source: pfet_g5v0d10v5 is a p-channel device"),
    ("spec_switch_pmos.toml", "devices.switch: pfet_g5v0d10v5 is a p-channel device"),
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
    ("spec_misspelt_load_mismatch.toml", "dac.load_mismatch_prc: not a key of the specification"),
    ("spec_misspelt_settling.toml", "dac.settling_nss: not a key of the specification"),
    ("spec_misspelt_bias_table.toml", "bais: not a key of the specification"),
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


def test_a_misspelt_key_is_named_before_the_key_it_stands_for_is_missed():
    path = CASES / "spec_misspelt_load_mismatch.toml"
    with pytest.raises(spec.SpecError) as refused:
        spec.load(path)
    assert str(refused.value) == f"{path}: dac.load_mismatch_prc: not a key of the specification"


def test_a_misspelt_table_is_named_before_its_keys_are_missed():
    path = CASES / "spec_misspelt_bias_table.toml"
    with pytest.raises(spec.SpecError) as refused:
        spec.load(path)
    assert str(refused.value) == f"{path}: bais: not a key of the specification"


def test_a_table_written_as_a_value_is_refused(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "specs" / "dac10.toml").read_text().replace("[dac]", "segmentation = 4\n\n[dac]", 1))
    with pytest.raises(spec.SpecError, match="segmentation: 4 is not a table"):
        spec.load(path)


def test_a_spec_with_every_optional_key_is_read(tmp_path):
    path = tmp_path / "spec.toml"
    text = (ROOT / "specs" / "dac10.toml").read_text()
    text = text.replace("[dac]", "[dac]\nsettling_ns = 15.0", 1)
    text = text.replace("[error]", "[segmentation]\nbinary_bits = 4\n\n[error]", 1)
    path.write_text(text)
    block = spec.load(path)
    assert block.settling_ns == 15.0
    assert block.binary_bits == 4
    assert block.load_mismatch_pct == 2.0


def test_wrong_type_names_the_key(tmp_path):
    path = tmp_path / "dac.toml"
    path.write_text((ROOT / "specs" / "dac10.toml").read_text().replace("bits = 10", 'bits = "ten"'))
    with pytest.raises(spec.SpecError, match="dac.bits: 'ten' is not a whole number"):
        spec.load(path)


def test_unwritable_build_folder_is_refused_in_one_line_before_sizing(tmp_path, capsys, monkeypatch):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the build folder's parent should be\n")
    monkeypatch.setattr(sizing, "size", lambda *arguments: pytest.fail("sized before the folder was checked"))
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


def without(text, key):
    """A specification's text without the line of one dotted key."""
    table, name = key.rpartition(".")[::2]
    lines, current = [], ""
    for line in text.splitlines():
        if line.startswith("["):
            current = line.strip("[]")
        elif current == table and line.split("=")[0].strip() == name:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


OPTIONAL = ("dac.settling_ns", "segmentation.binary_bits")


@pytest.mark.parametrize("key", [key for key in spec.KEYS if key not in OPTIONAL])
def test_every_known_key_is_read(key, tmp_path):
    path = tmp_path / "spec.toml"
    text = without((ROOT / "specs" / "dac10.toml").read_text(), key)
    assert text != (ROOT / "specs" / "dac10.toml").read_text()
    path.write_text(text.replace('"../process/', f'"{ROOT}/process/'))
    with pytest.raises(spec.SpecError, match=f": {key}: missing"):
        spec.load(path)

