"""Waveforms written by ngspice's wrdata, and the crossings the checks need."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    """Columns of one wrdata file (single time scale, vector names on the first line)."""

    def __init__(self, columns, source="waveforms"):
        self.source = source
        if "time" not in columns:
            raise WaveformError(f"{source}: no time column")
        self.columns = columns
        time = columns["time"]
        if time.size < 2 or np.any(np.diff(time) < 0):
            raise WaveformError(f"{source}: time must hold two or more non-decreasing points")

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            known = ", ".join(sorted(self.columns))
            raise WaveformError(f"{self.source}: no vector {name!r} (has {known})")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns

    def at(self, name, times):
        return np.interp(times, self.time, self[name])


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"waveform file {path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line must name the vectors, starting with time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values for {len(names)} vectors")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.asarray(rows)
    return Waveforms({name: data[:, i] for i, name in enumerate(names)}, source=str(path))


def crossings(time, value, level, direction):
    """Times where value crosses level, linearly interpolated.

    direction is "rise" or "fall". A crossing is counted once the signal has
    left the level, so a sample sitting exactly on it does not count twice.
    """
    if direction not in ("rise", "fall"):
        raise WaveformError(f"direction must be 'rise' or 'fall', got {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise WaveformError("time and value differ in length")
    above = value > level
    result = []
    state = above[0]
    last_index = 0
    for i in range(1, len(value)):
        if above[i] == state:
            if value[i] != level:
                last_index = i
            continue
        state = above[i]
        j = last_index
        if (direction == "rise") == state:
            v0, v1 = value[j], value[i]
            t0, t1 = time[j], time[i]
            result.append(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        last_index = i
    return np.asarray(result)


def hysteresis_edges(time, value, low, high):
    """Full transitions of a logic signal: (times at the midpoint, +1 rise / -1 fall).

    A transition counts once the signal passes from below low to above high, or
    back. Its time is the crossing of the midpoint just before that.
    """
    if not low < high:
        raise WaveformError("low threshold must lie below high threshold")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    middle = 0.5 * (low + high)
    state = None
    times, signs = [], []
    for i, v in enumerate(value):
        if state is None:
            if v <= low:
                state = 0
            elif v >= high:
                state = 1
            continue
        if state == 0 and v >= high:
            state = 1
        elif state == 1 and v <= low:
            state = 0
        else:
            continue
        k = i
        while k > 0 and (value[k - 1] > middle) == (state == 1):
            k -= 1
        if k == 0:
            times.append(time[0])
        else:
            v0, v1 = value[k - 1], value[k]
            t0, t1 = time[k - 1], time[k]
            times.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
        signs.append(1 if state == 1 else -1)
    return np.asarray(times), np.asarray(signs, dtype=int)


def read_raw(path):
    """A binary ngspice raw file of real vectors: (names, points x vectors array)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"raw file {path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file (no 'Binary:' section)")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    if "real" not in fields.get("flags", "").lower().split():
        raise WaveformError(f"{path}: only real data is read, flags are {fields.get('flags')!r}")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count in the header") from None
    try:
        start = [line.strip().lower() for line in header].index("variables:") + 1
    except ValueError:
        raise WaveformError(f"{path}: no list of variables") from None
    rows = header[start:start + count]
    if len(rows) != count:
        raise WaveformError(f"{path}: {len(rows)} variables listed for {count}")
    names = []
    for row in rows:
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise WaveformError(f"{path}: variable line {row.strip()!r} is not 'index name type'")
        names.append(parts[1].lower())
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data for {points} points of "
                            f"{count} vectors")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "time" or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: needs a time vector first and finite values")
    return names, data
