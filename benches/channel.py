#!/usr/bin/env python3
"""Whole-channel bench: twirlq_core at 80 Mc/s for a number of bit periods."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq.core_bench import channel_run, cpu_seconds, print_figures, run_bench  # noqa: E402
from twirlq.corner import Corner  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True, help="bit periods to check")
    parser.add_argument("--seed", type=int, required=True, help="seed of the arrival times")
    parser.add_argument("--power", action="store_true", help="also report supply power")
    parser.add_argument("--model", action="store_true",
                        help="also count the timed model's toggles on the same arrivals")
    args = parser.parse_args()
    if args.bits < 1:
        parser.error("--bits must be at least 1")
    corner = Corner.from_env()
    figures = channel_run(corner, corner.folder, args.bits, args.seed, with_power=args.power,
                          with_model=args.model)
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("channel", main)
