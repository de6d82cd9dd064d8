import json
from pathlib import Path

import pytest

from analysis import flow_report

CASES = Path(__file__).parent / "cases"


def report(slow_setup, slow_hold, fast_setup, fast_hold, order=("slow", "fast")):
    values = {"slow": (slow_setup, slow_hold), "fast": (fast_setup, fast_hold)}
    lines = []
    for corner in order:
        lines.append(f"corner {corner} setup {values[corner][0]}")
        lines.append(f"corner {corner} hold {values[corner][1]}")
    return "\n".join(lines) + "\n"


def test_committed_report():
    slacks = flow_report.read_slacks((CASES / "flow_slack.rpt").read_text())
    assert slacks["slow", "setup"] == pytest.approx(0.4933)
    assert slacks["fast", "hold"] == pytest.approx(0.1311)
    assert flow_report.worst(slacks, "setup") == pytest.approx(0.4437)
    assert flow_report.worst(slacks, "hold") == pytest.approx(0.1311)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_either_way(order):
    slow_worse = flow_report.read_slacks(report(1.5, 0.2, 3.0, 0.4, order))
    assert flow_report.worst(slow_worse, "setup") == pytest.approx(1.5)
    assert flow_report.worst(slow_worse, "hold") == pytest.approx(0.2)
    fast_worse = flow_report.read_slacks(report(3.0, 0.4, 1.5, 0.2, order))
    assert flow_report.worst(fast_worse, "setup") == pytest.approx(1.5)
    assert flow_report.worst(fast_worse, "hold") == pytest.approx(0.2)


def test_negative_slack_is_kept():
    slacks = flow_report.read_slacks(report(-0.25, 0.1, 0.5, -0.02))
    assert flow_report.worst(slacks, "setup") == pytest.approx(-0.25)
    assert flow_report.worst(slacks, "hold") == pytest.approx(-0.02)


def test_missing_corner_fails():
    text = "corner slow setup 1.0\ncorner slow hold 0.2\n"
    with pytest.raises(ValueError, match="lacks"):
        flow_report.read_slacks(text)


def test_empty_report_fails():
    with pytest.raises(ValueError, match="lacks"):
        flow_report.read_slacks("")


@pytest.mark.parametrize("line", [
    "corner slow setup",
    "corner slow setup 1.0 ns",
    "worst slack max 1.0",
    "corner slow setup abc",
    "corner typ setup 1.0",
    "corner slow recovery 1.0",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        flow_report.read_slacks(report(1.0, 0.2, 1.0, 0.2) + line + "\n")


def test_repeated_line_fails():
    with pytest.raises(ValueError, match="twice"):
        flow_report.read_slacks(report(1.0, 0.2, 1.0, 0.2) + "corner fast hold 0.3\n")


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "inf", "nan"])
def test_untimed_design_fails(value):
    with pytest.raises(ValueError, match="no path"):
        flow_report.read_slacks(report(value, 0.2, 1.0, 0.2))


def test_route_violations():
    metrics = {"detailedroute__route__drc_errors__iter:0": 43, "detailedroute__route__drc_errors": 0}
    assert flow_report.read_route_violations(json.dumps(metrics)) == 0
    metrics["detailedroute__route__drc_errors"] = 7
    assert flow_report.read_route_violations(json.dumps(metrics)) == 7


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:0": 3}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": ',
    "",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(ValueError):
        flow_report.read_route_violations(text)


def test_main_prints_figures(tmp_path, capsys):
    slack = tmp_path / "slack.rpt"
    slack.write_text(report(2.0, 0.3, 1.0, 0.6, ("fast", "slow")))
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    flow_report.main(slack, route)
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.0000" in lines
    assert "hold_slack_ns = 0.3000" in lines
    assert "route_violations = 2" in lines


def test_main_fails_on_missing_file(tmp_path):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FileNotFoundError):
        flow_report.main(tmp_path / "absent.rpt", route)
