#!/usr/bin/env python3
"""Geometry difference of two GDS files of one cell (all layers, flattened).

usage: gdsdiff.py A.gds B.gds [--gap L/D ...]
Prints one line per layer whose XOR is not empty: "L/D <area um2>", or
"identical".  Used to show that an undamaged copy equals the original and that
a damaged copy differs only on the layers the damage touched.
--gap L/D: also "gap L/D <um>", the distance from what B adds on that layer
to the nearest other shape of the layer in B (the gap a stretched edge left;
"gap L/D none" when B adds nothing or no other shape is within 1 um).
"""
import sys
import klayout.db as db


def shapes(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r.merged()
    return out, ly.dbu


args = [x for x in sys.argv[1:]]
gaps = []
while "--gap" in args:
    k = args.index("--gap")
    gaps.append(tuple(int(v) for v in args[k + 1].split("/")))
    del args[k:k + 2]
a, dbu = shapes(args[0])
b, _ = shapes(args[1])
diff = 0
for k in sorted(set(a) | set(b)):
    x = a.get(k, db.Region()) ^ b.get(k, db.Region())
    if not x.is_empty():
        diff += 1
        print("%d/%d %.4f" % (k[0], k[1], x.area() * dbu * dbu))
if not diff:
    print("identical")
for k in gaps:
    bk = b.get(k, db.Region())
    added = bk - a.get(k, db.Region())
    others = bk.not_interacting(added)
    pairs = added.separation_check(others, int(round(1.0 / dbu)))
    ds = [ep.distance() for ep in pairs.each()]
    print("gap %d/%d %s" % (k[0], k[1], "%.4f" % (min(ds) * dbu) if ds else "none"))
