#!/usr/bin/env tclsh
# Planted faults (the specification's three, section 7): damaged copies of real cells,
# built under build/faults/ at test time, each of which the named check must
# catch while an undamaged copy built the same way passes it.
#
#   tclsh tests/faults/faults.tcl list              active faults: "FAULT:CELL" lines
#   tclsh tests/faults/faults.tcl run FAULT ?N?     -> build/results/fault-FAULT-CELL.result
#                                                   (N: Monte Carlo samples, halfwidth)
# Faults: tests/cases/faults/FAULT.txt ("fault", "cell", "corner"/"cond", "pins"
# lines; the comments say what is changed and how).  A fault whose cell is not
# in the registry is inactive (listed on stderr).
set ::root [file normalize [file join [file dirname [info script]] .. ..]]
# the pipeline's procedures, sourced as the driver scripts/igdar.tcl sources them
foreach l [split [apply {f {set h [open $f]; set s [read $h]; close $h; return $s}} [file join $::root scripts igdar.tcl]] \n] {
    if {[regexp {^source \[file join \$::root ([^\]]+)\]\s*$} $l -> p]} { source [file join $::root {*}$p] }
}
source [file join $::root char mc.tcl]

namespace eval flt {
    variable redirect [dict create]   ;# cell -> build dir of the copy under test
    variable captured {}
    variable capture 0
}
# the checks find a cell's files through igdar::bdir; a copy is checked by
# pointing the cell's name at the copy's directory; result lines are collected
rename igdar::bdir igdar::flt_bdir_orig
proc igdar::bdir {name} {
    if {[dict exists $::flt::redirect $name]} { return [dict get $::flt::redirect $name] }
    return [igdar::flt_bdir_orig $name]
}
rename igdar::result igdar::flt_result_orig
proc igdar::result {step what ok detail {unmet {}}} {
    if {$::flt::capture} {
        set ::flt::captured [list $ok $detail]
        puts "    check: IGDAR $step $what [expr {$ok ? {PASS} : {FAIL}}] $detail"
        return $ok
    }
    return [igdar::flt_result_orig $step $what $ok $detail $unmet]
}
proc flt::with_copy {cell dir script} {
    variable redirect
    set saved $redirect
    dict set redirect $cell $dir
    set err [catch {uplevel 1 $script} r]
    set redirect $saved
    if {$err} { return -code error $r }
    return $r
}
proc flt::short {s {n 200}} {
    set s [string map {\n " "} $s]
    expr {[string length $s] > $n ? "[string range $s 0 $n]..." : $s}
}

# ---------------------------------------------------------------- cases
proc flt::case {fault} {
    set f [file join $::root tests cases faults $fault.txt]
    if {![file exists $f]} { igdar::die "no fault description $f" }
    set d [dict create]
    foreach l [split [igdar::slurp $f] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        dict set d [lindex $l 0] [lrange $l 1 end]
    }
    foreach k {fault cell} { if {![dict exists $d $k]} { igdar::die "$f: no '$k' line" } }
    if {[dict get $d fault] ne $fault} { igdar::die "$f: 'fault [dict get $d fault]' does not match its file name" }
    # the test that builds it: a "kind" line, else the fault's own name
    if {![dict exists $d kind]} { dict set d kind $fault }
    if {[info procs ::flt::[dict get $d kind]] eq ""} { igdar::die "$f: no fault test '[dict get $d kind]'" }
    return $d
}
proc flt::faults {} {
    lmap f [lsort [glob -nocomplain -directory [file join $::root tests cases faults] *.txt]] {file rootname [file tail $f]}
}

# ---------------------------------------------------------------- copies
proc flt::top {fault} { file join $::root build faults $fault }
# a copy from the built .mag: EDIT (Magic commands, or "" for none) run on it
proc flt::copy_from_mag {cell dir edit} {
    file delete -force $dir
    file mkdir $dir
    set src [igdar::flt_bdir_orig $cell]
    file copy -force [file join $src $cell.mag] [file join $dir $cell.mag]
    file copy -force [file join $src ${cell}_sch.spice] [file join $dir ${cell}_sch.spice]
    if {$edit eq ""} { set edit "igdar::lay::init\nload $cell\nselect top cell\nsave $cell\n" }
    igdar::spit [file join $dir edit.tcl] $edit
    magic_build $cell $dir [file join $dir edit.tcl]
}
# a copy drawn by the cell's layout script TEXT (written into DIR)
proc flt::copy_from_script {cell dir text} {
    file delete -force $dir
    file mkdir $dir
    file copy -force [file join [igdar::flt_bdir_orig $cell] ${cell}_sch.spice] [file join $dir ${cell}_sch.spice]
    igdar::spit [file join $dir $cell.tcl] $text
    magic_build $cell $dir [file join $dir $cell.tcl]
}
proc flt::magic_build {cell dir script} {
    set out [igdar::magic [file join $::root scripts mag_cell.tcl] $dir [list IGDAR_CELL $cell IGDAR_LAYOUT $script]]
    if {![string match "*IGDAR-OK $cell layout*" $out] || ![file exists [file join $dir ${cell}_pex.spice]]} {
        error "copy of $cell in $dir not built: [short [string range $out end-300 end]]"
    }
    igdar::pex_views $dir $cell
}

# ---------------------------------------------------------------- checks
proc flt::lvs {cell dir} {
    variable capture; variable captured
    set capture 1; set captured {0 "LVS did not run"}
    catch {with_copy $cell $dir [list igdar::step_lvs $cell]} e
    set capture 0
    return $captured
}
# the extracted-netlist function check of igdar::step_sim, under a corner
# name of the copy's own (fault and copy in it) so its deck overwrites neither
# the real one nor another copy's: two faults of one cell (drswap, drswapf) run
# side by side under make -j, and with one shared name a clean-clone CI had one
# read the other's half-written deck ("can't use empty string as operand")
proc flt::func {cell dir corner} {
    set c flt_[file tail [file dirname $dir]]_[file tail $dir]_$corner
    dict set ::igdar::corners $c [dict get $::igdar::corners $corner]
    set r [with_copy $cell $dir [list igdar::sim_corner $c [list $cell]]]
    if {![dict exists $r $cell]} { return [list 0 "not simulated"] }
    return [dict get $r $cell]
}
proc flt::mc {cell dir cond n} {
    set out [file join $dir mc]
    mc::run $cell $cond $n $out -pex [file join $dir ${cell}_pex.spice]
    set s [mc::readsum [file join $out $cell $cond.sum]]
    if {$s eq ""} { return [list 0 "no Monte Carlo summary"] }
    return [mc::verdict $s]
}

# ---------------------------------------------------------------- faults
# every fault: {caught-by ...} on the damaged copy, the control must pass;
# returns {ok detail}
proc flt::verdict {dmg ctl need} {
    # dmg, ctl: dicts check -> {ok detail}; need: checks that must catch it
    set caught {}; set missed {}; set ctlbad {}
    foreach k $need {
        lassign [dict get $dmg $k] ok det
        if {$ok} { lappend missed "$k passes the damaged copy ($det)" } else { lappend caught "$k ([short $det 150])" }
        lassign [dict get $ctl $k] cok cdet
        if {!$cok} { lappend ctlbad "$k fails the undamaged copy too ([short $cdet 150])" }
    }
    set notes {}
    dict for {k v} $dmg {
        if {$k ni $need} { lappend notes "$k on the damaged copy: [expr {[lindex $v 0] ? {pass} : {FAIL}}] ([short [lindex $v 1] 100])" }
    }
    set ok [expr {![llength $missed] && ![llength $ctlbad]}]
    set det {}
    if {[llength $ctlbad]} { lappend det "INCONCLUSIVE: [join $ctlbad {; }]" }
    foreach m $missed { lappend det "NOT caught: $m" }
    if {[llength $caught]} { lappend det "caught by [join $caught { and }]" }
    if {![llength $ctlbad]} { lappend det "undamaged copy passes [join $need { and }]" }
    foreach n $notes { lappend det "note: $n" }
    return [list $ok [join $det { | }]]
}

proc flt::gatecut {c n} {
    set cell [dict get $c cell]
    set corner [dict get $c corner]
    set top [top gatecut]
    file delete -force $top
    set pd [file join $top plan]
    lassign [igdar::run python3 [file join $::root tests faults gatecut.py] $cell \
                 [file join [igdar::flt_bdir_orig $cell] $cell.gds] $pd] st out
    if {$st} { error "gatecut.py: $out" }
    puts "  gatecut $cell: [lindex [regexp -inline {\{(.*)\}} $out] 1]"
    set res [dict create]
    foreach v {gatecut control} {
        set dir [file join $top $v]
        copy_from_mag $cell $dir [expr {$v eq "control" ? "" : [igdar::slurp [file join $pd edit.tcl]]}]
        dict set res $v lvs [lvs $cell $dir]
        dict set res $v function [func $cell $dir $corner]
    }
    return [verdict [dict get $res gatecut] [dict get $res control] {lvs function}]
}

proc flt::halfwidth {c n} {
    set cell [dict get $c cell]
    set cond [dict get $c cond]
    set top [top [dict get $c fault]]
    file delete -force $top
    set src [file join [igdar::cell $cell dir] $cell.tcl]
    set text [igdar::slurp $src]
    # the script sources its family's procedures beside it: point that at the real folder
    set text [string map [list {[file dirname [info script]]} "{[igdar::cell $cell dir]}"] $text]
    set lines [split $text \n]
    # which argument of which generator call counts the halved device's fingers:
    # `draw PROC ARG FULL HALF` in the case file; default the baseline's MNDR
    # (`ndrc NAME NSITES INS LIN WPIN LNDR WNDR 2 LVAL`, argument 8: 2 -> 1)
    lassign [expr {[dict exists $c draw] ? [dict get $c draw] : {ndrc 8 2 1}}] gen arg full halfn
    set k [lsearch -regexp $lines "^\\s*$gen\\s+$cell\\s"]
    if {$k < 0} { error "$src has no `$gen $cell ...` call" }
    set call [string trim [lindex $lines $k]]
    if {[lindex $call $arg] ne $full} { error "$src: expected argument $arg of `$gen $cell ...` to be $full, have `$call`" }
    set half [lreplace $call $arg $arg $halfn]
    set res [dict create]
    foreach v {halfwidth control} {
        set dir [file join $top $v]
        set t [expr {$v eq "control" ? $text : [join [lreplace $lines $k $k "    $half"] \n]}]
        puts "  halfwidth $cell $v: [expr {$v eq "control" ? $call : $half}]"
        copy_from_script $cell $dir $t
        dict set res $v mc [mc $cell $dir $cond $n]
        dict set res $v lvs [lvs $cell $dir]
    }
    # the control must be the cell itself
    set same [expr {[igdar::slurp [file join $top control ${cell}_pex.spice]] eq [igdar::slurp [file join [igdar::flt_bdir_orig $cell] ${cell}_pex.spice]]}]
    if {!$same} { dict set res control mc [list 0 "its extracted netlist differs from the cell's own"] }
    lassign [verdict [dict get $res halfwidth] [dict get $res control] {mc}] ok det
    set det [string map [list "caught by mc" "caught by the Monte Carlo margin check at $cond" "passes mc" "passes the Monte Carlo margin check at $cond"] $det]
    if {$same} { append det " | undamaged copy's R+C netlist equals the cell's" }
    return [list $ok $det]
}

proc flt::pins {cell spec} {
    lassign [igdar::io $cell] ins outs
    if {[llength $spec] == 2} {
        foreach p $spec { if {$p ni $ins} { error "pin $p is not an input of $cell (inputs: $ins)" } }
        return $spec
    }
    set d [lsearch -inline -regexp $ins {^D}]
    set e [lsearch -inline -regexp $ins {^(EN|E|G|GATE|LE|L)(_N|N|B)?$}]
    if {$d eq "" || $e eq ""} { error "cannot tell data and enable apart in the inputs of $cell ($ins): name them in tests/cases/faults/drswap.txt (pins DATA ENABLE)" }
    return [list $d $e]
}
proc flt::drswap {c n} {
    set cell [dict get $c cell]
    set corner [dict get $c corner]
    lassign [pins $cell [expr {[dict exists $c pins] ? [dict get $c pins] : "auto"}]] a b
    lassign [igdar::io $cell] ins outs
    set top [top [dict get $c fault]]
    file delete -force $top
    set pd [file join $top plan]
    lassign [igdar::run python3 [file join $::root tests damage plan.py] swap $cell \
                 [file join [igdar::flt_bdir_orig $cell] $cell.gds] $pd \
                 --inputs [join $ins ,] --outputs [join $outs ,] --swap $a,$b] st out
    if {$st || ![file exists [file join $pd ${a}_$b edit.tcl]]} { error "plan.py swap $a,$b: [short $out]" }
    set res [dict create]
    foreach {v e} [list swap [file join $pd ${a}_$b edit.tcl] control ""] {
        set dir [file join $top $v]
        copy_from_mag $cell $dir [expr {$e eq "" ? "" : [igdar::slurp $e]}]
        dict set res $v function [func $cell $dir $corner]
        dict set res $v lvs [lvs $cell $dir]
    }
    lassign [verdict [dict get $res swap] [dict get $res control] {function}] ok det
    return [list $ok "data $a and enable $b swapped: $det"]
}

# ---------------------------------------------------------------- main
proc flt::main {argv} {
    igdar::env_check
    igdar::load_registry
    mc::ndr_procs
    lassign $argv cmd fault n
    switch -- $cmd {
        list {
            foreach f [faults] {
                set c [case $f]
                if {[dict exists $::igdar::cells [dict get $c cell]]} {
                    puts "$f:[dict get $c cell]"
                } else {
                    puts stderr "faults: $f inactive (no cell [dict get $c cell] in the registry yet)"
                }
            }
        }
        run {
            if {$fault ni [faults]} { igdar::die "unknown fault '$fault' (have: [faults])" }
            set c [case $fault]
            set cell [dict get $c cell]
            if {![dict exists $::igdar::cells $cell]} { igdar::die "fault $fault: cell $cell is not in the registry" }
            if {$n eq ""} { set n 20 }
            if {![string is integer -strict $n] || $n < 1} { igdar::die "sample count '$n' is not a positive integer" }
            if {[catch {flt::[dict get $c kind] $c $n} r]} {
                puts stderr $::errorInfo
                set r [list 0 "fault test crashed: [short $r 300]"]
            }
            igdar::result fault-$fault $cell {*}$r
        }
        default { igdar::die "usage: faults.tcl list | run FAULT ?N?" }
    }
}
flt::main $argv
