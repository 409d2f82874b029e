#!/usr/bin/env tclsh
# Monte Carlo of the MOS-NDR C-elements (the specification, section 6): the kit's process and
# mismatch statistics on the Magic-extracted cells, DC stable states of every
# input pattern, margins of the input-stage current against the NDR peak and
# valley, per cell and condition.
#
#   tclsh char/mc.tcl list                   cells with -seq ndr in the registry
#   tclsh char/mc.tcl conds                  every condition
#   tclsh char/mc.tcl claims CELL            conditions CELL claims (cell.tcl -claim)
#   tclsh char/mc.tcl groups CELL claimed|all  the decks: "SECTION:COND,COND.." lines
#   tclsh char/mc.tcl run CELL COND,.. N DIR ?-pex FILE? ?-full? ?-keep?
#                                            one deck (conditions of one model
#                                            section), N samples each -> DIR/CELL/COND.sum
#   tclsh char/mc.tcl check DIR CELL ?-print?  CI verdict over CELL's claimed
#                                            conditions -> build/results/mc-CELL.result
#                                            (-print: the line only, no result file)
#   tclsh char/mc.tcl judge FILE              the check's verdict on one made-up sample
#                                            (tests/cases/mc/curves; no result file)
#   tclsh char/mc.tcl devices DIR N           single-device spread (process, mismatch)
#   tclsh char/mc.tcl report DIR ?-jobs J?   reports/mc.md, histograms in build/reports/
#                                            (char/mc_report.tcl)
#
# Definitions (the margins are those of char/ndr.tcl, reports/ndr.md; its
# procedures ndrpar, stable_roots and interp are read from char/ndr.tcl itself):
# every sample is one instance of the cell with its own 0 V ammeter on Y, all
# instances forced by one swept source; F_P(V) = current that source must put
# into Y with the inputs of pattern P on (gate 0 V, logic 0), the rest off.
#   NDR curve F_0: Ip, Vp (first peak), Iv, Vv (valley after it).
#   stable states: zero crossings of F_P with positive slope; low = below Vv,
#   high = above Vp.  Required: no input on -> low only (reset); all on -> high
#   only (set); every partial pattern -> both (holds whatever the state was);
#   an igdar__inv_1 on Y (extracted, its own mismatch) reads every required
#   state within 10 % of VDD of its rail (level).
#   g_lo  = min over partial P of max_{V<=Vv} F_P / Ip   hold low (peak)
#   g_set = -max_{V<=Vv} F_all / Ip                     set (peak)
#   g_hh  = min over partial P of -min_{V>=Vp} F_P / Ip  hold high (valley)
#   Iv    = min_{V>=Vp} F_0                              reset (valley > 0)
#   m_lo, m_hi: the formula margins at Vp with the exact input-stage currents,
#   (Ip - max_(N-1 on) I(Vp))/Ip and (I_all(Vp) - Ip)/Ip, I_P = F_0 - F_P.
# Patterns: turning one more input on adds current into Y at every V (F_P is
# monotone in P), so the binding patterns are k = 0, 1, N-1, N; those are swept
# in every chunk of samples; the first chunk of each deck sweeps all 2^N and
# checks the monotony on them (reported, and part of the verdict).
# Process: the deck holds M instances (one chunk); `setseed S; mc_source`
# redraws every parameter (the kit's process draw is global per parse, its
# mismatch draw per device instance) for the next chunk.

set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]

# a condition's name: model section and VDD (mc 2.97 -> mc_2v97, ss_mm 4.5 -> ss_mm_4v50)
namespace eval mc {}
proc mc::cond_name {sec vdd} { return ${sec}_[string map {. v} [format %.2f $vdd]] }

namespace eval mc {
    # name -> {lib SECTION vdd V kind pm|mm supply 3v3|5v0}, from the spec
    # (tech/spec.tcl mc_vdd, each supply's low, nominal and high VDD): pm = the
    # kit's process section (`mc`) with MC_MM_SWITCH=1 added (mismatch) at each
    # supply's low, nominal and high VDD; mm = CORNER_mm (mismatch) at its low and
    # high VDD. Names: SECTION_VvVV (mc_2v97, ss_mm_4v50).
    variable conds {}
    foreach {v vdds} [igdar::spec mc_vdd] {
        foreach sec [igdar::spec mc_process] {
            foreach x $vdds { dict set conds [cond_name $sec $x] [list lib $sec vdd $x kind pm supply $v] }
        }
        foreach sec [igdar::spec mc_mismatch] {
            foreach x [list [lindex $vdds 0] [lindex $vdds end]] {
                dict set conds [cond_name $sec $x] [list lib $sec vdd $x kind mm supply $v]
            }
        }
    }
    variable temp 25          ;# C, as reports/ndr.md
    # V(Y) grid per supply {v1 s1 v2 s2 s3}: steps of s1 to v1, s2 to v2 (the NDR
    # peak, valley and the held-low levels lie there), then equal steps of at most
    # s3 to VDD (only the high levels), their size chosen so that VDD itself is a
    # grid point (3.30 V: 13 x 0.1 V; 2.97 V: 10 x 0.097 V; 3.63 V: 17 x 0.0959 V).
    # At 4.5-5.5 V the valley lies at 1.9-2.6 V: the fine segment runs to 3.0 V there.
    variable grids {3v3 {0.2 0.1 2.0 0.025 0.1} 5v0 {0.2 0.1 3.0 0.025 0.1}}
    variable chunk 20         ;# instances per parse (ngspice's setup and Newton
                              ;# iterations grow faster than linearly with them)
    variable part 10          ;# chunks per ngspice process: each mc_source grows
                              ;# ngspice by ~75 MB, and 50 chunks of a row-biased C6
                              ;# (~4 GB a process) OOM-killed `make -j7 mc` on 24 GB
    variable load igdar__inv_1
    variable level 0.10       ;# inverter output within 10 % of VDD of its rail
    variable monotol 1e-9     ;# A: F_Q above F_P (P in Q) by more is a violation
    # a sample's numbers (mc::sample), one column each in the .samples table
    variable keys {ip vp iv vv glo gset ghh mlo mhi olo ohi}
}

proc mc::die {m} { puts stderr "mc: $m"; exit 2 }

# ndrpar, stable_roots, interp: the definitions of char/ndr.tcl, read from it
proc mc::ndr_procs {} {
    set txt [igdar::slurp [file join $::root char ndr.tcl]]
    foreach p {interp ndrpar stable_roots} {
        set a [string first "proc $p \{" $txt]
        if {$a < 0} { die "char/ndr.tcl has no proc $p" }
        set e [string first "\n\}\n" $txt $a]
        while {$e >= 0 && ![info complete [string range $txt $a [expr {$e + 2}]]]} {
            set e [string first "\n\}\n" $txt [expr {$e + 1}]]
        }
        if {$e < 0} { die "cannot read proc $p from char/ndr.tcl" }
        namespace eval :: [string range $txt $a [expr {$e + 2}]]
    }
}

proc mc::cond {c} {
    variable conds
    if {![dict exists $conds $c]} { die "unknown condition '$c' (have: [dict keys $conds])" }
    return [dict get $conds $c]
}
# the supply class of a condition (3v3 / 5v0, as igdar::corner_supply) and the
# conditions at the supplies a cell is made for (cell.tcl -supply)
proc mc::supply {c} { dict get [cond $c] supply }
proc mc::conds_of {cell} {
    variable conds
    set sup [igdar::cell $cell supply]
    lmap c [dict keys $conds] {expr {[supply $c] in $sup ? $c : [continue]}}
}
# one deck per model section and supply class (its conditions differ in VDD only)
proc mc::deckkey {c} { return "[dict get [cond $c] lib][expr {[supply $c] eq "5v0" ? "_5v0" : ""}]" }
proc mc::cells {} {
    lmap c $::igdar::order {expr {[igdar::cell $c seq] eq "ndr" ? $c : [continue]}}
}
# -claim {COND ...} or -claim all in cell.tcl; without it the cell claims
# every condition at its supplies (a new cell is held to all until it states otherwise)
proc mc::claims {cell} {
    variable conds
    set o [dict get $::igdar::cells $cell]
    if {![dict exists $o claim] || [dict get $o claim] eq "all"} { return [conds_of $cell] }
    set cl [dict get $o claim]
    foreach c $cl { if {![dict exists $conds $c]} { die "$cell: -claim names unknown condition '$c' (have: [dict keys $conds])" } }
    return $cl
}
proc mc::popcount {m} { set n 0; while {$m} { incr n [expr {$m & 1}]; set m [expr {$m >> 1}] }; return $n }
# input patterns as bit masks (bit i: input i on), k = 0 first
proc mc::patterns {n full} {
    set ps {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set k [popcount $m]
        if {$full || $k in [list 0 1 [expr {$n - 1}] $n]} { lappend ps [list $k $m] }
    }
    return [lmap x [lsort -integer -index 0 [lsort -integer -index 1 $ps]] {lindex $x 1}]
}
# seeds per model section and chunk: every deck of a section (CI, full run,
# fault copies) draws the same samples, the CI ones being the full run's first
proc mc::seed {cond k} {
    variable conds
    set libs [lsort -unique [lmap {c v} $conds {dict get $v lib}]]
    return [expr {1000 * ([lsearch $libs [dict get [cond $cond] lib]] + 1) + $k + 1}]
}

# ---------------------------------------------------------------- deck
# the x -> V(Y) breakpoints of the grid (x counts steps); x_end for VDD
# the grid at VDD: that of the spec's supply whose low..high VDD holds it, its
# last step the largest of at most s3 that divides VDD - v2 evenly
proc mc::grid_of {vdd} {
    variable grids
    set sup ""
    foreach {v xs} [igdar::spec mc_vdd] {
        if {$vdd >= [lindex $xs 0] - 1e-9 && $vdd <= [lindex $xs end] + 1e-9} { set sup $v; break }
    }
    if {$sup eq ""} { die "VDD $vdd lies in no supply's range (spec mc_vdd: [igdar::spec mc_vdd])" }
    lassign [dict get $grids $sup] v1 s1 v2 s2 s3
    set n [expr {int(ceil(($vdd - $v2) / $s3 - 1e-9))}]
    return [list $v1 $s1 $v2 $s2 [expr {($vdd - $v2) / $n}]]
}
proc mc::grid_pwl {vdd} {
    lassign [grid_of $vdd] v1 s1 v2 s2 s3
    set x1 [expr {round($v1 / $s1)}]; set x2 [expr {$x1 + round(($v2 - $v1) / $s2)}]
    return [list 0 0 $x1 $v1 $x2 $v2 [expr {$x2 + 100}] [expr {$v2 + 100 * $s3}]]
}
proc mc::grid_end {vdd} {
    set grid [grid_of $vdd]
    set p [grid_pwl $vdd]
    set k [expr {($vdd - [lindex $grid 2]) / [lindex $grid 4]}]
    if {abs($k - round($k)) > 1e-6} { die "VDD $vdd is not on the grid above [lindex $grid 2] V" }
    return [expr {[lindex $p 4] + round($k)}]
}
# One deck for the conditions CONDS of one model section (they differ in VDD
# only, set by alter): chunk k = `setseed; mc_source` then, per supply, one DC
# sweep per pattern.  Returns {deck-text inputs}.
proc mc::deck {cell conds pex m ks full dir} {
    variable temp; variable load
    set c [cond [lindex $conds 0]]
    set vdd0 [dict get $c vdd]
    lassign [igdar::io $cell] ins outs
    if {[llength $outs] != 1} { die "$cell: expected one output, have {$outs}" }
    set out [lindex $outs 0]
    set ports [igdar::subckt_ports $pex $cell]
    foreach p [concat $ins $out VPWR VGND VPB VNB] {
        if {$p ni $ports} { die "$pex: subckt $cell lacks port $p" }
    }
    set lpex [file join [igdar::bdir $load] ${load}_pex.spice]
    if {![file exists $lpex]} { die "no extracted load $lpex (make layout-$load)" }
    set d "* Igdar Monte Carlo: $cell at [join $conds {, }] (generated by char/mc.tcl)\n"
    append d ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] [dict get $c lib]\n"
    if {[dict get $c kind] eq "pm"} {
        # the kit's `mc` section varies the process only; its mismatch terms
        # are switched on here (the *_mm sections have no process variation)
        append d ".param MC_MM_SWITCH=1\n"
    }
    append d ".option klu\n.temp $temp\n.include $pex\n.include $lpex\n"
    # a -bias cell: each sample has its own bias cell (its own mismatch draw)
    foreach f [lindex [igdar::bias_bench $cell c vdd] 0] { append d ".include $f\n" }
    # Y forced through the ammeters by ysw = the grid as a function of the swept x:
    # the fine segments are those of the deck's supply (the same for all its
    # conditions), the last step is the source s3's value, set with VDD per condition
    set fine [lrange [grid_pwl $vdd0] 0 5]
    foreach cd $conds {
        if {[lrange [grid_pwl [dict get [cond $cd] vdd]] 0 5] ne $fine} { die "deck: $cd has another fine grid than [lindex $conds 0]" }
    }
    lassign $fine - - - - x2 v2
    append d "Vdd vdd 0 $vdd0\nVx x 0 0\nVs3 s3 0 [lindex [grid_of $vdd0] 4]\n"
    append d "Bsw ysw 0 V = pwl(v(x), [join $fine {, }], [expr {$x2 + 1000}], $v2) + max(v(x) - $x2, 0) * v(s3)\n"
    foreach p $ins { append d "VG$p g$p 0 $vdd0\n" }
    set vecs {}
    for {set i 1} {$i <= $m} {incr i} {
        set map [dict create VPWR vdd VGND 0 VPB vdd VNB 0 $out y$i]
        foreach p $ins { dict set map $p g$p }
        lassign [igdar::bias_bench $cell c$i vdd] - btxt bmap
        append d $btxt
        set map [dict merge $map $bmap]
        append d "VY$i ysw y$i 0\n" [igdar::inst_line c$i $cell $pex $map] "\n"
        append d [igdar::inst_line l$i $load $lpex [dict create VPWR vdd VGND 0 VPB vdd VNB 0 A y$i Y o$i]] "\n"
        lappend vecs i(vy$i) v(o$i)
    }
    set vecs [linsert $vecs 0 v(ysw)]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    set n [llength $ins]
    foreach k $ks {
        append d "setseed [seed [lindex $conds 0] $k]\nmc_source\n"
        set vi 0
        foreach cd $conds {
            set vdd [dict get [cond $cd] vdd]
            append d "alter vdd = $vdd\nalter vs3 = [lindex [grid_of $vdd] 4]\n"
            foreach pm [patterns $n [expr {$full && $k == 0}]] {
                set i 0
                foreach p $ins { append d "alter vg$p = [expr {($pm >> $i) & 1 ? 0 : $vdd}]\n"; incr i }
                append d "dc vx 0 [grid_end $vdd] 1\nwrdata [file join $dir c${k}_v${vi}_p$pm.dat] [join $vecs { }]\ndestroy all\n"
            }
            incr vi
        }
    }
    append d "rusage time\n.endc\n.end\n"
    return [list $d $ins]
}

# ---------------------------------------------------------------- analysis
proc mc::readdat {f} {
    set h [open $f]; set lines [split [string trim [read $h]] \n]; close $h
    set hdr [string tolower [lindex $lines 0]]
    set cols [lrepeat [llength $hdr] {}]
    foreach ln [lrange $lines 1 end] {
        set i 0
        foreach v $ln { lset cols $i end+1 $v; incr i }
    }
    set d [dict create]
    foreach h $hdr c $cols { dict set d $h $c }
    return $d
}
proc mc::maxin {vs fs lo hi} {
    set m -1e99
    foreach v $vs f $fs { if {$v >= $lo && $v <= $hi && $f > $m} { set m $f } }
    return $m
}
proc mc::minin {vs fs lo hi} {
    set m 1e99
    foreach v $vs f $fs { if {$v >= $lo && $v <= $hi && $f < $m} { set m $f } }
    return $m
}
# one sample: curves dict mask -> {F O}; returns a dict of its numbers and failures
proc mc::sample {vs curves n vdd} {
    variable level
    set all [expr {(1 << $n) - 1}]
    set grid [grid_of $vdd]
    lassign [dict get $curves 0] F0
    set r [dict create fails {} ip {} vp {} iv {} vv {} glo {} gset {} ghh {} mlo {} mhi {} olo {} ohi {}]
    # peak and valley on the uniform fine segment (ndrpar assumes equal steps)
    set fv {}; set ff {}
    foreach v $vs f $F0 {
        if {$v >= [lindex $grid 0] - 1e-9 && $v <= [lindex $grid 2] + 1e-9} { lappend fv $v; lappend ff $f }
    }
    set np [ndrpar $fv $ff]
    if {$np eq ""} { dict set r fails {no-ndr}; return $r }
    set ip [dict get $np ip]; set vp [dict get $np vp]; set vv [dict get $np vv]
    dict set r ip $ip; dict set r vp $vp; dict set r vv $vv
    dict set r iv [minin $vs $F0 $vp 1e9]
    set fails {}
    set glo 1e9; set ghh 1e9; set ilo -1e9; set olo 1e9; set ohi -1e9
    set i0vp [interp $vs $F0 $vp]
    dict for {pm fo} $curves {
        lassign $fo F O
        set k [popcount $pm]
        set lows {}; set highs {}
        foreach x [stable_roots $vs $F] {
            if {$x < $vv} { lappend lows $x }
            if {$x > $vp} { lappend highs $x }
        }
        set lo [lindex $lows 0]; set hi [lindex $highs end]
        if {$k == 0} {
            if {$hi ne ""} { lappend fails reset }
            if {$lo eq ""} { lappend fails no-low }
        } elseif {$k == $n} {
            if {$lo ne ""} { lappend fails set }
            dict set r gset [expr {-[maxin $vs $F 0 $vv] / $ip}]
            dict set r mhi [expr {($i0vp - [interp $vs $F $vp] - $ip) / $ip}]
        } else {
            if {$lo eq ""} { lappend fails hold-low }
            if {$hi eq ""} { lappend fails hold-high }
            set glo [expr {min($glo, [maxin $vs $F 0 $vv] / $ip)}]
            set ghh [expr {min($ghh, -[minin $vs $F $vp 1e9] / $ip)}]
            if {$k == $n - 1} { set ilo [expr {max($ilo, $i0vp - [interp $vs $F $vp])}] }
        }
        # the inverter behind Y reads each required state
        if {$k < $n && $lo ne ""} { set olo [expr {min($olo, [interp $vs $O $lo])}] }
        if {$k > 0 && $hi ne ""} { set ohi [expr {max($ohi, [interp $vs $O $hi])}] }
    }
    if {$olo < (1 - $level) * $vdd || $ohi > $level * $vdd} { lappend fails level }
    dict set r olo $olo; dict set r ohi $ohi
    if {$n > 1} {
        dict set r glo $glo; dict set r ghh $ghh
        dict set r mlo [expr {($ip - $ilo) / $ip}]
    }
    dict set r fails [lsort -unique $fails]
    return $r
}
# largest amount by which F_Q exceeds F_P for P a subset of Q (one more input),
# below VDD (at V(Y) = VDD the inputs have no drain voltage; a few nA flow back)
proc mc::monotony {vs curves n vdd} {
    set worst -1e99
    dict for {pm fo} $curves {
        for {set b 0} {$b < $n} {incr b} {
            set q [expr {$pm | (1 << $b)}]
            if {$q == $pm || ![dict exists $curves $q]} continue
            foreach v $vs a [lindex $fo 0] c [lindex [dict get $curves $q] 0] {
                if {$v < $vdd - 1e-6 && $c - $a > $worst} { set worst [expr {$c - $a}] }
            }
        }
    }
    return $worst
}

proc mc::stats {xs} {
    set xs [lmap x $xs {expr {$x eq "" ? [continue] : $x}}]
    set n [llength $xs]
    if {!$n} { return {n 0} }
    set s 0.0; foreach x $xs { set s [expr {$s + $x}] }
    set mean [expr {$s / $n}]
    set q 0.0; foreach x $xs { set q [expr {$q + ($x - $mean) ** 2}] }
    set sd [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]
    set mn [tcl::mathfunc::min {*}$xs]; set mx [tcl::mathfunc::max {*}$xs]
    return [list n $n mean $mean sd $sd min $mn max $mx z [expr {$sd > 0 ? $mean / $sd : "inf"}]]
}

# one-sided 95 % lower bound of the yield with f failures in n (Clopper-Pearson)
proc mc::yield_lb {n f} {
    if {$n == 0} { return 0 }
    if {$f == 0} { return [expr {pow(0.05, 1.0 / $n)}] }
    if {$f >= $n} { return 0.0 }
    # failure-rate p with P(X <= f | n, p) = 0.05; CDF falls with p
    set lo [expr {double($f) / $n}]; set hi 1.0
    for {set it 0} {$it < 60} {incr it} {
        set p [expr {($lo + $hi) / 2}]
        set lc 0.0; set sum 0.0
        for {set i 0} {$i <= $f} {incr i} {
            if {$i > 0} { set lc [expr {$lc + log(double($n - $i + 1) / $i)}] }
            set sum [expr {$sum + exp($lc + $i * log($p) + ($n - $i) * log(1 - $p))}]
        }
        if {$sum > 0.05} { set lo $p } else { set hi $p }
    }
    return [expr {1 - $hi}]
}

# ---------------------------------------------------------------- run
# CONDS: conditions of one model section (comma list); N samples each.
proc mc::run {cell conds n dir args} {
    variable chunk
    set pex [file join [igdar::bdir $cell] ${cell}_pex.spice]
    set keep 0; set full 0
    for {set i 0} {$i < [llength $args]} {incr i} {
        switch -- [lindex $args $i] {
            -pex { set pex [file normalize [lindex $args [incr i]]] }
            -keep { set keep 1 }
            -full { set full 1 }
            default { die "run: unknown option [lindex $args $i]" }
        }
    }
    set conds [split $conds ,]
    set lib [dict get [cond [lindex $conds 0]] lib]
    set key [deckkey [lindex $conds 0]]
    foreach c $conds {
        if {[deckkey $c] ne $key} { die "run: $c is not of deck $key (one deck per model section and supply)" }
    }
    if {![string is integer -strict $n] || $n < 1} { die "run: sample count '$n' is not a positive integer" }
    if {![file exists $pex]} { die "no extracted netlist $pex (make layout-$cell)" }
    set m [expr {min($n, $chunk)}]
    set nch [expr {($n + $m - 1) / $m}]
    set wd [file normalize [file join $dir $cell $key]]
    file delete -force $wd
    file mkdir $wd
    foreach c $conds { file delete [file join $dir $cell $c.sum] [file join $dir $cell $c.samples] }
    # the chunks in parts of at most `part` per ngspice process (seeds are per chunk,
    # so the samples are the same however the chunks are split)
    variable part
    set tstart [clock seconds]
    set secs 0.0
    for {set k0 0} {$k0 < $nch} {incr k0 $part} {
        set ks {}
        for {set k $k0} {$k < min($nch, $k0 + $part)} {incr k} { lappend ks $k }
        lassign [deck $cell $conds $pex $m $ks $full $wd] txt ins
        set name deck[expr {$k0 / $part}]
        lassign [igdar::ngspice_in $wd $name $txt] s log err
        set secs [expr {$secs + $s}]
        if {[string first "Total analysis time" $log] < 0} {
            die "ngspice did not complete $cell $lib chunks $k0.. (see [file join $wd $name.log]): [string range $err 0 200]"
        }
    }
    set nin [llength $ins]
    variable keys
    set vi 0
    foreach cd $conds {
        set vdd [dict get [cond $cd] vdd]
        set rows {}
        set mono -1e99
        for {set k 0} {$k < $nch} {incr k} {
            set pms [patterns $nin [expr {$full && $k == 0}]]
            set data [dict create]
            foreach pm $pms {
                set f [file join $wd c${k}_v${vi}_p$pm.dat]
                if {![file exists $f]} { die "missing $f (see the deck*.log in $wd)" }
                dict set data $pm [readdat $f]
            }
            set vs [dict get [dict get $data 0] v(ysw)]
            for {set i 1} {$i <= $m} {incr i} {
                set curves [dict create]
                foreach pm $pms {
                    set d [dict get $data $pm]
                    dict set curves $pm [list [dict get $d i(vy$i)] [dict get $d v(o$i)]]
                }
                set r [sample $vs $curves $nin $vdd]
                dict set r chunk $k; dict set r inst $i
                lappend rows $r
                set mono [expr {max($mono, [monotony $vs $curves $nin $vdd])}]
            }
            if {!$keep} { foreach pm $pms { file delete [file join $wd c${k}_v${vi}_p$pm.dat] } }
        }
        incr vi
        # per-sample table and summary
        set t "# $cell $cd: one line per sample (chunk instance $keys fails)\n"
        foreach r $rows {
            set l [list [dict get $r chunk] [dict get $r inst]]
            foreach k $keys { lappend l [expr {[dict get $r $k] eq "" ? "-" : [format %.6g [dict get $r $k]]}] }
            lappend l [expr {[llength [dict get $r fails]] ? [join [dict get $r fails] ,] : "ok"}]
            append t [join $l " "] "\n"
        }
        igdar::spit [file join $dir $cell $cd.samples] $t
        set ty [tally $rows $mono $keys]
        set nf [dict get $ty fail]; set why [dict get $ty why]
        set sum [dict create cell $cell cond $cd lib $lib kind [dict get [cond $cd] kind] vdd $vdd \
                     n [dict get $ty n] fail $nf why $why chunk $m chunks $nch inputs $nin \
                     patterns [llength [patterns $nin 0]] full $full patterns_full [llength [patterns $nin 1]] \
                     seeds [list [seed [lindex $conds 0] 0] [seed [lindex $conds 0] [expr {$nch - 1}]]] \
                     deck $conds mono $mono secs [expr {$secs / [llength $conds]}] pex $pex tstart $tstart tend [clock seconds] \
                     yield_lb [dict get $ty yield_lb]]
        foreach k $keys { dict set sum st_$k [dict get $ty st_$k] }
        igdar::spit [file join $dir $cell $cd.sum] "$sum\n"
        set g [dict get $sum st_glo]; set s [dict get $sum st_gset]
        puts "IGDAR mc-run $cell $cd: [llength $rows] samples, $nf failing[expr {$nf ? " ([join [lmap {k v} $why {string cat $k = $v}] {, }])" : ""}],\
 g_lo min [pct [dict get $g min]], g_set min [pct [dict get $s min]]"
    }
    puts "IGDAR mc-run $cell deck $key ([join $conds {, }]): [format %.1f $secs] s"
}
# the samples ROWS (mc::sample dicts) of one condition counted: n, fail (samples
# with a failure), why (failure -> samples), mono, yield_lb and st_KEY (stats of
# each of KEYS), the numbers mc::verdict reads
proc mc::tally {rows mono keys} {
    set nf 0; set why [dict create]
    foreach r $rows {
        if {[llength [dict get $r fails]]} { incr nf }
        foreach f [dict get $r fails] { dict incr why $f }
    }
    set t [dict create n [llength $rows] fail $nf why $why mono $mono yield_lb [yield_lb [llength $rows] $nf]]
    foreach k $keys { dict set t st_$k [stats [lmap r $rows {dict get $r $k}]] }
    return $t
}
proc mc::pct {x} { expr {$x eq "" ? "-" : [format %+.1f%% [expr {100.0 * $x}]]} }
proc mc::readsum {f} {
    if {![file exists $f]} { return {} }
    return [string trim [igdar::slurp $f]]
}

# a summary's verdict: {ok text}
proc mc::verdict {s} {
    variable monotol
    set bad {}
    if {[dict get $s fail]} {
        lappend bad "[dict get $s fail] of [dict get $s n] samples fail ([join [lmap {k v} [dict get $s why] {string cat $k = $v}] {, }])"
    }
    if {[dict get $s mono] > $monotol} {
        lappend bad "F not monotone in the input pattern by [format %.3g [dict get $s mono]] A (the reduced pattern set is not enough)"
    }
    set g [dict get $s st_glo]; set h [dict get $s st_gset]
    set txt "[dict get $s n] samples, g_lo min [pct [dict get $g min]], g_set min [pct [dict get $h min]]"
    if {[llength $bad]} { return [list 0 "[join $bad {; }]; $txt"] }
    return [list 1 "0 failures in $txt"]
}

# ---------------------------------------------------------------- devices
# What the kit's statistics do to single devices: drain current at
# |Vgs| = |Vds| = 3.3 V of an NMOS 0.42/0.5 and a PMOS 0.42/1.0 (the inverter and
# input sizes), over N process draws (`mc`, one device each, setseed+mc_source)
# and over N instances of one `tt_mm` parse (mismatch).  -> DIR/devices.sum
proc mc::devices {dir n} {
    variable temp
    set wd [file normalize [file join $dir devices]]
    file delete -force $wd
    file mkdir $wd
    set lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice]
    set res [dict create]
    foreach {what sec m draws} [list process mc 1 $n mismatch tt_mm $n 1] {
        set d "* Igdar device spread, $what (generated by char/mc.tcl)\n.lib $lib $sec\n.temp $temp\nVdd vdd 0 3.3\n"
        set vecs {}
        for {set i 1} {$i <= $m} {incr i} {
            append d "VN$i vdd dn$i 0\nXN$i dn$i vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5\n"
            append d "VP$i dp$i 0 0\nXP$i dp$i 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0\n"
            lappend vecs i(vn$i) i(vp$i)
        }
        append d ".control\nset num_threads=1\nset wr_vecnames\noption numdgt=7\n"
        for {set k 0} {$k < $draws} {incr k} {
            append d "setseed [expr {$k + 1}]\nmc_source\nop\nwrdata [file join $wd ${what}_$k.dat] [join $vecs { }]\ndestroy all\n"
        }
        append d "rusage time\n.endc\n.end\n"
        igdar::ngspice_in $wd $what $d
        set ns {}; set ps {}
        for {set k 0} {$k < $draws} {incr k} {
            set f [file join $wd ${what}_$k.dat]
            if {![file exists $f]} { die "devices: $what draw $k missing (see $wd/$what.log)" }
            set l [split [string trim [igdar::slurp $f]] \n]
            foreach h [lindex $l 0] v [lindex $l 1] {
                if {[string match i(vn*) $h]} { lappend ns [expr {abs($v)}] } elseif {[string match i(vp*) $h]} { lappend ps [expr {abs($v)}] }
            }
        }
        dict set res $what [list nmos [stats $ns] pmos [stats $ps]]
    }
    igdar::spit [file join $dir devices.sum] "$res\n"
    puts "IGDAR mc-devices: [dict size $res] sets of $n"
}

# ---------------------------------------------------------------- check (CI)
# The committed full run's verdicts (reports/mc.md, make mc): dict "CELL COND" ->
# {samples N failing F why TEXT verdict V}; empty without the report.
proc mc::full_verdicts {} {
    set f [file join $::root reports mc.md]
    set res [dict create]
    if {![file exists $f]} { return $res }
    set in 0
    foreach l [split [igdar::slurp $f] \n] {
        if {[string match "## Verdicts*" $l]} { set in 1; continue }
        if {$in && [string match "## *" $l]} break
        if {!$in || ![regexp {^\| (igdar__\S+) \| (\S+) \| [^|]* \| (\d+) \| (\d+) \| ([^|]*)\|.*\| ([^|]+) \|$} $l -> c cd n nf why v]} continue
        dict set res "$c $cd" [dict create samples $n failing $nf why [string trim $why] verdict [string trim $v]]
    }
    return $res
}
# CI verdict over the claimed conditions (every sample holds and switches, at
# least the spec's mc_ci_n samples each); UNMET rows: every condition at the
# cell's supplies it does not claim, with the full run's count, and every
# claimed one the full run lacks or ran with fewer than mc_full_n samples
# PRINT: print the verdict line only, writing no result file (the gate's own
# cases, tests/cases/cli/mc_ci_n_*.txt)
proc mc::check {dir cell {print 0}} {
    set cl [claims $cell]
    set nci [igdar::spec mc_ci_n]
    set nfull [igdar::spec mc_full_n]
    set rule [igdar::spec mc_rule]
    set ok 1; set parts {}
    foreach c $cl {
        set s [readsum [file join $dir $cell $c.sum]]
        if {$s eq ""} { set ok 0; lappend parts "$c: not run"; continue }
        lassign [verdict $s] v txt
        if {[dict get $s n] < $nci} { set v 0; set txt "[dict get $s n] samples, fewer than the spec's $nci; $txt" }
        if {!$v} { set ok 0 }
        lappend parts "$c [expr {$v ? {pass} : {FAIL}}]: $txt"
    }
    if {![llength $cl]} { set ok 0; lappend parts "the cell claims no condition" }
    set full [full_verdicts]
    set unmet {}
    foreach c [conds_of $cell] {
        set have [dict exists $full "$cell $c"]
        if {$have} { set fv [dict get $full "$cell $c"] }
        if {$c ni $cl} {
            set num [expr {!$have ? "not run by make mc" : "not claimed; full run [dict get $fv failing] of [dict get $fv samples] samples fail[expr {[dict get $fv why] ne {} ? " ([dict get $fv why])" : ""}]"}]
            lappend unmet [igdar::row "Monte Carlo condition" "$cell $c (reports/mc.md)" $num "$rule, $nfull samples ([igdar::spec_cite mc_rule])"]
        } elseif {!$have} {
            lappend unmet [igdar::row "Monte Carlo full run" "$cell $c (reports/mc.md)" "claimed, not in the full run" "$rule, $nfull samples ([igdar::spec_cite mc_rule])"]
        } elseif {[dict get $fv samples] < $nfull} {
            lappend unmet [igdar::row "Monte Carlo full run" "$cell $c (reports/mc.md)" "[dict get $fv samples] samples, [dict get $fv failing] failing" "$nfull samples ([igdar::spec_cite mc_full_n])"]
        }
    }
    set unc [lmap c [conds_of $cell] {expr {$c in $cl ? [continue] : $c}}]
    set det "Monte Carlo, claimed [llength $cl] conditions: [join $parts { | }]"
    if {[llength $unc]} { append det " | [llength $unc] conditions not claimed (UNMET rows)" }
    if {$print} {
        puts "IGDAR mc $cell [expr {$ok ? {PASS} : {FAIL}}] $det"
        return $ok
    }
    return [igdar::result mc $cell $ok $det $unmet]
}

# ---------------------------------------------------------------- judge
# The CI check's verdict on made-up curves (the gate's cases, tests/gates.tcl;
# tests/cases/mc/curves): FILE describes one sample of one condition,
#   cond COND             the condition (its VDD and V(Y) grid)
#   inputs N              the cell's inputs
#   f0 {V A ...}          F_0, the current into Y with no input on, as breakpoints
#   on MASK {V A ...}     the current the inputs of pattern MASK add (F_P = F_0 - on)
#   out {V V ...}         the inverter's output against V(Y)
# expanded onto the condition's grid as the deck's sweep gives it, and judged
# as mc::run and mc::check judge a run: mc::sample, mc::monotony, mc::tally,
# mc::verdict. Prints "IGDAR mc NAME PASS|FAIL ...", writes no result file.
# breakpoints {X Y X Y ...} evaluated at each of XS (linear, flat beyond the ends)
proc mc::pwlv {pts xs} { lmap x $xs {interp [lmap {a b} $pts {set a}] [lmap {a b} $pts {set b}] $x} }
proc mc::judge {file} {
    variable keys
    if {![file exists $file]} { die "judge: no file $file" }
    set d [dict create on {}]
    foreach l [split [igdar::slurp $file] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        switch -- [lindex $l 0] {
            cond - inputs - f0 - out { dict set d [lindex $l 0] [lindex $l 1] }
            on { dict set d on [lindex $l 1] [lindex $l 2] }
            default { die "$file: unknown line '$l'" }
        }
    }
    foreach k {cond inputs f0 out} { if {![dict exists $d $k]} { die "$file: no '$k' line" } }
    set vdd [dict get [cond [dict get $d cond]] vdd]
    set n [dict get $d inputs]
    # the sweep: x = 0 .. grid_end, V(Y) = the grid's pwl of x (the deck's Bsw)
    set gp [grid_pwl $vdd]
    set xs {}
    for {set x 0} {$x <= [grid_end $vdd]} {incr x} { lappend xs $x }
    set vs [pwlv $gp $xs]
    set F0 [pwlv [dict get $d f0] $vs]
    set O [pwlv [dict get $d out] $vs]
    set curves [dict create]
    foreach pm [patterns $n 0] {
        if {$pm == 0} { dict set curves 0 [list $F0 $O]; continue }
        if {![dict exists $d on $pm]} { die "$file: no 'on $pm' line (patterns: [patterns $n 0])" }
        set I [pwlv [dict get $d on $pm] $vs]
        dict set curves $pm [list [lmap f $F0 i $I {expr {$f - $i}}] $O]
    }
    set r [sample $vs $curves $n $vdd]
    set t [tally [list $r] [monotony $vs $curves $n $vdd] $keys]
    lassign [verdict $t] ok txt
    set name [file rootname [file tail $file]]
    puts "IGDAR mc $name [expr {$ok ? {PASS} : {FAIL}}] [dict get $d cond]: $txt, g_hh [pct [dict get $r ghh]], I_v [format %.2f [expr {[dict get $r iv] * 1e6}]] uA, inverter [format %.3f [dict get $r olo]] V (low Y) / [format %.3f [dict get $r ohi]] V (high Y) ([string map [list $::root/ {}] [file normalize $file]])"
    return $ok
}

# ---------------------------------------------------------------- main
proc mc::main {argv} {
    igdar::env_check
    igdar::load_registry
    ndr_procs
    set cmd [lindex $argv 0]
    set a [lrange $argv 1 end]
    switch -- $cmd {
        list   { puts [join [cells] \n] }
        conds  { puts [join [dict keys $mc::conds] \n] }
        claims {
            if {[lindex $a 0] ni [cells]} { die "claims: '[lindex $a 0]' is not an NDR cell (have: [cells])" }
            puts [join [claims [lindex $a 0]] \n]
        }
        run {
            if {[llength $a] < 4} { die "usage: mc.tcl run CELL COND,COND.. N DIR ?-pex FILE? ?-full? ?-keep?" }
            lassign $a cell conds n dir
            if {$cell ni [cells]} { die "run: '$cell' is not an NDR cell (have: [cells])" }
            run $cell $conds $n $dir {*}[lrange $a 4 end]
        }
        groups {
            lassign $a cell which
            if {$cell ni [cells]} { die "groups: '$cell' is not an NDR cell (have: [cells])" }
            set cs [expr {$which eq "claimed" ? [claims $cell] : [conds_of $cell]}]
            set g [dict create]
            foreach c $cs { dict lappend g [deckkey $c] $c }
            dict for {l x} $g { puts "$l:[join $x ,]" }
        }
        check {
            lassign $a dir cell opt
            if {$cell ni [cells]} { die "check: '$cell' is not an NDR cell (have: [cells])" }
            if {$opt ni {"" -print}} { die "check: unknown option '$opt' (-print)" }
            check $dir $cell [expr {$opt eq "-print"}]
        }
        judge {
            if {[llength $a] != 1} { die "usage: mc.tcl judge CURVES-FILE" }
            judge [lindex $a 0]
        }
        report { uplevel #0 [list source [file join $::root char mc_report.tcl]]; report {*}$a }
        devices { devices {*}$a }
        default { die "unknown command '$cmd' (list conds claims groups run check judge devices report)" }
    }
}
if {[info script] eq $::argv0} { mc::main $argv }
