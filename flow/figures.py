#!/usr/bin/env python3
"""Decoder flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


class FigureError(RuntimeError):
    pass


def read_text(path):
    """Return a report's text, failing on a missing file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def route_violations(log):
    """Return the violation count of the last detailed route in a route log."""
    counts = list(ROUTE_COUNT.finditer(log))
    if not counts:
        raise FigureError("no violation count of the detailed route")
    if len(counts) != log.count("DRT-0199"):
        raise FigureError("a violation count of the detailed route cannot be read")
    last = counts[-1]
    if ROUTE_DONE not in log[last.end():]:
        raise FigureError("the detailed route did not complete after its last count")
    return int(last.group(1))


def drc_markers(report):
    """Return the number of markers in a detailed route DRC report."""
    lines = [line for line in report.splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise FigureError("the DRC report does not begin with a violation")
    return sum(line.startswith("violation type:") for line in lines)


def antenna_violations(log):
    """Return the net count of the last check_antennas in a log."""
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise FigureError("no check_antennas count")
    if len(counts) != log.count("ANT-0002"):
        raise FigureError("a check_antennas count cannot be read")
    return int(counts[-1])


def check_annotation(log):
    """Fail unless every driver carries parasitics."""
    found = {kind: int(count) for count, kind in UNANNOTATED.findall(log)}
    for kind in ("unannotated", "partially unannotated"):
        if kind not in found:
            raise FigureError(f"no count of {kind} drivers")
        if found[kind]:
            raise FigureError(f"{found[kind]} {kind} drivers")


def worst_slack(report, path_type):
    """Return the worst slack of an OpenSTA report_checks report, in ns."""
    types = PATH_TYPE.findall(report)
    slacks = SLACK.findall(report)
    if not slacks:
        raise FigureError("no slack in the report")
    if len(types) != len(slacks) or set(types) != {path_type}:
        raise FigureError(f"expected {len(slacks)} paths of type {path_type}, found {types}")
    values = []
    for text, state in slacks:
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"slack '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"slack {text} is not finite")
        if value != 0 and (state == "MET") != (value > 0):
            raise FigureError(f"slack {text} is marked {state}")
        values.append(value)
    return min(values)


def worst_over_corners(reports, path_type):
    """Return the worst slack over named reports, with each corner's value."""
    if not reports:
        raise FigureError(f"no {path_type} report")
    slacks = {}
    for name, path in reports:
        if name in slacks:
            raise FigureError(f"corner {name} given twice")
        try:
            slacks[name] = worst_slack(read_text(path), path_type)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
    return min(slacks.values()), slacks


def named(text):
    """Split a NAME=PATH argument."""
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=PATH, got '{text}'")
    return name, path


def figures(arguments):
    """Return the figure lines and the detail lines ahead of them."""
    details = []

    # Count routing and antenna violations
    route = route_violations(read_text(arguments.route_log))
    markers = drc_markers(read_text(arguments.drc_report))
    if markers != route:
        raise FigureError(f"the route log counts {route} violations and the DRC report {markers}")
    antennas = antenna_violations(read_text(arguments.antenna_log))
    details.append(f"detailed route: {route} violations, check_antennas: {antennas} nets")

    # Check parasitics
    if not arguments.sta_log:
        raise FigureError("no timing session log")
    for name, path in arguments.sta_log:
        try:
            check_annotation(read_text(path))
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
        details.append(f"{name}: every driver annotated")

    # Take the worst slack over corners
    setup, setup_slacks = worst_over_corners(arguments.setup, "max")
    hold, hold_slacks = worst_over_corners(arguments.hold, "min")
    for name, value in setup_slacks.items():
        details.append(f"{name}: setup slack {value:.4f} ns")
    for name, value in hold_slacks.items():
        details.append(f"{name}: hold slack {value:.4f} ns")

    lines = [
        f"violations = {route + antennas}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
    ]
    return lines, details


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the decoder flow figures")
    parser.add_argument("--route-log", required=True, help="log of the detailed route")
    parser.add_argument("--drc-report", required=True, help="DRC report of the detailed route")
    parser.add_argument("--antenna-log", required=True, help="log holding check_antennas")
    parser.add_argument("--sta-log", type=named, action="append", default=[], help="CORNER=LOG of a timing session")
    parser.add_argument("--setup", type=named, action="append", default=[], help="CORNER=REPORT of max paths")
    parser.add_argument("--hold", type=named, action="append", default=[], help="CORNER=REPORT of min paths")
    arguments = parser.parse_args(argv)

    try:
        lines, details = figures(arguments)
    except (FigureError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for line in details + lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
