#!/usr/bin/env python3
"""Model sweep: bias against detected rate at a fixed threshold, from block figures on twirlq_core."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq import model_bench, stats  # noqa: E402
from twirlq.arrivals import arrival_rate  # noqa: E402
from twirlq.core_bench import cpu_seconds, print_figures, run_bench  # noqa: E402
from twirlq.corner import Corner  # noqa: E402
from twirlq.model import read_bits, run_model  # noqa: E402

RATES = (20e6, 40e6, 60e6, 80e6, 100e6)
SKEW = 250e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=10_000_000, help="bits at each rate")
    parser.add_argument("--seed", type=int, default=31, help="seed of the first rate's arrivals")
    args = parser.parse_args()
    if args.bits < 1000:
        parser.error("--bits must be at least 1000")
    corner = Corner.from_env()
    folder = corner.folder
    _, blocks = model_bench.settled_blocks(corner, folder)
    # the skew does not depend on the hold instant, so none is measured here
    eta = model_bench.eta_for_skew(blocks, SKEW)
    figures = {"eta": eta, "skew_ps": SKEW * 1e12, "dead_time_ns": blocks.dead_time * 1e9}
    rates, biases = [], []
    for index, rate in enumerate(RATES, start=1):
        params = model_bench.model_params(blocks, 0.0, eta,
                                          rate=arrival_rate(rate, blocks.dead_time))
        result = run_model(params, folder / f"rate_{index}", args.seed + index, bits=args.bits)
        stream = read_bits(result.bits_path, result.bits)
        rates.append(result.detected_rate * 1e-6)
        biases.append(stats.bias(stream))
        figures[f"rate_{index}_mcps"] = rates[-1]
        figures[f"bias_{index}"] = biases[-1]
    fit = stats.linear_fit(np.array(rates), np.array(biases))
    sigma = 0.5 / np.sqrt(args.bits)
    figures["slope_per_mcps"] = fit.slope
    figures["intercept"] = fit.intercept
    # equation (1): bias = skew x detected rate / 2
    figures["slope_expected_per_mcps"] = SKEW * 1e6 / 2
    figures["r_squared"] = fit.r_squared
    figures["r_squared_expected"] = stats.expected_r_squared(np.array(rates), fit.slope, sigma)
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("model_sweep", main)
