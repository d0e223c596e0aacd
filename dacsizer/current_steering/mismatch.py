"""INL and DNL yield of a segmented unit-element DAC from threshold mismatch."""

import functools
import math
import numbers

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

# DNL law
GRID_HALF_WIDTH_SIGMAS = 8.5
GRID_NODES_EACH_SIDE = 30
# A step whose window reaches this many of its sigmas either side fails with a chance near 1e-15, taken as none
SAFE_STEP_SIGMAS = 8.0
ROOT_TOLERANCE = 1e-9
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


def _check_positive(name, value):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a finite positive number, not {value!r}")


def _check_bits(unary_bits, binary_bits):
    for name, bits in (("unary_bits", unary_bits), ("binary_bits", binary_bits)):
        if not isinstance(bits, numbers.Integral) or bits < 0:
            raise ValueError(f"{name} must be a whole number of bits, zero or more, not {bits!r}")
    if unary_bits + binary_bits == 0:
        raise ValueError("a DAC needs at least one bit")


def _grid_passing(bound, unary_bits, binary_bits, half):
    """P(max |DNL| < bound) for unit errors of sigma 1, with the density of the binary sum S_k carried from
    segment to segment on 2 half + 1 nodes. Given S_{k-1} = x, the step into segment k passes while S_k stays
    in (2x - bound, 2x + bound), so each node sends its mass to the cells of that window."""
    carries = 2 ** unary_bits - 1
    spread = math.sqrt(2 ** binary_bits)

    def carrying(total):
        inside = 1 - _normal_above((bound - total) / spread) - _normal_above((bound + total) / spread)
        return np.clip(inside, 0, 1) ** carries

    if binary_bits == 0:
        return float(carrying(0.0))
    first = next((k for k in range(binary_bits) if bound < SAFE_STEP_SIGMAS * math.sqrt(2 ** (k + 1) - 1)), binary_bits)
    width = GRID_HALF_WIDTH_SIGMAS * math.sqrt(2 ** binary_bits - 1) / half
    nodes = width * np.arange(-half, half + 1)
    if first:
        edges = width * np.arange(-half - 0.5, half + 1)
        mass = -np.diff(_normal_above(edges / math.sqrt(2 ** first - 1)))
    else:
        mass = (nodes == 0).astype(float)
    count = 2 * half + 1
    # cell edges less nodes
    offsets = width * np.arange(-count + 0.5, count)
    sigmas = np.sqrt(2.0 ** np.arange(first, binary_bits))[:, None]
    window_lows = _normal_above((nodes - bound) / sigmas)
    window_highs = _normal_above((nodes + bound) / sigmas)
    for beyond, window_low, window_high in zip(_normal_above(offsets / sigmas), window_lows, window_highs):
        tails = sliding_window_view(beyond, count)[::-1]
        lower, upper = tails[1:], tails[:-1]
        moved = np.minimum(lower, window_low[:, None]) - np.maximum(upper, window_high[:, None])
        mass = mass @ np.maximum(moved, 0)
    return float(mass @ carrying(nodes))


def _passing(bound, unary_bits, binary_bits):
    """The grid law with its h^2 error taken out by a second grid of half the spacing."""
    coarse = _grid_passing(bound, unary_bits, binary_bits, GRID_NODES_EACH_SIDE)
    fine = _grid_passing(bound, unary_bits, binary_bits, 2 * GRID_NODES_EACH_SIDE)
    return (4 * fine - coarse) / 3


def dnl_yield(sigma_unit, unary_bits, binary_bits, bound_lsb):
    """P(max |DNL| < bound) for unit errors of relative sigma sigma_unit.

    With unit errors of sigma 1, binary segment k has error e_k ~ N(0, 2^k) and the step into a code whose
    lowest set bit is k errs by e_k - S_{k-1}, with S_k = e_0 + ... + e_k. Each unary segment errs by
    u ~ N(0, 2^B), and the carry into it by u - S_{B-1}; given S_{B-1} the carries are independent."""
    _check_positive("sigma_unit", sigma_unit)
    _check_positive("bound_lsb", bound_lsb)
    _check_bits(unary_bits, binary_bits)
    return min(max(_passing(bound_lsb / sigma_unit, unary_bits, binary_bits), 0.0), 1.0)


def _independent_bound(unary_bits, binary_bits, failure):
    """Bound in unit sigmas at which independent steps of the same sigmas would fail with the given chance.
    By Sidak's inequality the steps together fail less often, so the DNL law's own bound lies at or below."""
    deviations = np.sqrt(2.0 ** np.arange(1, binary_bits + 2) - 1)
    counts = np.append(np.ones(binary_bits), 2 ** unary_bits - 1)
    bounds = deviations[-1] * np.linspace(0.1, 12, 600)
    passing = np.log1p(-2 * _normal_above(bounds[:, None] / deviations)) @ counts
    return float(np.interp(-math.log(failure), -np.log(-np.expm1(passing)), bounds))


@functools.lru_cache(maxsize=256)
def _critical_bound(unary_bits, binary_bits, failure):
    """Bound in unit sigmas that max |DNL| exceeds with the given chance. Secant steps on log(failure) against
    the squared bound, along which it runs nearly straight, kept inside a bracket that bisects when they leave."""
    def excess(square):
        chance = 1 - _passing(math.sqrt(square), unary_bits, binary_bits)
        return math.log(max(chance, 1e-300)) - math.log(failure)

    # zero bound always fails
    low, high = 0.0, _independent_bound(unary_bits, binary_bits, failure) ** 2
    last, last_excess = low, -math.log(failure)
    square, square_excess = high, excess(high)
    while square_excess > 0:
        low, last, last_excess = square, square, square_excess
        high = square = 1.1 * square
        square_excess = excess(square)
    while square_excess and abs(square - last) > ROOT_TOLERANCE * square:
        rise = square_excess - last_excess
        guess = square - square_excess * (square - last) / rise if rise else 0.5 * (low + high)
        if not low < guess < high:
            guess = 0.5 * (low + high)
        last, last_excess = square, square_excess
        square, square_excess = guess, excess(guess)
        if square_excess > 0:
            low = square
        else:
            high = square
    return math.sqrt(square)


def sigma_for_dnl(unary_bits, binary_bits, bound_lsb, probability):
    """Largest relative unit sigma that keeps max |DNL| below the bound with the given probability."""
    if not 0 < probability < 1:
        raise ValueError(f"a probability strictly between 0 and 1 is needed, not {probability}")
    _check_positive("bound_lsb", bound_lsb)
    _check_bits(unary_bits, binary_bits)
    return bound_lsb / _critical_bound(unary_bits, binary_bits, 1 - probability)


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
    """Median of the worst |DNL| of a batch of samples, from the law of the carries: P(max |DNL| < x)^n = 1/2."""
    _check_positive("sigma_unit", sigma_unit)
    _check_bits(unary_bits, binary_bits)
    return sigma_unit * _critical_bound(unary_bits, binary_bits, -math.expm1(math.log(0.5) / samples))


def median_worst(worst, samples):
    """Median over batches of the largest of a batch of the given number of samples."""
    worst = np.asarray(worst, dtype=float)
    batches = len(worst) // samples
    if batches < 1 or not np.isfinite(worst).all():
        raise ValueError(f"{len(worst)} finite draws are needed for batches of {samples}")
    return float(np.median(worst[:batches * samples].reshape(batches, samples).max(axis=1)))
