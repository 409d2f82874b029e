#!/usr/bin/env tclsh
# Planted inputs for the characterisation gate (tests/gates.tcl, gate char):
# each command runs the char step's own verdict code on them and prints its
# verdict line (no result file is written).
#   tclsh tests/char_cases.tcl func CELL FUNCS
#       check_functions of CELL with FUNCS (output -> Liberty function) in
#       place of its -func
#   tclsh tests/char_cases.tcl held high|low inside|past
#       judge_held with the H1 (high) or L2 (low) level 5 % of held_margin
#       inside or past it, the other level at the threshold's far side
#   tclsh tests/char_cases.tcl settled inside|past
#       igdar__ndrc2_1 at tt_025C_3v30, one arc window (slew 0.05 ns, 20 fF)
#       whose other inputs switch 2 ns before the related pin; the flatness
#       limit set 5 % above (inside) or below (past) the largest drift of Y
#       in the last ns before an edge, as that run measures it
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
source [file join $::root char liberty.tcl]
igdar::env_check
igdar::load_registry

lassign $argv cmd a b c
switch -- $cmd {
    func {
        lassign [igdar::char::check_functions $a $b] ok msg
        puts "IGDAR char-func $a [expr {$ok ? "PASS" : "FAIL"}] $msg"
    }
    held {
        set m $igdar::char::held_margin
        set x [expr {$b eq "inside" ? 1.05 * $m : 0.95 * $m}]
        set h1 [expr {$igdar::char::slew_hi + ($a eq "high" ? $x : 2 * $m)}]
        set l2 [expr {$igdar::char::slew_lo - ($a eq "low" ? $x : 2 * $m)}]
        lassign [igdar::char::judge_held $h1 $l2] ok msg
        puts "IGDAR char-held $a-$b [expr {$ok ? "PASS" : "FAIL"}] $msg"
    }
    settled {
        set k tt_025C_3v30
        set cell igdar__ndrc2_1
        set vdd [dict get $igdar::corners $k vdd]
        set igdar::char::lead_weak 2.0
        # its own deck folder: the inside and past cases and the real re-simulation
        # run side by side, and the same deck and chunk names would collide
        set igdar::char::deckdir [file join $::root build char cases settled_$a]
        # the largest drift: raise the limit past each edge's drift in turn
        set igdar::char::flat 0.0
        set dv 0.0
        for {set i 0} {$i < 4} {incr i} {
            if {![catch {igdar::char::run_corner $k [list $cell] [list [list $cell 0 0 4]]} err]} break
            if {![regexp {\(([0-9.]+) mV in the last ns} $err -> mv]} { igdar::die "settled case: $err" }
            set dv [expr {max($dv, $mv / 1e3)}]
            # (the message gives 0.1 mV: step past its rounding)
            set igdar::char::flat [expr {($dv + 6e-5) / $vdd}]
        }
        if {$dv <= 0} { igdar::die "settled case: Y did not drift at a 2 ns lead" }
        set igdar::char::flat [expr {($a eq "inside" ? 1.05 : 0.95) * $dv / $vdd}]
        set ok [expr {![catch {igdar::char::run_corner $k [list $cell] [list [list $cell 0 0 4]]} err]}]
        puts "IGDAR char-settled $a [expr {$ok ? "PASS" : "FAIL"}] drift [format %.1f [expr {1e3 * $dv}]] mV in the last ns, limit [format %.2f [expr {1e3 * $igdar::char::flat * $vdd}]] mV[expr {$ok ? "" : ": $err"}]"
    }
    default { igdar::die "usage: tclsh tests/char_cases.tcl func CELL FUNCS | held high|low inside|past | settled inside|past" }
}
