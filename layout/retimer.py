import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Canvas  # noqa: E402

OUTPUT = globals().get("output", "build/gds/retimer.gds")

# DEVICE SIZES
# Each line beside its schematic device in circuits/retimer.sp (master and slave alike
# where only the master's is named).
MASTER_LOAD_W, MASTER_LOAD_L = 3.0, 0.75        # xmasterloadp rppd w=3u l=0.75u
SLAVE_LOAD_W, SLAVE_LOAD_L = 3.0, 0.75          # xslaveloadp rppd w=3u l=0.75u
MASTER_BLEED_W, MASTER_BLEED_L = 1.0, 0.7      # xmasterbleed rppd w=1u l=0.7u
SLAVE_BLEED_W, SLAVE_BLEED_L = 1.0, 1.66       # xslavebleed rppd w=1u l=1.66u
TAIL_W, TAIL_L, TAIL_NG = 100.0, 0.5, 10        # xmastertail sg13_hv_nmos w=100u l=0.5u ng=10

canvas = Canvas("retimer")
box, vias, stack, label, place, mos = canvas.box, canvas.vias, canvas.stack, canvas.label, canvas.place, canvas.mos

npn_cell = canvas.npn()
tail_cell = canvas.pcell("nmosHV", w=f"{TAIL_W / 2}u", l=f"{TAIL_L}u", ng=TAIL_NG // 2)
tap_cell = canvas.pcell("ptap1", w="60u", l="1u")

# FLOORPLAN
# x from the block's axis, y from the bottom of a latch. The left half holds the
# collectors that the left load pulls up, the right half its mirror image.
LATCH_X = (4.0, 12.0)                           # latch pair copies
MASTER_DATA_X = (20.0,)                         # xmasterdatap m=1
SLAVE_DATA_X = (20.0, 28.0)                     # xslavedatap m=2
CLOCK_X = 8.0                                   # clock pair, and the tail halves under it
LOAD_X = 16.0
PORT_X = 24.0                                   # data in, master to slave, q out
CROSS_X = 8.0                                   # latch pair base taps
CROSS_TAP_X = 10.0                              # collector taps of the cross-coupling

TAIL_Y = 3.5
CLOCK_Y = 20.5
MAIN_Y = CLOCK_Y + SLAVE_BLEED_L + 8.24          # the longer bleed's pSD 0.6 um under the main row's
RAIL = 1.5                                      # vdd and vss rails, 3 mA on Metal2 or Metal3 alone
SUPPLY = 3.0                                    # vertical vdd and vss lines, 6 mA on Metal4
RAIL_LEFT, RAIL_RIGHT = -31.0, 39.2
CLOCK_EDGE_X = {"upper": -34.4, "lower": -32.9}  # left edge of the vertical clock lines
VBN_X, VDD_X, VSS_X = 31.0, 32.6, 36.2          # left edge of the vertical lines on the right

tail_activ, _, _ = canvas.geometry(tail_cell)
tail_width, tail_height = tail_activ.width(), tail_activ.height()
LOAD_Y = MAIN_Y + 4.8


def pad(x, y, half=0.4):
    return (x - half, y - half, x + half, y + half)


def latch(y0, load_w, load_l, bleed_w, bleed_l, data_x):
    """One CML latch, mirrored about x = 0. Returns its connection points."""
    points = {}
    load_cell = canvas.pcell("rppd", w=f"{load_w}u", l=f"{load_l}u")
    bleed_cell = canvas.pcell("rppd", w=f"{bleed_w}u", l=f"{bleed_l}u")

    # Substrate tie and vss rail
    place(tap_cell, -30.0, y0)
    stack(1, 3, RAIL_LEFT, y0, RAIL_RIGHT, y0 + RAIL)

    # TAIL
    # Two halves under the clock pair, which LVS merges into the schematic's one device.
    halves = []
    for side in (-1, 1):
        x = side * CLOCK_X - tail_width / 2
        halves.append(mos(tail_cell, x, y0 + TAIL_Y, mirror=(side < 0)))
    box("tgo", -CLOCK_X - tail_width / 2 - 1.0, y0 + TAIL_Y - 1.8,
        CLOCK_X + tail_width / 2 + 1.0, y0 + TAIL_Y + tail_height + 2.2)
    source_low = halves[0]["source"][1]
    box("m1", -CLOCK_X - tail_width / 2, y0 + 0.5, CLOCK_X + tail_width / 2, source_low + 0.4)
    gate_low, gate_high = halves[0]["gate"][1], halves[0]["gate"][3]
    box("m1", halves[0]["gate"][0], gate_low, VBN_X + 1.0, gate_high)
    stack(1, 4, VBN_X, gate_low - 0.2, VBN_X + 1.0, gate_high + 0.2)
    drain_low, drain_high = halves[0]["drain"][1], halves[0]["drain"][3]
    box("m2", halves[0]["drain"][0], drain_low, halves[1]["drain"][2], drain_high)

    # CLOCK PAIR
    # The left device feeds the data pair's emitters, the right one the latch pair's.
    yc = y0 + CLOCK_Y
    lines = {"upper": (yc - 3.0, yc - 2.2), "lower": (yc - 4.4, yc - 3.6)}
    for side, line in ((-1, "upper"), (1, "lower")):
        xc = side * CLOCK_X
        place(npn_cell, xc, yc, mirror=(side < 0))
        box("m2", xc - 0.925, drain_low, xc + 0.925, yc + 0.77)
        vias("v1", xc - 0.925, yc + 1.01, xc + 0.925, yc + 2.2)

        low, high = lines[line]
        stub = sorted((xc + side * 1.9, xc + side * 2.7))
        box("m1", min(stub[0], xc - 0.975), yc - 1.6, max(stub[1], xc + 0.975), yc - 1.02)
        box("m1", stub[0], low, stub[1], yc - 1.02)
        stack(1, 3, stub[0], low, stub[1], high)
        box("m3", CLOCK_EDGE_X["upper"], low, CLOCK_X + 2.7, high)
    points["clock"] = lines

    # Emitter bars, with the bleed between them on the axis
    latch_bar = (yc + 2.6, yc + 3.4)
    bleed_y = latch_bar[1] + 0.3
    # A single data copy carries the whole tail, so its bar takes two rows of Via2.
    data_height = 0.8 if len(data_x) > 1 else 1.3
    data_bar = (bleed_y + bleed_l + 0.05, bleed_y + bleed_l + 0.05 + data_height)
    box("m3", -LATCH_X[1] - 0.925, latch_bar[0], LATCH_X[1] + 0.925, latch_bar[1])
    box("m3", -max(data_x) - 0.925, data_bar[0], max(data_x) + 0.925, data_bar[1])
    place(bleed_cell, -bleed_w / 2, bleed_y)
    bleed_left, bleed_right = -bleed_w / 2 + 0.02, bleed_w / 2 - 0.02
    stack(1, 3, bleed_left, latch_bar[0], bleed_right, latch_bar[1])
    box("m1", bleed_left, latch_bar[1], bleed_right, bleed_y - 0.13)
    stack(1, 3, bleed_left, data_bar[0], bleed_right, data_bar[1])
    box("m1", bleed_left, bleed_y + bleed_l + 0.13, bleed_right, data_bar[0])

    # Clock collectors up to their bars
    # The landings are twice a cell wide, so that their Via2 cuts carry the whole tail
    # while the clock is held.
    box("m2", -CLOCK_X - 0.925, yc + 1.01, -CLOCK_X + 0.925, data_bar[1])
    vias("v2", -CLOCK_X - 1.9, data_bar[0], -CLOCK_X + 1.9, data_bar[1])
    box("m2", CLOCK_X - 0.925, yc + 1.01, CLOCK_X + 0.925, latch_bar[1])
    vias("v2", CLOCK_X - 1.9, latch_bar[0], CLOCK_X + 1.9, latch_bar[1])

    # MAIN ROW
    # Latch pair next to the axis, data pair outside it; each side's four collectors
    # share one net.
    ym = y0 + MAIN_Y
    for side in (-1, 1):
        for xs, bar in ((LATCH_X, latch_bar), (data_x, data_bar)):
            for x in xs:
                xc = side * x
                place(npn_cell, xc, ym, mirror=(side < 0))
                box("m2", xc - 0.925, bar[0], xc + 0.925, ym + 0.77)
                vias("v2", xc - 0.925, bar[0], xc + 0.925, bar[1])
                vias("v1", xc - 0.925, ym + 1.01, xc + 0.925, ym + 2.2)
            reach = max(xs[-1] + 0.975, PORT_X + 0.4) if xs is data_x else xs[-1] + 0.975
            base = sorted((side * (xs[0] - 0.975), side * reach))
            box("m1", base[0], ym - 1.6, base[1], ym - 1.02)
        box("m2", side * (LATCH_X[0] - 0.925), ym + 1.3, side * (max(data_x[-1], PORT_X) + 0.925), ym + 2.2)

        # Base taps between the copies
        for x in (CROSS_X, PORT_X):
            box("m1", side * x - 0.4, ym - 1.6, side * x + 0.4, ym + 0.4)

    # Cross-coupling
    # Left collectors cross on Metal3 to the right latch base, right collectors on
    # Metal4 to the left one.
    collector = (ym + 1.35, ym + 2.15)
    stack(2, 3, -CROSS_TAP_X - 0.4, collector[0], -CROSS_TAP_X + 0.4, collector[1])
    box("m3", -CROSS_TAP_X - 0.4, collector[0], CROSS_X + 0.4, collector[1])
    stack(1, 3, *pad(CROSS_X, ym))
    box("m3", CROSS_X - 0.4, ym - 0.4, CROSS_X + 0.4, collector[1])
    stack(2, 4, CROSS_TAP_X - 0.4, collector[0], CROSS_TAP_X + 0.4, collector[1])
    box("m4", -CROSS_X - 0.4, collector[0], CROSS_TAP_X + 0.4, collector[1])
    stack(1, 4, *pad(-CROSS_X, ym))
    box("m4", -CROSS_X - 0.4, ym - 0.4, -CROSS_X + 0.4, collector[1])

    # Data bases and collectors on Metal4 at the port columns
    for side in (-1, 1):
        stack(1, 4, *pad(side * PORT_X, ym))
        stack(2, 4, side * PORT_X - 0.4, collector[0], side * PORT_X + 0.4, collector[1])
    points["base"] = ym
    points["collector"] = collector

    # LOADS
    # Each load reaches its collector bar through a Metal2 pad as tall as its Metal1 lead,
    # because the one row of Via1 that fits on the bar carries less than the load's 2 mA.
    load_y = y0 + LOAD_Y
    load_top = load_y + load_l + 0.43
    for side in (-1, 1):
        x1 = side * LOAD_X - load_w / 2
        place(load_cell, x1, load_y)
        vias("v1", x1 + 0.02, ym + 1.3, x1 + load_w - 0.02, load_y - 0.13)
    stack(1, 3, RAIL_LEFT, load_top - 0.3, RAIL_RIGHT, load_top - 0.3 + RAIL)
    points["vdd"] = (load_top - 0.3, load_top - 0.3 + RAIL)
    points["vss"] = (y0, y0 + RAIL)
    points["vbn"] = (gate_low - 0.2, gate_high + 0.2)
    return points


# MASTER AND SLAVE
master = latch(0.0, MASTER_LOAD_W, MASTER_LOAD_L, MASTER_BLEED_W, MASTER_BLEED_L, MASTER_DATA_X)
slave = latch(master["vdd"][1] + 0.5, SLAVE_LOAD_W, SLAVE_LOAD_L, SLAVE_BLEED_W, SLAVE_BLEED_L, SLAVE_DATA_X)

# Master to slave, data in below, q out above
for side in (-1, 1):
    x1, x2 = side * PORT_X - 0.4, side * PORT_X + 0.4
    box("m4", x1, master["collector"][0], x2, slave["base"] + 0.4)
    box("m4", x1, -1.5, x2, master["base"] + 0.4)
    label("m4", "dp" if side < 0 else "dn", x1, -1.5, x2, -0.5)
    top = slave["vdd"][1] + 1.5
    box("m4", x1, slave["collector"][0], x2, top)
    label("m4", "qp" if side < 0 else "qn", x1, top - 1.0, x2, top)

# Clock lines from the spine side
# The master's data side takes clkn and the slave's clkp, so each clock net meets one
# upper and one lower line.
edges = {"clkn": CLOCK_EDGE_X["lower"], "clkp": CLOCK_EDGE_X["upper"]}
ends = {"clkn": (master["clock"]["upper"], slave["clock"]["lower"]),
        "clkp": (master["clock"]["lower"], slave["clock"]["upper"])}
for name, x in edges.items():
    low = min(line[0] for line in ends[name])
    high = max(line[1] for line in ends[name])
    box("m4", x, low, x + 0.8, high)
    for line in ends[name]:
        vias("v3", x, line[0], x + 0.8, line[1])
    label("m4", name, x, low, x + 0.8, low + 1.0)

# Bias and supply lines on the right edge
low, high = master["vbn"][0], slave["vbn"][1]
box("m4", VBN_X, low, VBN_X + 1.0, high)
label("m4", "vbn", VBN_X, low, VBN_X + 1.0, master["vbn"][1])
for name, x in (("vdd", VDD_X), ("vss", VSS_X)):
    low = min(master[name][0], slave[name][0])
    high = max(master[name][1], slave[name][1])
    box("m4", x, low, x + SUPPLY, high)
    for latch_points in (master, slave):
        vias("v3", x, latch_points[name][0], x + SUPPLY, latch_points[name][1])
    label("m4", name, x, low, x + SUPPLY, low + 1.0)

canvas.write(OUTPUT)
