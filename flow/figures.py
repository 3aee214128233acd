#!/usr/bin/env python3
import argparse
import math
import re
import sys

SLACK = re.compile(r"worst slack (max|min) (\S+)$")
BBOX = re.compile(r"bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations\.")


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return [line.strip() for line in handle]
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def timing(path):
    """Setup and hold slack of one corner's report, in ns."""
    lines = [line for line in read_lines(path) if line]
    if len(lines) != 5 or not lines[0].startswith("corner ") or lines[1] != "setup" or lines[3] != "hold":
        raise ReportError(f"{path}: not a corner's slack report")
    slacks = []
    for line, side in ((lines[2], "max"), (lines[4], "min")):
        match = SLACK.match(line)
        if not match or match.group(1) != side:
            raise ReportError(f"{path}: unreadable line '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}: unreadable slack '{match.group(2)}'")
        # An infinite slack means that no path was timed.
        if not math.isfinite(value):
            raise ReportError(f"{path}: no constrained path ({match.group(2)})")
        slacks.append(value)
    return lines[0].split(None, 1)[1], slacks[0], slacks[1]


def drc_count(path):
    """Markers in a detailed-router DRC report, three lines each."""
    lines = [line for line in read_lines(path) if line]
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines, not whole markers")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not kind.startswith("violation type:") or not sources.startswith("srcs:") or not BBOX.match(box):
            raise ReportError(f"{path}: unreadable marker at line {start + 1}")
    return len(lines) // 3


def antenna_count(path):
    """Pins that break the antenna rule, from check_antennas in a log."""
    found = {}
    for line in read_lines(path):
        match = ANTENNA.search(line)
        if match:
            found[match.group(2)] = int(match.group(1))
    if set(found) != {"net", "pin"}:
        raise ReportError(f"{path}: no antenna check result")
    return found["pin"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="slacks and violations of the routed encoder")
    parser.add_argument("--timing", nargs="+", required=True, help="one slack report a corner")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True, help="log of the check_antennas run")
    args = parser.parse_args(argv)

    try:
        corners = [timing(path) for path in args.timing]
        names = [name for name, _, _ in corners]
        if len(set(names)) != len(names):
            raise ReportError(f"corner repeated in {names}")
        setup = min(slack for _, slack, _ in corners)
        hold = min(slack for _, _, slack in corners)
        violations = drc_count(args.drc) + antenna_count(args.antenna)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for name, corner_setup, corner_hold in corners:
        print(f"setup_slack_{name}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{name}_ns = {corner_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
