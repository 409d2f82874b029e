# netgen batch: LVS of the Magic-extracted merged layout against the routed
# netlist with power pins, whose cells are our xschem netlists
# (build/cells/<cell>/<cell>_sch.spice, written from the schematics, never
# from layout). The kit's netgen setup, unchanged.
# env: IGDAR_LAYOUT, IGDAR_REF (Verilog), IGDAR_REPORT, DESIGN_NAME, GDS_DIR, PDK_ROOT
set top $env(DESIGN_NAME)
set lay [readnet spice $env(IGDAR_LAYOUT)]
set sch [readnet verilog $env(IGDAR_REF)]
foreach f [lsort [glob [file join $env(GDS_DIR) * *_sch.spice]]] {
    readnet spice $f $sch
}
lvs "$lay $top" "$sch $top" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $env(IGDAR_REPORT)
