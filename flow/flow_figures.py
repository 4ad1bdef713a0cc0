#!/usr/bin/env python3
"""Route violations and the worst setup and hold slack over the flow's corners, from its reports."""
import argparse
import json
import math
import re
import sys

CORNER_LINE = re.compile(r"^corner\s+(\S+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")

# The per-corner report prints 4 digits; the flow's own metric is the same worst at full precision
AGREE_NS = 1e-3


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        raise FlowReportError(f"cannot read {path}: {err.strerror}")


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{path} is not JSON: {err}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def parse_corner_report(text, corners):
    """Worst slack of each corner: {corner: {"max": setup, "min": hold}}."""
    slacks = {}
    corner = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner not in corners:
                raise FlowReportError(f"line {number}: corner {corner} is not one of {corners}")
            if corner in slacks:
                raise FlowReportError(f"line {number}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or corner is None:
            raise FlowReportError(f"line {number}: cannot read {line!r}")
        kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"line {number}: slack {value!r} is not a number")
        if not math.isfinite(slack):
            raise FlowReportError(f"line {number}: slack {value!r} (no constrained path)")
        if kind in slacks[corner]:
            raise FlowReportError(f"line {number}: second {kind} slack at corner {corner}")
        slacks[corner][kind] = slack
    for corner in corners:
        for kind in ("max", "min"):
            if kind not in slacks.get(corner, {}):
                raise FlowReportError(f"no {kind} slack for corner {corner}")
    return slacks


def figures(route_metrics, final_metrics, corner_report, corners):
    violations = read_metric(route_metrics, "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowReportError(f"route violations {violations!r} is not a count")

    slacks = parse_corner_report(read_text(corner_report), corners)
    setup = min(slacks[c]["max"] for c in corners)
    hold = min(slacks[c]["min"] for c in corners)

    for kind, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        overall = read_metric(final_metrics, key)
        if abs(overall - worst) > AGREE_NS:
            raise FlowReportError(f"worst {kind} slack over {corners} is {worst} ns, "
                                  f"the flow's {key} is {overall} ns")

    return {"route_violations": int(violations), "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="the detailed route's metrics (5_2_route.json)")
    parser.add_argument("--final-metrics", required=True, help="the final step's metrics (6_report.json)")
    parser.add_argument("--corner-report", required=True, help="worst slack at each corner (6_corner_slack.rpt)")
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args.route_metrics, args.final_metrics, args.corner_report, args.corners)
    except FlowReportError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
