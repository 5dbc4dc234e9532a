import numpy as np
import pytest

from twirlq import arrivals
from twirlq.arrivals import ArrivalError


def test_arrival_rate_known_answer():
    # 80 Mc/s through 6 ns: 80 / (1 - 0.48)
    assert arrivals.arrival_rate(80e6, 6e-9) == pytest.approx(153.846e6, rel=1e-4)
    assert arrivals.arrival_rate(80e6, 0.0) == pytest.approx(80e6)


def test_arrival_rate_rejects_impossible_and_garbled():
    with pytest.raises(ArrivalError, match="cannot detect"):
        arrivals.arrival_rate(200e6, 6e-9)
    with pytest.raises(ArrivalError):
        arrivals.arrival_rate(-1, 6e-9)
    with pytest.raises(ArrivalError):
        arrivals.arrival_rate(80e6, float("nan"))


def test_poisson_is_seeded_and_has_its_rate():
    first = arrivals.poisson_arrivals(150e6, 0.0, 20e-6, seed=7)
    again = arrivals.poisson_arrivals(150e6, 0.0, 20e-6, seed=7)
    other = arrivals.poisson_arrivals(150e6, 0.0, 20e-6, seed=8)
    np.testing.assert_array_equal(first, again)
    assert not np.array_equal(first[:10], other[:10])
    assert np.all(np.diff(first) > 0)
    assert first[0] >= 0 and first[-1] < 20e-6
    # 3000 expected, sigma 55
    assert abs(first.size - 3000) < 250


def test_poisson_rejects_bad_seed_and_window():
    with pytest.raises(ArrivalError):
        arrivals.poisson_arrivals(1e6, 0.0, 1e-6, seed=-1)
    with pytest.raises(ArrivalError):
        arrivals.poisson_arrivals(1e6, 1e-6, 1e-6, seed=1)


def test_detected_is_non_paralyzable():
    kept = arrivals.detected([0.0, 1.0, 5.0, 7.0, 12.0, 13.0], 6.0)
    np.testing.assert_array_equal(kept, [0.0, 7.0, 13.0])


def test_detected_rate_matches_the_formula():
    rate = arrivals.arrival_rate(80e6, 6e-9)
    times = arrivals.poisson_arrivals(rate, 0.0, 200e-6, seed=3)
    kept = arrivals.detected(times, 6e-9)
    assert kept.size / 200e-6 == pytest.approx(80e6, rel=0.03)


def test_trigger_source_has_one_pulse_per_arrival():
    text = arrivals.trigger_source([10e-9, 20e-9])
    assert text.startswith("Vtrig trig 0 pwl(")
    numbers = [float(x) for line in text.splitlines()[1:-1] for x in line[1:].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    starts = times[1:][(levels[1:] > 0.5) & (levels[:-1] < 0.5)]
    np.testing.assert_allclose(starts, [10.01e-9, 20.01e-9])
    assert np.all(np.diff(times) > 0)
    # an arrival during the previous pulse is lost in the avalanche and gets no pulse
    merged = arrivals.trigger_source([10e-9, 10.05e-9, 20e-9])
    assert merged.count("\n+ ") == text.count("\n+ ")
    with pytest.raises(ArrivalError):
        arrivals.trigger_source([0.0, 10e-9])
    with pytest.raises(ArrivalError):
        arrivals.trigger_source([20e-9, 10e-9])


def test_arrival_file_round_trip_and_errors(tmp_path):
    path = tmp_path / "arrivals.txt"
    arrivals.write_arrivals(path, [1e-9, 2.5e-9])
    np.testing.assert_allclose(arrivals.read_arrivals(path), [1e-9, 2.5e-9])
    with pytest.raises(ArrivalError, match="missing"):
        arrivals.read_arrivals(tmp_path / "none.txt")
    path.write_text("1e-9\nabc\n")
    with pytest.raises(ArrivalError, match="not a time"):
        arrivals.read_arrivals(path)
    path.write_text("2e-9\n1e-9\n")
    with pytest.raises(ArrivalError, match="increasing"):
        arrivals.read_arrivals(path)
    path.write_text("\n")
    with pytest.raises(ArrivalError, match="no arrivals"):
        arrivals.read_arrivals(path)
