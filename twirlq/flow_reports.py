"""Figures of the stock OpenROAD flow's reports for health_tests."""

import json
import re
from pathlib import Path

BANNER = "=" * 74
RULE = "-" * 74
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"flow report {path} is missing")
    return path.read_text()


def sections(text):
    """Sections of a flow report: a banner, the title, a rule, then the body."""
    found = {}
    lines = text.splitlines()
    for k in range(len(lines) - 2):
        if lines[k] == BANNER and lines[k + 2] == RULE:
            body = []
            for line in lines[k + 3:]:
                if line == BANNER:
                    break
                body.append(line)
            found[lines[k + 1].strip()] = "\n".join(body)
    return found


def section(found, title, source):
    if title not in found:
        raise ReportError(f"{source} has no section '{title}'")
    return found[title]


def group_slacks(body, title):
    """Worst slack of a `report_checks -format slack_only` section, over its path groups."""
    values = [float(m.group(1)) for m in re.finditer(rf"^\S+\s+({NUMBER})\s*$", body, re.M)]
    if "Group" not in body or not values:
        raise ReportError(f"section '{title}' holds no slack")
    return min(values)


def corner_slacks(path):
    text = read_text(path)
    found = sections(text)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            title = f"health {corner} {check}"
            figures[f"{check}_slack_{corner}_ns"] = group_slacks(section(found, title, path), title)
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{c}_ns"] for c in CORNERS)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{c}_ns"] for c in CORNERS)
    return figures


def finish_worst_slack(path):
    title = "finish report_worst_slack"
    body = section(sections(read_text(path)), title, path)
    match = re.search(rf"^worst slack max ({NUMBER})\s*$", body, re.M)
    if not match:
        raise ReportError(f"section '{title}' of {path} holds no worst slack")
    return float(match.group(1))


def route_violations(metrics_path, drc_path):
    """Violations after detailed routing, from the route step's metric, which must agree
    with the entries of its DRC report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not JSON: {error}") from None
    if ROUTE_METRIC not in metrics:
        raise ReportError(f"{metrics_path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path}: {ROUTE_METRIC} is {count!r}")
    listed = len(re.findall(r"^\s*violation type:", read_text(drc_path), re.M))
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, the route metric {count}")
    return count


def derates(sdc_path):
    """The early and late derates of the flow's final SDC."""
    text = read_text(sdc_path)
    values = {}
    for kind in ("early", "late"):
        match = re.search(rf"^set_timing_derate -{kind} ({NUMBER})\s*$", text, re.M)
        if not match:
            raise ReportError(f"{sdc_path} sets no {kind} derate")
        values[kind] = float(match.group(1))
    return values
