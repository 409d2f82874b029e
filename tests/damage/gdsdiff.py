#!/usr/bin/env python3
"""Geometry difference of two GDS files of one cell (all layers, flattened).

usage: gdsdiff.py A.gds B.gds
Prints one line per layer whose XOR is not empty: "L/D <area um2>", or
"identical".  Used to show that an undamaged copy equals the original and that
a damaged copy differs only on the layers the damage touched.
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


a, dbu = shapes(sys.argv[1])
b, _ = shapes(sys.argv[2])
diff = 0
for k in sorted(set(a) | set(b)):
    x = a.get(k, db.Region()) ^ b.get(k, db.Region())
    if not x.is_empty():
        diff += 1
        print("%d/%d %.4f" % (k[0], k[1], x.area() * dbu * dbu))
if not diff:
    print("identical")
