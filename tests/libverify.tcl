#!/usr/bin/env tclsh
# The independent Liberty check: every entry of one cell's Liberty group is
# re-measured on the cell's extracted netlist with a stimulus and a measurement
# of its own, read off the Liberty file itself (units, thresholds, slew derate,
# templates, index values, functions, statetables, latch groups); nothing of the
# characteriser (char/liberty.tcl, char/libcheck.tcl) is sourced or called.
#   - timing groups: related_pin, timing_sense and timing_type against the cell's
#     function / statetable / latch groups (a sequence of input vectors that makes
#     the stated sense true, the other inputs settled > 10 x the cell's delay
#     before the edge and the output checked flat); cell_rise/fall and
#     rise/fall_transition at the smallest, a middle and the largest index pair
#     of every table (ci mode: the middle pair of one arc per timing type), the
#     input ramp built from the declared slew thresholds and derate, delays and
#     transitions read at the declared thresholds on the real output edge;
#   - every input pin's capacitance in every state of the other inputs;
#   - setup/hold groups by bisection at the slew corners of their tables;
#   - function, statetable and latch groups: a walk over every input vector,
#     arriving in each from each stored state;
#   - max_transition / max_capacitance of every output against its tables.
# Decks per cell and corner, each loading the models once and holding many
# benches: one per class of table point (smallest, middle, largest index pair:
# each with the time step its fastest edge needs), one for the capacitances and
# the function walk, one per setup/hold item (its bisection reruns the
# transient inside ngspice). The models are the kit's section with its FET file
# cut to the two g5v0d10v5 devices (igdar::models: ~0.2 s a load instead of ~4 s).
#   tclsh tests/libverify.tcl check CORNER CELL ?-lib FILE? ?-mode full|ci?
#         ?-only PATTERNS? ?-print? ?-tag NAME?
#       -> build/results/libverify-CORNER-CELL.result (with -print or -lib: the
#          verdict line only); every compared entry in build/libverify/TAG/CELL.txt
#   tclsh tests/libverify.tcl flat FILE
#       the settle verdict alone on a made-up output waveform (its gate cases)
# With IGDAR_LV_FULLMODELS set the decks load the kit's whole model section
# instead of its FET cut (igdar::models), to show both give the same numbers.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
source [file join $::root tests liberty_read.tcl]

namespace eval lv {
    # delays, input capacitances and setup/hold: the specification's Liberty
    # re-simulation tolerance (resim_tol, 10 %, section 9)
    variable delay_tol [igdar::spec resim_tol]
    variable cap_tol [igdar::spec resim_tol]
    variable cons_tol [igdar::spec resim_tol]
    # transitions: 15 % (an edge's slope is read over a third of the swing, so
    # it carries more of the simulator's step error than a delay does)
    variable tran_tol 0.15
    # delays near zero have no relative scale: their 10 % is taken of at least
    # 0.05 ns, the library's smallest input slew (5 ps)
    variable time_floor 0.05
    # setup/hold near zero: 10 % of at least 0.1 ns (10 ps): the bench's own
    # step moves a near-zero constraint by up to 5 ps (0.05 against 0.002 ns
    # steps, drlatch at tt) and its bisection resolves ~1.5 ps
    variable cons_floor 0.1
    # the output counts as settled before an edge when it moved by at most 1 %
    # of VDD over the last quarter of the settle time
    variable flat_tol 0.01
    # the settle time before a timing edge: this many times the cell's largest
    # delay at the library's smallest input slew (the slew every input but the
    # measured one moves with), at least 2 ns
    variable settle_x 10.0
    # bisection steps of a setup/hold search (its range / 2^13: ~1.5 ps at
    # the largest slews)
    variable bisect_n 13
    variable report {}
    variable fails {}
    variable only {*}
    variable secs {}
}

# ---------------------------------------------------------------- Liberty
# Library-level facts: units, thresholds, derate, templates, limits. Every
# attribute the measurement needs must be in the file (never assumed).
proc lv::lib_info {L} {
    set info [dict create]
    set tu [libr::attr $L time_unit]
    if {![regexp {^\s*([0-9.]+)\s*(fs|ps|ns|us|ms|s)\s*$} $tu -> m u]} { error "library: time_unit '$tu' not understood" }
    dict set info t_ns [expr {$m * [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3 ms 1e6 s 1e9} $u]}]
    set cu [libr::cattr $L capacitive_load_unit]
    if {[llength $cu] != 2 || ![string is double -strict [lindex $cu 0]] || [string tolower [lindex $cu 1]] ni {ff pf nf}} {
        error "library: capacitive_load_unit ($cu) not understood"
    }
    dict set info c_pf [expr {[lindex $cu 0] * [dict get {ff 1e-3 pf 1.0 nf 1e3} [string tolower [lindex $cu 1]]]}]
    set vu [libr::attr $L voltage_unit]
    if {![regexp {^\s*([0-9.]+)\s*(mV|V)\s*$} $vu -> m u]} { error "library: voltage_unit '$vu' not understood" }
    dict set info v_v [expr {$m * ($u eq "mV" ? 1e-3 : 1.0)}]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature} {
        set v [libr::attr $L $k]
        if {![string is double -strict $v]} { error "library: no $k (the check reads it from the file, it assumes none)" }
        dict set info $k $v
    }
    foreach k {default_max_transition default_max_capacitance} { dict set info $k [libr::attr $L $k] }
    set tpl [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach g [libr::groups $L $kind] {
            set vars {}; set idx {}
            foreach n {1 2 3} {
                set v [libr::attr $g variable_$n]
                if {$v eq ""} break
                lappend vars $v
                lappend idx [libr::numbers [lindex [libr::cattr $g index_$n] 0]]
            }
            dict set tpl [libr::arg $g] [dict create vars $vars idx $idx]
        }
    }
    dict set info templates $tpl
    # the library's input slews: every index of input_net_transition
    set slews {}
    dict for {n t} $tpl {
        foreach v [dict get $t vars] i [dict get $t idx] { if {$v eq "input_net_transition"} { lappend slews {*}$i } }
    }
    if {![llength $slews]} { error "library: no table template indexes input_net_transition" }
    dict set info slews [lsort -real -unique $slews]
    return $info
}

# A table group as {slews loads values}: values(slew index)(load index), the
# index values in the library's units; a constraint table as {rel con values}.
proc lv::table {info g} {
    set tn [libr::arg $g]
    set m [libr::matrix $g]
    if {$tn eq "scalar"} { return [list {} {} $m] }
    if {![dict exists $info templates $tn]} { error "[lindex $g 1] uses template $tn, which the library does not declare" }
    set t [dict get $info templates $tn]
    set vars [dict get $t vars]
    set idx [dict get $t idx]
    foreach n {1 2 3} {
        set own [libr::cattr $g index_$n]
        if {$own ne ""} { lset idx [expr {$n - 1}] [libr::numbers [lindex $own 0]] }
    }
    if {[llength $vars] == 1} {
        # one variable: a single row
        set m [list [lindex $m 0]]
        set vars [list [lindex $vars 0] none]
        lappend idx {0}
        set m [lmap x [lindex $m 0] {list $x}]
    }
    lassign $vars v1 v2
    lassign $idx i1 i2
    if {[llength $m] != [llength $i1] || [llength [lindex $m 0]] != [llength $i2]} {
        error "[lindex $g 1] ($tn): [llength $m] x [llength [lindex $m 0]] values for a [llength $i1] x [llength $i2] template"
    }
    # put the input (or related pin) slew first
    if {$v1 in {total_output_net_capacitance constrained_pin_transition}} {
        set mt {}
        for {set j 0} {$j < [llength $i2]} {incr j} { lappend mt [lmap r $m {lindex $r $j}] }
        return [list $i2 $i1 $mt]
    }
    return [list $i1 $i2 $m]
}

# ---------------------------------------------------------------- boolean
# Liberty boolean expressions: ! and postfix ' (not), & * and juxtaposition
# (and), | + (or), ^ (xor), parentheses, 0 and 1. Parsed to a tree once.
proc lv::bparse {s} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\].]*|[01]|[!'&*|+^()]} $s]
    if {[join $toks ""] ne [string map {" " "" "\t" ""} $s]} { error "function '$s': characters the check does not read" }
    set i 0
    set t [bor $toks i]
    if {$i != [llength $toks]} { error "function '$s': unexpected '[lindex $toks $i]'" }
    return $t
}
proc lv::bor {toks iv} {
    upvar $iv i
    set a [bxor $toks i]
    while {[lindex $toks $i] in {| +}} { incr i; set a [list or $a [bxor $toks i]] }
    return $a
}
proc lv::bxor {toks iv} {
    upvar $iv i
    set a [band $toks i]
    while {[lindex $toks $i] eq "^"} { incr i; set a [list xor $a [band $toks i]] }
    return $a
}
proc lv::band {toks iv} {
    upvar $iv i
    set a [bnot $toks i]
    while {1} {
        set t [lindex $toks $i]
        if {$t in {& *}} { incr i; set a [list and $a [bnot $toks i]]; continue }
        # juxtaposition is an and
        if {$t ne "" && $t ni {| + ^ )}} { set a [list and $a [bnot $toks i]]; continue }
        return $a
    }
}
proc lv::bnot {toks iv} {
    upvar $iv i
    set t [lindex $toks $i]
    if {$t eq "!"} { incr i; return [list not [bnot $toks i]] }
    if {$t eq "("} {
        incr i
        set a [bor $toks i]
        if {[lindex $toks $i] ne ")"} { error "function: '(' not closed" }
        incr i
    } elseif {$t in {0 1}} {
        incr i; set a [list const $t]
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr i; set a [list var $t]
    } else {
        error "function: '$t' where an operand should stand"
    }
    while {[lindex $toks $i] eq "'"} { incr i; set a [list not $a] }
    return $a
}
proc lv::beval {t vals} {
    switch [lindex $t 0] {
        const { return [lindex $t 1] }
        var {
            set n [lindex $t 1]
            if {![dict exists $vals $n]} { error "function names '$n', which is no pin or state of the cell" }
            return [dict get $vals $n]
        }
        not { return [expr {![beval [lindex $t 1] $vals]}] }
        and { return [expr {[beval [lindex $t 1] $vals] && [beval [lindex $t 2] $vals]}] }
        or  { return [expr {[beval [lindex $t 1] $vals] || [beval [lindex $t 2] $vals]}] }
        xor { return [expr {[beval [lindex $t 1] $vals] ^ [beval [lindex $t 2] $vals]}] }
    }
}

# ---------------------------------------------------------------- the cell
# What the Liberty says of one cell: input and output pins, the state of its
# latch groups and statetable, each output's function. Returns a dict.
proc lv::cell_model {C bias} {
    set m [dict create ins {} outs {} bias $bias states {} latches {} st {} func {} pins [dict create]]
    foreach p [libr::groups $C pin] {
        set n [libr::arg $p]
        set d [libr::attr $p direction]
        dict set m pins $n $p
        if {$d eq "input"} {
            if {$n ne $bias} { dict lappend m ins $n }
        } elseif {$d eq "output"} {
            dict lappend m outs $n
        } elseif {$d ne ""} {
            error "pin $n: direction $d is not checked (input and output only)"
        }
    }
    foreach l [libr::groups $C latch] {
        lassign [lindex $l 2] q qn
        set la [dict create var $q nvar $qn]
        foreach k {enable data_in clear preset} {
            set e [libr::attr $l $k]
            dict set la $k [expr {$e eq "" ? "" : [bparse $e]}]
        }
        if {[dict get $la enable] eq "" || [dict get $la data_in] eq ""} { error "latch ($q): no enable or data_in" }
        dict lappend m latches $la
        dict lappend m states $q
    }
    foreach g {ff ff_bank latch_bank} {
        if {[llength [libr::groups $C $g]]} { error "$g groups are not checked by this check" }
    }
    set sts [libr::groups $C statetable]
    if {[llength $sts] > 1} { error "more than one statetable" }
    if {[llength $sts]} {
        set s [lindex $sts 0]
        lassign [lindex $s 2] sin snodes
        set rows {}
        foreach r [split [libr::attr $s table] ,] {
            set r [string trim $r]
            if {$r eq ""} continue
            set parts [split $r :]
            if {[llength $parts] != 3} { error "statetable row '$r' is not INPUTS : STATE : NEXT" }
            lassign [lmap x $parts {string trim $x}] a b c
            set a [regexp -all -inline {\S+} $a]; set b [regexp -all -inline {\S+} $b]; set c [regexp -all -inline {\S+} $c]
            if {[llength $a] != [llength $sin] || [llength $b] != [llength $snodes] || [llength $c] != [llength $snodes]} {
                error "statetable row '$r' does not match its header ($sin : $snodes)"
            }
            foreach x $a { if {$x ni {H L -}} { error "statetable input symbol '$x' is not checked (H L -)" } }
            lappend rows [list $a $b $c]
        }
        dict set m st [dict create ins $sin nodes $snodes rows $rows]
        foreach n $snodes { dict lappend m states $n }
    }
    foreach o [dict get $m outs] {
        set p [dict get $m pins $o]
        set f [libr::attr $p function]
        set sf [libr::attr $p state_function]
        if {$f ne "" && $sf ne ""} { error "pin $o has both function and state_function" }
        set e [expr {$f ne "" ? $f : $sf}]
        dict set m func $o [expr {$e eq "" ? "" : [bparse $e]}]
        dict set m ftext $o $e
    }
    return $m
}

# the values a function can read: inputs, states and the latches' complements
proc lv::vals {m vec q} {
    set v [dict create]
    foreach p [dict get $m ins] b $vec { dict set v $p $b }
    foreach s [dict get $m states] b $q { dict set v $s $b }
    foreach la [dict get $m latches] {
        if {[dict get $la nvar] ne ""} { dict set v [dict get $la nvar] [expr {![dict get $v [dict get $la var]]}] }
    }
    return $v
}
# the next state after the inputs VEC from state Q (lists in dict order); X
# where a statetable row says X or no row matches
proc lv::next {m vec q} {
    set v [vals $m $vec $q]
    set out {}
    set k 0
    foreach la [dict get $m latches] {
        set cur [lindex $q $k]
        set n $cur
        if {[beval [dict get $la enable] $v]} { set n [beval [dict get $la data_in] $v] }
        if {[dict get $la clear] ne "" && [beval [dict get $la clear] $v]} { set n 0 }
        if {[dict get $la preset] ne "" && [beval [dict get $la preset] $v]} { set n 1 }
        lappend out $n
        incr k
    }
    set st [dict get $m st]
    if {[llength $st]} {
        set cur [lrange $q $k end]
        set res [lrepeat [llength $cur] X]
        foreach r [dict get $st rows] {
            lassign $r a b c
            set hit 1
            foreach p [dict get $st ins] sym $a {
                if {$sym eq "-"} continue
                if {![dict exists $v $p]} { error "statetable reads $p, which is no input of the cell" }
                if {[dict get $v $p] != ($sym eq "H")} { set hit 0; break }
            }
            if {!$hit} continue
            foreach sym $b x $cur { if {$sym ne "-" && $x != ($sym eq "H")} { set hit 0 } }
            if {!$hit} continue
            set res [lmap sym $c x $cur {expr {$sym eq "H" ? 1 : ($sym eq "L" ? 0 : ($sym eq "N" ? $x : "X"))}}]
            break
        }
        lappend out {*}$res
    }
    return $out
}
# output O's value with inputs VEC in state Q (X when the state is unknown)
proc lv::out {m o vec q} {
    if {"X" in $q} { return X }
    set f [dict get $m func $o]
    if {$f eq ""} { return X }
    return [beval $f [vals $m $vec $q]]
}
proc lv::bits {k n} {
    set s {}
    for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend s [expr {($k >> $b) & 1}] }
    return $s
}
proc lv::allvecs {n} {
    set o {}
    for {set k 0} {$k < (1 << $n)} {incr k} { lappend o [bits $k $n] }
    return $o
}
# every state Q stable under VEC (next(VEC, Q) = Q)
proc lv::stable {m vec} {
    set ns [llength [dict get $m states]]
    set o {}
    foreach q [allvecs $ns] { if {[next $m $vec $q] eq $q} { lappend o $q } }
    return $o
}
# a vector that sets state Q from every state ("" when none)
proc lv::forcing {m q} {
    set ns [llength [dict get $m states]]
    foreach v [allvecs [llength [dict get $m ins]]] {
        set ok 1
        foreach q0 [allvecs $ns] { if {[next $m $v $q0] ne $q} { set ok 0; break } }
        if {$ok} { return $v }
    }
    return ""
}
# the shortest walk of single-input changes from vector A to B along which
# state Q stays stable (A and B excluded from the result; "" when none)
proc lv::path {m a b q} {
    if {$a eq $b} { return [list] }
    set n [llength $a]
    set seen [dict create $a {}]
    set front [list $a]
    while {[llength $front]} {
        set nf {}
        foreach v $front {
            for {set k 0} {$k < $n} {incr k} {
                set w [lreplace $v $k $k [expr {![lindex $v $k]}]]
                if {[dict exists $seen $w]} continue
                if {$w ne $b && [next $m $w $q] ne $q} continue
                dict set seen $w [concat [dict get $seen $v] [list $w]]
                if {$w eq $b} { return [lrange [dict get $seen $w] 0 end-1] }
                lappend nf $w
            }
        }
        set front $nf
    }
    return NONE
}

# A sequence that shows output O switching in direction E (1 rise) when input R
# moves in direction DR: {force path setup trig q} (vectors; the state Q held at
# setup), or "" when the Liberty's cell has none.
proc lv::arc_seq {m o r dr e} {
    set ins [dict get $m ins]
    set ri [lsearch -exact $ins $r]
    if {$ri < 0} { return "" }
    set ns [llength [dict get $m states]]
    foreach v [allvecs [llength $ins]] {
        if {[lindex $v $ri] != !$dr} continue
        set trig [lreplace $v $ri $ri $dr]
        foreach q [expr {$ns ? [stable $m $v] : [list {}]}] {
            if {[out $m $o $v $q] ne [expr {!$e}]} continue
            set q2 [next $m $trig $q]
            if {"X" in $q2 || [next $m $trig $q2] ne $q2} continue
            if {[out $m $o $trig $q2] ne $e} continue
            if {!$ns} { return [list $v {} $v $trig $q] }
            set f [forcing $m $q]
            if {$f eq ""} continue
            set p [path $m $f $v $q]
            if {$p eq "NONE"} continue
            return [list $f $p $v $trig $q]
        }
    }
    return ""
}

# ---------------------------------------------------------------- reporting
# one compared entry: KEY, the Liberty's and the bench's value, the verdict,
# its label (a label of the gate libverify in tests/gates.tcl) and a detail
proc lv::note {key lib bench ok label detail} {
    variable report
    variable fails
    lappend report [list $key $lib $bench [expr {$ok ? "PASS" : "FAIL"}] $label $detail]
    if {!$ok} { lappend fails "$label: $key: $detail" }
}
proc lv::fmt {x} { return [expr {[string is double -strict $x] ? [format %.5g $x] : $x}] }
# a value against the bench within TOL of max(|bench|, FLOOR)
proc lv::judge {key kind lib bench tol floor unit} {
    set scale [expr {max(abs($bench), $floor)}]
    set dev [expr {($lib - $bench) / $scale}]
    set ok [expr {abs($dev) <= $tol + 1e-12}]
    set ratio [expr {abs($bench) > 1e-15 ? $lib / $bench : "-"}]
    set label ${kind}_[expr {$lib > $bench ? "high" : "low"}]
    if {$kind eq "constraint"} { set label constraint }
    note $key $lib $bench $ok $label "Liberty [fmt $lib] $unit, bench [fmt $bench] $unit ([expr {$ratio eq "-" ? "-" : [format x%.3f $ratio]}], [format %+.1f [expr {100 * $dev}]] % of [fmt $scale] $unit, limit [format %g [expr {100 * $tol}]] %)"
    return $ok
}

# ---------------------------------------------------------------- waveforms
proc lv::idx {ts t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return $lo
}
# the last crossing of LEVEL in direction DIR (1 up) in [A, B], "" when none
proc lv::cross {ts vs level dir a b} {
    set i [idx $ts $a]
    set j [idx $ts $b]
    set found ""
    for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
        set v0 [lindex $vs [expr {$k - 1}]]; set v1 [lindex $vs $k]
        if {($dir && $v0 < $level && $v1 >= $level) || (!$dir && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $ts [expr {$k - 1}]]; set t1 [lindex $ts $k]
            set found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}
proc lv::at {ts vs t} {
    set k [idx $ts $t]
    if {$k >= [llength $ts] - 1} { return [lindex $vs end] }
    set t0 [lindex $ts $k]; set t1 [lindex $ts [expr {$k + 1}]]
    set v0 [lindex $vs $k]; set v1 [lindex $vs [expr {$k + 1}]]
    if {$t1 <= $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
# {min max} of vs over [a, b]
proc lv::span {ts vs a b} {
    set lo [at $ts $vs $a]; set hi $lo
    set i [idx $ts $a]; set j [idx $ts $b]
    for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
        set v [lindex $vs $k]
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    set v [at $ts $vs $b]
    return [list [expr {min($lo, $v)}] [expr {max($hi, $v)}]]
}
proc lv::integrate {ts vs a b} {
    set s 0.0
    set i [idx $ts $a]; set j [idx $ts $b]
    for {set k [expr {$i + 1}]} {$k <= $j + 1 && $k < [llength $ts]} {incr k} {
        set t0 [lindex $ts [expr {$k - 1}]]; set t1 [lindex $ts $k]
        set x0 [expr {max($t0, $a)}]; set x1 [expr {min($t1, $b)}]
        if {$x1 <= $x0} continue
        set s [expr {$s + 0.5 * ([at $ts $vs $x0] + [at $ts $vs $x1]) * ($x1 - $x0)}]
    }
    return $s
}
# The settle verdict: the output moved by at most flat_tol of VDD over
# [A, B] (seconds). Returns {ok detail}.
proc lv::flat_verdict {ts vs a b vdd} {
    variable flat_tol
    lassign [span $ts $vs $a $b] lo hi
    set d [expr {($hi - $lo) / $vdd}]
    set ok [expr {$d <= $flat_tol + 1e-12}]
    return [list $ok "output moved [format %.2f [expr {100 * $d}]] % of VDD in the [format %.3g [expr {($b - $a) * 1e9}]] ns before the edge (limit [format %g [expr {100 * $flat_tol}]] %)"]
}

# ---------------------------------------------------------------- stimulus
# The full 0-100 % ramp (ns) of an input edge whose Liberty slew is SLEW (in the
# library's time unit): the time between the declared slew thresholds is SLEW x
# slew_derate_from_library, and the ramp is linear.
proc lv::ramp {info slew dir} {
    set rf [expr {$dir ? "rise" : "fall"}]
    set pct [expr {[dict get $info slew_upper_threshold_pct_$rf] - [dict get $info slew_lower_threshold_pct_$rf]}]
    if {$pct <= 0} { error "library: slew thresholds of the $rf edge do not rise ($pct %)" }
    return [expr {$slew * [dict get $info t_ns] * [dict get $info slew_derate_from_library] / ($pct / 100.0)}]
}
# when (ns after its start) a ramp of RAMP ns in direction DIR crosses PCT % of the swing
proc lv::ramp_at {ramp dir pct} {
    return [expr {$ramp * ($dir ? $pct : 100.0 - $pct) / 100.0}]
}

# the walk of the function check: single-input changes from a forcing vector
# that arrive in every input vector from every state it can be reached in.
# Returns a list of {vec state}: the vector applied and the state after it.
proc lv::settle_state {m v q} {
    for {set k 0} {$k < 4} {incr k} {
        set n [next $m $v $q]
        if {$n eq $q} { return $q }
        set q $n
    }
    return X
}
proc lv::walk {m} {
    set ins [dict get $m ins]
    set n [llength $ins]
    set ns [llength [dict get $m states]]
    if {!$ns} {
        # combinational: every vector once, in Gray order (single-input changes)
        set out {}
        for {set k 0} {$k < (1 << $n)} {incr k} {
            lappend out [list [bits [expr {$k ^ ($k >> 1)}] $n] {}]
        }
        return $out
    }
    # state-holding: arrive in every vector from every state a neighbour holds
    set start ""
    foreach q [allvecs $ns] { set f [forcing $m $q]; if {$f ne ""} { set start [list $f $q]; break } }
    if {$start eq ""} { error "no input vector sets the cell's state" }
    set done [dict create]
    set walk [list $start]
    set cur $start
    while {1} {
        # breadth-first over (vector, state) to the nearest arrival not seen yet
        set prev [dict create $cur {}]
        set front [list $cur]
        set goal ""
        while {[llength $front] && $goal eq ""} {
            set nf {}
            foreach node $front {
                lassign $node v q
                for {set k 0} {$k < $n} {incr k} {
                    set w [lreplace $v $k $k [expr {![lindex $v $k]}]]
                    set q2 [settle_state $m $w $q]
                    if {$q2 eq "X"} continue
                    set nn [list $w $q2]
                    if {![dict exists $done [list $w $q]]} { set goal [list $node $nn]; break }
                    if {[dict exists $prev $nn]} continue
                    dict set prev $nn $node
                    lappend nf $nn
                }
                if {$goal ne ""} break
            }
            set front $nf
        }
        if {$goal eq ""} break
        lassign $goal last nn
        set seg [list $nn]
        for {set x $last} {$x ne $cur} {set x [dict get $prev $x]} { set seg [linsert $seg 0 $x] }
        set from $cur
        foreach x $seg {
            dict set done [list [lindex $x 0] [lindex $from 1]] 1
            lappend walk $x
            set from $x
        }
        set cur $nn
    }
    return $walk
}

# Gray-order vectors of N bits
proc lv::gray {n} {
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} { lappend out [bits [expr {$k ^ ($k >> 1)}] $n] }
    return $out
}

# ---------------------------------------------------------------- the plan
# A unit is one instance's program: {sig SIG pins PINS steps STEPS meas MEAS len NS}
#   SIG: {output load ...} and whether the bias pin is driven; PINS: the pins
#   the steps set; STEPS: {vec dur slew}: at the step's start the pins that
#   differ move with ramps of SLEW (library units), then hold DUR ns;
#   MEAS: records naming the step they read (measure_lane).
proc lv::unit {deck sig pins steps meas} {
    set len 0.0
    foreach s $steps { set len [expr {$len + [lindex $s 1]}] }
    return [dict create deck $deck sig $sig pins $pins steps $steps meas $meas len $len]
}

# the selection of -only: glob patterns over the entries' keys
proc lv::wanted {key} {
    variable only
    foreach p $only { if {[string match $p $key]} { return 1 } }
    return 0
}

proc lv::plan {ctx} {
    variable settle_x
    dict with ctx {}
    set units {}
    set ins [dict get $m ins]
    set bpin [dict get $m bias]
    set fast [lindex [dict get $info slews] 0]
    set load0 $load_min
    # ---- timing arcs
    set done_types {}
    foreach o [dict get $m outs] {
        foreach a [dict get $arcs $o] {
            lassign $a r type sense g dirs
            if {$mode eq "ci"} {
                if {$type in $done_types} continue
                lappend done_types $type
            }
            set byp [dict create]
            # the settle time per load: settle_x times the arc's delay at the
            # smallest input slew (the slew the other inputs move with)
            set d0l [dict create]
            foreach tb {cell_rise rise_transition cell_fall fall_transition} {
                set tg [libr::groups $g $tb]
                if {![llength $tg]} continue
                lassign [table $info [lindex $tg 0]] sl ld vals
                set e [string match *rise* $tb]
                set ns [llength $sl]; set nl [llength $ld]
                if {[string match cell_* $tb]} {
                    foreach l $ld x [lindex $vals 0] {
                        set x [expr {abs($x) * [dict get $info t_ns]}]
                        if {![dict exists $d0l $l] || [dict get $d0l $l] < $x} { dict set d0l $l $x }
                    }
                }
                # the smallest, a middle and the largest index pair (classes 0 1 2)
                set pts [list [list 0 0] [list [expr {($ns - 1) / 2}] [expr {($nl - 1) / 2}]] [list [expr {$ns - 1}] [expr {$nl - 1}]]]
                set pcs {0 1 2}
                if {$mode eq "ci"} { set pts [list [lindex $pts 1]]; set pcs {1} }
                set seen {}
                foreach pt $pts pc $pcs {
                    if {$pt in $seen} continue
                    lappend seen $pt
                    lassign $pt si li
                    set key "$o<-$r $type $tb $si,$li"
                    if {![wanted $key]} continue
                    set s [lindex $sl $si]; set l [lindex $ld $li]
                    dict lappend byp [list $s $l $pc] [list $e $tb $si $li [lindex $vals $si $li] $key]
                }
            }
            dict for {sl entries} $byp {
                lassign $sl s l pc
                set steps {}
                set meas {}
                set dl [expr {[dict exists $d0l $l] ? [dict get $d0l $l] : $d0}]
                set T_set [expr {max(2.0, $settle_x * $dl)}]
                set T_step [expr {max(1.0, 1.0 + 3.0 * $dl)}]
                set utr {}
                foreach e {1 0} {
                    set want [lmap x $entries {expr {[lindex $x 0] == $e ? $x : [continue]}}]
                    if {![llength $want]} continue
                    set dr [dict get $dirs $e]
                    set seq [arc_seq $m $o $r $dr $e]
                    lassign $seq force path setup trig
                    set vs [concat [list $force] $path]
                    if {[lindex $vs end] ne $setup} { lappend vs $setup }
                    foreach v [lrange $vs 0 end-1] { lappend steps [list $v $T_step $fast] }
                    lappend steps [list [lindex $vs end] $T_set $fast]
                    set rmp [ramp $info $s $dr]
                    lappend meas [list arc [llength $steps] $o $r $dr $e $rmp $want $T_set]
                    # the window after the edge: 3 x the Liberty's delay and
                    # transition at this point (the cell's largest where a table
                    # is missing), at least 2 ns
                    set dd {}; set tt {}
                    foreach x $want {
                        set v [expr {abs([lindex $x 4]) * [dict get $info t_ns]}]
                        if {[string match cell_* [lindex $x 1]]} { lappend dd $v } else { lappend tt $v }
                    }
                    set dd [expr {[llength $dd] ? [tcl::mathfunc::max {*}$dd] : $dmax}]
                    lappend utr {*}$tt
                    set tt [expr {[llength $tt] ? [tcl::mathfunc::max {*}$tt] : $trmax}]
                    lappend steps [list $trig [expr {$rmp + max(2.0, 3.0 * ($dd + $tt))}] $s]
                }
                set sig [dict create]
                foreach oo [dict get $m outs] { dict set sig $oo [expr {$oo eq $o ? $l : $load0}] }
                set u [unit arcs$pc [list $sig 0] $ins $steps $meas]
                dict set u trmin [expr {[llength $utr] ? [tcl::mathfunc::min {*}$utr] : $trmin}]
                lappend units $u
            }
        }
    }
    # ---- input capacitance: every pin, every state of the other inputs
    set cpins [concat $ins [expr {$bpin ne "" && [dict exists $m pins $bpin] ? [list $bpin] : {}}]]
    if {$mode eq "ci"} { set cpins [lrange $cpins 0 0] }
    set cslew [lindex [dict get $info slews] [expr {([llength [dict get $info slews]] - 1) / 2}]]
    set sig0 [dict create]
    foreach oo [dict get $m outs] { dict set sig0 $oo $load0 }
    foreach p $cpins {
        if {![wanted "cap $p capacitance"] && ![wanted "cap $p rise_capacitance"] && ![wanted "cap $p fall_capacitance"]} continue
        set nb [expr {$p eq $bpin}]
        set pins [expr {$nb ? [concat $ins [list $bpin]] : $ins}]
        set pi [lsearch -exact $pins $p]
        set others [lsearch -all -inline -not -exact $pins $p]
        set steps {}
        set meas {}
        set rr [ramp $info $cslew 1]; set rf [ramp $info $cslew 0]
        set w [expr {max($rr, $rf) + $T_step}]
        # (in units of 8 states, so the lanes can share them out)
        foreach s [gray [llength $others]] {
            set v0 [linsert $s $pi 0]
            set v1 [linsert $s $pi 1]
            lappend steps [list $v0 $T_step $fast]
            lappend meas [list cap [llength $steps] $p 1 $s]
            lappend steps [list $v1 $w $cslew]
            lappend meas [list cap [llength $steps] $p 0 $s]
            lappend steps [list $v0 $w $cslew]
            if {[llength $meas] >= 16} {
                lappend units [unit static [list $sig0 $nb] $pins $steps $meas]
                set steps {}; set meas {}
            }
        }
        if {[llength $meas]} { lappend units [unit static [list $sig0 $nb] $pins $steps $meas] }
    }
    # ---- function / statetable / latch: the walk
    if {[wanted function] && [llength [dict get $m outs]]} {
        set steps {}
        set meas {}
        set prevq ""
        foreach x [walk $m] {
            lassign $x v q
            lappend steps [list $v $T_step $fast]
            set exp [dict create]
            foreach o [dict get $m outs] { dict set exp $o [out $m $o $v $q] }
            lappend meas [list func [expr {[llength $steps] - 1}] $v $q $exp $prevq]
            set prevq $q
        }
        lappend units [unit static [list $sig0 0] $ins $steps $meas]
    }
    return $units
}

# Units into lanes (instances): units of one signature run one after another
# in a lane no longer than the longest unit or an even share of the work
proc lv::pack {units nlanes} {
    set total 0.0; set longest 0.0
    foreach u $units {
        set total [expr {$total + [dict get $u len]}]
        set longest [expr {max($longest, [dict get $u len])}]
    }
    set cap [expr {max($longest, $total / $nlanes)}]
    set lanes {}
    set bysig [dict create]
    foreach u [lsort -decreasing -real -command {apply {{a b} {expr {[dict get $a len] < [dict get $b len] ? -1 : ([dict get $a len] > [dict get $b len] ? 1 : 0)}}}} $units] {
        dict lappend bysig [list [dict get $u sig] [dict get $u pins]] $u
    }
    dict for {sig us} $bysig {
        set mine {}
        foreach u $us {
            set placed 0
            for {set k 0} {$k < [llength $mine]} {incr k} {
                set ln [lindex $mine $k]
                if {[dict get $ln len] + [dict get $u len] <= $cap + 1e-9} {
                    dict lappend ln units $u
                    dict set ln len [expr {[dict get $ln len] + [dict get $u len]}]
                    lset mine $k $ln
                    set placed 1
                    break
                }
            }
            if {!$placed} { lappend mine [dict create sig [lindex $sig 0] pins [lindex $sig 1] units [list $u] len [dict get $u len]] }
        }
        lappend lanes {*}$mine
    }
    return $lanes
}

# ---------------------------------------------------------------- structure
# related_pin, timing_type and timing_sense of every timing group against the
# cell's function / statetable / latch groups. Returns {arcs cons}: per output
# the arcs to measure {R TYPE SENSE GROUP {1 DIR 0 DIR}} (DIR: the related
# pin's edge that gives the output's rise / fall), and the setup/hold groups.
proc lv::structure {m C info} {
    set arcs [dict create]
    set cons {}
    set ins [dict get $m ins]
    set bpin [dict get $m bias]
    foreach p [libr::groups $C pin] {
        set pn [libr::arg $p]
        set isout [expr {$pn in [dict get $m outs]}]
        if {$isout} { dict set arcs $pn {} }
        set seen [dict create]
        set bad {}
        foreach g [libr::groups $p timing] {
            set type [libr::attr $g timing_type combinational]
            set sense [libr::attr $g timing_sense]
            set rps [regexp -all -inline {\S+} [libr::attr $g related_pin]]
            if {![llength $rps]} { lappend bad "a timing group of $pn names no related_pin"; continue }
            if {[regexp {^(setup|hold)_(rising|falling)$} $type]} {
                if {$isout} { lappend bad "$type group on output $pn" }
                foreach r $rps { lappend cons [list $pn $r $type $g] }
                continue
            }
            if {!$isout} {
                note "$pn<-[join $rps ,] $type sense" - - 0 sense "timing_type $type on input $pn is not checked by this check"
                continue
            }
            foreach r $rps {
                set key "$pn<-$r $type sense"
                if {$r ni $ins} {
                    lappend bad "related_pin $r of a $type group is [expr {$r eq $bpin ? "the bias pin" : "no input of the cell"}]"
                    continue
                }
                if {[dict exists $seen $r,$type]} { lappend bad "two $type groups from $r" }
                dict set seen $r,$type 1
                if {$type ni {combinational rising_edge falling_edge}} {
                    note $key - - 0 sense "timing_type $type is not checked by this check"
                    continue
                }
                set edges {}
                foreach tb {cell_rise rise_transition cell_fall fall_transition} {
                    if {[llength [libr::groups $g $tb]]} { lappend edges [string match *rise* $tb] }
                }
                set edges [lsort -unique $edges]
                set dirs [dict create]
                set why {}
                foreach e $edges {
                    switch -- $type {
                        rising_edge  { set cands {1} }
                        falling_edge { set cands {0} }
                        default {
                            switch -- $sense {
                                positive_unate { set cands [list $e] }
                                negative_unate { set cands [list [expr {!$e}]] }
                                default        { set cands [list $e [expr {!$e}]] }
                            }
                        }
                    }
                    foreach dr $cands {
                        if {[arc_seq $m $pn $r $dr $e] ne ""} { dict set dirs $e $dr; break }
                    }
                    set rf [expr {$e ? "rise" : "fall"}]
                    if {![dict exists $dirs $e]} {
                        lappend why "no input sequence makes $pn $rf when $r [expr {[lindex $cands 0] ? "rises" : "falls"}] ($type, [expr {$sense eq "" ? "no timing_sense" : $sense}])"
                    } elseif {$type eq "combinational" && $sense in {positive_unate negative_unate}} {
                        set dr [dict get $dirs $e]
                        if {[arc_seq $m $pn $r [expr {!$dr}] $e] ne ""} {
                            lappend why "$pn also [expr {$e ? "rises" : "falls"}] when $r [expr {$dr ? "falls" : "rises"}]: the arc is not $sense"
                        }
                    }
                }
                if {[llength $why]} {
                    if {[wanted $key]} { note $key - - 0 sense "[join $why {; }] (function [dict get $m ftext $pn])" }
                    continue
                }
                if {[wanted $key]} { note $key - - 1 sense "$type [expr {$sense eq "" ? "" : $sense}]: a sequence for every edge" }
                dict lappend arcs $pn [list $r $type $sense $g $dirs]
            }
        }
        if {$isout} {
            # every input the output depends on has a timing group
            foreach i $ins {
                if {[llength [lsearch -all -glob [dict keys $seen] "$i,*"]]} continue
                set dep 0
                foreach dr {0 1} { foreach e {0 1} { if {!$dep && [arc_seq $m $pn $i $dr $e] ne ""} { set dep 1 } } }
                if {$dep} { lappend bad "$pn depends on $i (function [dict get $m ftext $pn]) but no timing group names it" }
            }
        }
        if {$isout && [wanted "$pn related_pin"]} {
            note "$pn related_pin" - - [expr {![llength $bad]}] related_pin [expr {[llength $bad] ? [join $bad {; }] : "[llength [dict keys $seen]] groups, one per input it depends on"}]
        } elseif {[llength $bad] && [wanted "$pn related_pin"]} {
            note "$pn related_pin" - - 0 related_pin [join $bad {; }]
        }
    }
    return [list $arcs $cons]
}

# max_transition: no transition table of an output holds a value above the
# pin's (or the library's default) max_transition at loads up to its
# max_capacitance (or the library's default)
proc lv::max_transition {m C info} {
    foreach o [dict get $m outs] {
        set key "$o max_transition"
        if {![wanted $key]} continue
        set p [dict get $m pins $o]
        set lim [libr::attr $p max_transition [dict get $info default_max_transition]]
        set mc [libr::attr $p max_capacitance [dict get $info default_max_capacitance]]
        if {$lim eq ""} { note $key - - 1 max_transition "no max_transition (pin or library default): nothing to hold the tables to"; continue }
        set bad {}; set n 0; set worst 0.0
        foreach g [libr::groups $p timing] {
            foreach tb {rise_transition fall_transition} {
                foreach t [libr::groups $g $tb] {
                    lassign [table $info $t] sl ld vals
                    foreach s $sl row $vals {
                        foreach l $ld x $row {
                            if {$mc ne "" && $l > $mc * (1 + 1e-9)} continue
                            incr n
                            set worst [expr {max($worst, $x)}]
                            if {$x > $lim} { lappend bad "[libr::attr $g related_pin] $tb slew [fmt $s] load [fmt $l]: [fmt $x]" }
                        }
                    }
                }
            }
        }
        note $key $lim $worst [expr {![llength $bad]}] max_transition \
            [expr {[llength $bad] ? "[llength $bad] of $n entries above max_transition [fmt $lim] (at loads up to [expr {$mc eq "" ? "any" : [fmt $mc]}]): [join [lrange $bad 0 3] {; }][expr {[llength $bad] > 4 ? "; ..." : ""}]" : "$n entries, largest [fmt $worst] <= [fmt $lim]"}]
    }
}

# ---------------------------------------------------------------- the deck
# the extracted netlist FILE holds no kit device but the two g5v0d10v5 FETs
proc lv::devices_ok {file} {
    foreach {- d} [regexp -all -inline {(sky130_fd_pr__\w+)} [igdar::slurp $file]] {
        if {$d ni $igdar::model_fets} { error "$file holds $d, which the check's model subset lacks" }
    }
}

proc lv::deck_head {corner ctx} {
    set c [dict get $igdar::corners $corner]
    set t "* Independent Liberty check: [dict get $ctx cell] at $corner (generated by tests/libverify.tcl)\n"
    if {[info exists ::env(IGDAR_LV_FULLMODELS)]} {
        append t ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] [dict get $c lib]\n"
    } else {
        append t [igdar::models [dict get $c lib]]
    }
    append t ".temp [dict get $c temp]\n.option seed=1\nVdd vdd 0 [dict get $ctx vdd]\n"
    return $t
}

# the lanes' netlist and, per lane, the absolute times of its records
proc lv::lanes_deck {ctx lanes} {
    dict with ctx {}
    set t ""
    set saves {}
    set tend 0.0
    set recs {}
    set incs [list $pex]
    set k 0
    foreach ln $lanes {
        set tag l$k
        set pins [dict get $ln pins]
        set steps {}
        set offs {}
        foreach u [dict get $ln units] {
            set base [llength $steps]
            lappend steps {*}[dict get $u steps]
            foreach r [dict get $u meas] { lappend offs [lreplace $r 1 1 [expr {[lindex $r 1] + $base}]] }
        }
        # step start times
        set starts {}
        set tt 0.0
        foreach s $steps { lappend starts $tt; set tt [expr {$tt + [lindex $s 1]}] }
        set tend [expr {max($tend, $tt)}]
        # one PWL per pin
        set pi 0
        foreach p $pins {
            set cur [lindex $steps 0 0 $pi]
            set pwl [list 0 [expr {$cur * $vdd}]]
            foreach s [lrange $steps 1 end] st [lrange $starts 1 end] {
                set v [lindex $s 0 $pi]
                if {$v == $cur} continue
                set r [ramp $info [lindex $s 2] $v]
                lappend pwl [format %.6gn $st] [expr {$cur * $vdd}] [format %.6gn [expr {$st + $r}]] [expr {$v * $vdd}]
                set cur $v
            }
            append t "V${tag}_$p ${tag}_${p}s 0 PWL([join $pwl { }])\nVi${tag}_$p ${tag}_${p}s ${tag}_$p 0\n"
            incr pi
        }
        set map [dict create VPWR vdd VGND 0 VPB vdd VNB 0]
        foreach p $pins { dict set map $p ${tag}_$p }
        if {$bias ne "" && $bias ni $pins} {
            lassign [igdar::bias_bench $cell $tag vdd] binc btxt bmap
            lappend incs {*}$binc
            append t $btxt
            set map [dict merge $map $bmap]
        }
        dict for {o l} [lindex [dict get $ln sig] 0] {
            dict set map $o ${tag}_$o
            append t "C${tag}_$o ${tag}_$o 0 [format %.6g [expr {$l * [dict get $info c_pf]}]]p\n"
            lappend saves "v(${tag}_$o)"
        }
        append t [igdar::inst_line $tag $cell $pex $map]\n
        foreach r $offs {
            set si [lindex $r 1]
            lappend recs [list $tag [lindex $starts $si] [lindex $steps $si 1] $r $pins [lindex $steps $si 0]]
            if {[lindex $r 0] eq "cap"} { lappend saves "i(Vi${tag}_[lindex $r 2])" }
        }
        incr k
    }
    set inc ""
    foreach f [lsort -unique $incs] { append inc ".include $f\n" }
    return [list "$inc$t" [lsort -unique $saves] $tend $recs]
}

# read ngspice's wrdata (one time column): dict name -> values (names in lower case)
proc lv::read_wave {f} {
    set h [open $f]; set txt [read $h]; close $h
    set lines [split [string trim $txt] \n]
    set hdr [string tolower [lindex $lines 0]]
    set n [llength $hdr]
    set cols [lrepeat $n {}]
    set data [lrange $lines 1 end]
    set w [dict create]
    for {set c 0} {$c < $n} {incr c} {
        dict set w [lindex $hdr $c] [lmap l $data {lindex $l $c}]
    }
    return $w
}

proc lv::run_deck {dir name text} {
    file mkdir $dir
    set cir [file join $dir $name.cir]
    igdar::spit $cir $text
    set t0 [clock milliseconds]
    lassign [igdar::ngspice_deck $cir] st out
    igdar::spit [file join $dir $name.log] $out
    return [list $st $out [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# the simulator's settings of every deck: gear integration, at most TMAX
# between time points (ns)
# (no KLU: on the tree C-element it took 34 Newton iterations a time point
# and minutes where the default solver takes seconds)
proc lv::opts {} { return ".option method=gear" }
proc lv::tran_line {tend tmax} {
    return "tran [format %.4gn $tmax] [format %.6gn $tend] 0 [format %.4gn $tmax]"
}

# ---------------------------------------------------------------- measurement
# The lanes' records on the waveforms W: arcs {o r type si li e} -> {delay tran}
# (library units) or an error text; caps pin -> {dir state pF}; the function
# walk's disagreements noted directly.
proc lv::measure {ctx recs w} {
    dict with ctx {}
    set ts [dict get $w time]
    set res [dict create]
    set caps [dict create]
    set fbad {}; set fn 0
    set thr_o1 [expr {$vdd * [dict get $info output_threshold_pct_rise] / 100.0}]
    set thr_o0 [expr {$vdd * [dict get $info output_threshold_pct_fall] / 100.0}]
    foreach rec $recs {
        lassign $rec tag tst dur r pins vec
        set kind [lindex $r 0]
        if {$kind eq "arc"} {
            lassign $r - - o rp dr e rmp want tset
            set vo [dict get $w [string tolower "v(${tag}_$o)"]]
            set a [expr {$tst * 1e-9}]; set b [expr {($tst + $dur) * 1e-9}]
            set rf [expr {$e ? "rise" : "fall"}]
            set tin [expr {$tst + [ramp_at $rmp $dr [dict get $info input_threshold_pct_[expr {$dr ? "rise" : "fall"}]]]}]
            set othr [expr {$vdd * [dict get $info output_threshold_pct_$rf] / 100.0}]
            set lo [expr {$vdd * [dict get $info slew_lower_threshold_pct_$rf] / 100.0}]
            set hi [expr {$vdd * [dict get $info slew_upper_threshold_pct_$rf] / 100.0}]
            set v0 [at $ts $vo $a]
            set v1 [at $ts $vo $b]
            lassign [flat_verdict $ts $vo [expr {$a - $tset * 0.25e-9}] $a $vdd] fok fdet
            # errors of the whole edge, of its delay and of its transition
            set err ""; set derr ""; set terr ""
            if {!$fok} {
                set err [list settle "$o not settled before $rp's edge: $fdet"]
            } elseif {($e && $v0 >= $othr) || (!$e && $v0 <= $othr)} {
                set err [list function "$o at [format %.3f $v0] V before $rp's edge, where the Liberty's function holds it [expr {$e ? "low" : "high"}]"]
            } else {
                set tout [cross $ts $vo $othr $e $a $b]
                set tlo [cross $ts $vo $lo $e $a $b]
                set thi [cross $ts $vo $hi $e $a $b]
                set edge "$o's $rf edge (from [format %.3f $v0] V to [format %.3f $v1] V in [format %.3g $dur] ns)"
                if {$tout eq ""} {
                    set derr [list edge "$edge does not cross output_threshold_pct_$rf ([format %.3f $othr] V)"]
                } else {
                    set d [expr {($tout * 1e9 - $tin) / [dict get $info t_ns]}]
                }
                set miss {}
                foreach {x lvl n} [list $tlo $lo slew_lower_threshold_pct_$rf $thi $hi slew_upper_threshold_pct_$rf] {
                    if {$x eq ""} { lappend miss "$n ([format %.3f $lvl] V)" }
                }
                if {[llength $miss]} {
                    set terr [list edge "$edge does not cross [join $miss {, }]"]
                } elseif {($e && $v1 < $hi) || (!$e && $v1 > $lo)} {
                    set terr [list edge "$edge ends short of [format %.3f [expr {$e ? $hi : $lo}]] V"]
                } else {
                    set tr [expr {abs($thi - $tlo) * 1e9 / [dict get $info slew_derate_from_library] / [dict get $info t_ns]}]
                }
            }
            foreach x $want {
                lassign $x - tb si li lib key
                set isd [string match cell_* $tb]
                set ee [expr {$err ne "" ? $err : ($isd ? $derr : $terr)}]
                if {$ee ne ""} {
                    dict set res $key [list err {*}$ee]
                } else {
                    dict set res $key [list ok [expr {$isd ? $d : "-"}] [expr {$isd ? "-" : $tr}]]
                }
            }
        } elseif {$kind eq "cap"} {
            lassign $r - - p dir s
            set iv [dict get $w [string tolower "i(vi${tag}_$p)"]]
            set q [integrate $ts $iv [expr {$tst * 1e-9}] [expr {($tst + $dur) * 1e-9}]]
            dict lappend caps $p [list $dir $s [expr {abs($q) / $vdd * 1e12}]]
        } elseif {$kind eq "func"} {
            lassign $r - - v q exp prevq
            set t [expr {($tst + $dur * 0.98) * 1e-9}]
            dict for {o x} $exp {
                if {$x eq "X"} continue
                incr fn
                set y [at $ts [dict get $w [string tolower "v(${tag}_$o)"]] $t]
                set got [expr {$y > $thr_o1 ? 1 : ($y < $thr_o0 ? 0 : "X")}]
                if {$got ne $x} {
                    lappend fbad "[join $pins {}]=[join $v {}][expr {[llength $prevq] ? " from state [join [dict get $m states] {}]=[join $prevq {}]" : ""}]: $o [format %.3f $y] V, the Liberty says $x"
                }
            }
        }
    }
    return [list $res $caps $fbad $fn]
}

# judge the arcs' entries against the Liberty (both edges known: a value that
# matches the other edge's bench is a swapped edge)
proc lv::judge_arcs {ctx plan_entries res} {
    variable delay_tol; variable tran_tol; variable time_floor
    set libv [dict create]
    foreach x $plan_entries { dict set libv [lindex $x 5] [lindex $x 4] }
    foreach x $plan_entries {
        lassign $x e tb si li lib key
        if {![dict exists $res $key]} continue
        set r [dict get $res $key]
        if {[lindex $r 0] eq "err"} { note $key $lib - 0 [lindex $r 1] [lindex $r 2]; continue }
        lassign $r - d tr
        set isd [string match cell_* $tb]
        set bench [expr {$isd ? $d : $tr}]
        set tol [expr {$isd ? $delay_tol : $tran_tol}]
        set floor [expr {$isd ? $time_floor / [dict get $ctx info t_ns] : 0.0}]
        set scale [expr {max(abs($bench), $floor)}]
        if {abs($lib - $bench) <= $tol * $scale + 1e-12} {
            judge $key [expr {$isd ? "delay" : "transition"}] $lib $bench $tol $floor [dict get $ctx tu]
            continue
        }
        # the other edge's table at the same point
        set okey [string map {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition} $key]
        if {[dict exists $res $okey] && [lindex [dict get $res $okey] 0] eq "ok" && [dict exists $libv $okey]} {
            # both tables hold the other edge's value
            set ob [lindex [dict get $res $okey] [expr {$isd ? 1 : 2}]]
            set olib [dict get $libv $okey]
            if {abs($lib - $ob) <= $tol * max(abs($ob), $floor) && abs($olib - $bench) <= $tol * $scale && abs($ob - $bench) > $tol * $scale} {
                note $key $lib $bench 0 edge "Liberty [fmt $lib], bench [fmt $bench]: the value is the bench's [lindex [split $okey] 2] ([fmt $ob]), rise and fall swapped"
                continue
            }
        }
        judge $key [expr {$isd ? "delay" : "transition"}] $lib $bench $tol $floor [dict get $ctx tu]
    }
}

# input capacitance: capacitance against the worst state of either edge,
# rise_/fall_capacitance against the worst state of their own edge: within
# cap_tol of it, and no state more than cap_tol above the Liberty's value
proc lv::judge_caps {ctx caps} {
    variable cap_tol
    dict with ctx {}
    dict for {p ms} $caps {
        set pn [dict get $m pins $p]
        foreach attr {capacitance rise_capacitance fall_capacitance} dirs {{0 1} 1 0} {
            set key "cap $p $attr"
            if {![wanted $key]} continue
            set lv [libr::attr $pn $attr]
            if {$lv eq ""} {
                if {$attr eq "capacitance"} { note $key - - 0 cap "pin $p has no capacitance" }
                continue
            }
            set lv [expr {$lv * [dict get $info c_pf]}]
            set sel [lmap x $ms {expr {[lindex $x 0] in $dirs ? $x : [continue]}}]
            set worst [lindex [lsort -real -index 2 $sel] end]
            set best [lindex [lsort -real -index 2 $sel] 0]
            set w [lindex $worst 2]
            set ok [expr {abs($lv - $w) <= $cap_tol * $w + 1e-15 && $w <= (1 + $cap_tol) * $lv + 1e-15}]
            set others [lsearch -all -inline -not -exact [concat [dict get $m ins] [list [dict get $m bias]]] $p]
            set st [lambda_state $others [lindex $worst 1]]
            note $key [expr {$lv * 1e3}] [expr {$w * 1e3}] $ok cap \
                "Liberty [format %.3f [expr {$lv * 1e3}]] fF, worst state [format %.3f [expr {$w * 1e3}]] fF ($st, [expr {[lindex $worst 0] ? "rise" : "fall"}]; x[format %.3f [expr {$lv / $w}]], limit [format %g [expr {100 * $cap_tol}]] %), best [format %.3f [expr {[lindex $best 2] * 1e3}]] fF ([lambda_state $others [lindex $best 1]]), [llength $sel] edges"
        }
    }
}
proc lv::lambda_state {pins bits} {
    if {![llength $bits]} { return "no other input" }
    return [join [lmap p [lrange $pins 0 [expr {[llength $bits] - 1}]] b $bits {string cat $p = $b}] ,]
}

# ---------------------------------------------------------------- setup / hold
# Each setup/hold group of a data pin: the latch it feeds (data_in names the
# pin, enable the related pin), its closing edge against the group's type, and
# per table the constraint re-measured by bisection at the slew corners of the
# table (a scalar: the smallest and the largest input slew of the library).
# Setup: the smallest time from the data's to the closing enable's threshold
# crossing for which the latch holds the new data; hold: the smallest time
# from the enable's to the data's crossing for which it keeps the old data.
# All bisections of a cell run in parallel in one deck of their own (ngspice's
# control loop alters each data source's delay and reruns the transient).
proc lv::constraints {ctx cons} {
    variable bisect_n; variable cons_tol; variable time_floor; variable settle_x
    dict with ctx {}
    set items {}
    foreach c $cons {
        lassign $c pn r type g
        set la ""
        foreach x [dict get $m latches] {
            if {[string first "var $pn" [dict get $x data_in]] >= 0 && [string first "var $r" [dict get $x enable]] >= 0} { set la $x }
        }
        set kind [lindex [split $type _] 0]
        set gedge [lindex [split $type _] 1]
        set bkey "$pn $type<-$r"
        if {$la eq ""} { note "$bkey edge" - - 0 edge "no latch group has data_in $pn and enable $r"; continue }
        # the enable's closing edge: enable true with r high -> it closes as r falls
        set vals [vals $m [lrepeat [llength [dict get $m ins]] 0] [lrepeat [llength [dict get $m states]] 0]]
        set en1 [beval [dict get $la enable] [dict replace $vals $r 1]]
        set en0 [beval [dict get $la enable] [dict replace $vals $r 0]]
        if {$en1 == $en0} { note "$bkey edge" - - 0 edge "the latch's enable does not follow $r"; continue }
        set close [expr {$en1 ? "falling" : "rising"}]
        if {$close ne $gedge} {
            if {[wanted "$bkey edge"]} { note "$bkey edge" - - 0 edge "$type, but latch ([dict get $la var]) closes at $r's $close edge" }
            continue
        }
        set o ""; set inv 0
        foreach oo [dict get $m outs] {
            if {[dict get $m ftext $oo] eq [dict get $la var]} { set o $oo; set inv 0 }
            if {[dict get $la nvar] ne "" && [dict get $m ftext $oo] eq [dict get $la nvar]} { set o $oo; set inv 1 }
        }
        if {$o eq ""} { note "$bkey edge" - - 0 edge "no output shows latch [dict get $la var]"; continue }
        set dval1 [beval [dict get $la data_in] [dict replace $vals $pn 1]]
        foreach tb {rise_constraint fall_constraint} ddir {1 0} {
            set tg [libr::groups $g $tb]
            if {![llength $tg]} continue
            lassign [table $info [lindex $tg 0]] rel con vals2
            if {![llength $rel]} {
                set sl [dict get $info slews]
                set pts [list [list [lindex $sl 0] [lindex $sl 0] 0 0] [list [lindex $sl end] [lindex $sl end] 0 0]]
            } else {
                set pts [list [list [lindex $rel 0] [lindex $con 0] 0 0] [list [lindex $rel end] [lindex $con end] [expr {[llength $rel] - 1}] [expr {[llength $con] - 1}]]]
            }
            # ci: the smallest slews (the shortest trials) of the first data pin
            if {$mode eq "ci"} {
                if {[info exists cipin] && $cipin ne $pn} continue
                set cipin $pn
                set pts [lrange $pts 0 0]
            }
            foreach pt $pts {
                lassign $pt sr sc ri ci
                set key "$bkey $tb [fmt $sr],[fmt $sc]"
                if {![wanted $key]} continue
                set lib [lindex $vals2 $ri $ci]
                # the latched value the new data gives, as the output shows it
                set newq [expr {($ddir ? $dval1 : !$dval1) ^ $inv}]
                lappend items [dict create key $key kind $kind pin $pn r $r o $o ddir $ddir close $close \
                                   sr $sr sc $sc lib $lib want [expr {$kind eq "setup" ? $newq : !$newq}]]
            }
        }
    }
    if {![llength $items]} return
    # one deck per item: its transient as long as its own trial, and its
    # result the same whichever other items are selected (a shared deck's
    # time points moved a bisection by ~1.5 ps)
    set gi 0
    foreach it $items { cons_deck $ctx [list $it] $gi; incr gi }
}
proc lv::cons_deck {ctx items gi} {
    variable bisect_n; variable cons_tol; variable cons_floor; variable settle_x
    dict with ctx {}
    # one instance per item
    set fast [lindex [dict get $info slews] 0]
    set t ""
    set ctl ""
    set k 0
    set tend 0.0
    set incs [list $pex]
    set thr [expr {$vdd * [dict get $info output_threshold_pct_rise] / 100.0}]
    foreach it $items {
        dict with it {}
        set tag c$k
        set cdir [expr {$close eq "rising"}]
        set rE [ramp $info $sr $cdir]
        set rD [ramp $info $sc $ddir]
        # the search range: +/- (half the slower ramp + 1 ns + 2 delays); both
        # ends are simulated first and must bracket the constraint
        set R [expr {max($rD, $rE) / 2.0 + 1.0 + 2.0 * $d00}]
        set T0 [expr {$R + max(0.0, ($rD - $rE) / 2.0) + 0.5}]
        set tE [expr {$T0 + [ramp_at $rE $cdir [dict get $info input_threshold_pct_[expr {$cdir ? "rise" : "fall"}]]]}]
        set dth [ramp_at $rD $ddir [dict get $info input_threshold_pct_[expr {$ddir ? "rise" : "fall"}]]]
        set te [expr {$tE + $R + $rD + max(2.0, $settle_x * $d00)}]
        set tend [expr {max($tend, $te)}]
        # the data source's delay for a constraint x (ns): setup crosses x
        # before the enable, hold x after it
        set sgn [expr {$kind eq "setup" ? -1 : 1}]
        set base [expr {$tE - $dth}]
        set pins [dict get $m ins]
        set map [dict create VPWR vdd VGND 0 VPB vdd VNB 0]
        foreach p $pins {
            dict set map $p ${tag}_$p
            if {$p eq $pin} {
                set v0 [expr {$ddir ? 0 : $vdd}]; set v1 [expr {$ddir ? $vdd : 0}]
                append t "V${tag}_$p ${tag}_$p 0 PULSE($v0 $v1 [format %.6gn [expr {$base + $sgn * $R}]] [format %.6gn $rD] [format %.6gn $rD] 1u 2u)\n"
            } elseif {$p eq $r} {
                set on [expr {$cdir ? 0 : $vdd}]; set off [expr {$cdir ? $vdd : 0}]
                append t "V${tag}_$p ${tag}_$p 0 PWL(0 $on [format %.6gn $T0] $on [format %.6gn [expr {$T0 + $rE}]] $off)\n"
            } else {
                append t "V${tag}_$p ${tag}_$p 0 0\n"
            }
        }
        if {$bias ne ""} {
            lassign [igdar::bias_bench $cell $tag vdd] binc btxt bmap
            lappend incs {*}$binc
            append t $btxt
            set map [dict merge $map $bmap]
        }
        foreach oo [dict get $m outs] {
            dict set map $oo ${tag}_$oo
            append t "C${tag}_$oo ${tag}_$oo 0 [format %.6g [expr {$load_min * [dict get $info c_pf]}]]p\n"
        }
        append t [igdar::inst_line $tag $cell $pex $map]\n
        lset items $k [dict merge $it [dict create tag $tag R $R sgn $sgn base $base rD $rD]]
        incr k
    }
    set inc ""
    foreach f [lsort -unique $incs] { append inc ".include $f\n" }
    # the control loop: both ends first (the one must fail, the other pass),
    # then bisect_n halvings of every item's interval at once
    # (every vector made before the first transient lives in the const plot,
    # which destroy all keeps)
    set c ".control\nset num_threads=1\noption numdgt=7\nlet it = 0\n"
    set k 0
    foreach it $items {
        dict with it {}
        append c "let lo$k = [expr {-$R}]\nlet hi$k = $R\nlet x$k = [expr {-$R}]\nlet f$k = 0\nlet e$k = 0\nlet p$k = 0\nlet q$k = 0\nlet td$k = 0\n"
        incr k
    }
    set alter {}
    set k 0
    foreach it $items {
        dict with it {}
        append alter "let td$k = ([format %.9g $base] + ($sgn) * x$k) * 1e-9\nalter @V${tag}_$pin\[pulse\] = \[ [expr {$ddir ? 0 : $vdd}] [expr {$ddir ? $vdd : 0}] \$&td$k [format %.6g [expr {$rD * 1e-9}]] [format %.6g [expr {$rD * 1e-9}]] 1e-6 2e-6 \]\n"
        incr k
    }
    # 0.05 ns steps: within 5 ps of 0.002 ns steps (measured, drlatch at tt),
    # inside the tolerance at the floor (cons_floor)
    set tl [tran_line $tend 0.05]
    proc passes {items vdd thr} {
        set s ""
        set k 0
        foreach it $items {
            set o [string tolower [dict get $it tag]_[dict get $it o]]
            append s "let q$k = v($o)\[length(time)-1\]\n"
            if {[dict get $it want]} { append s "let p$k = 0\nif q$k > $thr\n let p$k = 1\nend\n" } else { append s "let p$k = 0\nif q$k < $thr\n let p$k = 1\nend\n" }
            incr k
        }
        return $s
    }
    append c $alter "$tl\n" [passes $items $vdd $thr]
    set k 0
    foreach it $items { append c "let f$k = p$k\nlet x$k = [dict get $it R]\n"; incr k }
    append c "destroy all\n" $alter "$tl\n" [passes $items $vdd $thr]
    set k 0
    foreach it $items { append c "let e$k = p$k\n"; incr k }
    append c "destroy all\nwhile it < $bisect_n\n"
    set k 0
    foreach it $items { append c "let x$k = (lo$k + hi$k) / 2\n"; incr k }
    append c $alter "$tl\n" [passes $items $vdd $thr]
    set k 0
    foreach it $items { append c "if p$k > 0.5\n let hi$k = x$k\nelse\n let lo$k = x$k\nend\n"; incr k }
    append c "destroy all\nlet it = it + 1\nend\n"
    set k 0
    foreach it $items { append c "echo LVC $k \$&lo$k \$&hi$k \$&f$k \$&e$k\n"; incr k }
    append c "quit\n.endc\n.end\n"
    set deck "[deck_head $corner $ctx]$inc$t[opts]\n$c"
    lassign [run_deck $dir ${cell}_constraints$gi $deck] st out secs
    dict set ::lv::secs constraints$gi $secs
    set got [dict create]
    foreach {- k lo hi f e} [regexp -all -inline -line {^LVC (\d+) (\S+) (\S+) (\S+) (\S+)$} $out] { dict set got $k [list $lo $hi $f $e] }
    set k 0
    foreach it $items {
        dict with it {}
        if {![dict exists $got $k]} {
            note $key $lib - 0 constraint "ngspice gave no result: [string range [string trim $out] end-200 end]"
        } else {
            lassign [dict get $got $k] lo hi f e
            if {$f > 0.5 || $e < 0.5} {
                note $key $lib - 0 constraint "not bracketed in [fmt [expr {-$R}]] .. [fmt $R] ns: the latch [expr {$f > 0.5 ? "passes at the lower end" : "fails at the upper end"}]"
            } else {
                judge $key constraint $lib [expr {$hi / [dict get $info t_ns]}] $cons_tol [expr {$cons_floor / [dict get $info t_ns]}] $tu
            }
        }
        incr k
    }
}

# ---------------------------------------------------------------- one cell
proc lv::check {corner cell args} {
    variable report {}
    variable fails {}
    variable only {*}
    variable secs [dict create]
    variable settle_x
    set o [dict create -lib "" -mode "" -only {*} -print 0 -tag ""]
    for {set i 0} {$i < [llength $args]} {incr i} {
        set k [lindex $args $i]
        if {$k eq "-print"} { dict set o -print 1; continue }
        if {![dict exists $o $k] || $i + 1 >= [llength $args]} { igdar::die "libverify: unknown option '$k' (-lib FILE -mode full|ci -only PATTERNS -print -tag NAME)" }
        dict set o $k [lindex $args [incr i]]
    }
    if {![dict exists $igdar::corners $corner]} { igdar::die "libverify: unknown corner $corner" }
    set cc [dict get $igdar::corners $corner]
    set libf [dict get $o -lib]
    set print [expr {[dict get $o -print] || $libf ne ""}]
    if {$libf eq ""} { set libf [file join $::root lib igdar__$corner.lib] }
    set mode [dict get $o -mode]
    if {$mode eq ""} {
        # every table at three points at the typical corner of the first supply,
        # one arc per timing type at the others (the CI budget)
        set v0 [lindex [dict keys [igdar::spec supplies]] 0]
        set mode [expr {[dict get $cc lib] eq "tt" && [dict get $cc supply] eq $v0 ? "full" : "ci"}]
    }
    if {$mode ni {full ci}} { igdar::die "libverify: -mode full or ci" }
    set only [dict get $o -only]
    set tag [dict get $o -tag]
    if {$tag eq ""} { set tag $corner }
    set dir [file join $::root build libverify $tag $cell]
    file mkdir $dir
    set t0 [clock milliseconds]
    set err ""
    variable pinless 0
    if {[catch {check_body $corner $cell $libf $mode $dir} err opts]} {
        note "check" - - 0 [expr {[string match "function*" $err] || [string match "statetable*" $err] ? "function" : "sense"}] "stopped: $err"
        igdar::spit [file join $dir error.txt] [dict get $opts -errorinfo]
    }
    set n [llength $report]
    set nf [llength $fails]
    set t [join [lmap r $report {join [lmap x $r {fmt $x}] \t}] \n]
    igdar::spit [file join $dir report.txt] "# key\tLiberty\tbench\tverdict\tlabel\tdetail ([file tail $libf], mode $mode)\n$t\n"
    set sims [join [lmap {k v} $secs {format "%s %.1f s" $k $v}] ", "]
    set what "[file tail $libf], mode $mode"
    if {$nf} {
        set det "$nf of $n entries fail ($what): [join [lrange $fails 0 3] { | }][expr {$nf > 4 ? " | ..." : ""}]"
    } else {
        set kinds [dict create]
        foreach r $report { dict incr kinds [lindex $r 4] }
        set det "$n entries pass ($what; [join [lmap {k v} $kinds {string cat "$v $k"}] {, }])"
    }
    if {$sims ne ""} { append det "; ngspice $sims" }
    set ok [expr {$nf == 0 && $n > 0}]
    if {$n == 0} {
        if {$pinless} {
            set ok 1
            set det "no signal pin ($what): the Liberty's group claims no function, timing or capacitance"
        } else {
            set det "nothing checked ($what): the cell has no entry the selection names"
        }
    }
    if {$print} {
        puts "IGDAR libverify-$corner $cell [expr {$ok ? "PASS" : "FAIL"}] $det"
        return $ok
    }
    return [igdar::result libverify-$corner $cell $ok $det]
}

proc lv::check_body {corner cell libf mode dir} {
    variable settle_x
    variable secs
    set cc [dict get $igdar::corners $corner]
    if {![file exists $libf]} { error "no Liberty $libf" }
    set L [libr::read $libf]
    set info [lib_info $L]
    # the Liberty's operating point must be the corner's
    set lv [expr {[dict get $info nom_voltage] * [dict get $info v_v]}]
    if {abs($lv - [dict get $cc vdd]) > 0.005 || abs([dict get $info nom_temperature] - [dict get $cc temp]) > 0.01} {
        error "the Liberty is for [fmt $lv] V, [fmt [dict get $info nom_temperature]] C; the corner $corner is [dict get $cc vdd] V, [dict get $cc temp] C"
    }
    set C [libr::group $L cell $cell]
    if {$C eq ""} { error "cell $cell is not in [file tail $libf]" }
    set bias [expr {[dict exists $igdar::cells $cell] ? [igdar::bias_pin $cell] : ""}]
    set m [cell_model $C $bias]
    if {![dict size [dict get $m pins]]} { set ::lv::pinless 1; return }
    lassign [structure $m $C $info] arcs cons
    max_transition $m $C $info
    # the cell's time scale from its own tables (ns)
    set dmax 0.0; set d0 0.0; set d00 0.0; set trmax 0.0; set trmin 1e9
    foreach o [dict get $m outs] {
        foreach g [libr::groups [dict get $m pins $o] timing] {
            foreach tb {cell_rise cell_fall rise_transition fall_transition} {
                foreach tg [libr::groups $g $tb] {
                    lassign [table $info $tg] sl ld vals
                    for {set si 0} {$si < [llength $vals]} {incr si} {
                        set row [lindex $vals $si]
                        for {set li 0} {$li < [llength $row]} {incr li} {
                            set x [expr {abs([lindex $row $li]) * [dict get $info t_ns]}]
                            if {[string match cell_* $tb]} {
                                set dmax [expr {max($dmax, $x)}]
                                if {$si == 0} { set d0 [expr {max($d0, $x)}] }
                                if {$si == 0 && $li == 0} { set d00 [expr {max($d00, $x)}] }
                            } else { set trmax [expr {max($trmax, $x)}]; set trmin [expr {min($trmin, $x)}] }
                        }
                    }
                }
            }
        }
    }
    if {$dmax == 0.0} { set dmax 0.1; set d0 0.1; set d00 0.1 }
    set loads {}
    dict for {n t} [dict get $info templates] {
        foreach v [dict get $t vars] i [dict get $t idx] { if {$v eq "total_output_net_capacitance"} { lappend loads {*}$i } }
    }
    set load_min [expr {[llength $loads] ? [lindex [lsort -real $loads] 0] : 0.0}]
    set ctx [dict create corner $corner vdd [dict get $cc vdd] cell $cell info $info m $m mode $mode \
                 pex [file join [igdar::bdir $cell] ${cell}_pex.spice] bias $bias dir $dir load_min $load_min \
                 dmax $dmax d0 $d0 d00 $d00 arcs $arcs tu [regsub {^1(?=[a-z])} [string trim [libr::attr $L time_unit]] {}] \
                 T_step [expr {max(1.0, 1.0 + 3.0 * $d00)}] \
                 trmax $trmax trmin $trmin]
    if {![file exists [dict get $ctx pex]]} { error "no extracted netlist [dict get $ctx pex]" }
    devices_ok [dict get $ctx pex]
    if {$bias ne ""} { devices_ok [file join [igdar::bdir [lindex [igdar::cell $cell bias] 1]] [lindex [igdar::cell $cell bias] 1]_pex.spice] }
    set units [plan $ctx]
    set res [dict create]; set caps [dict create]; set fbad {}; set fn 0
    set entries {}
    foreach kind {arcs0 arcs1 arcs2 static} {
        set us [lmap u $units {expr {[dict get $u deck] eq $kind ? $u : [continue]}}]
        if {![llength $us]} continue
        # the longest time step (ns): a timing deck resolves its fastest edge
        # with 8 steps (the smallest Liberty transition at its points / 8,
        # within 2-50 ps; measured against 1/40: an inverter's 0.015 ns edge
        # read 1.5 % long at 1/4, 0.3 % at 1/8; an MOS-NDR C4's 0.44 ns edge
        # 1.6 % short at 1/9); capacitance and function read charges and
        # levels: 0.2 ns (within 1 % of 0.02 ns)
        set h 0.2
        if {$kind ne "static"} {
            set tm [tcl::mathfunc::min {*}[lmap u $us {dict get $u trmin}]]
            set h [expr {min(0.05, max(0.002, $tm / 8.0))}]
        }
        set lanes [pack $us 8]
        lassign [lanes_deck $ctx $lanes] net saves tend recs
        set data [file join $dir wave_$kind.txt]
        file delete $data
        set deck "[deck_head $corner $ctx]$net[opts]\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        append deck "save [join $saves]\n[tran_line $tend $h]\nwrdata $data [join $saves]\nquit\n.endc\n.end\n"
        lassign [run_deck $dir ${cell}_$kind $deck] st out sec
        dict set secs $kind $sec
        if {![file exists $data]} { error "ngspice wrote no waveforms ($kind): [string range [string trim $out] end-300 end]" }
        set w [read_wave $data]
        file delete $data
        lassign [measure $ctx $recs $w] r c fb n
        set res [dict merge $res $r]
        dict for {p x} $c { dict lappend caps $p {*}$x }
        lappend fbad {*}$fb
        incr fn $n
        foreach r $recs { if {[lindex $r 3 0] eq "arc"} { lappend entries {*}[lindex $r 3 7] } }
    }
    judge_arcs $ctx $entries $res
    judge_caps $ctx $caps
    if {$fn} {
        note function [llength $fbad] $fn [expr {![llength $fbad]}] function \
            [expr {[llength $fbad] ? "[llength $fbad] of $fn levels disagree with the Liberty: [join [lrange $fbad 0 2] {; }]" : "$fn levels agree with the Liberty's groups ([join [lmap x [dict get $m outs] {string cat $x = [dict get $m ftext $x]}] {, }])"}]
    }
    if {[llength $cons]} { constraints $ctx $cons }
}

proc lv::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        check {
            if {[llength $argv] < 3} { igdar::die "usage: tclsh tests/libverify.tcl check CORNER CELL ?options?" }
            igdar::env_check
            igdar::load_registry
            check [lindex $argv 1] [lindex $argv 2] {*}[lrange $argv 3 end]
        }
        flat {
            # the settle verdict on a made-up waveform (wrdata form: time and one
            # output; the edge at the file's last time point, VDD from the file's
            # "* vdd" line)
            set f [lindex $argv 1]
            set txt [igdar::slurp $f]
            if {![regexp -line {^\* vdd (\S+) settle (\S+)} $txt -> vdd tset]} { igdar::die "flat: $f lacks '* vdd V settle NS'" }
            set lines [lmap l [split [string trim $txt] \n] {expr {[string index $l 0] eq "*" ? [continue] : $l}}]
            set ts [lmap l [lrange $lines 1 end] {lindex $l 0}]
            set vs [lmap l [lrange $lines 1 end] {lindex $l 1}]
            set b [lindex $ts end]
            lassign [flat_verdict $ts $vs [expr {$b - $tset * 0.25e-9}] $b $vdd] ok det
            puts "IGDAR libverify-flat [file rootname [file tail $f]] [expr {$ok ? "PASS" : "FAIL"}] $det"
        }
        default { igdar::die "usage: tclsh tests/libverify.tcl check CORNER CELL ?-lib FILE? ?-mode full|ci? ?-only PATTERNS? ?-print? ?-tag NAME? | flat FILE" }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lv::main $argv
}
