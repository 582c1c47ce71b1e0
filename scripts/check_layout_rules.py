#!/usr/bin/env python3
"""Two of the kit's front-end rules that the sign-off's DRC deck does not run, on each block's GDS.

    lvtn.4b   lvtn encloses every gate (diffusion under poly) that it marks by 0.18 um
    licon.15  npc encloses every poly contact (licon over poly) by 0.1 um

The rules and values are the kit's (periphery rules, as coded in its KLayout deck sky130A.lydrc, where
they sit in the front-end section). Each file is flattened from its top cell. A missing file or top
cell, or a violation, ends with exit status 1; each violation is printed with its place in um.

    check_layout_rules.py build/layout/coifa_core.gds [...]
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from devices import GDS  # noqa: E402

LAYERS = ("diff", "poly", "licon", "npc", "lvtn")
# rule, the enclosing layer, the enclosed shapes (as a function of the layers), minimum enclosure (um),
# and whether only shapes that touch the enclosing layer are its (lvtn marks some gates; every poly
# contact needs npc)
RULES = (
    ("lvtn.4b", "lvtn", lambda r: r["diff"] & r["poly"], 0.18, True),
    ("licon.15", "npc", lambda r: r["licon"] & r["poly"], 0.10, False),
)
SHOWN = 5


def regions(path):
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
    out = {}
    for name in LAYERS:
        index = ly.find_layer(*GDS[name])
        out[name] = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        out[name].merge()
    return ly.dbu, tops[0].name, out


def main(paths):
    if not paths:
        raise SystemExit("usage: check_layout_rules.py GDS [...]")
    failed = False
    for path in paths:
        dbu, top, r = regions(path)
        for rule, outer, inner, enc, marked_only in RULES:
            shapes = inner(r)
            pairs = r[outer].enclosing_check(shapes, round(enc / dbu), False, db.Metrics.Euclidian)
            # a shape of the rule that the enclosing layer only partly covers, or not at all, is no enclosure
            # either
            own = shapes.interacting(r[outer]) if marked_only else shapes
            outside = own.not_inside(r[outer])
            n = pairs.count() + outside.count()
            places = [f"({p.first.p1.x * dbu:.3f}, {p.first.p1.y * dbu:.3f})" for p in pairs.each()][:SHOWN]
            places += [f"({b.bbox().left * dbu:.3f}, {b.bbox().bottom * dbu:.3f})"
                       for b in outside.each()][:SHOWN - len(places)]
            print(f"{top} {rule}: {n} violations of {enc} um, {shapes.count()} shapes checked"
                  + (f", at {', '.join(places)}" + (" and more" if n > SHOWN else "") if n else ""))
            failed |= n > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
