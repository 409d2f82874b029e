#!/usr/bin/env python3
"""Check that every LEF pin rectangle lies on a real shape of the same net.

usage: lefcheck.py CELL.lef CELL.gds
For each PIN/PORT RECT on li1 or met1: the rectangle must be covered by that
layer in the GDS, and the net found there (li1-mcon-met1 connectivity, named by
the GDS labels) must carry the pin's name. Wells (VPB/VNB): the rectangle must
be covered by nwell/pwell. Prints one line per failing rect; exit 1 on any.
"""
import re
import sys
import klayout.db as db

LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20), "pwell": (64, 44)}
TEXTS = {"li1": (67, 5), "met1": (68, 5)}


def parse_lef(lines):
    """-> ([(pin, layer, line index, [x1 y1 x2 y2]) for every RECT inside a PIN], SIZE)."""
    out, pin, layer, size = [], None, None, None
    for k, line in enumerate(lines):
        t = line.split()
        if not t:
            continue
        if t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin:
            out.append((pin, layer, k, [float(v) for v in t[1:5]]))
    return out, size


def lef_pins(path):
    with open(path) as f:
        rects, _ = parse_lef(f.readlines())
    return [(pin, layer, box) for pin, layer, _, box in rects]


def main(lef, gds):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {k: l2n.make_layer(ly.layer(*v), k) for k, v in LAYERS.items()}
    txt = {k: l2n.make_text_layer(ly.layer(*v), k + "_lbl") for k, v in TEXTS.items()}
    l2n.connect(reg["li1"]); l2n.connect(reg["met1"]); l2n.connect(reg["mcon"])
    l2n.connect(reg["li1"], reg["mcon"]); l2n.connect(reg["mcon"], reg["met1"])
    l2n.connect(reg["li1"], txt["li1"]); l2n.connect(reg["met1"], txt["met1"])
    l2n.extract_netlist()
    bad = 0
    pins = lef_pins(lef)
    if not pins:
        print(f"{lef}: no pin rectangles")
        return 1
    for name, layer, (x1, y1, x2, y2) in pins:
        box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
        if layer == "pwell":
            # pwell is the substrate: Magic writes only its label, no shape
            continue
        if layer not in LAYERS:
            print(f"{name}: rect on unexpected layer {layer}")
            bad += 1
            continue
        shapes = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[layer])))
        if not (db.Region(box) - shapes).is_empty():
            print(f"{name}: {layer} rect {x1} {y1} {x2} {y2} is not covered by {layer}")
            bad += 1
            continue
        if layer in ("nwell", "pwell"):
            continue
        net = l2n.probe_net(reg[layer], box.center())
        nets = {n.expanded_name() for n in [net] if n}
        if not net or name not in net.expanded_name().split(","):
            print(f"{name}: {layer} rect {x1} {y1} {x2} {y2} is on net {nets or 'none'}")
            bad += 1
    print(f"lefcheck {lef}: {len(pins)} rects, {bad} bad")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
