#!/usr/bin/env tclsh
# Command cases (tests/cases/cli/CASE.txt): bad input must give a clear error,
# and the release gate must refuse while anything fails or is unmet.
#   tclsh tests/cli.tcl CASE   -> build/results/cli-CASE.result
# Case lines (one each, # comments):
#   env NAME VALUE        set in the command's environment (repeatable)
#   run WORD...           the command, run in the repository root
#   gate FAILS ROWS       instead of run: tests/unmet.tcl's release verdict on
#                         FAILS failed checks and ROWS made-up UNMET rows
#   exit N                its exit status must be N (gate: 0 accept, 1 refuse)
#   expect TEXT           its output must hold TEXT (repeatable)
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
source [file join $::root tests unmet.tcl]
igdar::load_registry

set case [lindex $argv 0]
set f [file join $::root tests cases cli $case.txt]
if {$case eq "" || ![file exists $f]} { igdar::die "usage: tclsh tests/cli.tcl CASE (no tests/cases/cli/$case.txt)" }
set envs {}; set cmd {}; set gate {}; set want {}; set expects {}
foreach l [split [igdar::slurp $f] \n] {
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    set rest [string trim [string range $l [string length [lindex $l 0]] end]]
    switch -- [lindex $l 0] {
        env    { lappend envs [lindex $l 1] [lindex $l 2] }
        run    { set cmd [lrange $l 1 end] }
        gate   { set gate [lrange $l 1 2] }
        exit   { set want [lindex $l 1] }
        expect { lappend expects $rest }
        default { igdar::die "$f: unknown line '$l'" }
    }
}
if {($cmd eq "") == ($gate eq "") || $want eq ""} { igdar::die "$f: a case needs one of run/gate, and exit" }
if {$gate ne ""} {
    lassign $gate nf nr
    set rows {}
    for {set k 0} {$k < $nr} {incr k} { lappend rows [igdar::row "made-up row $k" here 1 0] }
    lassign [unmet::release_verdict $nf $rows] ok out
    set st [expr {!$ok}]
    set what "release gate on $nf failed, $nr UNMET"
} else {
    set saved [array get ::env]
    foreach {k v} $envs { set ::env($k) $v }
    set here [pwd]; cd $::root
    set st [catch {exec {*}$cmd 2>@1} out opts]
    if {$st} { set st [lindex [dict get $opts -errorcode] 2]; if {$st eq ""} { set st 1 } }
    cd $here
    array unset ::env; array set ::env $saved
    set what "`[join $cmd]`[expr {[llength $envs] ? " with [join $envs =]" : ""}]"
}
set bad {}
if {$st != $want} { lappend bad "exit $st, want $want" }
foreach e $expects { if {[string first $e $out] < 0} { lappend bad "output lacks '$e'" } }
set first [string range [lindex [split [string trim $out] \n] 0] 0 160]
igdar::result cli $case [expr {![llength $bad]}] "$what: [expr {[llength $bad] ? [join $bad {; }] : "exit $st as expected"}] ($first)"
