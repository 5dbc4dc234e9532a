"""Parameters of the timed model and runs of its Verilator binary."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arrivals as arrival_files

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vtwirlq_model"
KEYS = ("vdd", "dead_time", "arrival_rate", "rise_delay", "rise_step", "rise_slope",
        "fall_delay", "fall_step", "fall_slope", "eta", "clock_period", "hold")
SUMMARY = ("arrivals", "detections", "toggles", "bits", "ones", "simulated_s")
# A 1e7-bit run takes about 10 CPU s, so this only catches a hung binary.
RUN_LIMIT_S = 3600


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class EdgeShape:
    """One q edge: a step of `step` volts `delay` seconds after the avalanche onset,
    then the mid-rail slope in V/s."""
    delay: float
    step: float
    slope: float


@dataclass(frozen=True)
class ModelParams:
    vdd: float
    dead_time: float
    arrival_rate: float
    rise: EdgeShape
    fall: EdgeShape
    eta: float
    clock_period: float = 200e-9
    # the latch holds q this long after each rising CLK edge
    hold: float = 0.0

    def __post_init__(self):
        for edge in (self.rise, self.fall):
            if not isinstance(edge, EdgeShape):
                raise ModelError(f"edges must be EdgeShape, got {type(edge).__name__}")
        values = self._values()
        for name, value in values.items():
            if (isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer))
                    or not math.isfinite(value)):
                raise ModelError(f"model parameter {name} must be a finite number, got {value!r}")
        for name in ("vdd", "dead_time", "arrival_rate", "clock_period", "rise_slope", "fall_slope"):
            if values[name] <= 0:
                raise ModelError(f"model parameter {name} must be positive, got {values[name]!r}")
        if not 0 < self.eta < 1:
            raise ModelError(f"eta must lie between 0 and 1, got {self.eta!r}")
        if not abs(self.hold) < 0.5 * self.clock_period:
            raise ModelError(f"hold must lie within half a clock period of the edge, got {self.hold!r}")
        for edge, shape in (("rise", self.rise), ("fall", self.fall)):
            if shape.delay < 0:
                raise ModelError(f"{edge} delay must not be negative, got {shape.delay!r}")
            # a step below zero is an edge that starts slower than its mid-rail slope
            if not -self.vdd < shape.step < self.vdd:
                raise ModelError(f"{edge} step must lie within vdd of zero, got {shape.step!r}")
        for direction in (1, -1):
            tau = self.tau(direction)
            if not 0 <= tau < self.dead_time:
                raise ModelError(f"crossing delay {tau:.4g} s at eta {self.eta:.4g} must lie from 0 "
                                 f"to the dead time {self.dead_time:.4g} s")

    def _values(self):
        return {
            "vdd": self.vdd, "dead_time": self.dead_time, "arrival_rate": self.arrival_rate,
            "rise_delay": self.rise.delay, "rise_step": self.rise.step, "rise_slope": self.rise.slope,
            "fall_delay": self.fall.delay, "fall_step": self.fall.step, "fall_slope": self.fall.slope,
            "eta": self.eta, "clock_period": self.clock_period, "hold": self.hold,
        }

    def tau(self, direction, eta=None):
        """Delay from the avalanche onset to q crossing eta*VDD, rising (+1) or falling (-1).

        Where eta*VDD lies below the edge's step the bracket goes negative and the
        crossing comes before the step, because eta carries the latch's own threshold.
        """
        eta = self.eta if eta is None else eta
        if direction == 1:
            return self.rise.delay + (eta * self.vdd - self.rise.step) / self.rise.slope
        if direction == -1:
            return self.fall.delay + ((1 - eta) * self.vdd - self.fall.step) / self.fall.slope
        raise ModelError(f"direction must be +1 (rise) or -1 (fall), got {direction!r}")

    def skew(self, eta=None):
        """Extra high time the latch sees, tau_f - tau_r."""
        return self.tau(-1, eta) - self.tau(1, eta)

    def eta_from_rise(self, tau):
        """The eta whose rising crossing delay is tau."""
        return (self.rise.step + self.rise.slope * (tau - self.rise.delay)) / self.vdd

    def write(self, path):
        lines = ["# twirlq model parameters in SI units, written by twirlq.model"]
        lines += [f"{name} = {float(value)!r}" for name, value in self._values().items()]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"parameter file {path} is missing")
        values = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, equals, value = (part.strip() for part in text.partition("="))
            if not equals or not name:
                raise ModelError(f"{path}:{number}: expected name = value, got {text!r}")
            if name not in KEYS:
                raise ModelError(f"{path}:{number}: unknown parameter {name!r}")
            if name in values:
                raise ModelError(f"{path}:{number}: {name!r} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name!r} is not a number: {value!r}") from None
            if not math.isfinite(values[name]):
                raise ModelError(f"{path}:{number}: {name!r} is not a finite number: {value!r}")
        missing = [name for name in KEYS if name not in values]
        if missing:
            raise ModelError(f"{path}: parameter {', '.join(missing)} missing")
        return cls(
            vdd=values["vdd"], dead_time=values["dead_time"], arrival_rate=values["arrival_rate"],
            rise=EdgeShape(values["rise_delay"], values["rise_step"], values["rise_slope"]),
            fall=EdgeShape(values["fall_delay"], values["fall_step"], values["fall_slope"]),
            eta=values["eta"], clock_period=values["clock_period"], hold=values["hold"],
        )


@dataclass(frozen=True)
class ModelResult:
    arrivals: int
    detections: int
    toggles: int
    bits: int
    ones: int
    simulated_s: float
    bits_path: Path | None

    @property
    def detected_rate(self):
        return self.detections / self.simulated_s


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModelError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _seconds(value, name):
    if value is None:
        raise ModelError(f"a run on an arrival file needs {name}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a time in seconds, got {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return value


def run_model(params, folder, seed, bits=None, arrivals=None, start=None, stop=None):
    """Run the model on a seeded generator for `bits` bits, or on an arrival file (a path
    or an array of times) counting inside [start, stop]."""
    if not isinstance(params, ModelParams):
        raise ModelError(f"params must be ModelParams, got {type(params).__name__}")
    if not BINARY.is_file():
        raise ModelError(f"the model binary {BINARY} is missing: run make build")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "model.params"
    params.write(params_path)
    command = [str(BINARY), f"+params={params_path}", "+verilator+quiet"]

    if arrivals is None:
        if start is not None or stop is not None:
            raise ModelError("start and stop apply to an arrival file only")
        seed = _count(seed, "seed", 0)
        bits = _count(bits, "bits", 1)
        bits_path = folder / "bits.hex"
        command += [f"+seed={seed}", f"+bits={bits}", f"+out={bits_path}"]
    else:
        if bits is not None:
            raise ModelError("a run on an arrival file samples no bits")
        start = _seconds(start, "start")
        stop = _seconds(stop, "stop")
        if not stop > start:
            raise ModelError(f"empty window [{start}, {stop}]")
        if isinstance(arrivals, (str, Path)):
            arrival_path = Path(arrivals)
            if not arrival_path.is_file():
                raise ModelError(f"arrival file {arrival_path} is missing")
        else:
            arrival_path = folder / "arrivals.txt"
            arrival_files.write_arrivals(arrival_path, arrivals)
        bits_path = None
        command += [f"+arrivals={arrival_path}", f"+start={start!r}", f"+stop={stop!r}"]

    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {RUN_LIMIT_S} s in {folder}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        reasons = [line for line in result.stderr.splitlines() if line.startswith("twirlq_model:")]
        tail = reasons or (result.stdout + result.stderr).splitlines()[-5:]
        raise ModelError(f"the model failed (exit {result.returncode}): " + " / ".join(tail))

    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in SUMMARY or match.group(1) in figures:
            raise ModelError(f"unexpected line from the model: {line!r}")
        figures[match.group(1)] = match.group(2)
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    try:
        counts = {name: int(figures[name]) for name in SUMMARY[:-1]}
        simulated = float(figures["simulated_s"])
    except ValueError:
        raise ModelError(f"the model printed a garbled summary: {figures}") from None
    if arrivals is None and (counts["bits"] != bits or not bits_path.is_file()):
        raise ModelError(f"the model wrote {counts['bits']} bits of {bits}")
    return ModelResult(**counts, simulated_s=simulated, bits_path=bits_path)


def read_bits(path, count):
    """The first `count` bits of a model bits file: 16 hex digits a line, LSB first."""
    path = Path(path)
    count = _count(count, "bit count", 1)
    if not path.is_file():
        raise ModelError(f"bits file {path} is missing")
    lines = path.read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    words_needed = (count + 63) // 64
    if len(lines) < words_needed:
        raise ModelError(f"{path} holds {len(lines)} words, {words_needed} needed for {count} bits")
    lines = lines[:words_needed]
    for number, line in enumerate(lines, 1):
        if len(line) != 16 or not re.fullmatch(r"[0-9a-fA-F]{16}", line):
            raise ModelError(f"{path}:{number}: not a 16-digit hex word: {line!r}")
    words = np.array([int(line, 16) for line in lines], dtype="<u8")
    return np.unpackbits(words.view(np.uint8), bitorder="little")[:count]
