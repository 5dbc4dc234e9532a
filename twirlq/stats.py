"""Statistics of the bit stream: bias, frequency and runs tests, serial correlation and
the straight-line fit of bias against detected rate."""

import math
from typing import NamedTuple

import numpy as np

# NIST SP 800-22, sections 2.1.7 and 2.3.7: at least 100 bits
LEAST_TEST_BITS = 100


class StatsError(ValueError):
    pass


class LineFit(NamedTuple):
    slope: float
    intercept: float
    r_squared: float


def _bits(bits, least=1):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise StatsError(f"a bit stream is one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise StatsError(f"needs at least {least} bits, got {array.size}")
    if array.dtype != bool and not np.issubdtype(array.dtype, np.number):
        raise StatsError(f"bits must be numbers 0 and 1, got {array.dtype}")
    if not np.all((array == 0) | (array == 1)):
        raise StatsError("bits must all be 0 or 1")
    return array.astype(np.int64)


def _numbers(values, name, least):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < least:
        raise StatsError(f"{name} must be a list of at least {least} numbers")
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise StatsError(f"{name} must be numbers, got {array.dtype}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise StatsError(f"{name} must be finite")
    return array


def bias(bits):
    """P(1) - 0.5, signed."""
    bits = _bits(bits)
    return bits.sum() / bits.size - 0.5


def bias_sigma(count):
    """Standard deviation of the bias of `count` fair bits."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise StatsError(f"bit count must be a positive integer, got {count!r}")
    return 1 / (2 * math.sqrt(count))


def frequency_test(bits):
    """P-value of the frequency (monobit) test, NIST SP 800-22 section 2.1."""
    bits = _bits(bits, LEAST_TEST_BITS)
    total = 2 * int(bits.sum()) - bits.size
    return math.erfc(abs(total) / math.sqrt(bits.size) / math.sqrt(2))


def runs(bits):
    """Number of runs of identical bits."""
    bits = _bits(bits)
    return 1 + int(np.count_nonzero(bits[1:] != bits[:-1]))


def runs_test(bits):
    """P-value of the runs test, NIST SP 800-22 section 2.3. A stream that fails the
    test's frequency prerequisite gets 0, as the test prescribes."""
    bits = _bits(bits, LEAST_TEST_BITS)
    n = bits.size
    share = bits.sum() / n
    if abs(share - 0.5) >= 2 / math.sqrt(n):
        return 0.0
    spread = share * (1 - share)
    return math.erfc(abs(runs(bits) - 2 * n * spread) / (2 * math.sqrt(2 * n) * spread))


def serial_correlation(bits, k):
    """Lag-k serial correlation (n S_k - S^2) / (n S_2 - S^2) over the n = N - k pairs
    (x_j, x_j+k) of an N-bit stream, where S and S_2 sum x_j and x_j^2 over the pairs'
    first bits and S_k sums x_j x_j+k."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or k < 1:
        raise StatsError(f"lag must be a positive integer, got {k!r}")
    bits = _bits(bits, k + 2)
    first = bits[:-k]
    pairs = first.size
    total = int(first.sum())
    squares = int((first * first).sum())
    products = int((first * bits[k:]).sum())
    spread = pairs * squares - total * total
    if spread == 0:
        raise StatsError("a constant stream has no serial correlation")
    return (pairs * products - total * total) / spread


def linear_fit(x, y):
    """Least-squares line through (x, y) with its r^2."""
    x = _numbers(x, "x", 3)
    y = _numbers(y, "y", 3)
    if x.size != y.size:
        raise StatsError(f"x and y differ in length ({x.size} and {y.size})")
    dx = x - x.mean()
    dy = y - y.mean()
    sxx = float(dx @ dx)
    syy = float(dy @ dy)
    if sxx == 0:
        raise StatsError("x does not vary")
    if syy == 0:
        raise StatsError("y does not vary, so r^2 is undefined")
    slope = float(dx @ dy) / sxx
    intercept = float(y.mean() - slope * x.mean())
    residual = y - (slope * x + intercept)
    return LineFit(slope, intercept, 1 - float(residual @ residual) / syy)


def expected_r_squared(x, slope, sigma):
    """r^2 expected from a line of this slope when each point carries independent noise
    sigma, as the ratio of the expected explained and total sums of squares. A bias from
    N bits has sigma = 1 / (2 sqrt(N))."""
    x = _numbers(x, "x", 3)
    for name, value in (("slope", slope), ("sigma", sigma)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise StatsError(f"{name} must be a finite number, got {value!r}")
    if sigma < 0:
        raise StatsError(f"sigma must not be negative, got {sigma!r}")
    dx = x - x.mean()
    signal = slope * slope * float(dx @ dx)
    noise = sigma * sigma
    if signal + noise == 0:
        raise StatsError("with no slope and no noise r^2 is undefined")
    return (signal + noise) / (signal + (x.size - 1) * noise)
