import math

import numpy as np
import pytest

from twirlq import stats
from twirlq.stats import StatsError

# the 100-bit example of NIST SP 800-22, sections 2.1.8 and 2.3.8
EXAMPLE = [int(c) for c in
           "11001001000011111101101010100010001000010110100011"
           "00001000110100110001001100011001100010100010111000"]


def test_bias_known_answer_and_sign():
    assert stats.bias([1, 1, 1, 0]) == pytest.approx(0.25)
    assert stats.bias([0, 0, 0, 1]) == pytest.approx(-0.25)
    assert stats.bias([True, False]) == 0.0
    assert stats.bias_sigma(10**6) == pytest.approx(5e-4)


def test_frequency_test_known_answer():
    assert stats.frequency_test(EXAMPLE) == pytest.approx(0.109599, abs=1e-6)
    assert stats.frequency_test([1] * 100) < 1e-20


def test_runs_known_answer():
    assert stats.runs([0, 0, 1, 1, 1, 0, 1]) == 4
    assert stats.runs([1]) == 1
    assert stats.runs(EXAMPLE) == 52
    assert stats.runs_test(EXAMPLE) == pytest.approx(0.500798, abs=1e-6)
    # too few runs and too many runs both fail
    assert stats.runs_test([0] * 50 + [1] * 50) < 1e-10
    assert stats.runs_test([0, 1] * 50) < 1e-10


def test_runs_test_prerequisite():
    # P(1) = 0.71 over 100 bits lies more than 2 / sqrt(n) from a half
    assert stats.runs_test([1] * 71 + [0] * 29) == 0.0


def test_serial_correlation_known_answers():
    # lag 1 over 7 pairs: S = 4, S_2 = 4, S_1 = 1, so (7 - 16) / (28 - 16)
    assert stats.serial_correlation([1, 1, 0, 1, 0, 0, 1, 0], 1) == pytest.approx(-0.75)
    # lag 2 over 6 pairs: S = 3, S_2 = 3, S_2lag = 1, so (6 - 9) / (18 - 9)
    assert stats.serial_correlation([1, 1, 0, 1, 0, 0, 1, 0], 2) == pytest.approx(-1 / 3)


def test_alternating_stream_is_anticorrelated():
    alternating = np.tile([0, 1], 5000)
    assert stats.serial_correlation(alternating, 1) == pytest.approx(-1, abs=1e-3)
    assert stats.serial_correlation(alternating, 2) == pytest.approx(1, abs=1e-3)


def test_fair_stream_is_uncorrelated():
    bits = np.random.default_rng(11).integers(0, 2, 200_000)
    limit = 3 / math.sqrt(bits.size)
    for k in (1, 2, 3):
        assert abs(stats.serial_correlation(bits, k)) < limit
    assert abs(stats.bias(bits)) < 3 * stats.bias_sigma(bits.size)
    assert stats.frequency_test(bits) > 1e-3
    assert stats.runs_test(bits) > 1e-3


def test_biased_iid_stream_gives_no_correlation():
    # P(1) = 0.6: equation 4 as printed in the paper would give about 1.5 here
    bits = (np.random.default_rng(12).random(200_000) < 0.6).astype(np.uint8)
    assert abs(stats.serial_correlation(bits, 1)) < 4 / math.sqrt(bits.size)
    assert stats.bias(bits) == pytest.approx(0.1, abs=0.005)
    assert stats.frequency_test(bits) < 1e-10


def test_correlated_stream_is_seen():
    # each bit repeated once: lag-1 correlation near 0.5
    bits = np.repeat(np.random.default_rng(13).integers(0, 2, 50_000), 2)
    assert stats.serial_correlation(bits, 1) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("bad", [[], [0, 2, 1], [0.5, 1.0], ["0", "1"], [[0, 1], [1, 0]], None])
def test_garbled_input_fails(bad):
    with pytest.raises(StatsError):
        stats.bias(bad)


def test_short_or_constant_input_fails():
    with pytest.raises(StatsError, match="at least"):
        stats.frequency_test([0, 1] * 10)
    with pytest.raises(StatsError, match="at least"):
        stats.runs_test([0, 1] * 10)
    with pytest.raises(StatsError, match="at least"):
        stats.serial_correlation([0, 1], 1)
    with pytest.raises(StatsError, match="constant"):
        stats.serial_correlation([1] * 100, 1)
    with pytest.raises(StatsError, match="lag"):
        stats.serial_correlation([0, 1] * 50, 0)
    with pytest.raises(StatsError):
        stats.bias_sigma(0)


def test_linear_fit_known_answer():
    fit = stats.linear_fit([1, 2, 3, 4], [3, 5, 7, 9])
    assert fit.slope == pytest.approx(2)
    assert fit.intercept == pytest.approx(1)
    assert fit.r_squared == pytest.approx(1)
    # residuals -0.5, 1, -0.5 about the line y = 1 + x, r^2 = 1 - 1.5 / 3.5
    fit = stats.linear_fit([0, 1, 2], [0.5, 3, 2.5])
    assert fit.slope == pytest.approx(1)
    assert fit.intercept == pytest.approx(1)
    assert fit.r_squared == pytest.approx(1 - 1.5 / 3.5)
    falling = stats.linear_fit([2, 1, 0], [0, 1, 2])
    assert falling.slope == pytest.approx(-1) and falling.intercept == pytest.approx(2)


def test_linear_fit_rejects_bad_input():
    with pytest.raises(StatsError):
        stats.linear_fit([1, 2], [1, 2])
    with pytest.raises(StatsError):
        stats.linear_fit([1, 2, 3], [1, 2])
    with pytest.raises(StatsError):
        stats.linear_fit([1, 1, 1], [1, 2, 3])
    with pytest.raises(StatsError):
        stats.linear_fit([1, 2, 3], [1, float("nan"), 3])
    with pytest.raises(StatsError):
        stats.linear_fit([1, 2, 3], [2, 2, 2])


def test_expected_r_squared():
    rates = np.array([20e6, 40e6, 60e6, 80e6, 100e6])
    sigma = stats.bias_sigma(10**7)
    # 50 ps of skew over 1e7 bits a point: about 0.97
    assert stats.expected_r_squared(rates, 25e-12, sigma) == pytest.approx(0.971, abs=0.001)
    assert stats.expected_r_squared(rates, 25e-12, 0.0) == 1.0
    assert stats.expected_r_squared(rates, 0.0, sigma) == pytest.approx(0.25)
    # against seeded trials of the same fit
    generator = np.random.default_rng(14)
    trials = [stats.linear_fit(rates, 25e-12 * rates + generator.normal(0, sigma, rates.size)).r_squared
              for _ in range(4000)]
    assert np.mean(trials) == pytest.approx(stats.expected_r_squared(rates, 25e-12, sigma), abs=0.003)
    with pytest.raises(StatsError):
        stats.expected_r_squared(rates, 25e-12, -1.0)
    with pytest.raises(StatsError):
        stats.expected_r_squared(rates, 0.0, 0.0)
    with pytest.raises(StatsError):
        stats.expected_r_squared(rates[:2], 25e-12, sigma)
