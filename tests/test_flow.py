# ---------------------------------------------------------------------------
# test_flow.py    Figures read from the stock flow's reports
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run as flow  # noqa: E402

VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def flow_folders(tmp_path: Path, report: str | None, errors, antennas=0) -> dict[str, str]:
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    metrics = {"detailedroute__route__drc_errors": errors, "detailedroute__antenna__violating__nets": antennas}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return {"REPORTS_DIR": str(reports), "LOG_DIR": str(logs)}


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_figures_read_from_text():
    text = "header\nsetup_slack_slow_ns = 499.0856\nhold_slack_fast_ns = -0.0123\nnot = a number here\n"
    assert flow.read_figures(text) == {"setup_slack_slow_ns": 499.0856, "hold_slack_fast_ns": -0.0123}


@pytest.mark.parametrize("slow, fast", [(0.27, 0.11), (0.11, 0.27)])
def test_worst_slack_of_both_corners(slow, fast):
    figures = {"setup_slack_slow_ns": 499.1, "setup_slack_fast_ns": 499.6,
               "hold_slack_slow_ns": slow, "hold_slack_fast_ns": fast}
    assert flow.worst_slacks(figures) == {"setup_slack_ns": 499.1, "hold_slack_ns": 0.11}


@pytest.mark.parametrize("value", [None, float("nan")])
def test_missing_corner_fails(value):
    figures = {"setup_slack_slow_ns": 1.0, "setup_slack_fast_ns": 1.0, "hold_slack_slow_ns": 1.0}
    if value is not None:
        figures["hold_slack_fast_ns"] = value
    with pytest.raises(flow.FlowError, match="no finite hold slack"):
        flow.worst_slacks(figures)


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------
def test_clean_route(tmp_path):
    assert flow.route_violations(flow_folders(tmp_path, "", 0)) == 0


def test_violations_and_antennas_add(tmp_path):
    assert flow.route_violations(flow_folders(tmp_path, 2 * VIOLATION, 2, antennas=1)) == 3


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing detailed-route report"):
        flow.route_violations(flow_folders(tmp_path, None, 0))


def test_report_and_metric_disagree(tmp_path):
    with pytest.raises(flow.FlowError, match="lists 1 violations"):
        flow.route_violations(flow_folders(tmp_path, VIOLATION, 0))


def test_garbled_metric_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no number"):
        flow.route_violations(flow_folders(tmp_path, "", "none"))
