#!/usr/bin/env python3
"""Plan planted fault 1 (tests/cases/faults/gatecut.txt) on one cell's GDS.

usage: gatecut.py CELL GDS OUTDIR

The inner node that drives a gate: an li1 node with no label and no rail
(no mcon) that lands on poly contacts AND on diffusion contacts -- a driver's
drains wired to a gate.  The MOS-NDR cells have exactly one (NDRG: the
inverter MPINV/MNINV drains to the gate of MNDR).  The cut: the smallest
0.17 um band of li1 across that node, clear of every contact, that leaves the
poly contact(s) on a piece without any diffusion contact, so the gate floats
and the driver's drains stay joined.  Writes OUTDIR/edit.tcl (Magic, run by
scripts/mag_cell.tcl on a copy of the built .mag) and OUTDIR/desc.txt; prints
"VARIANT gatecut {desc}".  Exit 1 (with the reason) if the cell has no such
node, or more than one.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "damage"))
import plan  # noqa: E402  (the damage planner's GDS helpers)
import klayout.db as db  # noqa: E402


def main(argv):
    cell, gds, outdir = argv[:3]
    c = plan.Cell(gds)
    li, lic, mcon = c.reg("li1"), c.reg("licon"), c.reg("mcon")
    diff = c.reg("diff") + c.reg("tap")
    lbls = {n: db.Region(db.Box(p, p).enlarged(1, 1)) for n, p in c.labels().items()}
    d = lambda v: int(round(v / c.dbu))
    nodes = []
    for node in plan.polys(li):
        if not node.interacting(mcon).is_empty():
            continue
        if any(not node.interacting(r).is_empty() for r in lbls.values()):
            continue
        cons = [db.Region(p) for p in lic.interacting(node).each()]
        pcs = [x for x in cons if diff.interacting(x).is_empty()]
        dcs = [x for x in cons if not diff.interacting(x).is_empty()]
        if pcs and dcs:
            nodes.append((node, pcs, dcs))
    if len(nodes) != 1:
        print("gatecut: %s has %d unlabelled li1 nodes joining diffusion contacts to a gate contact, need exactly 1"
              % (cell, len(nodes)))
        return 1
    node, pcs, dcs = nodes[0]
    gate = db.Region()
    for x in pcs:
        gate += x
    drains = db.Region()
    for x in dcs:
        drains += x
    bb = node.bbox()
    best = None
    for vert in (False, True):
        lo, hi = (bb.left, bb.right) if vert else (bb.bottom, bb.top)
        for t in range(lo, hi - d(0.17) + 1, d(0.005)):
            band = db.Box(t, bb.bottom, t + d(0.17), bb.top) if vert else db.Box(bb.left, t, bb.right, t + d(0.17))
            cut = node & db.Region(band)
            if cut.is_empty() or not (cut & (lic + mcon)).is_empty():
                continue
            pieces = plan.polys((node - cut).merged())
            gp = [p for p in pieces if not p.interacting(gate).is_empty()]
            # the gate contacts on pieces of their own, every drain contact on
            # one piece (the driver stays whole)
            if not gp or any(not p.interacting(drains).is_empty() for p in gp):
                continue
            dp = [p for p in pieces if not p.interacting(drains).is_empty()]
            if len(dp) != 1 or drains.interacting(dp[0]).count() != len(dcs):
                continue
            if best is None or cut.area() < best[0]:
                best = (cut.area(), cut)
    if best is None:
        print("gatecut: no 0.17 um li1 band separates the gate contact of %s from its driver" % cell)
        return 1
    cut = best[1]
    cb = cut.bbox()
    desc = ("li1 of the inner node (driver drains: %d contacts, gate: %d poly contact(s)) erased at "
            "(%.3f,%.3f)-(%.3f,%.3f): the gate floats, the driver keeps its drains"
            % (len(dcs), len(pcs), c.um(cb.left), c.um(cb.bottom), c.um(cb.right), c.um(cb.top)))
    os.makedirs(outdir, exist_ok=True)
    with open(os.path.join(outdir, "edit.tcl"), "w") as f:
        f.write("# planted fault gatecut of %s: %s\n" % (cell, desc))
        f.write("igdar::lay::init\nload %s\n" % cell)
        for b in plan.boxes(cut):
            f.write(plan.box_cmd(c, b) + "\nerase locali\n")
        f.write("select top cell\nsave %s\n" % cell)
    with open(os.path.join(outdir, "desc.txt"), "w") as f:
        f.write(desc + "\n")
    print("VARIANT gatecut {%s}" % desc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
