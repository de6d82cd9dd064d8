"""Figures of the controller's flow: worst slack over the timing corners and violations after detailed routing."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"corner (\S+) (\S+) (\S+)")
ROUTE_METRIC = "detailedroute__route__drc_errors"


def read_slacks(text):
    """Slack of each corner and check from the timing run's report, one 'corner NAME CHECK NS' line each."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"line {number} of the slack report is not 'corner NAME CHECK NS': {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"line {number} names an unknown corner or check: {line!r}")
        if (corner, check) in slacks:
            raise ValueError(f"the slack report gives {check} at {corner} twice")
        slack = float(value)
        # OpenSTA reports an unconstrained design as a huge slack, which would pass any bound
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ValueError(f"{check} slack at {corner} is {value}, so no path was timed")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ValueError("the slack report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def read_route_violations(text):
    """Violations left after detailed routing, from the routing step's metrics (JSON)."""
    metrics = json.loads(text)
    if ROUTE_METRIC not in metrics:
        raise ValueError(f"the routing metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def main(slack_path, route_path):
    with open(slack_path) as handle:
        slacks = read_slacks(handle.read())
    with open(route_path) as handle:
        violations = read_route_violations(handle.read())
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m analysis.flow_report SLACK_REPORT ROUTE_METRICS")
    main(*sys.argv[1:])
