import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS  # noqa: E402

METALS = ("m1", "m2", "m3", "m4", "m5")
DEFAULT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def fail(message):
    print(f"wide space: {message}")
    sys.exit(2)


def rule_table(path):
    """(rule, space, width, run) in um for each metal, from the kit's rule table."""
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
        table = {}
        for metal in METALS:
            key = "M1" if metal == "m1" else "Mn"
            name = "M" + metal[1]
            table[metal] = [(f"{name}.{letter}", float(values[f"{key}_{letter}"]),
                             float(values[f"{key}_{letter}_w"]), float(values[f"{key}_{letter}_cr"]))
                            for letter in ("e", "f")]
        return table
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"can't read the rule table {path}: {error!r}")


def faults(metal, space, width, run, dbu):
    """Centres of the gaps under space, over a run longer than run, beside a line wider than width."""
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal

    # Shielding stays off, because the coincident edge of a line's own wide copy would shield every
    # pair (the kit's deck missed the lane drivers' M2.e faults this way). A pair with metal between is
    # dropped.
    pairs = metal.separation_check(wide, int(round(space / dbu)), False, pya.Region.Projection,
                                   None, int(round(run / dbu)) + 1, None, False)
    places = set()
    for pair in pairs.each():
        gap = pya.Region(pair.polygon(0))
        if (gap & metal).area() > 0:
            continue                    # another line lies between: the nearer one is measured
        box = pair.bbox()
        places.add((box.left, box.bottom, box.right, box.top))
    return sorted(((l + r) / 2 * dbu, (b + t) / 2 * dbu) for l, b, r, t in places)


def main(gds, rules_path):
    if not gds or not os.path.isfile(gds):
        fail(f"no layout at {gds!r}")
    table = rule_table(rules_path)
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"can't read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    total, drawn = 0, 0
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = pya.Region(top.begin_shapes_rec(index))
        region.merge()
        drawn += region.count()
        for rule, space, width, run in table[metal]:
            found = faults(region, space, width, run, layout.dbu)
            if found:
                total += len(found)
                where = ", ".join(f"({x:g}, {y:g})" for x, y in found)
                print(f"{top.name}/{rule}: {len(found)} at {where}")
    if drawn == 0:
        fail(f"{gds} holds no Metal1 to Metal5")
    print(f"wide space: {total} faults in {top.name}")
    sys.exit(1 if total else 0)


# M1.e, M1.f, Mn.e and Mn.f of the SG13G2 Process Layout Rules, on one GDS:
# klayout -zz -rd gds=FILE [-rd rules=JSON] -r layout/wide_space.py
# Exits 0 with no fault, 1 with faults, 2 when the layout or the rule table can't be read.
pdk = os.environ.get("PDK_ROOT", "")
main(globals().get("gds"), globals().get("rules") or os.path.join(pdk, DEFAULT_RULES))
