# ==============================================================================================
# test_flow.py: tests of the flow script's report readers
# ==============================================================================================
"""Tests of the flow script's readers (flow/run.py) on reports with known figures (tests/cases/flow/)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def sections(text):
    """The report's sections in order, each as its own text."""
    parts = text.split("== ")[1:]
    return ["== " + p for p in parts]


# ---- route violations ----

def test_route_clean_reads_the_last_count():
    assert flow.route_violations(case("route_clean.log")) == 0


def test_route_left_reads_the_last_count_not_the_least_nor_the_most():
    # counts 226, 2, 59, 5: the router's final state is the last one
    assert flow.route_violations(case("route_left.log")) == 5


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(case("route_unfinished.log"))


def test_route_without_counts_fails():
    with pytest.raises(flow.FlowError, match="Number of violations"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---- slack at each corner ----

def test_corner_slacks_known_values():
    s = flow.corner_slacks(case("corner_slack_met.rpt"))
    assert s == {("slow", "setup"): 496.4221, ("slow", "hold"): 0.2545,
                 ("fast", "setup"): 498.5902, ("fast", "hold"): 0.1072}


def test_worst_over_corners_either_corner_and_either_order():
    text = case("corner_slack_met.rpt")
    # setup's worst is at slow, hold's at fast: the two corners each win once
    for ordered in (text, "".join(reversed(sections(text)))):
        s = flow.corner_slacks(ordered)
        assert flow.worst_slack(s, "setup") == pytest.approx(496.4221, abs=1e-6)
        assert flow.worst_slack(s, "hold") == pytest.approx(0.1072, abs=1e-6)


def test_negative_slack_is_kept_negative():
    s = flow.corner_slacks(case("corner_slack_negative.rpt"))
    assert flow.worst_slack(s, "setup") == pytest.approx(-1.25, abs=1e-6)
    assert flow.worst_slack(s, "hold") == pytest.approx(-0.0213, abs=1e-6)


def test_missing_corner_section_fails():
    s = flow.corner_slacks(case("corner_slack_missing.rpt"))
    assert flow.worst_slack(s, "setup") == pytest.approx(496.4221, abs=1e-6)
    with pytest.raises(flow.FlowError, match="no hold section for fast"):
        flow.worst_slack(s, "hold")


def test_garbled_row_fails():
    text = case("corner_slack_met.rpt").replace("0.1072", "0.10x2")
    with pytest.raises(flow.FlowError, match="does not parse"):
        flow.corner_slacks(text)


def test_section_without_rows_fails():
    text = case("corner_slack_met.rpt") + "== typ hold\nGroup    Slack\n-----\nNo paths found.\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)
    text = case("corner_slack_met.rpt") + "== typ hold\nGroup    Slack\n-----\n"
    with pytest.raises(flow.FlowError, match="no path group"):
        flow.corner_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no setup section"):
        flow.worst_slack(flow.corner_slacks(""), "setup")


# ---- against the stock report's worst over all corners ----

def test_metric_check():
    flow.check_against_metric(0.1072, {"finish__timing__hold__ws": 0.107151}, "hold")
    flow.check_against_metric(0.1072, {"finish__timing__hold__ws": 0.25}, "hold")
    with pytest.raises(flow.FlowError, match="below"):
        flow.check_against_metric(0.1072, {"finish__timing__hold__ws": -0.02}, "hold")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.check_against_metric(0.1072, {}, "hold")


# ---- the three figures from a work folder ----

def work_tree(tmp_path, route="route_clean.log", slack="corner_slack_met.rpt", metrics=None):
    logs = tmp_path / "logs" / flow.FLOW_PATH
    reports = tmp_path / "reports" / flow.FLOW_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        (logs / "5_2_route.log").write_text(case(route))
    if slack:
        (reports / "6_corner_slack.rpt").write_text(case(slack))
    if metrics is None:
        metrics = {"finish__timing__setup__ws": 496.422, "finish__timing__hold__ws": 0.107151}
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return tmp_path


def test_read_figures(tmp_path):
    fig = flow.read_figures(str(work_tree(tmp_path)))
    assert fig["route_violations"] == 0
    assert fig["setup_slack_ns"] == pytest.approx(496.4221, abs=1e-6)
    assert fig["hold_slack_ns"] == pytest.approx(0.1072, abs=1e-6)


def test_read_figures_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing .*6_corner_slack.rpt"):
        flow.read_figures(str(work_tree(tmp_path, slack=None)))


def test_read_figures_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing .*5_2_route.log"):
        flow.read_figures(str(work_tree(tmp_path, route=None)))
