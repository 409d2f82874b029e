# The UNMET list: every figure of the spec (tech/spec.tcl) not met or not
# measured in this run, every requested cell, system, fault or damage kind not
# built, every condition a cell does not claim, every limit exceeded that a
# report only mentions. Two sources:
#   - the UNMET rows the steps wrote into their result files (igdar::result);
#   - the rows below, comparing the spec with the registry, the run's result
#     files and the committed reports.
# Each row is {what where number limit} (igdar::row). Sourced by tests/run.tcl
# after tech/rules.tcl and scripts/lib.tcl (igdar::load_registry done).

namespace eval unmet {}

# rows from the spec against what is built and measured; RESULTS: the result
# files of this run (list of paths)
proc unmet::spec_rows {results} {
    set rows {}
    set have [lmap f $results {expr {[file exists $f] ? [file rootname [file tail $f]] : [continue]}}]
    # requested cells
    dict for {c v} [igdar::spec cells] {
        if {![dict exists $::igdar::cells $c]} {
            lappend rows [igdar::row "requested cell not built" "$c: [dict get $v what] (release [dict get $v release])" \
                              "no cells/*/cell.tcl entry" "named in [igdar::spec_cite cells]"]
        }
    }
    # requested systems: built when a result of theirs is in this run
    dict for {s v} [igdar::spec systems] {
        if {![llength [lsearch -all -glob $have [dict get $v results]]]} {
            lappend rows [igdar::row "requested system not built" "$s: [dict get $v what] (release [dict get $v release])" \
                              "no [dict get $v results] result in this run" "named in [igdar::spec_cite systems]"]
        }
    }
    # every cell at every supply of the spec (cell.tcl -supply)
    set sups [dict keys [igdar::spec supplies]]
    foreach c $::igdar::order {
        if {[igdar::cell $c kind] in {tap fill}} continue
        foreach v $sups {
            if {$v ni [igdar::cell $c supply]} {
                lassign [igdar::supply_bounds $v] lo nom hi
                lappend rows [igdar::row "cell not made for a supply" "$c at $v ($lo-$hi V)" \
                                  "made for [join [igdar::cell $c supply] ,] only (cell.tcl -supply)" "every cell works at $nom V +/- [format %g [expr {100 * [dict get [igdar::spec supplies] $v tol]}]] % ([igdar::spec_cite supplies])"]
            }
        }
    }
    # Monte Carlo supplies against the spec's bounds
    foreach {v vdds} [igdar::spec mc_vdd] {
        set tol [dict get [igdar::spec supplies] $v tol]
        foreach x $vdds b [igdar::supply_bounds $v] side {low nominal high} {
            if {abs($x - $b) > 1e-6} {
                lappend rows [igdar::row "Monte Carlo supply off the specification" "$v $side supply (spec mc_vdd: char/mc.tcl, datapath/dp.tcl)" \
                                  "[format %.2f $x] V" "[format %.2f $b] V ([dict get [igdar::spec supplies] $v nom] V [expr {$side eq {low} ? {-} : {+}}] [format %g [expr {100 * $tol}]] %, [igdar::spec_cite mc_vdd])"]
            }
        }
    }
    # planted faults: a case file naming the spec's cell, and its result in this run
    dict for {f v} [igdar::spec faults] {
        set cf [file join $::root tests cases faults $f.txt]
        set cell [dict get $v cell]
        if {![file exists $cf]} {
            lappend rows [igdar::row "planted fault not built" "$f: [dict get $v what]" "no tests/cases/faults/$f.txt" "the three planted faults of [igdar::spec_cite faults]"]
        } elseif {![regexp -line "^cell\\s+$cell\\s*$" [igdar::slurp $cf]]} {
            lappend rows [igdar::row "planted fault on another cell" "$f (tests/cases/faults/$f.txt)" "not on $cell" "$cell ([igdar::spec_cite faults])"]
        } elseif {"fault-$f-$cell" ni $have} {
            lappend rows [igdar::row "planted fault not run" "$f on $cell" "no fault-$f-$cell result in this run" "caught by [join [dict get $v caught] { and }] ([igdar::spec_cite faults])"]
        }
    }
    # damage kinds: each run on at least one cell
    dict for {k v} [igdar::spec damage_kinds] {
        if {![llength [lsearch -all -glob $have damage-$k-*]]} {
            lappend rows [igdar::row "damage kind not run" "$k: [dict get $v what]" "no damage-$k-* result in this run" "caught by [join [dict get $v caught] { and }] ([igdar::spec_cite damage_kinds])"]
        }
    }
    # datapath builds and their figures (area, completion delay, energy per
    # handshake come from the extracted tt run of each build)
    set tt [lindex [igdar::spec simcorners] 0]
    dict for {b v} [igdar::spec datapath_builds] {
        if {"datapath-pex-$b" ni $have} {
            lappend rows [igdar::row "datapath build not built" "$b: [dict get $v what]" "no datapath-pex-$b result in this run" "the four builds of [igdar::spec_cite datapath_builds]"]
        } elseif {"datapath-sim-$tt-$b" ni $have} {
            lappend rows [igdar::row "datapath figures not measured in this run" "$b: [join [igdar::spec datapath_figures] {, }] at $tt" \
                              "extracted sim not in make test (make datapath, reports/datapath.md)" "reported for every build ([igdar::spec_cite datapath_figures])"]
        }
    }
    foreach b [igdar::spec datapath_mc_builds] {
        if {"datapath-mc-$b" ni $have} {
            lappend rows [igdar::row "datapath Monte Carlo not run" $b "no datapath-mc-$b result in this run" "[igdar::spec mc_rule] ([igdar::spec_cite mc_rule])"]
        }
    }
    # the CI time, as last measured on a clean clone (reports/ci_time.md)
    lappend rows {*}[ci_time_rows]
    return $rows
}

# reports/ci_time.md (or the report F): "Total wall time: **S s**" on "(N cores)";
# a row when it is over the spec's ci_limit_min or was measured on more than
# ci_limit_cores cores
proc unmet::ci_time_rows {{f {}}} {
    set lim [igdar::spec ci_limit_min]
    set cores [igdar::spec ci_limit_cores]
    if {$f eq ""} { set f [file join $::root reports ci_time.md] }
    set limit "$lim min on $cores cores ([igdar::spec_cite ci_limit_min])"
    set where [string map [list $::root/ {}] [file normalize $f]]
    if {![file exists $f]} { return [list [igdar::row "CI time not measured" $where "no report" $limit]] }
    set t [igdar::slurp $f]
    if {![regexp {Total wall time: \*\*(\d+) s\*\*} $t -> s] || ![regexp {\((\d+) cores\)} $t -> n]} {
        return [list [igdar::row "CI time not measured" $where "no total wall time on a stated core count" $limit]]
    }
    if {$n > $cores} {
        return [list [igdar::row "CI time not measured on the specification's machine size" $where "$s s on $n cores" $limit]]
    }
    if {$s > 60 * $lim} {
        return [list [igdar::row "CI time over the limit" $where "$s s ([format %.1f [expr {$s / 60.0}]] min) on $n cores" $limit]]
    }
    return {}
}

# the rows the run's result files carry
proc unmet::result_rows {results} {
    set rows {}
    foreach f $results { lappend rows {*}[igdar::read_unmet $f] }
    return $rows
}

# every row, sorted and without duplicates
proc unmet::all {results} {
    return [lsort -unique [concat [result_rows $results] [spec_rows $results]]]
}

# The release gate: a release is cut only with no failed check and no UNMET
# row. Returns {ok message}.
proc unmet::release_verdict {nfail rows} {
    set n [llength $rows]
    if {$nfail == 0 && $n == 0} { return [list 1 "release: every check passed and the UNMET list is empty"] }
    set why {}
    if {$nfail} { lappend why "$nfail failed checks" }
    if {$n} { lappend why "$n UNMET rows" }
    return [list 0 "release refused: [join $why { and }]"]
}

proc unmet::print {rows} {
    puts "UNMET [llength $rows]"
    foreach r $rows { puts "  [igdar::row_text $r]" }
}

# The CI-time verdict on a given report (the gate's cases, tests/gates.tcl):
#   tclsh tests/unmet.tcl ci-time FILE   prints "IGDAR ci-time FILE PASS|FAIL ..."
#   (PASS: no UNMET row), writes no result file
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $::root tech rules.tcl]
    source [file join $::root scripts lib.tcl]
    lassign $argv cmd f
    if {$cmd ne "ci-time" || $f eq "" || [llength $argv] != 2} { igdar::die "usage: tclsh tests/unmet.tcl ci-time REPORT" }
    if {![file exists $f]} { igdar::die "no report $f" }
    set rows [unmet::ci_time_rows $f]
    set name [string map [list $::root/ {}] [file normalize $f]]
    if {[llength $rows]} {
        puts "IGDAR ci-time $name FAIL UNMET [igdar::row_text [lindex $rows 0]]"
    } else {
        regexp {Total wall time: \*\*(\d+) s\*\*} [igdar::slurp $f] -> s
        regexp {\((\d+) cores\)} [igdar::slurp $f] -> n
        puts "IGDAR ci-time $name PASS $s s on $n cores, within [igdar::spec ci_limit_min] min on [igdar::spec ci_limit_cores] cores: no UNMET row"
    }
}
