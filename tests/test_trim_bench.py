import numpy as np
import pytest

from twirlq import skew, trim_bench
from twirlq.corner import Corner
from twirlq.trim_bench import Probe, TrimBenchError
from twirlq.waveform import WaveformError, read_raw


class FakeProber:
    """Readouts of an ideal latch whose thresholds depend on the code.

    xa-xb flattens away from the threshold as on the extracted core and is lost
    beyond reach; na-nb grows n_gain ps a ps, flattens slowly and has its zero
    1.5 ps past the threshold. The latch with the unit-cell array moves xa-xb about
    2 ps a ps near the threshold, saturates it near 55 ps and moves na-nb about 1 ps
    a ps. The one before it moved xa-xb 30 ps a ps, saturated near 120 ps, lost it
    beyond 8 ps and moved na-nb 4 ps a ps.
    """

    def __init__(self, direction, tau, knee=27.0, reach=300.0, n_zero=1.5, x_top=55e-12,
                 n_gain=1.0):
        self.direction = direction
        self.tau = tau
        self.knee = knee
        self.reach = reach
        self.n_zero = n_zero
        self.x_top = x_top
        self.n_gain = n_gain
        self.count = 0
        self.retries = 0
        self.log = []

    def probe(self, code, delay):
        self.count += 1
        self.log.append((code, delay))
        offset = (delay - self.tau(code)) / 1e-12
        sign = -1 if self.direction == 1 else 1
        n = sign * self.n_gain * 1e-12 * 60 * np.tanh((offset - self.n_zero) / 60)
        # the prober runs a probe longer when na-nb is near zero and xa-xb unread
        near = abs(offset) < self.reach or abs(n) <= trim_bench.N_NEAR
        x = sign * self.x_top * np.tanh(offset / self.knee) if near else np.nan
        if abs(offset) < 1e-6:
            x = sign * 1e-15
        decision = int(x < 0) if np.isfinite(x) else int(n < 0)
        return Probe(delay, float(x), float(n), decision)


def rising(code):
    # not quite additive, like the drawn array at ss_cold
    return 1.58e-9 + (code - 8) * 3.7e-12 + 0.08e-12 * (code - 8) ** 2


def falling(code):
    return 1.59e-9 - (code - 8) * 4.1e-12


@pytest.mark.parametrize("direction,tau", [(1, rising), (-1, falling)])
@pytest.mark.parametrize("start", [-150e-12, -30e-12, -2e-12, 0.0, 5e-12, 120e-12])
def test_find_lands_on_the_threshold_from_near_and_far(direction, tau, start):
    prober = FakeProber(direction, tau)
    found, threshold = trim_bench.find(prober, 8, tau(8) + start)
    assert abs(found - tau(8)) <= 0.3e-12
    assert prober.count <= 8
    # unless a lone probe was close enough, the answer comes from a straddling pair
    assert threshold.pair() is not None or prober.count == 1


@pytest.mark.parametrize("knee", [4.0, 1.0])
@pytest.mark.parametrize("direction,tau", [(1, rising), (-1, falling)])
def test_search_direction_finds_every_code(direction, tau, knee):
    # a knee of 1 ps is xa-xb flattening early, as at ss_cold
    prober = FakeProber(direction, tau, knee)
    crossing = tau(8) + 75e-12
    taus = trim_bench.search_direction(prober, crossing)
    assert sorted(taus) == list(range(16))
    for code in range(16):
        assert abs(taus[code] - tau(code)) <= 0.3e-12
    # at most three probes a code
    assert prober.count <= 48


def test_a_bracket_whose_far_end_read_only_na_nb_is_still_closed_fast():
    # the falling edge at ss_cold, sample 2, on the extracted core: na-nb changed sign
    # before the threshold, and steering on it crept up by a tenth of the bracket
    found = trim_bench.Threshold(-1)
    for delay, x, n, decision in [(1915.210, np.nan, -43.240, 1), (1927.942, np.nan, 34.295, 0),
                                  (1922.311, -98.221, -7.096, 1), (1923.276, -81.567, -2.182, 1),
                                  (1923.743, -72.542, 0.376, 1)]:
        found.add(Probe(delay * 1e-12, x * 1e-12, n * 1e-12, decision))
    assert found.value() is None
    # xa-xb's step (about 3.8 ps), not a tenth of the bracket
    assert 1925.0e-12 < found.next_delay() < 1927.942e-12


def test_a_decision_that_turns_back_stops_the_search():
    class Noisy(FakeProber):
        def probe(self, code, delay):
            result = super().probe(code, delay)
            if self.count == 2:
                # a decision far on the wrong side of the threshold
                return Probe(delay + 10e-12, result.x, result.n, 0)
            return result

    # on the earlier latch's readouts, xa-xb is lost this far out
    prober = Noisy(1, rising, knee=4.0, reach=8.0, x_top=120e-12, n_gain=4.0)
    with pytest.raises(TrimBenchError, match="turned back"):
        trim_bench.find(prober, 8, rising(8) - 3e-12)

    # The present latch reads xa-xb there, and the search follows the bad probe's
    # readout to a bracket inverted by less than the solver's jitter. It must still
    # stop with an error rather than return a threshold.
    prober = Noisy(1, rising)
    with pytest.raises(TrimBenchError):
        trim_bench.find(prober, 8, rising(8) - 3e-12)


def test_a_readout_that_never_moves_ends_after_the_probe_limit():
    class Stuck(FakeProber):
        def probe(self, code, delay):
            self.count += 1
            return Probe(delay, np.nan, -5e-12, 1)

    with pytest.raises(TrimBenchError, match="no threshold"):
        trim_bench.find(Stuck(-1, falling), 8, 1.5e-9)


def test_a_probe_without_readouts_is_an_error():
    class Blind(FakeProber):
        def probe(self, code, delay):
            self.count += 1
            return Probe(delay, np.nan, np.nan, 0)

    with pytest.raises(TrimBenchError, match="neither"):
        trim_bench.find(Blind(1, rising), 8, 1.5e-9)


def test_a_code_starts_from_the_line_through_its_measured_neighbours():
    taus = {8: 1.0e-9, 9: 1.0e-9 + 3e-12, 12: 1.0e-9 + 12e-12, 0: 1.0e-9 - 25e-12}
    assert trim_bench.interpolated(taus, 4) == pytest.approx(1.0e-9 - 12.5e-12)
    assert trim_bench.interpolated(taus, 10) == pytest.approx(1.0e-9 + 6e-12)
    # at the ends, on the longest baseline to the same side
    assert trim_bench.interpolated(taus, 15) == pytest.approx(1.0e-9 + 12e-12 + 3 * 3e-12)
    with pytest.raises(TrimBenchError, match="too few"):
        trim_bench.interpolated({8: 1e-9}, 0)


def test_skew_table_from_found_thresholds_picks_the_zero_crossing():
    skews = np.array([skew.skew(rising(c) + 0.1e-9, falling(c)) for c in range(16)])
    # far from zero at every code, so the trim cannot reach it
    assert skew.trim_figures(skews).range_margin < 0


def test_snapshots_come_while_the_latch_is_precharged_and_before_the_avalanche():
    starts = trim_bench.avalanche_times()
    snaps = trim_bench.snapshot_times()
    assert len(snaps) == len(starts) - 1 == trim_bench.SETTLE_PERIODS
    for start, snap in zip(starts[1:], snaps):
        assert snap < start
        # after the previous period's parked CLK edge has fallen
        assert snap > start - trim_bench.CLOCK_PERIOD + trim_bench.PARKED + 100e-9


def test_the_trim_pins_and_array_take_no_initial_condition():
    assert trim_bench.trim_node("trim3")
    assert trim_bench.trim_node("xcore.xlat_xtrim_bota2")
    assert trim_bench.trim_node("xcore.xlat.xtrim.botb0")
    assert not trim_bench.trim_node("xcore.xlat_na")
    assert not trim_bench.trim_node("trimin0")


def write_raw(path, names, rows, flags="real"):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_read_raw_and_snapshot_take_the_exact_time_point(tmp_path):
    names = ["time", "v(vdd)", "v(xcore.q)", "v(n.xcore.x1.nsg13_lv_nmos#gp)", "i(vdd)",
             "v(xspad.state)"]
    rows = [[0.0, 1.2, 0.0, 0.1, 0.0, 0.0],
            [158e-9, 1.2, 1.15, 0.2, 1e-6, 0.01],
            [160e-9, 1.2, 1.10, 0.3, 1e-6, 0.02]]
    write_raw(tmp_path / "s.raw", names, rows)
    got_names, data = read_raw(tmp_path / "s.raw")
    assert got_names == names
    state = trim_bench.snapshot(got_names, data, 158e-9)
    # bench-driven nodes, device-internal nodes and currents take no initial condition
    assert state == {"xcore.q": 1.15, "xspad.state": 0.01}
    with pytest.raises(TrimBenchError, match="no time point"):
        trim_bench.snapshot(got_names, data, 159e-9)


def test_read_raw_refuses_garbled_files(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "ascii.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(WaveformError, match="Binary"):
        read_raw(tmp_path / "ascii.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.0]])
    blob = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    with pytest.raises(WaveformError, match="bytes"):
        read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", ["time", "v(a)"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(WaveformError, match="real"):
        read_raw(tmp_path / "complex.raw")


def test_without_options_the_bench_takes_its_studied_settings():
    arguments = trim_bench.argument_parser().parse_args([])
    settings = trim_bench.Solver(arguments.reltol, arguments.probe_step, arguments.probe_lead)
    assert settings.options() == trim_bench.OPTIONS
    assert settings.step_limits()[0] == trim_bench.PROBE_STEP
    assert settings.lead == trim_bench.PROBE_LEAD


def test_the_settings_before_the_study_can_still_be_asked_for():
    arguments = trim_bench.argument_parser().parse_args(["--probe-step", "none",
                                                         "--probe-lead", "5n"])
    settings = trim_bench.Solver(arguments.reltol, arguments.probe_step, arguments.probe_lead)
    assert settings == trim_bench.Solver()
    assert settings.step_limits() == trim_bench.STEP_LIMITS


def test_reltol_and_probe_step_reach_the_decks_and_the_probes():
    arguments = trim_bench.argument_parser().parse_args(["--reltol", "1e-5", "--probe-step", "10p"])
    settings = trim_bench.Solver(arguments.reltol, arguments.probe_step)
    assert "reltol=1e-05 " in settings.options()
    assert settings.options().count("reltol") == 1
    assert settings.tolerance() == 1e-5
    assert settings.step_limits()[0] == pytest.approx(10e-12)
    # retries after "timestep too small" still take smaller steps
    assert list(settings.step_limits()) == sorted(settings.step_limits(), reverse=True)


@pytest.mark.parametrize("text,seconds", [("10p", 10e-12), ("10ps", 10e-12), ("1e-11", 1e-11),
                                          ("0.02n", 20e-12), ("2.5 ps", 2.5e-12)])
def test_probe_step_units(text, seconds):
    assert trim_bench.step_value(text) == pytest.approx(seconds)


@pytest.mark.parametrize("option,text,message", [
    ("--reltol", "tight", "must be a number"),
    ("--reltol", "0", "between"),
    ("--reltol", "0.1", "between"),
    ("--probe-step", "10", "between"),
    ("--probe-lead", "0.1n", "between"),
    ("--probe-lead", "soon", "a time such as"),
    ("--probe-step", "10q", "a time such as"),
    ("--probe-step", "-5p", "a time such as"),
    ("--probe-step", "1.2.3p", "a time such as"),
    ("--probe-step", "0.01p", "between"),
])
def test_a_bad_option_value_fails_with_a_clear_error(option, text, message, capsys):
    with pytest.raises(SystemExit) as stop:
        trim_bench.argument_parser().parse_args([f"{option}={text}"])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert option in error and message in error


def test_a_shorter_lead_moves_the_snapshots_up_to_the_avalanche():
    try:
        trim_bench.use_solver(trim_bench.Solver(probe_step=10e-12, lead=0.5e-9))
        snaps = trim_bench.snapshot_times()
        assert snaps == pytest.approx(trim_bench.avalanche_times()[1:] - 0.5e-9)
        trim_bench.use_solver(trim_bench.Solver())
        assert trim_bench.snapshot_times() == pytest.approx(
            trim_bench.avalanche_times()[1:] - trim_bench.SNAPSHOT_LEAD)
    finally:
        trim_bench.use_solver(trim_bench.STUDIED)


def test_every_bench_that_probes_starts_on_the_studied_settings():
    assert trim_bench.solver == trim_bench.STUDIED
    assert trim_bench.solver.step_limits()[0] == trim_bench.PROBE_STEP
    assert trim_bench.solver.lead == trim_bench.PROBE_LEAD


@pytest.mark.parametrize("direction,tau", [(1, rising), (-1, falling)])
@pytest.mark.parametrize("start", [-150e-12, -30e-12, 5e-12, 120e-12])
def test_the_earlier_latch_readouts_still_converge(direction, tau, start):
    # the latch before the unit cells
    prober = FakeProber(direction, tau, knee=4.0, reach=8.0, x_top=120e-12, n_gain=4.0)
    found, _ = trim_bench.find(prober, 8, tau(8) + start)
    assert abs(found - tau(8)) <= 0.3e-12
    assert prober.count <= 10


@pytest.mark.parametrize("direction,tau", [(1, rising), (-1, falling)])
@pytest.mark.parametrize("start", [-250e-12, 250e-12])
def test_a_saturated_readout_without_na_nb_still_reaches_a_far_threshold(direction, tau, start):
    # falling q at ss_cold on the faster latch: xa-xb sits at its rail far from the
    # threshold, and the losing integrating node stops above N_LEVEL, so na-nb is lost
    class Saturated(FakeProber):
        def probe(self, code, delay):
            result = super().probe(code, delay)
            offset = (delay - self.tau(code)) / 1e-12
            sign = -1 if self.direction == 1 else 1
            x = sign * self.x_top * np.tanh(offset / self.knee)
            n = result.n if abs(offset) < self.reach else np.nan
            return Probe(delay, float(x), float(n), int(x < 0))

    prober = Saturated(direction, tau)
    found, _ = trim_bench.find(prober, 8, tau(8) + start)
    assert abs(found - tau(8)) <= 0.3e-12


def settle_corner(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt twirlq_core anode ibias\nxlat q clk twirlq_latch\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return Corner("tt", header, netlist, tmp_path, 1.2, 3.3, None)


def test_a_settling_run_stopped_by_the_timestep_is_run_again_with_shorter_steps(tmp_path,
                                                                              monkeypatch):
    decks = []

    def stopped(path, folder):
        decks.append(path.read_text())
        raise trim_bench.SimulationError("settle.sp failed (exit 1):\ndoAnalyses: TRAN:  "
                                         "Timestep too small; trouble with node \"ibias\"")

    monkeypatch.setattr(trim_bench, "run_batch", stopped)
    with pytest.raises(trim_bench.SimulationError, match="Timestep too small"):
        trim_bench.settle(settle_corner(tmp_path), tmp_path)
    assert len(decks) == len(trim_bench.STEP_LIMITS)
    for deck, limit in zip(decks, trim_bench.STEP_LIMITS):
        assert f" 0 {limit:.3e}\n" in deck


def test_a_settling_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    calls = []

    def broken(path, folder):
        calls.append(path)
        raise trim_bench.SimulationError("settle.sp failed (exit 1):\nError: no such model")

    monkeypatch.setattr(trim_bench, "run_batch", broken)
    with pytest.raises(trim_bench.SimulationError, match="no such model"):
        trim_bench.settle(settle_corner(tmp_path), tmp_path)
    assert len(calls) == 1
