import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Canvas  # noqa: E402

SIZE = "x" + str(globals().get("size", "16")).lstrip("x")
OUTPUT = globals().get("output", f"build/gds/lane_driver_{SIZE}.gds")

# SIZES
# One line a driver and device, as in circuits/lane_driver_x16.sp, _x4.sp and _x1.sp.
# MOS are (w, ng), resistors (w, l), the shaping MIM its side; pair and follower are m.
SIZES = {
    "x16": {
        "input_sink": ("20u", 2),       # xsourceinp, xsourceinn
        "tail_sink": ("80u", 8),        # xsourcetail
        "output_sink": ("90u", 9),      # xsourceoutp, xsourceoutn
        "pair": 2,                      # xpairp, xpairn
        "follower": 2,                  # xoutputp, xoutputn
        "load": ("2u", "1.42u"),        # xloadp, xloadn
        "common": ("6u", "1.95u"),      # xcommon
        "shape": "3.63u",               # xshape
    },
    "x4": {
        "input_sink": ("12.5u", 1),
        "tail_sink": ("40u", 4),
        "output_sink": ("42.5u", 4),
        "pair": 1,
        "follower": 1,
        "load": ("1u", "1.42u"),
        "common": ("3u", "2.04u"),
        "shape": "3.07u",
    },
    "x1": {
        "input_sink": ("10u", 1),
        "tail_sink": ("30u", 3),
        "output_sink": ("25u", 2),
        "pair": 1,
        "follower": 1,
        "load": ("1u", "1.99u"),
        "common": ("2u", "2.14u"),
        "shape": "2.62u",
    },
}
LENGTH = "0.5u"                         # every sink


def um(value):
    return float(value.rstrip("u"))


sizes = SIZES[SIZE]
canvas = Canvas(f"lane_driver_{SIZE}")
layout, top = canvas.layout, canvas.top
box, vias, stack, label, place = canvas.box, canvas.vias, canvas.stack, canvas.label, canvas.place
geometry, mos = canvas.geometry, canvas.mos

sink_cells = {name: canvas.pcell("nmosHV", w=sizes[name][0], l=LENGTH, ng=sizes[name][1])
              for name in ("input_sink", "tail_sink", "output_sink")}
load_cell = canvas.pcell("rppd", w=sizes["load"][0], l=sizes["load"][1])
common_cell = canvas.pcell("rppd", w=sizes["common"][0], l=sizes["common"][1])
shape_cell = canvas.pcell("cmim", w=sizes["shape"], l=sizes["shape"])
npn_cell = canvas.npn()
TOP_VIA, TOP_METAL = layout.layer(125, 0), layout.layer(126, 0)


def side_box(layer, side, x1, y1, x2, y2):
    """A box given for the right half, drawn on the side asked for."""
    box(layer, side * x1, y1, side * x2, y2)


def side_vias(via, side, x1, y1, x2, y2):
    vias(via, side * x1, y1, side * x2, y2)


def side_stack(low, high, side, x1, y1, x2, y2):
    stack(low, high, side * x1, y1, side * x2, y2)


def top_box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# FLOORPLAN
# Columns of a half, from the axis out: switching pair, output followers, input follower.
# The followers sit next to the pair to keep the load nodes short. The p-side chain (inn,
# shiftn, loadp, outp) is the left half, so that outp faces the left-hand steering bases
# of output_core.
PITCH = 8.0
STRAP = 0.925                           # half width of an emitter strap
TAIL_BAR = 1.8                          # tail drain bar, 3.6 mA on Metal2
# Emitter straps stop at the top of npn13G2's own emitter Metal2 and collector straps start at
# the foot of its collector Metal1. The 0.24 um between these 1.85 um wide straps is the least
# space that SG13G2 Process Layout Rules, Metal2 (M2.e) allow beside a line over 0.39 um wide.
EMITTER_TOP = 0.77
COLLECTOR_FOOT = 1.01
pair_x = [4.0 + PITCH * i for i in range(sizes["pair"])]
follower_x = [pair_x[-1] + PITCH * (i + 1) for i in range(sizes["follower"])]
input_x = follower_x[-1] + PITCH
outer_x = input_x + 5.0

VSS_TOP = 3.0
heights = {name: geometry(cell)[0].height() for name, cell in sink_cells.items()}
widths = {name: geometry(cell)[0].width() for name, cell in sink_cells.items()}
mos_top = VSS_TOP + 1.5 + max(heights.values())
hbt_y = mos_top + 7.0
common_bus = (hbt_y + 3.0, hbt_y + 5.0)
plate_row = (hbt_y + 6.0, hbt_y + 7.0)
resistor_y = hbt_y + 9.5

# SINK ROW
# Every sink sits under the emitters it carries, with the tops of the active areas in one line.
sink_bars = {}
tail_left = -widths["tail_sink"] / 2
sink_bars[("tail", 0)] = mos(sink_cells["tail_sink"], tail_left, mos_top - heights["tail_sink"])
for side in (-1, 1):
    for name, centre in (("input_sink", input_x), ("output_sink", sum(follower_x) / len(follower_x))):
        left = side * centre - widths[name] / 2
        sink_bars[(name, side)] = mos(sink_cells[name], left, mos_top - heights[name], mirror=(side < 0))

row_left = min(bars["source"][0] for bars in sink_bars.values())
row_right = max(bars["source"][2] for bars in sink_bars.values())
box("tgo", row_left - 1.0, VSS_TOP + 0.2, row_right + 1.0, mos_top + 2.2)

# vss bar, tap and source straps
box("m1", -outer_x, 0.0, outer_x, VSS_TOP)
vias("v1", -outer_x, 0.0, outer_x, VSS_TOP)
place(canvas.pcell("ptap1", w=f"{2 * outer_x - 1.0:.2f}u", l="1u"), -outer_x + 0.5, 1.0)
label("m2", "vss", -2.0, 0.0, 2.0, VSS_TOP)
for bars in sink_bars.values():
    left, bottom, right, _ = bars["source"]
    box("m1", left, VSS_TOP - 0.1, right, bottom + 0.1)

# vbn gate line
gate_low, gate_high = mos_top + 1.3, mos_top + 1.7
box("m1", -outer_x, gate_low, row_right, gate_high)
label("m1", "vbn", -outer_x, gate_low, -outer_x + 1.5, gate_high)

# Drain bars widened under every emitter they carry
# A held code puts the whole tail on one side of the pair, so the tail bar is widened to
# carry all of it past the inner emitter strap.
box("m2", -pair_x[-1] - STRAP, mos_top + 0.2, pair_x[-1] + STRAP, mos_top + 0.2 + TAIL_BAR)
for side in (-1, 1):
    side_box("m2", side, input_x - STRAP, mos_top + 0.2, input_x + STRAP, mos_top + 1.0)
    side_box("m2", side, follower_x[0] - STRAP, mos_top + 0.2, follower_x[-1] + STRAP, mos_top + 1.0)

# HBT ROW
inner_gap = (pair_x[-1] + 0.975, follower_x[0] - 0.975)
for side in (-1, 1):
    for xc in pair_x + follower_x + [input_x]:
        place(npn_cell, side * xc, hbt_y, mirror=(side < 0))
        side_box("m2", side, xc - STRAP, mos_top + 0.2, xc + STRAP, hbt_y + EMITTER_TOP)
        side_vias("v1", side, xc - STRAP, hbt_y + COLLECTOR_FOOT, xc + STRAP, hbt_y + 2.3)

    # Pair bases to the input follower's emitter, on Metal3 under the output followers
    pad = (inner_gap[0] + 0.4, inner_gap[0] + 1.9)
    side_box("m1", side, pair_x[0] - 0.975, hbt_y - 1.6, pad[1], hbt_y - 1.02)
    side_stack(1, 3, side, pad[0], hbt_y - 2.6, pad[1], hbt_y - 1.02)
    side_box("m3", side, pad[0], hbt_y - 2.6, input_x + STRAP, hbt_y - 1.6)
    side_vias("v2", side, input_x - STRAP, hbt_y - 2.6, input_x + STRAP, hbt_y - 1.6)

    # Pair collectors to the output follower bases, through the same gap
    pad = (inner_gap[1] - 1.9, inner_gap[1] - 0.4)
    side_box("m2", side, pair_x[0] - STRAP, hbt_y + COLLECTOR_FOOT, pad[1], hbt_y + 2.2)
    side_box("m1", side, pad[0], hbt_y - 1.6, follower_x[-1] + 0.975, hbt_y - 1.02)
    side_vias("v1", side, pad[0], hbt_y - 2.0, pad[1], hbt_y - 1.02)
    side_box("m2", side, pad[0], hbt_y - 2.0, pad[1], hbt_y + 2.2)

    # Input follower base down to its port on the bottom edge
    gap = input_x + PITCH / 2
    side_box("m1", side, input_x - 0.975, hbt_y - 1.6, gap + 0.75, hbt_y - 1.02)
    side_stack(1, 3, side, gap - 0.75, hbt_y - 2.4, gap + 0.75, hbt_y - 1.02)
    side_box("m3", side, gap - 0.75, 0.0, gap + 0.75, hbt_y - 1.02)
    label("m3", "inn" if side < 0 else "inp", side * (gap - 0.75), 0.0, side * (gap + 0.75), 1.5)

    # Output follower emitters up to the top edge on Metal4, collectors to the common bus
    for xc in follower_x:
        side_stack(2, 4, side, xc - STRAP, hbt_y - 0.77, xc + STRAP, hbt_y + EMITTER_TOP)
        side_box("m2", side, xc - STRAP, hbt_y + COLLECTOR_FOOT, xc + STRAP, common_bus[1])
        side_vias("v2", side, xc - STRAP, common_bus[0], xc + STRAP, common_bus[1])
box("m3", -follower_x[-1] - STRAP, common_bus[0], follower_x[-1] + STRAP, common_bus[1])

# LOADS AND SHAPING MIM
# The MIM sits on the axis between the two loads. Its top plate (TopMetal1) is loadp, on
# the left, which LVS takes as the schematic's first terminal.
shape_side = um(sizes["shape"])
shape_reach = shape_side / 2 + 0.6
load_width, load_length = um(sizes["load"][0]), um(sizes["load"][1])
load_x = max(shape_reach + 1.5 + load_width / 2, pair_x[0] + 1.0)
shape_y = plate_row[0] + 0.6
place(shape_cell, -shape_side / 2, shape_y)
for side in (-1, 1):
    place(load_cell, side * load_x - load_width / 2, resistor_y)
    low = load_x - load_width / 2
    # The lead takes at least four rows of Via1, because a 1 um load has room for one column.
    side_box("m2", side, low + 0.02, hbt_y + COLLECTOR_FOOT, low + load_width - 0.02, resistor_y - 0.13)
    side_vias("v1", side, low + 0.02, resistor_y - 2.6, low + load_width - 0.02, resistor_y - 0.13)
    side_box("m2", side, low + 0.02, plate_row[0], load_x + 3.0, plate_row[1])

# Bottom plate to loadn, on Metal5 beside the right load
pad = (load_x + 1.0, plate_row[0], load_x + 3.0, plate_row[1])
stack(2, 5, *pad)
box("m5", shape_side / 2, plate_row[0], pad[2], plate_row[1])

# Top plate to loadp, through TopVia1 beside the left load
pad = (-load_x - 3.0, plate_row[0], -load_x - 1.0, plate_row[1])
stack(2, 5, *pad)
centre_x, centre_y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
top_box(TOP_VIA, centre_x - 0.21, centre_y - 0.21, centre_x + 0.21, centre_y + 0.21)
plate_low = shape_y + shape_side / 2 - 0.82
top_box(TOP_METAL, centre_x - 0.82, centre_y - 0.82, centre_x + 0.82, plate_low + 1.64)
top_box(TOP_METAL, centre_x - 0.82, plate_low, shape_side / 2 - 0.22, plate_low + 1.64)

# COMMON NODE
# A plate joins the loads' upper ends to the common resistor, and a strap on the axis
# takes the output followers' collector current up to it.
common_length = um(sizes["common"][1])
common_width = um(sizes["common"][0])
plate_bottom = resistor_y + load_length + 0.13
common_y = max(plate_bottom, shape_y + shape_side + 0.6) + 2.0
reach = load_x + load_width / 2 - 0.02
box("m1", -reach, plate_bottom, reach, common_y - 0.13)
vias("v1", -reach, plate_bottom, reach, common_y - 0.13)
place(common_cell, -common_width / 2, common_y)
box("m2", -2.0, common_bus[0], 2.0, plate_bottom + 0.3)
vias("v2", -2.0, common_bus[0], 2.0, common_bus[1])

# SUPPLY
vdd_y = common_y + common_length + 1.5
vdd_top = vdd_y + 3.0
vdd_reach = input_x + STRAP
stack(1, 3, -common_width / 2 + 0.02, common_y + common_length + 0.13, common_width / 2 - 0.02, vdd_top)
box("m3", -vdd_reach, vdd_y, vdd_reach, vdd_top)
label("m3", "vdd", -2.0, vdd_y, 2.0, vdd_top)
for side in (-1, 1):
    side_box("m2", side, input_x - STRAP, hbt_y + COLLECTOR_FOOT, input_x + STRAP, vdd_top)
    side_vias("v2", side, input_x - STRAP, vdd_y, input_x + STRAP, vdd_top)

# OUTPUTS
# Both outputs leave on the top edge, outp on the left and outn on the right.
for side, name in ((-1, "outp"), (1, "outn")):
    for xc in follower_x:
        side_box("m4", side, xc - STRAP, hbt_y - 0.77, xc + STRAP, vdd_top)
    side_box("m4", side, follower_x[0] - STRAP, vdd_y, follower_x[-1] + STRAP, vdd_top)
    label("m4", name, side * (follower_x[0] - STRAP), vdd_top - 1.5, side * (follower_x[-1] + STRAP), vdd_top)

canvas.write(OUTPUT)
