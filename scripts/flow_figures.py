#!/usr/bin/env python3
"""Slack and violations of a routed block"""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA gives about 1e30 for a check that no path reaches
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    """A report that is missing or cannot be read."""


def progress(message):
    print(f"flow_figures: {message}", file=sys.stderr)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from error


def only_match(pattern, text, path, what):
    """The single match of pattern in text, as a match object."""
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    if len(matches) != 1:
        raise ReportError(f"{path}: {len(matches)} lines of {what}, expected one")
    return matches[0]


def read_timing(path, corner):
    """Worst setup and hold slack in ns from the summary that timing.tcl appends."""
    text = read_text(path)
    named = only_match(r"^corner (\S+)\s*$", text, path, "corner").group(1)
    if named != corner:
        raise ReportError(f"{path}: timed at corner {named}, expected {corner}")
    slacks = {}
    for check in ("setup", "hold"):
        line = only_match(rf"^{check}_slack_ns (\S+)\s*$", text, path, f"{check} slack")
        try:
            value = float(line.group(1))
        except ValueError:
            raise ReportError(f"{path}: {check} slack is not a number: {line.group(1)!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}: {check} slack {value:g} ns means no path was timed")
        slacks[check] = value
    return slacks


def count_route_violations(report_path, log_path):
    """Violations in the detailed router's DRC report, checked against its log."""
    entries = 0
    open_entry = False
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise ReportError(f"{report_path}:{number}: previous violation has no bbox line")
            entries += 1
            open_entry = True
        elif line[0].isspace() and open_entry:
            if re.match(r"\s+bbox = \(.*\) on Layer \S+", line):
                open_entry = False
        else:
            raise ReportError(f"{report_path}:{number}: unexpected line {line.strip()!r}")
    if open_entry:
        raise ReportError(f"{report_path}: last violation has no bbox line")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no final violation count of the detailed router")
    if int(counts[-1]) != entries:
        raise ReportError(f"{report_path} lists {entries} violations, "
                          f"but the router's log ends on {counts[-1]}")
    return entries


def read_checks(path):
    """Antenna nets, cell count and cell area from the session of checks.tcl."""
    text = read_text(path)
    antenna = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, path,
                         "antenna net violations")
    cells = only_match(r"^cells: (\d+)\s*$", text, path, "cell count")
    area = only_match(rf"^cell_area_um2: ({NUMBER})\s*$", text, path, "cell area")
    if int(cells.group(1)) == 0:
        raise ReportError(f"{path}: no cells in the routed design")
    return int(antenna.group(1)), int(cells.group(1)), float(area.group(1))


def corner_file(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text!r}")
    return name, path


def main():
    parser = argparse.ArgumentParser(description="Print the worst slack and the violations of a routed block.")
    parser.add_argument("--timing", type=corner_file, action="append", required=True,
                        metavar="CORNER=FILE", help="timing.tcl's report at one corner, once for each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--checks", required=True, help="log of checks.tcl")
    args = parser.parse_args()

    try:
        # read every report before printing a figure
        slacks = {}
        for corner, path in args.timing:
            if corner in slacks:
                raise ReportError(f"corner {corner} given twice")
            slacks[corner] = read_timing(path, corner)
            progress(f"{corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns")
        route = count_route_violations(args.drc, args.route_log)
        antenna, cells, area = read_checks(args.checks)
        progress(f"{route} detailed-route violations, {antenna} antenna nets, {cells} cells, {area:.1f} um2")
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")

    # print the figures, the worst of all corners last
    for corner, slack in slacks.items():
        print(f"setup_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_{corner}_ns = {slack['hold']:.4f}")
    print(f"drc_violations = {route}")
    print(f"antenna_nets = {antenna}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.2f}")
    print(f"wns_ns = {min(min(slack.values()) for slack in slacks.values()):.4f}")
    print(f"violations = {route + antenna}")


if __name__ == "__main__":
    main()
