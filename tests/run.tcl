#!/usr/bin/env tclsh
# Igdar test runner: every check of every cell must have run and passed.
# Reads the result files the Makefile steps wrote; prints failures with
# their first errors, then "N passed, M failed", then the UNMET list (what the
# spec asks that is not built, met or measured yet: tests/unmet.tcl); exits 1
# on any failure.
#   tclsh tests/run.tcl            the tally and the UNMET list (make test)
#   tclsh tests/run.tcl -release   the same; exits 1 unless nothing failed and the
#                                  UNMET list is empty (make release)
set root [file normalize [file join [file dirname [info script]] ..]]
set ::root $root
source [file join $root tech rules.tcl]
source [file join $root scripts lib.tcl]
source [file join $root tests unmet.tcl]
source [file join $root tests gatecheck.tcl]
igdar::load_registry
set release [expr {[lindex $argv 0] eq "-release"}]
if {[llength $argv] && !$release} { igdar::die "usage: tclsh tests/run.tcl ?-release?" }

set expected {}
foreach c $igdar::order {
    set d [file join $root build cells $c]
    foreach s {schematic layout drc lvs lefcheck pexcheck kpex} { lappend expected [list "$s $c" [file join $d $s.result]] }
    if {[igdar::cell $c kind] in {logic tie decap bias}} {
        # the typical and slow corner of each supply the cell is made for
        foreach k $igdar::simcorners {
            if {[igdar::corner_supply $k] in [igdar::cell $c supply]} { lappend expected [list "sim-$k $c" [file join $d sim-$k.result]] }
        }
    }
}
# the characterisation of every cell at each Liberty corner of its supply (its
# verdicts and UNMET rows: char/liberty.tcl step_char)
foreach k [dict keys $igdar::corners] {
    foreach c [igdar::cells_at $k] { lappend expected [list "char-$k $c" [file join $root build cells $c char-$k.result]] }
}
foreach f [lsort [glob -nocomplain [file join $root build results *.result]]] {
    lappend expected [list [file rootname [file tail $f]] $f]
}
# OpenSTA reads and times the Liberty of every corner of the spec
set stamusts {}
foreach k [dict keys $igdar::corners] { lappend stamusts sta-igdar__$k sta_latch-igdar__$k }
foreach must [list abut-array tapnet-igdar__tap_4 views-committed models-check-kit {*}$stamusts \
              resim-tt_025C_3v30-igdar__tt_025C_3v30.lib \
              block-synth-igdar_block block-cover-igdar_block block-pnr-igdar_block \
              block-merge-igdar_block block-drc-igdar_block block-lvs-igdar_block \
              block-sta-igdar_block block-damage-igdar_block] {
    if {[lsearch -index 0 $expected $must] < 0} { lappend expected [list $must [file join $root build results $must.result]] }
}
# The datapath (the specification, section 4; mk/datapath.mk): both flavours placed and routed,
# both custom columns and their checks, the tt runs of the two columns, the CI
# Monte Carlo; a step that crashed leaves no result, which must fail
set dpm {datapath-stim-handshakes datapath-mc-col_n}
foreach fl {n t} {
    foreach s {synth pnr merge drc lvs sta} { lappend dpm block-$s-igdar_dp_$fl }
    foreach s {column drc lvs damage} { lappend dpm datapath-$s-col_$fl }
}
foreach b [dict keys [igdar::spec datapath_builds]] { lappend dpm datapath-pex-$b }
# the flows against the spec, and one bias cell per row on every placed block
# and column (a crashed check leaves no result, which must fail)
lappend dpm spec-compare-flows
foreach d [dict keys [igdar::spec flow_designs]] { lappend dpm bias-rows-$d }
foreach b [dict keys [igdar::spec datapath_builds]] { if {[string match col_* $b]} { lappend dpm bias-rows-$b } }
foreach b [dict keys [igdar::spec datapath_builds]] { lappend dpm datapath-sim-[lindex $igdar::simcorners 0]-$b }
foreach must $dpm {
    if {[lsearch -index 0 $expected $must] < 0} { lappend expected [list $must [file join $root build results $must.result]] }
}
# Monte Carlo of every MOS-NDR cell and the active planted faults (the specification, sections 6 and 7):
# a crashed run leaves no result, which must count as a failure
set musts {}
foreach c $igdar::order {
    if {[igdar::cell $c seq] eq "ndr"} { lappend musts mc-$c }
}
foreach f [glob -nocomplain [file join $root tests cases faults *.txt]] {
    set fc [lindex [regexp -inline -line {^cell\s+(\S+)} [igdar::slurp $f]] 1]
    if {$fc ne "" && [dict exists $igdar::cells $fc]} { lappend musts fault-[file rootname [file tail $f]]-$fc }
}
# the command cases (tests/cases/cli: clear errors, the release gate) and the
# synth cases (tests/cases/synth: unmapped cells must fail synthesis)
foreach f [glob -nocomplain [file join $root tests cases cli *.txt]] { lappend musts cli-[file rootname [file tail $f]] }
foreach f [glob -nocomplain [file join $root tests cases synth *.v]] { lappend musts synthcase-[file rootname [file tail $f]] }
foreach must $musts {
    if {[lsearch -index 0 $expected $must] < 0} { lappend expected [list $must [file join $root build results $must.result]] }
}
set pass 0; set fail 0
foreach e $expected {
    lassign $e what f
    lassign [igdar::read_result $f] st det
    if {$st eq "PASS"} { incr pass } else { incr fail; puts "FAIL $what: $det" }
}
# the gate table (tests/gates.tcl): every result judged by a gate, every gate
# seen to pass just inside and fail just past its limit
gates::load
lassign [gates::verdict $expected] gok gdet gbad
if {$gok} { incr pass } else {
    incr fail
    puts "FAIL gate table: $gdet"
    foreach b $gbad { puts "  $b" }
}
set rows [unmet::all [lmap e $expected {lindex $e 1}]]
puts "$pass passed, $fail failed"
unmet::print $rows
if {$release} {
    lassign [unmet::release_verdict $fail $rows] ok msg
    puts $msg
    exit [expr {!$ok}]
}
exit [expr {$fail > 0}]
