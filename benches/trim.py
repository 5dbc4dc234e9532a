#!/usr/bin/env python3
"""Trim bench: skew at all 16 codes on twirlq_core, then the binary search over the codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twirlq import skew, trim_bench  # noqa: E402
from twirlq.core_bench import cpu_seconds, run_bench  # noqa: E402
from twirlq.corner import Corner  # noqa: E402
from twirlq.trim_bench import Solver, trim_table  # noqa: E402


def main(arguments):
    trim_bench.use_solver(Solver(arguments.reltol, arguments.probe_step, arguments.probe_lead))
    corner = Corner.from_env()
    skews, taus, counts = trim_table(corner, corner.folder)
    figures = skew.trim_figures(skews)
    table = corner.folder / "skew_table.csv"
    with open(table, "w") as out:
        out.write("code,tau_rise_ps,tau_fall_ps,skew_ps\n")
        for code in range(skew.CODES):
            tau_r, tau_f = taus[code]
            out.write(f"{code},{tau_r * 1e12:.2f},{tau_f * 1e12:.2f},{skews[code] * 1e12:.2f}\n")
    for code in range(skew.CODES):
        print(f"skew_code{code}_ps = {skews[code] * 1e12:.2f}")
    print(f"picked_code = {figures.code}")
    print(f"residual_skew_ps = {figures.residual * 1e12:.3f}")
    print(f"untrimmed_skew_ps = {figures.untrimmed * 1e12:.3f}")
    print(f"step_ps = {figures.step * 1e12:.3f}")
    print(f"range_margin_ps = {figures.range_margin * 1e12:.3f}")
    print(f"search_probes = {counts['probes']}")
    print(f"solver_retries = {counts['solver_retries']}")
    print(f"restart_error_ps = {counts['restart_error_ps']:.3f}")
    print(f"solver_reltol = {trim_bench.solver.tolerance():g}")
    print(f"probe_step_ps = {trim_bench.solver.step_limits()[0] * 1e12:g}")
    print(f"probe_lead_ns = {trim_bench.solver.lead * 1e9:g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    options = trim_bench.argument_parser().parse_args()
    run_bench("trim", lambda: main(options))
