import math

import numpy as np
import pytest

from dacsizer.current_steering import mismatch


def test_kolmogorov_against_its_table():
    # Critical values of the Kolmogorov distribution: K(1.3581) = 0.95, K(1.6276) = 0.99
    assert mismatch.kolmogorov(1.3581) == pytest.approx(0.95, abs=2e-4)
    assert mismatch.kolmogorov(1.6276) == pytest.approx(0.99, abs=2e-4)
    assert mismatch.kolmogorov_inverse(0.95) == pytest.approx(1.3581, abs=2e-4)


def test_kolmogorov_series_summed_by_hand():
    # At x = 1 the terms exp(-2 j^2) are 0.1353352832, 0.0003354626, 0.0000000152 and 1.3e-14, so
    # K(1) = 1 - 2 (0.1353352832 - 0.0003354626 + 0.0000000152) = 1 - 2 x 0.1349998358 = 0.7300003284
    assert mismatch.kolmogorov(1.0) == pytest.approx(0.7300003284, abs=1e-9)


@pytest.mark.parametrize("probability", [0, 1, -0.1, 1.5])
def test_inverse_refuses_a_probability_outside_zero_to_one(probability):
    with pytest.raises(ValueError):
        mismatch.kolmogorov_inverse(probability)


def test_unit_sigma_by_hand():
    # 40 of 40 pass with probability 0.95: one sample needs 0.95 ** (1 / 40) = 0.998719.
    # Then 1 - 2 exp(-2 x^2) = 0.998719 gives x = 1.9170, and 0.95 / (1.9170 sqrt(1023)) = 1.549 %.
    sample = mismatch.per_sample_yield(0.95, 40)
    assert sample == pytest.approx(0.998719, abs=1e-6)
    x = math.sqrt(-math.log((1 - sample) / 2) / 2)
    assert x == pytest.approx(1.9170, abs=1e-3)
    assert mismatch.sigma_for_yield(1023, 0.95, sample) == pytest.approx(0.95 / (x * math.sqrt(1023)), rel=1e-4)


def thermometer_yield(sigma, bound, draws, seed):
    """Monte Carlo INL yield of a 10-bit thermometer transfer, every unit its own segment."""
    return float((mismatch.transfer_errors(sigma, 10, 0, draws, seed)[0] < bound).mean())


def test_bridge_law_agrees_with_monte_carlo_near_the_target():
    law = mismatch.inl_yield(0.02, 1023, 0.95)
    drawn = thermometer_yield(0.02, 0.95, 10_000, 3)
    assert drawn == pytest.approx(law, abs=0.01)


def test_bridge_law_is_conservative_at_low_yield():
    # The transfer has 1023 discrete steps, whose largest deviation lies a little below the continuous supremum
    law = mismatch.inl_yield(0.03, 1023, 0.95)
    drawn = thermometer_yield(0.03, 0.95, 10_000, 3)
    assert law < drawn < law + 0.03


def test_bridge_sigma_gives_its_yield_in_monte_carlo():
    sigma = mismatch.sigma_for_yield(1023, 0.95, 0.99)
    assert thermometer_yield(sigma, 0.95, 10_000, 5) == pytest.approx(0.99, abs=0.004)


def test_worst_of_batch_grows_with_sigma():
    small = mismatch.median_worst(mismatch.transfer_errors(0.01, 10, 0, 4000, 2)[0], 40)
    large = mismatch.median_worst(mismatch.transfer_errors(0.02, 10, 0, 4000, 2)[0], 40)
    assert large == pytest.approx(2 * small, rel=0.01)


def test_dnl_yield_by_hand_when_the_carries_barely_share():
    # With 3 binary bits the carry sigma is sqrt(2^4 - 1) sigma_u = 3.873 x 3.103 % = 0.1202 LSB, so one carry
    # stays within 0.5 LSB with 1 - 2 Q(4.160) = 0.999968, and 31 carries nearly independently give 0.99901.
    sigma = 0.03103
    assert mismatch.dnl_yield(sigma, 5, 3, 0.5) == pytest.approx(0.99901, abs=2e-4)


def test_dnl_law_agrees_with_monte_carlo_where_the_carries_share_the_binary_error():
    # At 4 + 4 the shared binary error matters: independent carries would give 0.944
    law = mismatch.dnl_yield(0.03103, 4, 4, 0.5)
    _, worst_dnl = mismatch.transfer_errors(0.03103, 4, 4, draws=20_000, seed=3)
    assert law == pytest.approx(0.958, abs=0.003)
    assert float((worst_dnl < 0.5).mean()) == pytest.approx(law, abs=0.005)


def drawn_dnl_failure(sigma, unary, binary, bound, seeds, draws):
    """Failure chance of the DNL law with the binary errors drawn and the carries taken exactly, as the module
    once had it, from one batch of draws per seed."""
    failures = []
    for seed in seeds:
        errors = np.random.default_rng(seed).standard_normal((draws, binary)) * np.sqrt(2.0 ** np.arange(binary))
        below = np.cumsum(errors, axis=1) - errors
        passing = sigma * np.abs(errors - below).max(axis=1) < bound
        spread, shift = sigma * math.sqrt(2 ** binary), sigma * errors.sum(axis=1)
        carry = 1 - mismatch._normal_above((bound - shift) / spread) - mismatch._normal_above((bound + shift) / spread)
        failures.append(1 - np.mean(passing * np.clip(carry, 0, 1) ** (2 ** unary - 1)))
    return float(np.mean(failures))


@pytest.mark.parametrize("unary, binary, bound, probability", [(6, 4, 0.47, 0.99), (0, 8, 0.5, 0.95)])
def test_dnl_law_agrees_with_four_million_draws_of_the_binary_part(unary, binary, bound, probability):
    sigma = mismatch.sigma_for_dnl(unary, binary, bound, probability)
    drawn = drawn_dnl_failure(sigma, unary, binary, bound, range(8), 500_000)
    assert 1 - mismatch.dnl_yield(sigma, unary, binary, bound) == pytest.approx(drawn, rel=0.02)
    # half a percent more sigma
    assert 1 - mismatch.dnl_yield(1.005 * sigma, unary, binary, bound) != pytest.approx(drawn, rel=0.02)


def test_dnl_law_agrees_with_two_million_drawn_transfers_at_the_sizing_target():
    sigma = mismatch.sigma_for_dnl(5, 5, 0.39, 0.95 ** (1 / 40))
    failures = sum(int((mismatch.transfer_errors(sigma, 5, 5, 100_000, seed)[1] >= 0.39).sum()) for seed in range(20))
    expected = 2_000_000 * (1 - mismatch.dnl_yield(sigma, 5, 5, 0.39))
    # Some 2600 failures scatter by their square root, 2 %, so three of those come on top of the law's own 2 %
    assert abs(failures - expected) < 0.02 * expected + 3 * math.sqrt(failures)


@pytest.mark.parametrize("unary, binary", [(1, 0), (0, 1)])
def test_one_bit_dnl_yield_by_hand(unary, binary):
    # 1 - 2 Q(0.5 / 0.25) = 1 - 2 x 0.0227501
    assert mismatch.dnl_yield(0.25, unary, binary, 0.5) == pytest.approx(0.9544997, abs=1e-6)


def test_dnl_yield_hardly_moves_where_a_step_starts_to_count():
    # 8 sigmas of step 3
    edge = 8 * math.sqrt(15) * 0.01
    counted = 1 - mismatch.dnl_yield(0.01, 0, 6, edge * (1 - 1e-9))
    passed = 1 - mismatch.dnl_yield(0.01, 0, 6, edge * (1 + 1e-9))
    assert counted == pytest.approx(passed, rel=0.005)


def test_dnl_sigma_is_the_largest_that_meets_the_yield():
    sample = mismatch.per_sample_yield(0.95, 40)
    sigma = mismatch.sigma_for_dnl(5, 5, 0.39, sample)
    tighter = mismatch.dnl_yield(sigma * (1 - 1e-6), 5, 5, 0.39)
    looser = mismatch.dnl_yield(sigma * (1 + 1e-6), 5, 5, 0.39)
    assert tighter > sample > looser


@pytest.mark.parametrize("unary, binary", [(10, 0), (6, 4)])
def test_dnl_sigma_at_a_yield_just_below_one(unary, binary):
    # A target of 0.999999 for all 40 samples leaves each a failure chance of 2.5e-8. At 10 + 0 two secant
    # points gave the same excess there and the search divided by zero.
    probability = mismatch.per_sample_yield(0.999999, 40)
    sigma = mismatch.sigma_for_dnl(unary, binary, 0.44, probability)
    assert 1 - mismatch.dnl_yield(sigma, unary, binary, 0.44) == pytest.approx(1 - probability, rel=1e-3)


def test_median_worst_dnl_is_where_a_batch_passes_half_the_time():
    median = mismatch.median_worst_dnl(0.012, 5, 5, 40)
    assert mismatch.dnl_yield(0.012, 5, 5, median * (1 - 1e-6)) ** 40 < 0.5
    assert mismatch.dnl_yield(0.012, 5, 5, median * (1 + 1e-6)) ** 40 > 0.5


@pytest.mark.parametrize("unary, binary", [(6, 4), (10, 0), (0, 6)])
def test_dnl_sigma_gives_its_yield_in_monte_carlo(unary, binary):
    sigma = mismatch.sigma_for_dnl(unary, binary, 0.47, 0.99)
    _, worst_dnl = mismatch.transfer_errors(sigma, unary, binary, draws=10_000, seed=4)
    assert float((worst_dnl < 0.47).mean()) == pytest.approx(0.99, abs=0.004)


def test_dnl_yield_falls_with_sigma_and_rises_with_the_bound():
    assert mismatch.dnl_yield(0.05, 6, 4, 0.47) < mismatch.dnl_yield(0.04, 6, 4, 0.47)
    assert mismatch.dnl_yield(0.05, 6, 4, 0.40) < mismatch.dnl_yield(0.05, 6, 4, 0.47)


def test_segmented_inl_agrees_with_the_bridge():
    worst_inl, _ = mismatch.transfer_errors(0.02, 6, 4, draws=10_000, seed=6)
    assert float((worst_inl < 0.95).mean()) == pytest.approx(mismatch.inl_yield(0.02, 1023, 0.95), abs=0.012)


def test_median_worst_picks_the_largest_of_each_batch_in_either_order():
    assert mismatch.median_worst([0.1, 0.3, 0.2, 0.5, 0.4, 0.6], 2) == pytest.approx(0.5)
    assert mismatch.median_worst([0.3, 0.1, 0.5, 0.2, 0.6, 0.4], 2) == pytest.approx(0.5)


@pytest.mark.parametrize("probability", [0, 1])
def test_dnl_inverse_refuses_a_probability_outside_zero_to_one(probability):
    with pytest.raises(ValueError):
        mismatch.sigma_for_dnl(6, 4, 0.47, probability)


@pytest.mark.parametrize("sigma, unary, binary, bound, name", [
    (math.nan, 5, 5, 0.5, "sigma_unit"), (0.0, 5, 5, 0.5, "sigma_unit"), (-0.03, 5, 5, 0.5, "sigma_unit"),
    (math.inf, 5, 5, 0.5, "sigma_unit"), ("0.03", 5, 5, 0.5, "sigma_unit"), (0.03, -1, 5, 0.5, "unary_bits"),
    (0.03, 5, -1, 0.5, "binary_bits"), (0.03, 5, 4.0, 0.5, "binary_bits"), (0.03, 5, 5, math.nan, "bound_lsb"),
    (0.03, 5, 5, 0.0, "bound_lsb"), (0.03, 0, 0, 0.5, "one bit")])
def test_dnl_yield_refuses_garbled_input(sigma, unary, binary, bound, name):
    with pytest.raises(ValueError, match=name):
        mismatch.dnl_yield(sigma, unary, binary, bound)


def test_dnl_inverses_refuse_garbled_input():
    with pytest.raises(ValueError, match="unary_bits"):
        mismatch.sigma_for_dnl(-1, 4, 0.47, 0.99)
    with pytest.raises(ValueError, match="bound_lsb"):
        mismatch.sigma_for_dnl(6, 4, math.nan, 0.99)
    with pytest.raises(ValueError, match="sigma_unit"):
        mismatch.median_worst_dnl(math.nan, 6, 4, 40)
    with pytest.raises(ValueError, match="binary_bits"):
        mismatch.median_worst_dnl(0.03, 6, -4, 40)


@pytest.mark.parametrize("worst", [[0.1], [0.1, float("nan")]])
def test_median_worst_refuses_too_few_or_garbled_draws(worst):
    with pytest.raises(ValueError):
        mismatch.median_worst(worst, 2)


@pytest.mark.parametrize("unary, binary", [(6, 4), (10, 0), (0, 6), (3, 3)])
def test_segmented_extremes_agree_with_the_whole_transfer(unary, binary):
    """The worst INL and DNL from the extremes of the two parts against every code of the same draws."""
    worst_inl, worst_dnl = mismatch.transfer_errors(0.03, unary, binary, draws=500, seed=8)
    generator = np.random.default_rng(8)
    size, codes = 2 ** binary, 2 ** (unary + binary)
    weights = 2.0 ** np.arange(binary)
    unary_currents = size + 0.03 * math.sqrt(size) * generator.standard_normal((500, 2 ** unary - 1))
    binary_currents = weights + 0.03 * np.sqrt(weights) * generator.standard_normal((500, binary))
    levels = np.concatenate([np.zeros((500, 1)), np.cumsum(unary_currents, axis=1)], axis=1)
    parts = binary_currents @ ((np.arange(size)[:, None] >> np.arange(binary)) & 1).T
    transfer = (levels[:, :, None] + parts[:, None, :]).reshape(500, -1)
    lsb = transfer[:, -1:] / (codes - 1)
    assert worst_inl == pytest.approx(np.abs(transfer / lsb - np.arange(codes)).max(axis=1), abs=1e-9)
    assert worst_dnl == pytest.approx(np.abs(np.diff(transfer, axis=1) / lsb - 1).max(axis=1), abs=1e-9)
