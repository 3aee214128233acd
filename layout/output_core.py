import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Canvas  # noqa: E402

OUTPUT = globals().get("output", "build/gds/output_core.gds")

canvas = Canvas("output_core")
layout, top, index = canvas.layout, canvas.top, canvas.index
box, vias, stack, label, place = canvas.box, canvas.vias, canvas.stack, canvas.label, canvas.place
geometry, mos = canvas.geometry, canvas.mos

unit_cell = canvas.pcell("nmos", w="32u", l="1u", ng=8)
gate_cells = {16: canvas.pcell("nmosHV", w="304u", l="0.5u", ng=32),
              4: canvas.pcell("nmosHV", w="76u", l="0.5u", ng=8),
              1: canvas.pcell("nmosHV", w="19u", l="0.5u", ng=2)}
tap_cell = canvas.pcell("ptap1", w="1u", l="40u")
npn_cell = canvas.npn()


# FLOORPLAN
UNIT_PITCH_X, UNIT_PITCH_Y = 14.0, 8.2
HBT_PITCH = 8.0
HBT_OFFSET = 4.4                                # first column centre from the axis
unit_activ, _, _ = geometry(unit_cell)
unit_width, unit_height = unit_activ.width(), unit_activ.height()

# Stage of each unit, 0 for a dummy
STAGE_MAP = [
    [0, 16, 16, 16, 0],
    [16, 4, 16, 4, 16],
    [16, 16, 1, 16, 16],
    [16, 4, 16, 4, 16],
    [0, 16, 16, 16, 0],
]
TRACKS = [                                      # sink tracks over each column, from its left edge
    [(16, 2.2)],
    [(16, 2.2), (4, 9.3)],
    [(16, 2.2), (16, 11.8), (1, 7.0)],
    [(16, 11.8), (4, 4.7)],
    [(16, 11.8)],
]
TRACK_WIDTH = 1.5

# TAIL ARRAY
# Every MOS here keeps its sources on bare Metal1 stripes, which carry at most 0.30 mA
# (0.36 mA allowed). Source risers beside the drains' would add about 40 fF to tail16 and
# 70 fF to sink16, and with them overshoot and ripple at the output.
array_left = -2.5 * UNIT_PITCH_X
array_right = 2.5 * UNIT_PITCH_X
array_bottom = 0.0
columns_of = {16: set(), 4: set(), 1: set()}
units = []
for row in range(5):
    for column in range(5):
        stage = STAGE_MAP[row][column]
        x = array_left + column * UNIT_PITCH_X + (UNIT_PITCH_X - unit_width) / 2
        y = array_bottom + row * UNIT_PITCH_Y + 1.5
        bars = mos(unit_cell, x, y, dummy=(stage == 0), source_width=0.16)
        units.append((row, column, stage, x, bars))
        if stage:
            columns_of[stage].add(column)
array_top = array_bottom + 5 * UNIT_PITCH_Y

# Edge taps and source lines
tap_x = {-1: array_left - 4.0, 1: array_right + 3.0}
for side, x in tap_x.items():
    place(tap_cell, x, array_bottom)

# Taps also run between the columns, so that every unit lies within the 20 um latch-up
# distance of a tie (LU.b).
for column in range(1, 5):
    place(tap_cell, array_left + column * UNIT_PITCH_X - 0.5, array_bottom)
for row in range(5):
    y = array_bottom + row * UNIT_PITCH_Y + 1.5
    box("m1", tap_x[-1] + 0.5, y - 1.3, tap_x[1] + 0.5, y - 0.5)

# vss strips and bar
tap_centres = [tap_x[-1] + 0.5, tap_x[1] + 0.5] + [array_left + column * UNIT_PITCH_X for column in range(1, 5)]
vss_bar = (tap_x[-1] - 0.5, array_bottom - 5.5, tap_x[1] + 1.5, array_bottom - 0.5)
stack(1, 3, *vss_bar)
label("m3", "vss", vss_bar[0], vss_bar[1], vss_bar[0] + 8.0, vss_bar[3])
for centre in tap_centres:
    box("m1", centre - 0.42, array_bottom - 0.5, centre + 0.42, array_bottom + 0.2)
    box("m3", centre - 1.0, vss_bar[1], centre + 1.0, array_bottom + 4 * UNIT_PITCH_Y + 1.0)
    for row in range(5):
        y = array_bottom + row * UNIT_PITCH_Y + 1.5
        stack(1, 3, centre - 0.9, y - 1.3, centre + 0.9, y - 0.45)

# vtail lines
vtail_x = {-1: array_left - 1.8, 1: array_right + 0.8}
for row in range(5):
    y = array_bottom + row * UNIT_PITCH_Y + 1.5 + unit_height
    box("m2", vtail_x[-1], y + 1.25, vtail_x[1] + 1.0, y + 1.75)
for row, column, stage, x, bars in units:
    if stage:
        gate_left, gate_bottom, gate_right, gate_top = bars["gate"]
        for cx in (gate_left + 1.0, (gate_left + gate_right) / 2, gate_right - 1.0):
            box("v1", cx - 0.095, gate_bottom + 0.105, cx + 0.095, gate_bottom + 0.295)
        box("m2", gate_left, gate_bottom - 0.05, gate_right, gate_top + 0.05)
for x in vtail_x.values():
    box("m2", x, array_bottom + 1.5 + unit_height + 1.25, x + 1.0, array_top - UNIT_PITCH_Y + 1.5 + unit_height + 1.75)
label("m2", "vtail", vtail_x[-1], array_bottom + 1.5 + unit_height + 1.25, vtail_x[-1] + 1.0,
      array_bottom + 1.5 + unit_height + 1.75)

# Sink bars and tracks
SINK_Y = {16: (array_top + 1.0, array_top + 4.0), 4: (array_top + 4.6, array_top + 6.0),
          1: (array_top + 6.6, array_top + 7.4)}
track_keepout = []
for row, column, stage, x, bars in units:
    if not stage:
        continue
    low, high = SINK_Y[stage]
    drain_bottom, drain_top = bars["drain"][1], bars["drain"][3]
    for track_stage, offset in TRACKS[column]:
        if track_stage != stage:
            continue
        track_left = array_left + column * UNIT_PITCH_X + offset - TRACK_WIDTH / 2
        vias("v2", track_left, drain_bottom, track_left + TRACK_WIDTH, drain_top)
        box("m3", track_left, drain_bottom, track_left + TRACK_WIDTH, high)
        vias("v2", track_left, low, track_left + TRACK_WIDTH, high)
        track_keepout.append((stage, track_left, track_left + TRACK_WIDTH))

# GATE ROW
# Each common-gate device is split into two halves mirrored about the axis, which LVS merges.
gate_y = array_top + 10.0
gate_edges = {1: 1.0, 4: 5.4, 16: 15.4}         # inner edge of each half from the axis
gate_bars = {}
for stage, cell in gate_cells.items():
    activ, _, _ = geometry(cell)
    for side in (-1, 1):
        inner = gate_edges[stage]
        x = inner if side > 0 else -inner - activ.width()
        gate_bars[(stage, side)] = mos(cell, x, gate_y, mirror=(side < 0), source_width=0.16)
gate_height = geometry(gate_cells[16])[0].height()
gate_outer = gate_edges[16] + geometry(gate_cells[16])[0].width()
box("tgo", -gate_outer - 1.0, gate_y - 1.8, gate_outer + 1.0, gate_y + gate_height + 2.2)
vcg_y = gate_y + gate_height + 1.3
box("m1", -gate_edges[16] - geometry(gate_cells[16])[0].width(), vcg_y,
    gate_edges[16] + geometry(gate_cells[16])[0].width(), vcg_y + 0.4)
label("m1", "vcg", -gate_edges[16] - geometry(gate_cells[16])[0].width(), vcg_y, -gate_edges[16] - 20.0, vcg_y + 0.4)


def spread(left, right, pitch, width=1.0, avoid=()):
    """Stub positions across a span at a given pitch, slid past any track that they would touch."""
    positions = []
    x = left + 0.3
    while x + width <= right - 0.3:
        if all(x + width + margin <= a or x >= b + margin for a, b, margin in avoid):
            positions.append(x)
            x += pitch
        else:
            x += 0.1
    return positions


# Gate row sources to sink bars
for stage, (low, high) in SINK_Y.items():
    reach = gate_edges[stage] + geometry(gate_cells[stage])[0].width()
    tracks = [(a, b) for s, a, b in track_keepout if s == stage]
    left = min([-reach] + [a for a, b in tracks])
    right = max([reach] + [b for a, b in tracks])
    box("m2", left, low, right, high)

# A stub avoids only the tracks that rise past its sink bar, and keeps 0.3 um from a track
# of its own net, which it would otherwise notch. The innermost stage 16 stubs take the
# tracks between the halves, near 3 mA each, so the source bar is widened on Metal2 to give
# every stub three rows of cuts.
SOURCE_STUB = {16: 2.3, 4: 2.3, 1: 1.0}
for (stage, side), bars in gate_bars.items():
    left, bottom, right, top_edge = bars["source"]
    vias("v1", left, bottom, right, top_edge)
    box("m2", left, bottom - 1.0, right, top_edge)
    low, high = SINK_Y[stage]
    avoid = [(a, b, 0.3 if s == stage else 0.6) for s, a, b in track_keepout if SINK_Y[s][1] > low - 0.3]
    width = SOURCE_STUB[stage]
    for x in spread(left, right, 3.0, width=width, avoid=avoid):
        box("m3", x, low, x + width, top_edge)
        vias("v2", x, low, x + width, high)
        vias("v2", x, bottom - 1.0, x + width, top_edge)

# STEERING AND CASCODE ROWS
TAIL_Y = {1: gate_y + gate_height + 2.5, 4: gate_y + gate_height + 4.1, 16: gate_y + gate_height + 6.3}
TAIL_HEIGHT = {1: 1.0, 4: 1.6, 16: 4.0}
steer_y = TAIL_Y[16] + TAIL_HEIGHT[16] + 4.4
cascode_y = steer_y + 8.0
STAGES = [1, 4, 4, 16, 16, 16, 16, 16, 16, 16, 16]  # columns from the axis outwards
PORTS = {1: ("d1p", "d1n"), 4: ("d4p", "d4n"), 16: ("d16p", "d16n")}

column_x = {}
for side in (-1, 1):
    for i, stage in enumerate(STAGES):
        column_x[(side, i)] = side * (HBT_OFFSET + i * HBT_PITCH)

for (side, i), xc in column_x.items():
    stage = STAGES[i]
    place(npn_cell, xc, steer_y, mirror=(side < 0))
    place(npn_cell, xc, cascode_y, mirror=(side < 0))

    # steering collector up to the cascode emitter
    vias("v1", xc - 0.925, steer_y + 1.01, xc + 0.925, steer_y + 2.2)
    box("m2", xc - 0.925, steer_y + 1.01, xc + 0.925, cascode_y + 0.77)

    # steering emitter down to its stage's tail bar
    tail_low = TAIL_Y[stage]
    box("m2", xc - 0.925, tail_low, xc + 0.925, steer_y + 0.77)
    vias("v2", xc - 0.925, tail_low, xc + 0.925, tail_low + TAIL_HEIGHT[stage])

    # cascode collector up to the output bar
    stack(1, 4, xc - 0.925, cascode_y + 1.01, xc + 0.925, cascode_y + 2.2)

# Mid bars
# The columns of a stage and side share one mid net, so that LVS merges them as m does.
for side in (-1, 1):
    for stage in (1, 4, 16):
        xs = [xc for (s, i), xc in column_x.items() if s == side and STAGES[i] == stage]
        for xc in xs:
            vias("v2", xc - 0.925, steer_y + 3.6, xc + 0.925, steer_y + 4.6)
        box("m3", min(xs) - 0.925, steer_y + 3.6, max(xs) + 0.925, steer_y + 4.6)

# Tail bars and drain stubs
tail_reach = {}
for stage in (1, 4, 16):
    tail_reach[stage] = max(abs(xc) for (side, i), xc in column_x.items() if STAGES[i] == stage) + 0.925
    box("m3", -tail_reach[stage], TAIL_Y[stage], tail_reach[stage], TAIL_Y[stage] + TAIL_HEIGHT[stage])
    if stage == 16:
        vias("v3", -tail_reach[stage], TAIL_Y[stage], tail_reach[stage], TAIL_Y[stage] + TAIL_HEIGHT[stage])
# No stub fits under the tail bars of the inner stages, so the drain bar is widened on Metal2
# to carry the inner part of each half (1.4 mA for stage 16) to its first stub.
for (stage, side), bars in gate_bars.items():
    left, bottom, right, top_edge = bars["drain"]
    box("m2", left, bottom, right, top_edge + 1.2)
    inner_limit = {1: 0.0, 4: tail_reach[1] + 0.6, 16: tail_reach[4] + 0.6}[stage]
    for x in spread(left, right, 2.0, width=1.3):
        if min(abs(x), abs(x + 1.3)) < inner_limit:
            continue
        box("m3", x, bottom, x + 1.3, TAIL_Y[stage] + TAIL_HEIGHT[stage])
        vias("v2", x, bottom, x + 1.3, top_edge + 1.2)

# Base bars
for side in (-1, 1):
    for stage in (1, 4, 16):
        xs = [xc for (s, i), xc in column_x.items() if s == side and STAGES[i] == stage]
        left, right = min(xs) - 0.975, max(xs) + 0.975
        name = PORTS[stage][0 if side < 0 else 1]
        box("m1", left, steer_y - 1.6, right, steer_y - 1.02)
        label("m1", name, left, steer_y - 1.6, left + 1.5, steer_y - 1.02)
outer = max(abs(x) for x in column_x.values()) + 0.975
box("m1", -outer, cascode_y - 1.6, outer, cascode_y - 1.02)
label("m1", "vcas", -outer, cascode_y - 1.6, -outer + 1.5, cascode_y - 1.02)

# Output bars
bar_low, bar_high = cascode_y + 1.01, cascode_y + 13.0
outer = max(abs(x) for x in column_x.values()) + 0.925
for side, name in ((-1, "outn"), (1, "outp")):
    x1, x2 = side * 0.8, side * outer
    box("m4", x1, bar_low, x2, bar_high)
    vias("v4", x1, bar_low + 2.0, x2, bar_high)
    label("m5", name, min(x1, x2), bar_high - 2.0, max(x1, x2), bar_high)

canvas.write(OUTPUT)
