#!/usr/bin/env python3
import argparse
import fnmatch
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

HBT_PREFIX = "npn13g2"
LV_DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
UNPROBED_KIT_CELLS = {
    "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
    "dantenna", "dpantenna", "ntap1", "ptap1",
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


# PARSING

def logical_lines(text, source):
    """Joined, lower-case lines without comments, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(number, normalise(line.lower())) for number, line in lines]


def normalise(line):
    # Keep each parameter one token: no spaces around "=" or inside braces
    line = re.sub(r"\s*=\s*", "=", line)
    return re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)


def split_instance(tokens, where):
    """Name, nodes and cell of an X line."""
    words = [token for token in tokens if "=" not in token and token != "params:"]
    if len(words) < 3:
        raise NetlistError(f"{where}: instance line needs a name, nodes and a cell: {' '.join(tokens)}")
    return words[0], words[1:-1], words[-1]


def parse_library(paths):
    """Subcircuits of the given files: name -> (ports, instances, where)."""
    cells = {}
    for path in paths:
        text = Path(path).read_text()
        current = None
        for number, line in logical_lines(text, path):
            where = f"{path}:{number}"
            tokens = line.split()
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current[0]}")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                current = (tokens[1], ports, [], where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1] != current[0]:
                    raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {current[0]}")
                name, ports, instances, start = current
                if name in cells:
                    raise NetlistError(f"{where}: .subckt {name} defined twice")
                cells[name] = (ports, instances, start)
                current = None
            elif current is not None and keyword.startswith("x"):
                current[2].append((split_instance(tokens, where), where))
            elif current is not None and keyword[0] in "qm":
                raise NetlistError(f"{where}: device {keyword} is not a kit subcircuit, so it cannot be probed")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return cells


def included_files(path, title=True):
    """The deck and the project files that it includes, outside .control."""
    text = Path(path).read_text()
    body = "\n".join(text.splitlines()[1:] if title else text.splitlines())
    files = [Path(path)]
    control = False
    for _, line in logical_lines(body, path):
        keyword = line.split()[0]
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif not control and keyword == ".include":
            name = line.split()[1].strip("'\"").replace("$root", str(ROOT))
            if "build/probes/" not in name:
                files += included_files(Path(path).parent / name, title=False)
    return files


def deck_instances(path, title=True):
    """Top-level X lines of a deck and of the project files that it includes, outside .control and .subckt."""
    text = Path(path).read_text()
    body = "\n".join(text.splitlines()[1:] if title else text.splitlines())
    instances = []
    depth = 0
    control = False
    for number, line in logical_lines(body, path):
        where = f"{path}:{number + 1 + title}"
        keyword = line.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == ".include":
            name = line.split()[1].strip("'\"").replace("$root", str(ROOT))
            if "build/probes/" not in name:
                instances += deck_instances(Path(path).parent / name, title=False)
        elif depth == 0 and keyword.startswith("x"):
            instances.append((split_instance(line.split(), where), where))
    return instances


# FLATTENING

def flatten(instances, cells, path="", nets=None, groups=(), found=None):
    """HBTs as (name, groups, c, e) and sg13_lv devices as (name, kind, d, g, s)."""
    if found is None:
        found = {"hbt": [], "lv": []}
    for (name, nodes, cell), where in instances:
        full = f"{path}.{name}" if path else name
        mapped = [resolve(node, path, nets) for node in nodes]
        if cell.startswith(HBT_PREFIX):
            if len(mapped) < 3:
                raise NetlistError(f"{where}: HBT {name} needs c, b and e")
            found["hbt"].append((full, groups, mapped[0], mapped[2]))
        elif cell in LV_DEVICES:
            if len(mapped) < 3:
                raise NetlistError(f"{where}: MOS {name} needs d, g and s")
            found["lv"].append((full, LV_DEVICES[cell], mapped[0], mapped[1], mapped[2]))
        elif cell in UNPROBED_KIT_CELLS:
            continue
        elif cell in cells:
            ports, children, start = cells[cell]
            if len(ports) != len(mapped):
                raise NetlistError(f"{where}: {name} has {len(mapped)} nodes, {cell} ({start}) has {len(ports)} ports")
            flatten(children, cells, full, dict(zip(ports, mapped)), groups + (cell,), found)
        else:
            raise NetlistError(f"{where}: cell {cell} of {name} is neither a project subcircuit nor a known kit device")
    return found


def resolve(node, path, nets):
    if node in GROUND:
        return "0"
    if nets is not None and node in nets:
        return nets[node]
    return f"{path}.{node}" if path else node


# OUTPUT

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def update_max(figure, expression, lines, points=None):
    if points:
        # Points outside the deck's mask are pushed far below any real stress
        expression = f"({expression}) * {points} - (1 - {points}) * 100"
    lines.append(f"let stress_probe = vecmax({expression})")
    lines.append(f"let {figure} = {figure} + (stress_probe - {figure}) * (stress_probe gt {figure})")


def update_min(figure, expression, lines, points=None):
    if points:
        expression = f"({expression}) * {points} + (1 - {points}) * 100"
    lines.append(f"let stress_probe = vecmin({expression})")
    lines.append(f"let {figure} = {figure} + (stress_probe - {figure}) * (stress_probe lt {figure})")


def fragment(found, group, title, roles=(), points=None):
    hbt_pairs = sorted({(c, e) for _, _, c, e in found["hbt"]})
    group_pairs = sorted({(c, e) for _, groups, c, e in found["hbt"] if group in groups})
    lv = sorted({(kind, d, g, s) for _, kind, d, g, s in found["lv"]})
    nodes = sorted(({node for pair in hbt_pairs for node in pair}
                    | {node for device in lv for node in device[1:]}) - {"0"})

    lines = [f"* Stress probes for {title}, written by benches/probes.py"]
    for start in range(0, len(nodes), 6):
        prefix = ".save " if start == 0 else "+ "
        lines.append(prefix + " ".join(voltage(node) for node in nodes[start:start + 6]))
    lines.append(".control")
    printed = []

    if hbt_pairs:
        lines.append("let vce_max_v = -100")
        for c, e in hbt_pairs:
            update_max("vce_max_v", f"{voltage(c)} - {voltage(e)}", lines, points)
        printed.append("vce_max_v")
    if group_pairs:
        lines.append(f"let {group}_vce_min_v = 100")
        for c, e in group_pairs:
            update_min(f"{group}_vce_min_v", f"{voltage(c)} - {voltage(e)}", lines, points)
        printed.append(f"{group}_vce_min_v")
    for role, pattern in roles:
        pairs = sorted({(c, e) for name, _, c, e in found["hbt"] if fnmatch.fnmatchcase(name, pattern)})
        if not pairs:
            raise NetlistError(f"no HBT instance matches {pattern} for vce_{role}_v")
        lines.append(f"let vce_{role}_v = -100")
        for c, e in pairs:
            update_max(f"vce_{role}_v", f"{voltage(c)} - {voltage(e)}", lines, points)
        printed.append(f"vce_{role}_v")
    if lv:
        lines.append("let lv_vds_max_v = -100")
        lines.append("let lv_vdg_max_v = -100")
        for kind, d, g, s in lv:
            drain, gate, source = voltage(d), voltage(g), voltage(s)
            update_max("lv_vds_max_v", f"abs({drain} - {source})", lines, points)
            # The drain is the higher terminal of an nmos and the lower of a pmos
            sign = "+" if kind == "n" else "-"
            outer = f"({drain} + {source} {sign} abs({drain} - {source})) / 2"
            update_max("lv_vdg_max_v", f"abs({outer} - {gate})", lines, points)
        printed += ["lv_vds_max_v", "lv_vdg_max_v"]

    lines.append("print " + " ".join(printed))
    lines.append(".endc")
    return "\n".join(lines) + "\n", printed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="ngspice fragment printing the HBT VCE and sg13_lv VDS and VDG extremes")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--deck", help="deck whose top-level X lines are probed")
    source.add_argument("--top", action="append", help="top instance line, repeatable")
    parser.add_argument("--out", required=True, help="fragment to write")
    parser.add_argument("--group", default="retimer", help="cell whose HBTs get a VCE minimum")
    parser.add_argument("--most", action="append", default=[], metavar="ROLE=PATTERN",
                        help="also print the largest VCE of the HBTs whose full instance name matches, repeatable")
    parser.add_argument("--points", help="deck vector, 1 at the points to judge and 0 elsewhere")
    parser.add_argument("library", nargs="+", help="files holding the subcircuits")
    args = parser.parse_args(argv)

    try:
        cells = parse_library(args.library)
        if args.deck:
            instances = deck_instances(args.deck)
            for path in included_files(args.deck):
                for subckt, data in parse_library([path]).items():
                    cells.setdefault(subckt, data)
            title = Path(args.deck).stem
        else:
            instances = [(split_instance(normalise(line.lower()).split(), "--top"), "--top")
                         for line in args.top]
            title = "the given instances"
        found = flatten(instances, cells)
    except (NetlistError, OSError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1

    if not found["hbt"] and not found["lv"]:
        print("probes: no HBT or sg13_lv device below the top instances", file=sys.stderr)
        return 1
    roles = []
    for item in args.most:
        role, _, pattern = item.partition("=")
        if not re.fullmatch(r"[a-z]\w*", role) or not pattern:
            print(f"probes: --most needs ROLE=PATTERN, got {item}", file=sys.stderr)
            return 1
        roles.append((role, pattern.lower()))
    try:
        text, printed = fragment(found, args.group, title, roles, args.points)
    except NetlistError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"probes: {out}: {len(found['hbt'])} HBTs, {len(found['lv'])} sg13_lv devices, "
          f"prints {', '.join(printed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
