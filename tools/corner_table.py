#!/usr/bin/env python3
"""Worst figure of each row at each corner, from signoff's values.csv, as a Markdown table."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
WHERE = re.compile(r"^(?P<corner>\S+)(?: sample (?P<sample>\d+))?$")


class InputError(Exception):
    pass


def read_rows(configs):
    """Each [[spec]] row's limits, in the order of the files."""
    rows = {}
    for config in configs:
        try:
            data = tomllib.loads(Path(config).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{config}: {error}")
        for spec in data.get("spec", []):
            rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                                  "unit": spec.get("unit", ""), "about": spec.get("about", spec["name"]),
                                  "figure": spec.get("figure", ""), "stretch": spec.get("stretch", False)}
    if not rows:
        raise InputError("no [[spec]] rows in " + ", ".join(map(str, configs)))
    return rows


def read_values(path):
    """Values of each row at each corner, from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not a signoff values table")
            for line in reader:
                where = WHERE.match(line["where"] or "")
                if not where:
                    raise InputError(f"{path}: unreadable place {line['where']!r}")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: unreadable value {line['value']!r} of {line['row']}")
                values.setdefault(line["row"], {}).setdefault(where["corner"], []).append(value)
    except OSError as error:
        raise InputError(f"{path}: {error}")
    if not values:
        raise InputError(f"{path}: no values")
    return values


def worst(limits, values):
    """The value nearest the limit: the least for a minimum, the greatest for a maximum."""
    if limits["min"] is not None and limits["max"] is None:
        return min(values)
    return max(values)


def limit_text(limits):
    parts = []
    if limits["min"] is not None:
        parts.append(f"at least {limits['min']:g}")
    if limits["max"] is not None:
        parts.append(f"at most {limits['max']:g}")
    return " and ".join(parts) or "no limit"


def render(rows, values):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for name, limits in rows.items():
        if name not in values:
            continue
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            cells.append(f"{worst(limits, found):.4g}" if found else "")
        lines.append(f"| {name} | {limit_text(limits)} | {limits['unit']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv from a signoff run")
    parser.add_argument("configs", nargs="+", help="configurations and limits files that hold the rows")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(render(read_rows(args.configs), read_values(args.values)))
    except InputError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
