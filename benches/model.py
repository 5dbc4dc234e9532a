#!/usr/bin/env python3
"""Model bench: block simulations on twirlq_core, the model's own trim, then its bit stream."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq import model_bench, stats  # noqa: E402
from twirlq.core_bench import cpu_seconds, print_figures, run_bench  # noqa: E402
from twirlq.corner import Corner  # noqa: E402
from twirlq.model import read_bits, run_model  # noqa: E402

# codes whose falling thresholds the model predicts from its rising ones
CHECK_CODES = (0, 15)


def trimmed(corner, bits, seed):
    folder = corner.folder
    blocks, hold, trim, _, code, counts = model_bench.model_parameters(corner, folder)
    params = model_bench.model_params(blocks, hold, trim.eta(code))
    params.write(folder / "model.params")
    result = run_model(params, folder / "model", seed, bits=bits)
    stream = read_bits(result.bits_path, result.bits)
    figures = {
        "picked_code": code,
        "eta": trim.eta(code),
        "model_skew_ps": trim.skew(code) * 1e12,
        "dead_time_ns": blocks.dead_time * 1e9,
        "hold_ps": hold * 1e12,
        "bias": abs(stats.bias(stream)),
        "bias_signed": stats.bias(stream),
        "lag1_correlation": abs(stats.serial_correlation(stream, 1)),
        "lag2_correlation": abs(stats.serial_correlation(stream, 2)),
        "runs_p_value": stats.runs_test(stream),
        "bits": result.bits,
        "detected_rate_mcps": result.detected_rate * 1e-6,
        "search_probes": counts["probes"],
        "solver_retries": counts["solver_retries"],
    }
    for code_seen in sorted(trim.taus):
        figures[f"eta_code{code_seen}"] = trim.eta(code_seen)
    return figures


def check(corner):
    """Falling thresholds at CHECK_CODES predicted from the rising ones, against the
    transistors'. Midscale sets the hold instant, so it is no prediction."""
    blocks, hold, trim, taus_fall, _, counts = model_bench.model_parameters(
        corner, corner.folder, codes=CHECK_CODES)
    figures = {"hold_ps": hold * 1e12}
    errors = []
    for code in sorted(taus_fall):
        predicted = model_bench.tau_fall_model(blocks, hold, trim.eta(code))
        figures[f"tau_rise_code{code}_ps"] = trim.tau(code) * 1e12
        figures[f"tau_fall_code{code}_ps"] = taus_fall[code] * 1e12
        figures[f"tau_fall_model_code{code}_ps"] = predicted * 1e12
        if code in CHECK_CODES:
            errors.append(abs(predicted - taus_fall[code]))
    figures["tau_fall_error_ps"] = max(errors) * 1e12
    figures["search_probes"] = counts["probes"]
    figures["solver_retries"] = counts["solver_retries"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=10_000_000, help="bits of the model run")
    parser.add_argument("--seed", type=int, default=21, help="seed of the model's arrivals")
    parser.add_argument("--check", action="store_true",
                        help="predict the falling thresholds at codes 0 and 15 instead")
    args = parser.parse_args()
    if args.bits < 1000:
        parser.error("--bits must be at least 1000")
    corner = Corner.from_env()
    figures = check(corner) if args.check else trimmed(corner, args.bits, args.seed)
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("model", main)
