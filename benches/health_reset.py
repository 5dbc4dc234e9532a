#!/usr/bin/env python3
"""Reset test of the health tests in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq.core_bench import cpu_seconds, print_figures, run_bench  # noqa: E402
from twirlq.health_bench import run_reset  # noqa: E402


def main():
    figures = run_reset()
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("health_reset", main)
