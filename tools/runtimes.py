#!/usr/bin/env python3
"""Time of every bench run in signoff output folders, as a Markdown table.

Each ngspice run is single-threaded, so its elapsed time is its CPU time while no core is shared."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
POINT = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


def collect(folders):
    table = defaultdict(list)
    missing = []
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"runtimes: {spec} is not a signoff spec folder")
        config = Path(folder).name
        logs = sorted(spec.glob("*/*/run.log"))
        if not logs:
            raise SystemExit(f"runtimes: no run logs under {spec}")
        for log in logs:
            bench, point = log.parent.parent.name, log.parent.name
            corner = POINT.match(point)["corner"]
            found = TIME.findall(log.read_text(errors="replace"))
            if not found:
                missing.append(f"{config}/{bench}/{point}")
                continue
            try:
                table[config, bench, corner].append(sum(float(value) for value in found))
            except ValueError:
                raise SystemExit(f"runtimes: {log}: unreadable time {found}")
    return table, missing


def render(table, missing, wall=None):
    lines = ["| Configuration | Bench | Corner | Runs | Longest run (s) | All runs (s) |", "|---|---|---|---|---|---|"]
    for (config, bench, corner), times in sorted(table.items()):
        lines.append(f"| {config} | {bench} | {corner} | {len(times)} | {max(times):.0f} | {sum(times):.0f} |")
    total = sum(sum(times) for times in table.values())
    lines.append(f"| all | | | {sum(map(len, table.values()))} | | {total:.0f} |")
    if wall is not None:
        lines += ["", f"Wall time of the whole CI run: {wall / 60:.1f} minutes."]
    if missing:
        lines += ["", "Runs with no recorded time: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/pailine")
    parser.add_argument("--wall", type=float, help="wall time of the whole run, in seconds")
    args = parser.parse_args(argv)
    table, missing = collect(args.folders)
    sys.stdout.write(render(table, missing, args.wall))


if __name__ == "__main__":
    main()
