#!/usr/bin/env python3
"""Violation counts and slacks of the sequencer's ORFS run (make flow, scripts/seq_flow.sh)."""

import json
import math
import os
import re
import sys

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
# The flow rounds its final slack in the metrics
FLOW_TOLERANCE_NS = 0.002

# Where each count stands, first in the flow's metrics and then in the report or log that must agree.
# The detailed router and its antenna check write 5_2_route.json and 5_2_route.log; the finish stage
# writes 6_report.json and 6_finish.rpt from the same STA session.
ROUTE_METRICS = {
    "drc_violations": "detailedroute__route__drc_errors",
    "antenna_net_violations": "detailedroute__antenna__violating__nets",
    "antenna_pin_violations": "detailedroute__antenna__violating__pins",
}
ANTENNA_LOG = {
    "antenna_net_violations": r"\[INFO ANT-0002\] Found (\S+) net violations\.",
    "antenna_pin_violations": r"\[INFO ANT-0001\] Found (\S+) pin violations\.",
}
FINISH_METRICS = {
    "slew_violations": ("finish__timing__drv__max_slew", "max_slew_violation_count", "max slew violation count"),
    "capacitance_violations": ("finish__timing__drv__max_cap", "max_cap_violation_count", "max cap violation count"),
    "fanout_violations": ("finish__timing__drv__max_fanout", "max_fanout_violation_count",
                          "max fanout violation count"),
    "setup_violations": ("finish__timing__drv__setup_violation_count", "setup_violation_count",
                         "setup violation count"),
    "hold_violations": ("finish__timing__drv__hold_violation_count", "hold_violation_count",
                        "hold violation count"),
}

ORFS_PATH = "ihp-sg13g2/nitro_seq/base"


class FigureError(Exception):
    pass


def flow_files(folder):
    """The files that the figures come from, in a folder written by scripts/seq_flow.sh."""
    logs = os.path.join(folder, "orfs", "logs", ORFS_PATH)
    reports = os.path.join(folder, "orfs", "reports", ORFS_PATH)
    return {
        "sta_log": os.path.join(folder, "seq_sta.txt"),
        "route_json": os.path.join(logs, "5_2_route.json"),
        "route_log": os.path.join(logs, "5_2_route.log"),
        "drc_report": os.path.join(reports, "5_route_drc.rpt"),
        "final_json": os.path.join(logs, "6_report.json"),
        "finish_report": os.path.join(reports, "6_finish.rpt"),
    }


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: {error}") from error


def read_json(path):
    try:
        value = json.loads(read_text(path))
    except ValueError as error:
        raise FigureError(f"{path}: {error}") from error
    if not isinstance(value, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return value


def count_metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"{path}: no count {key}")
    return value


def count_text(text, path, what):
    if not re.fullmatch(r"\d+", text):
        raise FigureError(f"{path}: unreadable {what} '{text}'")
    return int(text)


def route_counts(route_json, route_log, drc_report):
    """Routing and antenna violations after the last router iteration and antenna check."""
    metrics = read_json(route_json)
    counts = {name: count_metric(metrics, key, route_json) for name, key in ROUTE_METRICS.items()}

    listed = sum(1 for line in read_text(drc_report).splitlines() if re.match(r"\s*violation type:", line))
    if listed != counts["drc_violations"]:
        raise FigureError(f"the router counted {counts['drc_violations']} violations but {drc_report} lists {listed}")

    # The antenna check runs again after each repair, so its last lines in the log are the final ones.
    log = read_text(route_log)
    for name, pattern in ANTENNA_LOG.items():
        found = re.findall(pattern, log)
        if not found:
            raise FigureError(f"{route_log}: no antenna check result ({name})")
        logged = count_text(found[-1], route_log, name)
        if logged != counts[name]:
            raise FigureError(f"the antenna check logged {logged} for {name} but {route_json} holds {counts[name]}")
    return counts


def finish_sections(finish_report):
    """Sections of 6_finish.rpt by name: a rule of '=', 'finish NAME', a rule of '-', then the body."""
    lines = read_text(finish_report).splitlines()
    sections = {}
    index = 0
    while index < len(lines):
        if re.fullmatch(r"=+", lines[index].strip()) and index + 2 < len(lines):
            title = re.fullmatch(r"finish (.+)", lines[index + 1].strip())
            if title and re.fullmatch(r"-+", lines[index + 2].strip()):
                body = []
                index += 3
                while index < len(lines) and not re.fullmatch(r"=+", lines[index].strip()):
                    body.append(lines[index])
                    index += 1
                if title[1] in sections:
                    raise FigureError(f"{finish_report}: two sections '{title[1]}'")
                sections[title[1]] = "\n".join(body).strip()
                continue
        index += 1
    return sections


def finish_counts(final_json, finish_report):
    """Slew, capacitance, fanout, setup and hold violations at the end of the flow, over both corners."""
    metrics = read_json(final_json)
    sections = finish_sections(finish_report)
    counts = {}
    for name, (key, section, label) in FINISH_METRICS.items():
        value = count_metric(metrics, key, final_json)
        body = sections.get(section)
        if body is None:
            raise FigureError(f"{finish_report}: no section '{section}'")
        match = re.fullmatch(re.escape(label) + r" (\S+)", body)
        if not match:
            raise FigureError(f"{finish_report}: unreadable section '{section}'")
        reported = count_text(match[1], finish_report, section)
        if reported != value:
            raise FigureError(f"{finish_report} gives {reported} for {section} but {final_json} holds {value}")
        counts[name] = value
    return counts


def corner_slacks(sta_log):
    """Worst slack of each check at each corner, from the lines 'CHECK CORNER VALUE'."""
    slack = {}
    for line in read_text(sta_log).splitlines():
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
    for check in CHECKS:
        for corner in CORNERS:
            value = slack.get((check, corner))
            # OpenSTA gives 1e30 where no path is constrained
            if value is None or not math.isfinite(value) or abs(value) >= 1e6:
                raise FigureError(f"{sta_log}: no finite {check} slack for the {corner} corner")
    return slack


def figures(sta_log, route_json, route_log, drc_report, final_json, finish_report):
    result = route_counts(route_json, route_log, drc_report)
    result.update(finish_counts(final_json, finish_report))

    slack = corner_slacks(sta_log)
    metrics = read_json(final_json)
    for check in CHECKS:
        worst = min(slack[check, corner] for corner in CORNERS)
        result[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]

        # The flow's own final figure is the worst over its corners and must agree with ours, and so
        # must its count of failing endpoints with the sign of our slack.
        flow_value = metrics.get(f"finish__timing__{check}__ws")
        if not isinstance(flow_value, (int, float)) or isinstance(flow_value, bool):
            raise FigureError(f"{final_json}: no finish__timing__{check}__ws")
        if abs(flow_value - worst) > FLOW_TOLERANCE_NS:
            raise FigureError(f"the flow's {check} slack {flow_value} differs from {worst:.4f}")
        if (worst < 0) != (result[f"{check}_violations"] > 0):
            raise FigureError(f"the flow counts {result[f'{check}_violations']} {check} violations "
                              f"against a worst {check} slack of {worst:.4f} ns")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: seq_flow_figures.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(**flow_files(argv[1]))
    except FigureError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
