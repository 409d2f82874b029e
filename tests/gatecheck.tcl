#!/usr/bin/env tclsh
# The gate table (tests/gates.tcl) and its checks. A gate is a check that gives
# a verdict against a limit; the table names each gate, its limit, the result
# files it writes (patterns over their "STEP WHAT") and the labels it must be
# seen to judge (each side of a two-sided limit, each kind of input it judges).
# A case is one planted input, the verdict the real gate code must give it, and
# the result file that shows it:
#   -run CMD     tests/gatecheck.tcl runs CMD in the repository root and takes
#                the gate's verdict from the last "IGDAR step what PASS|FAIL"
#                line it prints -> build/results/gatecase-GATE-CASE.result,
#                PASS when that verdict is the case's (and every -expect text is
#                in the output)
#   -needs FILES make prerequisites of a -run case besides the built cells
#   -result R    the result R of another step, which PASSes only when its
#                planted input got the case's verdict (a damage, fault, synth or
#                command case); R is a result name as tests/run.tcl lists it
# tests/run.tcl calls gates::verdict with every result of the run: each must be
# judged by a gate of the table or be a case; each gate needs, for every label,
# a case just inside its limit (PASS) and one just past it (FAIL), each PASSing.
#   tclsh tests/gatecheck.tcl mk              make rules of the -run cases (build/gates.mk)
#   tclsh tests/gatecheck.tcl run GATE/CASE   one -run case -> its result
#   tclsh tests/gatecheck.tcl table ?FILE?    the table's own consistency (a copy: FILE)
#   tclsh tests/gatecheck.tcl results DIR     every result file in DIR judged by a gate
set ::root [file normalize [file join [file dirname [info script]] ..]]

namespace eval gates {
    variable gates [dict create]   ;# name -> {limit judges labels}
    variable cases [dict create]   ;# "gate/case" -> {gate case labels verdict run result expect}
    variable order {}
    variable errors {}
}

# the table's two commands
proc gates::gate {name args} {
    variable gates; variable errors; variable order
    set o [dict create -limit "" -judges {} -labels {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { lappend errors "gate $name: unknown option $k"; continue }
        dict set o $k $v
    }
    if {[dict exists $gates $name]} { lappend errors "gate $name given twice" }
    foreach k {-limit -judges -labels} {
        if {[dict get $o $k] eq ""} { lappend errors "gate $name has no $k" }
    }
    dict set gates $name [dict create limit [dict get $o -limit] judges [dict get $o -judges] labels [dict get $o -labels]]
    lappend order $name
}
proc gates::case {gate name args} {
    variable gates; variable cases; variable errors
    set o [dict create -labels {} -verdict "" -run "" -result "" -expect {} -needs {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { lappend errors "case $gate/$name: unknown option $k"; continue }
        if {$k eq "-expect"} { dict lappend o -expect $v } else { dict set o $k $v }
    }
    set key $gate/$name
    if {![dict exists $gates $gate]} { lappend errors "case $key: no gate $gate above it" }
    if {[dict exists $cases $key]} { lappend errors "case $key given twice" }
    if {[dict get $o -verdict] ni {PASS FAIL}} { lappend errors "case $key: -verdict must be PASS or FAIL" }
    if {([dict get $o -run] eq "") == ([dict get $o -result] eq "")} { lappend errors "case $key: give one of -run, -result" }
    if {![llength [dict get $o -labels]]} { lappend errors "case $key has no -labels" }
    if {[dict exists $gates $gate]} {
        foreach l [dict get $o -labels] {
            if {$l ni [dict get $gates $gate labels]} { lappend errors "case $key: label $l is not one of gate $gate's ([dict get $gates $gate labels])" }
        }
    }
    if {![regexp {^[A-Za-z0-9_.]+$} $name]} { lappend errors "case $key: a case name is letters, digits, _ and ." }
    dict set cases $key [dict create gate $gate case $name labels [dict get $o -labels] verdict [dict get $o -verdict] \
                             run [dict get $o -run] result [dict get $o -result] expect [dict get $o -expect] \
                             needs [dict get $o -needs]]
}

proc gates::load {{file {}}} {
    variable gates; variable cases; variable errors; variable order
    set gates [dict create]; set cases [dict create]; set errors {}; set order {}
    if {$file eq ""} { set file [file join $::root tests gates.tcl] }
    if {![file exists $file]} { lappend errors "no gate table $file"; return }
    namespace eval ::gates { namespace export gate case }
    namespace eval ::gates::table { namespace import ::gates::gate ::gates::case }
    if {[catch {namespace eval ::gates::table [list source $file]} err]} { lappend errors "gate table $file: $err" }
    namespace delete ::gates::table
}

# the result name a -run case writes
proc gates::case_result {key} { return gatecase-[string map {/ -} $key] }

# Consistency of the table alone: errors while reading it, and for every gate and
# label a PASS case and a FAIL case. Returns a list of problems.
proc gates::table_problems {} {
    variable gates; variable cases; variable errors
    set bad $errors
    dict for {g v} $gates {
        foreach l [dict get $v labels] {
            foreach want {PASS FAIL} side {"just inside (PASS)" "just past (FAIL)"} {
                set n 0
                dict for {k c} $cases {
                    if {[dict get $c gate] eq $g && $l in [dict get $c labels] && [dict get $c verdict] eq $want} { incr n }
                }
                if {!$n} { lappend bad "gate $g, label $l: no case $side" }
            }
        }
    }
    return $bad
}

# The verdict over a run. RESULTS: list of {name file} as tests/run.tcl builds
# it (name "STEP CELL" for per-cell results, the file's root name otherwise).
# Returns {ok detail problems}.
proc gates::verdict {results} {
    variable gates; variable cases
    set bad [table_problems]
    set byname [dict create]
    foreach r $results { dict set byname [lindex $r 0] [lindex $r 1] }
    # every case's result exists and PASSes
    set caseres [dict create]
    set npass 0
    dict for {k c} $cases {
        if {[dict get $c run] ne ""} {
            set rn [case_result $k]
            set names [list $rn]
        } else {
            # a -result may be a glob over result names: every match must PASS
            set rn [dict get $c result]
            set names [lsearch -all -inline -glob [dict keys $byname] $rn]
            if {![llength $names]} { lappend bad "case $k: no result $rn in this run"; continue }
        }
        set nbad 0
        foreach n $names {
            dict set caseres $n 1
            set f [expr {[dict exists $byname $n] ? [dict get $byname $n] : [file join $::root build results $n.result]}]
            lassign [igdar::read_result $f] st det
            if {$st ne "PASS"} { incr nbad; lappend bad "case $k ([dict get $c verdict] wanted): $n $st [string range $det 0 120]" }
        }
        if {!$nbad} { incr npass }
    }
    # every result of the run is judged by a gate or is a case
    set orphans [orphans [lmap r $results {expr {[dict exists $caseres [lindex $r 0]] ? [continue] : $r}}]]
    if {[llength $orphans]} { lappend bad "[llength $orphans] results judged by no gate of tests/gates.tcl: [join [lrange $orphans 0 5] {, }]" }
    set ok [expr {![llength $bad]}]
    set det "[dict size $gates] gates, [dict size $cases] cases ($npass seen as they must)"
    return [list $ok $det $bad]
}

# the results of RESULTS ({name file} pairs) that no gate judges (a gatecase
# result is a case's own)
proc gates::orphans {results} {
    variable gates
    set out {}
    foreach r $results {
        lassign $r name f
        if {[string match gatecase-* $name]} continue
        set sw [result_step_what $f $name]
        set judged 0
        dict for {g v} $gates {
            foreach p [dict get $v judges] { if {[string match $p $sw]} { set judged 1; break } }
            if {$judged} break
        }
        if {!$judged} { lappend out "$name ($sw)" }
    }
    return $out
}

# "STEP WHAT" of a result file (its first line), or its name when it has none
proc gates::result_step_what {f name} {
    if {[file exists $f] && [regexp {^IGDAR (\S+) (\S+) } [lindex [split [igdar::slurp $f] \n] 0] -> s w]} { return "$s $w" }
    return $name
}

# ---------------------------------------------------------------- -run cases
proc gates::run_case {key} {
    variable cases
    if {![dict exists $cases $key]} { igdar::die "no case $key in tests/gates.tcl" }
    set c [dict get $cases $key]
    if {[dict get $c run] eq ""} { igdar::die "case $key is a -result case (its result comes from another step)" }
    set cmd [dict get $c run]
    set here [pwd]; cd $::root
    set st [catch {exec {*}$cmd 2>@1} out]
    cd $here
    set got ""
    foreach {- s w v} [regexp -all -inline -line {^IGDAR (\S+) (\S+) (PASS|FAIL)} $out] { set got $v; set sw "$s $w" }
    set want [dict get $c verdict]
    set bad {}
    if {$got eq ""} { lappend bad "no verdict line (exit $st): [string range [string trim $out] 0 200]" }
    if {$got ne "" && $got ne $want} { lappend bad "the gate said $got, the case wants $want" }
    foreach e [dict get $c expect] { if {[string first $e $out] < 0} { lappend bad "output lacks '$e'" } }
    set line [lindex [regexp -all -inline -line {^IGDAR \S+ \S+ (?:PASS|FAIL).*$} $out] end]
    set ok [expr {![llength $bad]}]
    set det [expr {$ok ? "$want as it must: [string range $line 0 240]" : "[join $bad {; }] ([string range $line 0 200])"}]
    return [igdar::result gatecase [string map {/ -} $key] $ok $det]
}

proc gates::main {argv} {
    variable cases
    load
    switch -- [lindex $argv 0] {
        mk {
            # one make rule per -run case: it reruns when the table, its case
            # folder or its -needs change (the built cells: GATECASE_DEPS)
            puts "# Generated from tests/gates.tcl by `tclsh tests/gatecheck.tcl mk`; do not edit."
            set all {}
            dict for {k c} $cases {
                if {[dict get $c run] eq ""} continue
                set r build/results/[case_result $k].result
                lappend all $r
                puts "$r: tests/gates.tcl tests/gatecheck.tcl \$(GATECASE_DEPS) [join [dict get $c needs]]"
                puts "\t@\$(TCLSH) tests/gatecheck.tcl run $k"
            }
            puts "GATECASE_RESULTS := [join $all]"
        }
        run { run_case [lindex $argv 1] }
        results {
            # the orphan part of the verdict on a folder of made-up result files
            # (its own cases): each must be judged by a gate of the table
            set dir [file join $::root [lindex $argv 1]]
            set rs [lmap f [lsort [glob -nocomplain -directory $dir *.result]] {list [file rootname [file tail $f]] $f}]
            if {![llength $rs]} { igdar::die "no result files in $dir" }
            set orph [orphans $rs]
            set ok [expr {![llength $orph]}]
            puts "IGDAR gate-results [file tail $dir] [expr {$ok ? {PASS} : {FAIL}}] [llength $rs] results, [expr {$ok ? "each judged by a gate" : "judged by no gate: [join $orph {, }]"}]"
        }
        table {
            # the table check on a copy (its own cases: a gate with no FAIL case)
            if {[llength $argv] > 1} { load [lindex $argv 1] }
            set p [table_problems]
            set ok [expr {![llength $p]}]
            puts "IGDAR gate-table [file tail [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tests/gates.tcl"}]] [expr {$ok ? {PASS} : {FAIL}}] [expr {$ok ? "consistent" : [join [lrange $p 0 4] {; }]}]"
        }
        default { igdar::die "usage: tclsh tests/gatecheck.tcl mk | run GATE/CASE | table ?FILE?" }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $::root tech rules.tcl]
    source [file join $::root scripts lib.tcl]
    igdar::load_registry
    gates::main $argv
}
