"""Skew of twirlq_core at every trim code, and the code that the binary search picks.

Every run fires one avalanche per 200 ns clock period, so each measured edge
follows the same history as in steady operation: warm-up periods first, then
periods whose CLK edge sits at a probe delay after the avalanche. q toggles
every period, so rising and falling edges alternate. Each period carries its
own trim code, set on the TRIM pins while CLK is low, which the array's
precharge makes independent of the previous code. One ngspice session serves
every run, so a mismatch sample is kept.
"""

from pathlib import Path

import numpy as np

from . import arrivals, checks, skew
from .core_bench import CLOCK_PERIOD, OPTIONS, PROBES, deck_text
from .ngspice import Session, SimulationError
from .waveform import read_wrdata

AVALANCHE = 20e-9
WARMUP = 1
SLOTS = 32
PARKED = 30e-9
CODE_CHANGE = 60e-9
EDGE = 50e-12
FIRST_SWEEP = (0.4e-9, 2.6e-9)
SWEEP_SLOTS = 12
STEP_GUESS = 9e-12
RESOLUTION = 2e-12
HANDOVER = 12e-12
PROBES_ALONE = 4
MAX_RUNS = 60
LONG_STEP = 5e-9
SHORT_STEP = 0.5e-9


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


def trim_sources():
    """TRIM inverter inputs: each period's code is applied CODE_CHANGE before its avalanche."""
    lines = []
    for bit in range(4):
        level = [f"{{vdd*(1-(floor(code{k}/{2 ** bit})-2*floor(code{k}/{2 ** (bit + 1)})))}}"
                 for k in range(periods())]
        points = [f"0 {level[0]}"]
        for k, start in enumerate(avalanche_times()[1:], 1):
            change = start - CODE_CHANGE
            points.append(f"{change:.6e} {level[k - 1]} {change + 1e-9:.6e} {level[k]}")
        lines.append(f"Vtrim{bit} trimin{bit} 0 pwl(\n" + "\n".join(f"+ {p}" for p in points)
                     + "\n+ )")
    return "\n".join(lines)


def session_deck(corner):
    params = {f"delay{k}": f"{PARKED:.3e}" for k in range(periods())}
    params.update({f"code{k}": skew.MIDSCALE for k in range(periods())})
    deck = deck_text(corner, arrivals.trigger_source(avalanche_times()), clock_source(), None,
                     title="twirlq trim search", params=params, options=OPTIONS,
                     trim=trim_sources())
    saves = " ".join(PROBES[v] for v in ("q", "bit", "state"))
    return deck + f".save {saves}\n.end\n"


class Runner:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        deck = self.folder / "trim.sp"
        deck.write_text(session_deck(corner))
        self.session = Session(deck, self.folder, timeout=1800)
        self.runs = 0
        self.retries = 0
        self.layout = None

    def run(self, codes, delays):
        """One transient over the warm-up and len(delays) measured periods.

        Returns (directions, decisions) of the measured periods.
        """
        if len(delays) != len(codes) or not 0 < len(delays) <= SLOTS:
            raise TrimBenchError(f"a run needs one code per delay, 1 to {SLOTS} of them")
        used = WARMUP + len(delays)
        all_delays = [PARKED] * WARMUP + list(delays) + [PARKED] * (periods() - used)
        all_codes = [skew.MIDSCALE] * WARMUP + list(codes) + [skew.MIDSCALE] * (periods() - used)
        commands = [f"alterparam delay{k}={d:.6e}" for k, d in enumerate(all_delays)]
        commands += [f"alterparam code{k}={c}" for k, c in enumerate(all_codes)]
        stop = used * CLOCK_PERIOD
        data = self.folder / "trim_waves.txt"
        save = f"wrdata {data.name} {PROBES['q']} {PROBES['bit']} {PROBES['state']}"
        self.session.command(commands)

        # Long steps in the quiet part of a period now and then end in "timestep too
        # small" on the bias diode node. Such a run is repeated once with short steps.
        try:
            self.session.command(["reset", f"tran 0.25n {stop:.6e} 0 {LONG_STEP:.3e}", save])
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            self.retries += 1
            self.session.command(["reset", f"tran 0.25n {stop:.6e} 0 {SHORT_STEP:.3e}", save])
        self.runs += 1
        waves = read_wrdata(data)
        return self.decode(waves, all_delays[:used])

    def decode(self, waves, all_delays):
        vdd = self.corner.vdd
        time = waves.time
        onsets = checks.avalanche_onsets(time, waves[PROBES["state"]])
        starts = avalanche_times()[:len(all_delays)]
        if onsets.size != starts.size or np.any(np.abs(onsets - starts) > 0.2e-9):
            raise TrimBenchError(f"expected {starts.size} avalanches on time, saw {onsets.size}")
        q = waves[PROBES["q"]]
        bit = waves[PROBES["bit"]]
        directions, decisions = [], []
        for k in range(WARMUP, len(all_delays)):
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


def search_codes(runner, searches, until=None):
    """Run until every search converges (or until() holds), sharing each run's periods.

    searches maps (code, direction) to a ThresholdSearch; direction is +1 for a
    rising q and -1 for a falling one. A period's direction is fixed by the
    flip-flop's start state, so each search only gets periods of its own kind.
    """
    layout = runner.layout
    if until is None:
        def until():
            return all(s.done for s in searches.values())
    while not until():
        wanted = {}
        for direction in (1, -1):
            active = [key for key, s in searches.items() if key[1] == direction and not s.done]
            active.sort(key=lambda key: searches[key].high - searches[key].low, reverse=True)
            # a lone search gets a few probes a run, many share the run one probe each
            for key in active:
                searches[key].probes = max(1, PROBES_ALONE // len(active))
            wanted[direction] = [(key, d) for key in active for d in searches[key].next_delays()]
        places = {d: [i for i, s in enumerate(layout) if s == d] for d in (1, -1)}
        needed = [places[d][min(len(wanted[d]), len(places[d])) - 1] + 1
                  for d in (1, -1) if wanted[d]]
        length = min(max(needed), SLOTS)
        codes = [skew.MIDSCALE] * length
        delays = [PARKED] * length
        owners = [None] * length
        for direction in (1, -1):
            # codes in the same order on both edges, so neighbouring periods share a
            # code and the TRIM pins switch less
            ordered = sorted(wanted[direction], key=lambda item: item[0][0])
            for place, (key, delay) in zip(places[direction], ordered):
                if place < length:
                    codes[place], delays[place], owners[place] = key[0], delay, key
        directions, decisions = runner.run(codes, delays)
        if directions != layout[:length]:
            raise TrimBenchError("the flip-flop's start state changed between runs")
        results = {}
        for owner, delay, decision in zip(owners, delays, decisions):
            if owner is not None:
                results.setdefault(owner, ([], []))
                results[owner][0].append(delay)
                results[owner][1].append(decision)
        for key, (probe_delays, probe_decisions) in results.items():
            searches[key].update(probe_delays, probe_decisions)
        if runner.runs > MAX_RUNS:
            raise TrimBenchError(f"the search did not converge within {MAX_RUNS} runs")
    return searches


def trim_table(corner, folder):
    runner = Runner(corner, folder)
    try:
        # midscale: a first run sweeps the CLK delay widely, which also shows the
        # flip-flop's start state, so which periods carry a rising q
        sweep = list(np.linspace(*FIRST_SWEEP, SWEEP_SLOTS))
        directions, decisions = runner.run([skew.MIDSCALE] * SWEEP_SLOTS, sweep)
        if sorted(set(directions)) != [-1, 1]:
            raise TrimBenchError("q did not alternate")
        runner.layout = [directions[k % 2] for k in range(SLOTS)]
        mid = {}
        for d in (1, -1):
            search = skew.ThresholdSearch(0 if d == 1 else 1, *FIRST_SWEEP,
                                          resolution=RESOLUTION)
            picked = [(t, b) for t, b, s in zip(sweep, decisions, directions) if s == d]
            search.update([p[0] for p in picked], [p[1] for p in picked])
            mid[(skew.MIDSCALE, d)] = search

        def midscale_bracketed():
            return all(s.low_known and s.high_known and s.high - s.low <= HANDOVER
                       for s in mid.values())

        searches = search_codes(runner, mid, until=midscale_bracketed)

        # every other code joins once midscale is bracketed, centred on it and
        # widened by a guess of the step; a bracket that misses widens itself
        for code in range(skew.CODES):
            if code == skew.MIDSCALE:
                continue
            for d in (1, -1):
                centre = 0.5 * (mid[(skew.MIDSCALE, d)].low + mid[(skew.MIDSCALE, d)].high)
                width = STEP_GUESS * abs(code - skew.MIDSCALE) + HANDOVER
                searches[(code, d)] = skew.ThresholdSearch(
                    0 if d == 1 else 1, centre - width, centre + width, resolution=RESOLUTION)
        searches = search_codes(runner, searches)
        taus = {key: search.threshold for key, search in searches.items()}
        runs = (runner.runs, runner.retries)
    finally:
        runner.close()
    table = {code: (taus[(code, 1)], taus[(code, -1)]) for code in range(skew.CODES)}
    skews = np.array([skew.skew(*table[code]) for code in range(skew.CODES)])
    return skews, table, runs
