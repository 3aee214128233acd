#!/usr/bin/env python3
"""Write doc/crossed_corners.md from the logs that `make crossed` leaves in build/crossed."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<low>[-+.\w]+?)(?:\.\.(?P<high>[-+.\w]+))?$")


class InputError(Exception):
    pass


# LIMITS

def load_rows(config):
    """Every row of a configuration and its includes, keyed by figure."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(load_rows(include))
    for spec in data.get("spec", []):
        if spec.get("stretch"):
            continue
        rows.setdefault(spec["figure"], []).append(spec)
    return rows


def judge(value_low, value_high, specs):
    """Limit text and status of one figure against the rows that it feeds."""
    limits, missed = [], False
    for spec in specs:
        if "min" in spec:
            limits.append(f"at least {spec['min']:g}")
            missed |= value_low < spec["min"]
        if "max" in spec:
            limits.append(f"at most {spec['max']:g}")
            missed |= value_high > spec["max"]
    return ", ".join(dict.fromkeys(limits)), "missed" if missed else "met"


# LOGS

def read_log(path, benches):
    """Figures of each bench in one signoff sim log, as {bench: {name: (low, high)}}, or the reason
    that signoff gave for a run without figures."""
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match["bench"] not in benches:
            continue
        figures = {}
        items = match["rest"].split(", ")
        if not FIGURE.match(items[0].strip()):
            found[match["bench"]] = match["rest"]
            continue
        for item in items:
            figure = FIGURE.match(item.strip())
            if not figure:
                raise InputError(f"{path}: can't read '{item}' in the line of {match['bench']}")
            try:
                ends = [float(figure["low"]), float(figure["high"] or figure["low"])]
            except ValueError as error:
                raise InputError(f"{path}: {item}: {error}") from error
            figures[figure["name"]] = (min(ends), max(ends))
        found[match["bench"]] = figures
    return found


def build_table(folder, corners, benches, config):
    rows = load_rows(config)
    lines, failed = [], []
    for corner in corners:
        log = Path(folder) / f"{corner}.log"
        command = Path(folder) / f"{corner}.cmd"
        if not log.exists() or not command.exists():
            raise InputError(f"no log or command for corner {corner} in {folder}")
        found = read_log(log, benches)
        views = [line for line in log.read_text().splitlines() if line.startswith("Not a sign-off.")]
        if not views:
            raise InputError(f"{log} does not say which views were simulated")
        lines += [f"## {corner}", "", f"`{command.read_text().strip()}`", "", views[0], "",
                  "| Bench | Figure | Value | Limit | Status |", "|---|---|---|---|---|"]
        for bench in benches:
            if not isinstance(found.get(bench), dict):
                reason = found.get(bench, "no line in the log").replace("|", "/")[:160]
                lines.append(f"| {bench} | | no figures: {reason} | | run failed |")
                failed.append(f"{bench} at {corner}: no figures")
                continue
            for name, (low, high) in found[bench].items():
                figure = f"{bench}.{name}"
                if figure not in rows and not name.startswith("bias_"):
                    continue
                value = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
                limit, status = judge(low, high, rows.get(figure, []))
                if math.isnan(low) or math.isnan(high):
                    status = "not a number"
                    failed.append(f"{figure} at {corner}: not a number")
                elif figure not in rows:
                    status = ""
                elif status == "missed":
                    failed.append(f"{figure} at {corner}: {value} ({limit})")
                lines.append(f"| {bench} | {name} | {value} | {limit} | {status} |")
        lines.append("")
    return lines, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    corners, benches = args.corners.split(), args.benches.split()
    try:
        lines, failed = build_table(args.folder, corners, benches, args.config)
    except (InputError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    header = [
        "# Crossed corners",
        "",
        "This file is generated by tools/crossed.py from the logs of `make crossed`. Each block's shortest",
        "bench ran once at each crossed corner with the nominal models (no mismatch). The line under each command",
        "is signoff's own account of the views it simulated. A figure is judged against the limit of every",
        "row that it feeds.",
        "",
    ]
    summary = ["Every run gave figures and every figure met its rows.", ""] if not failed else \
        ["These runs failed or missed a row:", ""] + [f"- {item}" for item in failed] + [""]
    Path(args.out).write_text("\n".join(header + summary + lines))
    for item in failed:
        print(f"crossed: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
