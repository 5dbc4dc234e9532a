"""Running ngspice on one thread, in batch or as one interactive session."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# lines that void a run, matched case-insensitively
FATAL = re.compile(
    r"^\s*(error\b|error:|fatal|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted"
    r"|.*no such vector|.*is not available or has zero length|.*unknown subckt|.*could not find|.*measure.*failed"
    r"|.*doanalyses: .*|.*gmin stepping failed.*and source stepping failed"
    r"|.*no circuit loaded|.*there aren't any circuits loaded|.*no such file or directory)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"the kit is missing at {kit}")
    return kit


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12",
             "set wr_singlescale", "set wr_vecnames"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SimulationError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def fatal_lines(text):
    return [line for line in text.splitlines() if FATAL.match(line)]


def run_batch(deck, folder, timeout=None):
    """Run one deck in batch mode in folder; raise with the log's tail on any failure.

    The benches give no wall-clock limit of their own: the sign-off's minutes for the
    bench bound a run, and a run's wall time doubles on a loaded machine."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / deck if not Path(deck).is_absolute() else Path(deck)
    log = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path.name} ran past its {timeout} s limit") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = fatal_lines(text)
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-15:])
        raise SimulationError(f"{deck_path.name} failed (exit {result.returncode}), see {log}:\n{tail}")
    return text


class Session:
    """One interactive ngspice process, so a mismatch sample is kept across runs."""

    def __init__(self, deck, folder, timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.timeout = timeout
        deck = Path(deck).resolve()
        if not deck.is_file():
            raise SimulationError(f"deck {deck} is missing")
        self.log = open(self.folder / (deck.stem + ".session.log"), "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"@@done{self.count}"
        text = "".join(f"{c}\n" for c in commands) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice stopped unexpectedly") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.close()
                raise SimulationError(f"ngspice gave no answer within {self.timeout} s") from None
            if line is None:
                raise SimulationError("ngspice stopped unexpectedly:\n" + "".join(output[-15:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        printed = "".join(output)
        bad = fatal_lines(printed)
        if bad:
            raise SimulationError("ngspice reported:\n" + "\n".join(bad[:5]))
        return printed

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
