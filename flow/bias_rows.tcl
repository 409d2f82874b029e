#!/usr/bin/env tclsh
# One bias cell per row (gate bias_per_row). A row-biased cell (cells/*/cell.tcl
# -bias {PIN BIASCELL BIASPIN}, e.g. igdar__ndrcb4_1's NB) takes its bias from
# the bias cell of its own row: every row holding such a cell must hold exactly
# one bias cell, and each such cell's bias pin must be on the net of that bias
# cell's output (cells/ndrcb/: the mirror is made for one row's length).
#   tclsh flow/bias_rows.tcl def NAME FILE.def ?-print?
#       a placed block: rows from the DEF's ROWs, cells and nets from its
#       COMPONENTS and NETS (the routed DEF of the block flow)
#   tclsh flow/bias_rows.tcl column NAME FILE.mag FILE.spice ?-print?
#       a full-custom column: rows from the placements in Magic's .mag, nets
#       from the extracted LVS netlist of the drawn column
# Writes build/results/bias-rows-NAME.result; -print (the gate cases) prints
# the verdict line only.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::load_registry

namespace eval brow {}

# ---------------------------------------------------------------- readers
# Each returns {insts conns}: insts dict INST -> {master ROW}, conns dict
# INST -> {PIN NET ...}.
proc brow::read_def {file} {
    set t [igdar::slurp $file]
    set rows [dict create]
    foreach {- name y} [regexp -all -inline -line {^ROW\s+(\S+)\s+\S+\s+-?\d+\s+(-?\d+)\s} $t] { dict set rows $y $name }
    if {![dict size $rows]} { error "[file tail $file]: no ROW" }
    if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $t -> comps]} { error "[file tail $file]: no COMPONENTS" }
    set insts [dict create]
    foreach st [split $comps \;] {
        if {![regexp {^\s*-\s+(\S+)\s+(\S+)(.*)$} $st -> inst master rest]} continue
        set row ?
        if {[regexp {\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)} $rest -> x y]} {
            set row [expr {[dict exists $rows $y] ? [dict get $rows $y] : "off-row y $y"}]
        }
        dict set insts $inst [list $master $row]
    }
    set conns [dict create]
    if {[regexp {\nNETS \d+ ;(.*?)\nEND NETS} $t -> nets]} {
        foreach st [split $nets \;] {
            if {![regexp {^\s*-\s+(\S+)\s+(.*)$} $st -> net rest]} continue
            # the connections come before the first '+' (routing follows)
            set rest [lindex [split $rest +] 0]
            foreach {- inst pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $rest] {
                if {$inst eq "PIN"} continue
                dict set conns $inst $pin $net
            }
        }
    }
    return [list $insts $conns]
}

# Magic .mag: "use CELL INST ..." then "transform a b c d e f"; the row is the
# placed cell's lower edge (e = -1: flipped, its origin at the row's top)
proc brow::read_mag {file} {
    set h [expr {round([igdar::rule row_h] / 0.005)}]
    set t [igdar::slurp $file]
    if {![regexp -line {^magscale 1 2$} $t]} { error "[file tail $file]: not in magscale 1 2 (0.005 um units)" }
    set insts [dict create]
    foreach {- cell inst a b c d e f} [regexp -all -inline -line {^use (\S+)\s+(\S+).*\n(?:timestamp.*\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $t] {
        set y [expr {$e < 0 ? $f - $h : $f}]
        dict set insts $inst [list $cell "y [format %.3f [expr {$y * 0.005}]]"]
    }
    if {![dict size $insts]} { error "[file tail $file]: no placed cell" }
    return $insts
}
# the top subcircuit's instances of an extracted netlist: Xinst nets... cell,
# ports named from the cells' own .subckt lines in the same file
proc brow::read_spice {file top} {
    set t [string map [list "\n+" " "] [igdar::slurp $file]]
    set ports [dict create]
    foreach {- name p} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $t] { dict set ports $name $p }
    if {![regexp "\n\\.subckt $top \[^\n\]*\n(.*?)\n\\.ends" $t -> body]} { error "[file tail $file]: no .subckt $top" }
    set conns [dict create]
    foreach l [split $body \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $l -> inst rest]} continue
        set w [lindex $rest end]; set nets [lrange $rest 0 end-1]
        if {![dict exists $ports $w]} continue
        foreach p [dict get $ports $w] n $nets { dict set conns $inst $p $n }
    }
    return $conns
}

# ---------------------------------------------------------------- verdict
# {ok detail} for INSTS and CONNS (above) and the registry's -bias cells
proc brow::verdict {insts conns} {
    set biased [dict create]; set bmaster [dict create]
    foreach c $::igdar::order {
        set b [igdar::cell $c bias]
        if {[llength $b]} { dict set biased $c $b; dict set bmaster [lindex $b 1] [lindex $b 2] }
    }
    # rows holding biased cells, and the bias cells of every row
    set brow [dict create]; set biasrow [dict create]
    dict for {i v} $insts {
        lassign $v m row
        if {[dict exists $biased $m]} { dict lappend brow $row $i }
        if {[dict exists $bmaster $m]} { dict lappend biasrow $row $i }
    }
    set bad {}
    dict for {row cells} $brow {
        set bs [expr {[dict exists $biasrow $row] ? [dict get $biasrow $row] : {}}]
        if {[llength $bs] == 0} { lappend bad "row $row holds [join $cells {, }] and no bias cell" }
        if {[llength $bs] > 1} { lappend bad "row $row holds [llength $bs] bias cells ([join $bs {, }])" }
        foreach i $cells {
            lassign [dict get $biased [lindex [dict get $insts $i] 0]] pin
            set net [expr {[dict exists $conns $i $pin] ? [dict get $conns $i $pin] : ""}]
            if {$net eq ""} { lappend bad "$i/$pin is not connected"; continue }
            # the bias cells whose output is this net
            set drv {}
            dict for {j v} $insts {
                set m [lindex $v 0]
                if {![dict exists $bmaster $m]} continue
                set bp [dict get $bmaster $m]
                if {[dict exists $conns $j $bp] && [dict get $conns $j $bp] eq $net} { lappend drv $j }
            }
            if {![llength $drv]} { lappend bad "$i/$pin (row $row) on net $net, which no bias cell drives"; continue }
            foreach j $drv {
                set jr [lindex [dict get $insts $j] 1]
                if {$jr ne $row} { lappend bad "$i/$pin (row $row) fed by $j of row $jr" }
            }
        }
    }
    set nb [llength [concat {*}[dict values $brow]]]
    set ok [expr {![llength $bad]}]
    if {!$ok} { return [list 0 "[llength $bad] problem(s): [join [lrange $bad 0 5] {; }]"] }
    if {!$nb} { return [list 1 "no row-biased cell among [dict size $insts] cells ([llength [lsort -unique [lmap {i v} $insts {lindex $v 1}]]] rows)"] }
    return [list 1 "$nb row-biased cell(s) in [dict size $brow] row(s), each row with one bias cell feeding its own row's cells"]
}

# ---------------------------------------------------------------- main
set print [expr {[lindex $argv end] eq "-print"}]
if {$print} { set argv [lrange $argv 0 end-1] }
lassign $argv kind name
switch -- $kind {
    def {
        set f [lindex $argv 2]
        if {[catch {brow::read_def [file join $::root $f]} r]} { set verdict [list 0 "cannot read $f: $r"]
        } else { set verdict [brow::verdict {*}$r] }
        set what "placed block [file tail $f]"
    }
    column {
        lassign [lrange $argv 2 3] mag sp
        set top [file rootname [file tail $mag]]
        if {[catch {list [brow::read_mag [file join $::root $mag]] [brow::read_spice [file join $::root $sp] $top]} r]} {
            set verdict [list 0 "cannot read $mag / $sp: $r"]
        } else { set verdict [brow::verdict {*}$r] }
        set what "column [file tail $mag] + [file tail $sp]"
    }
    default { igdar::die "usage: flow/bias_rows.tcl def NAME FILE.def ?-print? | column NAME FILE.mag FILE.spice ?-print?" }
}
lassign $verdict ok det
if {$print} {
    puts "IGDAR bias-rows $name [expr {$ok ? "PASS" : "FAIL"}] $what: $det"
} else {
    igdar::result bias-rows $name $ok "$what: $det"
}
