#!/usr/bin/env python3
"""Stock OpenROAD flow for health_tests on IHP SG13G2: slack at both corners and routing violations."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twirlq import flow_reports  # noqa: E402
from twirlq.core_bench import cpu_seconds, print_figures, run_bench  # noqa: E402

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "health" / "config.mk"
DERATE = {"early": 0.95, "late": 1.05}


class FlowError(RuntimeError):
    pass


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # every run starts from an empty folder, so no result of an earlier run is read
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"]
    log = WORK / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT, check=False)
    wall = time.monotonic() - start
    if done.returncode != 0:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-1:] or ["no output"]
        raise FlowError(f"the flow exited with {done.returncode} ({log}): {tail[0]}")
    return wall


def read_figures():
    reports = WORK / "reports" / "ihp-sg13g2" / "health_tests" / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / "health_tests" / "base"
    results = WORK / "results" / "ihp-sg13g2" / "health_tests" / "base"

    derate = flow_reports.derates(results / "6_final.sdc")
    if derate != DERATE:
        raise FlowError(f"the final SDC's derates are {derate}, expected {DERATE}")

    figures = flow_reports.corner_slacks(reports / "6_health_corners.rpt")
    figures["route_violations"] = flow_reports.route_violations(logs / "5_2_route.json",
                                                                reports / "5_route_drc.rpt")
    figures["finish_worst_slack_ns"] = flow_reports.finish_worst_slack(reports / "6_finish.rpt")
    return figures


def main():
    wall = run_flow()
    figures = read_figures()
    figures["flow_wall_s"] = wall
    figures["bench_cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    run_bench("flow", main)
