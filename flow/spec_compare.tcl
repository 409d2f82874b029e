#!/usr/bin/env tclsh
# The block flows against the spec (gate spec_compare): every SDC the flows and
# the STA checks use (periods, input/output delays, input transitions, loads,
# timing exceptions), every timing derate (none is a value too), every limit
# (Liberty max_transition / max_capacitance, utilisation and placement
# density, the tap span, routing layers), the designs and their files, and the
# pairs of Liberty corner and RC corner the STA and the extraction use, each
# read from the file that sets it and compared with tech/spec.tcl (its section
# "timing, limits and corners of the block flows"). Any difference fails.
#   tclsh flow/spec_compare.tcl ?-sub|-subfirst FILE OLD NEW ...? ?-print?
# -sub: read FILE (a repository path) with the text OLD, which must occur in it
# exactly once, replaced by NEW (-subfirst: its first occurrence): the gate
# cases' changed copies (tech/spec.tcl too). -print: the verdict line only (no result file). Otherwise writes
# build/results/spec-compare-flows.result. Needs build/block/platform (the tap
# limits the flow uses are generated there: make build/block/platform/.done).
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
source [file join $::root flow mkvars.tcl]
igdar::load_registry

namespace eval sc {
    variable subs [dict create]   ;# path -> {old new ...}
    variable diffs {}             ;# {kind text}
    variable seen [dict create]   ;# kind -> number of values compared
}

# the text of repository file REL, with the case's substitutions
proc sc::text {rel} {
    variable subs
    set f [file join $::root $rel]
    if {![file exists $f]} { error "no file $rel" }
    set t [igdar::slurp $f]
    if {[dict exists $subs $rel]} {
        foreach {mode old new} [dict get $subs $rel] {
            set n [llength [regexp -all -inline -indices ***=$old $t]]
            if {$mode eq "-sub" && $n != 1} { igdar::die "-sub $rel: '$old' occurs $n times (must be once)" }
            if {!$n} { igdar::die "$mode $rel: no '$old'" }
            set i [string first $old $t]
            set t [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
        }
    }
    return $t
}
# a copy with the substitutions, for readers that want a file (mkvars)
proc sc::copy {rel} {
    variable subs
    if {![dict exists $subs $rel]} { return [file join $::root $rel] }
    set d [file join $::root build gatecases spec_compare]
    file mkdir $d
    set f [file join $d [string map {/ __} $rel]]
    igdar::spit $f [text $rel]
    return $f
}
proc sc::rel {abs} { return [string map [list $::root/ {}] $abs] }

# one compared value: KIND, WHAT (where), the flow's value and the spec's
proc sc::cmp {kind what flow spec} {
    variable diffs; variable seen
    dict incr seen $kind
    set eq [expr {[string is double -strict $flow] && [string is double -strict $spec]
                  ? abs($flow - $spec) <= 1e-9 * max(1.0, abs($spec)) : $flow eq $spec}]
    if {!$eq} { lappend diffs [list $kind "$what: [expr {$flow eq "" ? "(none)" : $flow}], spec [expr {$spec eq "" ? "(none)" : $spec}]"] }
}
# FLOW must be a number in (0, SPEC]: a limit a Liberty pin may only tighten
proc sc::cmp_max {kind what flow spec} {
    variable diffs; variable seen
    dict incr seen $kind
    set ok [expr {[string is double -strict $flow] && $flow > 0 && $flow <= $spec * (1 + 1e-9)}]
    if {!$ok} { lappend diffs [list $kind "$what: [expr {$flow eq "" ? "(none)" : $flow}], spec $spec (at most)"] }
}
proc sc::differ {kind msg} { variable diffs; variable seen; dict incr seen $kind; lappend diffs [list $kind $msg] }

# ---------------------------------------------------------------- SDC
# An SDC (or an STA script's own constraints) run in a child interpreter whose
# constraint commands record what they set; object queries return their
# canonical text (all_inputs, all_outputs, ports:A,B). A command it does not
# know stops the comparison (a new kind of constraint needs a spec entry).
proc sc::read_sdc {rel} {
    set i [interp create]
    $i eval {
        set ::rec [dict create clocks {} input_delay {} output_delay {} input_transition {} load {} exceptions {} derate {}]
        proc all_inputs {} { return all_inputs }
        proc all_outputs {} { return all_outputs }
        proc get_ports {p} { return ports:[join $p ,] }
        proc get_pins {p} { return pins:[join $p ,] }
        proc get_cells {p} { return cells:[join $p ,] }
        proc get_clocks {p} { return clocks:[join $p ,] }
        # a target: one query's text, or a list of port queries joined
        proc canon {t} {
            if {[llength $t] > 1 && [llength [lsearch -all -inline -not -glob $t ports:*]] == 0} {
                return ports:[join [lmap a $t {string range $a 6 end}] ,]
            }
            return $t
        }
        proc opts {argv flags} {
            set o [dict create]; set pos {}
            for {set k 0} {$k < [llength $argv]} {incr k} {
                set a [lindex $argv $k]
                if {[string index $a 0] eq "-" && ![string is double -strict $a]} {
                    if {$a in $flags} { dict set o $a 1 } else { dict set o $a [lindex $argv [incr k]] }
                } else { lappend pos $a }
            }
            return [list $o $pos]
        }
        proc create_clock {args} {
            lassign [opts $args {-add}] o pos
            set src [expr {[llength $pos] ? [lindex $pos 0] : {}}]
            dict set ::rec clocks [dict get $o -name] [dict create source $src period [dict get $o -period]]
        }
        proc set_input_delay {args} {
            lassign [opts $args {-max -min -rise -fall -add_delay}] o pos
            dict set ::rec input_delay "[dict get $o -clock] [canon [lindex $pos 1]]" [lindex $pos 0]
        }
        proc set_output_delay {args} {
            lassign [opts $args {-max -min -rise -fall -add_delay}] o pos
            dict set ::rec output_delay "[dict get $o -clock] [canon [lindex $pos 1]]" [lindex $pos 0]
        }
        proc set_input_transition {args} {
            lassign [opts $args {-max -min -rise -fall}] o pos
            dict set ::rec input_transition [canon [lindex $pos 1]] [lindex $pos 0]
        }
        proc set_load {args} {
            lassign [opts $args {-max -min -pin_load -wire_load}] o pos
            dict set ::rec load [canon [lindex $pos 1]] [lindex $pos 0]
        }
        foreach c {set_false_path set_max_delay set_min_delay set_multicycle_path set_disable_timing set_case_analysis} {
            proc $c {args} "dict lappend ::rec exceptions \"$c \[join \$args { }\]\""
        }
        proc set_timing_derate {args} { dict lappend ::rec derate "set_timing_derate [join $args { }]" }
        # reports and the STA script's own reading: not constraints
        foreach c {report_checks read_liberty read_verilog link_design exit} { proc $c {args} {} }
    }
    # an STA script reads its files and SDC from the environment: no SDC here,
    # so its own constraints are the ones read
    $i eval {array unset ::env IGDAR_SDC; foreach v {IGDAR_LIB IGDAR_NETLIST IGDAR_TOP} { set ::env($v) - }}
    set err ""
    if {[catch {$i eval [text $rel]} err]} { set rec "" } else { set rec [$i eval {set ::rec}] }
    interp delete $i
    if {$rec eq ""} { return -code error $err }
    return $rec
}

proc sc::check_sdcs {} {
    set spec [igdar::spec sdc]
    set fd [igdar::spec flow_designs]
    set clocks [igdar::spec sta_clock_ns]
    # every SDC of the repository (not the gate cases' inputs) has an entry
    foreach f [glob -nocomplain -directory $::root -type f */*.sdc */*/*.sdc */*/*/*.sdc] {
        set r [rel $f]
        if {[string match build/* $r] || [string match tests/cases/gates/* $r]} continue
        if {![dict exists $spec $r]} { differ sdc "$r: an SDC the spec has no entry for" }
    }
    dict for {r want} $spec {
        if {[catch {read_sdc $r} got]} { differ sdc "$r: $got"; continue }
        # the design whose SDC this is: its period is the spec's sta_clock_ns
        set design ""
        dict for {d v} $fd { if {[dict get $v sdc] eq $r} { set design $d } }
        set wc [dict get $want clocks]
        foreach k [lsort -unique [concat [dict keys $wc] [dict keys [dict get $got clocks]]]] {
            if {![dict exists $wc $k]} { differ sdc "$r: clock $k, which the spec does not state"; continue }
            if {![dict exists $got clocks $k]} { differ sdc "$r: no clock $k (the spec states one)"; continue }
            set per [expr {$design ne "" ? [dict get $clocks $design] : [dict get $wc $k period]}]
            cmp sdc "$r clock $k period" [dict get $got clocks $k period] $per
            cmp sdc "$r clock $k source" [dict get $got clocks $k source] [dict get $wc $k source]
        }
        foreach q {input_delay output_delay input_transition load} {
            set w [dict get $want $q]; set g [dict get $got $q]
            foreach k [lsort -unique [concat [dict keys $w] [dict keys $g]]] {
                cmp sdc "$r $q [join $k { }]" [expr {[dict exists $g $k] ? [dict get $g $k] : ""}] [expr {[dict exists $w $k] ? [dict get $w $k] : ""}]
            }
        }
        cmp sdc "$r exceptions" [join [dict get $got exceptions] { | }] [join [dict get $want exceptions] { | }]
        cmp derate "$r set_timing_derate" [expr {[llength [dict get $got derate]] ? [join [dict get $got derate] { | }] : "none"}] [dict get $want derate]
    }
}

# the clock each block is timed against follows from the datapath's measured
# completion delay and the margin (the rule the spec's comment states)
proc sc::check_clocks {} {
    set m [igdar::spec sta_margin]
    set comp [igdar::spec dp_completion_ns]
    set clk [igdar::spec sta_clock_ns]
    dict for {d t} $comp {
        set derived [format %.1f [expr {ceil(round($t * (1 + $m) * 1e6) / 1e5) / 10.0}]]
        cmp clock "sta_clock_ns $d = dp_completion_ns x (1 + sta_margin), up to 0.1 ns" [dict get $clk $d] $derived
    }
    cmp clock "sta_clock_ns igdar_block = the N datapath's" [dict get $clk igdar_block] [dict get $clk igdar_dp_n]
    # the completion delay itself: the longest set, reset or en delay of the P&R
    # build at the slow corner, as reports/datapath.md (make datapath) gives it
    set slow [lindex [igdar::spec simcorners] 1]
    set rep [text reports/datapath.md]
    foreach {d b} {igdar_dp_n pnr_n igdar_dp_t pnr_t} {
        if {![regexp -line "^\\| $b \\| $slow \\| \\S+ \\| (\[^|\]*)\\| (\[^|\]*)\\| (\[^|\]*)\\|" $rep -> st rt et]} {
            differ clock "reports/datapath.md has no $b row at $slow"; continue
        }
        set worst [tcl::mathfunc::max {*}[lmap r [list $st $rt $et] {lindex [split [string trim $r] -] end}]]
        cmp clock "dp_completion_ns $d = the longest set/reset/en delay of $b at $slow in reports/datapath.md" \
            [format %.2f $worst] [format %.2f [dict get $comp $d]]
    }
    foreach d [dict keys [igdar::spec flow_designs]] {
        if {![dict exists $clk $d]} { differ clock "design $d has no sta_clock_ns" }
    }
}

# ---------------------------------------------------------------- derates in STA scripts
proc sc::check_derates {} {
    foreach r {flow/sta.tcl flow/pnr.tcl scripts/sta_check.tcl} {
        set n [regexp -all -line {^\s*[^#\s].*\mset_timing_derate\M} [text $r]]
        cmp derate "$r set_timing_derate" [expr {$n ? "$n set_timing_derate" : "none"}] [igdar::spec sta_derate]
    }
    foreach f [lsort [glob -directory [file join $::root lib] *.lib]] {
        set r [rel $f]
        set v [expr {[regexp -line {^\s*slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;} [text $r] -> x] ? $x : ""}]
        cmp derate "$r slew_derate_from_library" $v [igdar::spec lib_slew_derate]
    }
}

# ---------------------------------------------------------------- Liberty limits
proc sc::check_liberty {} {
    set mt [igdar::spec lib_max_transition_ns]
    set mc [igdar::spec lib_max_capacitance_pf]
    foreach f [lsort [glob -directory [file join $::root lib] *.lib]] {
        set r [rel $f]
        set t [text $r]
        set v [expr {[regexp -line {^\s*default_max_transition\s*:\s*([0-9.eE+-]+)\s*;} $t -> x] ? $x : ""}]
        cmp liberty "$r default_max_transition" $v $mt
        set depth 0; set cell ""; set pin ""
        foreach l [split $t \n] {
            if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $l -> c] && $depth == 1} { set cell $c }
            if {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $l -> p] && $depth == 2} {
                set pin $p; set dir ""; set cap ""; set tr ""; set timed 0
            }
            if {$pin ne ""} {
                regexp {^\s*direction\s*:\s*(\w+)} $l -> dir
                regexp {^\s*max_capacitance\s*:\s*([0-9.eE+-]+)} $l -> cap
                regexp {^\s*max_transition\s*:\s*([0-9.eE+-]+)} $l -> tr
                if {[regexp {^\s*timing\s*\(} $l]} { set timed 1 }
            }
            incr depth [regexp -all {\{} $l]
            incr depth -[regexp -all {\}} $l]
            if {$pin ne "" && $depth == 2} {
                if {$tr ne ""} { cmp liberty "$r $cell/$pin max_transition" $tr $mt }
                if {$dir eq "output" && ($timed || $cap ne "")} {
                    set cls [expr {[dict exists $::igdar::cells $cell] && [igdar::cell $cell seq] eq "ndr" ? "ndr" : "logic"}]
                    # a pin whose tables pass max_transition below the spec's load
                    # carries its own, lower max_capacitance (char/liberty.tcl pin_limits)
                    cmp_max liberty "$r $cell/$pin max_capacitance" $cap [dict get $mc $cls]
                }
                set pin ""
            }
            if {$depth <= 1} { set cell "" }
        }
    }
}

# ---------------------------------------------------------------- flows
proc sc::check_flows {} {
    set fd [igdar::spec flow_designs]
    set pv [mkvars::read [copy flow/platform/config.mk]]
    # designs: every BLOCK_DESIGN call names a config of the spec, and back
    set called {}
    foreach f [lsort [glob -directory [file join $::root mk] *.mk]] {
        foreach {- c} [regexp -all -inline -line {^[^#]*\$\(call BLOCK_DESIGN,([^,)]+),} [text [rel $f]]] { lappend called $c }
    }
    set specd [lmap {d v} $fd {dict get $v config}]
    foreach c [lsort -unique [concat $called $specd]] {
        cmp designs "config $c run by the block flow (mk/*.mk BLOCK_DESIGN)" [expr {$c in $called}] [expr {$c in $specd}]
    }
    set uv [igdar::spec flow_utilisation]
    dict for {d v} $fd {
        set cfg [dict get $v config]
        if {[catch {mkvars::read [copy $cfg] $pv} dv]} { differ designs "$cfg: $dv"; continue }
        cmp designs "$cfg DESIGN_NAME" [expr {[dict exists $dv DESIGN_NAME] ? [dict get $dv DESIGN_NAME] : ""}] $d
        cmp designs "$cfg SDC_FILE" [expr {[dict exists $dv SDC_FILE] ? [rel [dict get $dv SDC_FILE]] : ""}] [dict get $v sdc]
        foreach {var key} {CORE_UTILIZATION core_utilization PLACE_DENSITY place_density} {
            cmp utilisation "$cfg $var" [expr {[dict exists $dv $var] ? [dict get $dv $var] : ""}] [dict get $uv $d $key]
        }
    }
    # routing layers
    set rl [igdar::spec routing_layers]
    foreach {var key} {MIN_ROUTING_LAYER min MAX_ROUTING_LAYER max IO_PLACER_H io_h IO_PLACER_V io_v} {
        cmp routing "flow/platform/config.mk $var" [expr {[dict exists $pv $var] ? [dict get $pv $var] : ""}] [dict get $rl $key]
    }
    # tap limits the flow uses (generated from tech/rules.tcl by flow/platform.tcl)
    set ts [igdar::spec tap_span_um]
    set tr build/block/platform/tapcell.tcl
    if {[catch {text $tr} tt]} {
        differ tap_span "$tr: $tt (make build/block/platform/.done)"
    } else {
        cmp tap_span "$tr igdar_tap_span_max" [expr {[regexp {igdar_tap_span_max\s+([0-9.]+)} $tt -> x] ? $x : ""}] [dict get $ts span]
        cmp tap_span "$tr tapcell -distance" [expr {[regexp {\-distance\s+([0-9.]+)} $tt -> x] ? $x : ""}] [dict get $ts distance]
    }
    # RC corners: the rules of each, and the RC corner each STA corner's Liberty is timed with
    set rr [igdar::spec rc_rules]
    set got [expr {[dict exists $pv RCX_CORNERS] ? [dict get $pv RCX_CORNERS] : ""}]
    cmp rc_pair "flow/platform/config.mk RCX_CORNERS (extraction)" [lsort $got] [lsort [dict keys $rr]]
    foreach k $got {
        set v [expr {[dict exists $pv RCX_RULES_$k] ? [dict get $pv RCX_RULES_$k] : ""}]
        set want [expr {[dict exists $rr $k] ? [file join $::env(PDK_ROOT) sky130A [dict get $rr $k]] : ""}]
        cmp rc_pair "flow/platform/config.mk RCX_RULES_$k" $v $want
    }
    set pairs [igdar::spec rc_pairs]
    set timed {}
    foreach e [expr {[dict exists $pv STA_CORNERS] ? [dict get $pv STA_CORNERS] : ""}] {
        lassign [split $e :] k var rc
        set libs [expr {[dict exists $pv $var] ? [dict get $pv $var] : ""}]
        if {![llength $libs]} { differ rc_pair "STA corner $k: $var names no Liberty"; continue }
        foreach l $libs {
            if {![regexp {igdar__(.+)\.lib$} [file tail $l] -> corner] || ![dict exists $::igdar::corners $corner]} {
                differ rc_pair "STA corner $k: $var = [file tail $l], not a Liberty corner of the spec"; continue
            }
            set p [dict get $::igdar::corners $corner lib]
            lappend timed $corner
            cmp rc_pair "STA corner $k ($var = $corner, process $p) RC corner" $rc [expr {[dict exists $pairs $p] ? [dict get $pairs $p] : ""}]
        }
    }
    # every Liberty corner of the blocks' supply is timed, once
    set want [lmap {c v} $::igdar::corners {expr {[dict get $v supply] eq "3v3" ? $c : [continue]}}]
    cmp rc_pair "Liberty corners timed by the block STA (STA_CORNERS)" [lsort $timed] [lsort $want]
}

# ---------------------------------------------------------------- main
set print 0
for {set k 0} {$k < [llength $argv]} {incr k} {
    set a [lindex $argv $k]
    switch -- $a {
        -print { set print 1 }
        -sub - -subfirst {
            if {$k + 3 >= [llength $argv]} { igdar::die "$a FILE OLD NEW" }
            lassign [lrange $argv [expr {$k + 1}] [expr {$k + 3}]] f old new
            dict lappend sc::subs $f $a $old $new
            incr k 3
        }
        default { igdar::die "usage: flow/spec_compare.tcl ?-sub|-subfirst FILE OLD NEW ...? ?-print?" }
    }
}
# a changed copy of the spec itself: read it instead
if {[dict exists $sc::subs tech/spec.tcl]} { eval [sc::text tech/spec.tcl] }
sc::check_sdcs
sc::check_clocks
sc::check_derates
sc::check_liberty
sc::check_flows
set n 0; dict for {k v} $sc::seen { incr n $v }
set ok [expr {![llength $sc::diffs]}]
set note [expr {[dict size $sc::subs] ? "copies changed ([join [lmap {f s} $sc::subs {string cat $f}] {, }]): " : ""}]
if {$ok} {
    set det "${note}$n values equal the spec ([join [lmap {k v} $sc::seen {string cat "$k $v"}] {, }])"
} else {
    set det "${note}[llength $sc::diffs] differ from the spec: [join [lmap d [lrange $sc::diffs 0 5] {string cat "[lindex $d 0]: [lindex $d 1]"}] {; }]"
}
if {$print} {
    puts "IGDAR spec-compare flows [expr {$ok ? "PASS" : "FAIL"}] $det"
} else {
    igdar::result spec-compare flows $ok $det
}
