import math

import pytest

from dacsizer import chain, cli
from conftest import CASES, ROOT


# hand calculations at one point each

def test_friis_of_two_stages_by_hand():
    # F1 = 2 (3.01 dB), G1 = 10 dB, F2 = 11 (10.41 dB): 2 + (11 - 1) / 10 = 3
    assert chain.friis([(10.0, 2.0), (1.0, 11.0)]) == pytest.approx(3.0, rel=1e-12)
    assert chain.friis([(1.0, 11.0), (10.0, 2.0)]) == pytest.approx(12.0, rel=1e-12)


def test_sinc_droop_at_a_quarter_of_the_rate_by_hand():
    # sin(pi / 4) / (pi / 4) = 0.900316, or -0.9121 dB
    assert chain.sinc_db(12.5, 50.0) == pytest.approx(-0.9121, abs=1e-4)
    assert chain.sinc_db(0.0, 50.0) == 0.0


def test_evm_of_a_known_snr():
    assert chain.evm_pct_of_snr(30.0) == pytest.approx(3.1623, abs=1e-4)
    assert chain.snr_db_of_evm(1.0) == pytest.approx(40.0, abs=1e-12)
    assert chain.snr_db_of_evm(chain.evm_pct_of_snr(33.5)) == pytest.approx(33.5, abs=1e-12)


def test_quantisation_of_a_full_scale_sine_over_the_whole_nyquist_zone():
    # 6.02 N + 1.76 dB, less 20 log10(2^N / (2^N - 1)) for the endpoint range
    found = chain.quantisation_snr_db(10, chain.SINE_PAPR_DB, 50.0, 25.0)
    assert found == pytest.approx(6.0206 * 10 + 1.7609 - 0.0085, abs=2e-3)
    assert chain.quantisation_snr_db(10, chain.SINE_PAPR_DB, 50.0, 5.0) == pytest.approx(found + 6.9897, abs=1e-3)


def test_spread_code_widths_raise_the_quantisation_noise():
    # widths uniform over 0.5 to 1.5 LSB: mean cube 1.25, so 0.97 dB more noise
    plain = chain.quantisation_snr_db(10, 9.5, 50.0, 5.0)
    assert plain - chain.quantisation_snr_db(10, 9.5, 50.0, 5.0, dnl_lsb=0.5) == pytest.approx(0.9691, abs=1e-4)


def test_static_error_by_hand():
    # 511.5 / 10^(9.5 / 20) = 171.34 LSB rms against 1 LSB
    assert chain.static_error_db(10, 9.5, 1.0) == pytest.approx(20 * math.log10(171.34), abs=1e-3)


def test_butterworth_at_its_corner_and_an_octave_above():
    assert chain.butterworth_db(8.0, 8.0, 2) == pytest.approx(3.0103, abs=1e-4)
    assert chain.butterworth_db(16.0, 8.0, 2) == pytest.approx(10 * math.log10(17), abs=1e-9)
    corner = chain.butterworth_corner(5.0, 2, 0.5)
    assert chain.butterworth_db(5.0, corner, 2) == pytest.approx(0.5, abs=1e-9)


def test_least_order_is_the_lowest_that_meets():
    # at 45 MHz with 0.5 dB at 5 MHz, order 1 gives 10.4 dB and order 2 gives 29.0 dB
    assert chain.least_order(5.0, 45.0, 0.5, 25.9) == 2
    assert chain.least_order(5.0, 45.0, 0.5, 10.0) == 1
    assert chain.least_order(5.0, 45.0, 0.5, 29.1) == 3
    assert chain.least_order(5.0, 6.0, 0.5, 200.0) is None


def test_widest_channel_meets_the_rejection_at_its_edge():
    widest = chain.widest_channel_mhz(50.0, 2, 0.5, 45.0)
    assert chain.image_rejection_dbc(widest / 2 * 0.999, 50.0, 2, 0.5) >= 45.0
    assert chain.image_rejection_dbc(widest / 2 * 1.001, 50.0, 2, 0.5) < 45.0


def test_ripple_round_trip_and_a_hand_point():
    # 0.5 dB peak to peak: (1.05925 - 1) / 2 = 0.02963 amplitude, 0.02095 rms
    assert math.sqrt(chain.ripple_error(0.5)) == pytest.approx(0.02095, abs=1e-5)
    assert chain.ripple_db_of_error(chain.ripple_error(0.26)) == pytest.approx(0.26, abs=1e-12)


def test_spread_takes_the_largest_over_the_least_in_either_order():
    assert chain.spread_db({"a": 40.0, "b": 60.0}) == pytest.approx(20 * math.log10(1.5), abs=1e-12)
    assert chain.spread_db({"a": 60.0, "b": 40.0}) == pytest.approx(20 * math.log10(1.5), abs=1e-12)


def test_trim_range_takes_the_least_and_greatest_sheet_in_either_order():
    assert chain.trim_range({"tt": 50.0, "ss_hot": 60.0, "ff_cold": 40.0}, "tt") == (0.8, 1.2)
    assert chain.trim_range({"ff_cold": 40.0, "tt": 50.0, "ss_hot": 60.0}, "tt") == (0.8, 1.2)


# the study of the committed chain

@pytest.fixture(scope="module")
def found():
    return chain.study(chain.load(ROOT / "specs" / "tx_chain.toml"))


def test_the_dac_share_of_the_committed_chain(found):
    # 3 % with half to the baseband is 2.121 %, 33.47 dB; the DAC's 0.4 of it needs 37.45 dB
    assert found["baseband_evm_pct"] == pytest.approx(2.1213, abs=1e-4)
    assert found["dac_sndr_db"] == pytest.approx(33.468 + 3.979, abs=1e-3)
    rows = {row["row"]: row for row in found["dac_rows"]}
    assert rows["inl"]["margin_db"] > 0 and rows["all rows"]["margin_db"] > 0


def test_the_dac_level_and_its_loads_noise_by_hand(found):
    # 0.1 V peak in 100 ohm is -10 dBm, and 9.5 dB lower on the mean. 4 k 290 K 100 ohm 5 MHz is 8.0076e-12 V2
    # against 0.01 / 10^0.95 = 1.12202e-3 V2 of signal, 81.465 dB.
    assert found["signal_dbm"] == pytest.approx(-19.5, abs=1e-9)
    assert found["load_noise_db"] == pytest.approx(81.465, abs=1e-3)
    levels = {level["name"]: level for level in found["levels"]}
    assert levels["vga"]["mean_dbm"] == pytest.approx(-10.0, abs=1e-9)
    assert levels["vga"]["largest_dbm"] == pytest.approx(-10.0, abs=1e-9)


def test_the_images_of_the_committed_chain(found):
    first = found["images"][0]
    assert first["rate_msps"] == 50.0 and first["image_mhz"] == 45.0
    assert first["droop_db"] == pytest.approx(0.1434, abs=1e-4)
    assert first["order"] == 2


def test_the_phase2_rows_of_the_committed_chain(found):
    assert found["string"]["bits"] == 5 and found["string"]["steps"] == 30
    assert found["trim"]["least_bits"] == 6
    rows = {(row["dac"], row["row"]) for row in chain.phase2_rows(found)}
    assert {("vgastring", "inl"), ("vgastring", "settling"), ("trim6", "step"), ("trim6", "range_low")} <= rows


def test_the_command_prints_the_budget(capsys):
    assert cli.main(["chain", str(ROOT / "specs" / "tx_chain.toml")]) == 0
    assert "## The DAC's share" in capsys.readouterr().out


# refusals, one line each

REFUSED = [
    ("chain_garbled.toml", "not a TOML file"),
    ("chain_absent.toml", "no such file"),
    ("chain_negative_gain.toml", "block[1].gain: -2.0 is not a positive power gain"),
    ("chain_empty.toml", "block: the chain has no stage after the DAC"),
    ("chain_shares_over.toml", "add up to 1.0001, more than 1"),
    ("chain_channel_at_rate.toml", "signal.channel_mhz: 50 MHz does not fit below the half rate of 50 MS/s"),
    ("chain_no_inl.toml", "the inl row has no max"),
    ("chain_trim_step_past.toml", "trim.bits: 6 bits give a step of 0.697 %, past trim.step_pct of 0.69 %, and 7 bits"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_a_bad_chain_is_refused_in_one_line(name, message, capsys):
    assert cli.main(["chain", str(CASES / name)]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1


def test_shares_that_add_up_to_one_are_taken():
    assert chain.load(CASES / "chain_shares_full.toml").dac_share == 0.4


def test_noise_figure_of_a_two_block_chain_by_hand():
    # 15 dB then 20 dB behind 0 dB of gain: 31.62 + (100 - 1) = 130.62, or 21.16 dB
    found = chain.study(chain.load(CASES / "chain_good.toml"))
    assert found["chain_nf_db"] == pytest.approx(21.160, abs=1e-3)
    assert found["margin_share"] == pytest.approx(0.15, abs=1e-12)


def test_a_trim_step_just_within_its_limit_is_taken():
    found = chain.study(chain.load(CASES / "chain_trim_step_within.toml"))
    assert found["trim"]["step_pct"] == pytest.approx(0.697, abs=1e-3) and found["trim"]["dnl_lsb"] == 0.0
