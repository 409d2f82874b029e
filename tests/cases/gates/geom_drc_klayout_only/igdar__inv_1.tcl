# Gate case (tests/gates.tcl, cell_drc klayout_only): igdar__inv_1 with its hvntm
# mask hint one grid step short of the cell's left edge. Magic writes hvntm
# from the hint into the GDS, so a 5 nm hvntm slit opens against the tap on the
# left: the kit's KLayout deck reports it (hvntm.2). Magic's drc(full) regrows
# hvntm from the diffusion without the hints (tech/rules.tcl, ndiff_lo) and
# reports nothing, so the DRC step must fail on KLayout's count alone.
namespace eval igdar::lay {
    template igdar__inv_1 3
    lassign [stack {c g c} {c g c} 0.75 1.5] xs xg xd
    to_rail $xs n; to_rail $xs p
    join_np $xd
    gate_contact $xg
    pin A $xg [rule pc_y] input
    pin Y $xd [rule pc_y] output
    property MASKHINTS_HVNTM [i [rule grid]] 0 [i [expr {3 * [rule site_w]}]] [i [rule nsdm_hi]]
    finish igdar__inv_1 CORE
}
