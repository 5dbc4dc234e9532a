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
from .waveform import hysteresis_edges, read_wrdata

AVALANCHE = 20e-9
WARMUP = 1
SLOTS = 32
PARKED = 30e-9
CODE_CHANGE = 60e-9
EDGE = 50e-12
FIRST_LOOK = 2
APERTURE_GUESS = 100e-12
PRIOR_WIDTH = 150e-12
STEP_GUESS = 9e-12
RESOLUTION = 2e-12
BIT_CODES = (9, 10, 12, 0)
WEIGHT_SPREAD = 0.25
MAX_RUNS = 60
# BIT is read this long after a period's CLK edge, and a run ends shortly after
# its last read, before that period's precharge
READ_AFTER = 40e-9
TAIL = 5e-9
# Step limits of a run and of its retries after "timestep too small"
STEP_LIMITS = (5e-9, 0.5e-9, 0.1e-9)


class TrimBenchError(RuntimeError):
    pass


def periods():
    return WARMUP + SLOTS


def avalanche_times():
    return np.array([k * CLOCK_PERIOD + AVALANCHE for k in range(periods())])


def stop_time(delays):
    """End of a run whose periods, warm-up included, have these CLK delays."""
    return avalanche_times()[len(delays) - 1] + delays[-1] + READ_AFTER + TAIL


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
        self.session = Session(deck, self.folder, timeout=None)
        self.runs = 0
        self.retries = 0
        self.periods = 0
        self.crossings = []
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
        stop = stop_time(all_delays[:used])
        data = self.folder / "trim_waves.txt"
        save = f"wrdata {data.name} {PROBES['q']} {PROBES['bit']} {PROBES['state']}"
        self.session.command(commands)

        # A transient now and then stops with "timestep too small" a few ns after an
        # avalanche, on a node that a bench driver holds (CLK, a TRIM pin or IBIAS).
        # Another step limit takes the solver along another path, so the run is
        # repeated with shorter limits before the bench gives up.
        for attempt, limit in enumerate(STEP_LIMITS):
            try:
                self.session.command(["reset", f"tran 0.25n {stop:.6e} 0 {limit:.3e}", save])
                break
            except SimulationError as error:
                if ("timestep too small" not in str(error).lower()
                        or attempt == len(STEP_LIMITS) - 1):
                    raise
                self.retries += 1
        self.runs += 1
        self.periods += used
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
        directions, decisions, crossings = [], [], []
        for k in range(WARMUP, len(all_delays)):
            before = np.interp(starts[k] - 1e-9, time, q)
            after = np.interp(starts[k] + 18e-9, time, q)
            if before < 0.2 * vdd and after > 0.8 * vdd:
                directions.append(1)
            elif before > 0.8 * vdd and after < 0.2 * vdd:
                directions.append(-1)
            else:
                raise TrimBenchError(f"q did not toggle cleanly in period {k}")
            level = np.interp(starts[k] + all_delays[k] + READ_AFTER, time, bit)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise TrimBenchError(f"BIT stopped between levels in period {k}")
            decisions.append(int(level > 0.5 * vdd))
            window = (time > starts[k]) & (time < starts[k] + 18e-9)
            edges, _ = hysteresis_edges(time[window], q[window], 0.3 * vdd, 0.7 * vdd)
            if edges.size != 1:
                raise TrimBenchError(f"q crossed mid-rail {edges.size} times in period {k}")
            crossings.append(float(edges[0] - starts[k]))
        self.crossings = crossings
        return directions, decisions

    def close(self):
        self.session.close()


def search_codes(runner, searches, until=None):
    """Run until every search converges (or until() holds), sharing each run's periods.

    searches maps (code, direction) to a ThresholdSearch; direction is +1 for a
    rising q and -1 for a falling one. A period's direction is fixed by the
    flip-flop's start state, so each search only gets periods of its own kind.
    Every open search gets one probe a run. The cost of a run follows its
    periods, so plain bisection spends the fewest of them.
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
            for key in active:
                searches[key].probes = 1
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


def predicted_thresholds(taus, direction):
    """Thresholds of every code from midscale and the four single-bit codes.

    The array moves the threshold by the sum of its bits' weights, so with
    tau at codes 8, 9, 10, 12 and 0 every other code follows by addition.
    """
    base = taus[(skew.MIDSCALE, direction)]
    weights = [taus[(skew.MIDSCALE + (1 << bit), direction)] - base for bit in range(3)]
    weights.append(base - taus[(0, direction)])
    predicted = {}
    for code in range(skew.CODES):
        shift = sum(weights[bit] * (((code >> bit) & 1) - ((skew.MIDSCALE >> bit) & 1))
                    for bit in range(4))
        predicted[code] = base + shift
    return predicted


def trim_table(corner, folder):
    runner = Runner(corner, folder)
    try:
        taus = search_all(runner)
        runs = (runner.runs, runner.retries, runner.periods)
    finally:
        runner.close()
    table = {code: (taus[(code, 1)], taus[(code, -1)]) for code in range(skew.CODES)}
    skews = np.array([skew.skew(*table[code]) for code in range(skew.CODES)])
    return skews, table, runs


def search_all(runner):
    """tau of every code and direction, found on runner's transients."""
    # A first short run with the clock parked shows the flip-flop's start state,
    # so which periods carry a rising q, and when q crosses mid-rail on each edge.
    # The latch turns some tens of ps before that crossing on the schematic and a
    # couple of hundred on the extracted core, so midscale's first bracket spans both.
    directions, _ = runner.run([skew.MIDSCALE] * FIRST_LOOK, [PARKED] * FIRST_LOOK)
    if sorted(set(directions)) != [-1, 1]:
        raise TrimBenchError("q did not alternate")
    runner.layout = [directions[k % 2] for k in range(SLOTS)]
    crossing = {d: float(np.mean([c for c, s in zip(runner.crossings, directions) if s == d]))
                for d in (1, -1)}
    searches = {}
    for d in (1, -1):
        centre = crossing[d] - APERTURE_GUESS
        searches[(skew.MIDSCALE, d)] = skew.ThresholdSearch(
            0 if d == 1 else 1, centre - PRIOR_WIDTH, centre + PRIOR_WIDTH, resolution=RESOLUTION)
    searches = search_codes(runner, searches)

    # code 9 next to midscale, within a guess of one step
    for d in (1, -1):
        base = searches[(skew.MIDSCALE, d)].threshold
        width = STEP_GUESS + 2 * RESOLUTION
        searches[(skew.MIDSCALE + 1, d)] = skew.ThresholdSearch(
            0 if d == 1 else 1, base - width, base + width, resolution=RESOLUTION)
    searches = search_codes(runner, searches)

    # the other single-bit codes start from the least significant bit's weight,
    # which a binary array repeats to within a fraction of itself
    for d in (1, -1):
        base = searches[(skew.MIDSCALE, d)].threshold
        weight = searches[(skew.MIDSCALE + 1, d)].threshold - base
        for code in BIT_CODES[1:]:
            centre = base + weight * (code - skew.MIDSCALE)
            width = WEIGHT_SPREAD * abs(weight * (code - skew.MIDSCALE)) + RESOLUTION
            searches[(code, d)] = skew.ThresholdSearch(
                0 if d == 1 else 1, centre - width, centre + width, resolution=RESOLUTION)
    searches = search_codes(runner, searches)

    # every other code starts with a probe at its prediction and then one a
    # resolution step to the side it points to, which settles most codes
    found = {key: search.threshold for key, search in searches.items()}
    for d in (1, -1):
        for code, tau in predicted_thresholds(found, d).items():
            if (code, d) not in searches:
                searches[(code, d)] = skew.ThresholdSearch(
                    0 if d == 1 else 1, tau - RESOLUTION, tau + RESOLUTION,
                    resolution=RESOLUTION)
    searches = search_codes(runner, searches)
    return {key: search.threshold for key, search in searches.items()}
