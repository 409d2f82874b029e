#!/usr/bin/env tclsh
# Cell names for the platform, read from the registry (cells/*/cell.tcl), so
# flow/platform/config.mk names no cell itself.
#   tclsh flow/registry.tcl tap            the one tap cell
#   tclsh flow/registry.tcl fill           fill and decap cells, widest first
#   tclsh flow/registry.tcl tie 1|0        "CELL PORT" of the tie-high / tie-low cell
#   tclsh flow/registry.tcl cover          logic, tie and bias cells (the block must use each)
#   tclsh flow/registry.tcl nodevice       tap and fill cells (no devices: not in LVS netlists)
#   tclsh flow/registry.tcl bias           "CELL PIN BIASCELL BIASPIN" of every row-biased cell
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::load_registry

proc of_kind {args} {
    return [lmap c $::igdar::order {expr {[igdar::cell $c kind] in $args ? $c : [continue]}}]
}
# width in sites, from the committed LEF (the view the flow reads)
proc lef_width {c} {
    set f [file join $::root lef $c.lef]
    if {![file exists $f] || ![regexp {SIZE\s+([0-9.]+)\s+BY} [igdar::slurp $f] -> w]} {
        igdar::die "no LEF SIZE for $c in lef/"
    }
    return $w
}

switch -- [lindex $argv 0] {
    tap {
        set t [of_kind tap]
        if {[llength $t] != 1} { igdar::die "want one tap cell in the registry, found {$t}" }
        puts $t
    }
    fill {
        set f [of_kind fill decap]
        if {![llength [of_kind fill]]} { igdar::die "no fill cell in the registry" }
        puts [join [lsort -decreasing -command {apply {{a b} {
            expr {[lef_width $a] < [lef_width $b] ? -1 : [lef_width $a] > [lef_width $b]}}}} $f] " "]
    }
    tie {
        set want [lindex $argv 1]
        foreach c [of_kind tie] {
            lassign [igdar::cell $c func] port val
            if {$val eq $want} { puts "$c $port"; exit 0 }
        }
        igdar::die "no tie cell with a constant $want in the registry"
    }
    cover { puts [join [of_kind logic tie bias] " "] }
    nodevice { puts [join [of_kind tap fill] " "] }
    bias {
        set out {}
        foreach c $::igdar::order {
            set b [igdar::cell $c bias]
            if {[llength $b]} { lappend out $c {*}$b }
        }
        puts [join $out " "]
    }
    default { igdar::die "usage: registry.tcl tap|fill|tie 1|tie 0|cover|nodevice|bias" }
}
