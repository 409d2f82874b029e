#!/usr/bin/env tclsh
# Igdar datapath (the specification, section 4): the 8-bit dual-rail register with completion
# detection, full custom (the column) and placed and routed (the block flow),
# each in flavour N (MOS-NDR C4/C2) and T (tree C4, stacked C2).
#
#   tclsh datapath/dp.tcl stim                 stimulus claims + model vs the synthesised netlists (iverilog)
#   tclsh datapath/dp.tcl column F             draw the column of flavour F (n|t): GDS, LVS netlist
#   tclsh datapath/dp.tcl drc F                the column in Magic drc(full) and the kit's KLayout deck
#   tclsh datapath/dp.tcl lvs F                netgen: the column's GDS, extracted, against the synthesised netlist
#   tclsh datapath/dp.tcl damage F             the column checks must fail on damaged copies
#   tclsh datapath/dp.tcl pex BUILD            Magic C extraction of a build's GDS (BUILD: col_n col_t pnr_n pnr_t)
#   tclsh datapath/dp.tcl sim BUILD CORNER     ngspice on the extracted netlist: every handshake, delays, energy
#   tclsh datapath/dp.tcl mc BUILD N DIR ?CONDS?  Monte Carlo (process + mismatch) of the extracted datapath
#   tclsh datapath/dp.tcl mccheck DIR BUILD N ?-print?  verdict over a Monte Carlo run
# The gate cases (tests/gates.tcl) run the same checks on planted inputs, their
# verdicts printed only: stim FILE, column F -wider CELL, pexcheck BUILD NET..,
# simcheck BUILD CORNER EDIT, mccheck ... -print.
#   tclsh datapath/dp.tcl report ?MCDIR?       reports/datapath.md
#
# Each check ends in one "IGDAR datapath-<step> <what> PASS|FAIL detail" line
# (build/results/datapath-<step>-<what>.result). Work files: build/datapath/.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]

namespace eval dp {
    variable dir [file join $::root build datapath]
    variable stimfile [file join $::root tests cases datapath handshakes.txt]
    # timing of the stimulus (ns): settle, one arrival per step, the window
    # after the last arrival in which done must have switched, input ramps
    variable t0 10.0
    variable ts 10.0
    variable tw 60.0
    variable tr 0.2
    variable cq 0.005       ;# pF on each latched rail (the receiver)
    variable cd 0.010       ;# pF on done
    variable level 0.10     ;# every checked node within 10 % of VDD of its rail
    variable tops {col_n igdar_col_n col_t igdar_col_t pnr_n igdar_dp_n pnr_t igdar_dp_t}
    variable models {col_n igdar_dp_n col_t igdar_dp_t pnr_n igdar_dp_n pnr_t igdar_dp_t}
    # the two C4 outputs as the C2 sees them (after the inverters in N)
    # probed inner nets: name -> {candidate net names} model-node inverted
    # (flat extraction names a net after one of its pins: either may appear).
    # r0/r1: the two C4 results as the C2 sees them; in N also the MOS-NDR
    # outputs themselves (reduced swing, inverted)
    variable probes {
        n {r0 {{i0/Y c2/A} r0 0} r1 {{i1/Y c2/B} r1 0}
           y0 {{c0/Y i0/A} r0 1} y1 {{c1/Y i1/A} r1 1} yd {{c2/Y i2/A} done 1}}
        t {r0 {{c0/Y c2/A} r0 0} r1 {{c1/Y c2/B} r1 0}}
    }
    variable cells_n {igdar__tap_4 igdar__drlatch_1 igdar__or2_1 igdar__ndrc4_1 igdar__ndrc2_1 igdar__inv_1}
    variable cells_t {igdar__tap_4 igdar__drlatch_1 igdar__or2_1 igdar__ctree4_1 igdar__cstk2_1}
}

proc dp::die {m} { puts stderr "datapath: $m"; exit 2 }
proc dp::f {args} { variable dir; return [file join $dir {*}$args] }
proc dp::flav {build} { return [string index $build end] }
proc dp::top {build} {
    variable tops
    if {![dict exists $tops $build]} { die "unknown build '$build' (have: [dict keys $tops])" }
    return [dict get $tops $build]
}
proc dp::gds {build} {
    set t [top $build]
    if {[string match col_* $build]} { return [f $build $t.gds] }
    return [f $build $t.gds]
}
proc dp::checkflav {fl} { if {$fl ni {n t}} { die "flavour must be n or t, not '$fl'" } }
# the gate cases (tests/gates.tcl) run the real checks on planted inputs: their
# work under build/gatecases/elec_dp_NAME (emptied), their verdict printed only
proc dp::gatecase_dir {name} {
    set d [file join $::root build gatecases elec_dp_$name]
    file delete -force $d; file mkdir $d
    return $d
}
proc dp::printed {step what ok det} {
    puts "IGDAR $step $what [expr {$ok ? {PASS} : {FAIL}}] $det"
    return $ok
}
proc dp::rel {f} { return [string map [list $::root/ {}] [file normalize $f]] }

# ================================================================ stimulus
# handshakes: list of {mode word set reset}; word an 8-bit integer, orders lists
proc dp::stim_read {{file {}}} {
    variable stimfile
    if {$file eq ""} { set file $stimfile }
    if {![file exists $file]} { die "no stimulus $file" }
    set hs {}; set n 0
    foreach l [split [igdar::slurp $file] \n] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[llength $l] != 4} { die "$file:$n: want MODE WORD SET-ORDER RESET-ORDER, got '$l'" }
        lassign $l mode word so ro
        if {$mode ni {t c}} { die "$file:$n: mode '$mode' is not t or c" }
        if {![regexp {^[0-9A-Fa-f]{2}$} $word]} { die "$file:$n: word '$word' is not two hex digits" }
        foreach o [list $so $ro] {
            if {![regexp {^[0-7]{8}$} $o] || [llength [lsort -unique [split $o ""]]] != 8} {
                die "$file:$n: order '$o' is not a permutation of the bits 0-7"
            }
        }
        lappend hs [list $mode [expr {"0x$word" + 0}] [split $so ""] [split $ro ""]]
    }
    if {![llength $hs]} { die "$file: no handshake" }
    return $hs
}

# The claims of the stimulus file, each checked: returns a list of the ones
# that do not hold (empty: all hold).
proc dp::stim_claims {hs} {
    set bad {}
    foreach {g lo} {0 0 1 4} {
        foreach phase {set reset} {
            set seen [dict create]; set last [dict create]
            foreach h $hs {
                lassign $h mode word so ro
                if {$phase eq "reset" && $mode ne "t"} continue
                set order [expr {$phase eq "set" ? $so : $ro}]
                set m 0
                dict set seen 0 1
                foreach b $order {
                    if {$b < $lo || $b >= $lo + 4} continue
                    set m [expr {$m | (1 << ($b - $lo))}]
                    dict set seen $m 1
                    set lb $b
                }
                dict set last $lb 1
            }
            if {[dict size $seen] != 16} { lappend bad "C4 $g $phase phase visits [dict size $seen] of its 16 input subsets" }
            if {[dict size $last] != 4} { lappend bad "C4 $g $phase phase: only bits [lsort [dict keys $last]] are ever last" }
        }
    }
    # the C2: each C4 completes first in some handshake, in both phases
    foreach phase {set reset} {
        set firsts {}
        foreach h $hs {
            lassign $h mode word so ro
            if {$phase eq "reset" && $mode ne "t"} continue
            set order [expr {$phase eq "set" ? $so : $ro}]
            set la [lsearch -all -inline -regexp $order {^[0-3]$}]; set lb [lsearch -all -inline -regexp $order {^[4-7]$}]
            lappend firsts [expr {[lsearch $order [lindex $la end]] < [lsearch $order [lindex $lb end]] ? 0 : 1}]
        }
        if {[llength [lsort -unique $firsts]] != 2} { lappend bad "C2 $phase phase: the same C4 always completes first" }
    }
    # bit values: every bit 0 and 1; capture holds both values in every bit
    for {set b 0} {$b < 8} {incr b} {
        set vals [lsort -unique [lmap h $hs {expr {([lindex $h 1] >> $b) & 1}}]]
        if {[llength $vals] != 2} { lappend bad "bit $b never carries [expr {1 - $vals}]" }
        set cv [lsort -unique [lmap h $hs {expr {[lindex $h 0] eq "c" ? ([lindex $h 1] >> $b) & 1 : [continue]}}]]
        if {[llength $cv] != 2} { lappend bad "capture never holds both values in bit $b" }
    }
    return $bad
}

# The timeline: events {t what value} (what: dt<b> df<b> en), in order, and
# per handshake its marks. Times in ns; an input event is the start of a ramp.
proc dp::timeline {hs} {
    variable t0; variable ts; variable tw
    set ev {}; set marks {}
    set t $t0
    set k 0
    foreach h $hs {
        lassign $h mode word so ro
        incr k
        set start $t
        foreach b $so {
            set r [expr {($word >> $b) & 1 ? "dt" : "df"}]
            lappend ev [list $t $r$b 1]
            set t [expr {$t + $ts}]
        }
        set tlast [expr {$t - $ts}]
        set t [expr {$tlast + $tw}]
        set tfull $t
        if {$mode eq "c"} {
            lappend ev [list $t en 0]
            set t [expr {$t + $ts}]
        }
        foreach b $ro {
            set r [expr {($word >> $b) & 1 ? "dt" : "df"}]
            lappend ev [list $t $r$b 0]
            set t [expr {$t + $ts}]
        }
        set trl [expr {$t - $ts}]
        if {$mode eq "c"} {
            set t [expr {$trl + $tw}]
            set ten $t
            lappend ev [list $t en 1]
            set trl $t
        }
        set t [expr {$trl + $tw}]
        lappend marks [list $k $mode $word $start $tlast $tfull $trl $t]
    }
    return [list $ev $marks $t]
}

# Expected values after every event (the model's semantics, igdar_dp_model):
# list of {t_event t_next {done r0 r1 q...} changed} -- changed: the nodes whose
# expected value changed at this event.
proc dp::expect {ev tend} {
    set en 1
    for {set b 0} {$b < 8} {incr b} { set d(dt$b) 0; set d(df$b) 0; set q(dt$b) 0; set q(df$b) 0 }
    set c0 0; set c1 0; set done 0
    set out {}
    set prev [dict create]
    set n [llength $ev]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $ev $i] t what val
        if {$what eq "en"} { set en $val } else { set d($what) $val }
        if {$en} { foreach k [array names d] { set q($k) $d($k) } }
        set v {}
        for {set b 0} {$b < 8} {incr b} { lappend v [expr {$q(dt$b) | $q(df$b)}] }
        set a0 [lrange $v 0 3]; set a1 [lrange $v 4 7]
        if {[tcl::mathop::+ {*}$a0] == 4} { set c0 1 } elseif {[tcl::mathop::+ {*}$a0] == 0} { set c0 0 }
        if {[tcl::mathop::+ {*}$a1] == 4} { set c1 1 } elseif {[tcl::mathop::+ {*}$a1] == 0} { set c1 0 }
        if {$c0 && $c1} { set done 1 } elseif {!$c0 && !$c1} { set done 0 }
        set st [dict create done $done r0 $c0 r1 $c1]
        for {set b 0} {$b < 8} {incr b} { dict set st qt$b $q(dt$b); dict set st qf$b $q(df$b) }
        set ch {}
        dict for {k x} $st { if {![dict exists $prev $k] || [dict get $prev $k] != $x} { lappend ch $k } }
        if {$i == 0} { set ch [lmap k $ch {expr {[dict get $st $k] ? $k : [continue]}}] }
        set tn [expr {$i + 1 < $n ? [lindex $ev [expr {$i + 1}] 0] : $tend}]
        lappend out [list $t $tn $st $ch]
        set prev $st
    }
    return $out
}

# ---- stim: claims, then iverilog: the model against the synthesised netlists.
# FILE: another stimulus (the gate's cases, tests/gates.tcl), worked on under
# build/gatecases/ and its verdict printed only.
proc dp::step_stim {{file {}}} {
    set hs [stim_read $file]
    set bad [stim_claims $hs]
    # self-test: the stimulus with every handshake given the first one's
    # orders must be refused (the coverage claims can fail)
    set dam [lmap h $hs {lreplace $h 2 3 [lindex $hs 0 2] [lindex $hs 0 3]}]
    set selfbad [stim_claims $dam]
    if {![llength $selfbad]} { lappend bad "self-test: a stimulus with one order everywhere passed the claims" }
    lassign [timeline $hs] ev marks tend
    set exp [expect $ev $tend]
    # iverilog: each synthesised netlist and the model side by side
    set d [expr {$file eq "" ? [f stim] : [gatecase_dir stim_[file rootname [file tail $file]]]}]
    file mkdir $d
    set nets {}
    foreach fl {n t} {
        set sv [f pnr_$fl synth.v]
        if {![file exists $sv]} { lappend bad "no synthesised netlist $sv"; continue }
        lappend nets $fl $sv
    }
    set res ""
    if {[llength $nets] == 4} {
        set tb "`timescale 1ns/1ps\nmodule tb;\nreg \[7:0\] dt, df; reg en;\n"
        append tb "wire \[7:0\] qtm, qfm, qtn, qfn, qtt, qft; wire dm, dn, dt_;\n"
        append tb "igdar_dp_model m (.dt(dt), .df(df), .en(en), .qt(qtm), .qf(qfm), .done(dm));\n"
        append tb "igdar_dp_n n (.dt(dt), .df(df), .en(en), .qt(qtn), .qf(qfn), .done(dn));\n"
        append tb "igdar_dp_t t (.dt(dt), .df(df), .en(en), .qt(qtt), .qf(qft), .done(dt_));\n"
        append tb "integer bad; initial begin bad = 0; dt = 0; df = 0; en = 1;\n"
        set tprev 0.0
        set i -1
        foreach e $exp {
            lassign $e t tn st
            lassign [lindex $ev [incr i]] - what val
            append tb "  #[format %.3f [expr {$t - $tprev}]] "
            if {$what eq "en"} { append tb "en = $val;\n" } else {
                append tb "[string range $what 0 1]\[[string index $what 2]\] = $val;\n"
            }
            set w [expr {($tn - $t) / 2.0}]
            set qt 0; set qf 0
            for {set b 0} {$b < 8} {incr b} { incr qt [expr {[dict get $st qt$b] << $b}]; incr qf [expr {[dict get $st qf$b] << $b}] }
            append tb "  #[format %.3f $w] if (dm !== [dict get $st done] || dn !== dm || dt_ !== dm || qtm !== $qt || qfm !== $qf || qtn !== qtm || qfn !== qfm || qtt !== qtm || qft !== qfm) begin bad = bad + 1; \$display(\"MISMATCH t=%0t done m/n/t %b %b %b\", \$time, dm, dn, dt_); end\n"
            set tprev [expr {$t + $w}]
        }
        append tb "  \$display(\"CHECKED [llength $exp] bad %0d\", bad); \$finish;\nend\nendmodule\n"
        igdar::spit [file join $d tb.v] $tb
        # the model from the design file; the synthesised modules, not the RTL ones
        set model [file join $d model.v]
        igdar::spit $model [lindex [regexp -inline {// ---- behaviour.*?endmodule} [igdar::slurp [file join $::root datapath igdar_dp.v]]] 0]\n
        set tn [igdar::slurp [dict get $nets n]]
        # self-test: the N netlist with the C2 fed r0 twice (r1 cut) must differ
        set dmg [regsub {(igdar__ndrc2_1 \S+ \(\s*\.A\(r0\),\s*\.B\()r1\)} $tn {\1r0)}]
        if {$dmg eq $tn} { lappend bad "self-test: no C2 input r1 found to cut in [dict get $nets n]" }
        foreach {tag netn} [list real $tn cut $dmg] {
            set n1 [file join $d synth_n_$tag.v]; set n2 [file join $d synth_t.v]
            igdar::spit $n1 $netn
            file copy -force [dict get $nets t] $n2
            lassign [igdar::run iverilog -g2012 -o [file join $d tb_$tag.vvp] [file join $d tb.v] $model $n1 $n2 {*}[glob [file join $::root cells * *.v]]] st out
            if {$st} { lappend bad "iverilog: [string range $out 0 300]"; break }
            lassign [igdar::run vvp -n [file join $d tb_$tag.vvp]] st out
            igdar::spit [file join $d vvp_$tag.log] $out
            if {![regexp {CHECKED (\d+) bad (\d+)} $out -> nchk nbad]} {
                lappend bad "simulation ($tag) printed no verdict: [string range $out 0 200]"
            } elseif {$tag eq "real" && $nbad > 0} {
                lappend bad "$nbad of $nchk steps differ from the model: [lindex [regexp -inline -line {^MISMATCH.*$} $out] 0]"
            } elseif {$tag eq "real"} {
                set res "; synthesised N and T equal the model at all $nchk steps (iverilog)"
            } elseif {$nbad == 0} {
                lappend bad "self-test: the N netlist with its C2 input r1 cut passed"
            } else { append res "; with r1 cut from the C2, $nbad steps differ (self-test)" }
        }
    }
    set ok [expr {![llength $bad]}]
    set det [expr {$ok ? "[llength $hs] handshakes, [llength $ev] input events: every claim holds (self-test refused a one-order stimulus: [lindex $selfbad 0])$res" : [join $bad {; }]}]
    if {$file ne ""} { return [printed datapath-stim [file rootname [file tail $file]] $ok "$det ([rel $file])"] }
    return [igdar::result datapath-stim handshakes $ok $det]
}

# ================================================================ column
proc dp::magic {script wd env} {
    foreach {k v} $env { set ::env($k) $v }
    set ::env(IGDAR_TECH) [file join $::root tech]
    set cwd [pwd]; cd $wd
    lassign [igdar::run {*}[igdar::magic_cmd] -dnull -noconsole -rcfile [igdar::pdkfile libs.tech/magic/sky130A.magicrc] $script] st out
    cd $cwd
    igdar::spit [file join $wd [file rootname [file tail $script]].log] $out
    return $out
}
# a private copy of the cells' layouts and LEF (Magic writes .ext files beside
# the cells it extracts; the cell pipeline's folders stay untouched)
proc dp::copy_cells {wd fl {wider {}}} {
    variable cells_$fl
    set cd [file join $wd cells]
    file delete -force $cd
    foreach c [concat [set cells_$fl] igdar__fill_1 igdar__fill_2 igdar__fill_4] {
        file mkdir [file join $cd $c]
        foreach x {mag lef} {
            set src [file join $::root build cells $c $c.$x]
            if {![file exists $src]} { die "no $src (make layout-$c)" }
            file copy -force $src [file join $cd $c]
        }
    }
    if {$wider ne ""} {
        # the gate case: CELL's LEF one grid step (5 nm) wider than its layout
        set lef [file join $cd $wider $wider.lef]
        if {![file exists $lef]} { die "column: no cell $wider in flavour $fl" }
        set t [igdar::slurp $lef]
        if {![regexp -indices {SIZE\s+([0-9.]+)\s+BY} $t - m]} { die "$lef: no SIZE" }
        set w [string range $t {*}$m]
        igdar::spit $lef [string replace $t {*}$m [format %.3f [expr {$w + 0.005}]]]
    }
    return $cd
}
proc dp::draw {fl wd {damage {}} {wider {}}} {
    file mkdir $wd
    foreach g [glob -nocomplain -directory $wd *.mag *.ext *.gds *.spice] { file delete $g }
    set cd [copy_cells $wd $fl $wider]
    set env [list IGDAR_FLAVOUR $fl IGDAR_TOP igdar_col_$fl IGDAR_CELLS $cd IGDAR_DAMAGE $damage]
    set out [magic [file join $::root datapath column.tcl] $wd $env]
    return $out
}
# WIDER (the gate's case): the plan drawn from the cells' LEF with CELL's one
# grid step wider, under build/gatecases/, its verdict printed only
proc dp::step_column {fl {wider {}}} {
    checkflav $fl
    set wd [expr {$wider eq "" ? [f col_$fl] : [gatecase_dir column_${fl}_wider_$wider]}]
    set t0 [clock milliseconds]
    set out [draw $fl $wd {} $wider]
    set gds [file join $wd igdar_col_$fl.gds]
    if {![string match "*IGDAR-OK column*" $out] || ![file exists $gds]} {
        regexp {IGDAR-ERROR[^\n]*} $out msg
        if {![info exists msg]} { set msg [string range $out end-300 end] }
        if {$wider ne ""} { return [printed datapath-column col_$fl 0 "$msg ($wider LEF 5 nm wider)"] }
        return [igdar::result datapath-column col_$fl 0 $msg]
    }
    regexp {IGDAR-SIZE (\S+) (\S+)} $out -> w h
    regexp {IGDAR-PLAN ([^\n]*)} $out -> plan
    igdar::spit [file join $wd plan.txt] [join [split $plan ";"] \n]\n
    igdar::spit [file join $wd size.txt] "$w $h\n"
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$wider ne ""} { return [printed datapath-column col_$fl 1 "[format %.2f $w] x [format %.2f $h] um drawn ($wider LEF 5 nm wider)"] }
    return [igdar::result datapath-column col_$fl 1 "[format %.2f $w] x [format %.2f $h] um = [format %.1f [expr {$w * $h}]] um2, [llength [split $plan {;}]] row routes ([format %.1f $s] s)"]
}

# ---- DRC: the column's GDS in both decks (as the block's merged GDS)
proc dp::drc_both {gds top tag} {
    set wd [file dirname $gds]
    set out [magic [file join $::root flow mag_drc.tcl] $wd [list IGDAR_GDS $gds IGDAR_TOP $top]]
    file rename -force [file join $wd mag_drc.log] [file join $wd magdrc-$tag.log]
    set nm -1; set msg ""
    regexp {IGDAR-DRC (\d+)} $out -> nm
    if {$nm < 0} { append msg "; magic run failed: [string range $out end-200 end]" }
    if {$nm > 0} { regexp {IGDAR-DRC-WHY ([^\n]*)} $out -> why; append msg "; magic: $why" }
    set rdb [file join $wd klayout-$tag.lyrdb]
    set nk [igdar::klayout_drc $gds $top $rdb]
    if {$nk > 0} { append msg "; klayout: [igdar::lyrdb_summary $rdb]" }
    if {$nk < 0} { append msg "; klayout run failed" }
    return [list $nm $nk $msg]
}
proc dp::step_drc {fl} {
    checkflav $fl
    set gds [f col_$fl igdar_col_$fl.gds]
    if {![file exists $gds]} { return [igdar::result datapath-drc col_$fl 0 "no column GDS"] }
    lassign [drc_both $gds igdar_col_$fl col] nm nk msg
    return [igdar::result datapath-drc col_$fl [expr {$nm == 0 && $nk == 0}] "column GDS: magic drc(full) $nm, klayout sky130A_mr (feol beol offgrid) $nk$msg"]
}

# ---- LVS: the reference is the synthesised netlist of the flavour (Yosys, from
# datapath/igdar_dp.v; never from the layout), written as SPICE over our
# xschem cell netlists, every cell's VPWR/VPB on VPWR and VGND/VNB on VGND
proc dp::ref_spice {synthv top out} {
    set txt [igdar::slurp $synthv]
    if {![regexp "module $top\\s*\\((\[^)\]*)\\);(.*?)endmodule" $txt -> ports body]} { die "$synthv: no module $top" }
    # port widths
    set pl {}
    foreach {- dir rng name} [regexp -all -inline {(input|output)\s+(\[\d+:\d+\])?\s*([A-Za-z_]\w*)\s*;} $body] {
        if {$rng ne "" && [regexp {\[(\d+):(\d+)\]} $rng -> hi lo]} {
            for {set i $lo} {$i <= $hi} {incr i} { lappend pl "$name\[$i\]" }
        } else { lappend pl $name }
    }
    set s "* LVS reference for $top: written by datapath/dp.tcl from the Yosys netlist $synthv\n"
    set subs {}
    set xs {}
    foreach {- cell inst conns} [regexp -all -inline {(igdar__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $body] {
        set map [dict create VPWR VPWR VGND VGND VPB VPWR VNB VGND]
        foreach {- p n} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $conns] { dict set map $p [string trim $n] }
        set sch [file join $::root build cells $cell ${cell}_sch.spice]
        if {![file exists $sch]} { die "no $sch" }
        lappend subs $sch
        set nets {}
        foreach p [igdar::subckt_ports $sch $cell] {
            if {![dict exists $map $p]} { die "$synthv: $inst ($cell) leaves pin $p open" }
            lappend nets [dict get $map $p]
        }
        lappend xs "X[string map {\\ {}} $inst] [join $nets] $cell"
    }
    foreach sch [lsort -unique $subs] { append s ".include $sch\n" }
    append s ".subckt $top [join $pl] VPWR VGND\n[join $xs \n]\n.ends\n"
    igdar::spit $out $s
    return [llength $xs]
}
proc dp::extract {gds top sub} {
    set d [file join [file dirname $gds] $sub]
    file delete -force $d; file mkdir $d
    magic [file join $::root flow mag_ext.tcl] $d [list IGDAR_GDS $gds IGDAR_TOP $top IGDAR_EXTDIR $d]
    return [file join $d ${top}_lvs.spice]
}
proc dp::netgen {lay ltop ref rtop rep} {
    file delete $rep
    lassign [igdar::run netgen -batch lvs "$lay $ltop" "$ref $rtop" \
                 [igdar::pdkfile libs.tech/netgen/sky130A_setup.tcl] $rep] st out
    igdar::spit $rep.log $out
    return [igdar::lvs_verdict $rep $out]
}
proc dp::step_lvs {fl} {
    checkflav $fl
    set wd [f col_$fl]
    set gds [file join $wd igdar_col_$fl.gds]
    set sv [f pnr_$fl synth.v]
    if {![file exists $gds]} { return [igdar::result datapath-lvs col_$fl 0 "no column GDS"] }
    if {![file exists $sv]} { return [igdar::result datapath-lvs col_$fl 0 "no synthesised netlist $sv"] }
    set ref [file join $wd ref.spice]
    set n [ref_spice $sv igdar_dp_$fl $ref]
    set lay [extract $gds igdar_col_$fl ext]
    if {![file exists $lay]} { return [igdar::result datapath-lvs col_$fl 0 "Magic extraction failed"] }
    lassign [netgen $lay igdar_col_$fl $ref igdar_dp_$fl [file join $wd lvs.txt]] ok det
    return [igdar::result datapath-lvs col_$fl $ok "netgen, column GDS extracted vs the Yosys netlist of igdar_dp_$fl ($n cells, xschem cell netlists): $det"]
}

# ---- damage: the column's checks must be able to fail
#  (1) a met1 bar one grid step under the width rule added to a copy of the
#      GDS: both DRC decks must report the width rule only; the same bar at the
#      rule, in another copy, must pass both (igdar::met1_bars);
#  (2) the column drawn with one net's met2 track left out (qf[3] in its row):
#      LVS must fail.
proc dp::step_damage {fl} {
    checkflav $fl
    set wd [f col_$fl]
    set gds [file join $wd igdar_col_$fl.gds]
    if {![file exists $gds]} { return [igdar::result datapath-damage col_$fl 0 "no column GDS"] }
    set dd [f col_${fl}_damage]; file mkdir $dd
    set bad {}
    set ddet ""
    if {[catch {igdar::met1_bars $gds igdar_col_$fl $dd} bars]} { lappend bad $bars } else {
        lassign $bars past at where
        lassign [igdar::met1_bar_verdict [drc_both $past igdar_col_$fl damage] [drc_both $at igdar_col_$fl inside] $where] dok ddet
        if {!$dok} { lappend bad $ddet }
    }
    set od [file join $dd open]
    set out [draw $fl $od {open qf[3]}]
    set og [file join $od igdar_col_$fl.gds]
    set ldet ""
    if {![file exists $og]} { lappend bad "damaged column not drawn: [string range $out end-200 end]" } else {
        set lay [extract $og igdar_col_$fl ext]
        lassign [netgen $lay igdar_col_$fl [file join $wd ref.spice] igdar_dp_$fl [file join $od lvs.txt]] lok ldet
        if {$lok} { lappend bad "LVS matched the column with qf\[3\] open" }
    }
    set ok [expr {![llength $bad]}]
    return [igdar::result datapath-damage col_$fl $ok [expr {$ok ? "$ddet; qf\[3\] left open caught by LVS ($ldet)" : [join $bad {; }]}]]
}

# ================================================================ extraction
# Magic, on the GDS as delivered (the column's, or the merged routed block):
# devices, wiring C to substrate and coupling C, hierarchical (our cells as
# subcircuits with their own parasitics).
proc dp::step_pex {build} {
    set t [top $build]
    set gds [gds $build]
    set d [f $build pex]
    file delete -force $d; file mkdir $d
    if {![file exists $gds]} { return [igdar::result datapath-pex $build 0 "no GDS $gds"] }
    set out [magic [file join $::root datapath mag_pex.tcl] $d [list IGDAR_GDS $gds IGDAR_TOP $t]]
    set raw [file join $d ${t}_flat.spice]
    if {![file exists $raw]} { return [igdar::result datapath-pex $build 0 "extraction failed: [string range $out end-200 end]"] }
    # Magic writes the flat netlist without a subcircuit (a GDS carries no port
    # list): wrap it, its ports the datapath's pins and, as extra ports, the two
    # C4 outputs the C2 sees (probed by the bench), found by their pin names
    set txt [igdar::slurp $raw]
    lassign [pex_nets $txt $build] ok why ports pr
    if {!$ok} { return [igdar::result datapath-pex $build 0 $why] }
    set p [file join $d ${t}_pex.spice]
    set body [regsub -all -line {^\.end$} $txt ""]
    # Magic marks capacitors to the substrate node "**FLOATING": a comment ngspice does not take
    set body [regsub -all -line {\s+\*\*FLOATING$} $body ""]
    igdar::spit $p "* $t: Magic extraction of [file tail $gds] (datapath/mag_pex.tcl), wrapped by datapath/dp.tcl\n.subckt $t [join $ports] [join [dict values $pr]]\n$body\n.ends\n"
    igdar::spit [file join $d probes.txt] "$pr\n"
    set n [regexp -all -line {^X} $txt]
    set c [regexp -all -line {^C} $txt]
    return [igdar::result datapath-pex $build 1 "[file tail $p]: $n devices, $c capacitors (probes [join $pr { }])"]
}

# The nets the bench needs in Magic's flat netlist TXT of BUILD: every port of
# the datapath and every probe (one of its candidate names). Returns
# {ok detail ports probes}: probes {name net ...} as found.
proc dp::pex_nets {txt build} {
    variable probes
    set nodes [dict create]
    foreach l [split $txt \n] {
        if {[regexp {^([XC]\S*) (.*)$} $l -> - rest]} {
            foreach w [lrange [split $rest] 0 [expr {[string match C* $l] ? 1 : 3}]] { dict set nodes $w 1 }
        }
    }
    set ports {}
    foreach r {dt df qt qf} { for {set b 0} {$b < 8} {incr b} { lappend ports "$r\[$b\]" } }
    lappend ports en done VPWR VGND
    set miss [lmap p $ports {expr {[dict exists $nodes $p] ? [continue] : $p}}]
    if {[llength $miss]} { return [list 0 "extracted netlist lacks the nets [join $miss {, }]" {} {}] }
    set pr {}
    dict for {name pv} [dict get $probes [flav $build]] {
        set cands [lindex $pv 0]
        set hit ""
        foreach c $cands { if {[dict exists $nodes $c]} { set hit $c; break } }
        if {$hit eq ""} { return [list 0 "no net named any of {$cands} (probe $name)" {} {}] }
        lappend pr $name $hit
    }
    return [list 1 "[llength $ports] ports, probes [join $pr { }]" $ports $pr]
}
# pex_nets on a copy of BUILD's extracted flat netlist with the nets DROP
# renamed away (the gate's cases: a net missing); the verdict printed only
proc dp::pexcheck {build drop} {
    set raw [f $build pex [top $build]_flat.spice]
    if {![file exists $raw]} { die "pexcheck: no extracted netlist $raw (make the datapath-pex-$build result first)" }
    set txt [igdar::slurp $raw]
    foreach n $drop {
        set re "(^|\\s)[string map {[ \\[ ] \\] . \\. / /} $n](?=\\s|$)"
        set k [regsub -all -line $re $txt "\\1${n}_planted_cut" txt]
        if {!$k} { die "pexcheck: no net $n in $raw" }
    }
    lassign [pex_nets $txt $build] ok det
    return [printed datapath-pex $build $ok "$det ([expr {[llength $drop] ? "nets [join $drop {, }] renamed away in a copy of" : "a copy of"}] [rel $raw])"]
}

# ================================================================ simulation
# The bench: the extracted datapath, inputs from 0/1 PWL sources scaled by the
# supply (B sources), so an `alter` of VDD moves every level. Returns the deck
# lines between the models and the .control block.
proc dp::bench {build pex {nhs 0}} {
    variable tr; variable cq; variable cd
    set t [top $build]
    set hs [stim_read]
    # NHS > 0: only the first NHS handshakes (the Monte Carlo screen)
    if {$nhs > 0} { set hs [lrange $hs 0 [expr {$nhs - 1}]] }
    lassign [timeline $hs] ev marks tend
    set ports [igdar::subckt_ports $pex $t]
    set s ".include $pex\nVdd vdd 0 [lindex [dict get [igdar::spec vdds] 3v3] 1]\n"
    # sources
    set pw [dict create]
    foreach p {en} { dict set pw en [list 0 1] }
    for {set b 0} {$b < 8} {incr b} { dict set pw dt$b {0 0}; dict set pw df$b {0 0} }
    foreach e $ev {
        lassign $e tt what val
        set old [lindex [dict get $pw $what] end]
        dict set pw $what [concat [dict get $pw $what] [list ${tt}n $old [expr {$tt + $tr}]n $val]]
    }
    set map [dict create VPWR vdd VGND 0]
    dict for {n p} $pw {
        append s "Vu$n u$n 0 PWL([join $p { }])\nB$n $n 0 V = v(vdd) * v(u$n)\n"
    }
    foreach p $ports {
        if {[regexp {^(dt|df|qt|qf)\[(\d)\]$} $p -> r b]} { dict set map $p $r$b } elseif {$p in {en done}} { dict set map $p $p }
    }
    # the probes: the extra ports after VPWR VGND, in the order of probes.txt
    set pr [igdar::slurp [file join [file dirname $pex] probes.txt]]
    foreach p [lrange $ports [expr {[lsearch $ports VGND] + 1}] end] {name -} $pr { dict set map $p probe_$name }
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p]} { die "$pex: port $p of $t not known to the bench" }
        lappend nets [dict get $map $p]
    }
    append s "Xdp [join $nets] $t\n"
    for {set b 0} {$b < 8} {incr b} { append s "Cqt$b qt$b 0 ${cq}p\nCqf$b qf$b 0 ${cq}p\n" }
    append s "Cdone done 0 ${cd}p\n"
    return [list $s $ev $marks $tend]
}

# control lines for one transient at supply VDD: measures, then the probes
# written to FILE on a 0.1 ns grid
proc dp::run_lines {probes ev marks tend vdd file {tmax 0.1}} {
    variable tr
    # TMAX: the largest internal step. 0.1 ns for the corner runs (0.05 ns gave
    # the same delays to 0.01 ns at tt; 0.3 ns moved the reset delay by 6 %);
    # the Monte Carlo uses 0.3 ns (see README). Delays come from ngspice's own
    # crossing measures, levels from the 0.1 ns grid written out.
    set c "alter vdd = $vdd\ntran 0.1n ${tend}n 0 ${tmax}n\n"
    foreach m $marks {
        lassign $m k mode word start tlast tfull trl tend_h
        append c "meas tran q_hs$k integ i(vdd) from=${start}n to=${tend_h}n\n"
        # static supply current, full and empty, in the 5 ns before each window ends
        append c "meas tran i_full$k avg i(vdd) from=[expr {$tfull - 5}]n to=${tfull}n\n"
        append c "meas tran i_empty$k avg i(vdd) from=[expr {$tend_h - 5}]n to=${tend_h}n\n"
    }
    # done's 50 % crossing after every event that must switch it
    set mid [expr {$vdd / 2.0}]
    set i 0
    foreach e [expect $ev $tend] {
        lassign $e te tn st ch
        if {"done" in $ch} {
            append c "meas tran tdone$i when v(done)=$mid [expr {[dict get $st done] ? {rise} : {fall}}]=1 td=${te}n\n"
        }
        incr i
    }
    set vs [list v(done)]
    foreach {name -} $probes { lappend vs v(probe_$name) }
    for {set b 0} {$b < 8} {incr b} { lappend vs v(qt$b) v(qf$b) }
    append c "linearize [join $vs { }]\nwrdata $file [join $vs { }]\n"
    return $c
}

# analyse one run: waveforms (wrdata file) + the meas lines of its log part.
# Returns a dict: fails {..} set {delays} reset {delays} enreset {delays}
# hold (worst hold distance from VDD/2, fraction of VDD) e (J per handshake)
# ifull iempty
proc dp::analyse {file logpart ev marks tend vdd flav} {
    variable tr; variable tw
    set w [igdar::read_wrdata $file]
    set ts [dict get $w time]
    set dt [expr {([lindex $ts end] - [lindex $ts 0]) / ([llength $ts] - 1)}]
    set nodes [check_nodes $flav]
    set exp [expect $ev $tend]
    set fails {}; set hold [dict create restored 1.0 ndr 1.0]
    set dset {}; set dres {}; set den {}; set csw {}
    set mid [expr {$vdd / 2.0}]
    set lastch [dict create]
    set i -1
    foreach e $exp {
        incr i
        lassign $e te tn st ch
        lassign [lindex $ev $i] - what val
        foreach mn $ch { dict set lastch $mn $i }
        set i0 [expr {int(ceil(($te * 1e-9 - [lindex $ts 0]) / $dt))}]
        set i1 [expr {int(floor(($tn * 1e-9 - 0.2e-9 - [lindex $ts 0]) / $dt))}]
        # the end of the next interval (a C4 result may take that long)
        set tn2 [expr {$i + 1 < [llength $exp] ? [lindex $exp [expr {$i + 1}] 1] : $tn}]
        set i2 [expr {min([llength $ts] - 1, int(floor(($tn2 * 1e-9 - 0.2e-9 - [lindex $ts 0]) / $dt)))}]
        dict for {node nv} $nodes {
            lassign $nv col mn inv tol
            set vs [dict get $w $col]
            set x [expr {[dict get $st $mn] ^ $inv}]
            # a C-element result that switches at an arrival step (its group
            # complete, the word not yet) only has to be there by the end of the
            # next step; done and q must settle within their own interval
            if {$node ni {done} && ![string match q* $node] && $mn in $ch && $tn - $te < $tw - 1e-9} continue
            set vend [lindex $vs $i1]
            set err [expr {$x ? ($vdd - $vend) / $vdd : $vend / $vdd}]
            if {$err > $tol} {
                lappend fails "[format %.1f $te] ns $node=[format %.2f $vend] V, want $x"
                continue
            }
            if {$node eq "done" && "done" in $ch} {
                if {![regexp "tdone$i\\s*=\\s*(\\S+)" $logpart -> tc]} {
                    lappend fails "[format %.1f $te] ns: done did not cross mid-rail"
                    continue
                }
                set d [expr {($tc - ($te + $tr / 2.0) * 1e-9) * 1e9}]
                if {$what eq "en"} { lappend den $d } elseif {$x} { lappend dset $d } else { lappend dres $d }
            }
            if {$node in {r0 r1} && $mn in $ch} {
                # a C4 result switching: the time from the input event to its
                # mid-rail crossing (the MOS-NDR valley reset can be slow)
                for {set j $i0} {$j <= $i2} {incr j} {
                    set a [lindex $vs $j]
                    if {($x && $a >= $mid) || (!$x && $a <= $mid)} break
                }
                if {$j <= $i2} { lappend csw [expr {[lindex $ts $j] * 1e9 - $te - $tr / 2.0}] }
            }
            # must hold: the intervals in which its expected value changed at
            # neither this nor the previous event; its worst excursion toward
            # mid-rail
            if {![regexp {^(done|r0|r1|y0|y1|yd)$} $node]} continue
            if {[dict exists $lastch $mn] && [dict get $lastch $mn] >= $i - 1} continue
            set k [expr {$inv ? "ndr" : "restored"}]
            foreach a [lrange $vs $i0 $i1] {
                set m [expr {$x ? ($a - $mid) / $vdd : ($mid - $a) / $vdd}]
                if {$m < [dict get $hold $k]} { dict set hold $k $m }
            }
        }
    }
    set e {}; set if {}; set ie {}
    foreach m $marks {
        set k [lindex $m 0]
        if {[regexp "q_hs$k\\s*=\\s*(\\S+)" $logpart -> q]} { lappend e [expr {-$q * $vdd}] } else { lappend fails "no energy measure hs$k" }
        if {[regexp "i_full$k\\s*=\\s*(\\S+)" $logpart -> i]} { lappend if [expr {-$i}] }
        if {[regexp "i_empty$k\\s*=\\s*(\\S+)" $logpart -> i]} { lappend ie [expr {-$i}] }
    }
    return [dict create fails $fails set $dset reset $dres enreset $den hold $hold e $e ifull $if iempty $ie csw $csw]
}

# the nodes the sim checks in flavour FLAV: node -> {column model-node
# inverted tolerance}: done and the q rails within 10 % of VDD of their rail,
# the probes too (the MOS-NDR outputs, inverted, within their cell's limit)
proc dp::check_nodes {flav} {
    variable level; variable probes
    set nodes [dict create done [list v(done) done 0 $level]]
    set ntol [igdar::cell igdar__ndrc4_1 tol]
    dict for {name pv} [dict get $probes $flav] {
        lassign $pv - mn inv
        dict set nodes $name [list v(probe_$name) $mn $inv [expr {$inv ? $ntol : $level}]]
    }
    for {set b 0} {$b < 8} {incr b} {
        foreach r {qt qf} { dict set nodes $r$b [list v($r$b) $r$b 0 $level] }
    }
    return $nodes
}

proc dp::stats {xs} {
    if {![llength $xs]} { return {- - -} }
    return [list [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [tcl::mathfunc::max {*}$xs]]
}

# The sim's verdict on the waveforms WAVEF (wrdata) and the measures of LOG of
# one run of the stimulus (EV MARKS TEND) at VDD: every check of analyse passes
# and done rose in every handshake; and the checks must see a model that
# misses one arrival contradicted by done (self-test). Returns {ok detail r}.
proc dp::sim_judge {wavef log ev marks tend vdd flav secs} {
    set r [analyse $wavef $log $ev $marks $tend $vdd $flav]
    dict set r secs $secs; dict set r vdd $vdd
    set fails [dict get $r fails]
    # self-test on the same waveforms: the model told that the first word's
    # last bit never arrives must see done (rising anyway) as wrong
    set i [lsearch -index 1 -all $ev {d[tf]*}]
    set cut [lindex $i 7]
    set ev2 [lreplace $ev $cut $cut]
    set r2 [analyse $wavef $log $ev2 $marks $tend $vdd $flav]
    if {![llength [lsearch -all -glob [dict get $r2 fails] "* done=*"]]} {
        lappend fails "self-test: a model missing one arrival was not contradicted by done"
    }
    lassign [stats [dict get $r set]] s0 s1 s2
    lassign [stats [concat [dict get $r reset]]] r0 r1 r2
    lassign [stats [dict get $r e]] e0 e1 e2
    set ok [expr {![llength $fails] && [llength [dict get $r set]] == [llength $marks]}]
    set h [dict get $r hold]
    set det [format "set %.2f..%.2f ns, reset %.2f..%.2f ns, %.1f pJ/handshake, worst hold %+.0f%% of VDD from mid-rail (%d handshakes, %.0f s)" \
                 $s0 $s2 $r0 $r2 [expr {$e1 * 1e12}] [expr {100 * [dict get $h restored]}] [llength $marks] $secs]
    if {$flav eq "n"} { append det [format ", MOS-NDR outputs %+.0f%%" [expr {100 * [dict get $h ndr]}]] }
    if {!$ok} { set det "[llength $fails] failed checks: [join [lrange $fails 0 3] {; }]; $det" }
    return [list $ok $det $r]
}

# the Liberty corners of the 3.3 V supply (tech/spec.tcl libcorners: tt_025C_3v30,
# ss_100C_2v97, ff_n40C_3v63), which the datapath sims run at
proc dp::corners {} {
    lmap {k c} [igdar::spec libcorners] {expr {[dict get $c supply] eq "3v3" ? $k : [continue]}}
}
# one corner of dp::corners
proc dp::step_sim {build corner} {
    top $build
    if {![dict exists $::igdar::corners $corner]} { die "unknown corner '$corner' (have: [dict keys $::igdar::corners])" }
    set c [dict get $::igdar::corners $corner]
    set vdd [dict get $c vdd]
    set pex [f $build pex [top $build]_pex.spice]
    if {![file exists $pex]} { return [igdar::result datapath-sim-$corner $build 0 "no extracted netlist $pex"] }
    set d [f $build sim $corner]; file delete -force $d; file mkdir $d
    lassign [bench $build $pex] b ev marks tend
    set probes [igdar::slurp [f $build pex probes.txt]]
    set deck "* Igdar datapath $build at $corner (generated by datapath/dp.tcl)\n"
    append deck [igdar::models [dict get $c lib]]
    append deck ".temp [dict get $c temp]\n.option klu\n$b"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck [run_lines $probes $ev $marks $tend $vdd [file join $d wave.txt]]
    append deck "rusage time\nquit\n.endc\n.end\n"
    lassign [igdar::ngspice_in $d deck $deck] secs log
    if {![file exists [file join $d wave.txt]]} {
        return [igdar::result datapath-sim-$corner $build 0 "ngspice failed (see [file join $d ngspice.log])"]
    }
    lassign [sim_judge [file join $d wave.txt] $log $ev $marks $tend $vdd [flav $build] $secs] ok det r
    igdar::spit [file join $d result.dict] "$r\n"
    return [igdar::result datapath-sim-$corner $build $ok $det]
}

# The sim's verdict (sim_judge) on a copy of BUILD's waveforms at CORNER (the
# real run's, build/datapath/BUILD/sim/CORNER) with one planted change (the
# gate's cases, tests/gates.tcl); the verdict printed only. EDIT:
#   level NODE K F   NODE (a checked node, check_nodes) over the interval after
#                    input event K at F of VDD from the rail the model wants
#   early K          done switching one interval early: from the middle of the
#                    interval before event K on it takes the value the model
#                    gives it after K (K must be an event that switches done)
#   at K             done switching as early as allowed: at event K plus the
#                    input ramp
proc dp::simcheck {build corner edit} {
    variable tr
    top $build
    if {![dict exists $::igdar::corners $corner]} { die "unknown corner '$corner' (have: [dict keys $::igdar::corners])" }
    set vdd [dict get $::igdar::corners $corner vdd]
    set src [f $build sim $corner]
    foreach x {wave.txt deck.log} {
        if {![file exists [file join $src $x]]} { die "simcheck: no [file join $src $x] (run the datapath-sim-$corner-$build result first)" }
    }
    set log [igdar::slurp [file join $src deck.log]]
    lassign [timeline [stim_read]] ev marks tend
    set exp [expect $ev $tend]
    set w [igdar::read_wrdata [file join $src wave.txt]]
    set ts [dict get $w time]
    set dt [expr {([lindex $ts end] - [lindex $ts 0]) / ([llength $ts] - 1)}]
    # first and last sample index of the interval after event K (as analyse reads it)
    set span {k {
        upvar exp exp ts ts dt dt
        lassign [lindex $exp $k] te tn
        list [expr {int(ceil(($te * 1e-9 - [lindex $ts 0]) / $dt))}] \
             [expr {int(floor(($tn * 1e-9 - 0.2e-9 - [lindex $ts 0]) / $dt))}]
    }}
    set nodes [check_nodes [flav $build]]
    lassign $edit kind
    switch -- $kind {
        level {
            lassign $edit - node k frac
            if {![dict exists $nodes $node]} { die "simcheck: '$node' is not a checked node (have: [dict keys $nodes])" }
            lassign [dict get $nodes $node] col mn inv
            set x [expr {[dict get [lindex $exp $k 2] $mn] ^ $inv}]
            set lvl [expr {$x ? $vdd * (1 - $frac) : $vdd * $frac}]
            lassign [apply $span $k] i0 i1
            set what "$node at [format %.3f $lvl] V, [format %g [expr {100 * $frac}]] % of VDD from [expr {$x ? "VDD" : "ground"}] where the model wants [expr {$x ? "VDD" : "ground"}], after event $k"
        }
        early - at {
            lassign $edit - k
            if {"done" ni [lindex $exp $k 3]} { die "simcheck: done does not switch at event $k" }
            set col v(done)
            set lvl [expr {[dict get [lindex $exp $k 2] done] ? $vdd : 0.0}]
            lassign [apply $span $k] - i1
            if {$kind eq "early"} {
                lassign [apply $span [expr {$k - 1}]] a b
                set i0 [expr {($a + $b) / 2}]
                set what "done at [format %.2f $lvl] V from [format %.1f [expr {[lindex $ts $i0] * 1e9}]] ns, one interval before event $k"
            } else {
                set i0 [expr {int(ceil((([lindex $exp $k 0] + $tr) * 1e-9 - [lindex $ts 0]) / $dt))}]
                set what "done at [format %.2f $lvl] V from [format %.1f [expr {[lindex $ts $i0] * 1e9}]] ns, event $k plus its ramp"
            }
        }
        default { die "simcheck: edit '$edit' is not level NODE K F, early K or at K" }
    }
    set vs [dict get $w $col]
    for {set i $i0} {$i <= $i1} {incr i} { lset vs $i $lvl }
    dict set w $col $vs
    # the copy, in wrdata form
    set d [gatecase_dir sim_${build}_[join $edit _]]
    set cols [dict keys $w]
    set rows [list " [join $cols {  }]"]
    set n [llength $ts]
    set data [lmap c $cols {dict get $w $c}]
    for {set i 0} {$i < $n} {incr i} { lappend rows [join [lmap c $data {lindex $c $i}] "  "] }
    igdar::spit [file join $d wave.txt] [join $rows \n]\n
    lassign [sim_judge [file join $d wave.txt] $log $ev $marks $tend $vdd [flav $build] 0] ok det
    return [printed datapath-sim-$corner $build $ok "$det (planted: $what, in a copy of [rel [file join $src wave.txt]])"]
}

# ================================================================ Monte Carlo
# The kit's process (`mc` section) with its mismatch switched on
# (MC_MM_SWITCH=1), as char/mc.tcl; every sample at the spec's Monte Carlo
# supplies of 3v3 (tech/spec.tcl mc_vdd: 2.97, 3.30 and 3.63 V), 25 C.
# A sample passes when every check of every handshake passes at every supply
# (the levels, done switching after the last input only, within the window).
# One deck per chunk of samples (the models load once; `setseed; mc_source`
# draws the next sample); sample k always has seed mc_seed0 + k, so the CI's
# samples are the full run's first.
namespace eval dp {
    variable mc_vdds [lmap x [dict get [igdar::spec mc_vdd] 3v3] {expr {double($x)}}]
    # the low-supply screen (make datapath-mc) runs at the lowest of them
    variable mc_seed0 7000
    variable mc_tmax 0.3
}
proc dp::step_mc {build first count dir {vdds {}} {nhs 0}} {
    variable mc_vdds; variable mc_seed0; variable mc_tmax
    if {[flav $build] ne "n"} { die "mc: $build is not an MOS-NDR build" }
    foreach v [list $first $count $nhs] { if {![string is integer -strict $v] || $v < 0} { die "mc: '$v' is not a count" } }
    if {$vdds ne ""} {
        # VDDS: voltages within the spec's 3.3 V range, or "low" (its low VDD)
        set lo [lindex $mc_vdds 0]; set hi [lindex $mc_vdds end]
        set vdds [lmap v $vdds {expr {$v eq "low" ? $lo : $v}}]
        foreach v $vdds { if {![string is double -strict $v] || $v < $lo - 1e-9 || $v > $hi + 1e-9} { die "mc: supply '$v' is not a voltage in $lo..$hi V (spec mc_vdd 3v3) or 'low'" } }
        set mc_vdds [lmap v $vdds {expr {double($v)}}]
    }
    set pex [f $build pex [top $build]_pex.spice]
    if {![file exists $pex]} { die "mc: no extracted netlist $pex" }
    set wd [file normalize [file join $dir $build chunk$first]]
    file delete -force $wd; file mkdir $wd
    lassign [bench $build $pex $nhs] b ev marks tend
    set probes [igdar::slurp [f $build pex probes.txt]]
    set deck "* Igdar datapath $build Monte Carlo, samples $first..[expr {$first + $count - 1}] (generated by datapath/dp.tcl)\n"
    append deck ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] mc\n.param MC_MM_SWITCH=1\n"
    append deck ".temp 25\n.option klu\n$b"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    for {set k $first} {$k < $first + $count} {incr k} {
        append deck "setseed [expr {$mc_seed0 + $k}]\nmc_source\n"
        set j 0
        foreach v $mc_vdds {
            append deck "echo IGDAR-RUN $k $j\n"
            append deck [run_lines $probes $ev $marks $tend $v [file join $wd w${k}_$j.txt] $mc_tmax]
            append deck "destroy all\n"
            incr j
        }
    }
    append deck "echo IGDAR-RUN end\nrusage time\nquit\n.endc\n.end\n"
    lassign [igdar::ngspice_in $wd deck $deck] secs log
    set parts [split [string map [list IGDAR-RUN \x01] $log] \x01]
    set rows {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set j 0
        foreach v $mc_vdds {
            set part ""
            foreach p $parts { if {[regexp "^\\s*$k $j\\s" $p]} { set part $p; break } }
            set wf [file join $wd w${k}_$j.txt]
            if {$part eq "" || ![file exists $wf]} {
                set r [dict create fails [list "run $k at $v V did not complete (see $wd/ngspice.log)"] set {} reset {} enreset {} hold {restored - ndr -} e {} ifull {} iempty {}]
            } else {
                set r [analyse $wf $part $ev $marks $tend $v [flav $build]]
                file delete $wf
            }
            dict set r sample $k; dict set r vdd $v
            lappend rows $r
            incr j
        }
    }
    igdar::spit [file join $dir $build chunk$first.rows] [join $rows \n]\n
    set nf [llength [lmap r $rows {expr {[llength [dict get $r fails]] ? 1 : [continue]}}]]
    puts "IGDAR datapath-mc-run $build samples $first..[expr {$first + $count - 1}]: $nf of [llength $rows] runs fail ([format %.0f $secs] s)"
}

# all rows of a Monte Carlo folder: list of dicts
proc dp::mc_rows {dir build} {
    set rows {}
    foreach f [lsort -dictionary [glob -nocomplain [file join $dir $build chunk*.rows]]] {
        foreach l [split [string trim [igdar::slurp $f]] \n] { if {$l ne ""} { lappend rows $l } }
    }
    return $rows
}
# summary per supply: {vdd {n fails failing-samples set-max reset-max enreset-max
#   hold-restored-min hold-ndr-min e-mean first-failure}}
proc dp::mc_summary {rows} {
    set out [dict create]
    foreach v [lsort -real -unique [lmap r $rows {dict get $r vdd}]] {
        set n 0; set nf 0; set bad {}; set sm {}; set rm {}; set em {}; set hr {}; set hn {}; set es {}; set cs {}; set first ""
        foreach r $rows {
            if {[dict get $r vdd] != $v} continue
            incr n
            if {[llength [dict get $r fails]]} {
                incr nf; lappend bad [dict get $r sample]
                if {$first eq ""} { set first "sample [dict get $r sample]: [lindex [dict get $r fails] 0]" }
                # the margins are those of the passing samples
                continue
            }
            foreach {k l} [list set sm reset rm enreset em csw cs] { if {[dict exists $r $k]} { foreach x [dict get $r $k] { lappend $l $x } } }
            set h [dict get $r hold]
            if {[dict get $h restored] ne "-"} { lappend hr [dict get $h restored]; lappend hn [dict get $h ndr] }
            foreach x [dict get $r e] { lappend es $x }
        }
        set mx {l {expr {[llength $l] ? [tcl::mathfunc::max {*}$l] : "-"}}}
        set mn {l {expr {[llength $l] ? [tcl::mathfunc::min {*}$l] : "-"}}}
        dict set out $v [dict create n $n fail $nf samples $bad set_max [apply $mx $sm] reset_max [apply $mx $rm] \
            enreset_max [apply $mx $em] csw_max [apply $mx $cs] set_min [apply $mn $sm] hold_restored [apply $mn $hr] hold_ndr [apply $mn $hn] \
            e_mean [expr {[llength $es] ? [tcl::mathop::+ {*}$es] / [llength $es] : "-"}] first $first]
    }
    return $out
}
# The supplies the MOS-NDR datapath claims: those at which every MOS-NDR cell
# it uses claims the Monte Carlo condition (cells/ndrc/cell.tcl -claim, the
# cells' own Monte Carlo, reports/mc.md). The others are run and reported,
# FAIL-known, as the cells' unclaimed conditions are.
proc dp::mc_claims {} {
    variable mc_vdds
    source [file join $::root char mc.tcl]
    set out {}
    foreach v $mc_vdds {
        set c [mc::cond_name mc $v]
        set ok 1
        foreach cell {igdar__ndrc4_1 igdar__ndrc2_1} { if {$c ni [mc::claims $cell]} { set ok 0 } }
        if {$ok} { lappend out $v }
    }
    return $out
}
# FULL: the benchmark's verdict (beside it); PRINT: the verdict printed only
# (the gate's cases, tests/gates.tcl: made-up rows)
proc dp::step_mccheck {dir build want {full 0} {print 0}} {
    set rows [mc_rows $dir $build]
    set sum [mc_summary $rows]
    set claims [mc_claims]
    set parts {}; set ok 1; set nall 0
    foreach v $claims { if {![dict exists $sum $v]} { set ok 0; lappend parts "$v V: claimed, not run" } }
    dict for {v s} $sum {
        incr nall [dict get $s n]
        set cl [expr {$v in $claims}]
        if {$cl && [dict get $s n] < $want} { set ok 0 }
        if {$cl && [dict get $s fail]} { set ok 0 }
        lappend parts [format "%.2f V%s: %d samples, %d fail, set <= %s ns, reset <= %s ns, hold >= %s / NDR %s of VDD%s" $v \
            [expr {$cl ? "" : " (not claimed, FAIL-known)"}] \
            [dict get $s n] [dict get $s fail] [fmt [dict get $s set_max]] [fmt [dict get $s reset_max]] \
            [fmtp [dict get $s hold_restored]] [fmtp [dict get $s hold_ndr]] \
            [expr {[dict get $s fail] ? " ([dict get $s first])" : ""}]]
    }
    if {$nall == 0} { set ok 0; lappend parts "no sample run" }
    set det "Monte Carlo (process + mismatch), every handshake, claimed [join [lmap v $claims {format %.2f $v}] { and }] V: [join $parts { | }]"
    # a supply not claimed: an UNMET row (every sample at 3.3 V +/- 10 %: the specification, section 6)
    variable mc_vdds
    set unmet {}
    foreach v $mc_vdds {
        if {$v ni $claims} {
            lappend unmet [igdar::row "datapath Monte Carlo supply not claimed" "$build at $v V (reports/datapath.md)" \
                               "an MOS-NDR cell it uses does not claim mc at $v V (reports/mc.md)" "[igdar::spec mc_rule] ([igdar::spec_cite mc_rule])"]
        }
    }
    if {$full} {
        # the full run is a benchmark: its verdict stays beside it
        set line "IGDAR datapath-mc-full $build [expr {$ok ? {PASS} : {FAIL}}] $det"
        igdar::spit [file join $dir verdict.txt] $line\n
        puts $line
        return $ok
    }
    if {$print} { return [printed datapath-mc $build $ok "$det ([rel $dir])"] }
    return [igdar::result datapath-mc $build $ok $det $unmet]
}
proc dp::fmt {x} { expr {$x eq "-" ? "-" : [format %.2f $x]} }
proc dp::fmtp {x} { expr {$x eq "-" ? "-" : [format %+.0f%% [expr {100 * $x}]]} }

# ================================================================ report
proc dp::res {step what} {
    return [igdar::read_result [file join $::root build results $step-$what.result]]
}
proc dp::kv {file} {
    set m [dict create]
    if {![file exists $file]} { return $m }
    foreach l [split [igdar::slurp $file] \n] { if {[llength $l] >= 2} { dict set m [lindex $l 0] [lrange $l 1 end] } }
    return $m
}
proc dp::simres {build corner} {
    set f [f $build sim $corner result.dict]
    if {![file exists $f]} { return {} }
    return [string trim [igdar::slurp $f]]
}
proc dp::rng {xs {fmt %.2f}} {
    if {![llength $xs]} { return - }
    lassign [stats $xs] a - b
    if {abs($b - $a) < 0.005} { return [format $fmt $a] }
    return "[format $fmt $a]-[format $fmt $b]"
}
# a cell's Monte Carlo figures at one condition, as the committed reports/mc.md
# gives them: "g_set mean / sigma, F of N samples failing" (or "not in reports/mc.md")
proc dp::mc_cell_margin {cell cond} {
    set f [file join $::root reports mc.md]
    if {![file exists $f]} { return "not in reports/mc.md" }
    set v [mc::full_verdicts]
    set txt ""
    foreach l [split [igdar::slurp $f] \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[lindex $c 1] eq $cell && [lindex $c 2] eq $cond && [llength $c] >= 8 && [regexp {^-?[0-9.]+ / -?[0-9.]+ / [0-9.]+$} [lindex $c 5]]} {
            lassign [split [lindex $c 5] /] - mean sd
            set txt "g_set [string trim $mean] % +/- [string trim $sd] %, [lindex $c 6] sigma"
        }
    }
    if {$txt eq ""} { return "not in reports/mc.md" }
    if {[dict exists $v "$cell $cond"]} {
        append txt ", [dict get $v "$cell $cond" failing] of [dict get $v "$cell $cond" samples] samples failing in the cell"
    }
    return $txt
}
proc dp::step_report {mcdir} {
    variable mc_vdds
    variable t0; variable ts; variable tw; variable tr; variable cq; variable cd
    set hs [stim_read]
    lassign [timeline $hs] ev marks tend
    set names {col_n "custom column, N (MOS-NDR C4/C2)" col_t "custom column, T (tree C4, stacked C2)"
               pnr_n "Yosys + OpenROAD, N" pnr_t "Yosys + OpenROAD, T"}
    set t "# Igdar datapath: 8-bit dual-rail register with completion detection\n\n"
    append t "Generated by \`make datapath\` (\`tclsh datapath/dp.tcl report\`) from build/; do not edit.\n"
    append t "Design: \`datapath/igdar_dp.v\` (model, handshake, both flavours); README section \"The datapath\".\n\n"
    append t "## Builds, area, checks\n\n"
    append t "| build | area um2 | outline | cells alone um2 | DRC magic / klayout | LVS | other |\n|---|---|---|---|---|---|---|\n"
    foreach b {col_n col_t pnr_n pnr_t} {
        set fl [flav $b]
        lassign [res block-synth igdar_dp_$fl] - sdet
        set ca -
        regexp {area ([0-9.]+) um2} $sdet -> ca
        if {[string match col_* $b]} {
            set sz [kv [f $b size.txt]]
            set w [lindex [split [string trim [igdar::slurp [f $b size.txt]]]] 0]
            set h [lindex [split [string trim [igdar::slurp [f $b size.txt]]]] 1]
            set area [format %.1f [expr {$w * $h}]]
            set outline "[format %.2f $w] x [format %.2f $h] um (11 rows)"
            lassign [res datapath-drc $b] st det
            regexp {magic drc\(full\) (\d+), klayout [^)]*\) (\d+)} $det -> m k
            set drc [expr {$st eq "PASS" ? "$m / $k" : "**$st**"}]
            lassign [res datapath-lvs $b] st det
            set lvs [expr {$st eq "PASS" ? "match (Yosys netlist)" : "**$st**"}]
            lassign [res datapath-damage $b] st det
            set other "damage: $st"
        } else {
            set m [kv [f $b pnr.metrics]]
            set area "[dict get $m core_area_um2] core, [format %.1f [expr {[dict get $m die_w_um] * [dict get $m die_h_um]}]] die"
            set outline "die [dict get $m die_w_um] x [dict get $m die_h_um] um, cells [dict get $m cell_area_um2] um2 ([dict get $m utilisation_pct] % of core)"
            lassign [res block-drc igdar_dp_$fl] st det
            regexp {magic drc\(full\) (\d+), klayout [^)]*\) (\d+)} $det -> mm k
            set drc [expr {$st eq "PASS" ? "$mm / $k" : "**$st**"}]
            lassign [res block-lvs igdar_dp_$fl] st det
            set lvs [expr {$st eq "PASS" ? "match (routed netlist)" : "**$st**"}]
            lassign [res block-sta igdar_dp_$fl] st det
            regexp {tt arrival ([0-9.]+) ns.*ss arrival ([0-9.]+) ns.*ff arrival ([0-9.]+) ns} $det -> a1 a2 a3
            set other [expr {[info exists a1] ? "STA en->done tt/ss/ff $a1 / $a2 / $a3 ns" : "STA: $st"}]
            unset -nocomplain a1
        }
        append t "| [dict get $names $b] | $area | $outline | $ca | $drc | $lvs | $other |\n"
    }
    append t "\nThe column: every row starts with a TAP (latch-up span), rows abut and alternate\n"
    append t "(MX) to share rails, the tree in rows 0-2, bit i in row 3+i; routing on met1 stubs, met2\n"
    append t "tracks and met3 lines (datapath/route.tcl), power straps on met2 over the TAP column.\n"
    append t "The P&R die includes the IO ring margin; its core holds the cells plus taps, fill and decap.\n"
    append t "Cells alone: the 22 (N) / 19 (T) logic cells of the synthesised netlist, no taps or fill.\n\n"
    # ---- simulation
    append t "## Completion delay and energy (extracted netlists)\n\n"
    append t "ngspice on Magic's extraction of each GDS (devices, wiring C to substrate and coupling C;\n"
    append t "no wiring R). Stimulus \`tests/cases/datapath/handshakes.txt\`: [llength $hs] four-phase handshakes\n"
    append t "(6 with en = 1, 2 capturing with en), one rail every $ts ns, a $tw ns window after the last one,\n"
    append t "ramps $tr ns, [expr {$cq * 1000}] fF on each q rail, [expr {$cd * 1000}] fF on done. Every interval checks done, both C4 results,\n"
    append t "(N: the three MOS-NDR outputs) and all 16 q rails against the model (10 % of VDD; the\n"
    append t "reduced-swing MOS-NDR outputs 35 %).\n\n"
    append t "- set: last rail valid (50 %) to done rising (50 %); reset: last rail empty to done falling\n"
    append t "  (en = 1 handshakes); en: en rising to done falling (capture handshakes);\n"
    append t "- E: supply energy per handshake over the bench's own cycle (about [expr {round(($ts * 7 + $tw) * 2)}] ns for an en = 1 handshake),\n"
    append t "  static current included; I_empty / I_full: supply current at rest, empty (done = 0) and full;\n"
    append t "- C4 switch: input event to a C4 result (r0, r1: after the inverter in N) crossing mid-rail\n"
    append t "  (0.1 ns grid), where a group of four completes or empties;\n"
    append t "- hold: the worst approach to mid-rail of done and the C4 results (N: of the MOS-NDR outputs\n"
    append t "  too) in every interval in which their expected value changed at neither this nor the\n"
    append t "  previous input event, as a fraction of VDD (50 % = on the rail).\n\n"
    append t "| build | corner | check | set ns | reset ns | en ns | C4 switch ns | E pJ | I_empty uA | I_full uA | hold | hold MOS-NDR |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach b {col_n pnr_n col_t pnr_t} {
        foreach k [corners] {
            set r [simres $b $k]
            lassign [res datapath-sim-$k $b] st det
            if {$r eq ""} { append t "| $b | $k | $st | | | | | | | | | |\n"; continue }
            set e [lmap x [dict get $r e] {expr {$x * 1e12}}]
            lassign [stats $e] - em -
            lassign [stats [dict get $r iempty]] - ie -
            lassign [stats [dict get $r ifull]] - if -
            set h [dict get $r hold]
            append t "| $b | $k | $st | [rng [dict get $r set]] | [rng [dict get $r reset]] | [rng [dict get $r enreset]] | [rng [expr {[dict exists $r csw] ? [dict get $r csw] : {}}]] | [format %.1f $em] | [format %.3g [expr {$ie * 1e6}]] | [format %.3g [expr {$if * 1e6}]] | [format %.0f%% [expr {100 * [dict get $h restored]}]] | [expr {[flav $b] eq "n" ? [format %.0f%% [expr {100 * [dict get $h ndr]}]] : "-"}] |\n"
        }
    }
    append t "\nThe MOS-NDR flavour draws its static current while empty: each C-element's output held\n"
    append t "high with every input stage on sinks its NDR load current (README, the MOS-NDR cells); full,\n"
    append t "every input stage is off and the register draws leakage only. The tree/stacked flavour is\n"
    append t "static CMOS: leakage only in both states, so its energy is almost all switching.\n\n"
    # ---- Monte Carlo
    append t "## Monte Carlo of the extracted MOS-NDR column (process + mismatch)\n\n"
    set rows [expr {$mcdir ne "" ? [mc_rows $mcdir col_n] : {}}]
    if {![llength $rows]} {
        append t "Not run in this build (\`make datapath-mc\`).\n"
    } else {
        set sum [mc_summary $rows]
        append t "The kit's \`mc\` section (process) with MC_MM_SWITCH=1 (mismatch), as char/mc.tcl; each sample\n"
        append t "runs the whole stimulus at [join [lmap v $mc_vdds {format %.2f $v}] {, }] V (25 C), maximum step 0.3 ns. A sample passes\n"
        append t "only if every check of every handshake passes (levels, done never early, done within the\n"
        append t "$tw ns window). From \`[string map [list $::root/ {}] $mcdir]\`.\n\n"
        set claims [mc_claims]
        append t "Claimed supplies: [join [lmap v $claims {format %.2f $v}] { and }] V, those at which both MOS-NDR cells claim their own Monte Carlo\n"
        append t "condition (cells/ndrc/cell.tcl); \`make test\` checks the first sample there. The others are reported\n"
        append t "as FAIL-known, as for the cells.\n\n"
        append t "Delays and hold levels: the worst over the passing samples (a failing sample's stuck node\n"
        append t "would show as a hold level on the wrong side of mid-rail).\n\n"
        append t "| VDD | claimed | samples | failing | yield (95 % lower bound) | set max ns | reset max ns | en max ns | C4 switch max ns | hold min | MOS-NDR hold min |\n"
        append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
        dict for {v x} $sum {
            set n [dict get $x n]; set nf [dict get $x fail]
            append t "| [format %.2f $v] | [expr {$v in $claims ? "yes" : "no"}] | $n | $nf | [format %.4f [mc::yield_lb $n $nf]] | [fmt [dict get $x set_max]] | [fmt [dict get $x reset_max]] | [fmt [dict get $x enreset_max]] | [fmt [dict get $x csw_max]] | [fmtp [dict get $x hold_restored]] | [fmtp [dict get $x hold_ndr]] |\n"
        }
        dict for {v x} $sum {
            if {![dict get $x fail]} continue
            append t "\nAt [format %.2f $v] V, failing samples (seed 7000 + sample): [join [dict get $x samples] {, }].\n"
            foreach k [dict get $x samples] {
                set r [lsearch -inline -all [lmap r $rows {expr {[dict get $r sample] == $k && [dict get $r vdd] == $v ? $r : [continue]}}] *]
                set fs [dict get [lindex $r 0] fails]
                append t "- sample $k: [llength $fs] failed checks, the first: [join [lrange $fs 0 3] {; }]"
                if {[regexp {y[01]=[0-9.]+ V, want 1} [join $fs]]} {
                    append t ". A C4 output stays low after all its inputs are empty: the MOS-NDR C4's failure to set\n  (its input current with all four on stays below its NDR peak), seen in the cell's own Monte Carlo\n  (reports/mc.md gives its margin at [format %.2f [lindex $mc_vdds 0]] V); done then never falls and the handshake cannot complete"
                }
                append t ".\n"
            }
        }
    }
    # ---- the low-supply screen
    set sd [f mc screen_low]
    set rows [mc_rows $sd col_n]
    set lo [lindex $mc_vdds 0]
    if {[llength $rows] && [dict exists [mc_summary $rows] $lo]} {
        set x [dict get [mc_summary $rows] $lo]
        set n [dict get $x n]; set nf [dict get $x fail]
        set lc [mc::cond_name mc $lo]
        set cm [mc_cell_margin igdar__ndrc4_1 $lc]
        append t "\n### [format %.2f $lo] V screen: more samples, the first handshake only\n\n"
        append t "The C4's set margin at [format %.2f $lo] V (all inputs on must give the high state: here, a C4 that\n"
        append t "returns to empty) is the datapath's weakest point (reports/mc.md, igdar__ndrc4_1 $lc: $cm);\n"
        append t "rates of ~0.1 % are beyond the full stimulus's sample count.\n"
        append t "The screen runs the same extracted column, seeds\n"
        append t "and checks with only the first handshake of the stimulus (its reset phase turns every C4\n"
        append t "input on, where that failure shows) at [format %.2f $lo] V (\`make datapath-mc\`, DP_MC_SCREEN_N).\n\n"
        append t "| VDD | samples | failing | yield (95 % lower bound) | set max ns | reset max ns | C4 switch max ns | hold min | MOS-NDR hold min |\n"
        append t "|---|---|---|---|---|---|---|---|---|\n"
        append t "| [format %.2f $lo] | $n | $nf | [format %.4f [mc::yield_lb $n $nf]] | [fmt [dict get $x set_max]] | [fmt [dict get $x reset_max]] | [fmt [dict get $x csw_max]] | [fmtp [dict get $x hold_restored]] | [fmtp [dict get $x hold_ndr]] |\n"
        if {$nf} {
            append t "\nFailing samples (seed 7000 + sample): [join [dict get $x samples] {, }]; first: [dict get $x first]\n"
        }
    }
    file mkdir [file join $::root reports]
    igdar::spit [file join $::root reports datapath.md] $t
    puts "IGDAR report datapath PASS reports/datapath.md"
}

# ================================================================ main
proc dp::main {argv} {
    igdar::env_check
    igdar::load_registry
    set cmd [lindex $argv 0]; set a [lrange $argv 1 end]
    switch -- $cmd {
        stim    {
            # ?FILE?: another stimulus, its verdict printed only
            if {[llength $a] > 1} { die "usage: dp.tcl stim ?FILE?" }
            step_stim {*}$a
        }
        column  {
            # F ?-wider CELL?: the plan with CELL's LEF one grid step wider, printed only
            if {[llength $a] ni {1 3} || ([llength $a] == 3 && [lindex $a 1] ne "-wider")} { die "usage: dp.tcl column F ?-wider CELL?" }
            step_column [lindex $a 0] [lindex $a 2]
        }
        drc     { step_drc [lindex $a 0] }
        lvs     { step_lvs [lindex $a 0] }
        damage  { step_damage [lindex $a 0] }
        pex     { step_pex [lindex $a 0] }
        pexcheck {
            # BUILD ?NET...?: the extracted netlist's nets check on a copy, NETs renamed away
            if {![llength $a]} { die "usage: dp.tcl pexcheck BUILD ?NET ...?" }
            pexcheck [lindex $a 0] [lrange $a 1 end]
        }
        sim     { step_sim [lindex $a 0] [lindex $a 1] }
        simcheck {
            if {[llength $a] != 3} { die "usage: dp.tcl simcheck BUILD CORNER {level NODE K F | early K | at K}" }
            simcheck {*}$a
        }
        mc      {
            if {[llength $a] < 4 || [llength $a] > 6} { die "usage: dp.tcl mc BUILD FIRST COUNT DIR ?VDDS? ?NHS?" }
            step_mc {*}$a
        }
        mccheck {
            # -print: the verdict printed only (made-up rows, the gate's cases)
            if {[llength $a] ni {3 4} || ([llength $a] == 4 && [lindex $a 3] ne "-print")} { die "usage: dp.tcl mccheck DIR BUILD SAMPLES ?-print?" }
            step_mccheck {*}[lrange $a 0 2] 0 [expr {[llength $a] == 4}]
        }
        claims  { puts [mc_claims] }
        mcfull {
            if {[llength $a] != 3} { die "usage: dp.tcl mcfull DIR BUILD SAMPLES" }
            step_mccheck {*}$a 1
        }
        report  {
            source [file join $::root char mc.tcl]
            # the full Monte Carlo if it ran, else the CI one
            set md [lindex $a 0]
            if {$md eq ""} {
                set md [f mc full]
                if {![llength [mc_rows $md col_n]]} { set md [f mc ci] }
            }
            step_report $md
        }
        default { die "unknown command '$cmd' (stim column drc lvs damage pex pexcheck sim simcheck mc mccheck claims mcfull report)" }
    }
}
if {[info script] eq $::argv0} { dp::main $argv }
