#!/usr/bin/env python3
"""Wire capacitance between the drawn blocks of dac_cell, from a floorplan on their GDS pins and Magic's extraction tech."""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

METALS = ("m1", "m2", "m3", "m4", "m5")
NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}
DRAWN = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
BLOCKS = ("output_core", "lane_driver_x16", "lane_driver_x4", "lane_driver_x1", "retimer", "clock_buffer")
TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# FLOORPLAN RULES
GAP = 2.0              # between neighbouring blocks and between a block and a channel
TRACK_PITCH = 3.0      # base wire tracks under output_core
Q_CHANNEL = 10.0       # retimer tops to lane driver bottoms
Q_TRACKS = (3.0, 7.0)  # q n and q p crossing heights above the retimer tops
PAIR_PITCH = 3.0       # clock spine lines
CLOCK_GAP = 6.0        # clock buffer to the first retimer, with the spine's risers between
LANDING = 0.5          # inset of a via stack from the end of a base bar
SPINE = ("m5", 1.0)
RISE = ("m4", 0.8)
ACROSS = ("m5", 1.0)
TRACK = ("m4", 0.8)
UP = ("m5", 1.0)

# Base tracks from the lowest up. This order leaves one crossing between the 4 and 1 lanes
# and none inside a pair.
TRACK_ORDER = ("s1p", "s1n", "s4n", "s4p")
LANES = (("16", "lane_driver_x16", 0), ("4", "lane_driver_x4", -1), ("1", "lane_driver_x1", 1))

# Capacitors of dac_cell and the nets they stand for
CAPACITORS = {
    "cckp": "ckp", "cckn": "ckn",
    "cq16p": "q16p", "cq16n": "q16n", "cq4p": "q4p", "cq4n": "q4n", "cq1p": "q1p", "cq1n": "q1n",
    "cs16p": "s16p", "cs16n": "s16n", "cs4p": "s4p", "cs4n": "s4n", "cs1p": "s1p", "cs1n": "s1n",
}

# Magic shields the fringe of an edge that faces a neighbour. What is left, (2 / pi) atan(gap / SHIELD),
# matches its extraction of 100 um pairs with this tech within 0.1 aF/um on Metal5 and 2.2 aF/um on Metal4.
SHIELD = 6.9
HALO = 8.0             # the tech's sidehalo; edges farther apart do not couple
GRID = 0.05


class FloorplanError(Exception):
    pass


# TECH
def read_tech(path, variant="()"):
    """Per-layer capacitance of Magic's extraction tech for one variant, in aF/um2 and aF/um."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FloorplanError(f"{path}: {error}")
    tech = {"area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    active = False
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            active = words[1:] == [variant]
            continue
        if not active:
            continue
        key = words[0]
        metal = re.fullmatch(r"allm([1-5])", words[1]) if len(words) > 1 else None
        if key not in ("defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap",
                       "defaultsideoverlap") or not metal:
            continue
        layer = f"m{metal.group(1)}"
        try:
            if key == "defaultareacap":
                tech["area"][layer] = float(words[3])
            elif key == "defaultperimeter":
                tech["perimeter"][layer] = float(words[3])
            elif key == "defaultsidewall":
                tech["sidewall"][layer] = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
            else:
                other = re.fullmatch(r"allm([1-5])", words[3])
                if other:
                    tech[key[7:]][(layer, f"m{other.group(1)}")] = float(words[5])
        except (IndexError, ValueError):
            raise FloorplanError(f"{path}: unreadable line {line.strip()!r}")
    for layer in METALS:
        for key in ("area", "perimeter", "sidewall"):
            if layer not in tech[key]:
                raise FloorplanError(f"{path}: no {key} capacitance of {NAMES[layer]} in variant {variant}")
        for lower in METALS[:METALS.index(layer)]:
            for key in ("overlap", "sideoverlap"):
                if (layer, lower) not in tech[key]:
                    raise FloorplanError(f"{path}: no {key} of {NAMES[layer]} over {NAMES[lower]}")
    return tech


def per_um(tech, layer, width, below="sub"):
    """Capacitance of one um of wire over the substrate or over a lower metal, in aF."""
    if below == "sub":
        return width * tech["area"][layer] + 2 * tech["perimeter"][layer]
    return width * tech["overlap"][(layer, below)] + 2 * tech["sideoverlap"][(layer, below)]


# BLOCKS
def read_blocks(folder):
    """Size, pins and metal rectangles of each drawn block, from its GDS."""
    import klayout.db as db

    blocks = {}
    for name in BLOCKS:
        path = Path(folder) / f"{name}.gds"
        if not path.exists():
            raise FloorplanError(f"{path}: no such layout")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(name)
        if top is None:
            raise FloorplanError(f"{path}: no top cell {name}")
        box = top.dbbox()
        pins, metal = {}, {}
        for layer in METALS:
            index = layout.find_layer(*DRAWN[layer])
            region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
            region.merge()
            pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
            metal[layer] = [rect(piece.bbox().to_dtype(layout.dbu)) for piece in pieces.each()]
            text = layout.find_layer(*TEXT[layer])
            if text is None:
                continue
            for shape in top.shapes(text).each():
                if not shape.is_text():
                    continue
                label = shape.text
                probe = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
                hit = region.interacting(probe)
                if hit.is_empty():
                    raise FloorplanError(f"{path}: label {label.string} lies on no {NAMES[layer]}")
                shapes = [rect(polygon.bbox().to_dtype(layout.dbu)) for polygon in hit.each()]
                pins[label.string] = {"layer": layer, "box": shapes[0]}
        blocks[name] = {"box": rect(box), "pins": pins, "metal": metal}
    return blocks


def rect(box):
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


# PLACEMENT
def turn(box, turned):
    """A box of a block's own um after a quarter turn clockwise, when turned."""
    x1, y1, x2, y2 = box
    return (y1, -x2, y2, -x1) if turned else (x1, y1, x2, y2)


def moved(box, placed):
    """A box of a block's own um in the cell."""
    _, dx, dy, turned = placed
    x1, y1, x2, y2 = turn(box, turned)
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def place(blocks):
    """Block, origin and turn of each instance, with output_core's origin at (0, 0)."""
    for name in BLOCKS:
        if name not in blocks:
            raise FloorplanError(f"no block {name}")
    core = blocks["output_core"]["box"]
    retimer = blocks["retimer"]["box"]
    pitch = retimer[2] - retimer[0] + GAP
    tallest = max(blocks[block]["box"][3] - blocks[block]["box"][1] for _, block, _ in LANES)
    track_low = core[1] - GAP - (len(TRACK_ORDER) - 1) * TRACK_PITCH
    driver_bottom = track_low - GAP - tallest
    retimer_top = driver_bottom - Q_CHANNEL

    placement = {"core": ("output_core", 0.0, 0.0, False)}
    for weight, block, column in LANES:
        placement[f"drv{weight}"] = (block, column * pitch, driver_bottom - blocks[block]["box"][1], False)
        placement[f"ret{weight}"] = ("retimer", column * pitch, retimer_top - retimer[3], False)

    # The buffer is turned a quarter clockwise, so that its outputs face the retimers and
    # the two spine lines come out the same length. It sits left of the retimers, its
    # outputs centred on the spine.
    buffer = blocks["clock_buffer"]
    for name in ("clkp", "clkn"):
        if name not in buffer["pins"]:
            raise FloorplanError(f"clock_buffer has no pin {name}")
    turned = turn(buffer["box"], True)
    outputs = [centre(turn(buffer["pins"][name]["box"], True))[1] for name in ("clkp", "clkn")]
    low, high = spine_span(blocks)
    left = moved(retimer, placement["ret4"])[0]
    placement["clock"] = ("clock_buffer", left - CLOCK_GAP - turned[2],
                          placement["ret4"][2] + (low + high) / 2 - sum(outputs) / 2, True)
    return placement


def spine_span(blocks):
    """The height range, in the retimer's own um, that both of its clock lines cover."""
    pins = blocks["retimer"]["pins"]
    for name in ("clkp", "clkn"):
        if name not in pins:
            raise FloorplanError(f"retimer has no pin {name}")
    low = max(pins["clkp"]["box"][1], pins["clkn"]["box"][1])
    high = min(pins["clkp"]["box"][3], pins["clkn"]["box"][3])
    if high - low < 2 * PAIR_PITCH:
        raise FloorplanError("the retimer's clock lines share too little height for the spine")
    return low, high


def pin(blocks, placement, instance, name):
    block = placement[instance][0]
    pins = blocks[block]["pins"]
    if name not in pins:
        raise FloorplanError(f"{block} has no pin {name}")
    return pins[name]["layer"], moved(pins[name]["box"], placement[instance])


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# ROUTES
def path(points, layers):
    """Segments through the points, one (layer, width) a leg."""
    return [(layer, width, points[i], points[i + 1]) for i, (layer, width) in enumerate(layers)]


def routes(blocks, placement):
    """Every wire between blocks, as segments, and the pins that each net must reach."""
    nets, reach = {}, {}

    def pin_of(instance, name):
        return pin(blocks, placement, instance, name)

    # CLOCK SPINE
    # Each output steps out of the buffer on Metal4 and turns towards the other, and each line
    # runs over the retimers on Metal5, dropping onto every retimer's own clock line.
    outputs = {side: pin_of("clock", side)[1] for side in ("clkp", "clkn")}
    lower = min(outputs, key=lambda side: centre(outputs[side])[1])
    middle = sum(centre(box)[1] for box in outputs.values()) / 2
    riser = max(box[2] for box in outputs.values()) + CLOCK_GAP / 2
    far = max((placement[f"ret{weight}"][1], f"ret{weight}") for weight, _, _ in LANES)[1]
    for net, side in (("ckp", "clkp"), ("ckn", "clkn")):
        source = outputs[side]
        start = (source[2] - 0.4, centre(source)[1])
        y = middle - PAIR_PITCH / 2 if side == lower else middle + PAIR_PITCH / 2
        end = centre(pin_of(far, side)[1])[0]
        nets[net] = path([start, (riser, start[1]), (riser, y), (end, y)], [RISE, RISE, SPINE])
        reach[net] = [("clock", side)] + [(f"ret{weight}", side) for weight, _, _ in LANES]

    # RETIMER TO LANE DRIVER
    # q leaves the retimer's top on the side opposite the driver input it feeds, so each pair
    # crosses once in the channel. q n turns low, q p high.
    for weight, _, _ in LANES:
        _, qp = pin_of(f"ret{weight}", "qp")
        _, qn = pin_of(f"ret{weight}", "qn")
        _, inp = pin_of(f"drv{weight}", "inp")
        _, inn = pin_of(f"drv{weight}", "inn")
        top = max(qp[3], qn[3])
        land = inp[1] + 0.75
        low, high = top + Q_TRACKS[0], top + Q_TRACKS[1]
        qp_x, qn_x, inp_x, inn_x = centre(qp)[0], centre(qn)[0], centre(inp)[0], centre(inn)[0]
        nets[f"q{weight}p"] = path([(qp_x, qp[3]), (qp_x, high), (inp_x, high), (inp_x, land)], [RISE, ACROSS, RISE])
        # Where the driver input sits right over q p's riser, q n comes down beside it and steps in.
        down = inn_x - 2.5 if abs(inn_x - qp_x) < 2.0 else inn_x
        points = [(qn_x, qn[3]), (qn_x, low), (down, low), (down, land)]
        layers = [RISE, ACROSS, RISE]
        if down != inn_x:
            points.append((inn_x, land))
            layers.append(RISE)
        nets[f"q{weight}n"] = path(points, layers)
        reach[f"q{weight}p"] = [(f"ret{weight}", "qp"), (f"drv{weight}", "inp")]
        reach[f"q{weight}n"] = [(f"ret{weight}", "qn"), (f"drv{weight}", "inn")]

    # LANE DRIVER TO STEERING BASES
    # Up on Metal5 over output_core, which has no Metal5 under its output bars, and across on
    # Metal4 tracks under it. Each wire ends in a via stack on the base bar's nearest end.
    tracks = {net: placement["core"][2] + blocks["output_core"]["box"][1] - GAP - (len(TRACK_ORDER) - 1 - i) * TRACK_PITCH
              for i, net in enumerate(TRACK_ORDER)}
    for weight, _, _ in LANES:
        for side in ("p", "n"):
            net = f"s{weight}{side}"
            _, out = pin_of(f"drv{weight}", f"out{side}")
            _, bar = pin_of("core", f"d{weight}{side}")
            bar_y = centre(bar)[1]
            start_y = out[3] - 0.5
            low, high = max(out[0], bar[0]), min(out[2], bar[2])
            if high - low >= UP[1]:
                x = (low + high) / 2
                nets[net] = path([(x, start_y), (x, bar_y)], [UP])
            else:
                if net not in tracks:
                    raise FloorplanError(f"{net} needs a track and has none")
                x = centre(out)[0]
                end = bar[0] + LANDING if abs(bar[0] - x) < abs(bar[2] - x) else bar[2] - LANDING
                y = tracks[net]
                nets[net] = path([(x, start_y), (x, y), (end, y), (end, bar_y)], [UP, TRACK, UP])
            reach[net] = [(f"drv{weight}", f"out{side}"), ("core", f"d{weight}{side}")]
    return nets, reach


# CHECKS
def footprint(segment):
    _, width, (x1, y1), (x2, y2) = segment
    half = width / 2
    if x1 != x2 and y1 != y2:
        raise FloorplanError(f"segment {segment} is not straight")
    if x1 == x2:
        return (x1 - half, min(y1, y2), x1 + half, max(y1, y2))
    return (min(x1, x2), y1 - half, max(x1, x2), y1 + half)


def overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


def check(blocks, placement, nets, reach):
    """Blocks apart, every pin reached, and no two nets touching on one layer."""
    boxes = {}
    for instance, placed in placement.items():
        boxes[instance] = moved(blocks[placed[0]]["box"], placed)
    names = sorted(boxes)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            width, height = overlap(boxes[a], boxes[b])
            if width > -GAP / 2 and height > -GAP / 2:
                raise FloorplanError(f"{a} and {b} overlap")
    for net, segments in nets.items():
        for first, second in zip(segments, segments[1:]):
            if first[3] != second[2]:
                raise FloorplanError(f"{net} is broken at {first[3]}")
        for instance, name in reach[net]:
            _, box = pin(blocks, placement, instance, name)
            if not any(min(overlap(footprint(segment), box)) >= 0 for segment in segments):
                raise FloorplanError(f"{net} does not reach {instance}.{name}")
    flat = [(net, segment) for net, segments in nets.items() for segment in segments]
    for i, (net_a, a) in enumerate(flat):
        for net_b, b in flat[i + 1:]:
            if net_a != net_b and a[0] == b[0] and min(overlap(footprint(a), footprint(b))) > -0.3:
                raise FloorplanError(f"{net_a} and {net_b} touch on {NAMES[a[0]]}")

    # A wire may touch a block's metal on its own layer only on the pins that it reaches.
    metal = placed_metal(blocks, placement)
    for net, segment in flat:
        own = [pin(blocks, placement, instance, name)[1] for instance, name in reach[net]]
        box = footprint(segment)
        for piece in metal[segment[0]]:
            if min(overlap(box, piece)) > -0.3 and not any(min(overlap(piece, mine)) >= 0 for mine in own):
                raise FloorplanError(f"{net} runs into {NAMES[segment[0]]} of a block at {piece}")


# CAPACITANCE
def placed_metal(blocks, placement):
    metal = {layer: [] for layer in METALS}
    for placed in placement.values():
        for layer, rects in blocks[placed[0]]["metal"].items():
            metal[layer].extend(moved(box, placed) for box in rects)
    return metal


def cover(box, metal, layer):
    """Share of a footprint whose nearest metal below is each lower layer, or the substrate."""
    x1, y1, x2, y2 = box
    columns = max(1, int(round((x2 - x1) / GRID)))
    rows = max(1, int(round((y2 - y1) / GRID)))
    free = np.ones((rows, columns), bool)
    shares = {}
    for lower in reversed(METALS[:METALS.index(layer)]):
        mask = np.zeros_like(free)
        for a, b, c, d in metal.get(lower, []):
            if c <= x1 or a >= x2 or d <= y1 or b >= y2:
                continue
            i0, i1 = int(round((max(b, y1) - y1) / GRID)), int(round((min(d, y2) - y1) / GRID))
            j0, j1 = int(round((max(a, x1) - x1) / GRID)), int(round((min(c, x2) - x1) / GRID))
            mask[i0:i1, j0:j1] = True
        shares[lower] = float((mask & free).mean())
        free &= ~mask
    shares["sub"] = float(free.mean())
    return shares


def partners(net_a, net_b):
    return net_a[:-1] == net_b[:-1] and {net_a[-1], net_b[-1]} == {"p", "n"}


def capacitance(blocks, placement, nets, tech):
    """Each net's length by layer, crossings and capacitance in fF. Couplings count on both nets,
    twice between the two halves of a pair, which always swing against each other."""
    metal = placed_metal(blocks, placement)
    result = {net: {"length": {}, "width": {}, "crossings": 0, "aF": 0.0} for net in nets}
    for net, segments in nets.items():
        for segment in segments:
            layer, width, start, end = segment
            length = abs(end[0] - start[0]) + abs(end[1] - start[1])
            result[net]["length"][layer] = result[net]["length"].get(layer, 0.0) + length
            result[net]["width"][layer] = width
            for below, share in cover(footprint(segment), metal, layer).items():
                result[net]["aF"] += share * length * per_um(tech, layer, width, below)

    flat = [(net, segment) for net, segments in nets.items() for segment in segments]
    for i, (net_a, a) in enumerate(flat):
        for net_b, b in flat[i + 1:]:
            if net_a == net_b:
                continue
            factor = 2 if partners(net_a, net_b) else 1
            box_a, box_b = footprint(a), footprint(b)
            along, across = overlap(box_a, box_b)
            vertical_a = a[2][0] == a[3][0]
            vertical_b = b[2][0] == b[3][0]
            if vertical_a == vertical_b and a[0] == b[0]:
                # Side by side on one layer
                run, gap = (across, -along) if vertical_a else (along, -across)
                if run <= 0 or gap >= HALO:
                    continue
                cap, offset = tech["sidewall"][a[0]]
                coupling = run * cap / (gap + offset)
                shielded = run * tech["perimeter"][a[0]] * (1 - 2 / math.pi * math.atan(gap / SHIELD))
                for net in (net_a, net_b):
                    result[net]["aF"] += factor * coupling - shielded
            elif vertical_a != vertical_b and a[0] != b[0] and along >= 0 and across >= 0:
                # One crossing over the other
                upper, lower = (a, b) if METALS.index(a[0]) > METALS.index(b[0]) else (b, a)
                cross = (upper[1] * lower[1] * tech["overlap"][(upper[0], lower[0])]
                         + 2 * lower[1] * tech["sideoverlap"][(upper[0], lower[0])])
                for net in (net_a, net_b):
                    result[net]["aF"] += factor * cross
                    result[net]["crossings"] += 1
    for net in result:
        result[net]["fF"] = result[net].pop("aF") / 1000
    return result


# REPORT
def table(result):
    lines = ["| Net | Layers | Width (um) | Length (um) | Crossings | Capacitance (fF) |",
             "|---|---|---|---|---|---|"]
    for capacitor, net in CAPACITORS.items():
        data = result[net]
        layers = sorted(data["length"], key=lambda layer: -data["length"][layer])
        lines.append("| {} | {} | {} | {} | {} | {:.1f} |".format(
            net, ", ".join(NAMES[layer] for layer in layers),
            ", ".join(f"{data['width'][layer]:g}" for layer in layers),
            ", ".join(f"{data['length'][layer]:.1f}" for layer in layers),
            data["crossings"], data["fF"]))
    return "\n".join(lines) + "\n"


def sketch(blocks, placement):
    """Instances and their boxes, for checking the ASCII sketch."""
    lines = []
    for instance, placed in sorted(placement.items(), key=lambda item: -moved(blocks[item[1][0]]["box"], item[1])[3]):
        x1, y1, x2, y2 = moved(blocks[placed[0]]["box"], placed)
        state = "turned" if placed[3] else ""
        lines.append(f"{instance:6} {placed[0]:16} x {x1:8.2f} to {x2:8.2f}   y {y1:8.2f} to {y2:8.2f}  {state}")
    return "\n".join(lines) + "\n"


def estimate(blocks, tech):
    placement = place(blocks)
    nets, reach = routes(blocks, placement)
    check(blocks, placement, nets, reach)
    return placement, capacitance(blocks, placement, nets, tech)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the blocks' GDS files")
    parser.add_argument("--blocks", help="a JSON file written by --dump, read in place of the GDS files")
    parser.add_argument("--tech", help="Magic's extraction tech (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--dump", help="write the blocks read from the GDS files to this JSON file")
    parser.add_argument("--placement", action="store_true", help="print each instance's box as well")
    args = parser.parse_args(argv)
    try:
        tech_path = args.tech
        if tech_path is None:
            if "PDK_ROOT" not in os.environ:
                raise FloorplanError("PDK_ROOT is not set and no --tech was given")
            tech_path = os.path.join(os.environ["PDK_ROOT"], TECH)
        tech = read_tech(tech_path)
        if args.blocks:
            try:
                blocks = json.loads(Path(args.blocks).read_text())
            except (OSError, ValueError) as error:
                raise FloorplanError(f"{args.blocks}: {error}")
        else:
            blocks = read_blocks(args.gds)
        if args.dump:
            Path(args.dump).write_text(json.dumps(blocks))
        placement, result = estimate(blocks, tech)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    if args.placement:
        sys.stdout.write(sketch(blocks, placement) + "\n")
    sys.stdout.write(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
