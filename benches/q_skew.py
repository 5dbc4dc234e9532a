#!/usr/bin/env python3
"""q's edge delays from the trim bench's settling run, for work on the flip-flop's skew."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq import checks  # noqa: E402
from twirlq.core_bench import cpu_seconds, probe_names, run_bench  # noqa: E402
from twirlq.corner import Corner  # noqa: E402
from twirlq.ngspice import run_batch  # noqa: E402
from twirlq.trim_bench import settle_deck  # noqa: E402
from twirlq.waveform import WaveformError, hysteresis_edges, read_raw  # noqa: E402

# an edge counts once it passes this far (times VDD) beyond its level
BAND = 0.2
WINDOW = 18e-9


class SkewError(ValueError):
    pass


def edge_delays(time, onsets, value, level, vdd):
    """Delay from each onset to value's one crossing of level, and its sign.

    level is a number or a waveform on the same time points. The window of an
    onset ends at the next onset or WINDOW after it, and exactly one full edge
    must lie in it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), value.shape)
    onsets = np.asarray(onsets, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise SkewError("time and value differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.all(np.isfinite(level))):
        raise SkewError("a waveform holds a value that is not finite")
    if onsets.size == 0 or np.any(np.diff(onsets) <= 0):
        raise SkewError("onsets must be given and increase")
    ends = np.append(onsets[1:], np.inf)
    delays, signs = [], []
    for onset, end in zip(onsets, ends):
        window = (time > onset) & (time < min(end, onset + WINDOW))
        try:
            edges, directions = hysteresis_edges(time[window], value[window] - level[window],
                                                 -BAND * vdd, BAND * vdd)
        except WaveformError as error:
            raise SkewError(str(error)) from None
        if edges.size != 1:
            raise SkewError(f"{edges.size} edges after the onset at {onset * 1e9:.3f} ns, "
                            f"expected one")
        delays.append(float(edges[0] - onset))
        signs.append(int(directions[0]))
    return np.asarray(delays), np.asarray(signs)


def by_q_direction(delays, q_signs):
    """(delay in the period where q rises, where q falls) from one rise and one fall."""
    q_signs = list(q_signs)
    if sorted(q_signs) != [-1, 1]:
        raise SkewError(f"q must rise once and fall once, its edges were {q_signs}")
    return delays[q_signs.index(1)], delays[q_signs.index(-1)]


def node_names(netlist):
    """Probes of q, VREF, stateb, qs and the SPAD model's state in the settling run."""
    names = probe_names(netlist)
    flat = names["vref"].startswith("v(xcore.xlat_")
    join = "_" if flat else "."
    return {
        "state": names["state"],
        "q": names["q"],
        "vref": names["vref"],
        "stateb": f"v(xcore.xtff{join}stateb)",
        "qs": f"v(xcore.xlat{join}qs)",
    }


def measure(time, waves, vdd):
    """Figures of the last two periods, each node's delays taken in q's periods."""
    onsets = checks.avalanche_onsets(time, waves["state"])
    if onsets.size < 3:
        raise SkewError(f"the settling run has {onsets.size} avalanches, expected three")
    onsets = onsets[-2:]
    q_delays, q_signs = edge_delays(time, onsets, waves["q"], waves["vref"], vdd)
    levels = {"q": waves["vref"], "stateb": 0.5 * vdd, "qs": waves["vref"]}
    figures = {}
    for node, level in levels.items():
        if node == "q":
            delays = q_delays
        else:
            delays, _ = edge_delays(time, onsets, waves[node], level, vdd)
        rise, fall = by_q_direction(delays, q_signs)
        figures[f"{node}_q_rise_ps"] = rise * 1e12
        figures[f"{node}_q_fall_ps"] = fall * 1e12
        figures[f"{node}_skew_ps"] = (fall - rise) * 1e12
    return figures


def main():
    corner = Corner.from_env()
    folder = corner.folder
    path = folder / "settle.sp"
    path.write_text(settle_deck(corner))
    run_batch(path, folder)
    names, data = read_raw(folder / "settle.raw")
    probes = node_names(corner.netlist)
    missing = [probe for probe in probes.values() if probe not in names]
    if missing:
        raise SkewError(f"the settling run has no {', '.join(missing)}")
    waves = {node: data[:, names.index(probe)] for node, probe in probes.items()}
    figures = measure(data[:, names.index("time")], waves, corner.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("q_skew", main)
