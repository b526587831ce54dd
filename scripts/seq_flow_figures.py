#!/usr/bin/env python3
"""Routing and timing figures of the sequencer's ORFS run (scripts/seq_flow.sh)."""

import json
import math
import re
import sys

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
# The flow rounds its final slack in the metrics
FLOW_TOLERANCE_NS = 0.002


class FigureError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error


def route_violations(route_json, drc_report):
    """The detailed router's count after its last iteration, which its report must list one by one."""
    count = read_json(route_json).get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{route_json}: no violation count")
    try:
        with open(drc_report) as handle:
            listed = sum(1 for line in handle if re.match(r"\s*violation type:", line))
    except OSError as error:
        raise FigureError(f"{drc_report}: {error}") from error
    if listed != count:
        raise FigureError(f"the router counted {count} violations but {drc_report} lists {listed}")
    return count


def corner_slacks(sta_log):
    """Worst slack of each check at each corner, from the lines 'CHECK CORNER VALUE'."""
    slack = {}
    try:
        with open(sta_log) as handle:
            for line in handle:
                match = re.fullmatch(r"(setup|hold) (slow|fast) (\S+)", line.strip())
                if not match:
                    continue
                try:
                    value = float(match[3])
                except ValueError as error:
                    raise FigureError(f"{sta_log}: unreadable slack '{match[3]}'") from error
                if (match[1], match[2]) in slack:
                    raise FigureError(f"{sta_log}: two {match[1]} slacks for the {match[2]} corner")
                slack[match[1], match[2]] = value
    except OSError as error:
        raise FigureError(f"{sta_log}: {error}") from error
    for check in CHECKS:
        for corner in CORNERS:
            value = slack.get((check, corner))
            # OpenSTA gives 1e30 where no path is constrained
            if value is None or not math.isfinite(value) or abs(value) >= 1e6:
                raise FigureError(f"{sta_log}: no finite {check} slack for the {corner} corner")
    return slack


def figures(sta_log, route_json, drc_report, final_json):
    slack = corner_slacks(sta_log)
    result = {"drc_violations": route_violations(route_json, drc_report)}
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(slack[check, corner] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]

    # The flow's own final figure is the worst over its corners and must agree with ours.
    metrics = read_json(final_json)
    for check in CHECKS:
        flow_value = metrics.get(f"finish__timing__{check}__ws")
        if not isinstance(flow_value, (int, float)) or isinstance(flow_value, bool):
            raise FigureError(f"{final_json}: no finish__timing__{check}__ws")
        if abs(flow_value - result[f"{check}_slack_ns"]) > FLOW_TOLERANCE_NS:
            raise FigureError(f"the flow's {check} slack {flow_value} differs from "
                              f"{result[f'{check}_slack_ns']:.4f}")
    return result


def main(argv):
    if len(argv) != 5:
        print("usage: seq_flow_figures.py STA_LOG ROUTE_JSON DRC_REPORT FINAL_JSON", file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except FigureError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {values['drc_violations']}")
    for name, value in values.items():
        if name != "drc_violations":
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
