"""Slack and routing figures of the test controller's flow"""

import argparse
import json
import math
import pathlib
import re
import sys

SIDES = ("slow", "fast")
SLACK_BOUND_NS = 1e6
LINE = re.compile(r"^corner (\S+) (setup_slack_ns|hold_slack_ns|setup_endpoints) (\S+)\s*$")
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")


class FlowReportError(Exception):
    pass


def read_timing(path):
    """Setup and hold slack of one library corner from the timing script's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: timing log missing")
    found = {}
    for line in path.read_text().splitlines():
        if UNCONSTRAINED.search(line):
            raise FlowReportError(f"{path}: {line.strip()}")
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"{path}: {name} reads {value!r}") from None
        if not math.isfinite(number):
            raise FlowReportError(f"{path}: {name} reads {value!r}")
        if name in found:
            raise FlowReportError(f"{path}: {name} printed twice")
        found[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_endpoints"):
        if name not in found:
            raise FlowReportError(f"{path}: {name} missing")
    if found["setup_endpoints"] < 1:
        raise FlowReportError(f"{path}: no timed endpoint")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) >= SLACK_BOUND_NS:
            raise FlowReportError(f"{path}: {name} of {found[name]} ns means no timed path")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slacks(timings):
    """Worst setup and hold slack for each side, from (side, setup, hold) triples."""
    worst = {}
    for side, setup, hold in timings:
        if side not in SIDES:
            raise FlowReportError(f"unknown library side {side!r}")
        if side in worst:
            worst[side] = (min(worst[side][0], setup), min(worst[side][1], hold))
        else:
            worst[side] = (setup, hold)
    for side in SIDES:
        if side not in worst:
            raise FlowReportError(f"no timing at the {side} library corner")
    return worst


def read_metrics(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: metrics missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None


def metric_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {key} reads {value!r}")
    return value


def route_violations(route_json, drc_report):
    """Detailed routing's DRC errors and antenna nets, the larger of the metric and the report's list."""
    metrics = read_metrics(route_json)
    errors = metric_count(metrics, "detailedroute__route__drc_errors", route_json)
    antennas = metric_count(metrics, "detailedroute__antenna__violating__nets", route_json)
    drc_report = pathlib.Path(drc_report)
    if not drc_report.is_file():
        raise FlowReportError(f"{drc_report}: routing DRC report missing")
    listed = sum(1 for line in drc_report.read_text().splitlines() if line.strip().startswith("violation type"))
    return max(errors, listed) + antennas


def design_size(final_json):
    """Standard-cell count, tap count and cell area of the finished block."""
    metrics = read_metrics(final_json)
    count = metric_count(metrics, "finish__design__instance__count__stdcell", final_json)
    taps = metric_count(metrics, "finish__design__instance__count__class:tap_cell", final_json)
    area = metrics.get("finish__design__instance__area__stdcell")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise FlowReportError(f"{final_json}: cell area reads {area!r}")
    return count, taps, float(area)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", action="append", required=True, metavar="SIDE=LOG")
    parser.add_argument("--route-json", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--final-json", required=True)
    args = parser.parse_args(argv)

    # Read every report before printing any figure
    try:
        timings = []
        for item in args.timing:
            side, _, log = item.partition("=")
            if not log:
                raise FlowReportError(f"--timing {item!r} is not SIDE=LOG")
            setup, hold = read_timing(log)
            print(f"flow: {side} library, {pathlib.Path(log).name}: setup {setup:.3f} ns, hold {hold:.3f} ns")
            timings.append((side, setup, hold))
        worst = worst_slacks(timings)
        violations = route_violations(args.route_json, args.route_report)
        cells, taps, area = design_size(args.final_json)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cells} standard cells ({taps} of them taps), {area:.1f} um2")
    for side in SIDES:
        print(f"setup_slack_{side}_ns = {worst[side][0]:.4f}")
        print(f"hold_slack_{side}_ns = {worst[side][1]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
