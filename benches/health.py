#!/usr/bin/env python3
"""Health tests' self-checking bench: the Verilator testbench on its seeded streams."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq.core_bench import cpu_seconds, print_figures, run_bench  # noqa: E402
from twirlq.health_bench import BUILD, run_health  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clean-bits", type=Path,
                        help="hex bit file to use as the clean stream in place of a model run")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "run")
    figures = run_health(folder, args.clean_bits)
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("health", main)
