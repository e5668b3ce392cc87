import json
import shutil
from pathlib import Path

import pytest

import helpers
from measure.logic_flow import (FlowError, check_against_flow, figures, parse_corner_slack,
                                parse_sdc, route_violations)

CASES = Path(__file__).parent / "cases"
TAIL = Path("ihp-sg13g2") / "lo_sequencer" / "base"


def case(name):
    return (CASES / name).read_text()


def work_tree(root):
    """A flow work folder holding the recorded reports."""
    results, reports, logs = (root / folder / TAIL for folder in ("results", "reports", "logs"))
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "logic_flow_final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "logic_flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "logic_flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "logic_flow_route.json", logs / "5_2_route.json")
    return root


# Constraints

def test_period_and_derate_from_constraints():
    assert parse_sdc(case("logic_flow_final.sdc")) == (0.68, 5.0)


@pytest.mark.parametrize("early, late, derate", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_smaller_of_early_and_late_derate(early, late, derate):
    text = f"create_clock -name clk -period 1.36 [get_ports clk]\n" \
           f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert parse_sdc(text) == (1.36, derate)


def test_derate_on_the_wrong_side_is_negative():
    text = "create_clock -period 0.68 [get_ports clk]\nset_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"
    assert parse_sdc(text)[1] == -5.0


def test_continued_lines_are_joined():
    text = "create_clock -name clk\\\n    -period 0.6800 [get_ports {clk}]\n" \
           "set_timing_derate -early 0.95 -late 1.05\n"
    assert parse_sdc(text) == (0.68, 5.0)


def test_constraints_without_derate_fail():
    text = "\n".join(line for line in case("logic_flow_final.sdc").splitlines()
                     if not line.startswith("set_timing_derate"))
    with pytest.raises(FlowError, match="derate"):
        parse_sdc(text)


def test_constraints_without_clock_fail():
    text = case("logic_flow_final.sdc").replace("create_clock", "# create_clock")
    with pytest.raises(FlowError, match="one clock"):
        parse_sdc(text)


def test_two_clocks_fail():
    text = case("logic_flow_final.sdc") + "create_clock -name other -period 1.0 [get_ports rst_n]\n"
    with pytest.raises(FlowError, match="one clock"):
        parse_sdc(text)


def test_garbled_period_fails():
    text = case("logic_flow_final.sdc").replace("-period 0.6800", "-period 0.68ns")
    with pytest.raises(FlowError, match="not a number"):
        parse_sdc(text)


# Slack at each corner

def test_corner_slack_known_answer():
    assert parse_corner_slack(case("logic_flow_corner_slack.rpt")) == {
        ("slow", "setup"): 0.1111, ("slow", "hold"): 0.2648,
        ("fast", "setup"): 0.4516, ("fast", "hold"): 0.1084}


def test_corner_slack_in_any_order():
    lines = case("logic_flow_corner_slack.rpt").splitlines()
    assert parse_corner_slack("\n".join(reversed(lines))) == parse_corner_slack("\n".join(lines))


def test_negative_slack_is_kept():
    text = case("logic_flow_corner_slack.rpt").replace("slow setup 0.1111", "slow setup -0.1481")
    assert parse_corner_slack(text)[("slow", "setup")] == -0.1481


def test_missing_corner_fails():
    text = "\n".join(line for line in case("logic_flow_corner_slack.rpt").splitlines()
                     if not line.startswith("fast hold"))
    with pytest.raises(FlowError, match="fast hold"):
        parse_corner_slack(text)


def test_untimed_corner_fails():
    text = case("logic_flow_corner_slack.rpt").replace("fast hold 0.1084", "fast hold 1e+30")
    with pytest.raises(FlowError, match="no timed path"):
        parse_corner_slack(text)


@pytest.mark.parametrize("line", ["slow setup nan", "slow setup", "typical setup 0.1", "slow setup 0.1 ns"])
def test_garbled_slack_line_fails(line):
    text = case("logic_flow_corner_slack.rpt").replace("slow setup 0.1111", line)
    with pytest.raises(FlowError):
        parse_corner_slack(text)


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        parse_corner_slack(case("logic_flow_corner_slack.rpt") + "slow hold 0.3\n")


# Agreement with the flow's own worst slack

def test_worst_corner_agrees_with_flow():
    slack = parse_corner_slack(case("logic_flow_corner_slack.rpt"))
    check_against_flow(slack, json.loads(case("logic_flow_report.json")))


@pytest.mark.parametrize("setup_ws", [0.4516, -0.1111, 0.2222])
def test_flow_worst_slack_disagreeing_fails(setup_ws):
    slack = parse_corner_slack(case("logic_flow_corner_slack.rpt"))
    metrics = json.loads(case("logic_flow_report.json")) | {"finish__timing__setup__ws": setup_ws}
    with pytest.raises(FlowError, match="disagrees"):
        check_against_flow(slack, metrics)


def test_flow_metrics_without_hold_fail():
    slack = parse_corner_slack(case("logic_flow_corner_slack.rpt"))
    metrics = json.loads(case("logic_flow_report.json"))
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(FlowError, match="hold__ws"):
        check_against_flow(slack, metrics)


# Router violations

def test_route_violations_known_answer():
    assert route_violations(json.loads(case("logic_flow_route.json")), "") == 0
    assert route_violations({"detailedroute__route__drc_errors": 3}, "violation type: Short\n") == 3


def test_route_metrics_missing_fail():
    with pytest.raises(FlowError, match="drc_errors"):
        route_violations({"detailedroute__route__drc_errors__iter:0": 9}, "")


def test_route_count_that_is_not_a_count_fails():
    with pytest.raises(FlowError, match="not a count"):
        route_violations({"detailedroute__route__drc_errors": "none"}, "")


def test_route_report_listing_more_than_metrics_fails():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.Spacing\n"
    with pytest.raises(FlowError, match="lists 2"):
        route_violations({"detailedroute__route__drc_errors": 0}, report)


# The whole work folder

def test_figures_from_work_folder(tmp_path):
    assert figures(work_tree(tmp_path)) == {
        "period_ns": 0.68, "derate_pct": 5.0,
        "setup_slack_slow_ns": 0.1111, "hold_slack_slow_ns": 0.2648,
        "setup_slack_fast_ns": 0.4516, "hold_slack_fast_ns": 0.1084,
        "route_violations": 0}


def test_cli_prints_figures(tmp_path):
    result = helpers.run_cli("measure.logic_flow", "--work", str(work_tree(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "period_ns = 0.68", "derate_pct = 5",
        "setup_slack_slow_ns = 0.1111", "hold_slack_slow_ns = 0.2648",
        "setup_slack_fast_ns = 0.4516", "hold_slack_fast_ns = 0.1084",
        "route_violations = 0"]


@pytest.mark.parametrize("missing", ["results/ihp-sg13g2/lo_sequencer/base/6_final.sdc",
                                     "reports/ihp-sg13g2/lo_sequencer/base/6_corner_slack.rpt",
                                     "logs/ihp-sg13g2/lo_sequencer/base/5_2_route.json"])
def test_cli_fails_on_missing_report(tmp_path, missing):
    (work_tree(tmp_path) / missing).unlink()
    result = helpers.run_cli("measure.logic_flow", "--work", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_fails_on_garbled_metrics(tmp_path):
    work_tree(tmp_path)
    (tmp_path / "logs" / TAIL / "6_report.json").write_text("{\"finish__timing__setup__ws\": ")
    result = helpers.run_cli("measure.logic_flow", "--work", str(tmp_path))
    assert result.returncode != 0
    assert "not JSON" in result.stderr
