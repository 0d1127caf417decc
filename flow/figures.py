#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# figures.py    Slack and violation figures of the routed controller
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

UNCONSTRAINED = 1e30
SLACK_NAMES   = ("setup", "hold")
DRC_KEY       = "detailedroute__route__drc_errors"
ANTENNA_KEY   = "detailedroute__antenna__violating__nets"


class FigureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_slack(text):
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SLACK_NAMES:
            raise FigureError(f"unexpected slack line: {line!r}")
        name, value = fields
        if name in slack:
            raise FigureError(f"{name} slack given twice")
        try:
            slack[name] = float(value)
        except ValueError:
            raise FigureError(f"{name} slack is not a number: {value!r}") from None
        if not math.isfinite(slack[name]) or abs(slack[name]) >= UNCONSTRAINED:
            raise FigureError(f"{name} slack {value} means that no path was constrained")
    missing = [name for name in SLACK_NAMES if name not in slack]
    if missing:
        raise FigureError(f"no {' or '.join(missing)} slack")
    return slack


def read_violations(text):
    """DRC errors after routing plus nets that break an antenna rule."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError("route metrics are not an object")
    total = 0
    for key in (DRC_KEY, ANTENNA_KEY):
        if key not in metrics:
            raise FigureError(f"route metrics hold no {key}")
        count = metrics[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise FigureError(f"{key} is not a count: {count!r}")
        total += count
    return total


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(corners, route):
    lines = []
    for corner, path in corners:
        slack = read_slack(Path(path).read_text())
        lines.append(f"{corner} corner")
        lines.append(f"setup_slack_ns = {slack['setup']:.4f}")
        lines.append(f"hold_slack_ns = {slack['hold']:.4f}")
    lines.append(f"violations = {read_violations(Path(route).read_text())}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs=2, action="append", required=True,
                        metavar=("NAME", "SLACK_FILE"))
    parser.add_argument("--route", required=True, metavar="JSON")
    args = parser.parse_args(argv)
    try:
        lines = report(args.corner, args.route)
    except (OSError, FigureError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
