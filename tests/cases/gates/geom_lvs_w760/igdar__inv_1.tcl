# Gate case (tests/gates.tcl, lvs w760): igdar__inv_1 with its NMOS (schematic
# W 0.75) drawn W 0.760, two grid steps and 1.33 % wider: past the kit's netgen
# tolerance of 1 % on W, so LVS must report property errors (lvs w755, one step
# and 0.67 %, is the just-inside twin on the same device).
# igdar__inv_1: one finger, 3 sites.
namespace eval igdar::lay {
    template igdar__inv_1 3
    lassign [stack {c g c} {c g c} 0.760 1.5] xs xg xd
    to_rail $xs n; to_rail $xs p
    join_np $xd
    gate_contact $xg
    pin A $xg [rule pc_y] input
    pin Y $xd [rule pc_y] output
    finish igdar__inv_1 CORE
}
