"""Figures of the sequencer's flow run, from its reports."""

import json
import shutil
from pathlib import Path

import pytest

from dulco import flow
from dulco.flow import FlowReportError

CASES = Path(__file__).parent / "cases"
SLACK = CASES / "flow_corner_slack.rpt"
METRICS = CASES / "flow_route_metrics.json"
DRC_TWO_ITERATIONS = CASES / "flow_route_drc_two_iterations.rpt"
FINAL_SDC = CASES / "flow_final.sdc"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def work_area(folder, slack=SLACK, metrics=METRICS, drc_text="", sdc=FINAL_SDC):
    """Lay out the reports as the flow leaves them under its WORK_HOME."""
    places = {kind: folder / kind / flow.DESIGN_PATH for kind in ("reports", "logs", "results")}
    for place in places.values():
        place.mkdir(parents=True)
    shutil.copy(slack, places["reports"] / "corner_slack.rpt")
    shutil.copy(metrics, places["logs"] / "5_2_route.json")
    shutil.copy(sdc, places["results"] / "6_final.sdc")
    (places["reports"] / "5_route_drc.rpt").write_text(drc_text)
    return places


# Slack

def test_corner_report_gives_its_slacks():
    print("reading the corner report of a flow run")
    slacks = flow.corner_slack(SLACK)
    assert slacks == {"slow": (37.0947, 0.6735), "fast": (39.1516, 0.2066)}
    assert flow.worst_slack(slacks) == (37.0947, 0.2066)


@pytest.mark.parametrize("slow, fast, worst", [
    ((1.5, 0.3), (2.5, 0.1), (1.5, 0.1)),
    ((2.5, 0.1), (1.5, 0.3), (1.5, 0.1)),
    ((-0.25, 0.2), (0.75, -0.05), (-0.25, -0.05)),
    ((0.75, -0.05), (-0.25, 0.2), (-0.25, -0.05)),
])
@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_slack_is_the_lower_of_each_kind(tmp_path, slow, fast, worst, fast_first):
    print(f"slow {slow}, fast {fast}, fast corner listed first: {fast_first}")
    lines = [f"slow setup_slack_ns {slow[0]:.4f} hold_slack_ns {slow[1]:.4f}",
             f"fast setup_slack_ns {fast[0]:.4f} hold_slack_ns {fast[1]:.4f}"]
    if fast_first:
        lines.reverse()
    report = write(tmp_path, "corner_slack.rpt", "\n".join(lines) + "\n")
    assert flow.worst_slack(flow.corner_slack(report)) == worst


@pytest.mark.parametrize("text", [
    "",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\n",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\nfast setup_slack_ns 39.1395\n",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\nfast setup_slack_ns 39.1395 hold_slack_ns nan\n",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\nfast setup_slack_ns 39.1395 hold_slack_ns 0.2O76\n",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\nslow setup_slack_ns 39.1395 hold_slack_ns 0.2076\n",
    "slow setup_slack_ns 1 hold_slack_ns 1\nfast setup_slack_ns 1 hold_slack_ns 1\ntypical setup_slack_ns 1 hold_slack_ns 1\n",
    "slow setup_slack_ns 37.4951 hold_slack_ns 0.6750\nfast setup_slack_ns 39.1395 hold_slack_ns 0.2076\nworst slack max 37.50\n",
])
def test_garbled_corner_report_fails(tmp_path, text):
    print(f"reading a garbled corner report: {text!r}")
    with pytest.raises(FlowReportError):
        flow.corner_slack(write(tmp_path, "corner_slack.rpt", text))


def test_missing_corner_report_fails(tmp_path):
    print("reading a corner report that is not there")
    with pytest.raises(FlowReportError):
        flow.corner_slack(tmp_path / "corner_slack.rpt")


# Route violations

def test_clean_route_gives_zero(tmp_path):
    print("counting the violations of a clean route")
    assert flow.route_violations(METRICS, write(tmp_path, "5_route_drc.rpt", "")) == 0


def test_unfinished_route_gives_its_count(tmp_path):
    print("counting the violations of a route stopped after two iterations")
    metrics = write(tmp_path, "5_2_route.json", json.dumps({flow.ROUTE_ERRORS: 34}))
    assert flow.route_violations(metrics, DRC_TWO_ITERATIONS) == 34


@pytest.mark.parametrize("metrics_text", [
    json.dumps({flow.ROUTE_ERRORS: 0}),
    json.dumps({flow.ROUTE_ERRORS: 33}),
])
def test_route_count_that_disagrees_with_the_report_fails(tmp_path, metrics_text):
    print(f"comparing metrics {metrics_text} with a report of 34 violations")
    metrics = write(tmp_path, "5_2_route.json", metrics_text)
    with pytest.raises(FlowReportError):
        flow.route_violations(metrics, DRC_TWO_ITERATIONS)


@pytest.mark.parametrize("metrics_text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:3": 0}),
    json.dumps({flow.ROUTE_ERRORS: "0"}),
    json.dumps({flow.ROUTE_ERRORS: 0.0}),
    json.dumps({flow.ROUTE_ERRORS: False}),
    json.dumps({flow.ROUTE_ERRORS: -1}),
    json.dumps([0]),
])
def test_garbled_route_metrics_fail(tmp_path, metrics_text):
    print(f"reading garbled route metrics: {metrics_text!r}")
    metrics = write(tmp_path, "5_2_route.json", metrics_text)
    with pytest.raises(FlowReportError):
        flow.route_violations(metrics, write(tmp_path, "5_route_drc.rpt", ""))


def test_missing_route_reports_fail(tmp_path):
    print("counting violations without the DRC report, then without the metrics")
    with pytest.raises(FlowReportError):
        flow.route_violations(METRICS, tmp_path / "5_route_drc.rpt")
    with pytest.raises(FlowReportError):
        flow.route_violations(tmp_path / "5_2_route.json", write(tmp_path, "5_route_drc.rpt", ""))


# Derate

def test_final_constraints_carry_the_derate():
    print("checking the derate of the final constraints")
    flow.check_derate(FINAL_SDC)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early 0.9000"),
    ("-late 1.0500", "-late 1.1000"),
    ("-late 1.0500", "-late 0.9500"),
])
def test_constraints_without_the_derate_fail(tmp_path, old, new):
    print(f"checking constraints with {old.strip()!r} made {new.strip()!r}")
    text = FINAL_SDC.read_text()
    assert old in text
    with pytest.raises(FlowReportError):
        flow.check_derate(write(tmp_path, "6_final.sdc", text.replace(old, new)))


# Whole work area

def test_work_area_gives_every_figure(tmp_path, capsys):
    print("printing the figures of a laid-out work area")
    work_area(tmp_path)
    capsys.readouterr()
    assert flow.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines() == ["setup_slack_ns = 37.0947", "hold_slack_ns = 0.2066", "route_violations = 0"]


@pytest.mark.parametrize("missing", ["corner_slack.rpt", "5_route_drc.rpt", "5_2_route.json", "6_final.sdc"])
def test_work_area_missing_a_report_prints_nothing(tmp_path, capsys, missing):
    print(f"printing the figures without {missing}")
    places = work_area(tmp_path)
    for place in places.values():
        if (place / missing).exists():
            (place / missing).unlink()
    capsys.readouterr()
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert missing in captured.err
