"""Seeded Poisson arrivals for the SPAD bench model."""

import math
from pathlib import Path

import numpy as np


class ArrivalError(ValueError):
    pass


def arrival_rate(detected_rate, dead_time):
    """Arrival rate that gives detected_rate through a non-paralyzable dead time."""
    if not (detected_rate > 0 and math.isfinite(detected_rate)):
        raise ArrivalError(f"detected rate must be a positive number, got {detected_rate!r}")
    if not (dead_time >= 0 and math.isfinite(dead_time)):
        raise ArrivalError(f"dead time must be zero or positive, got {dead_time!r}")
    occupancy = detected_rate * dead_time
    if occupancy >= 1:
        raise ArrivalError(
            f"a dead time of {dead_time * 1e9:.3g} ns cannot detect {detected_rate * 1e-6:.3g} Mc/s"
        )
    return detected_rate / (1 - occupancy)


def poisson_arrivals(rate, start, stop, seed):
    """Arrival times in [start, stop) at the given rate, from a fixed seed."""
    if not (rate > 0 and math.isfinite(rate)):
        raise ArrivalError(f"arrival rate must be a positive number, got {rate!r}")
    if not stop > start:
        raise ArrivalError(f"empty arrival window [{start}, {stop})")
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ArrivalError(f"seed must be a non-negative integer, got {seed!r}")
    generator = np.random.default_rng(seed)
    expected = rate * (stop - start)
    intervals = generator.exponential(1 / rate, size=int(expected + 10 * math.sqrt(expected) + 20))
    times = start + np.cumsum(intervals)
    while times[-1] < stop:
        more = times[-1] + np.cumsum(generator.exponential(1 / rate, size=len(intervals)))
        times = np.concatenate([times, more])
    return times[times < stop]


def detected(times, dead_time):
    """Arrivals that a non-paralyzable detector with this dead time keeps."""
    kept = []
    ready = -math.inf
    for t in times:
        if t >= ready:
            kept.append(t)
            ready = t + dead_time
    return np.asarray(kept)


def trigger_source(times, name="Vtrig", node="trig", width=50e-12, edge=10e-12, level=1.0):
    """A PWL source line carrying one pulse per arrival, for the SPAD model's trigger.

    An arrival that comes while the previous pulse is still up is dropped: the
    avalanche has already started then, so the model would lose it anyway.
    """
    times = np.asarray(times, dtype=float)
    if times.size and (np.any(np.diff(times) <= 0) or times[0] <= edge):
        raise ArrivalError("arrivals must increase and start after time zero")
    points = ["0 0"]
    busy_until = -math.inf
    for t in times:
        if t <= busy_until:
            continue
        points.append(f"{t:.6e} 0 {t + edge:.6e} {level} {t + edge + width:.6e} {level} "
                      f"{t + 2 * edge + width:.6e} 0")
        busy_until = t + 2 * edge + width + 1e-12
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {p}" for p in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_arrivals(path, times):
    """Plain arrival file: one time in seconds a line."""
    Path(path).write_text("".join(f"{t:.9e}\n" for t in times))


def read_arrivals(path):
    path = Path(path)
    if not path.is_file():
        raise ArrivalError(f"arrival file {path} is missing")
    times = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ArrivalError(f"{path}:{number}: not a time: {text!r}") from None
        if not math.isfinite(value) or (times and value <= times[-1]):
            raise ArrivalError(f"{path}:{number}: times must be finite and increasing")
        times.append(value)
    if not times:
        raise ArrivalError(f"arrival file {path} holds no arrivals")
    return np.asarray(times)
