"""Drawing primitives on IHP SG13G2 shared by the block scripts: boxes, via arrays, pins and kit devices."""
import math
import os
import pya

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
VIA_BELOW = {"v1": "m1", "v2": "m2", "v3": "m3", "v4": "m4"}
VIA_ABOVE = {"v1": "m2", "v2": "m3", "v3": "m4", "v4": "m5"}


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, via, x1, y1, x2, y2, metals=True):
        """Fill a box with cuts of one via layer, and with both metals unless told not to."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if metals:
            self.box(VIA_BELOW[via], x1, y1, x2, y2)
            self.box(VIA_ABOVE[via], x1, y1, x2, y2)
        # Cuts sit on one global grid, so that arrays which overlap share their cuts.
        size, pitch, margin = 0.19, 0.48, 0.06
        first_x = math.ceil((x1 + margin) / pitch) * pitch
        first_y = math.ceil((y1 + margin) / pitch) * pitch
        columns = int((x2 - margin - size - first_x) // pitch) + 1
        rows = int((y2 - margin - size - first_y) // pitch) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no {via} cut fits in ({x1}, {y1}; {x2}, {y2})")
        for i in range(columns):
            for j in range(rows):
                x = round(first_x + i * pitch, 3)
                y = round(first_y + j * pitch, 3)
                self.box(via, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        order = ["v1", "v2", "v3", "v4"]
        for via in order[low - 1:high - 1]:
            self.vias(via, x1, y1, x2, y2)

    def label(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(
            pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, cell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # DEVICE CELLS
    # PCells are made one at a time and turned into static cells, so that the GDS holds
    # plain geometry and no library proxies.
    def pcell(self, name, **params):
        variant = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        self.layout.delete_cell(variant.cell_index())
        return static

    def npn(self):
        """The kit's fixed npn13G2 cell, which passes the DRC deck where the generator's does not."""
        library = pya.Layout()
        library.read(PR_GDS)
        cell = self.layout.create_cell("npn13G2")
        cell.copy_tree(library.cell("npn13G2"))
        return cell

    def geometry(self, cell):
        """Activ box, M1 stripes and gate fingers of a MOS PCell, in um."""
        dbu = self.layout.dbu
        activ = pya.Region(cell.begin_shapes_rec(self.index["activ"])).bbox().to_dtype(dbu)
        m1 = pya.Region(cell.begin_shapes_rec(self.index["m1"]))
        m1.merge()
        stripes = sorted((p.bbox().to_dtype(dbu) for p in m1.each()), key=lambda b: b.left)
        poly = pya.Region(cell.begin_shapes_rec(self.index["poly"]))
        poly.merge()
        gates = sorted((p.bbox().to_dtype(dbu) for p in poly.each()), key=lambda b: b.left)
        return activ, stripes, gates

    def mos(self, cell, x, y, mirror=False, dummy=False, riser=0.3, stacked=False, source_width=None):
        """Place a MOS with its sources on an M1 and M2 bar below, drains on an M2 bar above and
        gates on a poly and M1 bar above that. Stacked risers and bars add Metal3 over the Metal2.
        With source_width the sources are plain Metal1 stripes of that width, without risers.
        Returns the bars in absolute um."""
        box = self.box
        activ, stripes, gates = self.geometry(cell)
        width, height = activ.width(), activ.height()
        self.place(cell, x + (width if mirror else 0), y, mirror)

        def fx(u):
            return x + (width - u if mirror else u)

        left, right = fx(stripes[0].left), fx(stripes[-1].right)
        left, right = min(left, right), max(left, right)
        source_bar = (left, y - 1.25, right, y - 0.45)
        box("m1", *source_bar)

        gate_left = min(fx(gates[0].left), fx(gates[-1].right))
        gate_right = max(fx(gates[0].left), fx(gates[-1].right))
        gate_bar = (gate_left, y + height + 1.3, gate_right, y + height + 1.7)
        for gate in gates:
            box("poly", fx(gate.left), y + height, fx(gate.right), y + height + 1.7)
        box("poly", *gate_bar)
        count = max(1, int((gate_right - gate_left - 0.14 + 0.2) // 0.36))
        start = (gate_left + gate_right) / 2 - (count * 0.36 - 0.2) / 2
        for i in range(count):
            cx = start + i * 0.36
            box("cont", cx, y + height + 1.42, cx + 0.16, y + height + 1.58)
        box("m1", *gate_bar)

        if dummy:
            # Every terminal of a dummy goes to vss, so LVS drops it as a shorted device.
            for stripe in stripes:
                box("m1", fx(stripe.left), y - 0.6, fx(stripe.right), y)
            box("m1", gate_right + 0.6, y - 1.25, gate_right + 0.9, y + height + 1.7)
            box("m1", gate_right - 0.1, y + height + 1.3, gate_right + 0.9, y + height + 1.7)
            return {"source": source_bar, "gate": gate_bar, "drain": None, "cuts": 0}

        # RISERS
        # Every stripe gets a Metal2 riser with a Via1 cut each 0.5 um, so that the Metal1
        # stripe carries only the current between two cuts. Sources fall to the bar below,
        # drains rise to the bar above.
        cuts = int((height - 0.6 + 0.31) // 0.5)
        half = riser / 2
        overhang = max(0.0, half - 0.08, (source_width or 0.0) / 2 - 0.08)
        left, right = left - overhang, right + overhang
        source_bar = (left, y - 1.25, right, y - 0.45)
        metals = ("m2", "m3") if stacked else ("m2",)
        for position, stripe in enumerate(stripes):
            cx = (fx(stripe.left) + fx(stripe.right)) / 2
            if position % 2 == 0 and source_width:
                box("m1", cx - source_width / 2, y - 0.6, cx + source_width / 2, y + height)
                continue
            if position % 2 == 0:
                box("m1", cx - half, y - 0.6, cx + half, y + height)
                low, high = y - 1.25, y + height - 0.2
            else:
                box("m1", cx - half, y, cx + half, y + height)
                low, high = y + 0.2, y + height + 1.0
            for metal, via in zip(metals, ("v1", "v2")):
                box(metal, cx - half, low, cx + half, high)
                for i in range(cuts):
                    box(via, cx - 0.095, y + 0.3 + i * 0.5, cx + 0.095, y + 0.49 + i * 0.5)
        drain_bar = (left, y + height + 0.2, right, y + height + 1.0)
        box("m2", *drain_bar)
        self.vias("v1", *source_bar)
        if stacked:
            self.vias("v2", *source_bar)
            self.vias("v2", *drain_bar)
        return {"source": source_bar, "gate": gate_bar, "drain": drain_bar, "cuts": cuts}

    def write(self, output):
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
        print(f"wrote {output}: {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")
