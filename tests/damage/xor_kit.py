#!/usr/bin/env python3
"""No Igdar cell is a copy of a kit cell: KLayout XOR on diffusion (65/20),
poly (66/20) and met1 (68/20) of every Igdar cell GDS against every cell of the
kit's GDS libraries, in all 8 orientations, aligned on the lower-left corner of
the three layers' bounding box.

usage: xor_kit.py ROOT [CELL ...]     (cells: build/cells/<cell>/<cell>.gds;
                                       default every build/cells/*/)
Pre-filter: per layer, the bounding-box size of the (oriented) Igdar cell must
equal the kit cell's; only those pairs are XORed.  A pair is EQUAL when all
three XORs are empty (and at least one layer is not empty).

Writes build/results/xor-kit.result ("IGDAR xor kit PASS|FAIL ...": PASS when
no Igdar cell equals a kit cell) and build/results/xor-selftest.result: one
kit cell is copied (as is, and mirrored) into build/damage/xor/ and put through
the same comparison, which must find that kit cell for both copies, and a copy
with one poly shape moved by 5 nm must find nothing.
"""
import glob
import os
import sys
import time
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (68, 20)]
SELFTEST_LIB = "sky130_fd_sc_hd"
SELFTEST_CELL = "sky130_fd_sc_hd__inv_1"


def kit_files():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    fs = sorted(glob.glob(os.path.join(pdk, "sky130A", "libs.ref", "*", "gds", "*.gds")))
    fs += sorted(glob.glob(os.path.join(pdk, "sky130_fd_sc_hdll", "gds", "*.gds")))
    return fs


def trans_list():
    # the 8 orientations of the square's symmetry group
    return [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


class Entry:
    """one cell: per-layer bounding boxes (nm) and, on demand, its regions"""

    def __init__(self, ly, cell, name, src):
        self.ly, self.cell, self.name, self.src = ly, cell, name, src
        self.scale = ly.dbu / 0.001  # to nm
        self.idx = [ly.find_layer(*l) for l in LAYERS]
        self.boxes = []
        for li in self.idx:
            b = cell.bbox(li) if li is not None else db.Box()
            self.boxes.append(None if b.empty() else self._nm(b))
        self._regs = None

    def _nm(self, b):
        s = self.scale
        return db.Box(round(b.left * s), round(b.bottom * s), round(b.right * s), round(b.top * s))

    def empty(self):
        return all(b is None for b in self.boxes)

    def regions(self):
        if self._regs is None:
            self._regs = []
            for li in self.idx:
                if li is None:
                    self._regs.append(db.Region())
                    continue
                r = db.Region(self.cell.begin_shapes_rec(li))
                if self.scale != 1:
                    r = r.transformed(db.ICplxTrans(self.scale))
                self._regs.append(r.merged())
        return self._regs

    def signature(self, t=None):
        """per-layer (w, h) after orientation t"""
        out = []
        for b in self.boxes:
            if b is None:
                out.append(None)
                continue
            bb = b.transformed(t) if t is not None else b
            out.append((bb.width(), bb.height()))
        return tuple(out)

    def union_box(self, t=None):
        u = db.Box()
        for b in self.boxes:
            if b is not None:
                u += b.transformed(t) if t is not None else b
        return u


def load_kit():
    kit = []
    layouts = []
    for f in kit_files():
        ly = db.Layout()
        ly.read(f)
        layouts.append(ly)
        for c in ly.each_cell():
            e = Entry(ly, c, c.name, f)
            if not e.empty():
                kit.append(e)
    return kit, layouts


def compare(ours, kit):
    """-> (matches [(our name, kit name, kit file, orientation)], candidates, xors)"""
    index = {}
    for k in kit:
        index.setdefault(k.signature(), []).append(k)
    matches, cands, xors = [], 0, 0
    for o in ours:
        if o.empty():
            continue
        for t in trans_list():
            for k in index.get(o.signature(t), []):
                cands += 1
                xors += 1
                ob, kb = o.union_box(t), k.union_box()
                shift = db.Trans(kb.left - ob.left, kb.bottom - ob.bottom) * t
                equal = True
                for ro, rk in zip(o.regions(), k.regions()):
                    if not (ro.transformed(shift) ^ rk).is_empty():
                        equal = False
                        break
                if equal:
                    matches.append((o.name, k.name, os.path.basename(k.src), str(t)))
    return matches, cands, xors


def result(root, step, what, ok, detail):
    line = "IGDAR %s %s %s %s" % (step, what, "PASS" if ok else "FAIL", detail)
    print(line)
    d = os.path.join(root, "build", "results")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "%s-%s.result" % (step, what)), "w") as f:
        f.write(line + "\n")


def ours_from(paths):
    out = []
    for p in paths:
        ly = db.Layout()
        ly.read(p)
        top = ly.top_cell()
        out.append(Entry(ly, top, top.name, p))
    return out


def selftest(root, kit):
    """copies of one kit cell must be found; a 5 nm nudge must not be"""
    src = [k for k in kit if k.name == SELFTEST_CELL and SELFTEST_LIB in os.path.basename(k.src)]
    if not src:
        return False, "kit cell %s not found" % SELFTEST_CELL
    k = src[0]
    d = os.path.join(root, "build", "damage", "xor")
    os.makedirs(d, exist_ok=True)
    files = {}
    for tag, t in (("copy", db.Trans()), ("mirrored", db.Trans(db.Trans.M0)), ("nudged", db.Trans())):
        ly = db.Layout()
        ly.dbu = k.ly.dbu
        c = ly.create_cell(SELFTEST_CELL)
        c.copy_tree(k.cell)
        c.flatten(True)
        if tag != "copy":
            c.transform(t)
        if tag == "nudged":
            li = ly.find_layer(66, 20)
            shapes = c.shapes(li)
            s = next(iter(shapes.each()))
            shapes.transform(s, db.Trans(0, round(0.005 / ly.dbu)))
        f = os.path.join(d, "%s_%s.gds" % (SELFTEST_CELL, tag))
        ly.write(f)
        files[tag] = f
    msgs, ok = [], True
    for tag, f in files.items():
        m, cands, xors = compare(ours_from([f]), kit)
        found = [x for x in m if x[1] == SELFTEST_CELL]
        want = tag != "nudged"
        good = bool(found) == want
        ok = ok and good
        msgs.append("%s %s: %s (%d candidates)" % (
            tag, "found" if found else "not found", "ok" if good else "WRONG", cands))
    return ok, "kit cell %s copied to build/damage/xor/: %s" % (SELFTEST_CELL, "; ".join(msgs))


def main(argv):
    root = os.path.abspath(argv[1])
    cells = argv[2:]
    if not cells:
        cells = sorted(os.path.basename(p) for p in glob.glob(os.path.join(root, "build", "cells", "*")))
    paths = [os.path.join(root, "build", "cells", c, c + ".gds") for c in cells]
    missing = [p for p in paths if not os.path.exists(p)]
    t0 = time.time()
    kit, layouts = load_kit()
    ok, det = selftest(root, kit)
    result(root, "xor", "selftest", ok, det)
    if missing:
        result(root, "xor", "kit", False, "no GDS: " + ", ".join(missing))
        return 0
    ours = ours_from(paths)
    matches, cands, xors = compare(ours, kit)
    det = "%d Igdar cells x %d kit cells (%d GDS files) x 8 orientations on 65/20 66/20 68/20: %d bbox candidates, %d XORed, " % (
        len(ours), len(kit), len(kit_files()), cands, xors)
    if matches:
        det += "EQUAL: " + "; ".join("%s = %s (%s, %s)" % m for m in matches[:5])
    else:
        det += "no cell equals a kit cell"
    det += " [%.1f s]" % (time.time() - t0)
    result(root, "xor", "kit", not matches, det)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
