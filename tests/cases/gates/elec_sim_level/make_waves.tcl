#!/usr/bin/env tclsh
# Writes the synthetic waveforms of the sim_level gate's cases (tests/gates.tcl)
# into this folder, in ngspice's wrdata form (a header of vector names, then
# one row per time point). Each holds one row per vector of the cell's bench
# (t = k * period, so the sim's sample 0.5 ns before the next vector reads
# row k), every output at its model level: on its rail, or moved off it by
# the planted amount. Rerun after a change to a bench's vectors or a cell's
# limit:  tclsh tests/cases/gates/elec_sim_level/make_waves.tcl
#
# case            corner         cell             planted
#   *_inside      every output at the limit minus 1 % of VDD, low and high
#   *_past_low    the first low output at the limit plus 1 % of VDD
#   *_past_high   the first high output at the limit plus 1 % of VDD
#   inv_behind_*  the same for the inverter behind the reduced-swing output
set ::root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::env_check
igdar::load_registry

# one wrdata row: time then values
proc row {t vals} { return [join [concat [list [format %.7e $t]] [lmap v $vals {format %.7e $v}]] "  "] }

# CORNER CELL: write TAG_inside/past_low/past_high; WHICH: out (the cell's
# output, at its own limit) or inv (the inverter behind it, at 10 %)
proc waves {tag corner cell which} {
    set b [igdar::sim_bench $corner [list $cell] [file join $::root build gatecases judge-sim]]
    lassign [dict get $b plan $cell] - outs exp per tol drv
    set vdd [dict get $b vdd]
    set o [lindex $outs 0]
    if {[llength $outs] != 1} { error "$cell: one output expected" }
    set lim [expr {$which eq "inv" ? 0.10 : $tol}]
    foreach case {inside past_low past_high} {
        set hdr [list time v(${cell}_$o)]
        if {[llength $drv]} { lappend hdr v(${cell}_${o}_r) }
        set rows [list " [join $hdr {  }]"]
        set done_low 0; set done_high 0
        set k 0
        foreach e $exp {
            set want [string index $e 0]
            set y [expr {$want ? $vdd : 0.0}]
            set r [expr {$want ? 0.0 : $vdd}]
            # the planted node's wanted level: 1 high, 0 low
            set pw [expr {$which eq "inv" ? !$want : $want}]
            set off ""
            if {$case eq "inside"} {
                set off [expr {$lim - 0.01}]
            } elseif {$case eq "past_low" && !$pw && !$done_low} {
                set off [expr {$lim + 0.01}]; set done_low 1
            } elseif {$case eq "past_high" && $pw && !$done_high} {
                set off [expr {$lim + 0.01}]; set done_high 1
            }
            if {$off ne ""} {
                set lvl [expr {$pw ? $vdd * (1 - $off) : $vdd * $off}]
                if {$which eq "inv"} { set r $lvl } else { set y $lvl }
            }
            set vals [list $y]
            if {[llength $drv]} { lappend vals $r }
            lappend rows [row [expr {$k * $per * 1e-9}] $vals]
            incr k
        }
        igdar::spit [file join [file dirname [info script]] ${tag}_$case.txt] [join $rows \n]\n
        puts "${tag}_$case: $cell at $corner, limit [format %g [expr {100 * $lim}]] %"
    }
}
waves tt_inv1 tt_025C_3v30 igdar__inv_1 out
waves tt_ndrc2 tt_025C_3v30 igdar__ndrc2_1 out
waves ss_inv1 [lindex [igdar::spec simcorners] 1] igdar__inv_1 out
waves ss_ndrc2 [lindex [igdar::spec simcorners] 1] igdar__ndrc2_1 out
waves 5v_inv1 tt_025C_5v00 igdar__inv_1 out
waves 5v_ndrcb4 tt_025C_5v00 igdar__ndrcb4_1 out
waves inv_behind tt_025C_3v30 igdar__ndrc2_1 inv
