#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py   slack and route figures of the routed controller
# ------------------------------------------------------------------------------
"""Reads a finished flow folder and prints its figures.

Usage: flow_report.py FLOW_FOLDER

Prints setup_slack_ns and hold_slack_ns, each the worst over the slow and fast
timing reports, and route_violations. A missing or garbled report raises
FlowError, and the script then exits with status 1 and prints no figure.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = "blechop_ctrl"
PLATFORM = "ihp-sg13g2"

# OpenSTA prints INF or 1e30 where nothing is constrained
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def flow_paths(folder):
    """Report paths of one ORFS run with WORK_HOME = folder."""
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return {
        "drc":     os.path.join(folder, "reports", tail, "5_route_drc.rpt"),
        "route":   os.path.join(folder, "logs", tail, "5_2_route.json"),
        "final":   os.path.join(folder, "logs", tail, "6_report.json"),
        "timing":  {corner: os.path.join(folder, "timing", f"{corner}.rpt")
                    for corner in CORNERS},
    }


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def parse_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {kind}' lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind}: '{found[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"worst slack {kind} is {found[0]}: nothing is constrained")
    return value


def parse_timing(text, corner):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    named = re.findall(r"^timing corner (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise FlowError(f"report names corners {named}, expected ['{corner}']")
    if re.search(r"^\[?ERROR|^Error", text, re.MULTILINE):
        raise FlowError("the timing run reported an error")
    for kind in ("unannotated", "partially unannotated"):
        count = re.findall(rf"^Found (\d+) {kind} drivers\.", text, re.MULTILINE)
        if len(count) != 1:
            raise FlowError(f"no count of {kind} drivers: parasitics not reported")
        if int(count[0]) != 0:
            raise FlowError(f"{count[0]} {kind} drivers: parasitics incomplete")

    # check_setup
    unchecked = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if unchecked:
        raise FlowError(f"constraints incomplete: {unchecked[0]}")

    return parse_slack(text, "max"), parse_slack(text, "min")


def worst_slack(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing at {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(drc_text, metrics_text):
    """Detailed-route violations, counted in the DRC report and the metrics."""
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise FlowError("route DRC report holds no violation entries, yet is not empty")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    counted = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")
    if counted != listed:
        raise FlowError(f"route metrics count {counted} violations, the report lists {listed}")
    return counted


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

SUMMARY_KEYS = (
    ("cells",          "finish__design__instance__count__stdcell"),
    ("cell_area_um2",  "finish__design__instance__area__stdcell"),
    ("core_area_um2",  "finish__design__core__area"),
    ("die_area_um2",   "finish__design__die__area"),
    ("utilisation",    "finish__design__instance__utilization"),
)


def summary(metrics_text):
    """Cells, areas and utilisation from the flow's final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    values = {}
    for name, key in SUMMARY_KEYS:
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"final metrics hold no {key}")
        values[name] = metrics[key]
    return values


def figures(folder):
    paths = flow_paths(folder)
    slacks = {corner: parse_timing(read_text(path), corner)
              for corner, path in paths["timing"].items()}
    setup, hold = worst_slack(slacks)
    violations = route_violations(read_text(paths["drc"]), read_text(paths["route"]))
    details = summary(read_text(paths["final"]))
    return [("setup_slack_ns", setup), ("hold_slack_ns", hold),
            ("route_violations", violations)], slacks, details


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_report.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values, slacks, details = figures(arguments[0])
    except (FlowError, OSError) as error:
        print(f"flow_report.py: no figure: {error}", file=sys.stderr)
        return 1

    # table for the datasheet, kept off stdout
    for corner, (setup, hold) in slacks.items():
        print(f"{corner:<6} setup {setup:9.4f} ns   hold {hold:9.4f} ns", file=sys.stderr)
    for name, value in details.items():
        print(f"{name:<16} {value:g}", file=sys.stderr)

    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
