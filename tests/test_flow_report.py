import shutil
from pathlib import Path

import pytest

from measure import flow_report
from measure.table import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


def work_folder(root, slack="corner_slack.rpt", route="route_clean.json"):
    for kind, case, name in (("reports", slack, flow_report.SLACK_REPORT), ("logs", route, flow_report.ROUTE_METRICS)):
        if case:
            folder = root / kind / flow_report.RUN_PATH
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, folder / name)
    return root


# SLACK

def test_slack_of_each_corner_and_delay():
    worst = flow_report.corner_slack(CASES / "corner_slack.rpt", CORNERS)
    assert worst == {
        ("slow", "max"): 698.8931,
        ("slow", "min"): 0.3822,
        ("fast", "max"): 699.4912,
        ("fast", "min"): 0.0940,
    }


def test_corner_order_does_not_matter():
    slow_first = flow_report.corner_slack(CASES / "corner_slack.rpt", CORNERS)
    fast_first = flow_report.corner_slack(CASES / "corner_slack_fast_first.rpt", CORNERS)
    assert fast_first == slow_first


def test_negative_slack_keeps_its_sign_in_any_group():
    worst = flow_report.corner_slack(CASES / "corner_slack_negative.rpt", CORNERS)
    assert worst[("fast", "max")] == -1.25
    assert worst[("slow", "min")] == -0.05
    assert worst[("slow", "max")] == 3.25
    assert worst[("fast", "min")] == 0.15


@pytest.mark.parametrize("case", ["corner_slack_no_fast_min.rpt", "corner_slack_garbled.rpt", "no_such_report.rpt"])
def test_incomplete_slack_report_fails(case):
    with pytest.raises(MeasureError):
        flow_report.corner_slack(CASES / case, CORNERS)


# ROUTING

def test_route_violations_add_drc_and_antenna():
    assert flow_report.route_violations(CASES / "route_clean.json") == 0
    assert flow_report.route_violations(CASES / "route_violations.json") == 5


@pytest.mark.parametrize("case", ["route_no_antenna.json", "route_truncated.json", "no_such_metrics.json"])
def test_incomplete_route_metrics_fail(case):
    with pytest.raises(MeasureError):
        flow_report.route_violations(CASES / case)


# WHOLE REPORT

@pytest.mark.parametrize("slack", ["corner_slack.rpt", "corner_slack_fast_first.rpt"])
def test_figures_take_the_worst_corner(tmp_path, capsys, slack):
    assert flow_report.main([str(work_folder(tmp_path, slack=slack))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 698.893",
        "hold_slack_ns = 0.094",
    ]


def test_figures_of_a_failing_run(tmp_path, capsys):
    work = work_folder(tmp_path, slack="corner_slack_negative.rpt", route="route_violations.json")
    assert flow_report.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = -1.25",
        "hold_slack_ns = -0.05",
    ]


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_fails(tmp_path, capsys, missing):
    assert flow_report.main([str(work_folder(tmp_path, **{missing: None}))]) == 1
    assert capsys.readouterr().out == ""
