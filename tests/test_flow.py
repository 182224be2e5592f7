import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)

SLOW = (CASES / "flow_slack_slow.rpt").read_text()
FAST = (CASES / "flow_slack_fast.rpt").read_text()
ROUTE = (CASES / "flow_route_drt.txt").read_text()


def slack_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


# KNOWN REPORTS

def test_known_corner_reports():
    assert flow.corner_slack(SLOW) == (9.3360, 0.5717)
    assert flow.corner_slack(FAST) == (9.7242, 0.1050)


def test_route_count_is_the_last_iteration():
    # The iterations before the last one counted 11, 18 and 5.
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE.replace("Number of violations = 0.",
                                               "Number of violations = 7.")) == 7


# WORST OF TWO CORNERS

def test_worst_of_known_corners_in_both_orders():
    # Setup is worst at the slow corner and hold at the fast one.
    assert flow.worst_slack([SLOW, FAST]) == (9.3360, 0.1050)
    assert flow.worst_slack([FAST, SLOW]) == (9.3360, 0.1050)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_wins_in_both_orders(order):
    reports = [slack_report(2.5, -0.02), slack_report(-1.25, 0.3)][::order]
    assert flow.worst_slack(reports) == (-1.25, -0.02)


# MISSING AND GARBLED

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "7_slack_slow.rpt")


def test_empty_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "empty.rpt")


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack([])


@pytest.mark.parametrize("report", [
    "worst slack max 9.3360\n",
    "worst slack min 0.1050\n",
    slack_report("9.33x", 0.1),
    slack_report(9.3, "INF"),
    slack_report(9.3, "1e+30"),
    slack_report(9.3, 0.1) + "worst slack min 0.2\n",
    "Warning: There are 2 unconstrained endpoints.\n" + slack_report(9.3, 0.1),
])
def test_garbled_slack_report_fails(report):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(report)


def test_garbled_corner_spoils_the_pair():
    with pytest.raises(flow.ReportError):
        flow.worst_slack([SLOW, FAST.replace("worst slack min", "worst slack")])


@pytest.mark.parametrize("log", [
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""),
    ROUTE.replace("Number of violations", "Number of shorts"),
    ROUTE.replace("Number of violations = 0.", "Number of violations = many."),
])
def test_garbled_route_log_fails(log):
    with pytest.raises(flow.ReportError):
        flow.route_violations(log)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out
