"""INL and DNL yield of a segmented unit-element DAC from threshold mismatch."""

import functools
import math

import numpy as np

BINARY_DRAWS = 20_000
# Chebyshev fit of erfc with a fractional error below 1.2e-7 everywhere, so tail chances keep their digits
ERFC_TERMS = (-1.26551223, 1.00002368, 0.37409196, 0.09678418, -0.18628806, 0.27886807, -1.13520398, 1.48851587,
              -0.82215223, 0.17087277)


def kolmogorov(x):
    """P(sup |b(t)| < x) for a standard Brownian bridge b."""
    # The series converges slowly near zero, where the law is below 1e-7 anyway
    if x < 0.2:
        return 0.0
    total = sum((-1) ** (j - 1) * math.exp(-2 * j * j * x * x) for j in range(1, 101))
    return 1 - 2 * total


def kolmogorov_inverse(probability):
    if not 0 < probability < 1:
        raise ValueError(f"a probability strictly between 0 and 1 is needed, not {probability}")
    low, high = 0.2, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if kolmogorov(middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def per_sample_yield(all_pass, samples):
    """Yield of one sample such that all of the seeded samples pass with the given probability."""
    return all_pass ** (1 / samples)


def inl_yield(sigma_unit, units, bound_lsb):
    """P(max |INL| < bound) for unit current errors of relative sigma sigma_unit."""
    return kolmogorov(bound_lsb / (sigma_unit * math.sqrt(units)))


# A segmentation search asks for the same targets at every split
@functools.lru_cache(maxsize=256)
def sigma_for_yield(units, bound_lsb, probability):
    """Largest relative unit sigma that keeps max |INL| below the bound with the given probability."""
    return bound_lsb / (kolmogorov_inverse(probability) * math.sqrt(units))


def _normal_above(x):
    """P(Z > x) of a standard normal, accurate far into the tail."""
    z = np.abs(np.asarray(x, dtype=float)) / math.sqrt(2)
    t = 1 / (1 + 0.5 * z)
    polynomial = np.zeros_like(z)
    for term in reversed(ERFC_TERMS):
        polynomial = polynomial * t + term
    tail = t * np.exp(-z * z + polynomial) / 2
    return np.where(np.asarray(x) >= 0, tail, 1 - tail)


@functools.lru_cache(maxsize=64)
def _binary_draws(binary_bits, draws, seed):
    """Sum of the binary segments' errors and the largest |step error| inside the binary part, per draw, for
    unit errors of sigma 1. A step into a code whose lowest set bit is k turns segment k on and the k segments
    below it off, so the binary part has only binary_bits distinct steps."""
    if binary_bits == 0:
        return np.zeros(draws), np.zeros(draws)
    generator = np.random.default_rng(seed)
    errors = generator.standard_normal((draws, binary_bits)) * np.sqrt(2.0 ** np.arange(binary_bits))
    below = np.concatenate([np.zeros((draws, 1)), np.cumsum(errors, axis=1)[:, :-1]], axis=1)
    return errors.sum(axis=1), np.abs(errors - below).max(axis=1)


def dnl_yield(sigma_unit, unary_bits, binary_bits, bound_lsb, draws=BINARY_DRAWS, seed=1):
    """P(max |DNL| < bound) for unit errors of relative sigma sigma_unit.

    Given the binary segments' errors, the carries into the 2^U - 1 unary segments are independent, so their
    joint chance is taken exactly and only the binary part is drawn (with a fixed seed)."""
    total, inside = _binary_draws(binary_bits, draws, seed)
    passing = (sigma_unit * inside < bound_lsb).astype(float)
    segments = 2 ** unary_bits - 1
    if segments:
        spread = sigma_unit * math.sqrt(2 ** binary_bits)
        shift = sigma_unit * total
        carry = 1 - _normal_above((bound_lsb - shift) / spread) - _normal_above((bound_lsb + shift) / spread)
        passing *= np.clip(carry, 0, 1) ** segments
    return float(passing.mean())


@functools.lru_cache(maxsize=256)
def sigma_for_dnl(unary_bits, binary_bits, bound_lsb, probability):
    """Largest relative unit sigma that keeps max |DNL| below the bound with the given probability."""
    if not 0 < probability < 1:
        raise ValueError(f"a probability strictly between 0 and 1 is needed, not {probability}")
    low, high = 1e-3, 0.5
    for _ in range(24):
        middle = math.sqrt(low * high)
        if dnl_yield(middle, unary_bits, binary_bits, bound_lsb) >= probability:
            low = middle
        else:
            high = middle
    return low


def transfer_errors(sigma_unit, unary_bits, binary_bits, draws=10_000, seed=1):
    """Largest |endpoint INL| and |DNL| in LSB of each draw, from a Monte Carlo of the segmented transfer.

    The transfer at unary level u and binary code b is U(u) + B(b), so in LSB its INL is a(u) + c(b) with
    a(u) = U(u) / LSB - u 2^B and c(b) = B(b) / LSB - b, and the extremes over all codes are the sums of the
    extremes of a and c. The DNL steps are those of c inside the binary part and the carries between levels."""
    generator = np.random.default_rng(seed)
    size = 2 ** binary_bits
    segments = 2 ** unary_bits - 1
    codes = 2 ** (unary_bits + binary_bits)
    weights = 2.0 ** np.arange(binary_bits)
    bits = (np.arange(size)[:, None] >> np.arange(binary_bits)) & 1
    unary = size + sigma_unit * math.sqrt(size) * generator.standard_normal((draws, segments))
    binary = weights + sigma_unit * np.sqrt(weights) * generator.standard_normal((draws, binary_bits))
    levels = np.concatenate([np.zeros((draws, 1)), np.cumsum(unary, axis=1)], axis=1)
    parts = binary @ bits.T
    lsb = (levels[:, -1:] + parts[:, -1:]) / (codes - 1)
    level_inl = levels / lsb - size * np.arange(segments + 1)
    part_inl = parts / lsb - np.arange(size)
    worst_inl = np.maximum(level_inl.max(axis=1) + part_inl.max(axis=1), -(level_inl.min(axis=1) + part_inl.min(axis=1)))
    steps = [np.diff(part_inl, axis=1)]
    if segments:
        steps.append(np.diff(level_inl, axis=1) + part_inl[:, :1] - part_inl[:, -1:])
    worst_dnl = np.abs(np.concatenate(steps, axis=1)).max(axis=1)
    return worst_inl, worst_dnl


def median_worst_inl(sigma_unit, units, samples):
    """Median of the worst |INL| of a batch of samples, from the bridge law: K(x / (sigma sqrt N))^n = 1/2."""
    return kolmogorov_inverse(0.5 ** (1 / samples)) * sigma_unit * math.sqrt(units)


def median_worst_dnl(sigma_unit, unary_bits, binary_bits, samples):
    """Median of the worst |DNL| of a batch of samples, from the law of the carries."""
    low, high = 1e-3, 10.0
    for _ in range(30):
        middle = math.sqrt(low * high)
        if dnl_yield(sigma_unit, unary_bits, binary_bits, middle) ** samples < 0.5:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def median_worst(worst, samples):
    """Median over batches of the largest of a batch of the given number of samples."""
    worst = np.asarray(worst, dtype=float)
    batches = len(worst) // samples
    if batches < 1 or not np.isfinite(worst).all():
        raise ValueError(f"{len(worst)} finite draws are needed for batches of {samples}")
    return float(np.median(worst[:batches * samples].reshape(batches, samples).max(axis=1)))
