#!/usr/bin/env python3
"""Change of every figure between two signoff output folders, as a share of its margin, as a Markdown table."""
import argparse
import re
import sys
from pathlib import Path

import corner_table
from corner_table import InputError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")


def read_runs(folder, points):
    """Figures of each bench run, keyed by (bench, point), from its run, post and command logs."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise InputError(f"{spec} is not a signoff spec folder")
    runs = {}
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        if points and run.name not in points:
            continue
        figures = {}
        for name in LOGS:
            log = run / name
            if not log.exists():
                continue
            for figure, text in FIGURE.findall(log.read_text(errors="replace")):
                try:
                    figures[figure] = float(text)
                except ValueError:
                    raise InputError(f"{log}: unreadable {figure} = {text}")
        if not figures:
            raise InputError(f"{run}: no figures")
        runs[run.parent.name, run.name] = figures
    if not runs:
        raise InputError(f"{spec}: no runs")
    return runs


def margin(rows, figure, value):
    """Distance of a value from the nearest limit of every row on the figure; negative where missed."""
    distances = []
    for limits in rows.values():
        if limits["figure"] != figure or limits["stretch"]:
            continue
        if limits["min"] is not None:
            distances.append(value - limits["min"])
        if limits["max"] is not None:
            distances.append(limits["max"] - value)
    return min(distances) if distances else None


def compare(rows, first, second):
    """Rows of (bench, point, figure, first, second, change, margin, share), and the largest share."""
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise InputError("runs in one folder only: " + ", ".join("/".join(key) for key in missing))
    table, largest = [], None
    for (bench, point), figures in sorted(first.items()):
        others = second[bench, point]
        if set(figures) != set(others):
            raise InputError(f"{bench}/{point}: figures in one run only: "
                             + ", ".join(sorted(set(figures) ^ set(others))))
        for figure, value in figures.items():
            change = others[figure] - value
            room = margin(rows, f"{bench}.{figure}", value)
            share = abs(change) / abs(room) if room else None
            if share is not None and (largest is None or share > largest[0]):
                largest = (share, bench, point, figure)
            table.append((bench, point, figure, value, others[figure], change, room, share))
    return table, largest


def render(table, largest, names):
    lines = [f"| Bench | Run | Figure | {names[0]} | {names[1]} | Change | Margin | Share of margin |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, point, figure, first, second, change, room, share in table:
        room_text = "" if room is None else f"{room:.4g}" + (" (missed)" if room < 0 else "")
        share_text = "" if share is None else f"{100 * share:.2f}%"
        lines.append(f"| {bench} | {point} | {figure} | {first:.6g} | {second:.6g} | {change:+.4g} | "
                     f"{room_text} | {share_text} |")
    if largest:
        share, bench, point, figure = largest
        lines += ["", f"Largest change: {100 * share:.2f}% of the margin, {bench}.{figure} at {point}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", help="signoff output folder of the reference runs")
    parser.add_argument("second", help="signoff output folder of the runs compared with them")
    parser.add_argument("configs", nargs="+", help="configurations and limits files that hold the rows")
    parser.add_argument("--points", help="run folders to compare, with commas between them (default: all)")
    parser.add_argument("--names", default="first,second", help="column names of the two folders")
    args = parser.parse_args(argv)
    points = set(args.points.split(",")) if args.points else None
    try:
        rows = corner_table.read_rows(args.configs)
        table, largest = compare(rows, read_runs(args.first, points), read_runs(args.second, points))
    except InputError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(table, largest, args.names.split(",")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
