"""Figures read from the stock flow's reports."""

import shutil
from pathlib import Path

import pytest

from oketune import flow

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def slack(name):
    return flow.worst_slack(flow.corner_slack(CASES / name))


def test_known_slack_takes_setup_and_hold_from_their_own_corners():
    rows = flow.corner_slack(CASES / "corner_slack_known.rpt")
    assert rows["slow", "5%"] == (11.499, 0.547)
    assert rows["fast", "none"] == (14.5531, 0.1637)
    setup, hold = flow.worst_slack(rows)
    print(f"known report: setup {setup} ns, hold {hold} ns")
    assert setup == 11.499
    assert hold == 0.1252


def test_negative_slack_keeps_its_sign():
    setup, hold = slack("corner_slack_negative.rpt")
    assert setup == -0.312
    assert hold == -0.0215


@pytest.mark.parametrize(
    "name, worse",
    [("corner_slack_fast_first.rpt", "slow"), ("corner_slack_fast_worse.rpt", "fast")],
)
def test_worse_corner_wins_in_either_order(name, worse):
    setup, hold = slack(name)
    print(f"{name}: worse corner {worse}, setup {setup} ns, hold {hold} ns")
    assert (setup, hold) == (2.75, 0.3)
    assert flow.corner_slack(CASES / name)[worse, "5%"] == (2.75, 0.3)


@pytest.mark.parametrize(
    "name",
    [
        "missing.rpt",
        "corner_slack_garbled.rpt",
        "corner_slack_no_fast.rpt",
        "corner_slack_unconstrained.rpt",
    ],
)
def test_bad_corner_table_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(CASES / name)


def test_slack_without_derate_cost_fails():
    rows = flow.corner_slack(CASES / "corner_slack_no_derate.rpt")
    with pytest.raises(flow.FlowError, match="derate"):
        flow.worst_slack(rows)


def test_corner_table_must_match_the_flow_metrics():
    flow.check_against_flow(11.499, 0.1252, CASES / "finish_known.json")
    with pytest.raises(flow.FlowError):
        flow.check_against_flow(11.499, 0.1252, CASES / "finish_other.json")
    with pytest.raises(flow.FlowError):
        flow.check_against_flow(11.499, 0.1252, CASES / "missing.json")


def test_route_violations_counted():
    assert flow.route_violations(CASES / "route_clean.json", CASES / "route_clean_drc.rpt") == 0
    assert flow.route_violations(CASES / "route_three.json", CASES / "route_three_drc.rpt") == 3


@pytest.mark.parametrize(
    "metrics, report",
    [
        ("route_garbled.json", "route_clean_drc.rpt"),
        ("missing.json", "route_clean_drc.rpt"),
        ("route_clean.json", "missing.rpt"),
        ("route_clean.json", "route_three_drc.rpt"),
        ("finish_known.json", "route_clean_drc.rpt"),
    ],
)
def test_bad_route_reports_fail(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / metrics, CASES / report)


def test_timer_warnings_fail(tmp_path):
    shutil.copy(CASES / "step_clean.log", tmp_path / "4_1_cts.log")
    flow.timer_messages(tmp_path)
    shutil.copy(CASES / "step_timer_warning.log", tmp_path / "1_synth.log")
    with pytest.raises(flow.FlowError, match="compx"):
        flow.timer_messages(tmp_path)


def test_no_step_logs_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.timer_messages(tmp_path)


def work_folder(tmp_path, slack_table):
    logs, reports = flow.folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "finish_known.json", logs / "6_report.json")
    shutil.copy(CASES / "route_clean_drc.rpt", reports / "5_route_drc.rpt")
    if slack_table:
        shutil.copy(CASES / slack_table, reports / "6_corner_slack.rpt")
    (logs / "5_2_route.log").write_text("Elapsed time: 3:02.11[h:]min:sec. CPU time: user 180.50 sys 1.50 (99%).\n")
    return tmp_path


def test_main_prints_the_three_figures(tmp_path, capsys):
    assert flow.main(["flow", str(work_folder(tmp_path, "corner_slack_known.rpt"))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "setup_slack_ns = 11.4990" in printed
    assert "hold_slack_ns = 0.1252" in printed
    assert "flow: 1 step logs, 182 CPU seconds in the flow's timed steps" in printed


def test_main_prints_no_figure_without_the_corner_table(tmp_path, capsys):
    assert flow.main(["flow", str(work_folder(tmp_path, None))]) == 1
    assert " = " not in capsys.readouterr().out
