import numpy as np
import pytest

from twirlq import model_bench as mb
from twirlq.model import EdgeShape

VDD = 1.2


def edge_wave(arrival, delay, step, slope, direction, stop=30e-9):
    time = np.linspace(0, stop, 30001)
    swing = np.where(time < arrival + delay, 0.0,
                     np.minimum(VDD, step + slope * (time - arrival - delay)))
    return time, (swing if direction == 1 else VDD - swing)


@pytest.mark.parametrize("direction", [1, -1])
def test_edge_shape_reads_step_and_slope(direction):
    time, q = edge_wave(5e-9, 1.4e-9, 0.3, 2e9, direction)
    edge = mb.edge_shape(time, q, 5e-9, VDD, direction)
    assert edge.slope == pytest.approx(2e9, rel=1e-3)
    assert edge.step == pytest.approx(0.3, abs=2e-3)
    # the start is read where the edge has swung 5 %, within the step
    assert edge.delay == pytest.approx(1.4e-9, abs=2e-12)


def test_edge_shape_without_an_edge_fails():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(mb.ModelBenchError):
        mb.edge_shape(time, np.zeros_like(time), 5e-9, VDD, 1)


def blocks():
    return mb.Blocks(6.2e-9, EdgeShape(1.46e-9, 0.13, 2.27e9), EdgeShape(1.47e-9, 0.10, 2.55e9), VDD)


def test_hold_instant_puts_both_edges_at_one_level():
    b = blocks()
    hold = 75e-12
    eta = 0.49
    tau_r = mb.tau_rise_model(b, hold, eta)
    tau_f = mb.tau_fall_model(b, hold, eta)
    assert mb.hold_instant(b, tau_r, tau_f) == pytest.approx(hold, abs=1e-18)
    assert mb.eta_from_rise(b, hold, tau_r) == pytest.approx(eta)


class FakeProber:
    pass


class FixedTrim(mb.ModelTrim):
    """Rising thresholds from a table, in place of probes."""

    def __init__(self, taus, hold=0.0):
        super().__init__(blocks(), hold, FakeProber(), taus[8])
        self.table = taus
        self.visited = []

    def tau(self, code):
        self.visited.append(code)
        return self.table[code]


def table_with_zero_at(zero):
    # tau_r rises 3 ps a code; the model's skew then falls about 6.3 ps a code
    b = blocks()
    crossing = mb.tau_rise_model(b, 0.0, 0.5)
    taus = {c: crossing + (c - zero) * 3e-12 for c in range(16)}
    return b, taus


@pytest.mark.parametrize("zero", [0.2, 3.6, 7.5, 8.4, 12.9, 14.8])
def test_pick_lands_next_to_the_zero(zero):
    _, taus = table_with_zero_at(zero)
    trim = FixedTrim(taus)
    code = trim.pick()
    skews = [trim.skew(c) for c in range(16)]
    assert code == int(np.argmin(np.abs(skews)))


def test_pick_visits_at_most_five_codes():
    _, taus = table_with_zero_at(5.3)
    trim = FixedTrim(taus)
    trim.pick()
    assert len(set(trim.visited)) <= 5


def test_eta_for_skew_gives_the_skew_in_the_model():
    b = blocks()
    for target in (0.0, 250e-12, -40e-12):
        eta = mb.eta_for_skew(b, target)
        params = mb.model_params(b, 75e-12, eta, rate=160e6)
        assert params.skew() == pytest.approx(target, abs=1e-16)


def test_model_params_carry_the_block_figures():
    b = blocks()
    params = mb.model_params(b, 75e-12, 0.5)
    assert params.dead_time == b.dead_time
    assert params.hold == 75e-12
    assert params.rise.step == b.rise.step and params.fall.slope == b.fall.slope
    # 80 Mc/s detected through the dead time
    assert params.arrival_rate == pytest.approx(80e6 / (1 - 80e6 * b.dead_time))
    # the model's crossing agrees with the block figures' own
    assert params.tau(-1) - params.hold == pytest.approx(mb.tau_fall_model(b, 75e-12, 0.5))
