"""Tests of the flow's slack and routing figures on known reports"""

import json
import pathlib

import pytest

from measure import flow_report
from measure.flow_report import FlowReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def arguments(route_report="route_drc.rpt", route_json="route.json", final_json="final.json", timing=None):
    if timing is None:
        timing = [("slow", "timing_slow_cold.txt"), ("slow", "timing_slow_hot.txt"),
                  ("fast", "timing_fast_cold.txt"), ("fast", "timing_fast_hot.txt")]
    argv = []
    for side, name in timing:
        argv += ["--timing", f"{side}={CASES / name}"]
    argv += ["--route-json", str(CASES / route_json), "--route-report", str(CASES / route_report),
             "--final-json", str(CASES / final_json)]
    return argv


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_known_reports(capsys):
    assert flow_report.main(arguments()) == 0
    found = figures(capsys.readouterr().out)
    assert found == {"setup_slack_slow_ns": 35.9478, "hold_slack_slow_ns": 0.1552,
                     "setup_slack_fast_ns": 38.9539, "hold_slack_fast_ns": -0.042,
                     "route_violations": 4}


def test_timing_log():
    assert flow_report.read_timing(CASES / "timing_fast_hot.txt") == (38.979, -0.042)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_orders(order):
    timings = [("slow", 36.6, 0.28), ("slow", 35.9, 0.31), ("fast", 39.0, -0.05), ("fast", 38.9, 0.12)]
    worst = flow_report.worst_slacks(timings[::order])
    assert worst == {"slow": (35.9, 0.28), "fast": (38.9, -0.05)}


@pytest.mark.parametrize("listed, metric, expected", [(3, 2, 3 + 1), (1, 5, 5 + 1)])
def test_route_takes_larger_count(tmp_path, listed, metric, expected):
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net a net b\n" * listed)
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": metric,
                                 "detailedroute__antenna__violating__nets": 1}))
    assert flow_report.route_violations(route, report) == expected


def test_clean_route(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0,
                                 "detailedroute__antenna__violating__nets": 0}))
    assert flow_report.route_violations(route, report) == 0


@pytest.mark.parametrize("text", [
    "corner x setup_slack_ns 1.0\ncorner x hold_slack_ns 0.2\n",
    "corner x setup_slack_ns abc\ncorner x hold_slack_ns 0.2\ncorner x setup_endpoints 9\n",
    "corner x setup_slack_ns nan\ncorner x hold_slack_ns 0.2\ncorner x setup_endpoints 9\n",
    "corner x setup_slack_ns 1e+30\ncorner x hold_slack_ns 0.2\ncorner x setup_endpoints 9\n",
    "corner x setup_slack_ns 1.0\ncorner x hold_slack_ns 0.2\ncorner x setup_endpoints 0\n",
    "Warning: There is 1 unconstrained endpoint.\n"
    "corner x setup_slack_ns 1.0\ncorner x hold_slack_ns 0.2\ncorner x setup_endpoints 9\n",
    "corner x setup_slack_ns 1.0\ncorner x setup_slack_ns 2.0\ncorner x hold_slack_ns 0.2\n"
    "corner x setup_endpoints 9\n",
    "",
])
def test_garbled_timing_fails(tmp_path, text):
    log = tmp_path / "timing.log"
    log.write_text(text)
    with pytest.raises(FlowReportError):
        flow_report.read_timing(log)


def test_missing_side_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slacks([("slow", 1.0, 0.1)])


@pytest.mark.parametrize("change", [
    {"timing": [("slow", "timing_slow_cold.txt"), ("fast", "absent.log")]},
    {"timing": [("slow", "timing_slow_cold.txt")]},
    {"route_json": "absent.json"},
    {"route_report": "absent.rpt"},
    {"final_json": "absent.json"},
    {"route_json": "timing_slow_cold.txt"},
])
def test_missing_input_prints_no_figure(capsys, change):
    assert flow_report.main(arguments(**change)) == 1
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("content", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
])
def test_garbled_route_metrics_fail(tmp_path, content):
    route = tmp_path / "route.json"
    route.write_text(json.dumps(content))
    with pytest.raises(FlowReportError):
        flow_report.route_violations(route, CASES / "route_drc.rpt")
