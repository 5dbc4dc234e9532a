"""Skew of twirlq_core at every trim code, and the code that the binary search picks.

The threshold of one code and one q direction is the CLK delay after the avalanche
at which the latch's decision turns. It is found from probes, each one short
transient of one avalanche and one CLK edge.

Every probe starts from the same state of steady operation. A settling run fires
one avalanche per 200 ns clock period from the operating point with CLK parked,
and its node voltages are taken a short lead (0.5 ns) before the avalanches of its
second and third periods, while CLK is
low and the latch precharged: one snapshot with q low and one with q high. A probe starts from one of them, with .ic on every node except
the trim pins and the array. With CLK low every node of the array is driven, so
the probe's operating point sets the array for its own code, as static pins
would. The probe then fires its avalanche, puts its CLK edge at the delay and
ends 1.5 ns later. Every probe's step is limited to 10 ps, because the skews need
it (design note on the solver settings of the trim search). So every measured edge
follows the same preceding period, and
a probe costs one avalanche and one decision instead of a whole clock period.

The decision is read as it forms: xa and xb, the latch's regenerating nodes, both
start to fall from VDD, and the one that falls first wins. The time by which xa
falls through 0.9 VDD before xb is zero where the latch is balanced, which is the
threshold, and it grows steadily for some 8 ps either side, so two probes that
straddle the threshold give it by interpolation. Further out the same time taken
on the integrating nodes na and nb, at 0.75 VDD, still moves with the delay and
steers the next probe.
"""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arrivals, skew
from .core_bench import CLOCK_PERIOD, OPTIONS, code_bits, deck_text, probe_names
from .ngspice import Session, SimulationError, run_batch
from .waveform import crossings, hysteresis_edges, read_raw, read_wrdata

AVALANCHE = 20e-9
PARKED = 30e-9
EDGE = 50e-12
# the settling run: two whole periods and the third period's q edge
SETTLE_PERIODS = 2
SNAPSHOT_LEAD = 5e-9
# a probe: its avalanche the solver's lead after its start, its end this long after CLK.
# A probe near the threshold whose xa or xb has not yet fallen through X_LEVEL VDD
# by then (the latch integrates for some 1.8 ns at ss_cold) is run again for twice
# as long, and so are the probes after it.
PROBE_AFTER = 1.5e-9
LONGEST_AFTER = 6e-9
N_NEAR = 15e-12
X_LEVEL = 0.9
N_LEVEL = 0.85
# readout slopes near the threshold (ps of readout per ps of delay), from probes on
# the extracted core at tt and ss_cold; they only steer the next probe. The latch with
# the unit-cell array moves xa-xb about 2 ps per ps (30 before) and na-nb about 1 ps
# per ps, and its losing node can stop above 0.75 VDD at ss_cold.
X_SLOPE = 2.0
N_SLOPE = 1.0
# Two straddling probes closer than PAIR_WIDTH give the threshold by interpolation,
# while both readouts lie within X_LINEAR (some 12 ps; xa-xb saturates near 55 ps),
# or once they are closer than FINE_WIDTH.
PAIR_WIDTH = 3e-12
X_LINEAR = 25e-12
FINE_WIDTH = 0.5e-12
# or once one of them lies within X_NEAR (some 3 ps), which the line then follows
X_NEAR = 6e-12
# a lone probe whose readout is this small (about 0.3 ps from the threshold) is
# taken with the slope of the last pair
X_ACCEPT = 0.6e-12
NEXT_OFFSET = 0.3e-12
OVERSHOOT = 0.15
# xa-xb alone sizes the next step only this close (some 15 ps); it saturates at 50 to
# 65 ps
X_STEER = 30e-12
MAX_STEP = 300e-12
# inside a bracket, xa-xb up to this size steps to the threshold
X_TRUST = 30e-12
# the least step from a saturated xa-xb with no na-nb
SATURATED_STEP = 20e-12
MAX_PROBES = 12
APERTURE_GUESS = 100e-12
STEP_GUESS = 3e-12
# after midscale and code 9, on ever longer baselines
FIRST_CODES = (10, 12, 0)
# a probe that restarts the snapshot must reproduce the settling run's q edge
RESTART_TOLERANCE = 0.5e-12
# step limits of a probe and of its retries after "timestep too small"
STEP_LIMITS = (5e-9, 0.5e-9, 0.1e-9)
# The studied settings. Without a step limit in the probes the falling
# thresholds at ss_cold came out some 11 ps early, at reltol 1e-3 and 1e-4 alike.
# 10 ps steps agree with 5 ps within 0.4 ps there (0.7 ps at tt). A lead of 0.5 ns
# spares the probes 4.5 ns of quiet time at that step.
PROBE_STEP = 10e-12
PROBE_LEAD = 0.5e-9


class TrimBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Solver:
    """Tolerance of the search's decks, and the step limit and lead of its probes."""
    reltol: float | None = None
    probe_step: float | None = None
    lead: float = SNAPSHOT_LEAD

    def options(self):
        if self.reltol is None:
            return OPTIONS
        return re.sub(r"reltol=\S+", f"reltol={self.reltol:g}", OPTIONS)

    def tolerance(self):
        return float(re.search(r"reltol=(\S+)", self.options()).group(1))

    def step_limits(self):
        if self.probe_step is None:
            return STEP_LIMITS
        return (self.probe_step, self.probe_step / 2, self.probe_step / 4)


# Every bench that probes (trim, model, model_check) starts on the studied settings.
STUDIED = Solver(None, PROBE_STEP, PROBE_LEAD)
solver = STUDIED


def use_solver(settings):
    """Settings for the rest of this process; Solver() gives those before the study."""
    global solver
    solver = settings


def reltol_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"reltol must be a number, got {text!r}") from None
    if not 1e-7 <= value <= 1e-2:
        raise argparse.ArgumentTypeError(f"reltol must lie between 1e-7 and 1e-2, got {text!r}")
    return value


TIME_UNITS = {"": 1.0, "s": 1.0, "ns": 1e-9, "n": 1e-9, "ps": 1e-12, "p": 1e-12,
              "fs": 1e-15, "f": 1e-15}


def time_value(text, what, least, most):
    """A time such as 10p, 10ps or 1e-11 (seconds), between least and most."""
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*([a-z]*)\s*", text.lower())
    wrong = argparse.ArgumentTypeError(f"{what} must be a time such as 10p or 1e-11, got {text!r}")
    if not match or match.group(2) not in TIME_UNITS:
        raise wrong
    try:
        value = float(match.group(1)) * TIME_UNITS[match.group(2)]
    except ValueError:
        raise wrong from None
    if not least <= value <= most:
        raise argparse.ArgumentTypeError(f"{what} must lie between {least * 1e12:g} ps and "
                                         f"{most * 1e12:g} ps, got {text!r}")
    return value


def step_value(text):
    """A probe step limit, or none for the settling run's own limits."""
    if text.strip().lower() == "none":
        return None
    return time_value(text, "probe step", 0.1e-12, STEP_LIMITS[0])


def lead_value(text):
    """Time from a probe's start to its avalanche. The settling run's snapshot is taken this
    long before its avalanches, while CLK is low, so it must stay well after the previous
    period's precharge began."""
    return time_value(text, "probe lead", 0.2e-9, 20e-9)


def argument_parser():
    parser = argparse.ArgumentParser(description="Skew of twirlq_core at all 16 trim codes "
                                                 "and the code the binary search picks.")
    parser.add_argument("--reltol", type=reltol_value,
                        help="reltol of the settling run and the probes (default: OPTIONS)")
    parser.add_argument("--probe-step", type=step_value, default=PROBE_STEP,
                        help="step limit of every probe, such as 10p, or none for the "
                             f"settling run's own (default: {PROBE_STEP * 1e12:g} ps)")
    parser.add_argument("--probe-lead", type=lead_value, default=PROBE_LEAD,
                        help="time from a probe's start to its avalanche, such as 0.5n "
                             f"(default: {PROBE_LEAD * 1e9:g} ns)")
    return parser


def avalanche_times():
    return np.array([k * CLOCK_PERIOD + AVALANCHE for k in range(SETTLE_PERIODS + 1)])


def snapshot_times():
    """One snapshot before the avalanche of each period after the first."""
    return avalanche_times()[1:] - solver.lead


def level(code, bit, vdd):
    """Input of the kit inverter that drives TRIM pin bit for this code."""
    return vdd * (1 - code_bits(code)[bit])


def settle_deck(corner, step_limit=STEP_LIMITS[0]):
    starts = avalanche_times()
    clock = ["0 {vdd}"]
    for start in starts:
        rise = start + PARKED
        clock.append(f"{rise - EDGE / 2:.6e} {{vdd}} {rise + EDGE / 2:.6e} 0")
        fall = rise + CLOCK_PERIOD / 2
        clock.append(f"{fall - EDGE / 2:.6e} 0 {fall + EDGE / 2:.6e} {{vdd}}")
    clock_source = "Vclkin clkin 0 pwl(" + " ".join(clock) + ")"
    # midscale on the pins; the flat sources' corners put a time point on each snapshot
    trim = []
    for bit in range(4):
        value = f"{level(skew.MIDSCALE, bit, corner.vdd):.6g}"
        corners = " ".join(f"{t:.6e} {value}" for t in (0.0, *snapshot_times()))
        trim.append(f"Vtrim{bit} trimin{bit} 0 pwl({corners})")
    trim = "\n".join(trim)
    deck = deck_text(corner, arrivals.trigger_source(starts), clock_source, None,
                     title="twirlq trim search, settling run", options=solver.options(),
                     trim=trim)
    stop = starts[-1] + 4e-9
    return deck + "\n".join([
        ".control",
        "set filetype=binary",
        f"tran 0.25n {stop:.6e} 0 {step_limit:.3e}",
        "write settle.raw all",
        ".endc",
        ".end",
    ]) + "\n"


# nodes held by the bench's own voltage sources take no initial condition
DRIVEN = {"0", "vdd", "vddhv", "clkin", "trig", "trimin0", "trimin1", "trimin2", "trimin3"}


def trim_node(node):
    """The TRIM pins, their kit drivers and the nodes of the latch's trim array."""
    return node in ("trim0", "trim1", "trim2", "trim3") or "xtrim" in node


def snapshot(names, data, when):
    """Node voltages at the time point `when`, as {node: volts}."""
    time = data[:, names.index("time")]
    rows = np.nonzero(np.abs(time - when) < 1e-15)[0]
    if rows.size == 0:
        raise TrimBenchError(f"the settling run has no time point at {when * 1e9:.3f} ns")
    row = data[rows[-1]]
    state = {}
    for name, value in zip(names, row):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            node = name[2:-1]
            if node not in DRIVEN:
                state[node] = float(value)
    if not state:
        raise TrimBenchError("the settling run saved no node voltages")
    return state


def q_crossing(time, q, start, vdd, stop=None):
    """Mid-rail crossing of q after the avalanche at start, and its direction."""
    window = (time > start) & (time < (start + 18e-9 if stop is None else stop))
    edges, signs = hysteresis_edges(time[window], q[window], 0.3 * vdd, 0.7 * vdd)
    if edges.size != 1:
        raise TrimBenchError(f"q crossed mid-rail {edges.size} times after the avalanche "
                             f"at {start * 1e9:.1f} ns")
    return float(edges[0] - start), int(signs[0])


@dataclass
class Settled:
    """What the settling run gives each q direction: its snapshot and q's crossing."""
    state: dict
    crossing: float
    # the settling run's step limit, which the restart check keeps
    step_limit: float = STEP_LIMITS[0]
    retries: int = 0


def settle(corner, folder):
    folder = Path(folder)
    probes = probe_names(corner.netlist)
    path = folder / "settle.sp"
    # Like a probe, a settling run that stops with "timestep too small" is run again
    # with a shorter step limit (seen at node ibias just after an avalanche).
    for retries, limit in enumerate(STEP_LIMITS):
        path.write_text(settle_deck(corner, limit))
        try:
            run_batch(path, folder)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or retries == len(STEP_LIMITS) - 1:
                raise
    names, data = read_raw(folder / "settle.raw")
    time = data[:, names.index("time")]
    q = data[:, names.index(probes["q"])]
    settled = {}
    for start, when in zip(avalanche_times()[1:], snapshot_times()):
        crossing, direction = q_crossing(time, q, start, corner.vdd)
        if direction in settled:
            raise TrimBenchError("q did not alternate in the settling run")
        settled[direction] = Settled(snapshot(names, data, when), crossing, limit, retries)
    return settled


@dataclass
class Probe:
    delay: float
    x: float        # xa's fall through X_LEVEL VDD before xb's, s (nan if one never fell)
    n: float        # the same on na and nb at N_LEVEL VDD
    decision: int   # 1 when BIT will go high (xa falls first)


class Prober:
    """One ngspice session from one snapshot; each probe is one short transient."""

    def __init__(self, corner, folder, direction, settled):
        self.corner = corner
        self.direction = direction
        self.folder = Path(folder) / ("rise" if direction == 1 else "fall")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.probes = probe_names(corner.netlist)
        self.count = 0
        self.retries = 0
        self.after = PROBE_AFTER
        deck = self.folder / "probe.sp"
        deck.write_text(self.deck_text(settled.state))
        self.session = Session(deck, self.folder, timeout=None)
        self.record = open(self.folder / "probes.csv", "w")
        self.record.write("code,delay_ps,x_ps,n_ps,decision\n")

    def deck_text(self, state):
        vdd = self.corner.vdd
        trigger = arrivals.trigger_source([solver.lead])
        clock = f"Vclkin clkin 0 pwl(0 {vdd:.6g} 1 {vdd:.6g})"
        # static trim sources at midscale; each probe alters them to its own code
        deck = deck_text(self.corner, trigger, clock, skew.MIDSCALE,
                         title="twirlq trim search, probes", options=solver.options())
        # the trim pins and the array take no initial condition: with CLK low every
        # node of the array is driven, so the operating point sets it for the code
        ics = "\n".join(f"+ v({node})={value:.9e}" for node, value in sorted(state.items())
                        if not trim_node(node))
        saves = " ".join(self.probes[v] for v in ("q", "state", "xa", "xb", "na", "nb"))
        return deck + f".ic\n{ics}\n.save {saves}\n.end\n"

    def transient(self, code, clk, stop, limits=None):
        """One probe's transient: the code on the pins from the start, CLK at clk."""
        vdd = self.corner.vdd
        commands = [f"alter vtrim{bit} dc = {level(code, bit, vdd):.6g}" for bit in range(4)]
        if clk is None:
            commands.append(f"alter vclkin pwl = [ 0 {vdd:.6g} 1 {vdd:.6g} ]")
        else:
            commands.append(f"alter vclkin pwl = [ 0 {vdd:.6g} {clk - EDGE / 2:.6e} {vdd:.6g} "
                            f"{clk + EDGE / 2:.6e} 0 ]")
        self.session.command(commands)
        data = self.folder / "probe.txt"
        names = " ".join(self.probes[v] for v in ("q", "state", "xa", "xb", "na", "nb"))
        # A transient now and then stops with "timestep too small"; another step
        # limit takes the solver along another path.
        limits = solver.step_limits() if limits is None else limits
        for attempt, limit in enumerate(limits):
            try:
                self.session.command([f"tran 0.25n {stop:.6e} 0 {limit:.3e}",
                                      f"wrdata {data.name} {names}"])
                break
            except SimulationError as error:
                if ("timestep too small" not in str(error).lower()
                        or attempt == len(limits) - 1):
                    raise
                self.retries += 1
        self.count += 1
        waves = read_wrdata(data)
        crossing, direction = q_crossing(waves.time, waves[self.probes["q"]], solver.lead, vdd,
                                         stop=stop)
        if direction != self.direction:
            raise TrimBenchError("q toggled the wrong way in a probe")
        return waves, crossing

    def restart_error(self, settled):
        """q's crossing with CLK held low, against the settling run's.

        This run keeps the settling run's step limits whatever the probes use, so it
        checks the restart alone and not the solver's error with a probe step limit."""
        limits = tuple(limit for limit in STEP_LIMITS if limit <= settled.step_limit)
        _, crossing = self.transient(skew.MIDSCALE, None, solver.lead + 4e-9, limits=limits)
        return crossing - settled.crossing

    def probe(self, code, delay):
        clk = solver.lead + delay
        while True:
            x, n = self.readouts(code, clk)
            if np.isfinite(x) or abs(n) > N_NEAR or 2 * self.after > LONGEST_AFTER:
                break
            self.after *= 2
        if np.isfinite(x):
            decision = int(x < 0)
        elif np.isfinite(n):
            decision = int(n < 0)
        else:
            raise TrimBenchError(f"the latch did not start to decide within "
                                 f"{self.after * 1e9:.1f} ns of CLK (code {code}, "
                                 f"delay {delay * 1e12:.1f} ps)")
        self.record.write(f"{code},{delay * 1e12:.3f},{x * 1e12:.3f},{n * 1e12:.3f},{decision}\n")
        self.record.flush()
        return Probe(delay, float(x), float(n), decision)

    def readouts(self, code, clk):
        """xa's fall before xb's at X_LEVEL VDD, and na's before nb's at N_LEVEL VDD."""
        waves, _ = self.transient(code, clk, clk + self.after)
        vdd = self.corner.vdd
        time = waves.time

        def first_fall(name, fraction):
            falls = crossings(time, waves[self.probes[name]], fraction * vdd, "fall")
            falls = falls[falls > clk - EDGE]
            return falls[0] if falls.size else np.nan

        x = first_fall("xa", X_LEVEL) - first_fall("xb", X_LEVEL)
        n = first_fall("na", N_LEVEL) - first_fall("nb", N_LEVEL)
        return float(x), float(n)

    def close(self):
        self.record.close()
        self.session.close()


class Threshold:
    """Probes of one code and direction, and the threshold they give."""

    def __init__(self, direction, slope=None):
        # before the threshold the latch sees q's old level
        self.before = 0 if direction == 1 else 1
        self.sign = -1 if direction == 1 else 1   # sign of d(readout)/d(delay)
        # xa-xb's slope at the last code's threshold, if known
        self.slope = slope
        self.probes = []

    def add(self, probe):
        self.probes.append(probe)

    def bracket(self):
        """The latest probe before the threshold and the earliest after it (or None)."""
        before = [p for p in self.probes if p.decision == self.before]
        after = [p for p in self.probes if p.decision != self.before]
        low = max(before, key=lambda p: p.delay) if before else None
        high = min(after, key=lambda p: p.delay) if after else None
        return low, high

    def pair(self):
        """The bracketing pair, if both of its probes read xa-xb."""
        low, high = self.bracket()
        if low is None or high is None or not (np.isfinite(low.x) and np.isfinite(high.x)):
            return None
        return low, high

    def contradiction(self):
        """Two probes whose decisions cross over by more than the solver's jitter."""
        low, high = self.bracket()
        return bool(low and high and low.delay - high.delay > 2e-12)

    def value(self):
        """The threshold, or None while the probes do not give it yet."""
        pair = self.pair()
        if pair:
            low, high = pair
            width = high.delay - low.delay
            near = min(abs(low.x), abs(high.x))
            if 0 < width <= PAIR_WIDTH and (max(abs(low.x), abs(high.x)) <= X_LINEAR
                                            or near <= X_NEAR or width <= FINE_WIDTH):
                return low.delay + width * low.x / (low.x - high.x)
        last = self.probes[-1]
        if self.slope is not None and np.isfinite(last.x) and abs(last.x) <= X_ACCEPT:
            return last.delay - last.x / self.slope
        return None

    def next_delay(self):
        """The next probe: inside the bracket where the readouts put the threshold, or,
        while the threshold is bracketed on one side only, a step past it.

        xa-xb gives the direction whenever it was read. It flattens beyond some
        X_STEER, and there na-nb gives the size of the step, though its own zero
        lies a ps or two from the threshold.
        """
        low, high = self.bracket()
        if low is not None and high is not None:
            # xa-xb changes sign across the bracket when both ends read it. Else the
            # last probe's readouts steer while they point inside the bracket, and
            # failing that the bracket is halved: na-nb need not change sign inside
            # it, as its zero lies a ps or two from the threshold.
            width = high.delay - low.delay
            inner = (low.delay + 0.1 * width, high.delay - 0.1 * width)
            last = self.probes[-1]
            if np.isfinite(low.x) and np.isfinite(high.x) and low.x * high.x < 0:
                estimate = float(np.clip(low.delay + width * low.x / (low.x - high.x), *inner))
            elif np.isfinite(last.x) and abs(last.x) <= X_TRUST:
                # xa-xb in its steep part puts the threshold within a ps, even near
                # one end of a wide bracket, so step just past it
                step = self.newton(last)
                side = 1 if last.decision == self.before else -1
                estimate = last.delay + step + side * (NEXT_OFFSET + OVERSHOOT * abs(step))
                if not low.delay < estimate < high.delay:
                    estimate = low.delay + 0.5 * width
            else:
                estimate = last.delay + self.newton(last)
                if not inner[0] <= estimate <= inner[1]:
                    estimate = low.delay + 0.5 * width
            return estimate
        last = self.probes[-1]
        step = self.newton(last)
        # A saturated xa-xb with no na-nb underestimates the distance, so a search
        # still on one side then at least doubles its last step.
        if len(self.probes) > 1 and not np.isfinite(last.n):
            previous = last.delay - self.probes[-2].delay
            if previous * step > 0:
                step = float(np.sign(step) * min(max(abs(step), 2 * abs(previous)), MAX_STEP))
        # past the estimate, so that the next probe lands on the other side
        side = 1 if last.decision == self.before else -1
        return last.delay + step + side * (NEXT_OFFSET + OVERSHOOT * abs(step))

    def newton(self, last):
        """The step from the last probe to where its readouts put the threshold."""
        if np.isfinite(last.x):
            step = self.step(last, "x", X_SLOPE)
            if abs(last.x) > X_STEER and np.isfinite(last.n):
                step = np.sign(step) * max(abs(step), abs(self.step(last, "n", N_SLOPE)))
            elif abs(last.x) > X_STEER:
                # saturated, and the losing node stopped short of N_LEVEL
                step = np.sign(step) * max(abs(step), SATURATED_STEP)
        elif np.isfinite(last.n):
            step = self.step(last, "n", N_SLOPE)
        else:
            raise TrimBenchError("a probe read neither xa-xb nor na-nb")
        return float(np.clip(step, -MAX_STEP, MAX_STEP))

    def step(self, last, readout, typical):
        slope = self.sign * typical
        if readout == "x" and self.slope is not None and self.slope * slope > 0:
            slope = self.slope
        value = getattr(last, readout)
        for earlier in reversed(self.probes[:-1]):
            other = getattr(earlier, readout)
            if np.isfinite(other) and earlier.delay != last.delay:
                secant = (value - other) / (last.delay - earlier.delay)
                if secant * slope > 0.3 * slope * slope:
                    slope = secant
                break
        return -value / slope


def find(prober, code, start, slope=None):
    """Threshold of one code from a first probe at start; returns (tau, Threshold)."""
    found = Threshold(prober.direction, slope)
    delay = start
    for _ in range(MAX_PROBES):
        found.add(prober.probe(code, delay))
        if found.contradiction():
            raise TrimBenchError(f"code {code}: the decision turned back between probes")
        tau = found.value()
        if tau is not None:
            return tau, found
        delay = found.next_delay()
    raise TrimBenchError(f"code {code}: no threshold within {MAX_PROBES} probes")


def pair_slope(found):
    pair = found.pair()
    if pair is None or pair[1].delay == pair[0].delay:
        return None
    return (pair[1].x - pair[0].x) / (pair[1].delay - pair[0].delay)


def search_direction(prober, crossing):
    """tau of every code for one q direction.

    Midscale starts from q's crossing in the settling run and code 9 a typical step
    from it. Codes 10, 12 and 0 then follow on ever longer baselines, and every
    other code from the line through the measured codes next to it, taking first
    the code farthest from any measured one (4, then 2, 6 and 14, then the odd
    codes), so that each prediction comes from close neighbours.
    """
    sign = 1 if prober.direction == 1 else -1
    taus = {}
    slope = None
    while len(taus) < skew.CODES:
        if not taus:
            code, start = skew.MIDSCALE, crossing - APERTURE_GUESS
        elif len(taus) == 1:
            code, start = skew.MIDSCALE + 1, taus[skew.MIDSCALE] + sign * STEP_GUESS
        else:
            waiting = [c for c in FIRST_CODES if c not in taus]
            code = waiting[0] if waiting else max(
                (c for c in range(skew.CODES) if c not in taus),
                key=lambda c: (min(abs(c - m) for m in taus), -c))
            start = interpolated(taus, code)
        tau, found = find(prober, code, start, slope)
        taus[code] = tau
        slope = pair_slope(found) or slope
    return taus


def interpolated(taus, code):
    """tau at code on the line through the nearest measured codes on either side, or at
    an end through the nearest measured code and the farthest on the same side."""
    below = sorted(c for c in taus if c < code)
    above = sorted(c for c in taus if c > code)
    if below and above:
        a, b = below[-1], above[0]
    elif len(below) >= 2:
        a, b = below[0], below[-1]
    elif len(above) >= 2:
        a, b = above[0], above[-1]
    else:
        raise TrimBenchError(f"code {code} has too few measured neighbours to start from")
    return taus[a] + (taus[b] - taus[a]) * (code - a) / (b - a)


def checked_restart(prober, settled):
    """q's crossing in a probe from the snapshot against the settling run's, which
    must agree within RESTART_TOLERANCE."""
    error = prober.restart_error(settled)
    if abs(error) > RESTART_TOLERANCE:
        raise TrimBenchError(f"a probe from the snapshot moved q's crossing by "
                             f"{error * 1e12:.2f} ps against the settling run")
    return error


def trim_table(corner, folder):
    """Skew at every code; returns (skews, {code: (tau_r, tau_f)}, counts)."""
    settled = settle(corner, folder)
    taus = {}
    counts = {"probes": 0, "solver_retries": settled[1].retries, "restart_error_ps": 0.0}
    for direction in (1, -1):
        prober = Prober(corner, folder, direction, settled[direction])
        try:
            error = checked_restart(prober, settled[direction])
            counts["restart_error_ps"] = max(counts["restart_error_ps"], abs(error) * 1e12)
            for code, tau in search_direction(prober, settled[direction].crossing).items():
                taus[(code, direction)] = tau
        finally:
            counts["probes"] += prober.count
            counts["solver_retries"] += prober.retries
            prober.close()
    table = {code: (taus[(code, 1)], taus[(code, -1)]) for code in range(skew.CODES)}
    skews = np.array([skew.skew(*table[code]) for code in range(skew.CODES)])
    return skews, table, counts
