"""Capture checks: avalanches against toggles, dead times, and latched bits against q."""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, hysteresis_edges

REARM_LEVEL = 0.3
AMBIGUITY = 250e-12


class CheckError(ValueError):
    pass


def avalanche_onsets(time, state):
    """Start times of the SPAD model's avalanches: its state node rising from below 0.2 to
    above 0.8, timed at 0.5. The state can ring near 1 as the quench ends, and that is no
    new avalanche."""
    times, signs = hysteresis_edges(time, state, 0.2, 0.8)
    return times[signs > 0]


def dead_times(onsets, time, anode, rearm=REARM_LEVEL):
    """For each onset, the time until the anode next falls through the re-arm level."""
    falls = crossings(time, anode, rearm, "fall")
    result = []
    for onset in onsets:
        later = falls[falls > onset]
        if later.size == 0:
            raise CheckError(f"the anode never re-arms after the avalanche at {onset * 1e9:.3f} ns")
        result.append(later[0] - onset)
    return np.asarray(result)


@dataclass
class ToggleCount:
    events: int
    toggles: int
    missed: int
    extra: int
    in_dead_time: int


def count_toggles(onsets, rearms, toggle_times):
    """Match toggles to the avalanche that precedes them.

    Each event owns the toggles from its onset to the next onset. Its first is
    its own. Any further toggle before its re-arm time falls inside its dead
    time, and any after that is extra, as is a toggle before the first event.
    An event that owns no toggle is missed.
    """
    onsets = np.asarray(onsets, dtype=float)
    rearms = np.asarray(rearms, dtype=float)
    toggle_times = np.sort(np.asarray(toggle_times, dtype=float))
    if onsets.shape != rearms.shape:
        raise CheckError("one re-arm time is needed for each onset")
    if np.any(np.diff(onsets) <= 0):
        raise CheckError("onsets must increase")
    if np.any(rearms <= onsets):
        raise CheckError("each re-arm must follow its onset")
    if onsets.size > 1 and np.any(rearms[:-1] > onsets[1:]):
        raise CheckError("an avalanche started before the previous one re-armed")
    missed = extra = in_dead = 0
    if onsets.size == 0:
        return ToggleCount(0, int(toggle_times.size), 0, int(toggle_times.size), 0)
    extra += int(np.sum(toggle_times < onsets[0]))
    ends = np.append(onsets[1:], np.inf)
    for onset, rearm, end in zip(onsets, rearms, ends):
        owned = toggle_times[(toggle_times >= onset) & (toggle_times < end)]
        if owned.size == 0:
            missed += 1
            continue
        further = owned[1:]
        in_dead += int(np.sum(further < rearm))
        extra += int(np.sum(further >= rearm))
    return ToggleCount(int(onsets.size), int(toggle_times.size), missed, extra, in_dead)


@dataclass
class BitCheck:
    bits: int
    errors: int
    ambiguous: int


def check_bits(edges, next_edges, waves, q="q", vref="vref", bit="bit", vdd=1.2,
               valid_after=2e-9, ambiguity=AMBIGUITY):
    """Latched bits against q taken against VREF at each sampling edge.

    BIT is read from valid_after past the edge until just before the next edge
    and must hold one full logic level (within 10 % of a rail) over that span.
    A sample whose edge lies within the ambiguity window of a q crossing of
    VREF is counted, not judged against q, but still needs a full level.
    """
    edges = np.asarray(edges, dtype=float)
    next_edges = np.asarray(next_edges, dtype=float)
    if edges.shape != next_edges.shape:
        raise CheckError("one end of validity is needed for each edge")
    if np.any(next_edges - edges <= valid_after):
        raise CheckError("a bit period is shorter than BIT's valid-after time")
    time = waves.time
    if edges.size and (edges[0] < time[0] or next_edges[-1] > time[-1]):
        raise CheckError("a bit period lies outside the simulated time")
    difference = waves[q] - waves[vref]
    q_crossings = np.concatenate([crossings(time, difference, 0.0, "rise"),
                                  crossings(time, difference, 0.0, "fall")])
    errors = ambiguous = 0
    for edge, end in zip(edges, next_edges):
        expected = waves.at(q, edge) > waves.at(vref, edge)
        inside = (time >= edge + valid_after) & (time <= end - 50e-12)
        span = np.concatenate([[waves.at(bit, edge + valid_after)], waves[bit][inside],
                               [waves.at(bit, end - 50e-12)]])
        high = bool(np.all(span >= 0.9 * vdd))
        low = bool(np.all(span <= 0.1 * vdd))
        is_ambiguous = bool(np.any(np.abs(q_crossings - edge) <= ambiguity))
        ambiguous += is_ambiguous
        if not (high or low):
            errors += 1
        elif not is_ambiguous and high != expected:
            errors += 1
    return BitCheck(int(edges.size), errors, ambiguous)


def rising_edges(time, clock, vdd):
    edges = crossings(time, clock, 0.5 * vdd, "rise")
    if edges.size == 0:
        raise WaveformError("the clock never rises")
    return edges
