"""Block simulations that give the timed model its parameters on twirlq_core.

One settling run gives the dead time and both q edges, each as a step and its
mid-rail slope. The latch's threshold comes from the decision delays of the trim
bench's probes: the rising thresholds at the codes that the model's own search
visits, and the falling one at midscale, which with the rising one fixes the
latch's hold instant. eta of every other code then follows from its rising
threshold alone.
"""

from dataclasses import dataclass
from pathlib import Path

from . import checks, skew
from .core_bench import DETECTED_RATE, probe_names
from .arrivals import arrival_rate
from .model import EdgeShape, ModelParams, run_model
from .trim_bench import (APERTURE_GUESS, Prober, avalanche_times, checked_restart, find,
                         interpolated, pair_slope, q_crossing, settle)
from .waveform import crossings, read_raw

# where an edge starts, as a fraction of the swing from its old rail
START_LEVEL = 0.05
# the mid-rail slope, from the crossings of these levels
SLOPE_LEVELS = (0.4, 0.6)
# skew against code falls as the code rises: tau_r grows and tau_f shrinks
TRIM_DIRECTION = -1
# per code in tau_r, to start a search on a code with no measured neighbour (ps at tt)
TAU_STEP_GUESS = 5e-12


class ModelBenchError(RuntimeError):
    pass


def edge_shape(time, q, arrival, vdd, direction, window=18e-9):
    """Step-and-slope shape of the q edge that follows the avalanche at arrival."""
    inside = (time > arrival) & (time < arrival + window)
    t, v = time[inside], q[inside]
    swing = v if direction == 1 else vdd - v
    start, low, high, middle = (crossings(t, swing, level * vdd, "rise")
                                for level in (START_LEVEL, *SLOPE_LEVELS, 0.5))
    if not (start.size and low.size and high.size and middle.size):
        raise ModelBenchError(f"q has no whole {'rising' if direction == 1 else 'falling'} "
                              f"edge after the avalanche at {arrival * 1e9:.1f} ns")
    slope = (SLOPE_LEVELS[1] - SLOPE_LEVELS[0]) * vdd / (high[0] - low[0])
    step = 0.5 * vdd - slope * (middle[0] - start[0])
    return EdgeShape(float(start[0] - arrival), float(step), float(slope))


@dataclass
class Blocks:
    """The settling run's figures: dead time and the two q edges."""
    dead_time: float
    rise: EdgeShape
    fall: EdgeShape
    vdd: float

    def params(self, hold=0.0, eta=0.5, rate=None):
        """The timed model's parameters from these figures."""
        return ModelParams(
            vdd=self.vdd, dead_time=self.dead_time,
            arrival_rate=arrival_rate(DETECTED_RATE, self.dead_time) if rate is None else rate,
            rise=self.rise, fall=self.fall, eta=eta, hold=hold)


def settled_blocks(corner, folder):
    """Runs the trim bench's settling run and reads the model's block figures from it."""
    settled = settle(corner, folder)
    probes = probe_names(corner.netlist)
    names, data = read_raw(Path(folder) / "settle.raw")

    def column(name):
        if probes[name] not in names:
            raise ModelBenchError(f"the settling run saved no {probes[name]}")
        return data[:, names.index(probes[name])]

    time = data[:, names.index("time")]
    q = column("q")
    onsets = checks.avalanche_onsets(time, column("state"))
    if onsets.size != len(avalanche_times()):
        raise ModelBenchError(f"expected {len(avalanche_times())} avalanches in the settling "
                              f"run, saw {onsets.size}")
    # the run ends before the last avalanche re-arms; the first comes from the
    # operating point, so the second gives the steady dead time
    dead_time = checks.dead_times(onsets[1:2], time, column("anode"))[0]
    edges = {}
    for arrival in avalanche_times()[1:]:
        _, direction = q_crossing(time, q, arrival, corner.vdd)
        edges[direction] = edge_shape(time, q, arrival, corner.vdd, direction)
    if set(edges) != {1, -1}:
        raise ModelBenchError("q did not alternate in the settling run")
    return settled, Blocks(float(dead_time), edges[1], edges[-1], corner.vdd)


def hold_instant(blocks, tau_rise, tau_fall):
    """Delay after the CLK edge at which the latch holds q, from one code's two
    thresholds: the modelled rising and falling q must stand at one level there."""
    rise, fall, vdd = blocks.rise, blocks.fall, blocks.vdd
    numerator = (vdd - rise.step - fall.step - rise.slope * (tau_rise - rise.delay)
                 - fall.slope * (tau_fall - fall.delay))
    return numerator / (rise.slope + fall.slope)


def eta_from_rise(blocks, hold, tau_rise):
    """Threshold over VDD at which the modelled rising q turns the decision at tau_rise."""
    return blocks.params().eta_from_rise(tau_rise + hold)


def tau_fall_model(blocks, hold, eta):
    """CLK delay after the avalanche at which the modelled falling q turns the decision."""
    return blocks.params().tau(-1, eta) - hold


def tau_rise_model(blocks, hold, eta):
    return blocks.params().tau(1, eta) - hold


class ModelTrim:
    """Rising thresholds on demand, for the model's own code search."""

    def __init__(self, blocks, hold, prober, tau_mid, slope=None):
        self.blocks = blocks
        self.hold = hold
        self.prober = prober
        self.taus = {skew.MIDSCALE: tau_mid}
        self.slope = slope

    def tau(self, code):
        if code not in self.taus:
            measured = sorted(self.taus)
            if len(measured) == 1:
                start = self.taus[measured[0]] + (code - measured[0]) * TAU_STEP_GUESS
            else:
                start = interpolated(self.taus, code)
            tau, found = find(self.prober, code, start, self.slope)
            self.taus[code] = tau
            self.slope = pair_slope(found) or self.slope
        return self.taus[code]

    def eta(self, code):
        return eta_from_rise(self.blocks, self.hold, self.tau(code))

    def skew(self, code):
        """The model's skew at a code: its falling threshold less the measured rising one."""
        return tau_fall_model(self.blocks, self.hold, self.eta(code)) - self.tau(code)

    def pick(self):
        """Binary search from midscale on the model's skew, then the neighbour, as the
        trim procedure runs it: four decisions, each keeping the trial code while its
        skew still lies on code 0's side of zero."""
        code = 0
        for bit in (3, 2, 1, 0):
            trial = code | (1 << bit)
            if TRIM_DIRECTION * self.skew(trial) <= 0:
                code = trial
        if code < skew.CODES - 1 and abs(self.skew(code + 1)) < abs(self.skew(code)):
            code += 1
        return code


def model_parameters(corner, folder, codes=None):
    """Block figures, hold instant and the model's trim on twirlq_core.

    Returns (blocks, hold, trim, falling thresholds by code, picked code, counts).
    With codes given, the rising and falling thresholds of those codes are measured
    too (for the model check), and no code is picked.
    """
    folder = Path(folder)
    settled, blocks = settled_blocks(corner, folder)
    counts = {"probes": 0, "solver_retries": settled[1].retries}
    probers = {}
    taus_fall = {}
    try:
        for direction in (1, -1):
            prober = Prober(corner, folder, direction, settled[direction])
            probers[direction] = prober
            checked_restart(prober, settled[direction])
        fall_code = [skew.MIDSCALE] + [c for c in (codes or []) if c != skew.MIDSCALE]
        tau_r8, found_r = find(probers[1], skew.MIDSCALE,
                               settled[1].crossing - APERTURE_GUESS)
        fall_slope = None
        for code in fall_code:
            start = (settled[-1].crossing - APERTURE_GUESS if not taus_fall
                     else taus_fall[skew.MIDSCALE] - (code - skew.MIDSCALE) * TAU_STEP_GUESS)
            taus_fall[code], found_f = find(probers[-1], code, start, fall_slope)
            fall_slope = pair_slope(found_f) or fall_slope
        hold = hold_instant(blocks, tau_r8, taus_fall[skew.MIDSCALE])
        trim = ModelTrim(blocks, hold, probers[1], tau_r8, pair_slope(found_r))
        if codes:
            for code in codes:
                trim.tau(code)
            picked = None
        else:
            picked = trim.pick()
    finally:
        for prober in probers.values():
            counts["probes"] += prober.count
            counts["solver_retries"] += prober.retries
            prober.close()
    return blocks, hold, trim, taus_fall, picked, counts


def eta_for_skew(blocks, target):
    """eta at which the model's skew, tau_f - tau_r, is target (it falls linearly in eta)."""
    params = blocks.params()
    low, high = params.skew(0.0), params.skew(1.0)
    return (target - low) / (high - low)


def model_params(blocks, hold, eta, rate=None):
    """The timed model's parameters from the block figures."""
    return blocks.params(hold, eta, rate)


def capture_agreement(corner, folder, arrivals, start, stop, toggles):
    """The model's toggles on the capture bench's own arrivals, with its own block
    figures, against the transistors' count. The count rests on the dead time alone,
    so the threshold and hold instant are left at mid-rail and zero."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, blocks = settled_blocks(corner, folder)
    params = model_params(blocks, 0.0, 0.5)
    result = run_model(params, folder, 0, arrivals=arrivals, start=start, stop=stop)
    if toggles < 1:
        raise ModelBenchError("the transistors made no toggle to compare with")
    return {
        "model_dead_time_ns": blocks.dead_time * 1e9,
        "model_toggles": result.toggles,
        "toggle_error_pct": abs(result.toggles - toggles) / toggles * 100,
    }
