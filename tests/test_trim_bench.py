import numpy as np
import pytest

from twirlq import skew, trim_bench
from twirlq.skew import ThresholdSearch
from twirlq.trim_bench import TrimBenchError


class FakeRunner:
    """Decisions of an ideal latch whose crossing delays depend on the code."""

    def __init__(self, tau_r, tau_f, layout):
        self.tau_r, self.tau_f = tau_r, tau_f
        self.layout = layout
        self.runs = 0
        self.periods = 0
        self.crossings = []
        self.flip_layout_after = None
        self.aperture = 27e-12

    def run(self, codes, delays):
        self.runs += 1
        decisions = []
        for direction, code, delay in zip(self.layout, codes, delays):
            if direction == 1:
                decisions.append(int(delay > self.tau_r(code)))
            else:
                decisions.append(int(delay < self.tau_f(code)))
        layout = self.layout[:len(delays)]
        if self.flip_layout_after is not None and self.runs > self.flip_layout_after:
            layout = [-d for d in layout]
        self.periods += len(delays)
        self.crossings = [(self.tau_r(code) if d == 1 else self.tau_f(code)) + self.aperture
                          for d, code in zip(layout, codes)]
        return list(layout), decisions


def rising(code):
    return 2.0e-9 + (code - 8) * 3.7e-12


def falling(code):
    return 2.3e-9 - (code - 8) * 4.1e-12


@pytest.mark.parametrize("layout", [[1, -1] * 16, [-1, 1] * 16])
def test_search_codes_finds_every_threshold(layout):
    runner = FakeRunner(rising, falling, layout)
    searches = {}
    for code in range(16):
        width = 6e-12 * abs(code - 8) + 12e-12
        searches[(code, 1)] = ThresholdSearch(0, 2.0e-9 - width, 2.0e-9 + width)
        # the falling brackets start off to one side, so they must widen
        searches[(code, -1)] = ThresholdSearch(1, 2.2e-9 - width, 2.25e-9)
    found = {key: s.threshold for key, s in trim_bench.search_codes(runner, searches).items()}
    for code in range(16):
        assert abs(found[(code, 1)] - rising(code)) <= 0.5e-12
        assert abs(found[(code, -1)] - falling(code)) <= 0.5e-12
    assert runner.runs < 20


def test_a_lone_code_uses_short_runs():
    runner = FakeRunner(rising, falling, [1, -1] * 16)
    searches = {(8, 1): ThresholdSearch(0, 1.9e-9, 2.1e-9),
                (8, -1): ThresholdSearch(1, 2.2e-9, 2.4e-9)}
    found = trim_bench.search_codes(runner, searches)
    assert abs(found[(8, 1)].threshold - rising(8)) <= 0.5e-12
    # four probes for each edge fit in eight periods
    assert runner.periods <= 8 * runner.runs


def test_search_codes_stops_when_the_flip_flop_changes_state():
    runner = FakeRunner(rising, falling, [1, -1] * 16)
    runner.flip_layout_after = 1
    searches = {(8, 1): ThresholdSearch(0, 1.9e-9, 2.1e-9),
                (8, -1): ThresholdSearch(1, 2.2e-9, 2.4e-9)}
    with pytest.raises(TrimBenchError, match="start state"):
        trim_bench.search_codes(runner, searches)


def test_skew_table_from_found_thresholds_picks_the_zero_crossing():
    skews = np.array([skew.skew(rising(c) + 0.1e-9, falling(c)) for c in range(16)])
    # skew = 0.2 ns - 7.8 ps per code from midscale, so it crosses zero far above 15
    assert skew.trim_figures(skews).range_margin < 0


def test_clock_source_places_each_edge_after_its_avalanche():
    text = trim_bench.clock_source()
    # four PWL corners a period, each tied to that period's delay
    for k in range(trim_bench.periods()):
        assert text.count(f"+delay{k}-") + text.count(f"+delay{k}+") == 4
    assert np.all(np.diff(trim_bench.avalanche_times()) == pytest.approx(200e-9))


def test_trim_sources_change_code_while_clock_is_low():
    text = trim_bench.trim_sources()
    assert text.count("Vtrim") == 4
    changes = [trim_bench.avalanche_times()[k] - trim_bench.CODE_CHANGE
               for k in range(1, trim_bench.periods())]
    # the previous CLK edge falls half a period after a parked or probe rise
    latest_fall = trim_bench.AVALANCHE + trim_bench.PARKED + 100e-9
    assert changes[0] > latest_fall
    assert f"{changes[0]:.6e}" in text


@pytest.mark.parametrize("delay", [trim_bench.PARKED, 1.5e-9])
def test_a_run_ends_after_its_last_read_and_before_the_precharge(delay):
    delays = [trim_bench.PARKED, 1.6e-9, delay]
    last = trim_bench.avalanche_times()[2]
    stop = trim_bench.stop_time(delays)
    assert stop > last + delay + trim_bench.READ_AFTER
    assert stop < last + delay + trim_bench.CLOCK_PERIOD / 2
