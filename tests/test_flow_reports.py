"""Reading of the flow's reports by flow/run.py. The cases in tests/cases/flow are cut from a run of the flow on
the logic: the corner report whole, and the metrics that the bench reads from the two JSON files."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


@pytest.fixture
def flow(tmp_path):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / "7_corners.rpt", reports)
    return logs, reports


def write_corners(reports, text):
    (reports / "7_corners.rpt").write_text(text)


def edit_json(path, **changes):
    values = json.loads(path.read_text())
    values.update(changes)
    path.write_text(json.dumps(values))


# KNOWN ANSWERS

def test_figures_of_a_clean_run(flow):
    values = run.figures(*flow)
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ps"] == 493.9
    assert values["hold_slack_slow_ps"] == 62.8
    assert values["setup_slack_fast_ps"] == 702.4
    assert values["hold_slack_fast_ps"] == 28.6
    assert values["cells"] == 1787
    assert values["utilisation_pct"] == 45.1


def test_violations_are_the_final_count_not_an_iteration(flow):
    logs, _ = flow
    edit_json(logs / "5_2_route.json", **{"detailedroute__route__drc_errors": 12})
    assert run.figures(*flow)["route_violations"] == 12


def test_negative_slack_at_one_corner(flow):
    logs, reports = flow
    write_corners(reports, "corner slow setup -12.50 hold 62.77\ncorner fast setup 702.41 hold 28.65\n"
                           "all setup -12.50 hold 28.65\n")
    edit_json(logs / "6_report.json", finish__timing__setup__ws=-12.5)
    values = run.figures(*flow)
    assert values["setup_slack_slow_ps"] == -12.5
    assert values["setup_slack_fast_ps"] == 702.4


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_in_either_order(flow, order):
    _, reports = flow
    lines = {"slow": "corner slow setup 493.94 hold 35.00", "fast": "corner fast setup 702.41 hold 28.65"}
    write_corners(reports, "\n".join([lines[order[0]], lines[order[1]], "all setup 493.94 hold 28.65"]) + "\n")
    values = run.figures(*flow)
    assert (values["hold_slack_slow_ps"], values["hold_slack_fast_ps"]) == (35.0, 28.6)


# REPORTS THAT MUST FAIL

def test_missing_corner_report(flow):
    _, reports = flow
    (reports / "7_corners.rpt").unlink()
    with pytest.raises(run.FlowError, match="no corner report"):
        run.figures(*flow)


def test_missing_route_metrics(flow):
    logs, _ = flow
    (logs / "5_2_route.json").unlink()
    with pytest.raises(run.FlowError, match="detailed-routing"):
        run.figures(*flow)


def test_route_metrics_without_the_final_count(flow):
    logs, _ = flow
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 351}))
    with pytest.raises(run.FlowError, match="no count"):
        run.figures(*flow)


def test_final_metrics_without_slack(flow):
    logs, _ = flow
    values = json.loads((logs / "6_report.json").read_text())
    del values["finish__timing__hold__ws"]
    (logs / "6_report.json").write_text(json.dumps(values))
    with pytest.raises(run.FlowError, match="finish__timing__hold__ws"):
        run.figures(*flow)


@pytest.mark.parametrize("text, message", [
    ("corner slow setup 493.94 hold 62.77\nall setup 493.94 hold 28.65\n", "no line for fast"),
    ("corner slow setup 493.94 hold 62.77\ncorner fast setup 702.41\nall setup 493.94 hold 28.65\n", "unreadable line"),
    ("corner slow setup 493.94 hold x\ncorner fast setup 702.41 hold 28.65\nall setup 493.94 hold 28.65\n",
     "unreadable slack"),
    ("corner slow setup 1e+30 hold 62.77\ncorner fast setup 702.41 hold 28.65\nall setup 702.41 hold 28.65\n",
     "no constrained path"),
    ("corner slow setup 493.94 hold 62.77\ncorner slow setup 493.94 hold 62.77\n"
     "corner fast setup 702.41 hold 28.65\nall setup 493.94 hold 28.65\n", "two lines"),
])
def test_garbled_corner_report(flow, text, message):
    _, reports = flow
    write_corners(reports, text)
    with pytest.raises(run.FlowError, match=message):
        run.figures(*flow)


def test_corner_report_that_disagrees_with_the_flow(flow):
    logs, _ = flow
    edit_json(logs / "6_report.json", finish__timing__setup__ws=400.0)
    with pytest.raises(run.FlowError, match="differs"):
        run.figures(*flow)


def test_worst_over_corners_that_is_not_the_smaller(flow):
    _, reports = flow
    write_corners(reports, "corner slow setup 493.94 hold 62.77\ncorner fast setup 702.41 hold 40.00\n"
                           "all setup 493.94 hold 28.65\n")
    with pytest.raises(run.FlowError, match="smaller"):
        run.figures(*flow)
