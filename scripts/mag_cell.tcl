# Magic batch: draw one cell from its layout script, then write its GDS, the
# LVS netlist, the C-only netlist and the parasitic (R+C) netlist.  Run in the
# cell's build dir.
# env: IGDAR_CELL (name), IGDAR_LAYOUT (layout .tcl), IGDAR_TECH (tech/ dir)
set cell $env(IGDAR_CELL)
source [file join $env(IGDAR_TECH) layout.tcl]
if {[catch {
    load $cell -silent
    source $env(IGDAR_LAYOUT)
    load $cell
    # LVS view: devices and connectivity only
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o ${cell}_lvs.spice
    # simulation view: lumped C to substrate and coupling, then R by extresist
    extract all
    extract do resistance
    extract do capacitance
    extract do coupling
    extract all
    # C-only view of the same extraction: each net's C to substrate and every
    # coupling, once (igdar::pex_recount rebuilds the R+C view's C from it)
    ext2spice default
    ext2spice cthresh 0
    ext2spice -o ${cell}_cap.spice
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice default
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_pex.spice
    # GDS last: writing it before extraction made ext2spice lvs drop the
    # NMOS of an inverter (seen with Magic 8.3.629)
    gds write $cell.gds
    # abstract view: pins from the port labels, OBS for everything else
    lef write $cell.lef
} err]} {
    puts stderr "IGDAR-ERROR $cell layout: $err"
    quit -noprompt
    exit 1
}
puts "IGDAR-OK $cell layout"
quit -noprompt
