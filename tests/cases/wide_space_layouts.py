import pya

# Boxes in um on the drawing layers
M1, M2, M3 = (8, 0), (10, 0), (30, 0)
CASES = {
    # Two 1.85 um straps, facing over 1.85 um
    "straps_0.225": [(M2, 0, 0, 1.85, 2), (M2, 0, 2.225, 1.85, 4)],
    "straps_0.24": [(M2, 0, 0, 1.85, 2), (M2, 0, 2.24, 1.85, 4)],
    # A 0.5 um line and a 0.2 um line 0.23 apart, in both orders
    "wide_under_narrow": [(M2, 0, 0, 3, 0.5), (M2, 0, 0.73, 3, 0.93)],
    "narrow_under_wide": [(M2, 0, 0, 3, 0.2), (M2, 0, 0.43, 3, 0.93)],
    # Lines of 0.38 and of exactly 0.39 um are not wide
    "both_0.38": [(M2, 0, 0, 3, 0.38), (M2, 0, 0.6, 3, 0.98)],
    "both_0.39": [(M2, 0, 0, 3, 0.39), (M2, 0, 0.62, 3, 1.01)],
    # A run of exactly 1.0 um is not more than 1.0 um
    "run_1.0": [(M2, 0, 0, 1.0, 1), (M2, 0, 1.225, 1.0, 2)],
    "run_1.01": [(M2, 0, 0, 1.01, 1), (M2, 0, 1.225, 1.01, 2)],
    # 0.35 um lines 0.21 apart: wide on Metal1 (over 0.3 um), not on Metal2
    "m1_0.21": [(M1, 0, 0, 3, 0.35), (M1, 0, 0.56, 3, 0.91)],
    "m1_0.22": [(M1, 0, 0, 3, 0.35), (M1, 0, 0.57, 3, 0.92)],
    "m2_0.21": [(M2, 0, 0, 3, 0.35), (M2, 0, 0.56, 3, 0.91)],
    # Two 12 um plates 0.5 apart over 12 um
    "plates": [(M3, 0, 0, 12, 12), (M3, 0, 12.5, 12, 24.5)],
    # A wide arm and a narrow arm of one polygon, 0.23 apart
    "notch": [(M2, 0, 0, 3, 0.5), (M2, 0, 0, 0.3, 0.93), (M2, 0, 0.73, 3, 0.93)],
    # A plate, a line 0.22 from it and a second line behind the first, 0.56 from the plate
    "shielded": [(M1, 0, 0, 12, 12), (M1, 0, 12.22, 12, 12.38), (M1, 0, 12.56, 12, 12.72)],
    # No metal at all
    "empty": [((1, 0), 0, 0, 1, 1)],
}


def write(path, boxes, second_top=False):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (number, datatype), x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(pya.DBox(x1, y1, x2, y2))
    if second_top:
        layout.create_cell("other").shapes(layout.layer(*M2)).insert(pya.DBox(0, 0, 1, 1))
    layout.write(path)


# klayout -zz -rd folder=DIR -r tests/cases/wide_space_layouts.py
# Each case goes to DIR/NAME.gds, and two_tops.gds has a second top cell.
for name, boxes in CASES.items():
    write(f"{folder}/{name}.gds", boxes)  # noqa: F821 (given by -rd)
write(f"{folder}/two_tops.gds", CASES["straps_0.24"], second_top=True)  # noqa: F821
