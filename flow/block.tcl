#!/usr/bin/env tclsh
# Igdar block flow (the specification, section 9): one step per make target, each ending in one
#   IGDAR block-<step> <design> PASS|FAIL <detail>
# line written to build/results/ by the project's igdar::result.
#   tclsh flow/block.tcl synth|cover|pnr|merge|drc|lvs|sta|damage|report
# (synthcase: the synth check on a case of tests/cases/synth/ that must fail)
# The gate cases of tests/gates.tcl (printing a verdict line, no result file):
#   tclsh flow/block.tcl judge pnr DIR                the pnr verdict on files in DIR
#   tclsh flow/block.tcl covercase DESIGN CASE ?CELL?  cover on netlist copies
#   tclsh flow/block.tcl mergecase DESIGN CASE ?INST MASTER?  merge of a DEF copy
#   tclsh flow/block.tcl stacase DESIGN CASE scale CORNER F | netlist DIR SDC
# Settings come from the environment: flow/platform/config.mk (platform) and
# tests/cases/block/config.mk (design), both included by mk/block.mk.
# Work files land in $BLOCK_DIR (default build/block/; never committed); reports/block.md is the
# generated summary.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::env_check
igdar::load_registry

namespace eval blk {
    # work folder: BLOCK_DIR from the design's config.mk, else build/block
    variable dir [expr {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""
                        ? [file normalize $::env(BLOCK_DIR)] : [file join $::root build block]}]
    variable t0 [clock milliseconds]
}

proc blk::env {k} {
    if {![info exists ::env($k)] || [string trim $::env($k)] eq ""} {
        igdar::die "block: environment variable $k is empty (run through make: mk/block.mk)"
    }
    return $::env($k)
}
proc blk::design {} { return [env DESIGN_NAME] }
proc blk::f {name} { variable dir; return [file join $dir $name] }

# run a tool in build/block, its output to LOG; returns {status output}
proc blk::tool {log args} {
    variable dir
    set cwd [pwd]; cd $dir
    set st [catch {exec {*}$args 2>@1} out]
    cd $cwd
    igdar::spit [f $log] $out
    return [list $st $out]
}

# wall time of a step, kept beside its log for the report
# (UNMET: the step's UNMET rows, igdar::row)
proc blk::timed {step ok detail {unmet {}}} {
    variable t0
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    igdar::spit [f $step.time] [format %.1f $s]
    return [igdar::result block-$step [design] $ok "$detail ([format %.1f $s] s)" $unmet]
}

proc blk::magic {script log} {
    return [tool $log magic -dnull -noconsole -rcfile [igdar::pdkfile libs.tech/magic/sky130A.magicrc] $script]
}

# key value metrics file -> dict (missing file: empty dict)
proc blk::metrics {name} {
    set m [dict create]
    if {![file exists [f $name]]} { return $m }
    foreach l [split [igdar::slurp [f $name]] \n] {
        if {[llength $l] >= 2} { dict set m [lindex $l 0] [lrange $l 1 end] }
    }
    return $m
}

# ---------------------------------------------------------------- platform
proc blk::step_platform {} {
    foreach t {yosys openroad sta} {
        if {[auto_execok $t] eq ""} { igdar::die "block: tool not found on PATH: $t" }
    }
    foreach v [concat TECH_LEF [lmap k [env RCX_CORNERS] {string cat RCX_RULES_ $k}]] {
        if {![file exists [env $v]]} { igdar::die "block: $v = [env $v] does not exist (PDK_ROOT set?)" }
    }
    lassign [tool platform.log tclsh [file join $::root flow platform.tcl] [env PLATFORM_BUILD]] st out
    if {$st} { igdar::die "platform: $out" }
    puts $out
}

# ---------------------------------------------------------------- synth
# Yosys against our Liberty; the result must hold Igdar cells only. Any other
# cell type in synth.v (a Yosys internal $_..._ cell ABC left unmapped, e.g. a
# flip-flop or latch from RTL, for which Igdar has no cell) fails the step,
# named with its count.
proc blk::step_synth {} {
    file delete [f synth.v] [f synth.stat]
    lassign [tool synth.log yosys -q -c [file join $::root flow synth.tcl]] st out
    if {$st || ![file exists [f synth.v]]} {
        return [timed synth 0 "yosys failed: [string range [lindex [split [string trim $out] \n] end] 0 200]"]
    }
    set types [netlist_types [f synth.v]]
    set foreign [dict filter $types script {t n} {expr {![dict exists $::igdar::cells $t]}}]
    if {[dict size $foreign]} {
        return [timed synth 0 [unmapped_text $foreign $out]]
    }
    if {![dict size $types]} { return [timed synth 0 "no cells in synth.v"] }
    set n [tcl::mathop::+ {*}[dict values $types]]
    set det "$n cells of [dict size $types] Igdar types"
    if {[regexp {Chip area for module[^:]*:\s*([0-9.]+)} [igdar::slurp [f synth.stat]] -> area]} {
        append det ", area [format %.1f $area] um2"
    } else {
        append det ", area not in synth.stat"
    }
    return [timed synth 1 $det]
}

# Yosys's internal cell types that hold state: $_DFF_*, $_SDFFE_*, $_DLATCH_*,
# $_SR_*, $_FF_, and the word-level $dff, $adff, $dlatch, ...
proc blk::is_state_cell {t} {
    return [regexp -nocase {^\$_?(?:[a-z]*dff[a-z]*|[a-z]*dlatch[a-z]*|sr|ff)(?:_|$)} $t]
}
# "unmapped after synthesis: T xN, ... (why)" for FOREIGN (type -> count);
# LOG: Yosys's output, for its latch warning
proc blk::unmapped_text {foreign log} {
    set state {}; set internal {}; set other {}
    foreach t [lsort [dict keys $foreign]] {
        set s "$t x[dict get $foreign $t]"
        if {[is_state_cell $t]} { lappend state $s
        } elseif {[string index $t 0] eq "\$"} { lappend internal $s
        } else { lappend other $s }
    }
    set parts {}
    if {[llength $state]} { lappend parts "[join $state {, }] (Igdar has no flip-flop or latch that Yosys can map to)" }
    if {[llength $internal]} { lappend parts "[join $internal {, }] (Yosys internal cells that ABC did not map to the Igdar Liberty)" }
    if {[llength $other]} { lappend parts "[join $other {, }] (not in the Igdar registry, cells/*/cell.tcl)" }
    set msg "unmapped after synthesis: [join $parts {; }]"
    if {[regexp {Latch inferred for signal `([^']*)'} $log -> sig]} { append msg "; yosys: latch inferred for $sig" }
    return $msg
}

# instance counts per cell type in a flat structural Verilog netlist (Yosys or
# OpenROAD write_verilog): every "TYPE NAME (" or "TYPE #(" statement, escaped
# identifiers (\$_SDFFE_PP0P_ ) included and named without their backslash;
# comments (Yosys puts /* name */ between an instance and its '(') ignored
proc blk::netlist_types {file} {
    set text [igdar::slurp $file]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    # ID: an escaped identifier (to the next white space) or a simple one
    set re [string map {ID {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}} {^[ \t]*(ID)[ \t]+(?:#|ID[ \t]*(?:\[[^\]]*\][ \t]*)?\()}]
    set c [dict create]
    foreach {- t} [regexp -all -inline -line $re $text] {
        if {$t in {module input output inout wire reg assign supply0 supply1 tri}} continue
        if {[string index $t 0] eq "\\"} { set t [string range $t 1 end] }
        dict incr c $t
    }
    return $c
}

# ---------------------------------------------------------------- synthcase
# The synth check must be able to fail (tests/cases/synth/*.v, each a design
# with state Igdar cannot map). The real synth step runs on the case
# (DESIGN_NAME, VERILOG_FILES, BLOCK_DIR from mk/block.mk); this step PASSes
# only when that step FAILed naming every unmapped cell with its count, and
# as many of them as the case's "// expect-unmapped: N" line says. The synth
# step's own result is moved to BLOCK_DIR/synth.result: in build/results its
# intended FAIL would count as a failure in tests/run.tcl.
proc blk::step_synthcase {} {
    set d [design]
    set case [lindex [env VERILOG_FILES] 0]
    set rf [file join $::root build results block-synth-$d.result]
    file delete $rf [f synth.result]
    set st [catch {exec [info nameofexecutable] [file join $::root flow block.tcl] synth 2>@1} out]
    if {![file exists $rf]} {
        return [igdar::result synthcase $d 0 "synth step left no result (exit $st): [string range [string trim $out] end-300 end]"]
    }
    file rename -force $rf [f synth.result]
    lassign [igdar::read_result [f synth.result]] sst sdet
    set bad {}
    if {$st} { lappend bad "synth step exited $st" }
    if {$sst ne "FAIL"} { lappend bad "synth step said $sst" }
    if {![string match "unmapped after synthesis: *" $sdet]} { lappend bad "no 'unmapped after synthesis' in its detail" }
    set foreign {}
    if {[file exists [f synth.v]]} {
        set foreign [dict filter [netlist_types [f synth.v]] script {t n} {expr {![dict exists $::igdar::cells $t]}}]
    }
    if {![dict size $foreign]} { lappend bad "synth.v holds no unmapped cell" }
    dict for {t n} $foreign {
        if {[string first "$t x$n" $sdet] < 0} { lappend bad "$t x$n not named" }
    }
    if {![regexp -line {//\s*expect-unmapped:\s*(\d+)} [igdar::slurp $case] -> want]} {
        lappend bad "[file tail $case] has no '// expect-unmapped: N' line"
    } elseif {[dict size $foreign] && [tcl::mathop::+ {*}[dict values $foreign]] != $want} {
        lappend bad "[tcl::mathop::+ {*}[dict values $foreign]] unmapped cells, the case expects $want"
    }
    set ok [expr {![llength $bad]}]
    return [igdar::result synthcase $d $ok [expr {$ok ? "synth FAILed as it must: $sdet" : "[join $bad {; }] (synth: $sst $sdet)"}]]
}

# ---------------------------------------------------------------- cover
# Every logic, tie and bias cell of the registry must be instantiated in the
# synthesised AND the routed netlist (synth.v, 6_final.v in a folder: the
# step's work folder, or a gate case's copy, `flow/block.tcl covercase`).
# Self-test: the same check on a copy of the netlist with one cell type's
# instances removed must name that cell.
proc blk::missing {types} {
    set need [exec tclsh [file join $::root flow registry.tcl] cover]
    return [lmap c $need {expr {[dict exists $types $c] ? [continue] : $c}}]
}
proc blk::cover_verdict {dir} {
    set bad {}
    foreach n {synth.v 6_final.v} {
        set p [file join $dir $n]
        if {![file exists $p]} { lappend bad "no $n"; continue }
        set miss [missing [netlist_types $p]]
        if {[llength $miss]} { lappend bad "$n lacks [join $miss {, }]" }
    }
    return $bad
}
proc blk::step_cover {} {
    set bad [cover_verdict [f .]]
    # self-test on the synthesised netlist: drop each covered cell in turn
    set caught 0; set tried 0
    if {[file exists [f synth.v]]} {
        set types [netlist_types [f synth.v]]
        foreach c [exec tclsh [file join $::root flow registry.tcl] cover] {
            incr tried
            if {$c in [missing [dict remove $types $c]]} { incr caught }
        }
        if {$caught != $tried} { lappend bad "self-test: only $caught of $tried removed cells caught" }
    }
    set ok [expr {![llength $bad] && $tried > 0}]
    return [timed cover $ok [expr {$ok ? "all $tried logic/tie/bias cells of the registry placed and routed; self-test caught $caught of $tried removals" : [join $bad {; }]}]]
}
# the text of a Verilog netlist with every instance of CELL removed
proc blk::drop_cell {text cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { igdar::die "not a cell name: $cell" }
    regsub -all "\n\[ \t\]*$cell\[ \t\]+\\S+\\s*\\(\[^;\]*;" $text "\n" out
    return $out
}
# gate case: copies of the test block's synth.v and 6_final.v in
# build/gatecases/CASE, the routed one with every instance of CELL removed (no
# CELL: unchanged), judged by the cover verdict; prints the verdict line only
proc blk::step_covercase {case {cell {}}} {
    set d [file join $::root build gatecases $case]
    file delete -force $d; file mkdir $d
    foreach n {synth.v 6_final.v} {
        if {![file exists [f $n]]} { igdar::die "no [f $n] (make block)" }
        file copy [f $n] [file join $d $n]
    }
    set note "unchanged copies"
    if {$cell ne ""} {
        set t [igdar::slurp [f 6_final.v]]
        set t2 [drop_cell $t $cell]
        if {$t2 eq $t} { igdar::die "no instance of $cell in [f 6_final.v]" }
        igdar::spit [file join $d 6_final.v] $t2
        set note "6_final.v copy without its $cell instances"
    }
    set bad [cover_verdict $d]
    set ok [expr {![llength $bad]}]
    puts "IGDAR block-cover $case [expr {$ok ? "PASS" : "FAIL"}] $note: [expr {$ok ? "every logic/tie/bias cell of the registry present" : [join $bad {; }]}]"
}

# ---------------------------------------------------------------- pnr
# OpenROAD (flow/pnr.tcl) writes what it made; the verdict is judged here on
# its files in a folder (the step's work folder, or a case folder of the gate
# table: `flow/block.tcl judge pnr DIR`):
#   route_drc.rpt  TritonRoute's violations: each "violation type" entry counts
#   nets.status    every signal net with two or more pins, routed or unrouted
#   taps.rows      per row its extent and its taps' x ranges (DEF units): no
#                  stretch without a tap longer than the platform's span limit
#                  (tap_pitch_max - TAP width, build/block/platform/tapcell.tcl;
#                  a row end counts double, its far side has no tap either)
proc blk::step_pnr {} {
    foreach x {6_final.def 6_final.odb 6_final.v 6_final_pwr.v pnr.metrics route_drc.rpt nets.status taps.rows} { file delete [f $x] }
    foreach x [glob -nocomplain -directory [f .] 6_final*.spef] { file delete $x }
    if {![file exists [f synth.v]]} { return [timed pnr 0 "no synth.v"] }
    lassign [tool pnr.log openroad -no_init -no_splash -exit [file join $::root flow pnr.tcl]] st out
    set m [metrics pnr.metrics]
    if {$st || ![dict exists $m routed]} {
        set err [regexp -all -inline -line {^.*(?:ERROR|Error).*$} $out]
        return [timed pnr 0 "openroad failed: [string range [join [lrange $err 0 2] { | }] 0 300]"]
    }
    lassign [pnr_verdict [f .]] ok det facts
    igdar::spit [f pnr.judged] [join [lmap {k v} $facts {list $k $v}] \n]\n
    if {[dict exists $m bias_rows] && [dict get $m bias_rows] > 0} { append det "; bias cells: one in each of the [dict get $m bias_rows] rows holding row-biased cells ([dict get $m bias_removed] of the netlist's replaced)" }
    append det "; [dict get $m cell_count] cells [dict get $m cell_area_um2] um2 in core [dict get $m core_area_um2] um2 ([dict get $m utilisation_pct] %)"
    return [timed pnr $ok $det]
}
# the span limit the platform uses (um)
proc blk::tap_span_max {} {
    set pb [expr {[info exists ::env(PLATFORM_BUILD)] && $::env(PLATFORM_BUILD) ne "" ? $::env(PLATFORM_BUILD) : [file join $::root build block platform]}]
    set f [file join $pb tapcell.tcl]
    if {![file exists $f] || ![regexp {igdar_tap_span_max\s+([0-9.]+)} [igdar::slurp $f] -> v]} {
        igdar::die "no tap span limit in $f (make build/block/platform/.done)"
    }
    return $v
}
# {ok detail facts} of OpenROAD's files in DIR
proc blk::pnr_verdict {dir} {
    set bad {}
    # route violations
    set rpt [file join $dir route_drc.rpt]
    if {![file exists $rpt]} {
        lappend bad "no route_drc.rpt"; set nviol ?
    } else {
        set nviol [regexp -all -line {^\s*violation type} [igdar::slurp $rpt]]
        if {$nviol} { lappend bad "$nviol detailed-route violation[expr {$nviol > 1 ? "s" : ""}] ([join [lrange [lsort -unique [regexp -all -inline -line {violation type:?\s*\S+} [igdar::slurp $rpt]]] 0 3] {, }])" }
    }
    # unrouted nets
    set ns [file join $dir nets.status]
    set nopen ?; set nnets 0
    if {![file exists $ns]} {
        lappend bad "no nets.status"
    } else {
        set open {}
        foreach l [split [string trim [igdar::slurp $ns]] \n] {
            if {[llength $l] != 2} continue
            incr nnets
            if {[lindex $l 1] ne "routed"} { lappend open [lindex $l 0] }
        }
        set nopen [llength $open]
        if {!$nnets} { lappend bad "nets.status lists no net" }
        if {$nopen} { lappend bad "$nopen unrouted net[expr {$nopen > 1 ? "s" : ""}]: [join [lrange $open 0 4] {, }]" }
    }
    # taps
    set lim [tap_span_max]
    lassign [tap_spans [file join $dir taps.rows] $lim] worst nrows tbad
    set bad [concat $bad $tbad]
    set ok [expr {![llength $bad]}]
    set det "route violations $nviol, unrouted nets $nopen of $nnets, tap span worst $worst um (max $lim) in $nrows rows"
    if {!$ok} { set det "[join $bad {; }]; $det" }
    return [list $ok $det [list route_violations $nviol unrouted_nets $nopen tap_rows $nrows tap_span_worst_um $worst tap_span_max_um $lim]]
}
# {worst_um rows problems} of a taps.rows file against the limit LIM (um),
# compared in DEF units
proc blk::tap_spans {file lim} {
    if {![file exists $file]} { return [list ? 0 [list "no [file tail $file]"]] }
    set lines [split [string trim [igdar::slurp $file]] \n]
    if {![regexp {^dbu (\d+)$} [lindex $lines 0] -> dbu]} { return [list ? 0 [list "[file tail $file]: no dbu line"]] }
    set max [expr {round($lim * $dbu)}]
    set worst 0; set bad {}; set n 0
    foreach l [lrange $lines 1 end] {
        lassign $l name x0 x1 y
        set taps [lrange $l 4 end]
        incr n
        if {![llength $taps]} { lappend bad "$name: no tap"; continue }
        set gaps [list [expr {2 * ([lindex $taps 0] - $x0)}]]
        set x [lindex $taps 1]
        foreach {a b} [lrange $taps 2 end] { lappend gaps [expr {$a - $x}]; set x $b }
        lappend gaps [expr {2 * ($x1 - $x)}]
        foreach g $gaps {
            if {$g > $worst} { set worst $g }
            if {$g > $max} { lappend bad "$name: [format %.3f [expr {double($g) / $dbu}]] um without a tap" }
        }
    }
    if {!$n} { lappend bad "[file tail $file] lists no row" }
    return [list [format %.3f [expr {double($worst) / $dbu}]] $n $bad]
}

# ---------------------------------------------------------------- merge
# Routed DEF over our cells' layouts (Magic) -> <design>.gds in the work
# folder. Judged here (blk::merge_verdict): Magic said IGDAR-OK and wrote the
# file, its DEF reader reported no error, and every master the DEF places was
# read from a cell GDS (Magic makes an empty cell for a master it cannot find
# and writes the GDS anyway). Gate case: `flow/block.tcl mergecase`.
proc blk::step_merge {} {
    set gds [f [design].gds]
    file delete $gds
    if {![file exists [f 6_final.def]]} { return [timed merge 0 "no routed DEF"] }
    lassign [magic [file join $::root flow mag_merge.tcl] merge.log] st out
    lassign [merge_verdict $out $gds [f 6_final.def]] ok det
    return [timed merge $ok $det]
}
proc blk::merge_verdict {out gds def} {
    set bad {}
    if {![string match "*IGDAR-OK merge*" $out]} {
        if {![regexp {IGDAR-ERROR[^\n]*} $out msg]} { set msg "no IGDAR-OK: [string range $out end-300 end]" }
        lappend bad $msg
    }
    if {![file exists $gds]} { lappend bad "no [file tail $gds]" }
    foreach e [regexp -all -inline -line {^DEF read.*\(Error\).*$} $out] { lappend bad [string trim $e] }
    set read [lmap {- c} [regexp -all -inline -line {^IGDAR-GDS-READ (\S+)$} $out] {set c}]
    set masters {}
    if {[file exists $def] && [regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} [igdar::slurp $def] -> comps]} {
        foreach {- m} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $comps] { dict set masters $m 1 }
    } else { lappend bad "no COMPONENTS in [file tail $def]" }
    set nogds [lmap m [dict keys $masters] {expr {$m in $read ? [continue] : $m}}]
    if {[llength $nogds]} { lappend bad "placed but read from no cell GDS: [join $nogds {, }]" }
    set ok [expr {![llength $bad]}]
    return [list $ok [expr {$ok ? "[file tail $gds], [file size $gds] bytes, [dict size $masters] masters each from its cell GDS" : [join $bad {; }]}]]
}
# gate case: a copy of the test block's routed DEF in build/gatecases/CASE,
# with instance INST's master renamed to MASTER (no INST: unchanged), merged by
# the real merge there; prints the verdict line only
proc blk::step_mergecase {case {inst {}} {master {}}} {
    variable dir
    set src [f 6_final.def]
    if {![file exists $src]} { igdar::die "no $src (make block)" }
    set d [file join $::root build gatecases $case]
    file delete -force $d; file mkdir $d
    set t [igdar::slurp $src]
    set note "unchanged DEF copy"
    if {$inst ne ""} {
        if {![regsub -line "^(\\s*- $inst )(\\S+)( )" $t "\\1$master\\3" t]} { igdar::die "no component $inst in $src" }
        set note "DEF copy with $inst's master renamed $master"
    }
    igdar::spit [file join $d 6_final.def] $t
    set dir $d
    set gds [f [design].gds]
    lassign [magic [file join $::root flow mag_merge.tcl] merge.log] st out
    lassign [merge_verdict $out $gds [f 6_final.def]] ok det
    puts "IGDAR block-merge $case [expr {$ok ? "PASS" : "FAIL"}] $note: $det"
}

# ---------------------------------------------------------------- DRC
# Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on GDS FILE
# with top cell TOP; returns {magic klayout detail}
proc blk::drc_both {gds top tag} {
    set ::env(IGDAR_GDS) $gds
    set ::env(IGDAR_TOP) $top
    lassign [magic [file join $::root flow mag_drc.tcl] magdrc-$tag.log] st out
    set nm -1; set msg ""
    regexp {IGDAR-DRC (\d+)} $out -> nm
    if {$nm < 0} { append msg "; magic run failed: [string range $out end-200 end]" }
    if {$nm > 0} { regexp {IGDAR-DRC-WHY ([^\n]*)} $out -> why; append msg "; magic: $why" }
    set rdb [f klayout-$tag.lyrdb]
    set nk [igdar::klayout_drc $gds $top $rdb]
    if {$nk > 0} { append msg "; klayout: [igdar::lyrdb_summary $rdb]" }
    if {$nk < 0} { append msg "; klayout run failed" }
    return [list $nm $nk $msg]
}
proc blk::step_drc {} {
    set gds [f [design].gds]
    if {![file exists $gds]} { return [timed drc 0 "no merged GDS"] }
    lassign [drc_both $gds [design] block] nm nk msg
    igdar::spit [f drc.counts] "magic $nm\nklayout $nk\n"
    return [timed drc [expr {$nm == 0 && $nk == 0}] "merged GDS: magic drc(full) $nm, klayout sky130A_mr (feol beol offgrid) $nk$msg"]
}

# ---------------------------------------------------------------- LVS
# Magic extracts the merged GDS; netgen compares with the routed netlist
# (power pins) built from our xschem cell netlists.
proc blk::extract {gds sub} {
    set d [f $sub]
    file delete -force $d
    file mkdir $d
    set ::env(IGDAR_GDS) $gds
    set ::env(IGDAR_TOP) [design]
    set ::env(IGDAR_EXTDIR) $d
    lassign [magic [file join $::root flow mag_ext.tcl] $sub/ext.log] st out
    return [file exists [file join $d [design]_lvs.spice]]
}
proc blk::netgen {sub ref} {
    set ::env(IGDAR_LAYOUT) [file join $sub [design]_lvs.spice]
    set ::env(IGDAR_REF) $ref
    set ::env(IGDAR_REPORT) [file join $sub lvs.txt]
    lassign [tool $sub/netgen.log netgen -batch source [file join $::root flow lvs.tcl]] st out
    return [igdar::lvs_verdict [f $sub/lvs.txt] $out]
}
proc blk::step_lvs {} {
    set gds [f [design].gds]
    if {![file exists $gds]} { return [timed lvs 0 "no merged GDS"] }
    if {![file exists [f 6_final_pwr.v]]} { return [timed lvs 0 "no routed netlist"] }
    if {![extract $gds ext]} { return [timed lvs 0 "Magic extraction failed (see [f ext/ext.log])"] }
    lassign [netgen ext 6_final_pwr.v] ok det
    set r [igdar::slurp [f ext/netgen.log]]
    # the top cell's counts come last in netgen's log
    foreach {- d1 d2} [regexp -all -inline {Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices} $r] {}
    foreach {- n1 n2} [regexp -all -inline {Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets} $r] {}
    if {[info exists d1]} { append det ": $d1/$d2 cell instances, $n1/$n2 nets" }
    igdar::spit [f lvs.verdict] "$ok $det\n"
    return [timed lvs $ok "netgen, Magic-extracted merged GDS vs routed netlist on xschem cells: $det"]
}

# ---------------------------------------------------------------- STA
# OpenSTA (flow/sta.tcl) times the routed netlist at every corner of
# STA_CORNERS, each with its Liberty and the SPEF of its RC corner. The verdict
# (blk::sta_verdict, also run by the gate cases, `flow/block.tcl stacase`):
# setup slack >= 0 at every corner against the SDC's clock (whose period
# flow/spec_compare.tcl holds to the spec's sta_clock_ns), every corner timed
# with its SPEF and every signal driver annotated, no OpenSTA error or warning,
# and no loop that OpenSTA had to cut itself (an edge disabled for "loop" alone:
# OpenSTA picks the cut, and the paths through it go untimed; a loop the SDC
# cuts with set_disable_timing, its path stated by set_max_delay, is listed and
# passes). Every loop found is listed. Pins over the Liberty's max transition
# or max capacitance are UNMET rows, not failures (the MOS-NDR outputs).
# master of instance INST in the netlist NETLIST
proc blk::cell_of {inst netlist} {
    if {[file exists $netlist] && [regexp -line "^\\s*(\\S+) [string map {[ \\[ ] \\]} $inst] \\(" [igdar::slurp $netlist] -> m]} { return $m }
    return ?
}
# the corners of STA_CORNERS: {NAME RC ...}
proc blk::sta_corners {} {
    set c {}
    foreach e [env STA_CORNERS] { lassign [split $e :] k v rc; lappend c $k $rc }
    return $c
}
# the text of flow/sta.tcl's output between MARK and the next IGDAR-STA line
proc blk::sta_section {out mark} {
    set i [string first "$mark\n" $out]
    if {$i < 0} { return "" }
    set rest \n[string range $out [expr {$i + [string length $mark] + 1}] end]
    set j [string first "\nIGDAR-STA" $rest]
    return [expr {$j < 0 ? $rest : [string range $rest 0 $j]}]
}
# {ok detail unmet summary} of flow/sta.tcl's output OUT (exit status ST):
# CORNERS {NAME RC ...} must all be timed; SPEF 1: each with its SPEF and no
# unannotated driver (0: a case netlist without parasitics); NETLIST names
# the instances' masters in the UNMET rows
proc blk::sta_verdict {out st corners spef design netlist sdc} {
    set bad {}; set res {}; set sum {}
    if {$st} { lappend bad "OpenSTA exit $st" }
    foreach l [regexp -all -inline -line {^.*(?:Error|Warning).*$} $out] { lappend bad [string trim $l] }
    foreach {k rc} $corners {
        set sec [sta_section $out "IGDAR-STA-CORNER $k"]
        set rctext [expr {$spef ? "RC $rc" : "no parasitics"}]
        if {$spef && ![regexp -line "^IGDAR-STA parasitics $k $rc \\S+\$" $out]} { lappend bad "$k: no SPEF of RC corner $rc read" }
        if {[regexp {(-?[0-9.]+)\s+data arrival time} $sec -> arr]
            && [regexp {(-?[0-9.]+)\s+data required time} $sec -> req]
            && [regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $sec -> sl met]} {
            lappend res "$k arrival $arr ns slack $sl ns (required $req, $rctext)"
            lappend sum "$k arrival $arr ns required $req ns slack $sl ns ($met, $rctext)"
            if {$sl < 0 || $met ne "MET"} { lappend bad "$k slack $sl ns (VIOLATED: arrival $arr ns, required $req ns)" }
        } else {
            lappend bad "$k: no path timed"
        }
    }
    if {$spef && [regexp {Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)} $out -> cnt list]} {
        set un [lmap d $list {expr {$d in {VPWR VGND} ? [continue] : $d}}]
        if {[llength $un]} { lappend bad "[llength $un] drivers without parasitics: [join [lrange $un 0 4] {, }]" }
    }
    # loops: each a list of pins, blank-line separated; disabled edges "INST FROM TO REASONS"
    set loops {}
    foreach blk [split [string map {"\n\n" \x01} [string trim [sta_section $out IGDAR-STA-LOOPS]]] \x01] {
        set pins [lmap p [split [string trim $blk] \n] {string trim $p}]
        if {[llength $pins]} { lappend loops [join $pins " -> "] }
    }
    set selfcut {}; set sdccut {}
    foreach l [split [sta_section $out IGDAR-STA-DISABLED] \n] {
        if {![regexp {^(\S+) (\S+) (\S+) (.*loop.*)$} [string trim $l] -> inst from to why]} continue
        if {[string match *constraint* $why]} { lappend sdccut "$inst $from->$to" } else { lappend selfcut "$inst $from->$to" }
    }
    set looptext [expr {[llength $loops] ? "[llength $loops] loop(s): [join $loops {; }]" : "no loop"}]
    if {[llength $sdccut]} { append looptext ", cut by the SDC at [join $sdccut {, }]" }
    if {[llength $selfcut]} {
        append looptext ", cut by OpenSTA at [join $selfcut {, }]"
        lappend bad "OpenSTA cut a loop itself at [join $selfcut {, }] (cut it in the SDC, set_disable_timing, and state its path's constraint)"
    }
    # UNMET rows: pins over the Liberty's max transition / max capacitance
    set tr [expr {[file exists $sdc] && [regexp {set_max_transition} [igdar::slurp $sdc]] ? "Liberty or SDC" : "Liberty"}]
    set cp [expr {[file exists $sdc] && [regexp {set_max_capacitance} [igdar::slurp $sdc]] ? "Liberty or SDC" : "Liberty"}]
    set unmet {}; set nslew 0; set ncap 0
    set num {(-?[0-9.]+)}
    set line "^(\\S+(?: \\(\[^)\]*\\))?)\\s+$num\\s+$num\\s+$num \\(VIOLATED\\)\\s*\$"
    foreach {k rc} $corners {
        foreach {mark what lim unit src} [list IGDAR-STA-SLEW "max transition exceeded" max_transition ns $tr \
                                               IGDAR-STA-CAP "max capacitance exceeded" max_capacitance pF $cp] {
            foreach {- pin l v sl} [regexp -all -inline -line $line [sta_section $out "$mark $k"]] {
                if {$mark eq "IGDAR-STA-SLEW"} { incr nslew } else { incr ncap }
                set inst [join [lrange [split $pin /] 0 end-1] /]
                set where [expr {$inst eq "" ? "$design port $pin" : "$design pin $pin ([cell_of $inst $netlist])"}]
                lappend unmet [igdar::row $what "$where, corner $k" "$v $unit" "$lim $l $unit ($src; [igdar::spec_cite lib_max_transition_ns])"]
            }
        }
    }
    set ok [expr {![llength $bad]}]
    set det "[join $res {; }]; $looptext; [expr {$spef ? "OpenRCX SPEF per RC corner on every signal net" : "no parasitics (case netlist)"}]; UNMET rows: $nslew pin/corner over max transition, $ncap over max capacitance"
    if {!$ok} { set det "[join [lrange $bad 0 5] {; }] | $det" }
    return [list $ok $det $unmet $sum]
}
proc blk::step_sta {} {
    if {![file exists [f 6_final.v]]} { return [timed sta 0 "no routed netlist"] }
    lassign [tool sta.log sta -no_init -no_splash -exit [file join $::root flow sta.tcl]] st out
    lassign [sta_verdict $out $st [sta_corners] 1 [design] [f 6_final.v] [env SDC_FILE]] ok det unmet sum
    igdar::spit [f sta.summary] "[join $sum \n]\n"
    return [timed sta $ok $det $unmet]
}
# Gate cases of the STA verdict, OpenSTA rerun on a generated copy (printing
# the verdict line only, no result file), in build/gatecases/CASE:
#   stacase CASE scale CORNER F   the test block's routed netlist and SPEF,
#       timed at CORNER only, with a copy of its SDC whose clock periods are F
#       times the corner's worst path (the period at which its slack is 0, from
#       the step's own sta.summary): F 0.98 must fail, 1.02 pass
#   stacase CASE netlist DIR SDC  the netlist DIR/*.v (top: its file name) with
#       DIR/SDC at every corner, no parasitics (the loop cases)
proc blk::step_stacase {case kind args} {
    variable dir
    set d [file join $::root build gatecases $case]
    file delete -force $d; file mkdir $d
    set corners [sta_corners]
    switch -- $kind {
        scale {
            lassign $args k fac
            if {![dict exists $corners $k]} { igdar::die "no STA corner $k (have [dict keys $corners])" }
            set sdc [env SDC_FILE]
            set text [igdar::slurp $sdc]
            if {![regexp {\-period\s+([0-9.]+)} $text -> per]} { igdar::die "no -period in $sdc" }
            if {![file exists [f sta.summary]] || ![regexp -line "^$k arrival \\S+ ns required \\S+ ns slack (\\S+) ns" [igdar::slurp [f sta.summary]] -> sl]} {
                igdar::die "no slack of corner $k in [f sta.summary] (make block)"
            }
            set zero [expr {$per - $sl}]
            set new [format %.4f [expr {$fac * $zero}]]
            regsub -all {(\-period\s+)[0-9.]+} $text "\\1$new" text
            set copy [file join $d [file tail $sdc]]
            igdar::spit $copy "# gate case $case: [file tail $sdc] with every period $new ns = $fac x $k's worst path ([format %.4f $zero] ns: period $per less slack $sl)\n$text"
            set ::env(SDC_FILE) $copy
            set ::env(IGDAR_STA_ONLY) $k
            set ::env(IGDAR_STA_NETLIST) [f 6_final.v]
            set spef 1; set cs [list $k [dict get $corners $k]]; set netlist [f 6_final.v]; set top [design]
            set note "clock $new ns = $fac x the worst path at $k"
        }
        netlist {
            set cd [file join $::root [lindex $args 0]]
            set v [lindex [glob -directory $cd *.v] 0]
            set sdc [file join $cd [lindex $args 1]]
            if {![file exists $sdc]} { igdar::die "no $sdc" }
            set top [file rootname [file tail $v]]
            set ::env(DESIGN_NAME) $top
            set ::env(SDC_FILE) $sdc
            set ::env(IGDAR_STA_NETLIST) $v
            set ::env(IGDAR_STA_SPEF) 0
            set spef 0; set cs $corners; set netlist $v
            set note "[file tail $v] with [file tail $sdc]"
        }
        default { igdar::die "stacase: scale CORNER F | netlist DIR SDC" }
    }
    set dir0 $dir
    # OpenSTA runs in the design's work folder (its SPEF files), logs in the case folder
    set cwd [pwd]; cd $dir0
    set st [catch {exec sta -no_init -no_splash -exit [file join $::root flow sta.tcl] 2>@1} out]
    cd $cwd
    igdar::spit [file join $d sta.log] $out
    lassign [sta_verdict $out $st $cs $spef $top $netlist $::env(SDC_FILE)] ok det
    puts "IGDAR block-sta $case [expr {$ok ? "PASS" : "FAIL"}] $note: $det"
}

# ---------------------------------------------------------------- damage
# The block checks must be able to fail: (1) a met1 bar one grid step under
# the width rule added to a copy of the merged GDS must be reported by both DRC
# decks as that rule alone, and the same bar exactly at the rule, in another
# copy, by neither (igdar::met1_bars, igdar::met1_bar_verdict);
# (2) a copy of the routed DEF with the wires of one signal net removed
# (an open), merged and extracted, must fail LVS.
proc blk::step_damage {} {
    set gds [f [design].gds]
    if {![file exists $gds] || ![file exists [f 6_final.def]]} { return [timed damage 0 "no merged GDS / routed DEF"] }
    set bad {}
    # (1) DRC: a met1 bar one grid step under the width rule, and its twin
    # exactly at the rule (igdar::met1_bars, igdar::met1_bar_verdict)
    set ddet ""
    if {[catch {igdar::met1_bars $gds [design] [f .]} bars]} {
        lappend bad $bars
    } else {
        lassign $bars past at where
        lassign [igdar::met1_bar_verdict [drc_both $past [design] damage] [drc_both $at [design] inside] $where] dok ddet
        if {!$dok} { lappend bad $ddet }
    }
    # (2) LVS: an open
    lassign [open_net [igdar::slurp [f 6_final.def]]] net d2
    set ldet ""
    if {$net eq ""} {
        lappend bad "no routed signal net found in the DEF"
    } else {
        igdar::spit [f damage_open.def] $d2
        set ::env(IGDAR_DEF) damage_open.def
        set ::env(IGDAR_GDS_OUT) damage_open.gds
        file delete [f damage_open.gds]
        lassign [magic [file join $::root flow mag_merge.tcl] damage_merge.log] st out
        unset ::env(IGDAR_DEF) ::env(IGDAR_GDS_OUT)
        if {![file exists [f damage_open.gds]] || ![extract [f damage_open.gds] ext_damage]} {
            lappend bad "damaged layout did not merge/extract"
        } else {
            lassign [netgen ext_damage 6_final_pwr.v] lok ldet
            if {$lok} { lappend bad "LVS matched a layout with net $net open" }
        }
    }
    set ok [expr {![llength $bad]}]
    return [timed damage $ok [expr {$ok ? "$ddet; net $net left unrouted caught by LVS ($ldet)" : [join $bad {; }]}]]
}

# {net text}: the first routed signal net with two or more cell pins, and the
# DEF text with that net's routing (from + ROUTED to its ';') removed
proc blk::open_net {def} {
    set out {}; set state pre; set net ""
    foreach l [split $def \n] {
        switch $state {
            pre  { if {[regexp {^NETS } $l]} { set state nets } }
            nets {
                if {[regexp {^END NETS} $l]} { set state post
                } elseif {$net eq "" && [regexp {^\s*- (\S+) (.*)$} $l -> n rest]
                          && [regexp -all {\( (?!PIN )\S+ \S+ \)} $rest] >= 2} {
                    set net $n; set state cut
                    lappend out "$l ;"
                    continue
                }
            }
            cut {
                # drop this net's remaining lines up to its ';'
                if {[string match "*;*" $l]} { set state nets }
                continue
            }
        }
        lappend out $l
    }
    return [list $net [join $out \n]]
}

# ---------------------------------------------------------------- report
# reports/block.md for the design make gives (mk/block.mk keys the report to
# igdar_block: DESIGN_NAME, VERILOG_FILES, BLOCK_DIR are its own). Its line
# says FAIL, naming them, when a step of the design is missing or failed.
proc blk::step_report {} {
    variable dir
    set d [design]
    set rel [string map [list $::root/ {}] $dir]
    set src [join [lmap v [env VERILOG_FILES] {string map [list $::root/ {}] $v}] {, }]
    set m [dict merge [metrics pnr.metrics] [metrics pnr.judged]]
    set t "# Igdar test block\n\nGenerated by \`make block\` (flow/block.tcl report) from $rel and build/results; do not edit.\n\n"
    append t "Design \`$d\` ($src): completion detection over a 6-bit dual-rail\n"
    append t "word, every logic and tie cell of the registry at least once. Yosys maps it to our\n"
    append t "Liberty; OpenROAD places and routes it on the Igdar platform (flow/platform/), site\n"
    append t "igdar_site [igdar::rule site_w] x [igdar::rule row_h] um; Magic merges our cells' GDS under the routed DEF.\n"
    append t "Row-biased C-elements take their bias from a bias cell in their own row: after placement the\n"
    append t "flow puts one in every row that holds such a cell and wires its NB to them (flow/pnr.tcl\n"
    append t "bias_rows); bias-rows checks the routed DEF (flow/bias_rows.tcl).\n\n"
    append t "| check | result | detail |\n|---|---|---|\n"
    set total 0.0; set short {}; set steps {synth cover pnr merge drc lvs sta damage}
    foreach s $steps {
        lassign [igdar::read_result [file join $::root build results block-$s-$d.result]] st det
        if {$st ne "PASS"} { lappend short "$s $st" }
        append t "| $s | [expr {$st eq "PASS" ? $st : "**$st**"}] | [string map {| /} $det] |\n"
        if {[file exists [f $s.time]]} { set total [expr {$total + [igdar::slurp [f $s.time]]}] }
    }
    lassign [igdar::read_result [file join $::root build results bias-rows-$d.result]] st det
    if {$st ne "PASS"} { lappend short "bias-rows $st" }
    append t "| bias-rows | [expr {$st eq "PASS" ? $st : "**$st**"}] | [string map {| /} $det] |\n"
    append t "\n## Numbers\n\n"
    if {[dict size $m]} {
        append t "| quantity | value |\n|---|---|\n"
        foreach {k label} {die_w_um "die width (um)" die_h_um "die height (um)" core_area_um2 "core area (um2)"
                           cell_count "logic/tie cells" cell_area_um2 "their area (um2)" utilisation_pct "utilisation (%)"
                           instances "instances with taps and fillers" route_violations "route violations"
                           unrouted_nets "unrouted nets" tap_span_worst_um "longest run without a tap (um)"
                           tap_span_max_um "allowed (um)" bias_rows "rows given a bias cell" pnr_seconds "OpenROAD time (s)"} {
            if {[dict exists $m $k]} { append t "| $label | [dict get $m $k] |\n" }
        }
        append t "\nCells placed (master = count): [string map {, {, }} [dict get $m masters]]\n"
    } else {
        append t "No placement metrics ($rel/pnr.metrics missing).\n"
    }
    if {[file exists [f sta.summary]]} {
        set per [expr {[regexp {\-period\s+([0-9.]+)} [igdar::slurp [env SDC_FILE]] -> p] ? $p : "?"}]
        set pairs [join [lmap {k rc} [sta_corners] {string cat "$k with $rc"}] {, }]
        append t "\n## Timing (OpenSTA; OpenRCX SPEF per RC corner: $pairs; clock $per ns)\n\n"
        append t "The clock is the one tech/spec.tcl states for $d (sta_clock_ns: the datapath's measured\n"
        append t "completion delay plus sta_margin); the step fails on a negative setup slack at any corner\n"
        append t "and on a loop OpenSTA would have to cut itself.\n\n"
        foreach l [split [string trim [igdar::slurp [f sta.summary]]] \n] { append t "- $l\n" }
        lassign [igdar::read_result [file join $::root build results block-sta-$d.result]] sst sdet
        if {[regexp {; (no loop|\d+ loop\(s\)[^;]*);} $sdet -> lp]} { append t "- loops: $lp\n" }
        set unmet [igdar::read_unmet [file join $::root build results block-sta-$d.result]]
        if {[llength $unmet]} {
            append t "\nShort of the spec without failing the step (UNMET rows of block-sta-$d):\n\n"
            append t "| what | where | seen | limit |\n|---|---|---|---|\n"
            foreach r $unmet { append t "| [join [lmap x $r {string map {| /} $x}] { | }] |\n" }
        } else {
            append t "\nNo pin over the Liberty's max transition or max capacitance at any corner.\n"
        }
        append t "\nA pin over the Liberty's max transition or max capacitance is reported (an UNMET row),\n"
        append t "not judged: the MOS-NDR C-elements' reduced swing and valley-current reset give slow edges\n"
        append t "(see README), which is why each drives an inverter placed right behind it.\n"
    }
    append t "\nRuntime: the steps took [format %.1f $total] s together (each step's wall time, summed;\n"
    append t "make runs drc, lvs, sta and damage side by side). One run on the machine that made this file.\n"
    file mkdir [file join $::root reports]
    igdar::spit [file join $::root reports block.md] $t
    # not a result file (tests/run.tcl counts the steps' own): the line only
    # says what was written and whether every step of the design passed
    if {[llength $short]} {
        puts "IGDAR report block FAIL reports/block.md written for $d, not every step passed: [join $short {, }]"
    } else {
        puts "IGDAR report block PASS reports/block.md written for $d, all [llength $steps] steps and bias-rows PASS"
    }
}

# ---------------------------------------------------------------- gate cases
# The gate cases run outside make: the platform's and the design's variables
# are read from their config.mk files (flow/mkvars.tcl), the design's named in
# tech/spec.tcl flow_designs.
proc blk::case_env {design} {
    variable dir
    set fd [igdar::spec flow_designs]
    if {![dict exists $fd $design]} { igdar::die "no design $design in the spec's flow_designs" }
    set cfg [file join $::root [dict get $fd $design config]]
    set pv [mkvars::read [file join $::root flow platform config.mk]]
    set dv [mkvars::read $cfg $pv]
    foreach v {DESIGN_NAME SDC_FILE STA_CORNERS TECH_LEF GDS_DIR PLATFORM_BUILD LIB_FILES SLOW_LIB_FILES FAST_LIB_FILES} {
        set ::env($v) [mkvars::get $dv $v $cfg]
    }
    foreach v {IGDAR_STA_ONLY IGDAR_STA_NETLIST IGDAR_STA_SPEF IGDAR_DEF IGDAR_GDS_OUT} { unset -nocomplain ::env($v) }
    set dir [expr {[dict exists $dv BLOCK_DIR] ? [dict get $dv BLOCK_DIR] : [file join $::root build block]}]
}

set step [lindex $argv 0]
switch -- $step {
    judge {
        # judge pnr DIR: the pnr verdict on OpenROAD's files in DIR
        lassign [lrange $argv 1 end] what d
        if {$what ne "pnr" || $d eq ""} { igdar::die "usage: flow/block.tcl judge pnr DIR" }
        lassign [blk::pnr_verdict [file join $::root $d]] ok det
        puts "IGDAR block-pnr [file tail $d] [expr {$ok ? "PASS" : "FAIL"}] $det"
        exit 0
    }
    covercase - mergecase - stacase {
        # CASE-KIND DESIGN CASE ARGS...
        source [file join $::root flow mkvars.tcl]
        blk::case_env [lindex $argv 1]
        blk::step_$step {*}[lrange $argv 2 end]
        exit 0
    }
}
if {$step ni {platform synth synthcase cover pnr merge drc lvs sta damage report}} {
    igdar::die "usage: flow/block.tcl platform|synth|synthcase|cover|pnr|merge|drc|lvs|sta|damage|report | judge pnr DIR | covercase|mergecase|stacase DESIGN CASE ARGS"
}
file mkdir $blk::dir
blk::step_$step
