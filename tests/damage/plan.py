#!/usr/bin/env python3
"""Plan the damaged copies of one Igdar cell (KLayout geometry on its GDS).

usage: plan.py KIND CELL GDS OUTDIR [--inputs A,B] [--outputs Y] [--rules ...] [--noop]

For every variant it writes OUTDIR/<variant>/edit.tcl (Magic commands run on a
copy of the cell's .mag by scripts/mag_cell.tcl, in internal units through
igdar::lay, see tech/layout.tcl) and OUTDIR/<variant>/desc.txt, and prints
"VARIANT <name> <desc>".  A variant "control" (no edit) is always added: the
checks must pass on it.  With --noop every variant gets no edit (the sanity
run: nothing damaged, so nothing may be caught).

Kinds (see tests/cases/damage/*.txt):
  spacing  stretch one li1 edge (and one poly edge, if the cell has two poly
           shapes) towards its nearest neighbour: variant "gap" one grid step
           below the rule (--rules li1=R,poly=R --grid G --bump W, from
           tech/rules.tcl), variant "at_rule" exactly at it
  contact  erase the poly contacts under one li1 node (one variant per node),
           and the n / p diffusion contacts of each output node
  swap     swap the labels of two pins (--swap A,B; default the first two
           inputs, or with one input the input and the output)
  cut      cut an inner li1 node (no label) in two, each part keeping contacts
           to different terminals (poly shape, source/drain region, tap, label);
           cells with no inner node: the output node
"""
import os
import sys
import klayout.db as db

L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
     "mcon": (67, 44), "nwell": (64, 20), "lilbl": (67, 5)}
MAGIC = {"li1": "locali", "poly": "poly"}


class Cell:
    def __init__(self, gds):
        self.path = gds
        self.ly = db.Layout()
        self.ly.read(gds)
        self.top = self.ly.top_cell()
        self.dbu = self.ly.dbu

    def reg(self, k):
        li = self.ly.find_layer(*L[k])
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li)).merged()

    def labels(self, k="lilbl"):
        li = self.ly.find_layer(*L[k])
        out = {}
        if li is None:
            return out
        for s in self.top.shapes(li).each():
            if s.is_text():
                out[s.text_string] = s.text_pos  # db.Point
        return out

    def um(self, v):
        return round(v * self.dbu, 4)


def box_cmd(c, b):
    return "box values [igdar::lay::i %.4f] [igdar::lay::i %.4f] [igdar::lay::i %.4f] [igdar::lay::i %.4f]" % (
        c.um(b.left), c.um(b.bottom), c.um(b.right), c.um(b.top))


def rect_cmd(c, layer, b):
    return "igdar::lay::rect %s %.4f %.4f %.4f %.4f" % (layer, c.um(b.left), c.um(b.bottom), c.um(b.right), c.um(b.top))


def polys(region):
    return [db.Region(p) for p in region.each()]


def boxes(region):
    out = []
    for p in region.decompose_trapezoids_to_region().each():
        out.append(p.bbox())
    return out


# ---------------------------------------------------------------- spacing
def spacing_bump(c, layer, rule, grid, bw):
    """Edge stretch on LAYER: the closest pair of facing edges of two shapes
    more than RULE apart; the first edge moves out towards the second.
    Returns (past, at, before): the bump that leaves a gap of RULE - GRID (one
    grid step past the rule) and its twin that leaves exactly RULE, same place,
    or None.  The twin must leave the layer clean: no two edges of the layer
    (of one shape or two) closer than RULE once it is painted."""
    r = c.reg(layer)
    if r.count() < 2:
        return None
    avoid = c.reg("diff") + c.reg("tap") if layer == "poly" else db.Region()
    d = lambda v: int(round(v / c.dbu))
    w = d(bw)
    g = d(grid)
    at_gap = d(rule)
    past_gap = at_gap - g
    # every facing pair up to the cell height (fill and tap cells: the two rails)
    pairs = r.isolated_check(d(5.0), False, db.Metrics.Projection)
    cand = []
    for ep in pairs.each():
        for e1, e2 in ((ep.first, ep.second), (ep.second, ep.first)):
            hor = e1.p1.y == e1.p2.y and e2.p1.y == e2.p2.y
            ver = e1.p1.x == e1.p2.x and e2.p1.x == e2.p2.x
            if not (hor or ver):
                continue
            if hor:
                lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
                hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
                a, b = e1.p1.y, e2.p1.y
            else:
                lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
                hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
                a, b = e1.p1.x, e2.p1.x
            dist = abs(b - a)
            if hi - lo < w or dist <= at_gap:
                continue
            cand.append((dist, hor, lo, hi, a, b))
    cand.sort()

    def box(hor, off, a, end):
        if hor:
            return db.Box(off, min(a, end), off + w, max(a, end))
        return db.Box(min(a, end), off, max(a, end), off + w)
    for dist, hor, lo, hi, a, b in cand:
        s = 1 if b > a else -1
        for off in range(lo, hi - w + 1, g):
            past = box(hor, off, a, b - s * past_gap)
            at = box(hor, off, a, b - s * at_gap)
            br = db.Region(past)
            # the bump touches exactly one shape (the one it stretches) and,
            # for poly, keeps away from diffusion (no new transistor)
            if r.interacting(br).count() != 1:
                continue
            if not (avoid & br.sized(d(0.1))).is_empty():
                continue
            # the twin at the rule breaks no spacing of the layer
            if not (r + db.Region(at)).merged().space_check(at_gap).is_empty():
                continue
            return past, at, c.um(dist)
    return None


def plan_spacing(c, args):
    """Two variants: "gap" (each layer's gap one grid step below its rule:
    Magic and the KLayout deck must both name the rule) and "at_rule" (the
    same bumps stopped exactly at the rule: both decks must pass)."""
    grid = float(args["grid"][0])
    bw = float(args["bump"][0])
    rules = {}
    for x in args["rules"]:
        k, v = x.split("=")
        rules[k] = float(v)
    out = {"gap": ([], []), "at_rule": ([], [])}
    layers = []
    for layer in ("li1", "poly"):
        got = spacing_bump(c, layer, rules[layer], grid, bw)
        if not got:
            continue
        layers.append(layer)
        past, at, before = got
        for name, bx, gap in (("gap", past, rules[layer] - grid), ("at_rule", at, rules[layer])):
            out[name][0].append(rect_cmd(c, MAGIC[layer], bx))
            out[name][1].append("%s edge stretched %.3f um: gap %.3f -> %.3f um (rule %.3f) at (%.3f,%.3f)-(%.3f,%.3f)" % (
                layer, before - gap, before, gap, rules[layer],
                c.um(bx.left), c.um(bx.bottom), c.um(bx.right), c.um(bx.top)))
    if not layers:
        return []
    return [(name, "; ".join(out[name][1]), out[name][0], {"layers": layers}) for name in ("gap", "at_rule")]


# ---------------------------------------------------------------- contacts
def node_name(c, poly_reg, lbls, k):
    for n, p in lbls.items():
        if poly_reg.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count():
            return n
    return "n%d" % k


def plan_contact(c, args):
    lic = c.reg("licon")
    licons = [db.Region(p) for p in lic.each()]
    diff = c.reg("diff")
    tap = c.reg("tap")
    nw = c.reg("nwell")
    li = c.reg("li1")
    lbls = c.labels()
    out = []
    pcs = [x for x in licons if diff.interacting(x).is_empty() and tap.interacting(x).is_empty()]
    dcs = [x for x in licons if not diff.interacting(x).is_empty()]
    k = 0
    for node in polys(li):
        mine = [x for x in pcs if not node.interacting(x).is_empty()]
        if mine:
            name = node_name(c, node, lbls, k)
            if not li.interacting(c.reg("mcon")).interacting(node).is_empty():
                name = "rail%d" % k
            k += 1
            cmds = []
            for x in mine:
                b = x.bbox()
                cmds += [box_cmd(c, b), "erase polycont", "paint poly", "paint locali"]
            out.append(("pc_" + name, "erased the %d poly contact(s) under li1 node %s (the gate(s) lose their only contact)" % (len(mine), name), cmds, {}))
    for o in args.get("outputs", []):
        if o not in lbls:
            continue
        p = lbls[o]
        node = li.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
        for row, ctype, dtype in (("n", "mvndiffc", "mvndiff"), ("p", "mvpdiffc", "mvpdiff")):
            mine = [x for x in dcs if not node.interacting(x).is_empty()
                    and (nw.interacting(x).is_empty() == (row == "n"))]
            if not mine:
                continue
            cmds = []
            for x in mine:
                cmds += [box_cmd(c, x.bbox()), "erase %s" % ctype, "paint %s" % dtype, "paint locali"]
            out.append(("dc_%s_%s" % (o, row), "erased the %d %s-diffusion contact(s) of output %s" % (len(mine), row, o), cmds, {}))
    return out


# ---------------------------------------------------------------- labels
def plan_swap(c, args):
    ins, outs = args.get("inputs", []), args.get("outputs", [])
    lbls = c.labels()
    if len(args.get("swap", [])) == 2:
        a, b = args["swap"]
    elif len(ins) >= 2:
        a, b = ins[0], ins[1]
    elif ins and outs:
        a, b = ins[0], outs[0]
    else:
        return []
    if a not in lbls or b not in lbls:
        return []
    # the sequence above: A->TMP at A's place, B->A at B's place, TMP->B at A's place
    # Magic selects a label only with the box over its whole rectangle: take
    # the rectangles from the saved .mag beside the GDS
    rects = {}
    mag = os.path.splitext(c.path)[0] + ".mag"
    for line in open(mag):
        t = line.split()
        if t and t[0] in ("flabel", "rlabel") and len(t) >= 7:
            rects[t[-1]] = [int(v) for v in t[2:6]]
    if a not in rects or b not in rects:
        return []
    cmds = []
    pa, pb = lbls[a], lbls[b]
    for n, t in ((a, "IGDAR_TMP"), (b, a), (a, b)):
        cmds += ["box values %d %d %d %d" % tuple(rects[n]), "select area", "setlabel text %s" % t, "select clear"]
    return [("%s_%s" % (a, b), "labels %s and %s swapped (%s at (%.3f,%.3f), %s at (%.3f,%.3f))" % (
        a, b, b, c.um(pa.x), c.um(pa.y), a, c.um(pb.x), c.um(pb.y)), cmds, {})]


def plan_cut(c, args):
    li = c.reg("li1")
    lic = c.reg("licon")
    mcon = c.reg("mcon")
    lbls = c.labels()
    outs = args.get("outputs", [])
    lblreg = {n: db.Region(db.Box(p, p).enlarged(1, 1)) for n, p in lbls.items()}
    nodes = []
    for node in polys(li):
        if not node.interacting(mcon).is_empty():
            continue
        names = [n for n, r in lblreg.items() if not node.interacting(r).is_empty()]
        nanch = lic.interacting(node).count() + len(names)
        if not names and nanch >= 2:  # (a cut must also split its terminals, below)
            nodes.append(("inner", node, names))
    kind = "inner"
    if not nodes:
        kind = "output"
        for node in polys(li):
            names = [n for n, r in lblreg.items() if not node.interacting(r).is_empty()]
            if any(n in outs for n in names) and node.interacting(mcon).is_empty():
                nodes.append(("output", node, names))
    out = []
    d = lambda v: int(round(v / c.dbu))
    # a contact's terminal: the poly shape, or the source/drain region
    # (diffusion between gates), or the tap it lands on; contacts on one
    # terminal are one connection, so a cut between them cuts nothing
    poly = c.reg("poly")
    terms = [("p", r) for r in polys(poly)] + [("d", r) for r in polys((c.reg("diff") - poly).merged())] \
        + [("t", r) for r in polys(c.reg("tap"))]

    def term(x):
        for k, (t, r) in enumerate(terms):
            if t == "p" and not c.reg("diff").interacting(x).is_empty():
                continue
            if not r.interacting(x).is_empty():
                return (t, k)
        return ("?", x.bbox().center().x, x.bbox().center().y)
    for k, (what, node, names) in enumerate(nodes):
        anchors = [(db.Region(p), term(db.Region(p))) for p in lic.interacting(node).each()] \
            + [(lblreg[n], ("l", n)) for n in names]
        bb = node.bbox()
        best = None
        for vert in (False, True):
            lo, hi = (bb.left, bb.right) if vert else (bb.bottom, bb.top)
            for t in range(lo, hi - d(0.17) + 1, d(0.01)):
                band = db.Box(t, bb.bottom, t + d(0.17), bb.top) if vert else db.Box(bb.left, t, bb.right, t + d(0.17))
                cut = node & db.Region(band)
                if cut.is_empty() or not (cut & (lic + mcon)).is_empty():
                    continue
                if any(not (cut & a).is_empty() for a, _ in anchors):
                    continue
                pieces = polys((node - cut).merged())
                if len(pieces) < 2:
                    continue
                keys = [{t for a, t in anchors if not p.interacting(a).is_empty()} for p in pieces]
                if not all(keys) or sum(len(x) for x in keys) != len(set().union(*keys)):
                    continue
                area = cut.area()
                if best is None or area < best[0]:
                    best = (area, cut)
        if best is None:
            continue
        cut = best[1]
        cmds = []
        for b in boxes(cut):
            cmds += [box_cmd(c, b), "erase locali"]
        name = names[0] if names else "n%d" % k
        cb = cut.bbox()
        out.append(("cut_%s" % name, "%s node %s cut: li1 erased at (%.3f,%.3f)-(%.3f,%.3f), each part keeps its own contacts" % (
            what, name, c.um(cb.left), c.um(cb.bottom), c.um(cb.right), c.um(cb.top)), cmds, {}))
    return out


def main(argv):
    kind, cell, gds, outdir = argv[:4]
    args = {}
    rest = argv[4:]
    noop = "--noop" in rest
    for k, v in zip(rest, rest[1:]):
        if k in ("--inputs", "--outputs", "--swap", "--rules", "--grid", "--bump"):
            args[k[2:]] = [x for x in v.split(",") if x]
    c = Cell(gds)
    variants = {"spacing": plan_spacing, "contact": plan_contact, "swap": plan_swap, "cut": plan_cut}[kind](c, args)
    variants.append(("control", "no damage (the copy goes through the same steps; the checks must pass)", [], {}))
    for name, desc, cmds, extra in variants:
        d = os.path.join(outdir, name)
        os.makedirs(d, exist_ok=True)
        if noop:
            cmds = []
            desc = "NOOP (not applied): " + desc
        with open(os.path.join(d, "edit.tcl"), "w") as f:
            f.write("# damage %s of %s, variant %s: %s\n" % (kind, cell, name, desc))
            f.write("igdar::lay::init\nload %s\n" % cell)
            for x in cmds:
                f.write(x + "\n")
            f.write("select top cell\nsave %s\n" % cell)
        with open(os.path.join(d, "desc.txt"), "w") as f:
            f.write(desc + "\n")
        extra_s = " ".join(extra.get("layers", []))
        print("VARIANT %s {%s} {%s}" % (name, desc, extra_s))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
