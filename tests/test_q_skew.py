import numpy as np
import pytest

from benches import q_skew
from benches.q_skew import SkewError, edge_delays, measure

VDD = 1.2
PERIOD = 200e-9


def ramp(time, start, width, rising):
    """0 to VDD (or back) in a straight line from start over width."""
    fraction = np.clip((time - start) / width, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def settling(first_q_rises, q_delays, stateb_delays, qs_lag=150e-12):
    """Three avalanches and q toggling after the last two, q's crossing of VREF at the
    given delays (rise, fall), stateb the other way at mid-rail."""
    time = np.arange(0, 2 * PERIOD + 30e-9, 5e-12)
    onsets = 20e-9 + PERIOD * np.arange(3)
    state = np.zeros_like(time)
    for onset in onsets:
        state += (ramp(time, onset - 10e-12, 20e-12, True)
                  - ramp(time, onset + 2e-9, 20e-12, True)) / VDD
    vref = np.full_like(time, 0.5 * VDD)
    width = 600e-12
    q = np.full_like(time, 0.0 if first_q_rises else VDD)
    stateb = VDD - q
    qs = q.copy()
    rising = first_q_rises
    for onset in onsets[1:]:
        q_delay = q_delays[0] if rising else q_delays[1]
        stateb_delay = stateb_delays[0] if rising else stateb_delays[1]
        after = time >= onset
        q[after] = ramp(time[after], onset + q_delay - width / 2, width, rising)
        qs[after] = ramp(time[after], onset + q_delay + qs_lag - width / 2, width, rising)
        stateb[after] = ramp(time[after], onset + stateb_delay - width / 4, width / 2, not rising)
        rising = not rising
    return time, {"state": state, "q": q, "vref": vref, "stateb": stateb, "qs": qs}


@pytest.mark.parametrize("first_q_rises", [True, False])
def test_known_delays_in_either_edge_order(first_q_rises):
    time, waves = settling(first_q_rises, (1640e-12, 1655e-12), (1400e-12, 1430e-12))
    figures = measure(time, waves, VDD)
    assert figures["q_q_rise_ps"] == pytest.approx(1640, abs=0.1)
    assert figures["q_q_fall_ps"] == pytest.approx(1655, abs=0.1)
    assert figures["q_skew_ps"] == pytest.approx(15, abs=0.1)
    assert figures["stateb_skew_ps"] == pytest.approx(30, abs=0.1)
    assert figures["qs_skew_ps"] == pytest.approx(15, abs=0.1)
    assert figures["qs_q_rise_ps"] == pytest.approx(1790, abs=0.1)


def test_crossing_of_a_moving_level():
    time = np.linspace(0, 10e-9, 2001)
    value = ramp(time, 4e-9, 1e-9, True)
    level = 0.3 * VDD + 0.005 * VDD * time / 1e-9
    delays, signs = edge_delays(time, [1e-9], value, level, VDD)
    assert signs.tolist() == [1]
    assert delays[0] == pytest.approx(4.3e-9 / 0.995 - 1e-9, abs=0.05e-12)


def test_no_edge_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SkewError, match="0 edges"):
        edge_delays(time, [1e-9], np.zeros_like(time), 0.5 * VDD, VDD)


def test_ringing_counts_as_two_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = ramp(time, 2e-9, 0.5e-9, True) - ramp(time, 5e-9, 0.5e-9, True) + ramp(
        time, 7e-9, 0.5e-9, True)
    with pytest.raises(SkewError, match="3 edges"):
        edge_delays(time, [1e-9], value, 0.5 * VDD, VDD)


def test_garbled_waveform_fails():
    time = np.linspace(0, 10e-9, 101)
    value = ramp(time, 4e-9, 1e-9, True)
    value[50] = np.nan
    with pytest.raises(SkewError, match="not finite"):
        edge_delays(time, [1e-9], value, 0.5 * VDD, VDD)
    with pytest.raises(SkewError, match="differ in length"):
        edge_delays(time, [1e-9], value[:-1], 0.5 * VDD, VDD)


def test_q_toggling_the_same_way_twice_fails():
    with pytest.raises(SkewError, match="rise once and fall once"):
        q_skew.by_q_direction(np.array([1.6e-9, 1.7e-9]), [1, 1])


def test_too_few_avalanches_fail():
    time, waves = settling(True, (1640e-12, 1655e-12), (1400e-12, 1430e-12))
    waves["state"][time > 100e-9] = 0.0
    with pytest.raises(SkewError, match="1 avalanches"):
        measure(time, waves, VDD)


def test_node_names_of_both_netlists(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt twirlq_core a b\nm1 xlat_vref a b b n\n.ends\n")
    names = q_skew.node_names(flat)
    assert names["stateb"] == "v(xcore.xtff_stateb)"
    assert names["qs"] == "v(xcore.xlat_qs)"
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt twirlq_core a b\nxlat a b twirlq_latch\n.ends\n")
    names = q_skew.node_names(nested)
    assert names["stateb"] == "v(xcore.xtff.stateb)"
    assert names["vref"] == "v(xcore.xlat.vref)"
