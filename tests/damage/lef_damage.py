#!/usr/bin/env python3
"""LEF damage: move each pin of one cell off its shape; scripts/lefcheck.py must fail.

usage: lef_damage.py CELL.lef CELL.gds OUTDIR [--grid G] [--noop]

Variants, per pin (VNB excepted: its pwell rect has no GDS shape, lefcheck
skips it by design):
  off_<PIN>   every RECT of the pin translated by the first of (0,-0.37k),
              (0,+0.37k), (-0.48k,0), (+0.48k,0), k = 1..6 (track pitches) that
              keeps the pin within the cell (rails: within half a rail) and
              puts at least one RECT off the same-layer shape it was on;
  onto_<P>_<Q> one li1/met1 RECT of the pin centred on a RECT of another pin Q
              whose shape covers it entirely: covered, but on the wrong net
              (only when such a place exists);
  nudge_<P>   every RECT of the pin translated by one grid step G (the rule
              table's grid, 5 nm): the first of down, up, left, right that puts
              a RECT off the shape it lay on, just past the check's limit;
  zero_<P>    the same RECTs written again moved by 0 nm (just inside it:
              lefcheck must pass);
plus "control": the LEF copied unchanged (lefcheck must pass).
Each damaged LEF is written to OUTDIR/<variant>.lef and checked with
lefcheck.main() (the same code as `python3 scripts/lefcheck.py LEF GDS`), in this
one process.  Prints "VARIANT <name> <exit> {<desc>} {<lefcheck first line>}".
"""
import contextlib
import importlib.util
import io
import os
import sys
import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
spec = importlib.util.spec_from_file_location("lefcheck", os.path.join(ROOT, "scripts", "lefcheck.py"))
lefcheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lefcheck)


def moved(lines, rects, dx, dy):
    new = list(lines)
    for _, _, k, (x1, y1, x2, y2) in rects:
        ind = lines[k][:len(lines[k]) - len(lines[k].lstrip())]
        new[k] = "%sRECT %.3f %.3f %.3f %.3f ;\n" % (ind, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    return new


def main(lef, gds, outdir, noop, grid):
    lines = open(lef).readlines()
    rects, size = lefcheck.parse_lef(lines)
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    dbu = ly.dbu
    regs = {}

    def reg(layer):
        if layer not in regs:
            li = ly.find_layer(*lefcheck.LAYERS[layer]) if layer in lefcheck.LAYERS else None
            regs[layer] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        return regs[layer]

    def box(r, dx=0.0, dy=0.0):
        x1, y1, x2, y2 = r
        return db.Box(round((x1 + dx) / dbu), round((y1 + dy) / dbu), round((x2 + dx) / dbu), round((y2 + dy) / dbu))

    W, H = size
    inside = db.Box(0, round(-0.24 / dbu), round(W / dbu), round((H + 0.24) / dbu))

    def off_shape(prs, dx, dy):
        """some moved rect is not covered by the shape its original lay on"""
        for _, layer, _, r in prs:
            own = reg(layer).interacting(db.Region(box(r)))
            if not (db.Region(box(r, dx, dy)) - own).is_empty():
                return True
        return False

    pins = []
    for p, *_ in rects:
        if p not in pins:
            pins.append(p)
    variants = []
    for p in pins:
        prs = [x for x in rects if x[0] == p]
        if p == "VNB" or all(x[1] == "pwell" for x in prs):
            continue
        cands = []
        for k in range(1, 7):
            cands += [(0.0, -0.37 * k), (0.0, 0.37 * k), (-0.48 * k, 0.0), (0.48 * k, 0.0)]
        for dx, dy in cands:
            if not all(inside.contains(box(r, dx, dy).p1) and inside.contains(box(r, dx, dy).p2) for _, _, _, r in prs):
                continue
            if off_shape(prs, dx, dy):
                variants.append(("off_%s" % p, "pin %s moved by (%.2f, %.2f) um, off its shape" % (p, dx, dy), moved(lines, prs, dx, dy)))
                break
        else:
            variants.append(("off_%s" % p, "pin %s: no translation off its shape found" % p, None))
        # one grid step: the smallest move a LEF can make, and no move at all
        for dx, dy in ((0.0, -grid), (0.0, grid), (-grid, 0.0), (grid, 0.0)):
            if off_shape(prs, dx, dy):
                variants.append(("nudge_%s" % p, "pin %s moved by (%.3f, %.3f) um, one grid step: a rect leaves its shape"
                                 % (p, dx, dy), moved(lines, prs, dx, dy)))
                variants.append(("zero_%s" % p, "pin %s moved by (0.000, 0.000) um: its rects written again in place" % p,
                                 moved(lines, prs, 0.0, 0.0)))
                break
        else:
            variants.append(("nudge_%s" % p, "pin %s: no one-step move leaves its shape (it lies inside it on every side)" % p, None))
        # onto another net: one RECT of the pin centred on another pin's RECT
        # of the same layer, where that pin's shape covers it entirely
        done = False
        for _, layer, k, r in prs:
            if done or layer not in ("li1", "met1"):
                continue
            for q, qlayer, _, s in rects:
                if q == p or qlayer != layer:
                    continue
                dx = round((s[0] + s[2]) / 2 - (r[0] + r[2]) / 2, 3)
                dy = round((s[1] + s[3]) / 2 - (r[1] + r[3]) / 2, 3)
                mb = db.Region(box(r, dx, dy))
                if not (mb - reg(layer)).is_empty() or not off_shape([(p, layer, k, r)], dx, dy):
                    continue
                variants.append(("onto_%s_%s" % (p, q), "pin %s: its %s rect moved by (%.3f, %.3f) um onto pin %s's shape"
                                 % (p, layer, dx, dy, q), moved(lines, [(p, layer, k, r)], dx, dy)))
                done = True
                break
    variants.append(("control", "LEF unchanged", list(lines)))
    os.makedirs(outdir, exist_ok=True)
    for name, desc, new in variants:
        if new is None:
            print("VARIANT %s -1 {%s} {not applied}" % (name, desc))
            continue
        if noop:
            new, desc = list(lines), "NOOP (not applied): " + desc
        f = os.path.join(outdir, name + ".lef")
        with open(f, "w") as h:
            h.writelines(new)
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = lefcheck.main(f, gds)
        first = (buf.getvalue().strip().splitlines() or [""])[0]
        print("VARIANT %s %d {%s} {%s}" % (name, rc, desc, first.replace("{", "(").replace("}", ")")))
    return 0


if __name__ == "__main__":
    argv = sys.argv[1:]
    if "--grid" not in argv:
        sys.exit("lef_damage.py: --grid G (the rule table's grid) is required")
    k = argv.index("--grid")
    g = float(argv[k + 1])
    del argv[k:k + 2]
    a = [x for x in argv if not x.startswith("--")]
    sys.exit(main(a[0], a[1], a[2], "--noop" in argv, g))
