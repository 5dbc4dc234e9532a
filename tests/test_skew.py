import numpy as np
import pytest

from twirlq import skew
from twirlq.skew import SearchError, ThresholdSearch


def run_search(search, threshold, rising=True):
    rounds = 0
    while not search.done:
        delays = search.next_delays()
        decisions = [int(d > threshold) if rising else int(d < threshold) for d in delays]
        search.update(delays, decisions)
        rounds += 1
        assert rounds < 40
    return search.threshold, rounds


@pytest.mark.parametrize("low, high", [(1.0e-9, 1.2e-9), (0.5e-9, 0.6e-9), (0.95e-9, 0.96e-9)])
def test_rising_search_finds_the_threshold_to_a_picosecond(low, high):
    found, _ = run_search(ThresholdSearch(0, low, high), 0.9317e-9)
    assert abs(found - 0.9317e-9) <= 0.5e-12


def test_falling_search_uses_the_other_decision():
    found, _ = run_search(ThresholdSearch(1, 2.0e-9, 2.3e-9), 2.1234e-9, rising=False)
    assert abs(found - 2.1234e-9) <= 0.5e-12


def test_search_catches_a_turn_back():
    search = ThresholdSearch(0, 1e-9, 2e-9)
    with pytest.raises(SearchError, match="not monotonic"):
        search.update([1.2e-9, 1.5e-9], [1, 0])


def test_search_takes_the_middle_of_a_contradiction_within_noise():
    search = ThresholdSearch(0, 1e-9, 2e-9, noise=2e-12)
    search.update([1.4805e-9, 1.4810e-9], [1, 0])
    assert search.done
    assert search.threshold == pytest.approx(1.48075e-9, abs=1e-16)
    strict = ThresholdSearch(0, 1e-9, 2e-9, noise=2e-12)
    with pytest.raises(SearchError):
        strict.update([1.4800e-9, 1.4830e-9], [1, 0])


def test_search_rejects_garbled_decisions():
    search = ThresholdSearch(0, 1e-9, 2e-9)
    with pytest.raises(SearchError):
        search.update([1e-9], [0.5])
    with pytest.raises(SearchError):
        search.update([1e-9, 2e-9], [0])
    with pytest.raises(SearchError):
        ThresholdSearch(0, 2e-9, 1e-9)


def test_skew_sign():
    # falling decision later than rising: extra high time, positive skew
    assert skew.skew(1.000e-9, 1.012e-9) == pytest.approx(12e-12)
    assert skew.skew(1.012e-9, 1.000e-9) == pytest.approx(-12e-12)


RISING = np.linspace(-40, 35, 16)


@pytest.mark.parametrize("skews", [RISING, -RISING])
def test_pick_code_lands_next_to_zero_either_direction(skews):
    code = skew.pick_code(skews)
    assert abs(skews[code]) == pytest.approx(np.min(np.abs(skews)))


def test_pick_code_prefers_the_smaller_neighbour():
    skews = np.arange(16) * 5.0 - 33.0
    # code 6 gives -3, code 7 gives +2
    assert skew.pick_code(skews) == 7
    assert skew.pick_code(-skews) == 7


def test_trim_figures_known_answers():
    figures = skew.trim_figures(RISING)
    assert figures.untrimmed == pytest.approx(RISING[8])
    assert figures.step == pytest.approx(5.0)
    assert figures.range_margin == pytest.approx(35.0)
    assert skew.trim_figures(-RISING).range_margin == pytest.approx(35.0)


@pytest.mark.parametrize("where", [0, 14])
def test_largest_step_is_found_at_either_end(where):
    skews = RISING.copy()
    skews[where + 1:] += 20.0
    assert skew.trim_figures(skews).step == pytest.approx(25.0)


def test_range_margin_takes_the_weaker_end_in_both_orders():
    low_short = np.linspace(-5, 60, 16)
    high_short = np.linspace(-60, 5, 16)
    assert skew.trim_figures(low_short).range_margin == pytest.approx(5.0)
    assert skew.trim_figures(high_short).range_margin == pytest.approx(5.0)
    assert skew.trim_figures(np.linspace(3, 60, 16)).range_margin == pytest.approx(-3.0)


def test_trim_figures_reject_garbled_tables():
    with pytest.raises(SearchError):
        skew.trim_figures(np.zeros(15))
    with pytest.raises(SearchError):
        skew.trim_figures(np.full(16, np.nan))
    with pytest.raises(SearchError, match="no direction"):
        skew.trim_figures(np.zeros(16))
