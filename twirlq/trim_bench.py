"""Skew of twirlq_core at every trim code, and the code that the binary search picks.

Every run fires one avalanche per 200 ns clock period, so each measured edge
follows the same history as in steady operation: warm-up periods first, then
periods whose CLK edge sits at a probe delay after the avalanche. q toggles
every period, so rising and falling edges alternate and both searches share
each run. One ngspice session serves every run, so a mismatch sample is kept.
"""

from pathlib import Path

import numpy as np

from . import arrivals, checks, skew
from .core_bench import CLOCK_PERIOD, FINE_OPTIONS, PROBES, deck_text
from .ngspice import Session
from .waveform import read_wrdata

AVALANCHE = 20e-9
WARMUP = 2
SLOTS = 6
PARKED = 60e-9
EDGE = 50e-12
FIRST_BRACKET = (-150e-12, 100e-12)
NEIGHBOUR_BRACKET = 25e-12


class TrimBenchError(RuntimeError):
    pass


def periods():
    return WARMUP + SLOTS


def avalanche_times():
    return np.array([k * CLOCK_PERIOD + AVALANCHE for k in range(periods())])


def clock_source():
    """clkin falls (CLK rises) at each avalanche plus that period's delay parameter."""
    points = ["0 {vdd}"]
    for k, start in enumerate(avalanche_times()):
        rise = f"{start:.6e}+delay{k}"
        points.append(f"{{{rise}-{EDGE / 2:.3e}}} {{vdd}} {{{rise}+{EDGE / 2:.3e}}} 0")
        points.append(f"{{{rise}+{CLOCK_PERIOD / 2 - EDGE / 2:.6e}}} 0 "
                      f"{{{rise}+{CLOCK_PERIOD / 2 + EDGE / 2:.6e}}} {{vdd}}")
    return "Vclkin clkin 0 pwl(\n" + "\n".join(f"+ {p}" for p in points) + "\n+ )"


def session_deck(corner):
    params = {f"delay{k}": f"{PARKED:.3e}" for k in range(periods())}
    params.update({f"code_b{k}": 0 for k in range(4)})
    deck = deck_text(corner, arrivals.trigger_source(avalanche_times()), clock_source(), None,
                     title="twirlq trim search", params=params, options=FINE_OPTIONS)
    saves = " ".join(PROBES[v] for v in ("q", "bit", "state"))
    return deck + f".save {saves}\n.end\n"


class Runner:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        deck = self.folder / "trim.sp"
        deck.write_text(session_deck(corner))
        self.session = Session(deck, self.folder, timeout=900)
        self.runs = 0

    def run(self, code, delays):
        """One transient; returns (directions, decisions) of the measured periods."""
        if len(delays) != SLOTS:
            raise TrimBenchError(f"a run needs {SLOTS} delays")
        commands = [f"alterparam code_b{k}={b}" for k, b in enumerate(skew_code_bits(code))]
        all_delays = [PARKED] * WARMUP + list(delays)
        commands += [f"alterparam delay{k}={d:.6e}" for k, d in enumerate(all_delays)]
        stop = periods() * CLOCK_PERIOD
        data = self.folder / "trim_waves.txt"
        commands += ["reset", f"tran 0.25n {stop:.6e} 0 1n",
                     f"wrdata {data.name} {PROBES['q']} {PROBES['bit']} {PROBES['state']}"]
        self.session.command(commands)
        self.runs += 1
        waves = read_wrdata(data)
        return self.decode(waves, all_delays)

    def decode(self, waves, all_delays):
        vdd = self.corner.vdd
        time = waves.time
        onsets = checks.avalanche_onsets(time, waves[PROBES["state"]])
        starts = avalanche_times()
        if onsets.size != starts.size or np.any(np.abs(onsets - starts) > 0.2e-9):
            raise TrimBenchError(f"expected {starts.size} avalanches on time, saw {onsets.size}")
        q = waves[PROBES["q"]]
        bit = waves[PROBES["bit"]]
        directions, decisions = [], []
        for k in range(WARMUP, periods()):
            before = np.interp(starts[k] - 1e-9, time, q)
            after = np.interp(starts[k] + 18e-9, time, q)
            if before < 0.2 * vdd and after > 0.8 * vdd:
                directions.append(1)
            elif before > 0.8 * vdd and after < 0.2 * vdd:
                directions.append(-1)
            else:
                raise TrimBenchError(f"q did not toggle cleanly in period {k}")
            level = np.interp(starts[k] + all_delays[k] + 40e-9, time, bit)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise TrimBenchError(f"BIT stopped between levels in period {k}")
            decisions.append(int(level > 0.5 * vdd))
        return directions, decisions

    def close(self):
        self.session.close()


def skew_code_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def q_crossings(waves, corner):
    """Delay of q's mid-level crossing after each measured avalanche, with its direction."""
    time = waves.time
    q = waves[PROBES["q"]]
    result = []
    for k in range(WARMUP, periods()):
        start = avalanche_times()[k]
        window = (time >= start) & (time <= start + 15e-9)
        t, v = time[window], q[window]
        middle = 0.5 * corner.vdd
        side = v > middle
        change = np.nonzero(side[1:] != side[:-1])[0]
        if change.size != 1:
            raise TrimBenchError(f"q crossed mid-level {change.size} times in period {k}")
        i = change[0]
        crossing = t[i] + (middle - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        result.append((1 if v[i + 1] > v[i] else -1, crossing - start))
    return result


def measure_code(runner, code, rise_bracket, fall_bracket):
    """tau_r and tau_f at one code, all probes of a run shared by the two searches."""
    probes = SLOTS // 2
    searches = {1: skew.ThresholdSearch(0, *rise_bracket, probes=probes),
                -1: skew.ThresholdSearch(1, *fall_bracket, probes=probes)}
    layout = runner.layout
    slots = {d: [i for i, s in enumerate(layout) if s == d] for d in (1, -1)}
    while not all(s.done for s in searches.values()):
        delays = [0.0] * SLOTS
        for direction, places in slots.items():
            options = searches[direction].next_delays() or [searches[direction].low]
            for n, place in enumerate(places):
                delays[place] = options[n % len(options)]
        directions, decisions = runner.run(code, delays)
        if directions != layout:
            raise TrimBenchError("the flip-flop's start state changed between runs")
        for direction in (1, -1):
            if searches[direction].done:
                continue
            picked = [(d, b) for d, b, s in zip(delays, decisions, directions) if s == direction]
            searches[direction].update([p[0] for p in picked], [p[1] for p in picked])
        if runner.runs > 400:
            raise TrimBenchError("the search did not converge within 400 runs")
    return searches[1].threshold, searches[-1].threshold


def trim_table(corner, folder):
    runner = Runner(corner, folder)
    try:
        # parked run: the flip-flop's start state and where q crosses
        runner.run(8, [PARKED] * SLOTS)
        waves = read_wrdata(Path(folder) / "trim_waves.txt")
        crossings = q_crossings(waves, corner)
        runner.layout = [direction for direction, _ in crossings]
        if sorted(set(runner.layout)) != [-1, 1]:
            raise TrimBenchError("q did not alternate")
        rise = np.mean([t for d, t in crossings if d == 1])
        fall = np.mean([t for d, t in crossings if d == -1])

        taus = {}
        taus[8] = measure_code(runner, 8, (rise + FIRST_BRACKET[0], rise + FIRST_BRACKET[1]),
                               (fall + FIRST_BRACKET[0], fall + FIRST_BRACKET[1]))
        for order in (range(9, 16), range(7, -1, -1)):
            for code in order:
                neighbour = code - 1 if code > 8 else code + 1
                tau_r, tau_f = taus[neighbour]
                taus[code] = measure_code(
                    runner, code,
                    (tau_r - NEIGHBOUR_BRACKET, tau_r + NEIGHBOUR_BRACKET),
                    (tau_f - NEIGHBOUR_BRACKET, tau_f + NEIGHBOUR_BRACKET))
        runs = runner.runs
    finally:
        runner.close()
    skews = np.array([skew.skew(*taus[code]) for code in range(skew.CODES)])
    return skews, taus, runs
