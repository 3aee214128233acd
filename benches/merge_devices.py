#!/usr/bin/env python3
"""Merge the parallel copies of a drawn block's extracted netlist into one instance each, with m."""
import argparse
import re
import sys
from pathlib import Path

from probes import NetlistError, logical_lines

MOS_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
HBT_CELLS = {"npn13g2"}
PASSED_ELEMENTS = "cr"
JUNCTION_PAIRS = (("ad", "as"), ("pd", "ps"))
JUNCTIONS = {name for pair in JUNCTION_PAIRS for name in pair}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$")


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_size(text):
    """A parameter as a key, so that 4u and 4e-6 compare equal."""
    try:
        return f"{value(text, ''):.9g}"
    except NetlistError:
        return text


# PARSING

def parse(text, source):
    """Header comments, the .subckt line, its element lines and the .ends line."""
    header = [line for line in text.splitlines() if line.startswith("*")][:1]
    subckt, ends, elements = None, None, []
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt; one flat block a file is expected")
            subckt = line
        elif keyword == ".ends":
            if subckt is None or ends is not None:
                raise NetlistError(f"{where}: .ends without its .subckt")
            ends = line
        elif subckt is None or ends is not None:
            raise NetlistError(f"{where}: element outside the .subckt: {line}")
        elif keyword[0] == "x":
            elements.append(instance(tokens, where))
        elif keyword[0] in PASSED_ELEMENTS:
            if len(tokens) != 4:
                raise NetlistError(f"{where}: {keyword} needs two nodes and a value: {line}")
            value(tokens[3], where)
            elements.append(("passed", line))
        else:
            raise NetlistError(f"{where}: element {keyword} is not a subcircuit, capacitor or resistor")
    if subckt is None or ends is None:
        raise NetlistError(f"{source}: no complete .subckt")
    return header, subckt, elements, ends


def instance(tokens, where):
    words = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens[len(words):]:
        name, _, text = token.partition("=")
        if "=" not in token or not name or not text:
            raise NetlistError(f"{where}: parameter '{token}' is not name=value")
        if name in params:
            raise NetlistError(f"{where}: parameter {name} given twice")
        params[name] = text
    if len(words) + len(params) != len(tokens):
        raise NetlistError(f"{where}: a node follows a parameter: {' '.join(tokens)}")
    name, nodes, cell = words[0], words[1:-1], words[-1]
    if cell in MOS_CELLS | HBT_CELLS and len(nodes) != 4:
        raise NetlistError(f"{where}: {cell} {name} needs four nodes, has {len(nodes)}")
    if not nodes:
        raise NetlistError(f"{where}: instance {name} has no nodes")
    copies = value(params.pop("m", "1"), where)
    if copies <= 0 or copies != int(copies):
        raise NetlistError(f"{where}: m of {name} is not a positive whole number")
    if cell in MOS_CELLS and JUNCTIONS & params.keys() not in (set(), JUNCTIONS):
        raise NetlistError(f"{where}: {name} gives only some of the junction parameters ad, as, pd and ps")
    for junction in JUNCTIONS & params.keys():
        params[junction] = value(params[junction], where)
    return ("device", name, nodes, cell, params, int(copies))


# MERGING

def merged(elements):
    """Elements with every group of parallel MOS or HBT copies as one, shorted dummies left out."""
    groups, out, dropped = {}, [], 0
    for element in elements:
        if element[0] == "passed":
            out.append(element)
            continue
        _, name, nodes, cell, params, copies = element
        if cell not in MOS_CELLS | HBT_CELLS:
            out.append(element)
            continue
        if len(set(nodes)) == 1:
            dropped += copies
            continue
        if cell in MOS_CELLS and nodes[2] < nodes[0]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = swapped(params)
        sizes = tuple(sorted((key, same_size(text)) for key, text in params.items() if key not in JUNCTIONS))
        key = (cell, tuple(nodes), sizes)
        if key not in groups:
            groups[key] = [name, nodes, cell, dict(params), 0, {junction: 0.0 for junction in JUNCTIONS & params.keys()}]
            out.append(("group", key))
        group = groups[key]
        if set(group[5]) != JUNCTIONS & params.keys():
            raise NetlistError(f"{name} gives other junction parameters than {group[0]}, which it parallels")
        group[4] += copies
        for junction in group[5]:
            group[5][junction] += params[junction] * copies
    lines = []
    for element in out:
        if element[0] == "passed":
            lines.append(element[1])
        elif element[0] == "group":
            name, nodes, cell, params, copies, totals = groups[element[1]]
            for junction, total in totals.items():
                params[junction] = total / copies
            lines.append(device_line(name, nodes, cell, params, copies))
        else:
            _, name, nodes, cell, params, copies = element
            lines.append(device_line(name, nodes, cell, params, copies))
    return lines, dropped


def swapped(params):
    params = dict(params)
    for drain, source in JUNCTION_PAIRS:
        if drain in params or source in params:
            params[drain], params[source] = params.pop(source), params.pop(drain)
    return params


def device_line(name, nodes, cell, params, copies):
    words = [name, *nodes, cell]
    for key, text in params.items():
        words.append(f"{key}={text:.6g}" if isinstance(text, float) else f"{key}={text}")
    if copies != 1:
        words.append(f"m={copies}")
    return " ".join(words)


def merge(text, source):
    header, subckt, elements, ends = parse(text, source)
    lines, dropped = merged(elements)
    devices = sum(1 for element in elements if element[0] == "device")
    note = (f"* parallel devices merged by benches/merge_devices.py: {devices} instances to "
            f"{sum(1 for line in lines if line.startswith('x'))}, {dropped} shorted dummies left out")
    return "\n".join(header + [note, subckt] + lines + [ends]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = merge(args.netlist.read_text(), str(args.netlist))
    except (NetlistError, OSError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
