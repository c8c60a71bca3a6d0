import json
import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"
WHERE = "ihp-sg13g2/verta_ctrl/base"


def slack_text(rows):
    return "".join(f"{corner} {check} {value}\n" for corner, check, value in rows)


def test_known_report():
    slacks = flow.corner_slacks((CASES / "6_corner_slack.rpt").read_text())
    assert slacks == {"setup": pytest.approx(5.0466), "hold": pytest.approx(0.0893)}


@pytest.mark.parametrize("slow_setup, fast_setup, slow_hold, fast_hold", [
    (1.25, 2.5, 0.4, -0.2),
    (2.5, 1.25, -0.2, 0.4),
])
def test_worst_corner_in_both_orders(slow_setup, fast_setup, slow_hold, fast_hold):
    rows = [("slow", "setup", slow_setup), ("slow", "hold", slow_hold),
            ("fast", "setup", fast_setup), ("fast", "hold", fast_hold)]
    for order in (rows, rows[::-1]):
        slacks = flow.corner_slacks(slack_text(order))
        assert slacks["setup"] == 1.25
        assert slacks["hold"] == -0.2


@pytest.mark.parametrize("text", [
    "",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold nan\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold 1e30\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold 0.08 ns\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold 0.0893\nfast hold 0.5\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold 0.0893\ntypical hold 0.2\n",
    "slow setup 5.0466\nslow hold 0.3659\nfast setup 5.5790\nfast hold -\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_route_violations_known():
    assert flow.route_violations((CASES / "5_2_route.json").read_text()) == 0
    metrics = json.loads((CASES / "5_2_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:0\": 17}",
    "{\"detailedroute__route__drc_errors\": \"N/A\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def lay_out(work, with_slack=True, with_route=True):
    reports = work / "reports" / WHERE
    logs = work / "logs" / WHERE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if with_slack:
        shutil.copy(CASES / "6_corner_slack.rpt", reports)
    if with_route:
        shutil.copy(CASES / "5_2_route.json", logs)


def test_figures_from_the_work_folder(tmp_path):
    lay_out(tmp_path)
    figures = flow.read_figures(tmp_path)
    assert figures == {"setup_slack_ns": pytest.approx(5.0466), "hold_slack_ns": pytest.approx(0.0893),
                       "route_violations": 0}


@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_fails(tmp_path, missing):
    lay_out(tmp_path, with_slack=missing != "slack", with_route=missing != "route")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path)


@pytest.mark.parametrize("recipe, message", [("exit 3", "make exited"), ("true", "missing")])
def test_failed_or_silent_make_fails(tmp_path, monkeypatch, recipe, message):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match=message):
        flow.run_flow(tmp_path / "run")
