#!/usr/bin/env tclsh
# Igdar datapath (issue 8): the 8-bit dual-rail register with completion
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
#   tclsh datapath/dp.tcl mccheck DIR BUILD    verdict over a Monte Carlo run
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
    variable probes {n {r0 {i0 Y} r1 {i1 Y}} t {r0 {c0 Y} r1 {c1 Y}}}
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

# ---- stim: claims, then iverilog: the model against the synthesised netlists
proc dp::step_stim {} {
    set hs [stim_read]
    set bad [stim_claims $hs]
    # self-test: a stimulus with the last two handshakes' orders made equal to
    # the first must be refused (the coverage claims can fail)
    set dam [lmap h $hs {lreplace $h 2 3 [lindex $hs 0 2] [lindex $hs 0 3]}]
    set selfbad [stim_claims $dam]
    if {![llength $selfbad]} { lappend bad "self-test: a stimulus with one order everywhere passed the claims" }
    lassign [timeline $hs] ev marks tend
    set exp [expect $ev $tend]
    # iverilog: each synthesised netlist and the model side by side
    set d [f stim]; file mkdir $d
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
        foreach e $exp {
            lassign $e t tn st
            set i [lsearch -index 0 -real $ev $t]
            lassign [lindex $ev $i] - what val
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
        set vf [concat [list [file join $d tb.v] [file join $::root datapath igdar_dp.v]] [dict get $nets n] [dict get $nets t] \
                    [glob [file join $::root cells * *.v]]]
        # the synthesised modules replace the RTL ones of the same name
        set n1 [file join $d synth_n.v]; set n2 [file join $d synth_t.v]
        file copy -force [dict get $nets n] $n1; file copy -force [dict get $nets t] $n2
        set model [file join $d model.v]
        igdar::spit $model [lindex [regexp -inline {// ---- behaviour.*?endmodule} [igdar::slurp [file join $::root datapath igdar_dp.v]]] 0]\n
        lassign [igdar::run iverilog -g2012 -o [file join $d tb.vvp] [file join $d tb.v] $model $n1 $n2 {*}[glob [file join $::root cells * *.v]]] st out
        if {$st} { lappend bad "iverilog: [string range $out 0 300]" } else {
            lassign [igdar::run vvp -n [file join $d tb.vvp]] st out
            igdar::spit [file join $d vvp.log] $out
            if {![regexp {CHECKED (\d+) bad (\d+)} $out -> nchk nbad]} {
                lappend bad "simulation printed no verdict: [string range $out 0 200]"
            } elseif {$nbad > 0} {
                lappend bad "$nbad of $nchk steps differ from the model: [lindex [regexp -inline -line {^MISMATCH.*$} $out] 0]"
            } else { set res "; synthesised N and T equal the model at all $nchk steps (iverilog)" }
        }
    }
    set ok [expr {![llength $bad]}]
    set det [expr {$ok ? "[llength $hs] handshakes, [llength $ev] input events: every claim holds (self-test refused a one-order stimulus: [lindex $selfbad 0])$res" : [join $bad {; }]}]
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
proc dp::copy_cells {wd fl} {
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
    return $cd
}
proc dp::draw {fl wd {damage {}}} {
    file mkdir $wd
    foreach g [glob -nocomplain -directory $wd *.mag *.ext *.gds *.spice] { file delete $g }
    set cd [copy_cells $wd $fl]
    set env [list IGDAR_FLAVOUR $fl IGDAR_TOP igdar_col_$fl IGDAR_CELLS $cd IGDAR_DAMAGE $damage]
    set out [magic [file join $::root datapath column.tcl] $wd $env]
    return $out
}
proc dp::step_column {fl} {
    checkflav $fl
    set wd [f col_$fl]
    set t0 [clock milliseconds]
    set out [draw $fl $wd]
    set gds [file join $wd igdar_col_$fl.gds]
    if {![string match "*IGDAR-OK column*" $out] || ![file exists $gds]} {
        regexp {IGDAR-ERROR[^\n]*} $out msg
        if {![info exists msg]} { set msg [string range $out end-300 end] }
        return [igdar::result datapath-column col_$fl 0 $msg]
    }
    regexp {IGDAR-SIZE (\S+) (\S+)} $out -> w h
    regexp {IGDAR-PLAN ([^\n]*)} $out -> plan
    igdar::spit [file join $wd plan.txt] [join [split $plan ";"] \n]\n
    igdar::spit [file join $wd size.txt] "$w $h\n"
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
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
#  (1) a 0.10 um met1 square added to a copy of the GDS: both DRC decks;
#  (2) the column drawn with one net's met2 track left out (qf[3] in its row):
#      LVS must fail.
proc dp::step_damage {fl} {
    checkflav $fl
    set wd [f col_$fl]
    set gds [file join $wd igdar_col_$fl.gds]
    if {![file exists $gds]} { return [igdar::result datapath-damage col_$fl 0 "no column GDS"] }
    set dd [f col_${fl}_damage]; file mkdir $dd
    set bad {}
    set dg [file join $dd drc.gds]
    file delete $dg
    lassign [igdar::run klayout -b -r [file join $::root flow gds_damage.py] -rd input=$gds -rd output=$dg -rd top=igdar_col_$fl] st out
    if {![file exists $dg]} { lappend bad "could not damage the GDS: [string range $out 0 200]" } else {
        lassign [drc_both $dg igdar_col_$fl damage] nm nk msg
        if {$nm <= 0} { lappend bad "magic missed the met1 sliver ($nm)" }
        if {$nk <= 0} { lappend bad "klayout missed the met1 sliver ($nk)" }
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
    return [igdar::result datapath-damage col_$fl $ok [expr {$ok ? "met1 sliver caught (magic $nm, klayout $nk); qf\[3\] left open caught by LVS ($ldet)" : [join $bad {; }]}]]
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
    set p [file join $d ${t}_pex.spice]
    if {![file exists $p]} { return [igdar::result datapath-pex $build 0 "extraction failed: [string range $out end-200 end]"] }
    set n [regexp -all -line {^X} [igdar::slurp $p]]
    set c [regexp -all -line {^C} [igdar::slurp $p]]
    return [igdar::result datapath-pex $build 1 "[file tail $p]: $n device and cell lines, $c capacitors"]
}

# ================================================================ simulation
# nodes of the top subcircuit of a hierarchical netlist: instance name ->
# {port net ...} (ports from the cells' .subckt lines in the same file)
proc dp::inst_nets {pex top} {
    set txt [igdar::slurp $pex]
    set ports [dict create]
    foreach {- c pl} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $txt] { dict set ports $c $pl }
    if {![regexp "\\.subckt $top \[^\n\]*\n(.*?)\\.ends" $txt -> body]} { die "$pex: no subckt $top" }
    set m [dict create]
    # continuation lines
    set body [string map {"\n+" " "} $body]
    foreach l [split $body \n] {
        if {![regexp {^X(\S+) (.*)$} $l -> inst rest]} continue
        set w [split [string trim $rest]]
        set w [lmap x $w {expr {$x eq "" || [string match *=* $x] ? [continue] : $x}}]
        set cell [lindex $w end]
        if {![dict exists $ports $cell]} continue
        set nets [lrange $w 0 end-1]
        set pm [dict create]
        foreach p [dict get $ports $cell] n $nets { dict set pm $p $n }
        dict set m $inst $pm
    }
    return $m
}
proc dp::probe_nodes {build pex} {
    variable probes
    set t [top $build]
    set in [inst_nets $pex $t]
    set out {}
    dict for {name ip} [dict get $probes [flav $build]] {
        lassign $ip inst pin
        set hit ""
        dict for {i pm} $in {
            if {$i eq $inst || [string match "*$inst" $i] && [regexp "(^|\[^A-Za-z0-9\])$inst\$" $i]} { set hit [dict get $pm $pin]; break }
        }
        if {$hit eq ""} { die "$pex: no instance $inst (for $name)" }
        lappend out $name $hit
    }
    return $out
}

# The bench: the extracted datapath, inputs from 0/1 PWL sources scaled by the
# supply (B sources), so an `alter` of VDD moves every level. Returns the deck
# lines between the models and the .control block.
proc dp::bench {build pex} {
    variable tr; variable cq; variable cd
    set t [top $build]
    set hs [stim_read]
    lassign [timeline $hs] ev marks tend
    set ports [igdar::subckt_ports $pex $t]
    set s ".include $pex\nVdd vdd 0 3.3\n"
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
proc dp::run_lines {probes marks tend vdd file} {
    set c "alter vdd = $vdd\ntran 0.1n ${tend}n\n"
    foreach m $marks {
        lassign $m k mode word start tlast tfull trl tend_h
        append c "meas tran q_hs$k integ i(vdd) from=${start}n to=${tend_h}n\n"
        # static supply current, full and empty, in the 5 ns before each window ends
        append c "meas tran i_full$k avg i(vdd) from=[expr {$tfull - 5}]n to=${tfull}n\n"
        append c "meas tran i_empty$k avg i(vdd) from=[expr {$tend_h - 5}]n to=${tend_h}n\n"
    }
    set vs [list v(done) v(xdp.[dict get $probes r0]) v(xdp.[dict get $probes r1])]
    for {set b 0} {$b < 8} {incr b} { lappend vs v(qt$b) v(qf$b) }
    append c "linearize [join $vs { }]\nwrdata $file [join $vs { }]\n"
    return $c
}

# analyse one run: waveforms (wrdata file) + the meas lines of its log part.
# Returns a dict: fails {..} set {delays} reset {delays} enreset {delays}
# hold (worst hold distance from VDD/2, fraction of VDD) e (J per handshake)
# ifull iempty
proc dp::analyse {file logpart ev marks tend vdd} {
    variable level; variable tr
    set w [igdar::read_wrdata $file]
    set ts [dict get $w time]
    set cols [dict keys $w]
    set key [dict create done [lindex $cols 1] r0 [lindex $cols 2] r1 [lindex $cols 3]]
    set k 4
    for {set b 0} {$b < 8} {incr b} { dict set key qt$b [lindex $cols $k]; incr k; dict set key qf$b [lindex $cols $k]; incr k }
    set dt [expr {([lindex $ts end] - [lindex $ts 0]) / ([llength $ts] - 1)}]
    set exp [expect $ev $tend]
    set fails {}; set hold 1.0
    set dset {}; set dres {}; set den {}
    set mid [expr {$vdd / 2.0}]
    foreach e $exp {
        lassign $e te tn st ch
        lassign [lindex $ev [lsearch -index 0 -real $ev $te]] - what val
        set i0 [expr {int(ceil(($te * 1e-9 - [lindex $ts 0]) / $dt))}]
        set i1 [expr {int(floor(($tn * 1e-9 - 0.2e-9 - [lindex $ts 0]) / $dt))}]
        dict for {node x} $st {
            set vs [dict get $w [dict get $key $node]]
            set vend [lindex $vs $i1]
            set err [expr {$x ? ($vdd - $vend) / $vdd : $vend / $vdd}]
            if {$err > $level} {
                lappend fails "[format %.1f $te] ns $node=[format %.2f $vend] V, want $x"
                continue
            }
            if {$node ni {done r0 r1}} continue
            if {$node in $ch} {
                # switched: the delay from the input's 50 % to this node's 50 %
                set tin [expr {($te + $tr / 2.0) * 1e-9}]
                for {set i $i0} {$i <= $i1} {incr i} {
                    set a [lindex $vs $i]
                    if {($x && $a >= $mid) || (!$x && $a <= $mid)} break
                }
                if {$i > $i0} {
                    set a0 [lindex $vs [expr {$i-1}]]; set a1 [lindex $vs $i]
                    set tc [expr {[lindex $ts [expr {$i-1}]] + $dt * ($mid - $a0) / ($a1 - $a0)}]
                } else { set tc [lindex $ts $i] }
                set d [expr {($tc - $tin) * 1e9}]
                if {$node eq "done"} {
                    if {$what eq "en"} { lappend den $d } elseif {$x} { lappend dset $d } else { lappend dres $d }
                }
            } else {
                # must hold: its worst excursion toward the other rail
                foreach a [lrange $vs $i0 $i1] {
                    set m [expr {$x ? ($a - $mid) / $vdd : ($mid - $a) / $vdd}]
                    if {$m < $hold} { set hold $m }
                }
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
    return [dict create fails $fails set $dset reset $dres enreset $den hold $hold e $e ifull $if iempty $ie]
}

proc dp::stats {xs} {
    if {![llength $xs]} { return {- - -} }
    return [list [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [tcl::mathfunc::max {*}$xs]]
}

# one corner: tt_025C_3v30 | ss_100C_3v00 | ff_n40C_3v60
proc dp::step_sim {build corner} {
    set c [dict get $::igdar::corners $corner]
    set vdd [dict get $c vdd]
    set pex [f $build pex [top $build]_pex.spice]
    if {![file exists $pex]} { return [igdar::result datapath-sim-$corner $build 0 "no extracted netlist $pex"] }
    set d [f $build sim $corner]; file delete -force $d; file mkdir $d
    lassign [bench $build $pex] b ev marks tend
    set probes [probe_nodes $build $pex]
    set deck "* Igdar datapath $build at $corner (generated by datapath/dp.tcl)\n"
    append deck ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] [dict get $c lib]\n"
    append deck ".temp [dict get $c temp]\n.option klu\n$b"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck [run_lines $probes $marks $tend $vdd [file join $d wave.txt]]
    append deck "rusage time\nquit\n.endc\n.end\n"
    igdar::spit [file join $d deck.cir] $deck
    set t0 [clock milliseconds]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $d
    catch {exec ngspice -b deck.cir > ngspice.log 2>@1}
    cd $here
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log [igdar::slurp [file join $d ngspice.log]]
    if {![file exists [file join $d wave.txt]]} {
        return [igdar::result datapath-sim-$corner $build 0 "ngspice failed (see [file join $d ngspice.log])"]
    }
    set r [analyse [file join $d wave.txt] $log $ev $marks $tend $vdd]
    dict set r secs $secs; dict set r vdd $vdd
    igdar::spit [file join $d result.dict] "$r\n"
    set fails [dict get $r fails]
    lassign [stats [dict get $r set]] s0 s1 s2
    lassign [stats [concat [dict get $r reset]]] r0 r1 r2
    lassign [stats [dict get $r e]] e0 e1 e2
    set ok [expr {![llength $fails] && [llength [dict get $r set]] == [llength $marks]}]
    set det [format "set %.2f..%.2f ns, reset %.2f..%.2f ns, %.1f pJ/handshake, worst hold %+.0f%% of VDD from mid-rail (%d handshakes, %.0f s)" \
                 $s0 $s2 $r0 $r2 [expr {$e1 * 1e12}] [expr {100 * [dict get $r hold]}] [llength $marks] $secs]
    if {!$ok} { set det "[llength $fails] failed checks: [join [lrange $fails 0 3] {; }]; $det" }
    return [igdar::result datapath-sim-$corner $build $ok $det]
}

# ================================================================ main
proc dp::main {argv} {
    igdar::env_check
    igdar::load_registry
    set cmd [lindex $argv 0]; set a [lrange $argv 1 end]
    switch -- $cmd {
        stim    { step_stim }
        column  { step_column [lindex $a 0] }
        drc     { step_drc [lindex $a 0] }
        lvs     { step_lvs [lindex $a 0] }
        damage  { step_damage [lindex $a 0] }
        pex     { step_pex [lindex $a 0] }
        sim     { step_sim [lindex $a 0] [lindex $a 1] }
        default { die "unknown command '$cmd' (stim column drc lvs damage pex sim mc mccheck report)" }
    }
}
if {[info script] eq $::argv0} { dp::main $argv }
