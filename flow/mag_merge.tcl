# Magic batch (run in build/block): the routed DEF over our cells' own GDS
# (build/cells/<cell>/<cell>.gds, as the cell pipeline wrote it) -> merged GDS.
# The cells are read with `gds readonly`, so `gds write` copies each cell's
# GDS as it is (no LEF abstract, no redraw); the kit's technology LEF gives
# the router's fixed vias.
# env: TECH_LEF, GDS_DIR (build/cells), DESIGN_NAME; IGDAR_DEF / IGDAR_GDS_OUT
# (defaults 6_final.def / <design>.gds) let the damage test merge a copy.
# Prints IGDAR-GDS-READ CELL for every cell GDS read (flow/block.tcl checks
# that each master the DEF places is one of them).
set top $env(DESIGN_NAME)
set def [expr {[info exists env(IGDAR_DEF)] ? $env(IGDAR_DEF) : "6_final.def"}]
set out [expr {[info exists env(IGDAR_GDS_OUT)] ? $env(IGDAR_GDS_OUT) : "$top.gds"}]
if {[catch {
    drc off
    gds readonly true
    gds rescale false
    foreach d [lsort [glob -type d [file join $env(GDS_DIR) *]]] {
        set c [file tail $d]
        if {![file exists [file join $d $c.gds]]} continue
        gds read [file join $d $c.gds]
        puts "IGDAR-GDS-READ $c"
    }
    lef read $env(TECH_LEF)
    def read $def
    load $top
    select top cell
    gds write $out
} err]} {
    puts "IGDAR-ERROR merge: $err"
    quit -noprompt
}
puts "IGDAR-OK merge [file size $out] bytes"
quit -noprompt
