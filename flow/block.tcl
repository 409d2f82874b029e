#!/usr/bin/env tclsh
# Igdar block flow (issue 7): one step per make target, each ending in one
#   IGDAR block-<step> <design> PASS|FAIL <detail>
# line written to build/results/ by the project's igdar::result.
#   tclsh flow/block.tcl synth|cover|pnr|merge|drc|lvs|sta|damage|report
# (synthcase: the synth check on a case of tests/cases/synth/ that must fail)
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
    foreach v {TECH_LEF RCX_RULES} {
        if {![file exists [env $v]]} { igdar::die "block: $v = [env $v] does not exist (PDK_ROOT / FLOW_HOME set?)" }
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
# Every logic and tie cell of the registry must be instantiated in the
# synthesised AND the routed netlist. Self-test: the same check on a copy of
# the netlist with one cell type's instances removed must name that cell.
proc blk::missing {types} {
    set need [exec tclsh [file join $::root flow registry.tcl] cover]
    return [lmap c $need {expr {[dict exists $types $c] ? [continue] : $c}}]
}
proc blk::step_cover {} {
    set bad {}
    foreach n {synth.v 6_final.v} {
        if {![file exists [f $n]]} { lappend bad "no $n"; continue }
        set types [netlist_types [f $n]]
        set miss [missing $types]
        if {[llength $miss]} { lappend bad "$n lacks [join $miss {, }]" }
    }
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

# ---------------------------------------------------------------- pnr
proc blk::step_pnr {} {
    foreach x {6_final.def 6_final.odb 6_final.v 6_final_pwr.v 6_final.spef pnr.metrics route_drc.rpt} { file delete [f $x] }
    if {![file exists [f synth.v]]} { return [timed pnr 0 "no synth.v"] }
    lassign [tool pnr.log openroad -no_init -no_splash -exit [file join $::root flow pnr.tcl]] st out
    set m [metrics pnr.metrics]
    if {$st || ![dict exists $m route_violations]} {
        set err [regexp -all -inline -line {^.*(?:ERROR|Error).*$} $out]
        return [timed pnr 0 "openroad failed: [string range [join [lrange $err 0 2] { | }] 0 300]"]
    }
    set v [dict get $m route_violations]; set o [dict get $m unrouted_nets]; set te [dict get $m tap_errors]
    set ok [expr {$v == 0 && $o == 0 && $te == 0}]
    set det "route violations $v, unrouted nets $o, tap span worst [dict get $m tap_span_worst_um] um (max [dict get $m tap_span_max_um]) in [dict get $m tap_rows] rows"
    if {$te} { regexp {IGDAR-TAP-ERRORS ([^\n]*)} $out -> why; append det "; $why" }
    append det "; [dict get $m cell_count] cells [dict get $m cell_area_um2] um2 in core [dict get $m core_area_um2] um2 ([dict get $m utilisation_pct] %)"
    return [timed pnr $ok $det]
}

# ---------------------------------------------------------------- merge
# Routed DEF over our cells' layouts (Magic) -> build/block/<design>.gds
proc blk::step_merge {} {
    set gds [f [design].gds]
    file delete $gds
    if {![file exists [f 6_final.def]]} { return [timed merge 0 "no routed DEF"] }
    lassign [magic [file join $::root flow mag_merge.tcl] merge.log] st out
    set ok [expr {[string match "*IGDAR-OK merge*" $out] && [file exists $gds]}]
    if {!$ok} {
        regexp {IGDAR-ERROR[^\n]*} $out msg
        if {![info exists msg]} { set msg [string range $out end-300 end] }
        return [timed merge 0 $msg]
    }
    return [timed merge 1 "[file tail $gds], [file size $gds] bytes"]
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
# master of instance INST in the routed netlist
proc blk::cell_of {inst} {
    if {[regexp -line "^\\s*(\\S+) [string map {[ \\[ ] \\]} $inst] \\(" [igdar::slurp [f 6_final.v]] -> m]} { return $m }
    return ?
}
proc blk::step_sta {} {
    if {![file exists [f 6_final.v]]} { return [timed sta 0 "no routed netlist"] }
    lassign [tool sta.log sta -no_init -no_splash -exit [file join $::root flow sta.tcl]] st out
    set bad [regexp -all -inline -line {^.*(?:Error|Warning).*$} $out]
    # the worst path of each corner: the text between IGDAR-STA-CORNER marks,
    # up to IGDAR-STA-CHECKS
    set paths [lindex [split [string map [list IGDAR-STA-CHECKS \x02] $out] \x02] 0]
    set res {}; set ncorner 0
    set parts [lrange [split [string map [list IGDAR-STA-CORNER \x01] $paths] \x01] 1 end]
    foreach p $parts {
        set k [lindex [split $p] 1]
        set body $p
        if {[regexp {(-?[0-9.]+)\s+data arrival time} $body -> arr] && [regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $body -> sl met]} {
            incr ncorner
            lappend res "$k arrival $arr ns slack $sl ns ($met)"
        }
    }
    set spef [regexp {IGDAR-STA parasitics} $out]
    # unannotated drivers other than the power nets (which carry no SPEF)
    set unann 0
    if {[regexp {Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)} $out -> cnt list]} {
        foreach d $list { if {$d ni {VPWR VGND}} { incr unann } }
    }
    # short of the spec without failing the step (UNMET rows): every endpoint
    # with a violated slack and every pin over the Liberty's max transition,
    # at each corner
    lassign [sta_unmet $out] unmet nslack nslew
    igdar::spit [f sta.summary] "[join $res \n]\n"
    set ok [expr {$st == 0 && ![llength $bad] && $ncorner == 3 && $spef && $unann == 0}]
    set det [expr {$ok ? "[join $res {; }]; OpenRCX SPEF on every signal net; UNMET rows: $nslew pin/corner over max transition, $nslack violated endpoint slack/corner" \
                       : "exit $st, corners $ncorner, spef $spef, unannotated $unann: [string range [join [lrange $bad 0 2] { | }] 0 300]"}]
    return [timed sta $ok $det $unmet]
}
# {rows nslack nslew} from the IGDAR-STA-UNMET / IGDAR-STA-SLEW sections of
# flow/sta.tcl's output (OpenSTA -format end and report_check_types tables,
# one line per endpoint or pin: name, limit or required, actual, slack)
proc blk::sta_unmet {out} {
    set d [design]
    set sdc [expr {[info exists ::env(SDC_FILE)] && [file exists $::env(SDC_FILE)] ? [igdar::slurp $::env(SDC_FILE)] : ""}]
    set trsrc [expr {[regexp {set_max_transition} $sdc] ? "Liberty or SDC" : "Liberty"}]
    set clk [expr {[regexp {create_clock\s+-name\s+(\S+)} $sdc -> c] ? $c : "?"}]
    set rows {}; set nslack 0; set nslew 0
    set num {(-?[0-9.]+)}
    set line "^(\\S+(?: \\(\[^)\]*\\))?)\\s+$num\\s+$num\\s+$num \\(VIOLATED\\)\\s*\$"
    foreach sec [lrange [split [string map [list IGDAR-STA-UNMET \x01] $out] \x01] 1 end] {
        set k [lindex [split $sec] 1]
        set s2 [split [string map [list IGDAR-STA-SLEW \x02] $sec] \x02]
        foreach {- ep req act sl} [regexp -all -inline -line $line [lindex $s2 0]] {
            incr nslack
            lappend rows [igdar::row "negative slack (max delay)" "$d endpoint $ep, corner $k" \
                              "arrival $act ns, slack $sl ns" "required $req ns (SDC, clock $clk)"]
        }
        foreach {- pin lim slew sl} [regexp -all -inline -line $line [lindex $s2 1]] {
            incr nslew
            set inst [join [lrange [split $pin /] 0 end-1] /]
            set where [expr {$inst eq "" ? "$d port $pin" : "$d pin $pin ([cell_of $inst])"}]
            lappend rows [igdar::row "max transition exceeded" "$where, corner $k" \
                              "$slew ns" "max_transition $lim ns ($trsrc)"]
        }
    }
    return [list $rows $nslack $nslew]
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
    set m [metrics pnr.metrics]
    set t "# Igdar test block\n\nGenerated by \`make block\` (flow/block.tcl report) from $rel and build/results; do not edit.\n\n"
    append t "Design \`$d\` ($src): completion detection over a 6-bit dual-rail\n"
    append t "word, every logic and tie cell of the registry at least once. Yosys maps it to our\n"
    append t "Liberty; OpenROAD places and routes it on the Igdar platform (flow/platform/), site\n"
    append t "igdar_site [igdar::rule site_w] x [igdar::rule row_h] um; Magic merges our cells' GDS under the routed DEF.\n\n"
    append t "| check | result | detail |\n|---|---|---|\n"
    set total 0.0; set short {}; set steps {synth cover pnr merge drc lvs sta damage}
    foreach s $steps {
        lassign [igdar::read_result [file join $::root build results block-$s-$d.result]] st det
        if {$st ne "PASS"} { lappend short "$s $st" }
        append t "| $s | [expr {$st eq "PASS" ? $st : "**$st**"}] | [string map {| /} $det] |\n"
        if {[file exists [f $s.time]]} { set total [expr {$total + [igdar::slurp [f $s.time]]}] }
    }
    append t "\n## Numbers\n\n"
    if {[dict size $m]} {
        append t "| quantity | value |\n|---|---|\n"
        foreach {k label} {die_w_um "die width (um)" die_h_um "die height (um)" core_area_um2 "core area (um2)"
                           cell_count "logic/tie cells" cell_area_um2 "their area (um2)" utilisation_pct "utilisation (%)"
                           instances "instances with taps and fillers" route_violations "route violations"
                           unrouted_nets "unrouted nets" tap_span_worst_um "longest run without a tap (um)"
                           tap_span_max_um "allowed (um)" pnr_seconds "OpenROAD time (s)"} {
            if {[dict exists $m $k]} { append t "| $label | [dict get $m $k] |\n" }
        }
        append t "\nCells placed (master = count): [string map {, {, }} [dict get $m masters]]\n"
    } else {
        append t "No placement metrics ($rel/pnr.metrics missing).\n"
    }
    if {[file exists [f sta.summary]]} {
        append t "\n## Timing (OpenSTA, OpenRCX parasitics, virtual clock 20 ns)\n\n"
        foreach l [split [string trim [igdar::slurp [f sta.summary]]] \n] { append t "- $l\n" }
        set unmet [igdar::read_unmet [file join $::root build results block-sta-$d.result]]
        if {[llength $unmet]} {
            append t "\nShort of the spec without failing the step (UNMET rows of block-sta-$d):\n\n"
            append t "| what | where | seen | limit |\n|---|---|---|---|\n"
            foreach r $unmet { append t "| [join [lmap x $r {string map {| /} $x}] { | }] |\n" }
        } else {
            append t "\nNo pin over the Liberty's max transition and no violated slack at any corner.\n"
        }
        append t "\nA pin over the Liberty's max transition is reported (an UNMET row), not judged: the\n"
        append t "MOS-NDR C-elements' reduced swing and valley-current reset give slow edges (see README),\n"
        append t "which is why each drives an inverter placed right behind it.\n"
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
        puts "IGDAR report block PASS reports/block.md written for $d, all [llength $steps] steps PASS"
    }
}

set step [lindex $argv 0]
if {$step ni {platform synth synthcase cover pnr merge drc lvs sta damage report}} {
    igdar::die "usage: flow/block.tcl platform|synth|synthcase|cover|pnr|merge|drc|lvs|sta|damage|report"
}
file mkdir $blk::dir
blk::step_$step
