# Magic batch: the full-custom datapath column (the specification, section 4), drawn once from the
# plan of datapath/route.tcl: our cells placed in abutted rows on the template,
# the routing painted over them, the ports labelled. Then the GDS, the LVS
# netlist and the parasitic (C) netlist. Run in the column's build folder.
# env: IGDAR_TECH (tech/), IGDAR_FLAVOUR (n|t), IGDAR_TOP (cell name),
#      IGDAR_CELLS (build/cells), IGDAR_DAMAGE (tests only: "open NET")
source [file join $env(IGDAR_TECH) layout.tcl]
source [file join $env(IGDAR_TECH) .. datapath route.tcl]
set top $env(IGDAR_TOP)
set damage [expr {[info exists env(IGDAR_DAMAGE)] ? $env(IGDAR_DAMAGE) : ""}]
if {[catch {
    lassign [col::build $env(IGDAR_FLAVOUR) $env(IGDAR_CELLS) $damage] W H
    igdar::lay::init
    set cells [lsort -unique [lmap i $col::insts {lindex $i 1}]]
    foreach c $cells { addpath [file join $env(IGDAR_CELLS) $c] }
    load $top -silent
    set Hr [igdar::lay::i [igdar::rule row_h]]
    foreach i $col::insts {
        lassign $i inst cell x y flip
        box values 0 0 0 0
        set xi [igdar::lay::i $x]; set yi [igdar::lay::i $y]
        if {$flip} {
            getcell $cell v child 0 $Hr parent $xi $yi
        } else {
            getcell $cell child 0 0 parent $xi $yi
        }
        identify $inst
    }
    foreach o $col::out {
        lassign $o layer x0 y0 x1 y1
        igdar::lay::rect $layer $x0 $y0 $x1 $y1
    }
    foreach l $col::labels {
        lassign $l name layer x0 y0 x1 y1
        switch -regexp -- $name {
            {^VPWR$} { set d inout; set u power }
            {^VGND$} { set d inout; set u ground }
            {^(dt|df)\[|^en$} { set d input; set u signal }
            default { set d output; set u signal }
        }
        igdar::lay::port_rect $name $layer $x0 $y0 $x1 $y1 $d $u
    }
    property FIXED_BBOX "0 0 [igdar::lay::i $W] [igdar::lay::i $H]"
    select top cell
    save $top
    puts "IGDAR-PLAN [join $col::log {; }]"
    puts "IGDAR-SIZE $W $H"
    # LVS view
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o ${top}_lvs.spice
    # simulation view: C to substrate and coupling, hierarchical
    extract do capacitance
    extract do coupling
    extract all
    ext2spice default
    ext2spice cthresh 0
    ext2spice -o ${top}_pex.spice
    gds write $top.gds
} err]} {
    puts "IGDAR-ERROR column: $err"
    puts $errorInfo
    quit -noprompt
}
puts "IGDAR-OK column $top"
quit -noprompt
