import numpy as np
import pytest

from twirlq import trim_bench
from twirlq.trim_bench import TrimBenchError


class FakeRunner:
    """Decisions of an ideal latch: q crosses at tau_r (rising) and tau_f (falling)."""

    def __init__(self, tau_r, tau_f, layout):
        self.tau_r, self.tau_f = tau_r, tau_f
        self.layout = layout
        self.runs = 0
        self.flip_layout_after = None

    def run(self, code, delays):
        self.runs += 1
        decisions = []
        for direction, delay in zip(self.layout, delays):
            if direction == 1:
                decisions.append(int(delay > self.tau_r))
            else:
                decisions.append(int(delay < self.tau_f))
        layout = self.layout
        if self.flip_layout_after is not None and self.runs > self.flip_layout_after:
            layout = [-d for d in layout]
        return list(layout), decisions


@pytest.mark.parametrize("layout", [[1, -1] * 3, [-1, 1] * 3])
def test_measure_code_finds_both_thresholds(layout):
    runner = FakeRunner(2.0123e-9, 2.3456e-9, layout)
    tau_r, tau_f = trim_bench.measure_code(runner, 8, (1.95e-9, 2.05e-9), (2.2e-9, 2.3e-9))
    assert abs(tau_r - 2.0123e-9) <= 0.5e-12
    # the falling bracket missed, so it had to widen upward
    assert abs(tau_f - 2.3456e-9) <= 0.5e-12
    assert runner.runs < 15


def test_measure_code_stops_when_the_flip_flop_changes_state():
    runner = FakeRunner(2.0e-9, 2.3e-9, [1, -1] * 3)
    runner.flip_layout_after = 1
    with pytest.raises(TrimBenchError, match="start state"):
        trim_bench.measure_code(runner, 8, (1.9e-9, 2.1e-9), (2.2e-9, 2.4e-9))


def test_clock_source_places_each_edge_after_its_avalanche():
    text = trim_bench.clock_source()
    # four PWL corners a period, each tied to that period's delay
    for k in range(trim_bench.periods()):
        assert text.count(f"+delay{k}-") + text.count(f"+delay{k}+") == 4
    assert np.all(np.diff(trim_bench.avalanche_times()) == pytest.approx(200e-9))
