"""Runs the health tests' simulations that `make build` leaves under build/health/."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .model import ModelError, ModelParams, read_bits, run_model

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "health"
WINDOW = 1024
CLEAN_BITS = 10 * WINDOW
CLEAN_SEED = 90
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VERILATOR_FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")

BENCH_FIGURES = ("failures", "mismatch_periods", "expectation_misses", "stuck_flagged",
                 "biased_flagged", "biased_first_window", "clean_alarms", "periods")
RESET_FIGURES = ("unknown_outputs", "output_checks")


class BenchError(RuntimeError):
    pass


def parse_figures(text, required, source, trailer=None):
    """Figures from a simulator's output, every line `name = number`.

    trailer is a pattern that the last line must match instead (the simulator's own
    end-of-run line); any other line, a repeated name or a missing one is an error."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if trailer is not None:
        if not lines or not trailer.match(lines[-1]):
            raise BenchError(f"{source} did not reach its end (last line: {lines[-1] if lines else 'none'!r})")
        lines = lines[:-1]
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{source} printed a line that is not a figure: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{source} printed {name} twice")
        figures[name] = float(value) if any(c in value for c in ".eE") else int(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return figures


def read_bit_file(path, bits):
    """The bits of a model bits file, which the testbench reads whole with $readmemh,
    so it must hold exactly the words for `bits` with the last one padded with zeros."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"bit file {path} is missing")
    words = path.read_text().split("\n")
    if words and words[-1] == "":
        words.pop()
    expected = -(-bits // 64)
    if len(words) != expected:
        raise BenchError(f"{path} holds {len(words)} lines, expected {expected} words for {bits} bits")
    try:
        stream = read_bits(path, 64 * expected)
    except ModelError as error:
        raise BenchError(str(error)) from None
    if stream[bits:].any():
        raise BenchError(f"{path}: the padding after bit {bits} is not zero")
    return [int(bit) for bit in stream[:bits]]


def model_clean_stream(folder, seed=CLEAN_SEED, bits=CLEAN_BITS):
    """The clean stream from the timed model at typical, as its hex bit file."""
    if not MODEL_PARAMS.is_file():
        raise BenchError(f"the model's parameter file {MODEL_PARAMS.relative_to(ROOT)} is missing")
    result = run_model(ModelParams.read(MODEL_PARAMS), folder, seed, bits=bits)
    return Path(result.bits_path)


def need_built(path):
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing: run `make build`")


def run_simulation(command, source):
    """Runs one simulation and returns its standard output; a failed run is an error."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed or not executable")
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.stderr:
        print(done.stderr.rstrip()[-4000:], file=sys.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise BenchError(f"{source} exited with {done.returncode}: {last}")
    return done.stdout


def run_health(folder, clean_bits=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clean = Path(clean_bits) if clean_bits else model_clean_stream(folder)
    read_bit_file(clean, CLEAN_BITS)
    binary = BUILD / "health_tb"
    need_built(binary)
    output = run_simulation([str(binary), f"+clean={clean}", "+verilator+quiet"], "the health testbench")
    return parse_figures(output, BENCH_FIGURES, "the health testbench", trailer=VERILATOR_FINISH)


def run_reset():
    compiled = BUILD / "health_reset.vvp"
    need_built(compiled)
    output = run_simulation(["vvp", "-n", str(compiled)], "the reset test")
    return parse_figures(output, RESET_FIGURES, "the reset test")
