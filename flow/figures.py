#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py  Flow figures from the timing logs and DRC reports
# ----------------------------------------------------------------------------

import math
import re
import sys
import xml.etree.ElementTree as ElementTree

REPORT_KEYS = ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2",
              "antenna_violations")
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class ReportError(Exception):
    pass


def read_report(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")

    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in REPORT_KEYS + ("corner",):
            continue
        key, value = match.groups()
        if key in values:
            raise ReportError(f"{path}: {key} printed twice")
        if key != "corner":
            try:
                value = float(value)
            except ValueError:
                raise ReportError(f"{path}: {key} is not a number: {value}")
            if not math.isfinite(value):
                raise ReportError(f"{path}: {key} is {value}")
        values[key] = value

    missing = [key for key in REPORT_KEYS + ("corner",) if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return values


def count_route_violations(path):
    # The detailed router writes an empty report when nothing is left.
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")

    count = sum(1 for line in lines if line.startswith("violation type:"))
    if any(line.strip() for line in lines) and count == 0:
        raise ReportError(f"{path}: text but no violation entries")
    return count


def count_drc_items(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}")

    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def main(arguments):
    if len(arguments) != 4:
        raise ReportError("usage: figures.py SLOW_LOG FAST_LOG ROUTE_DRC LYRDB")
    slow_log, fast_log, route_report, drc_report = arguments

    corners = [read_report(slow_log), read_report(fast_log)]
    names = [corner["corner"] for corner in corners]
    if names != ["slow", "fast"]:
        raise ReportError(f"timing logs of corners {names}, not slow and fast")
    route = count_route_violations(route_report)
    drc = count_drc_items(drc_report)
    antennas = int(corners[0]["antenna_violations"])

    for corner in corners:
        name = corner["corner"]
        print(f"setup_slack_{name}_ns = {corner['setup_slack_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {corner['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(c['setup_slack_ns'] for c in corners):.4f}")
    print(f"hold_slack_ns = {min(c['hold_slack_ns'] for c in corners):.4f}")
    print(f"route_violations = {route}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {route + drc + antennas}")
    print(f"cells = {int(corners[0]['cells'])}")
    print(f"cell_area_um2 = {corners[0]['cell_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
