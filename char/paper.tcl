#!/usr/bin/env tclsh
# Paper comparison, compare only, never pass/fail (the specification, section 6):
# "Compact and Power Efficient MOS-NDR Muller C-Elements" (Nunez, Avedillo,
# Quintana; DoCEIS 2012), section 4, claims
#   - area: its 4-input MOS-NDR C-element takes 0.312 um2 of devices, the
#     Wuu-Vrudhula tree-and-latch C4 2.506 um2 (1.728 tree + 0.778 latch),
#     "eight times larger";
#   - power: loaded with one inverter, the MOS-NDR C4 draws less average power
#     than the tree-and-latch C4 above an input switching frequency of 1 GHz.
# Both recomputed here for igdar__ndrc4_1 and igdar__ctree4_1:
#   - summed gate area W x L x mult from the xschem schematics, and placed area;
#   - average supply power vs input frequency from the Magic R+C extracted
#     netlists at tt_025C_3v30, each cell loaded with one igdar__inv_1 (its own
#     supply), inputs as in the paper's text: x2..x4 rise, x1 rises last (the
#     output switches), x1..x3 fall, x4 falls last (it switches back).
#
#   tclsh char/paper.tcl          (from the repo root; `make paper`)
#   tclsh char/paper.tcl -reuse   (report only, from the existing simulation outputs)
#
# Writes decks under build/paper/, the plot build/reports/paper_power.png and
# reports/paper_compare.md.  One deck per frequency (models loaded once each).

set ::root [file normalize [file join [file dirname [info script]] ..]]
cd $::root
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::env_check
igdar::load_registry

set NDR   igdar__ndrc4_1
set TREE  igdar__ctree4_1
set INV   igdar__inv_1
set CORNER tt_025C_3v30
set FREQS {1e6 2e6 5e6 1e7 2e7 5e7 1e8 2e8 5e8 1e9}
set W     [file join $::root build paper]
set PLOTS [file join $::root build reports]
set REPORT [file join $::root reports paper_compare.md]
# the paper's figures (um2)
set P_NDR 0.312
set P_TREE 1.728
set P_LATCH 0.778
file mkdir $W $PLOTS

proc say {m} { puts "paper: $m"; flush stdout }
foreach c [list $NDR $TREE $INV] {
    foreach f [list [file join [igdar::bdir $c] ${c}_pex.spice] [file join [igdar::cell $c dir] $c.sch]] {
        if {![file exists $f]} { igdar::die "paper: $f missing (build the cells first: make layout-$c)" }
    }
}

# ------------------------------------------------------------------ gate area
# W x L x mult of every g5v0d10v5 device in a schematic (W is the total width
# over the fingers in the kit's symbols). Returns a list of {name type W L mult}.
proc devices {cell} {
    set s [igdar::slurp [file join [igdar::cell $cell dir] $cell.sch]]
    set out {}
    foreach {- t attrs} [regexp -all -inline {C \{sky130_fd_pr/([np])fet_g5v0d10v5\.sym\}[^\{]*\{([^\}]*)\}} $s] {
        set a [dict create mult 1]
        foreach l [split $attrs \n] { if {[regexp {^(\w+)=(.*)$} [string trim $l] -> k v]} { dict set a $k $v } }
        lappend out [list [dict get $a name] $t [dict get $a W] [dict get $a L] [dict get $a mult]]
    }
    if {![llength $out]} { igdar::die "paper: no devices found in $cell.sch" }
    return $out
}
proc gate_area {devs {match *}} {
    set a 0.0
    foreach d $devs {
        lassign $d n t w l m
        if {[string match $match $n]} { set a [expr {$a + $w * $l * $m}] }
    }
    return $a
}
# "W/L" (with "N x" for mult > 1) of device NAME in a device list
proc wl_of {devs name} {
    foreach d $devs {
        lassign $d n t w l m
        if {$n eq $name} { return "[expr {$m > 1 ? "$m x " : ""}]$w/$l" }
    }
    igdar::die "paper: no device $name in the schematic"
}
set dn [devices $NDR]
set dt [devices $TREE]
set a_ndr [gate_area $dn]
set a_tree_all [gate_area $dt]
# the tree-and-latch cell's parts, by device name (cells/ctree/igdar__ctree4_1.sch):
# MNL_/MPL_ latch, MNI/MPI output inverter, the rest the NAND/NOR trees
set a_latch [expr {[gate_area $dt MNL_*] + [gate_area $dt MPL_*]}]
set a_oinv [expr {[gate_area $dt MNI] + [gate_area $dt MPI]}]
set a_tree [expr {$a_tree_all - $a_latch - $a_oinv}]
lassign [igdar::cell_size $NDR] w1 h1
lassign [igdar::cell_size $TREE] w2 h2
set c_ndr [expr {$w1 * $h1}]
set c_tree [expr {$w2 * $h2}]

# ------------------------------------------------------------------ power decks
# One bench: the cell with its own supply ammeter, its four inputs from their
# own sources (their power is the input drive), an igdar__inv_1 on Y (own supply).
proc bench {tag cell T tr} {
    global INV
    set vdd 3.3
    set pex [file join [igdar::bdir $cell] ${cell}_pex.spice]
    set ipex [file join [igdar::bdir $INV] ${INV}_pex.spice]
    set t "Vc_$tag vdd ${tag}_vc 0\nVi_$tag vdd ${tag}_vi 0\n"
    # x1 rises last at T/4, x4 falls last at 3T/4 (the paper's description)
    set rise(A) [expr {$T / 4}];  set fall(A) [expr {$T / 2}]
    foreach p {B C D} { set rise($p) 0.0; set fall($p) [expr {$T / 2}] }
    set fall(D) [expr {3 * $T / 4}]
    set map [dict create VPWR ${tag}_vc VGND 0 VPB ${tag}_vc VNB 0 Y ${tag}_y]
    foreach p {A B C D} {
        set pwl "0 0"
        for {set k 0} {$k < 3} {incr k} {
            set r [expr {$k * $T + $rise($p)}]; set f [expr {$k * $T + $fall($p)}]
            if {$r == 0} { set r $tr }
            append pwl " [format %.6g $r] 0 [format %.6g [expr {$r + $tr}]] $vdd [format %.6g $f] $vdd [format %.6g [expr {$f + $tr}]] 0"
        }
        append t "Vs_${tag}_$p ${tag}_$p 0 PWL($pwl)\n"
        dict set map $p ${tag}_$p
    }
    append t [igdar::inst_line $tag $cell $pex $map]\n
    append t [igdar::inst_line ${tag}_l $INV $ipex [dict create VPWR ${tag}_vi VGND 0 VPB ${tag}_vi VNB 0 A ${tag}_y Y ${tag}_o]]\n
    return $t
}

# averages over the last two periods (the first one settles the state)
proc avg {ts vs a b} {
    set s 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set t0 [lindex $ts [expr {$k-1}]]; set t1 [lindex $ts $k]
        if {$t1 <= $a || $t0 >= $b} continue
        set x0 [expr {max($t0, $a)}]; set x1 [expr {min($t1, $b)}]
        set s [expr {$s + 0.5 * ([lindex $vs [expr {$k-1}]] + [lindex $vs $k]) * ($x1 - $x0)}]
    }
    return [expr {$s / ($b - $a)}]
}
proc at {ts vs t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    while {$lo < $hi} { set mid [expr {($lo + $hi + 1) / 2}]; if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] } }
    return [lindex $vs $lo]
}

set rows {}
foreach f $FREQS {
    set T [expr {1.0 / $f}]
    set tr [expr {min(0.1e-9, $T / 40)}]
    set tag [format "f%g" $f]
    set d [file join $W $tag]
    file mkdir $d
    set c [dict get $::igdar::corners $CORNER]
    set deck "* Igdar paper comparison: power at [format %g $f] Hz, $CORNER (generated by char/paper.tcl)\n"
    append deck [igdar::models [dict get $c lib]]
    append deck ".temp [dict get $c temp]\nVdd vdd 0 [dict get $c vdd]\n"
    foreach cell [list $NDR $TREE $INV] { append deck ".include [file join [igdar::bdir $cell] ${cell}_pex.spice]\n" }
    append deck [bench n $NDR $T $tr] [bench t $TREE $T $tr]
    set vecs {}
    foreach b {n t} {
        lappend vecs i(Vc_$b) i(Vi_$b) v(${b}_y) v(${b}_o)
        foreach p {A B C D} { lappend vecs i(Vs_${b}_$p) v(${b}_$p) }
    }
    set out [file join $d out.txt]
    append deck ".option method=gear klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran [format %.6g [expr {$T / 2000}]] [format %.6g [expr {3 * $T}]] 0 [format %.6g [expr {$T / 200}]]\n"
    append deck "wrdata $out [join $vecs]\nquit\n.endc\n.end\n"
    igdar::spit [file join $d deck.spice] $deck
    if {!("-reuse" in $argv && [file exists $out])} {
        file delete $out
        say "[format %g $f] Hz"
        lassign [igdar::ngspice_deck [file join $d deck.spice]] st log
        igdar::spit [file join $d ngspice.log] $log
    } else { set log "" }
    if {![file exists $out]} { igdar::die "paper: ngspice failed at $f Hz: [string range $log end-300 end]" }
    set w [dict create]
    dict for {k v} [igdar::read_wrdata $out] { dict set w [string tolower $k] $v }
    set ts [dict get $w time]
    set row [list $f]
    foreach b {n t} inverted {1 0} {
        set pc [expr {3.3 * [avg $ts [dict get $w i(vc_$b)] $T [expr {3 * $T}]]}]
        set pl [expr {3.3 * [avg $ts [dict get $w i(vi_$b)] $T [expr {3 * $T}]]}]
        set pin 0.0
        foreach p {A B C D} {
            # source power: -(V x I) of the source (ngspice: current into its + node)
            set vv [dict get $w v(${b}_[string tolower $p])]
            set ii [dict get $w i(vs_${b}_[string tolower $p])]
            set pv [lmap v $vv i $ii {expr {-$v * $i}}]
            set pin [expr {$pin + [avg $ts $pv $T [expr {3 * $T}]]}]
        }
        # function: the load inverter's output, just before the next input event,
        # after all-1 (x1 rose) and after all-0 (x4 fell), in both measured periods
        set ok 1; set worst 0.0; set which {}
        foreach k {1 2} {
            foreach {te want ev} [list [expr {$k * $T + 0.48 * $T}] [expr {$inverted ? 1 : 0}] "all-1" \
                                       [expr {$k * $T + 0.98 * $T}] [expr {$inverted ? 0 : 1}] "all-0"] {
                set v [at $ts [dict get $w v(${b}_o)] $te]
                set err [expr {$want ? (3.3 - $v) / 3.3 : $v / 3.3}]
                set worst [expr {max($worst, $err)}]
                if {$err > 0.10} { set ok 0; if {$ev ni $which} { lappend which $ev } }
            }
        }
        lappend row [list $pc $pl $pin $ok $worst $which]
    }
    lappend rows $row
}

# ------------------------------------------------------------------ crossover
proc uw {x} { format %.2f [expr {$x * 1e6}] }
set cross ""
set prev {}
foreach r $rows {
    lassign $r f n t
    if {![lindex $n 3] || ![lindex $t 3]} { set prev {}; continue }
    set dd [expr {[lindex $n 0] - [lindex $t 0]}]
    if {[llength $prev]} {
        lassign $prev f0 d0
        if {($d0 > 0) != ($dd > 0)} {
            # interpolate on log f
            set x [expr {log10($f0) + (log10($f) - log10($f0)) * $d0 / ($d0 - $dd)}]
            set cross [expr {pow(10, $x)}]
        }
    }
    set prev [list $f $dd]
}
set nmax ""; set tmax ""
foreach r $rows {
    lassign $r f n t
    if {[lindex $n 3]} { set nmax $f }
    if {[lindex $t 3]} { set tmax $f }
}
set nfail {}; foreach r $rows { if {![lindex $r 1 3]} { lappend nfail [format %g [lindex $r 0]] } }
set tfail {}; foreach r $rows { if {![lindex $r 2 3]} { lappend tfail [format %g [lindex $r 0]] } }

# ------------------------------------------------------------------ plot
set spec "size 640 400\ntitle AVG POWER VS INPUT FREQUENCY TT 3.3V (LOG10)\nxlabel LOG10 F/HZ\nylabel LOG10 P/W\n"
set lo 1e9; set hi -1e9
foreach r $rows { foreach k {1 2} { set p [lindex $r $k 0]; if {$p > 0} { set lo [expr {min($lo, log10($p))}]; set hi [expr {max($hi, log10($p))}] } } }
append spec "xrange 6 9\nyrange [expr {floor($lo)}] [expr {ceil($hi)}]\nxticks 1\nyticks 1\n"
foreach k {1 2} col {{200 30 30} {30 30 200}} lab [list "NDR C4" "TREE C4"] {
    append spec "series $col 2 $lab\n"
    foreach r $rows { set p [lindex $r $k 0]; if {$p > 0} { append spec "[expr {log10([lindex $r 0])}] [expr {log10($p)}]\n" } }
    foreach r $rows {
        set p [lindex $r $k 0]
        if {$p > 0 && ![lindex $r $k 3]} { append spec "dot [expr {log10([lindex $r 0])}] [expr {log10($p)}] 0 0 0\n" }
    }
}
if {$cross ne ""} { append spec "vline [expr {log10($cross)}] 0 150 0\n" }
igdar::spit [file join $W plot.txt] $spec
set png [file join $PLOTS paper_power.png]
if {[catch {exec python3 [file join $::root scripts pngplot.py] [file join $W plot.txt] $png 2>@1} m]} { say "plot failed: $m"; set png "" }

# ------------------------------------------------------------------ report
set t "# Paper comparison: MOS-NDR C4 against the tree-and-latch C4\n\n"
append t "Generated by \`make paper\` (char/paper.tcl) from the schematics and the Magic R+C\n"
append t "extracted cells; do not edit. **Compare only: nothing here passes or fails.**\n"
append t "Source: \"Compact and Power Efficient MOS-NDR Muller C-Elements\" (Núñez, Avedillo, Quintana,\n"
append t "DoCEIS 2012), section 4 (area, Fig. 3 power); 1.2 V, the paper's 130 nm process; here SKY130\n"
append t "g5v0d10v5 at 3.3 V (L >= 0.5 um, W >= 0.42 um).\n\n"
append t "## Area\n\n"
append t "| | paper (um2) | igdar__ndrc4_1 / igdar__ctree4_1 gate area W x L (um2) | placed cell area (um2) |\n|---|---|---|---|\n"
append t "| MOS-NDR C4 | $P_NDR | [format %.3f $a_ndr] ([llength $dn] devices) | [format %.2f $c_ndr] ([format %.2f $w1] x [format %.2f $h1]) |\n"
append t "| tree-and-latch C4 | [format %.3f [expr {$P_TREE + $P_LATCH}]] ($P_TREE tree + $P_LATCH latch) | [format %.3f $a_tree_all] ([llength $dt] devices: trees [format %.3f $a_tree], latch [format %.3f $a_latch], output inverter [format %.3f $a_oinv]) | [format %.2f $c_tree] ([format %.2f $w2] x [format %.2f $h2]) |\n"
append t "| ratio tree / NDR | [format %.2f [expr {($P_TREE + $P_LATCH) / $P_NDR}]] | [format %.2f [expr {$a_tree_all / $a_ndr}]] | [format %.2f [expr {$c_tree / $c_ndr}]] |\n\n"
append t "Why the ratio shrinks here: the paper's NDR cell uses minimum devices, but on this kit\n"
append t "its devices are sized for the NDR window (inputs [wl_of $dn MPA], inner NMOS [wl_of $dn MNDR], see\n"
append t "README and reports/ndr.md) while every tree device is already at the kit minimum\n"
append t "(0.42/0.5), so the NDR cell's gate area is [format %.2f [expr {$a_ndr / (0.42 * 0.5)}]] minimum devices' worth for [llength $dn]\n"
append t "devices and the tree's [format %.2f [expr {$a_tree_all / (0.42 * 0.5)}]] for [llength $dt]. Placed, the NDR cell also pays for its\n"
append t "separate valley-PMOS island and long gates, the tree for its five diffusion islands and\n"
append t "met1 routing; the row template (4.07 um) is the same for both.\n\n"
append t "## Average power against input frequency (tt_025C_3v30, load one igdar__inv_1)\n\n"
append t "Per period T: x2, x3, x4 rise at 0, x1 at T/4 (all 1: the output switches), x1, x2, x3\n"
append t "fall at T/2, x4 at 3T/4 (all 0: it switches back); edges min(0.1 ns, T/40). Power\n"
append t "averaged over periods 2 and 3. \"function\": the load inverter's output is within 10 %\n"
append t "of its rail just before each next input event in both periods (else the cell no\n"
append t "longer follows the inputs at that frequency: its power is then not comparable); the\n"
append t "event after which it missed its level, and the worst level error in % of VDD.\n\n"
append t "| f (Hz) | NDR cell uW | NDR load inv uW | NDR inputs uW | NDR function | tree cell uW | tree load inv uW | tree inputs uW | tree function |\n|---|---|---|---|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r f n tt
    append t "| [format %g $f] | [uw [lindex $n 0]] | [uw [lindex $n 1]] | [uw [lindex $n 2]] | [expr {[lindex $n 3] ? "ok" : "FAILS after [join [lindex $n 5] {, }]"}] ([format %.0f [expr {100 * [lindex $n 4]}]] %) | [uw [lindex $tt 0]] | [uw [lindex $tt 1]] | [uw [lindex $tt 2]] | [expr {[lindex $tt 3] ? "ok" : "FAILS after [join [lindex $tt 5] {, }]"}] ([format %.0f [expr {100 * [lindex $tt 4]}]] %) |\n"
}
append t "\n"
# straight lines P = a + b f through each cell's working points (least squares)
proc fit {rows k} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach r $rows {
        if {![lindex $r $k 3]} continue
        set x [lindex $r 0]; set y [lindex $r $k 0]
        incr n; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 2} { return {} }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}
lassign [fit $rows 1] an bn
lassign [fit $rows 2] at bt
set r0 [lindex $rows 0]
set pn0 [lindex $r0 1 0]; set pt0 [lindex $r0 2 0]
append t "Straight-line fits P = P0 + E f over each cell's working points: MOS-NDR C4\n"
append t "P0 = [uw $an] uW, E = [format %.3f [expr {$bn * 1e12}]] pJ per period; tree-and-latch C4 P0 = [uw $at] uW,\n"
append t "E = [format %.3f [expr {$bt * 1e12}]] pJ per period (two output transitions).\n\n"
set fx ""
if {$bt != $bn} { set fx [expr {($an - $at) / ($bt - $bn)}] }
if {$cross ne ""} {
    append t "**Crossover here: [format %.3g $cross] Hz** (cell supply power, both cells working on both\n"
    append t "sides of it); the paper: above 1 GHz.\n\n"
} else {
    append t "**Crossover: none where both cells work** (the paper: above 1 GHz). The MOS-NDR C4\n"
    append t "follows its inputs up to [format %g $nmax] Hz (fails at [join $nfail {, }] Hz), the tree-and-latch\n"
    append t "C4 up to [format %g $tmax] Hz (fails at [expr {[llength $tfail] ? [join $tfail {, }] : "none"}]).\n"
    if {$fx ne "" && $fx > 0} {
        append t "The two fitted lines meet at **[format %.3g $fx] Hz**, where the MOS-NDR cell no longer\n"
        append t "works[expr {$tmax ne "" && $fx > $tmax ? " and neither does the tree-and-latch cell" : ""}].\n"
    }
    append t "\n"
}
append t "Why it moved: the NDR cell's power is mostly static: at [format %g [lindex $r0 0]] Hz it draws [uw $pn0] uW\n"
append t "(an average [format %.0f [expr {$pn0 / 3.3 * 1e6}]] uA: whenever some inputs are on, its output holds against the NDR\n"
append t "load with a current of the order of the NDR peak, which must exceed the current of a 0.42/1.0\n"
append t "input PMOS at 3.3 V), the tree [uw $pt0] uW. A crossover needs the tree's switched energy per\n"
append t "period to exceed the NDR cell's by P0(NDR) / f, and the NDR cell to still work there.\n"
if {$bn >= $bt} {
    append t "Neither holds here. Per period the NDR cell switches as much energy as the tree\n"
    append t "([format %.3f [expr {$bn * 1e12}]] against [format %.3f [expr {$bt * 1e12}]] pJ): its 0.42/1.0 input PMOS have twice the gate area of\n"
    append t "the tree's minimum devices, and its reduced-swing output moves slowly through the crowbar\n"
    append t "region of its inner inverter, so the fitted lines do not meet at any positive frequency.\n"
} else {
    append t "The fitted lines would meet at [format %.3g $fx] Hz.\n"
}
append t "And the NDR cell stops following its inputs above [format %g $nmax] Hz (events [format %.1f [expr {0.25e9 / $nmax}]] ns apart\n"
set fr [lindex $rows [expr {[lsearch -exact $FREQS $nmax] + 1}]]
append t "work, [format %.1f [expr {0.25e9 / [lindex $nfail 0]}]] ns do not; it first misses its level after [join [lindex $fr 1 5] { and }]). When\n"
append t "all inputs turn on, Y can start to fall only through the valley current (~1 uA here; the\n"
append t "paper's valley PMOS in its own n-well cannot be drawn on this row, README) until the inner\n"
append t "inverter turns the NDR NMOS on; its devices are 0.5-1.1 um long thick-oxide ones at 3.3 V\n"
append t "where the paper's were 130 nm ones at 1.2 V.\n"
append t "From [lindex $nfail 0] Hz on, the NDR curve in the plot is flat only because the cell no longer\n"
append t "switches fully.\n"
append t "The MOS-NDR load inverter also draws static current ([uw [lindex $r0 1 1]] uW at [format %g [lindex $r0 0]] Hz against\n"
append t "[uw [lindex $r0 2 1]] uW behind the tree): the NDR output's reduced swing leaves it partly on.\n"
if {$png ne ""} { append t "\nPlot (generated, not committed): build/reports/paper_power.png (log10 P against log10 f;\nblack dots: the cell fails its function at that frequency).\n" }
igdar::spit $REPORT $t
say "wrote $REPORT"
