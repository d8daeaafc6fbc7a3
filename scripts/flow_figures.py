#!/usr/bin/env python3
"""Routed sequencer figures."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
DRC_COUNT = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def worst_slack(text, corner, source="report"):
    """Return the worse of the setup and hold slack in a timing report of one corner."""
    corners = CORNER.findall(text)
    if corners != [corner]:
        raise ReportError(f"{source} is not the {corner} corner's alone (found {corners or 'no corner line'})")

    slacks = {}
    for check, value in SLACK.findall(text):
        if check in slacks:
            raise ReportError(f"{source} gives the {check} slack twice")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise ReportError(f"{source} gives the {check} slack as {value!r}") from None
        if not math.isfinite(slacks[check]) or abs(slacks[check]) > 1e6:
            raise ReportError(f"{source} has no constrained {check} path ({value})")

    missing = {"max", "min"} - set(slacks)
    if missing:
        raise ReportError(f"{source} lacks the {' and '.join(sorted(missing))} slack")
    return min(slacks["max"], slacks["min"])


def route_violations(metrics_text, report_text, source="route metrics"):
    """Return the detailed router's final violation count, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source} is not JSON: {error}") from None
    count = metrics.get(DRC_COUNT) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{source} has no count {DRC_COUNT} (found {count!r})")

    # An empty DRC report means a clean route, so it must agree with the count
    listed = bool(report_text.strip())
    if listed != (count > 0):
        raise ReportError(f"{source} counts {count} violations but the DRC report "
                          f"{'lists some' if listed else 'is empty'}")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-report", required=True)
    args = parser.parse_args()

    try:
        slow = worst_slack(read(args.slow), "slow", args.slow)
        fast = worst_slack(read(args.fast), "fast", args.fast)
        violations = route_violations(read(args.route_metrics), read(args.route_report), args.route_metrics)
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")

    print(f"slow_slack_ns = {slow:.4f}")
    print(f"fast_slack_ns = {fast:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
