#!/usr/bin/env tclsh
# Monte Carlo of the MOS-NDR C-elements (issue 6): the kit's process and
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
#   tclsh char/mc.tcl check DIR CELL         CI verdict over CELL's claimed
#                                            conditions -> build/results/mc-CELL.result
#   tclsh char/mc.tcl devices DIR N           single-device spread (process, mismatch)
#   tclsh char/mc.tcl report DIR ?-jobs J?   reports/mc.md, histograms in build/reports/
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

namespace eval mc {
    # name -> {lib SECTION vdd V kind pm|mm}; pm = the kit's `mc` section
    # (process) with MC_MM_SWITCH=1 added (mismatch); mm = CORNER_mm (mismatch)
    variable conds {
        mc_3v00    {lib mc    vdd 3.0 kind pm}
        mc_3v30    {lib mc    vdd 3.3 kind pm}
        mc_3v60    {lib mc    vdd 3.6 kind pm}
        ss_mm_3v00 {lib ss_mm vdd 3.0 kind mm}
        ss_mm_3v60 {lib ss_mm vdd 3.6 kind mm}
        ff_mm_3v00 {lib ff_mm vdd 3.0 kind mm}
        ff_mm_3v60 {lib ff_mm vdd 3.6 kind mm}
        sf_mm_3v00 {lib sf_mm vdd 3.0 kind mm}
        sf_mm_3v60 {lib sf_mm vdd 3.6 kind mm}
        fs_mm_3v00 {lib fs_mm vdd 3.0 kind mm}
        fs_mm_3v60 {lib fs_mm vdd 3.6 kind mm}
    }
    variable temp 25          ;# C, as reports/ndr.md
    # V(Y) grid: 0.1 V steps to 0.2 V, 0.025 V to 2.0 V (the NDR peak, valley and
    # the held-low levels lie there), 0.1 V to VDD (only the high levels)
    variable grid {0.2 0.1 2.0 0.025 0.1}
    variable chunk 20         ;# instances per parse (ngspice's setup and Newton
                              ;# iterations grow faster than linearly with them)
    variable load igdar__inv_1
    variable level 0.10       ;# inverter output within 10 % of VDD of its rail
    variable monotol 1e-9     ;# A: F_Q above F_P (P in Q) by more is a violation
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
proc mc::cells {} {
    lmap c $::igdar::order {expr {[igdar::cell $c seq] eq "ndr" ? $c : [continue]}}
}
# -claim {COND ...} in cell.tcl; without it the cell claims every condition
proc mc::claims {cell} {
    variable conds
    set o [dict get $::igdar::cells $cell]
    if {![dict exists $o claim]} { return [dict keys $conds] }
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
proc mc::grid_pwl {} {
    variable grid
    lassign $grid v1 s1 v2 s2 s3
    set x1 [expr {round($v1 / $s1)}]; set x2 [expr {$x1 + round(($v2 - $v1) / $s2)}]
    return [list 0 0 $x1 $v1 $x2 $v2 [expr {$x2 + 100}] [expr {$v2 + 100 * $s3}]]
}
proc mc::grid_end {vdd} {
    variable grid
    set p [grid_pwl]
    set k [expr {($vdd - [lindex $grid 2]) / [lindex $grid 4]}]
    if {abs($k - round($k)) > 1e-6} { die "VDD $vdd is not on the grid above [lindex $grid 2] V" }
    return [expr {[lindex $p 4] + round($k)}]
}
# One deck for the conditions CONDS of one model section (they differ in VDD
# only, set by alter): chunk k = `setseed; mc_source` then, per supply, one DC
# sweep per pattern.  Returns {deck-text inputs}.
proc mc::deck {cell conds pex m nchunks full dir} {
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
    # Y forced through the ammeters by ysw = the grid as a function of the swept x
    append d "Vdd vdd 0 $vdd0\nVx x 0 0\nBsw ysw 0 V = pwl(v(x), [join [grid_pwl] {, }])\n"
    foreach p $ins { append d "VG$p g$p 0 $vdd0\n" }
    set vecs {}
    for {set i 1} {$i <= $m} {incr i} {
        set map [dict create VPWR vdd VGND 0 VPB vdd VNB 0 $out y$i]
        foreach p $ins { dict set map $p g$p }
        append d "VY$i ysw y$i 0\n" [igdar::inst_line c$i $cell $pex $map] "\n"
        append d [igdar::inst_line l$i $load $lpex [dict create VPWR vdd VGND 0 VPB vdd VNB 0 A y$i Y o$i]] "\n"
        lappend vecs i(vy$i) v(o$i)
    }
    set vecs [linsert $vecs 0 v(ysw)]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    set n [llength $ins]
    for {set k 0} {$k < $nchunks} {incr k} {
        append d "setseed [seed [lindex $conds 0] $k]\nmc_source\n"
        set vi 0
        foreach cd $conds {
            set vdd [dict get [cond $cd] vdd]
            append d "alter vdd = $vdd\n"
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
    variable grid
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
    foreach c $conds {
        if {[dict get [cond $c] lib] ne $lib} { die "run: $c is not of model section $lib (one deck per section)" }
    }
    if {![string is integer -strict $n] || $n < 1} { die "run: sample count '$n' is not a positive integer" }
    if {![file exists $pex]} { die "no extracted netlist $pex (make layout-$cell)" }
    set m [expr {min($n, $chunk)}]
    set nch [expr {($n + $m - 1) / $m}]
    set wd [file normalize [file join $dir $cell $lib]]
    file delete -force $wd
    file mkdir $wd
    foreach c $conds { file delete [file join $dir $cell $c.sum] [file join $dir $cell $c.samples] }
    lassign [deck $cell $conds $pex $m $nch $full $wd] txt ins
    set nin [llength $ins]
    igdar::spit [file join $wd deck.cir] $txt
    set t0 [clock milliseconds]
    set tstart [clock seconds]
    set ::env(OMP_NUM_THREADS) 1
    # in the deck's directory: ngspice writes bsim4v5.out (model checks) there
    set here [pwd]; cd $wd
    set st [catch {exec ngspice -b deck.cir > ngspice.log 2>@1} err]
    cd $here
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log [igdar::slurp [file join $wd ngspice.log]]
    if {[string first "Total analysis time" $log] < 0} {
        die "ngspice did not complete $cell $lib (see [file join $wd ngspice.log]): [string range $err 0 200]"
    }
    set keys {ip vp iv vv glo gset ghh mlo mhi olo ohi}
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
                if {![file exists $f]} { die "missing $f (see [file join $wd ngspice.log])" }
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
        set nf 0; set why [dict create]
        foreach r $rows {
            if {[llength [dict get $r fails]]} { incr nf }
            foreach f [dict get $r fails] { dict incr why $f }
        }
        set sum [dict create cell $cell cond $cd lib $lib kind [dict get [cond $cd] kind] vdd $vdd \
                     n [llength $rows] fail $nf why $why chunk $m chunks $nch inputs $nin \
                     patterns [llength [patterns $nin 0]] full $full patterns_full [llength [patterns $nin 1]] \
                     seeds [list [seed [lindex $conds 0] 0] [seed [lindex $conds 0] [expr {$nch - 1}]]] \
                     deck $conds mono $mono secs [expr {$secs / [llength $conds]}] pex $pex tstart $tstart tend [clock seconds] \
                     yield_lb [yield_lb [llength $rows] $nf]]
        foreach k $keys { dict set sum st_$k [stats [lmap r $rows {dict get $r $k}]] }
        igdar::spit [file join $dir $cell $cd.sum] "$sum\n"
        set g [dict get $sum st_glo]; set s [dict get $sum st_gset]
        puts "IGDAR mc-run $cell $cd: [llength $rows] samples, $nf failing[expr {$nf ? " ([join [lmap {k v} $why {string cat $k = $v}] {, }])" : ""}],\
 g_lo min [pct [dict get $g min]], g_set min [pct [dict get $s min]]"
    }
    puts "IGDAR mc-run $cell deck $lib ([join $conds {, }]): [format %.1f $secs] s"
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
        igdar::spit [file join $wd $what.cir] $d
        set here [pwd]; cd $wd
        catch {exec ngspice -b $what.cir > $what.log 2>@1}
        cd $here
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
proc mc::check {dir cell} {
    set cl [claims $cell]
    set ok 1; set parts {}
    foreach c $cl {
        set s [readsum [file join $dir $cell $c.sum]]
        if {$s eq ""} { set ok 0; lappend parts "$c: not run"; continue }
        lassign [verdict $s] v txt
        if {!$v} { set ok 0 }
        lappend parts "$c [expr {$v ? {pass} : {FAIL}}]: $txt"
    }
    if {![llength $cl]} { set ok 0; lappend parts "the cell claims no condition" }
    set unc [lmap c [dict keys $mc::conds] {expr {$c in $cl ? [continue] : $c}}]
    set det "Monte Carlo, claimed [llength $cl] conditions: [join $parts { | }]"
    if {[llength $unc]} { append det " | not claimed (FAIL-known, make mc): [join $unc {, }]" }
    return [igdar::result mc $cell $ok $det]
}

# ---------------------------------------------------------------- report
proc mc::hist {name title xs bins} {
    set xs [lmap x $xs {expr {$x eq "" ? [continue] : $x}}]
    if {![llength $xs]} return
    # x range: the data and 0, on whole percent
    set lo [expr {floor(100 * min(0, [tcl::mathfunc::min {*}$xs])) / 100.0 - 0.01}]
    set hi [expr {ceil(100 * max(0, [tcl::mathfunc::max {*}$xs])) / 100.0 + 0.01}]
    set w [expr {($hi - $lo) / double($bins)}]
    set cnt [lrepeat $bins 0]
    foreach x $xs {
        set b [expr {int(floor(($x - $lo) / $w))}]
        set b [expr {max(0, min($bins - 1, $b))}]
        lset cnt $b [expr {[lindex $cnt $b] + 1}]
    }
    set ym [tcl::mathfunc::max {*}$cnt]
    set ym [expr {max(5, int(ceil($ym * 1.15 / 5.0)) * 5)}]
    set s "size 480 320\ntitle [string toupper $title]\nxlabel MARGIN %\nylabel SAMPLES\n"
    append s "xrange [expr {100 * $lo}] [expr {100 * $hi}]\nxticks [expr {max(1, round(100 * ($hi - $lo) / 6.0))}]\n"
    append s "yrange 0 $ym\nyticks [expr {max(1, $ym / 5)}]\nvline 0 200 0 0\n"
    append s "series 0 0 200 2 [string toupper [file tail $name]]\n"
    set x $lo
    foreach c $cnt {
        set x1 [expr {$x + $w}]
        append s "[expr {100 * $x}] $c\n[expr {100 * $x1}] $c\n"
        set x $x1
    }
    set spec [file join $::root build mc plot_[file tail $name].txt]
    file mkdir [file dirname $spec]
    igdar::spit $spec $s
    catch {exec python3 [file join $::root scripts pngplot.py] $spec $name.png 2>@1}
}
proc mc::report {dir args} {
    variable conds
    set jobs ""
    foreach {k v} $args { if {$k eq "-jobs"} { set jobs $v } }
    set plots [file join $::root build reports]
    file mkdir $plots
    set cells [cells]
    set o "# Monte Carlo of the MOS-NDR C-elements\n\n"
    append o "Generated by `make mc` (`char/mc.tcl`) from `$dir/`; histograms in `build/reports/mc_*.png`\n(not committed). Do not edit by hand.\n\n"
    append o "## What the kit provides for g5v0d10v5\n\n"
    append o "- Mismatch (`*_mm` sections, `MC_MM_SWITCH=1`): a per-instance Vth shift only, sigma\n"
    append o "  8.2 mV/sqrt(W L) (NMOS) and 12 mV/sqrt(W L) (PMOS, marked \"estimated\" in the kit), W L in um2;\n"
    append o "  the tox mismatch term is commented out. 0.42/1.0 input PMOS: 18.5 mV; 0.42/0.5 inverter NMOS: 17.9 mV.\n"
    append o "- Process (`mc` section, `MC_PR_SWITCH=1`): for these devices only global CD (`sw_polycd` 1.5 nm,\n"
    append o "  `sw_activecd` 5 nm) and junction capacitance vary; the per-device `sw_vth0_*_g5v0d10v5_mc` spreads\n"
    append o "  exist only as comments (`vary ... std=0.010/0.02`) and stay 0, tox, mobility and vsat do not vary.\n"
    append o "  The `mc` section has no mismatch (`MC_MM_SWITCH=0`); the process + mismatch conditions below load\n"
    append o "  it and set `.param MC_MM_SWITCH=1` after it (checked: instances then differ). Measured spread of\n"
    append o "  the device currents under that process draw:\n\n"
    set dv [readsum [file join $dir devices.sum]]
    if {$dv ne ""} {
        append o "| spread of Id at abs(Vgs) = abs(Vds) = 3.3 V, tt, [set mc::temp] C | NMOS 0.42/0.5 | PMOS 0.42/1.0 |\n|---|---|---|\n"
        foreach {w lab} {process "process (`mc`), one device per draw" mismatch "mismatch (`tt_mm`), instances of one parse"} {
            set x [dict get $dv $w]
            append o "| $lab, n = [dict get $x nmos n] | mean [format %.1f [expr {1e6 * [dict get $x nmos mean]}]] uA, sigma [format %.2f [expr {100 * [dict get $x nmos sd] / [dict get $x nmos mean]}]] % |"
            append o " mean [format %.1f [expr {1e6 * [dict get $x pmos mean]}]] uA, sigma [format %.2f [expr {100 * [dict get $x pmos sd] / [dict get $x pmos mean]}]] % |\n"
        }
        append o "\nFor comparison the corners move these currents by -13 .. +14 % (ss/ff, reports/ndr.md): the kit's\n"
        append o "process Monte Carlo spans a small part of its corner box, hence the mismatch runs at the four corners.\n\n"
    } else {
        append o "(no device data: run `tclsh char/mc.tcl devices $dir 200`)\n\n"
    }
    append o "## Method\n\n"
    append o "Magic R+C netlists (`build/cells/<cell>/<cell>_pex.spice`), one extracted igdar__inv_1 on Y per\n"
    append o "sample, [set mc::temp] C. One deck per cell and condition, models loaded once; the deck holds [set mc::chunk]\n"
    lassign $mc::grid g1 s1 g2 s2 s3
    append o "instances (one chunk), each with its own 0 V ammeter on Y, all forced by one source swept 0..VDD\n"
    append o "(steps $s1 V to $g1 V, $s2 V to $g2 V, $s3 V above); `setseed S; mc_source` redraws the next chunk (a new\n"
    append o "process draw and new mismatch).\n"
    append o "Per chunk the input patterns k = 0, 1, N-1, N are swept (k = 2..N-2 follow: see monotony); the first\n"
    append o "chunk of each deck sweeps all 2^N patterns and checks that F only falls as inputs turn on.\n"
    append o "Definitions as in `reports/ndr.md` (gap margins, fractions of the sample's own Ip):\n\n"
    append o "- a sample **fails** if any of: k = 0 has a high stable state (reset); k = N has a low one (set); a\n"
    append o "  partial pattern (1..N-1 of N inputs changed, from either state) lacks its low (hold-low) or high\n"
    append o "  (hold-high) state; the inverter on Y is not within 10 % of VDD of its rail at a required state (level).\n"
    append o "- g_lo: hold-low margin against the peak, worst partial pattern; g_set: set margin (all on) against\n"
    append o "  the peak; g_hh: hold-high margin against the valley, worst partial pattern; Iv: the valley current\n"
    append o "  with every input off (reset needs Iv > 0; it is the only pull-down near the valley).\n"
    append o "- sigma columns: mean / sigma of the margin (its distance from 0 in standard deviations).\n"
    append o "- yield: one-sided 95 % lower bound (Clopper-Pearson; 0 failures in n -> 0.05^(1/n) ~ 1 - 3/n).\n\n"
    set tot 0.0; set n0 1e99; set n1 0
    set sums [dict create]
    foreach cell $cells {
        foreach c [dict keys $conds] {
            set s [readsum [file join $dir $cell $c.sum]]
            if {$s eq ""} continue
            dict set sums [list $cell $c] $s
            set tot [expr {$tot + [dict get $s secs]}]
            set n1 [expr {max($n1, [dict get $s tend])}]
            set n0 [expr {min($n0, [dict get $s tstart])}]
        }
    }
    if {![dict size $sums]} { die "report: no results under $dir" }
    append o "## Benchmark\n\n"
    append o "[dict size $sums] decks, [format %.1f [expr {$tot / 60}]] deck-minutes (each deck one ngspice process, one thread),\n"
    append o "[format %.1f [expr {($n1 - $n0) / 60.0}]] min from the first deck's start to the last one's end"
    append o "[expr {$jobs ne "" ? " with `make -j$jobs`" : ""}] on a machine with [exec nproc] cores (shared).\n\n"
    append o "## Verdicts\n\n"
    append o "| cell | condition | claimed | samples | failing | why (samples) | yield, 95 % lower bound | monotone | verdict |\n"
    append o "|---|---|---|---|---|---|---|---|---|\n"
    set known {}; set claimedbad {}
    set mt "## Margins\n\nIn % of the sample's own Ip (Iv in nA): min / mean / sigma, then mean/sigma (the distance of the\n"
    append mt "mean from failure in sigmas). The worst-case margin in sigmas per row is the smallest of the three.\n\n"
    append mt "| cell | condition | g_lo hold-low (peak) | sigmas | g_set set (peak) | sigmas | g_hh hold-high (valley) | sigmas | worst, sigmas | Iv reset (valley) nA |\n"
    append mt "|---|---|---|---|---|---|---|---|---|---|\n"
    set f1 {x {expr {$x eq "" ? "-" : [format %.1f [expr {100.0 * $x}]]}}}
    set zz {d {expr {![dict exists $d z] ? "-" : ([dict get $d z] eq "inf" ? "inf" : [format %.1f [dict get $d z]])}}}
    foreach cell $cells {
        set cl [claims $cell]
        foreach c [dict keys $conds] {
            set isc [expr {$c in $cl}]
            if {![dict exists $sums [list $cell $c]]} {
                append o "| $cell | $c | [expr {$isc ? {yes} : {no}}] | not run | | | | | |\n"
                continue
            }
            set s [dict get $sums [list $cell $c]]
            lassign [verdict $s] ok txt
            set v [expr {$ok ? ($isc ? "pass" : "pass (not claimed)") : ($isc ? "**FAIL**" : "FAIL-known")}]
            if {!$ok && !$isc} { lappend known "$cell $c: $txt" }
            if {!$ok && $isc} { lappend claimedbad "$cell $c: $txt" }
            set why [join [lmap {k x} [dict get $s why] {string cat $k " " $x}] ", "]
            append o "| $cell | $c | [expr {$isc ? {yes} : {no}}] | [dict get $s n] | [dict get $s fail] | $why |"
            append o " [format %.2f [expr {100 * [dict get $s yield_lb]}]] % | [expr {[dict get $s mono] <= $mc::monotol ? "yes" : "NO"}] | $v |\n"
            append mt "| $cell | $c |"
            set worst 1e99
            foreach k {glo gset ghh} {
                set d [dict get $s st_$k]
                if {![dict get $d n]} { append mt " - | - |"; continue }
                append mt " [apply $f1 [dict get $d min]] / [apply $f1 [dict get $d mean]] / [apply $f1 [dict get $d sd]] | [apply $zz $d] |"
                if {[dict get $d z] ne "inf"} { set worst [expr {min($worst, [dict get $d z])}] }
            }
            set iv [dict get $s st_iv]
            append mt " [expr {$worst < 1e99 ? [format %.1f $worst] : "-"}] |"
            append mt " [expr {[dict get $iv n] ? "[format %.3g [expr {1e9 * [dict get $iv min]}]] / [format %.3g [expr {1e9 * [dict get $iv mean]}]] / [format %.3g [expr {1e9 * [dict get $iv sd]}]]" : "-"}] |\n"
            set short [string map {igdar__ndrc C igdar__ndrct CT _1 ""} $cell]
            set cols {chunk inst ip vp iv vv glo gset ghh mlo mhi olo ohi}
            foreach {k lab} {glo hold-low gset set} {
                set xs {}
                foreach l [lrange [split [string trim [igdar::slurp [file join $dir $cell $c.samples]]] \n] 1 end] {
                    set x [lindex $l [lsearch $cols $k]]
                    if {$x ne "-"} { lappend xs $x }
                }
                hist [file join $plots mc_${short}_${c}_$k] "$short $c $lab" $xs 40
            }
        }
    }
    append o "\n$mt"
    append o "\nEvery sample: `$dir/<cell>/<condition>.samples` (also the formula margins m_lo, m_hi).\n\n"
    append o "## Claims and known failures\n\n"
    foreach cell $cells {
        set cl [claims $cell]
        set all [dict keys $conds]
        append o "- $cell claims [expr {[llength $cl] == [llength $all] ? "every condition" : [join $cl {, }]}]\n"
    }
    append o "\n"
    if {[llength $claimedbad]} {
        append o "Claimed conditions that FAIL (a defect: the CI check must fail on these):\n\n"
        foreach k $claimedbad { append o "- $k\n" }
        append o "\n"
    }
    if {[llength $known]} {
        append o "FAIL-known (not claimed; the physics of the cell, see reports/ndr.md):\n\n"
        foreach k $known { append o "- $k\n" }
        append o "\n"
    }
    append o "Histograms: `build/reports/mc_<C>_<condition>_hold-low.png` / `_set.png` (x: margin in %, 0 marked red).\n"
    igdar::spit [file join $::root reports mc.md] $o
    puts "IGDAR mc-report all PASS reports/mc.md ([dict size $sums] decks)"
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
            set cs [expr {$which eq "claimed" ? [claims $cell] : [dict keys $mc::conds]}]
            set g [dict create]
            foreach c $cs { dict lappend g [dict get [cond $c] lib] $c }
            dict for {l x} $g { puts "$l:[join $x ,]" }
        }
        check {
            lassign $a dir cell
            if {$cell ni [cells]} { die "check: '$cell' is not an NDR cell (have: [cells])" }
            check $dir $cell
        }
        report { report {*}$a }
        devices { devices {*}$a }
        default { die "unknown command '$cmd' (list conds claims run check report)" }
    }
}
if {[info script] eq $::argv0} { mc::main $argv }
