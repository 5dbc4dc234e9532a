import numpy as np
import pytest

from twirlq import checks
from twirlq.checks import CheckError
from twirlq.waveform import Waveforms

NS = 1e-9


def test_avalanche_onsets_and_dead_times():
    time = np.array([0, 1, 1.1, 3, 6, 6.5, 7, 20, 20.1, 26, 26.2, 30]) * NS
    state = np.array([0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 0, 0])
    anode = np.array([0, 0, 1, 2.9, 2.9, 0.1, 0, 0, 1, 2.9, 0.0, 0])
    onsets = checks.avalanche_onsets(time, state)
    np.testing.assert_allclose(onsets, [1.05 * NS, 20.05 * NS])
    dead = checks.dead_times(onsets, time, anode)
    # anode falls through 0.3 V at 6 + 0.5 * 2.6 / 2.8 ns and 26 + 0.2 * 2.6 / 2.9 ns
    expected = [6 + 0.5 * 2.6 / 2.8 - 1.05, 26 + 0.2 * 2.6 / 2.9 - 20.05]
    np.testing.assert_allclose(dead, np.array(expected) * NS, rtol=1e-9)


def test_ringing_at_quench_is_no_new_avalanche():
    time = np.arange(8) * NS
    state = np.array([0, 1, 0.83, 1.0, 0.6, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(checks.avalanche_onsets(time, state), [0.5 * NS, 5.5 * NS])


def test_dead_time_needs_a_rearm():
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(CheckError, match="never re-arms"):
        checks.dead_times([0.5 * NS], time, np.array([0.0, 3.0, 3.0]))


ONSETS = np.array([10.0, 30.0, 50.0]) * NS
REARMS = ONSETS + 6 * NS


def test_clean_capture():
    count = checks.count_toggles(ONSETS, REARMS, ONSETS + 1.5 * NS)
    assert (count.events, count.missed, count.extra, count.in_dead_time) == (3, 0, 0, 0)


def test_missed_extra_and_dead_time_toggles_are_told_apart():
    toggles = np.array([5.0, 11.5, 13.0, 31.5, 40.0]) * NS
    count = checks.count_toggles(ONSETS, REARMS, toggles)
    # 5 ns before any event is extra; 13 ns is a second toggle inside the first dead time;
    # 40 ns comes after the second event re-armed; the third event has none
    assert count.missed == 1
    assert count.in_dead_time == 1
    assert count.extra == 2


def test_toggle_order_does_not_matter():
    toggles = np.array([31.5, 11.5, 51.5]) * NS
    assert checks.count_toggles(ONSETS, REARMS, toggles).missed == 0


def test_count_toggles_rejects_bad_inputs():
    with pytest.raises(CheckError):
        checks.count_toggles(ONSETS, REARMS[:2], [])
    with pytest.raises(CheckError):
        checks.count_toggles(ONSETS[::-1], REARMS[::-1], [])
    with pytest.raises(CheckError):
        checks.count_toggles(ONSETS, ONSETS - 1 * NS, [])


def square_q(crossing_times, stop, vdd=1.2, edge=0.3 * NS):
    """q starting low and toggling at each crossing time with linear edges."""
    time = [0.0]
    value = [0.0]
    level = 0.0
    for t in crossing_times:
        time += [t - edge / 2, t + edge / 2]
        value += [level, vdd - level]
        level = vdd - level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def waves_for(q_crossings, bit_levels, edges, vdd=1.2, stop=1000 * NS):
    time = np.linspace(0, stop, 200001)
    qt, qv = square_q(q_crossings, stop, vdd)
    q = np.interp(time, qt, qv)
    bit = np.zeros_like(time)
    for edge, level in zip(edges, bit_levels):
        bit[time >= edge + 0.5 * NS] = level
    return Waveforms({"time": time, "q": q, "vref": np.full_like(time, vdd / 2), "bit": bit})


EDGES = np.array([100.0, 300.0, 500.0, 700.0]) * NS
ENDS = np.append(EDGES[1:], 900 * NS)


def test_bits_match_q_at_the_edge():
    # q high from 200 ns to 600 ns: decisions 0 1 1 0
    waves = waves_for([200 * NS, 600 * NS], [0, 1.2, 1.2, 0], EDGES)
    result = checks.check_bits(EDGES, ENDS, waves)
    assert (result.bits, result.errors, result.ambiguous) == (4, 0, 0)


def test_wrong_and_half_level_bits_are_errors():
    waves = waves_for([200 * NS, 600 * NS], [1.2, 1.2, 0.6, 0], EDGES)
    result = checks.check_bits(EDGES, ENDS, waves)
    assert result.errors == 2


def test_ambiguity_window_edges():
    # q rises 240 ps after the edge at 300 ns (inside), and 260 ps after the edge at 500 ns (outside)
    crossings_in = [300 * NS + 240e-12, 400 * NS]
    crossings_out = [500 * NS + 260e-12, 600 * NS]
    wrong_high = [0, 1.2, 0, 1.2]
    waves = waves_for(crossings_in + crossings_out, wrong_high, EDGES)
    result = checks.check_bits(EDGES, ENDS, waves)
    # 300 ns: ambiguous, BIT high not judged; 500 ns: q still low, BIT high is an error
    assert result.ambiguous == 1
    assert result.errors == 1


def test_ambiguous_sample_still_needs_a_full_level():
    waves = waves_for([300 * NS + 100e-12, 400 * NS], [0, 0.6, 0, 0], EDGES)
    result = checks.check_bits(EDGES, ENDS, waves)
    assert result.ambiguous == 1 and result.errors == 1


def test_check_bits_rejects_bad_periods():
    waves = waves_for([], [0, 0, 0, 0], EDGES)
    with pytest.raises(CheckError):
        checks.check_bits(EDGES, EDGES + 1 * NS, waves)
    with pytest.raises(CheckError):
        checks.check_bits(EDGES, ENDS[:3], waves)
    with pytest.raises(CheckError):
        checks.check_bits(EDGES, np.append(ENDS[:3], 2000 * NS), waves)
