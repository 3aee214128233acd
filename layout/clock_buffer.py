import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Canvas  # noqa: E402

OUTPUT = globals().get("output", "build/gds/clock_buffer.gds")

# DEVICE SIZES
# Each line beside its schematic device in circuits/clock_buffer.sp.
PAIR_W, PAIR_L, PAIR_NG = 30.0, 0.13, 12        # xpairp sg13_lv_nmos w=30u l=0.13u ng=12, two units each
TAIL_W, TAIL_L, TAIL_NG = 250.0, 0.5, 25        # xtail sg13_hv_nmos w=250u l=0.5u ng=25
SINK_W, SINK_L, SINK_NG = 150.0, 0.5, 20        # xsinkp sg13_hv_nmos w=150u l=0.5u ng=20
LOAD_W, LOAD_L = 6.0, 1.8                       # xloadp rppd w=6u l=1.8u
GATE_W, GATE_L = 2.0, 1.8                       # xrgatep rppd w=2u l=1.8u
BIAS_W = 1.0                                    # xrbias1 to xrbias3 rppd w=1u
BIAS_L = (12.0, 23.3, 31.6)                     # xrbias1, xrbias2, xrbias3 lengths
COUPLE_SIDE = 13.0                              # xcouplep cap_cmim w=13u l=13u
BIAS_CAP_SIDE = 20.0                            # xcbias1 cap_cmim w=20u l=20u

canvas = Canvas("clock_buffer")
layout = canvas.layout
box, vias, stack, label, place, mos = canvas.box, canvas.vias, canvas.stack, canvas.label, canvas.place, canvas.mos
canvas.index["tv1"] = layout.layer(125, 0)
canvas.index["tm1"] = layout.layer(126, 0)

npn_cell = canvas.npn()
pair_cell = canvas.pcell("nmos", w=f"{PAIR_W / 2}u", l=f"{PAIR_L}u", ng=PAIR_NG // 2)
tail_cell = canvas.pcell("nmosHV", w=f"{TAIL_W}u", l=f"{TAIL_L}u", ng=TAIL_NG)
sink_cell = canvas.pcell("nmosHV", w=f"{SINK_W}u", l=f"{SINK_L}u", ng=SINK_NG)
load_cell = canvas.pcell("rppd", w=f"{LOAD_W}u", l=f"{LOAD_L}u")
gate_cell = canvas.pcell("rppd", w=f"{GATE_W}u", l=f"{GATE_L}u")
bias_cells = [canvas.pcell("rppd", w=f"{BIAS_W}u", l=f"{length}u") for length in BIAS_L]
couple_cell = canvas.pcell("cmim", w=f"{COUPLE_SIDE}u", l=f"{COUPLE_SIDE}u")
bias_cap_cell = canvas.pcell("cmim", w=f"{BIAS_CAP_SIDE}u", l=f"{BIAS_CAP_SIDE}u")
tap_cell = canvas.pcell("ptap1", w="60u", l="1u")

# FLOORPLAN
# x from the block's axis, y from the bottom of the bias capacitors. The left half
# carries the clkinp path (gatep, drainp, loadn, clkn), the right half its mirror image.
LEFT = -37.0
RAIL1_Y, RAIL2_Y, RAIL3_Y, RAIL4_Y = 22.5, 63.73, 85.7, 66.5   # vss, vdd, vdd, vss
RAIL_H = 2.0
TAIL_Y = 26.0
PAIR_Y = 41.1
CASCODE_Y = 57.0
SINK_Y = 70.0
FOLLOWER_Y = 84.0
TOP = 88.5

PAIR_UNITS = (("gaten", 0.7), ("gatep", 4.7))   # inner and outer unit of each half, activ left edge
HBT_X = (10.0, 18.0)
LOAD_X = 14.0
CLOCK_X = 19.0                                  # clock output lines
GATE_RES_X = 20.6
COUPLE_X = 23.0                                 # inner edge of the coupling capacitors
COUPLE_Y = 40.0
INPUT_X = 29.5

SUPPLY_W = 6.5                                  # vss and vdd lines, 11.6 mA each at ff_hot
VSS_X, VDD_X = 40.0, 47.0
VBN_X, VGATE_X, VCAS_X = 54.0, 55.6, 57.2
RAIL_RIGHT = VDD_X + SUPPLY_W
DIVIDER_X = (37.0, 35.0, 33.0)                  # xrbias1, xrbias2, xrbias3

GB = (46.2, 47.0)                               # gaten, inner units
GA = (47.7, 48.5)                               # gatep, outer units
DB = (49.2, 50.8)                               # drainn
DA = (51.5, 53.1)                               # drainp
VGATE = (38.6, 39.4)


def rail(y):
    stack(1, 3, LEFT, y, RAIL_RIGHT, y + RAIL_H)


def topvia(x, y):
    """One TopVia1 cut centred on (x, y) with its Metal5 and TopMetal1 landings."""
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 1.0, y - 0.8, x + 1.0, y + 0.8)
    box("tm1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


# BIAS CAPACITORS
# cbias2 (vgate over vss) left of the axis, cbias1 (vcascode over vdd) right of it.
place(bias_cap_cell, -1.0 - BIAS_CAP_SIDE, 0.0)
place(bias_cap_cell, 1.0, 0.0)
plate_top = BIAS_CAP_SIDE + 0.6

box("m5", -12.0, plate_top - 0.6, -10.0, RAIL1_Y + 1.0)
vias("v4", -12.0, RAIL1_Y, -10.0, RAIL1_Y + 1.0)
vias("v3", -12.0, RAIL1_Y, -10.0, RAIL1_Y + 1.0)

box("m5", BIAS_CAP_SIDE + 1.0, 9.0, 23.5, 11.0)
vias("v4", 22.5, 9.2, 23.5, 10.8)
box("m4", 22.5, 9.2, VDD_X + SUPPLY_W, 10.8)

for x, y, right in ((-11.0, -5.8, VGATE_X + 1.0), (11.0, -8.8, VCAS_X + 1.0)):
    box("tm1", x - 2.0, y, x + 2.0, 1.0)
    topvia(x, y)
    vias("v4", x - 1.0, y - 0.4, x + 1.0, y + 0.4)
    vias("v3", x - 1.0, y - 0.4, x + 1.0, y + 0.4)
    box("m3", x - 1.0, y - 0.4, right, y + 0.4)
    vias("v3", right - 1.0, y - 0.4, right, y + 0.4)

# VSS RAIL AND TAIL
place(tap_cell, -30.0, RAIL1_Y)
rail(RAIL1_Y)
tail_activ, _, _ = canvas.geometry(tail_cell)
tail = mos(tail_cell, -tail_activ.width() / 2, TAIL_Y)
box("tgo", -tail_activ.width() / 2 - 1.0, TAIL_Y - 1.8, tail_activ.width() / 2 + 1.0,
    TAIL_Y + tail_activ.height() + 2.2)
for metal in ("m1", "m2"):
    box(metal, tail["source"][0], RAIL1_Y + 0.5, tail["source"][2], tail["source"][1] + 0.4)
box("m1", tail["gate"][0], tail["gate"][1], VBN_X + 1.0, tail["gate"][3])
stack(1, 4, VBN_X, tail["gate"][1] - 0.2, VBN_X + 1.0, tail["gate"][3] + 0.2)

# INTERDIGITATED PAIR
# Two units a device in one row, xpairp outside and xpairn inside, so that both
# devices have their centroid on the axis. The risers are stacked on Metal2 and Metal3
# because a stripe carries two fingers of the whole tail at the peak of the clock.
units = {}
pair_activ, _, _ = canvas.geometry(pair_cell)
for net, left in PAIR_UNITS:
    for side in (-1, 1):
        x = left if side > 0 else -left - pair_activ.width()
        units[(net, side)] = mos(pair_cell, x, PAIR_Y, mirror=(side < 0), stacked=True)
pair_reach = PAIR_UNITS[1][1] + pair_activ.width()
pair_source = units[("gatep", 1)]["source"]
box("m1", -pair_reach, pair_source[1], pair_reach, pair_source[3])
box("m2", tail["drain"][0], tail["drain"][1], tail["drain"][2], pair_source[3])

for (net, side), bars in units.items():
    gate_line, drain_line = (GA, DA) if net == "gatep" else (GB, DB)
    left, low, right, high = bars["drain"]
    box("m3", left, low, right, drain_line[1])
    left, low, right, high = bars["gate"]
    box("m1", left, low, right, low + 1.2)
    vias("v1", left, low + 0.4, right, low + 1.2)
    box("m2", left, low + 0.4, right, gate_line[1])

gatep_left = units[("gatep", -1)]["gate"][0]
gaten_left = units[("gaten", -1)]["gate"][0]
drainp_left = units[("gatep", -1)]["drain"][0]
drainn_left = units[("gaten", -1)]["drain"][0]
box("m2", -GATE_RES_X - 1.4, GA[0], -gatep_left, GA[1])
box("m2", gaten_left, GB[0], -gaten_left, GB[1])
box("m3", -HBT_X[1] - 0.925, DA[0], -drainp_left, DA[1])
box("m3", drainn_left, DB[0], -drainn_left, DB[1])

# The inner nets leave on Metal4 over the outer units' stubs, gaten from the axis and
# drainn from the whole span of the inner units.
stack(2, 4, -0.3, GB[0], 0.3, GB[1])
box("m4", -0.3, GB[0], GATE_RES_X + 1.4, GB[1])
box("m4", GATE_RES_X + 0.6, GB[0], GATE_RES_X + 1.4, GA[1])
vias("v3", drainn_left, DB[0], -drainn_left, DB[1])
box("m4", drainn_left, DB[0], HBT_X[1] + 0.925, DB[1])

# GATE RESISTORS AND COUPLING CAPACITORS
for side in (-1, 1):
    x1 = side * GATE_RES_X - (GATE_W if side < 0 else 0.0)
    y1 = VGATE[1] + 0.6
    place(gate_cell, x1, y1)
    tap = sorted((side * (GATE_RES_X + 0.6), side * (GATE_RES_X + 1.4)))
    box("m1", tap[0], VGATE[0], tap[1], y1 - 0.13)
    stack(1, 3, tap[0], VGATE[0], tap[1], VGATE[1])
    box("m1", x1 + 0.02, y1 + GATE_L + 0.13, x1 + GATE_W - 0.02, y1 + GATE_L + 1.2)
    stack(1, 4, tap[0], y1 + GATE_L + 0.4, tap[1], y1 + GATE_L + 1.2)
    box("m4", tap[0], y1 + GATE_L + 0.4, tap[1], GA[1])
    stack(2, 4, tap[0], GA[0], tap[1], GA[1])

    edge = side * COUPLE_X
    place(couple_cell, edge - (COUPLE_SIDE if side < 0 else 0.0), COUPLE_Y)
    box("m5", tap[0], GA[0] - 0.2, edge, GA[1] + 0.2)
    vias("v4", tap[0], GA[0], tap[1], GA[1])

    x = side * INPUT_X
    box("tm1", x - 2.0, -12.0, x + 2.0, COUPLE_Y + 1.0)
    topvia(x, -11.0)
    vias("v4", x - 1.0, -11.8, x + 1.0, -10.2)
    label("m4", "clkinp" if side < 0 else "clkinn", x - 1.0, -11.8, x + 1.0, -10.2)
box("m3", -GATE_RES_X - 1.4, VGATE[0], VGATE_X + 1.0, VGATE[1])
vias("v3", VGATE_X, VGATE[0], VGATE_X + 1.0, VGATE[1])

# CASCODES
# The left pair (xcascodep) takes drainp from Metal3, the right one drainn from Metal4.
for side in (-1, 1):
    line = DA if side < 0 else DB
    for x in HBT_X:
        xc = side * x
        place(npn_cell, xc, CASCODE_Y, mirror=(side < 0))
        box("m2", xc - 0.925, line[0], xc + 0.925, CASCODE_Y + 0.77)
        vias("v2", xc - 0.925, line[0], xc + 0.925, line[1])
        if side > 0:
            vias("v3", xc - 0.925, line[0], xc + 0.925, line[1])
        vias("v1", xc - 0.925, CASCODE_Y + 1.01, xc + 0.925, CASCODE_Y + 2.2)
    box("m2", side * (HBT_X[0] - 0.925), CASCODE_Y + 1.3, side * (HBT_X[1] + 0.925), CASCODE_Y + 3.3)
box("m1", -HBT_X[1] - 0.975, CASCODE_Y - 1.6, 28.0, CASCODE_Y - 1.02)
box("m1", 27.2, CASCODE_Y - 1.8, 28.0, CASCODE_Y - 1.0)
stack(1, 3, 27.2, CASCODE_Y - 1.8, 28.0, CASCODE_Y - 1.0)
box("m3", 27.2, CASCODE_Y - 1.8, VCAS_X + 1.0, CASCODE_Y - 1.0)
vias("v3", VCAS_X, CASCODE_Y - 1.8, VCAS_X + 1.0, CASCODE_Y - 1.0)

# LOADS
load_y = CASCODE_Y + 4.8
for side in (-1, 1):
    x1 = side * LOAD_X - LOAD_W / 2
    place(load_cell, x1, load_y)
    box("m1", side * LOAD_X - 2.0, CASCODE_Y + 1.3, side * LOAD_X + 2.0, load_y - 0.13)
    vias("v1", side * LOAD_X - 2.0, CASCODE_Y + 1.3, side * LOAD_X + 2.0, CASCODE_Y + 3.3)
rail(RAIL2_Y)

# SINKS
# Each sink sits under the two followers that it carries, whose emitters drop straight
# onto its drain bar, so that the clock line to the pin carries no DC. Its sources are
# wide Metal1 stripes without risers, which would add 7 fF from the clock to vss.
place(tap_cell, -30.0, RAIL4_Y)
rail(RAIL4_Y)
sink_activ, _, _ = canvas.geometry(sink_cell)
sinks = {}
for side in (-1, 1):
    x = side * LOAD_X - sink_activ.width() / 2
    bars = mos(sink_cell, x, SINK_Y, mirror=(side < 0), source_width=0.16)
    sinks[side] = bars
    for metal in ("m1", "m2"):
        box(metal, bars["source"][0], RAIL4_Y + 0.5, bars["source"][2], bars["source"][1] + 0.4)
box("tgo", -LOAD_X - sink_activ.width() / 2 - 1.0, SINK_Y - 1.8, LOAD_X + sink_activ.width() / 2 + 1.0,
    SINK_Y + sink_activ.height() + 2.2)
box("m1", sinks[-1]["gate"][0], sinks[-1]["gate"][1], VBN_X + 1.0, sinks[-1]["gate"][3])
stack(1, 4, VBN_X, sinks[-1]["gate"][1] - 0.2, VBN_X + 1.0, sinks[-1]["gate"][3] + 0.2)

# FOLLOWERS AND CLOCK LINES
# Each side's load node climbs on Metal4 over the vdd and vss rails and the sink to the
# follower bases.
for side in (-1, 1):
    emitter_low, emitter_top = sinks[side]["drain"][1], sinks[side]["drain"][3]
    for x in HBT_X:
        xc = side * x
        place(npn_cell, xc, FOLLOWER_Y, mirror=(side < 0))
        box("m2", xc - 0.925, emitter_low, xc + 0.925, FOLLOWER_Y + 0.77)
        vias("v1", xc - 0.925, FOLLOWER_Y + 1.01, xc + 0.925, FOLLOWER_Y + 2.2)
    base = sorted((side * (HBT_X[0] - 0.975), side * (HBT_X[1] + 0.975)))
    box("m1", base[0], FOLLOWER_Y - 1.6, base[1], FOLLOWER_Y - 1.02)
    xl = side * LOAD_X
    stack(1, 4, xl - 0.4, FOLLOWER_Y - 2.0, xl + 0.4, FOLLOWER_Y - 1.02)
    stack(2, 4, xl - 0.4, CASCODE_Y + 1.35, xl + 0.4, CASCODE_Y + 2.15)
    box("m4", xl - 0.25, CASCODE_Y + 1.35, xl + 0.25, FOLLOWER_Y - 1.02)

    xk = side * CLOCK_X
    stack(2, 4, xk - 0.4, emitter_low, xk + 0.4, emitter_top)
    box("m4", xk - 0.4, emitter_low, xk + 0.4, TOP)
    label("m4", "clkn" if side < 0 else "clkp", xk - 0.4, TOP - 1.0, xk + 0.4, TOP)
rail(RAIL3_Y)

# BIAS DIVIDER
# xrbias3 rises from the vss rail to vgate, xrbias2 falls from there to vcascode and
# xrbias1 rises again to its vdd tap.
divider_y = RAIL1_Y + RAIL_H + 1.0
top = divider_y + BIAS_L[2]
low = top - BIAS_L[1]
starts = {0: low, 1: low, 2: divider_y}
for index, x in enumerate(DIVIDER_X):
    place(bias_cells[index], x, starts[index])
box("m1", DIVIDER_X[2] + 0.02, RAIL1_Y + 0.5, DIVIDER_X[2] + BIAS_W - 0.02, divider_y - 0.13)
box("m1", DIVIDER_X[2] + 0.02, top + 0.13, DIVIDER_X[1] + BIAS_W - 0.02, top + 1.3)
stack(1, 3, DIVIDER_X[2] + 0.1, top + 0.5, DIVIDER_X[1] + BIAS_W - 0.1, top + 1.3)
box("m3", DIVIDER_X[2] + 0.1, top + 0.5, VGATE_X + 1.0, top + 1.3)
vias("v3", VGATE_X, top + 0.5, VGATE_X + 1.0, top + 1.3)
box("m1", DIVIDER_X[1] + 0.02, low - 1.3, DIVIDER_X[0] + BIAS_W - 0.02, low - 0.13)
stack(1, 3, DIVIDER_X[1] + 0.1, low - 1.3, DIVIDER_X[0] + BIAS_W - 0.1, low - 0.5)
box("m3", DIVIDER_X[1] + 0.1, low - 1.3, VCAS_X + 1.0, low - 0.5)
vias("v3", VCAS_X, low - 1.3, VCAS_X + 1.0, low - 0.5)
vdd_tap = low + BIAS_L[0]
box("m1", DIVIDER_X[0] + 0.02, vdd_tap + 0.13, DIVIDER_X[0] + BIAS_W - 0.02, vdd_tap + 1.3)
stack(1, 3, DIVIDER_X[0] + 0.1, vdd_tap + 0.5, DIVIDER_X[0] + BIAS_W - 0.1, vdd_tap + 1.3)
box("m3", DIVIDER_X[0] + 0.1, vdd_tap + 0.5, VDD_X + SUPPLY_W, vdd_tap + 1.3)
vias("v3", VDD_X, vdd_tap + 0.5, VDD_X + SUPPLY_W, vdd_tap + 1.3)

# SUPPLY AND BIAS LINES ON THE RIGHT EDGE
# vss and vdd leave at the top edge, each through a pin as wide as its line.
lines = {"vss": (VSS_X, SUPPLY_W, RAIL1_Y, TOP, (RAIL1_Y, RAIL4_Y)),
         "vdd": (VDD_X, SUPPLY_W, 9.2, TOP, (RAIL2_Y, RAIL3_Y)),
         "vbn": (VBN_X, 1.0, tail["gate"][1] - 0.2, sinks[-1]["gate"][3] + 0.2, ()),
         "vgate": (VGATE_X, 1.0, -6.2, top + 1.3, ()),
         "vcascode": (VCAS_X, 1.0, -9.2, CASCODE_Y - 1.0, ())}
for name, (x, width, low, high, rails) in lines.items():
    box("m4", x, low, x + width, high)
    for y in rails:
        vias("v3", x, y, x + width, y + RAIL_H)
    if name in ("vss", "vdd", "vbn"):
        label("m4", name, x, high - 1.0, x + width, high)

canvas.write(OUTPUT)
