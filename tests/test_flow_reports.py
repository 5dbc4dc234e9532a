import json

import pytest

from twirlq import flow_reports
from twirlq.flow_reports import ReportError

BANNER = "\n" + "=" * 74 + "\n{title}\n" + "-" * 74 + "\n"


def slack_section(corner, check, asynchronous, clk):
    return (BANNER.format(title=f"health {corner} {check}")
            + "Group                                    Slack\n"
            + "----------------------------------------------\n"
            + f"asynchronous                           {asynchronous}\n"
            + f"clk                                    {clk}\n")


def corner_report(changes=None):
    values = {("slow", "setup"): (39.3, 96.4), ("slow", "hold"): (39.6, 0.87),
              ("fast", "setup"): (39.4, 97.5), ("fast", "hold"): (39.5, 0.07)}
    values.update(changes or {})
    return "".join(slack_section(c, k, *v) for (c, k), v in values.items() if v is not None)


def test_worst_of_groups_and_corners(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(corner_report())
    figures = flow_reports.corner_slacks(path)
    assert figures["setup_slack_ns"] == 39.3
    assert figures["hold_slack_ns"] == 0.07
    assert figures["hold_slack_slow_ns"] == 0.87

    # the worse corner wins in either order
    path.write_text(corner_report({("slow", "hold"): (1.0, -0.2), ("fast", "hold"): (1.0, 0.3)}))
    assert flow_reports.corner_slacks(path)["hold_slack_ns"] == -0.2
    path.write_text(corner_report({("slow", "hold"): (1.0, 0.3), ("fast", "hold"): (1.0, -0.2)}))
    assert flow_reports.corner_slacks(path)["hold_slack_ns"] == -0.2


def test_missing_or_garbled_sections_fail(tmp_path):
    path = tmp_path / "corners.rpt"
    with pytest.raises(ReportError, match="missing"):
        flow_reports.corner_slacks(path)
    path.write_text(corner_report({("fast", "hold"): None}))
    with pytest.raises(ReportError, match="no section 'health fast hold'"):
        flow_reports.corner_slacks(path)
    path.write_text(corner_report({("fast", "hold"): ("n/a", "n/a")}))
    with pytest.raises(ReportError, match="section 'health fast hold' holds no slack"):
        flow_reports.corner_slacks(path)
    path.write_text(corner_report().replace("Group", "Grp"))
    with pytest.raises(ReportError, match="holds no slack"):
        flow_reports.corner_slacks(path)


def test_finish_worst_slack(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text(BANNER.format(title="finish report_wns") + "wns max 0.00\n"
                    + BANNER.format(title="finish report_worst_slack") + "worst slack max 39.30\n")
    assert flow_reports.finish_worst_slack(path) == 39.3
    path.write_text(BANNER.format(title="finish report_worst_slack") + "worst slack max\n")
    with pytest.raises(ReportError, match="holds no worst slack"):
        flow_reports.finish_worst_slack(path)
    path.write_text(BANNER.format(title="finish report_wns") + "wns max 0.00\n")
    with pytest.raises(ReportError, match="no section 'finish report_worst_slack'"):
        flow_reports.finish_worst_slack(path)


DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_route_violations(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    drc = tmp_path / "5_route_drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    drc.write_text("")
    assert flow_reports.route_violations(metrics, drc) == 0
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    drc.write_text(DRC_ENTRY * 2)
    assert flow_reports.route_violations(metrics, drc) == 2

    drc.write_text(DRC_ENTRY)
    with pytest.raises(ReportError, match="lists 1 violations, the route metric 2"):
        flow_reports.route_violations(metrics, drc)
    metrics.write_text("{not json")
    with pytest.raises(ReportError, match="not JSON"):
        flow_reports.route_violations(metrics, drc)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 21}))
    with pytest.raises(ReportError, match="has no detailedroute__route__drc_errors"):
        flow_reports.route_violations(metrics, drc)
    drc.unlink()
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(ReportError, match="missing"):
        flow_reports.route_violations(metrics, drc)


def test_derates(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow_reports.derates(sdc) == {"early": 0.95, "late": 1.05}
    sdc.write_text("set_timing_derate -late 1.0500\n")
    with pytest.raises(ReportError, match="no early derate"):
        flow_reports.derates(sdc)
