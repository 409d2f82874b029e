# Gate case (tests/gates.tcl, cell_drc magic_only): igdar__inv_1 with its gate
# one grid step shorter than the g5v0d10v5 minimum (L 0.495 um, gate_l_min 0.50):
# 5 nm of poly taken off the gate's left edge over both diffusions. Magic's
# drc(full) reports it (poly.13); the kit's KLayout deck has no MV gate-length
# rule and reports nothing, so the DRC step must fail on Magic's count alone.
namespace eval igdar::lay {
    template igdar__inv_1 3
    lassign [stack {c g c} {c g c} 0.75 1.5] xs xg xd
    to_rail $xs n; to_rail $xs p
    join_np $xd
    gate_contact $xg
    pin A $xg [rule pc_y] input
    pin Y $xd [rule pc_y] output
    set x0 [expr {$xg - [rule gate_l_min] / 2.0}]
    box values [i $x0] [i [expr {[rule ndiff_lo] - [rule poly_ext]}]] \
        [i [expr {$x0 + [rule grid]}]] [i [expr {[rule pdiff_hi] + [rule poly_ext]}]]
    erase poly
    finish igdar__inv_1 CORE
}
