#!/usr/bin/env python3
"""Each row's worst figure with its margin on the limit and the view it comes from, as a Markdown table."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import corner_table
from corner_table import InputError

# Benches whose figures come from the model or from the encoder's logic, not from transistors
VIEWS = {"model": "model", "logic_bench": "logic", "reset_test": "logic", "flow": "routed logic"}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}
# Commands that no transistor corner bears on, and the figures among them that the flow times at its
# own Liberty corners, printing each corner's figure beside the worst
NO_CORNER_BENCHES = {"logic_bench", "reset_test", "flow"}
LIBERTY_FIGURES = {"flow.setup_slack_ns", "flow.hold_slack_ns"}


def read_places(path):
    """Every value of each row with where it ran and which netlist ran, from signoff's values.csv."""
    places = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not a signoff values table")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: unreadable value {line['value']!r} of {line['row']}")
                if not line["where"]:
                    raise InputError(f"{path}: {line['row']} has no place")
                places.setdefault(line["row"], []).append((value, line["where"], line["netlist"] or ""))
    except OSError as error:
        raise InputError(f"{path}: {error}")
    if not places:
        raise InputError(f"{path}: no values")
    return places


def drawn_cells(configs):
    """Cells that a configuration simulates from their layout."""
    drawn = set()
    for config in configs:
        try:
            data = tomllib.loads(Path(config).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{config}: {error}")
        library = data.get("library", {})
        if library.get("layout"):
            drawn.update(library.get("cells", []))
        for cell in data.get("cell", []):
            if cell.get("layout"):
                drawn.add(cell["name"])
            elif "layout" in cell:
                drawn.discard(cell["name"])
    return drawn


def liberty_corner(limits, value, spec):
    """The flow's own Liberty corner that gave a worst slack, from the per-corner figures of its command log."""
    bench, figure = limits["figure"].split(".", 1)
    stem, _, unit = figure.rpartition("_")
    log = Path(spec) / bench / "tt" / "command.log" if spec else None
    try:
        text = log.read_text(errors="replace")
    except (AttributeError, OSError):
        raise InputError(f"{limits['figure']}: no command log of the flow beside the values ({log})")
    corners = []
    for corner, found in re.findall(rf"^{re.escape(stem)}_([a-z]+)_{re.escape(unit)} = (\S+)$", text, re.M):
        try:
            if abs(float(found) - value) < 5e-5:
                corners.append(corner)
        except ValueError:
            raise InputError(f"{log}: unreadable {stem} at the {corner} corner: {found!r}")
    if not corners:
        raise InputError(f"{log}: no corner's {stem} equals the worst, {value}")
    return " and ".join(corners) + " Liberty corner" + ("s" if len(corners) > 1 else "")


def margin(limits, value):
    """Distance of a value from its nearest limit, as a share of that limit, or None for a zero limit."""
    shares = []
    for key, sign in (("min", 1), ("max", -1)):
        limit = limits[key]
        if limit is None:
            continue
        if limit == 0:
            return None
        shares.append(sign * (value - limit) / abs(limit))
    return min(shares) if shares else None


def view(limits, netlists, drawn):
    """The model, the logic, or the transistors with the drawn cells named.

    In a configuration of kind models signoff records every transistor run as "schematic", even
    where a cell has its layout key, so the drawn cells are taken from the configuration instead."""
    bench = limits["figure"].split(".")[0]
    if bench in VIEWS:
        return VIEWS[bench]
    names = {NETLISTS.get(netlist, netlist) for netlist in netlists}
    if not names or "" in names:
        raise InputError(f"{limits['figure']}: no netlist recorded")
    if drawn:
        return "extracted " + ", ".join(sorted(drawn)) + ", schematic for the rest"
    return " and ".join(sorted(names))


def status(limits, share, value):
    if limits["min"] is None and limits["max"] is None:
        return "measured"
    inside = share >= 0 if share is not None else (
        (limits["min"] is None or value >= limits["min"]) and (limits["max"] is None or value <= limits["max"]))
    text = "met" if inside else "not met"
    return text + (" (stretch)" if limits["stretch"] else "")


def render(rows, places, drawn=frozenset(), spec=None):
    lines = ["| Row | Limit | Worst | Unit | Where | Margin | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, limits in rows.items():
        if name not in places:
            continue
        found = places[name]
        worst_value = corner_table.worst(limits, [value for value, _, _ in found])
        where = next(place for value, place, _ in found if value == worst_value)
        if limits["figure"] in LIBERTY_FIGURES:
            where = liberty_corner(limits, worst_value, spec)
        elif limits["figure"].split(".")[0] in NO_CORNER_BENCHES:
            where = "no corner"
        share = margin(limits, worst_value)
        margin_text = f"{100 * share:.1f}%" if share is not None else "n/a (zero limit)"
        if limits["min"] is None and limits["max"] is None:
            margin_text = ""
        lines.append(f"| {limits['about']} | {corner_table.limit_text(limits)} | {worst_value:.5g} | "
                     f"{limits['unit']} | {where} | {margin_text} | "
                     f"{view(limits, [netlist for _, _, netlist in found], drawn)} | "
                     f"{status(limits, share, worst_value)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv from a signoff run")
    parser.add_argument("configs", nargs="+", help="configurations and limits files that hold the rows")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(render(corner_table.read_rows(args.configs), read_places(args.values),
                                drawn_cells(args.configs), Path(args.values).parent))
    except InputError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
