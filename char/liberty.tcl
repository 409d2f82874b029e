# Igdar characteriser: Tcl writes ngspice decks over the Magic R+C extracted
# netlists, runs one deck per corner (models load once), and writes NLDM
# Liberty. Sourced by scripts/igdar.tcl (namespace igdar).
#
# Conventions: delays 50 %-50 %; transitions between the slew thresholds
# slew_lo / slew_hi of VDD on the real edge (slew_derate 1), input ramps linear
# with the table's slew between the same thresholds. The MOS-NDR C-elements'
# Y is reduced swing and starts its edges from held levels: a fall from H1
# (one input on), a rise from L2 (N-1 on). reports/ndr.md and ndr_5v0.md give
# H1 >= 0.615 VDD and L2 <= 0.31 VDD over their corners, so the thresholds sit
# at 40 % and 55 %; the char step measures the levels an edge starts from at
# each Liberty corner and fails when either margin is under held_margin (it
# prints them). An edge that does not cross a threshold fails the
# characterisation (cell, arc, corner and level named).
# Energies in pJ (V x pF):
# rise_power = E(VDD) - C_load*VDD^2, fall_power = E(VDD), so that
# internal + the tool's C V^2 / 2 per transition equals the supply energy.

namespace eval igdar::char {
    variable deckdir ""                          ;# run_corner's deck folder ("": build/char/CORNER)
    variable slew_lo 0.40
    variable slew_hi 0.55
    variable slews {0.05 0.15 0.4 1.0 2.5}       ;# ns, between the slew thresholds
    variable loads {0.001 0.005 0.01 0.025 0.05} ;# pF
    # weak drivers (the MOS-NDR C-elements reset through the valley current,
    # ~1 uA): a smaller load range and a longer edge window
    variable loads_weak {0.001 0.002 0.005 0.01 0.02}
    variable half_weak 40.0
    # arcs of ordinary cells: each slew gets its own window, half of it
    # input ramp + 2 x settle: long enough for the slowest edge, short for the fast
    variable settle 3.0
    variable t0 1.0                              ;# ns, first edge starts
    # C-element arcs start settled: the other inputs switch LEAD ns before the
    # related pin, and Y must then be flat (moved < flat x VDD in the last ns).
    # A MOS-NDR Y drifts from H2 to H1 (L1 to L2) for ~10 ns at 20 fF (ss
    # 100 C: 2.164 V 5 ns after the others, 2.115 V at 10 ns, 2.111 V at 20 ns)
    variable lead 3.0
    variable lead_weak 15.0
    variable flat 0.002
    # untimed inputs (the other inputs, a latch's data in its enable arcs)
    # switch in step ns: 0.05 ns at 5.5 V stalled ngspice's tight time step
    # (igdar__cstk4_1 at ff 5.5 V: stuck at 19.92 ns for 11 CPU-minutes)
    variable step 0.3
    # input capacitance: the pin ramps over capramp ns (full rail) once per
    # state of the other pins, each edge's charge integrated over caphalf ns
    variable capramp 3.333
    variable caphalf 6.0
    variable caphalf_weak 6.0
}

# Full-rail time of a linear input ramp whose slew (between the thresholds) is S.
proc igdar::char::ramp {s} {
    variable slew_lo; variable slew_hi
    return [expr {$s / ($slew_hi - $slew_lo)}]
}

# -------------------------------------------------------------- truth tables
# Boolean expression in Liberty syntax (! & | ^ ( ) names 0 1) evaluated
# against a dict of pin values.
proc igdar::char::eval_func {expr vals} {
    set e [string map {& " && " | " || " ^ " ^ "} $expr]
    dict for {k v} $vals { set e [regsub -all "\\m$k\\M" $e $v] }
    return [expr "($e) ? 1 : 0"]
}

proc igdar::char::bits {k n} {
    set s ""
    for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { append s [expr {($k >> $b) & 1}] }
    return $s
}

# Check the -func strings (FUNCS in their place, if given) against the
# Verilog model over every input vector. Returns {ok message}.
proc igdar::char::check_functions {name {funcs {}}} {
    lassign [igdar::io $name] ins outs
    if {![llength $funcs]} { set funcs [igdar::cell $name func] }
    set n [llength $ins]
    set vecs {}
    for {set k 0} {$k < (1 << $n)} {incr k} { lappend vecs [bits $k $n] }
    if {$n == 0} { set vecs {{}} }
    set model [igdar::model_outputs $name $ins $outs $vecs]
    foreach v $vecs m $model {
        set vals {}
        foreach p $ins b [split $v ""] { if {$p ne ""} { dict set vals $p $b } }
        foreach o $outs want [split $m ""] {
            if {![dict exists $funcs $o]} { return [list 0 "no -func for output $o"] }
            set got [eval_func [dict get $funcs $o] $vals]
            if {$got != $want} { return [list 0 "-func $o = [dict get $funcs $o] gives $got at $v, model $want"] }
        }
    }
    return [list 1 "functions agree with the model on [llength $vecs] vectors"]
}

# Arcs of a combinational cell: for each input and output, the first side
# assignment where toggling the input toggles the output. Returns a list of
# {in out unate sides} with sides a dict of the other inputs' levels.
proc igdar::char::comb_arcs {name} {
    lassign [igdar::io $name] ins outs
    set funcs [igdar::cell $name func]
    set arcs {}
    foreach o $outs {
        foreach p $ins {
            set others [lsearch -all -inline -not -exact $ins $p]
            set m [llength $others]
            for {set k 0} {$k < (1 << $m)} {incr k} {
                set sides {}
                foreach q $others b [split [bits $k $m] ""] { if {$q ne ""} { dict set sides $q $b } }
                set f0 [eval_func [dict get $funcs $o] [dict merge $sides [list $p 0]]]
                set f1 [eval_func [dict get $funcs $o] [dict merge $sides [list $p 1]]]
                if {$f0 != $f1} {
                    lappend arcs [list $p $o [expr {$f1 ? "positive_unate" : "negative_unate"}] $sides]
                    break
                }
            }
        }
    }
    return $arcs
}

# -------------------------------------------------------------- deck pieces
# One bench instance: the cell with its own VDD ammeter, inputs from sources.
# Returns the netlist text; nets are prefixed by TAG.
proc igdar::char::bench {tag name drives load} {
    set pex [file join [igdar::bdir $name] ${name}_pex.spice]
    set map [dict create VPWR ${tag}_vdd VGND 0 VPB ${tag}_vdd VNB 0]
    set t "Vam_$tag vdd ${tag}_vdd 0\n"
    dict for {p src} $drives {
        append t "V${tag}_$p ${tag}_$p 0 $src\n"
        dict set map $p ${tag}_$p
    }
    lassign [igdar::io $name] ins outs
    foreach o $outs {
        dict set map $o ${tag}_$o
        append t "C${tag}_$o ${tag}_$o 0 ${load}p\n"
    }
    # a -bias pin: its bias cell, unless this bench drives the pin itself
    if {![dict exists $drives [igdar::bias_pin $name]]} {
        lassign [igdar::bias_bench $name $tag vdd] - btxt bmap
        append t $btxt
        set map [dict merge $map $bmap]
    }
    append t [igdar::inst_line $tag $name $pex $map]\n
    return $t
}

proc igdar::char::dc {v} { return "DC $v" }

# Half-window (ns) of the arc window for input slew S: fixed for the weak
# MOS-NDR cells (their reset waits for the valley current), else ramp + 2 x settle.
proc igdar::char::half_of {s weak} {
    variable settle
    if {$weak} { return $igdar::char::half_weak }
    return [expr {[ramp $s] + 2 * $settle}]
}

# Windows of one bench: a list of {base half lead}, one per slew, back to back.
# In a window the related pin's M edges start at base + t0 + lead + k (half +
# lead) (lead: the C-elements' other inputs switch that long before); an edge's
# energy window (0.95 half after it) ends before anything else moves.
proc igdar::char::windows {slews weak m lead} {
    variable t0
    set b 0.0
    set out {}
    foreach s $slews {
        set h [half_of $s $weak]
        lappend out [list $b $h $lead]
        set b [expr {$b + $t0 + $m * ($h + $lead)}]
    }
    return $out
}

# Start of edge K of window W (the input begins to move), ns.
proc igdar::char::edge_at {w k} {
    variable t0
    lassign $w b h l
    return [expr {$b + $t0 + $l + $k * ($h + $l)}]
}

# Latch enable arc, per window {base half lead}: the data pin rises while EN is
# low, EN pulses (Q rises at its rising edge), the data pin falls while EN is
# low, EN pulses again (Q falls).  EN starts high for 0.05 ns so the DC state
# is the transparent one with the data low (Q low).  Returns {en_pwl data_pwl}.
proc igdar::char::latch_en {vdd slews wins} {
    variable step
    set e "0 $vdd 0.05n $vdd [expr {0.05 + $step}]n 0"
    set d "0 0"
    foreach s $slews w $wins {
        lassign $w b h
        set r [ramp $s]
        foreach k {0 2} {
            set a [edge_at $w $k]
            append e " ${a}n 0 [expr {$a + $r}]n $vdd [expr {$a + $h}]n $vdd [expr {$a + $h + $r}]n 0"
        }
        set f [expr {[edge_at $w 0] + 1.5 * $h}]
        append d " [expr {$b + 0.5}]n 0 [expr {$b + 0.5 + $step}]n $vdd ${f}n $vdd [expr {$f + $step}]n 0"
    }
    return [list "PWL($e)" "PWL($d)"]
}

# PWL of an input pulsed once per window: it rises at edge 0 with the window's
# slew and falls at edge 1.
proc igdar::char::train {vdd slews wins} {
    set p "0 0"
    foreach s $slews w $wins {
        set r [ramp $s]
        set a [edge_at $w 0]; set c [edge_at $w 1]
        append p " ${a}n 0 [expr {$a + $r}]n $vdd ${c}n $vdd [expr {$c + $r}]n 0"
    }
    return "PWL($p)"
}

# The other inputs of a C-element bench, per window: high from 0.2 ns into it
# (lead + 0.8 ns before the related pin rises) until lead before it falls,
# just after the rising edge's energy window.
proc igdar::char::others {vdd wins} {
    variable step
    set p "0 0"
    foreach w $wins {
        lassign $w b h l
        set m [expr {[edge_at $w 1] - $l}]
        append p " [expr {$b + 0.2}]n 0 [expr {$b + 0.2 + $step}]n $vdd ${m}n $vdd [expr {$m + $step}]n 0"
    }
    return "PWL($p)"
}

# Input-capacitance bench of pin P: one sub-window of t0 + 2 half per state of
# the other pins (STATES: a list of dicts pin -> 0/1); the other pins take the
# state 0.1 ns into it, P rises at t0 and falls at t0 + half.  Returns the
# drives dict.
proc igdar::char::cap_drives {vdd p states half} {
    variable t0; variable capramp; variable step
    set pp "0 0"
    set pq [dict create]
    set k 0
    foreach st $states {
        set b [expr {$k * ($t0 + 2 * $half)}]
        set a [expr {$b + $t0}]; set c [expr {$a + $half}]
        append pp " ${a}n 0 [expr {$a + $capramp}]n $vdd ${c}n $vdd [expr {$c + $capramp}]n 0"
        dict for {q v} $st {
            set x [expr {$v ? $vdd : 0}]
            if {![dict exists $pq $q]} { dict set pq $q "0 $x" }
            dict append pq $q " [expr {$b + 0.1}]n [lindex [dict get $pq $q] end] [expr {$b + 0.1 + $step}]n $x"
        }
        incr k
    }
    set drives [dict create $p "PWL($pp)"]
    dict for {q v} $pq { dict set drives $q "PWL($v)" }
    return $drives
}

# -------------------------------------------------------------- waveform math
# first time after tmin (and before tmax, if given) where v crosses level in
# direction dir (1 up, 0 down)
proc igdar::char::cross {ts vs level dir tmin {tmax {}}} {
    set k [first_at $ts $tmin]
    set n [llength $ts]
    for {incr k} {$k < $n} {incr k} {
        if {$tmax ne "" && [lindex $ts [expr {$k-1}]] > $tmax} { return "" }
        set v0 [lindex $vs [expr {$k-1}]]; set v1 [lindex $vs $k]
        if {($dir && $v0 < $level && $v1 >= $level) || (!$dir && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $ts [expr {$k-1}]]; set t1 [lindex $ts $k]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# index of the last time point at or before t (0 if none)
proc igdar::char::first_at {ts t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return $lo
}

# v at time t, linear between the saved points
proc igdar::char::value_at {ts vs t} {
    set k [first_at $ts $t]
    if {$k >= [llength $ts] - 1} { return [lindex $vs end] }
    set t0 [lindex $ts $k]; set t1 [lindex $ts [expr {$k+1}]]
    set v0 [lindex $vs $k]; set v1 [lindex $vs [expr {$k+1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
}

# lappend to the list at KEYS... of the nested dict in variable DV
proc igdar::char::nlappend {dv args} {
    upvar 1 $dv d
    set keys [lrange $args 0 end-1]
    set l [expr {[dict exists $d {*}$keys] ? [dict get $d {*}$keys] : {}}]
    lappend l [lindex $args end]
    dict set d {*}$keys $l
}

# integral of vs over [a, b] (trapezoid)
proc igdar::char::integrate {ts vs a b} {
    set s 0.0
    set n [llength $ts]
    for {set k [expr {max(1, [first_at $ts $a])}]} {$k < $n} {incr k} {
        set t0 [lindex $ts [expr {$k-1}]]; set t1 [lindex $ts $k]
        if {$t0 >= $b} break
        if {$t1 <= $a} continue
        set v0 [lindex $vs [expr {$k-1}]]; set v1 [lindex $vs $k]
        set s [expr {$s + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $s
}

# -------------------------------------------------------------- one corner
# Characterise NAMES at CORNER; returns dict name -> data used by write_lib.
# ONLY: the arc points {name ai si li} to run (no capacitance, no leakage).
# PART: "" everything; "en" only the latch enable arcs (their windows are twice
# as long, so they get their own deck: an idle bench costs as much per time
# step as a busy one); "noen" everything else; "static" capacitance and
# leakage only. LABEL names the deck (else resim_ for ONLY, PART for a part).
proc igdar::char::run_corner {corner names {only {}} {part {}} {label {}}} {
    variable slews; variable t0; variable slew_lo; variable slew_hi; variable flat
    # a deck holds cells of one drive class; local copies, the namespace
    # values stay as they are for the next call
    set weak [expr {[igdar::cell [lindex $names 0] seq] eq "ndr"}]
    set loads [expr {$weak ? $igdar::char::loads_weak : $igdar::char::loads}]
    set caphalf [expr {$weak ? $igdar::char::caphalf_weak : $igdar::char::caphalf}]
    set c [dict get $igdar::corners $corner]
    set vdd [dict get $c vdd]
    # (deckdir: a folder of its own for a run beside the real one, e.g. a gate case)
    set d [expr {$igdar::char::deckdir ne "" ? $igdar::char::deckdir : [file join $::root build char $corner]}]
    file mkdir $d
    set deck [igdar::models [dict get $c lib]]
    append deck ".temp [dict get $c temp]\nVdd vdd 0 $vdd\n"
    set plan {}
    set inc {}
    set tarc 0.0
    set capbenches {}
    foreach name $names {
        if {[igdar::cell $name kind] ni {logic tie}} continue
        lappend inc [file join [igdar::bdir $name] ${name}_pex.spice] {*}[lindex [igdar::bias_bench $name inc vdd] 0]
        lassign [igdar::io $name] ins outs
        set seq [igdar::cell $name seq]
        if {$seq in {ndr c}} {
            # C-element: the last input to agree drives Y (both edges); the
            # MOS-NDR ones (ndr) invert, the stacked and tree ones (c) do not
            set un [expr {$seq eq "ndr" ? "negative_unate" : "positive_unate"}]
            set arcs [lmap p $ins {list $p [lindex $outs 0] $un SEQ}]
        } elseif {$seq eq "latch"} {
            # data arcs (transparent: enable high, other data low), then the
            # enable arcs (Q follows the data at the enable's rising edge)
            set en [igdar::cell $name enable]
            set arcs {}
            foreach {dp qp} [igdar::cell $name latch] {
                set sides [dict create $en 1]
                foreach q $ins { if {$q ni [list $dp $en]} { dict set sides $q 0 } }
                lappend arcs [list $dp $qp positive_unate $sides]
            }
            foreach {dp qp} [igdar::cell $name latch] {
                lappend arcs [list $en $qp non_unate [list LATCHEN $dp]]
            }
        } else {
            set arcs [expr {[igdar::cell $name kind] eq "logic" ? [comb_arcs $name] : {}}]
        }
        set ai 0
        foreach arc $arcs {
            lassign $arc p o unate sides
            set li 0
            foreach l $loads {
                # one instance per arc and load runs through its slews, one
                # window each (windows): ngspice's subcircuit expansion grows
                # faster than linearly with the devices in a deck (1200 kit
                # devices: 31 s, 300: 3.7 s), so fewer, longer benches are cheaper
                set sis {}
                for {set si 0} {$si < [llength $slews]} {incr si} {
                    if {$only eq "" || [lsearch -exact $only [list $name $ai $si $li]] >= 0} { lappend sis $si }
                }
                if {![llength $sis]} { incr li; continue }
                set tag "a${ai}_${li}_$name"
                set ss [lmap si $sis {lindex $slews $si}]
                set mode [expr {[lindex $sides 0] eq "LATCHEN" ? "en" : ($sides eq "SEQ" ? "seq" : "")}]
                if {($part eq "en" && $mode ne "en") || ($part eq "noen" && $mode eq "en") || $part eq "static"} break
                set lead [expr {$mode ne "seq" ? 0.0 : ($weak ? $igdar::char::lead_weak : $igdar::char::lead)}]
                set m [expr {$mode eq "en" ? 4 : 2}]
                set wins [windows $ss $weak $m $lead]
                set drives [dict create $p [train $vdd $ss $wins]]
                if {$mode eq "en"} {
                    lassign [latch_en $vdd $ss $wins] epwl dpwl
                    set dp [lindex $sides 1]
                    set drives [dict create $p $epwl $dp $dpwl]
                    foreach q $ins { if {$q ni [list $p $dp]} { dict set drives $q [dc 0] } }
                } elseif {$mode eq "seq"} {
                    # per window: others rise first (Y settles, holds), P rises
                    # (Y switches); others fall (Y settles, holds), P falls (Y switches back)
                    foreach q $ins {
                        if {$q ne $p} { dict set drives $q [others $vdd $wins] }
                    }
                } else {
                    dict for {q b} $sides { dict set drives $q [dc [expr {$b ? $vdd : 0}]] }
                }
                append deck [bench $tag $name $drives $l]
                set k 0
                foreach si $sis w $wins {
                    lappend plan [list arc $name $ai $si $li $tag $p $o $unate [lindex $slews $si] $l $k $w $mode]
                    incr k
                }
                lassign [lindex $wins end] b h ld
                set tarc [expr {max($tarc, $b + $t0 + $m * ($h + $ld))}]
                incr li
            }
            incr ai
        }
        if {$only ne "" || $part eq "en"} continue
        # input capacitance: a pin ramps once per state of the other inputs,
        # charge / VDD (a -bias pin too: the load its bias cell sees, the
        # inputs low); a long sweep is split over instances (below)
        foreach p [concat $ins [igdar::bias_pin $name]] {
            set others [lsearch -all -inline -not -exact $ins $p]
            set states {}
            if {$p in $ins} {
                set n [llength $others]
                for {set k 0} {$k < (1 << $n)} {incr k} {
                    set st {}
                    foreach q $others b [split [bits $k $n] ""] { if {$q ne ""} { dict set st $q $b } }
                    lappend states $st
                }
            } else {
                set st {}
                foreach q $ins { dict set st $q 0 }
                set states [list $st]
            }
            lappend capbenches [list $name $p $states]
        }
        # leakage per input state (DC, read at the end of the transient); a
        # state-holding cell only in its two settled states
        set n [llength $ins]
        set states {}
        for {set k 0} {$k < (1 << $n)} {incr k} { lappend states [bits $k $n] }
        if {$seq in {ndr c}} { set states [list [string repeat 0 $n] [string repeat 1 $n]] }
        if {$seq eq "latch"} {
            # transparent states only (enable high): the stored value is defined
            set ei [lsearch $ins [igdar::cell $name enable]]
            set states [lmap v $states {if {![string index $v $ei]} continue; set v}]
        }
        set k -1
        foreach v $states {
            incr k
            set tag "l${k}_$name"
            set drives {}
            foreach q $ins b [split $v ""] { if {$q ne ""} { dict set drives $q [dc [expr {$b ? $vdd : 0}]] } }
            append deck [bench $tag $name $drives 0.001]
            lappend plan [list leak $name $v $tag]
        }
    }
    # the capacitance sweeps: instances of at most the arcs' length (an
    # instance running past the others would lengthen the whole deck); in a
    # static deck one instance per pin
    set sub [expr {$t0 + 2 * $caphalf}]
    set per [expr {$part eq "static" ? 1 << 20 : max(1, int(max($tarc, $sub) / $sub))}]
    set tcap $sub
    foreach cb $capbenches {
        lassign $cb name p states
        set j 0
        for {set k 0} {$k < [llength $states]} {incr k $per} {
            set part_states [lrange $states $k [expr {$k + $per - 1}]]
            set tag "c${j}_${p}_$name"
            set drives [cap_drives $vdd $p $part_states $caphalf]
            # series ammeter on the pin
            set b [bench $tag $name $drives 0.001]
            set b [string map [list "V${tag}_$p ${tag}_$p 0" "V${tag}_$p ${tag}_${p}s 0"] $b]
            append b "Vi_$tag ${tag}_${p}s ${tag}_$p 0\n"
            append deck $b
            lappend plan [list cap $name $p $tag [llength $part_states]]
            set tcap [expr {max($tcap, [llength $part_states] * $sub)}]
            incr j
        }
    }
    foreach f [lsort -unique $inc] { set deck ".include $f\n$deck" }
    set deck "* Igdar characterisation at $corner (generated)\n$deck"
    set tend [expr {max($tarc, $tcap)}]
    set vecs {}
    foreach e $plan {
        switch [lindex $e 0] {
            arc  {
                # windows of one instance share its vectors
                set tag [lindex $e 5]
                if {[lindex $e 11] == 0} { lappend vecs "v(${tag}_[lindex $e 6])" "v(${tag}_[lindex $e 7])" "i(Vam_$tag)" }
            }
            cap  { set tag [lindex $e 3]; lappend vecs "i(Vi_$tag)" }
            leak { set tag [lindex $e 3]; lappend vecs "i(Vam_$tag)" }
        }
    }
    # one ngspice thread: with OpenMP threads from parallel decks sharing two
    # cores, a 4 s deck took 170 s (spin-waiting), so make supplies the parallelism.
    # Time step: ngspice's defaults (reltol 1e-3, trtol 7) let it step over an
    # inverter's 15 ps edge with 30-50 ps steps, and the saved points, joined by
    # straight lines, made inv_2 at 1 fF fall in 0.029 ns (35-65 %) where a
    # 1 ps step gives 0.015 ns (delays 3 % off); reltol 1e-4 and trtol 1 put
    # the steps on the edges: within 2 % of the 1 ps run on every inv_2 entry,
    # at the same CPU, and with TMAX 0.2 ns (quiet stretches) the long MOS-NDR
    # decks run in 65 % of the time (medians within 0.4 % of a 10 ps run)
    append deck ".option method=gear klu reltol=1e-4 trtol=1\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran 0.05n ${tend}n 0 0.2n\n"
    # wrdata in chunks: one very long line is slow to write and read
    if {$label eq ""} { set label [expr {$only ne "" ? "resim" : $part}] }
    set base [lindex $names 0][expr {$label eq "" ? "" : "_$label"}]
    set chunks {}
    for {set k 0} {$k < [llength $vecs]} {incr k 60} {
        set f [file join $d ${base}_[expr {$k / 60}].txt]
        lappend chunks $f
        append deck "wrdata $f [join [lrange $vecs $k [expr {$k + 59}]]]\n"
    }
    append deck "quit\n.endc\n.end\n"
    set deckf [file join $d $base.spice]
    igdar::spit $deckf $deck
    foreach f $chunks { file delete $f }
    lassign [igdar::ngspice_deck $deckf] st log
    igdar::spit [file rootname $deckf].log $log
    set w [dict create]
    foreach f $chunks {
        if {![file exists $f]} { error "ngspice failed at $corner: [string range $log end-400 end]" }
        set w [dict merge $w [igdar::read_wrdata $f]]
    }
    # ngspice may change the case of vector names: look them up in lower case
    set lw [dict create]
    dict for {k v} $w { dict set lw [string tolower $k] $v }
    set w $lw
    set ts [dict get $w time]
    set res [dict create]
    foreach e $plan {
        switch [lindex $e 0] {
            arc {
                lassign $e - name ai si li tag p o unate s l k win mode
                lassign $win base hw
                set vi [dict get $w [string tolower "v(${tag}_$p)"]]
                set vo [dict get $w [string tolower "v(${tag}_$o)"]]
                set ia [dict get $w [string tolower "i(vam_$tag)"]]
                foreach edge {0 1} {
                    if {$mode eq "en"} {
                        # both edges follow a rising enable; Q rises, then falls
                        set tin0 [expr {[edge_at $win [expr {2 * $edge}]] * 1e-9}]
                        set indir 1
                        set outdir [expr {$edge == 0}]
                    } else {
                        set tin0 [expr {[edge_at $win $edge] * 1e-9}]
                        set indir [expr {$edge == 0}]
                        set outdir [expr {$unate eq "positive_unate" ? $indir : !$indir}]
                    }
                    set rf [expr {$outdir ? "rise" : "fall"}]
                    set what "$name arc $p->$o $rf at $corner (slew $s, load $l)"
                    set v0 [value_at $ts $vo $tin0]
                    if {$mode eq "seq"} {
                        # settled: Y flat over the last ns before the related pin moves
                        set dv [expr {abs($v0 - [value_at $ts $vo [expr {$tin0 - 1e-9}]])}]
                        if {$dv > $flat * $vdd} {
                            error "$what: Y not settled before the related pin ([format %.1f [expr {1e3 * $dv}]] mV in the last ns, limit [format %.1f [expr {1e3 * $flat * $vdd}]])"
                        }
                    }
                    set tlim [expr {$tin0 + $hw * 1e-9}]
                    set tin [cross $ts $vi [expr {$vdd / 2}] $indir $tin0 $tlim]
                    set tout [cross $ts $vo [expr {$vdd / 2}] $outdir $tin0 $tlim]
                    set la [expr {$outdir ? $slew_lo : $slew_hi}]
                    set lb [expr {$outdir ? $slew_hi : $slew_lo}]
                    set ta [cross $ts $vo [expr {$vdd * $la}] $outdir $tin0 $tlim]
                    set tb [cross $ts $vo [expr {$vdd * $lb}] $outdir $tin0 $tlim]
                    foreach x [list $tout $ta $tb] lv [list 0.5 $la $lb] {
                        if {$x eq ""} {
                            error "$what: Y does not cross [format %g [expr {100 * $lv}]] % of VDD within the window (from [format %.3f $v0] V)"
                        }
                    }
                    if {$tin eq ""} { error "$what: the input did not switch" }
                    # supply energy over the edge window (ammeter current flows into the cell)
                    set e [expr {$vdd * [integrate $ts $ia $tin0 [expr {$tin0 + $hw * 1e-9 * 0.95}]]}]
                    set ej [expr {$e * 1e12}]
                    if {$outdir} { set ej [expr {$ej - $l * $vdd * $vdd}] }
                    dict set res $name arc $ai info [list $p $o $unate [expr {$mode eq "en" ? "rising_edge" : "combinational"}]]
                    dict set res $name arc $ai cell_$rf $si $li [expr {($tout - $tin) * 1e9}]
                    dict set res $name arc $ai ${rf}_transition $si $li [expr {($tb - $ta) * 1e9}]
                    dict set res $name arc $ai ${rf}_power $si $li $ej
                    # the level an edge starts from, as a fraction of VDD
                    if {$mode eq "seq"} { nlappend res $name start $rf [expr {$v0 / $vdd}] }
                }
            }
            cap {
                lassign $e - name p tag nst
                set ii [dict get $w [string tolower "i(vi_$tag)"]]
                for {set k 0} {$k < $nst} {incr k} {
                    set a [expr {$k * ($t0 + 2 * $caphalf) + $t0}]
                    set up [integrate $ts $ii [expr {$a * 1e-9}] [expr {($a + $caphalf) * 1e-9}]]
                    set dn [integrate $ts $ii [expr {($a + $caphalf) * 1e-9}] [expr {($a + 2 * $caphalf) * 1e-9}]]
                    nlappend res $name cap $p rise [expr {abs($up) / $vdd * 1e12}]
                    nlappend res $name cap $p fall [expr {abs($dn) / $vdd * 1e12}]
                }
            }
            leak {
                lassign $e - name v tag
                set ia [dict get $w [string tolower "i(vam_$tag)"]]
                # mean over the last nanosecond, in nW
                set a [expr {($tend - 1.0) * 1e-9}]
                set q [integrate $ts $ia $a [expr {$tend * 1e-9}]]
                dict set res $name leak $v [expr {abs($q / 1e-9) * $vdd * 1e9}]
            }
        }
    }
    return $res
}

# -------------------------------------------------------------- setup / hold
# Latch setup and hold to the enable's falling edge, as tables over the data
# pin's and the enable's slews (the smallest and the largest of the index).
# Every bench moves both rails at once, the true rail one way and the false
# rail the other, in a sweep of trials one after another (one instance per
# bench and slew pair):
#   setup: old data while enable high; new data arrives OFF before the enable's
#          falling 50 % point; after it the latch must hold the new data
#   hold:  the data changes TH after that point; the latch must keep the old data
# The constraint is the smallest value from which every larger one passes:
# a coarse sweep (cstep1 over [cmin, cmax]) brackets it, a fine one (cstep2
# over the bracket, a second deck) gives it, conservative by at most cstep2;
# both sweeps' trials count (with a 16.7 ns enable ramp the latch decides
# slowly, and a trial at the edge of the bracket went either way between the
# two decks: the later passing value is taken). A sweep whose largest value
# still fails is an error.
# Returns dict pin -> {setup {rise {table} fall {table}} hold {...}}, a table
# being a list of rows (data slew) of values (enable slew).
namespace eval igdar::char {
    variable cmin -2.0
    variable cmax 4.0
    variable cstep1 1.0
    variable cstep2 0.25
}
proc igdar::char::cslews {} {
    variable slews
    return [list [lindex $slews 0] [lindex $slews end]]
}

# One sweep deck. RANGES: dict "kind up di ei" -> list of trial values.
# Returns dict "kind up di ei rail" -> list of pass flags (rail T or F).
proc igdar::char::constraint_deck {corner name ranges tag0} {
    set c [dict get $igdar::corners $corner]
    set vdd [dict get $c vdd]
    set en [igdar::cell $name enable]
    lassign [igdar::io $name] ins outs
    lassign [igdar::cell $name latch] dT qT dF qF
    set d [file join $::root build char $corner]
    set deck "* Igdar latch setup/hold of $name at $corner (generated)\n"
    append deck [igdar::models [dict get $c lib]]
    append deck ".temp [dict get $c temp]\nVdd vdd 0 $vdd\n"
    append deck ".include [file join [igdar::bdir $name] ${name}_pex.spice]\n"
    set vecs {}
    set tend 0.0
    set plan {}
    set cs [cslews]
    dict for {key vals} $ranges {
        lassign $key kind up di ei
        set rd [ramp [lindex $cs $di]]; set re [ramp [lindex $cs $ei]]
        # the enable falls tf into a trial (the same in both sweeps): room for
        # the data's ramp at the farthest offset; the trial ends 5 ns after
        # the enable's ramp, sampled 1 ns before
        set vmax [expr {max(abs($igdar::char::cmin), abs($igdar::char::cmax)) + $igdar::char::cstep1}]
        set tf [expr {$vmax + $rd / 2 + $re / 2 + 1.0}]
        set tl [expr {$tf + $re + 5.0}]
        set tag "${kind}${up}_${di}${ei}_$name"
        set pe "0 0"; set pt "0 [expr {$up ? 0 : $vdd}]"; set pf "0 [expr {$up ? $vdd : 0}]"
        set o1 [expr {$up ? 0 : $vdd}]; set n1 [expr {$up ? $vdd : 0}]
        set k 0
        foreach v $vals {
            set b [expr {$k * $tl}]
            set e50 [expr {$b + $tf + $re / 2}]
            # enable high from the trial start (old data set with it), falls at tf
            append pe " [expr {$b + 0.1}]n 0 [expr {$b + 0.2}]n $vdd [expr {$b + $tf}]n $vdd [expr {$b + $tf + $re}]n 0"
            set tc [expr {($kind eq "setup" ? $e50 - $v : $e50 + $v) - $rd / 2}]
            append pt " [expr {$b + 0.1}]n $o1 ${tc}n $o1 [expr {$tc + $rd}]n $n1 [expr {$b + $tl - 0.05}]n $n1"
            append pf " [expr {$b + 0.1}]n $n1 ${tc}n $n1 [expr {$tc + $rd}]n $o1 [expr {$b + $tl - 0.05}]n $o1"
            incr k
        }
        set drives [dict create $en "PWL($pe)" $dT "PWL($pt)" $dF "PWL($pf)"]
        foreach q $ins { if {$q ni [list $en $dT $dF]} { dict set drives $q [dc 0] } }
        append deck [bench $tag $name $drives 0.005]
        lappend vecs "v(${tag}_$qT)" "v(${tag}_$qF)"
        lappend plan $key $tag $tl
        set tend [expr {max($tend, [llength $vals] * $tl)}]
    }
    set out [file join $d ${name}_$tag0.txt]
    # pass / fail trials, read 4 ns after the enable's ramp: the default
    # tolerances (the arcs' tight ones took twice the time)
    append deck ".option method=gear klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran 0.05n ${tend}n\nwrdata $out [join $vecs]\nquit\n.endc\n.end\n"
    set deckf [file join $d ${name}_$tag0.spice]
    igdar::spit $deckf $deck
    file delete $out
    lassign [igdar::ngspice_deck $deckf] st log
    igdar::spit [file rootname $deckf].log $log
    if {![file exists $out]} { error "ngspice failed: [string range $log end-400 end]" }
    set w [dict create]
    dict for {k v} [igdar::read_wrdata $out] { dict set w [string tolower $k] $v }
    set ts [dict get $w time]
    set res [dict create]
    foreach {key tag tl} $plan {
        lassign $key kind up
        set vals [dict get $ranges $key]
        foreach q [list $qT $qF] rail {T F} {
            # the new value of this rail's data; setup wants it, hold the old one
            set new [expr {$rail eq "T" ? $up : !$up}]
            set want [expr {$kind eq "setup" ? $new : !$new}]
            set vs [dict get $w [string tolower "v(${tag}_$q)"]]
            set pass {}
            for {set k 0} {$k < [llength $vals]} {incr k} {
                set x [value_at $ts $vs [expr {(($k + 1) * $tl - 1.0) * 1e-9}]]
                lappend pass [expr {$want ? $x > 0.9 * $vdd : $x < 0.1 * $vdd}]
            }
            dict set res [concat $key $rail] $pass
        }
    }
    return $res
}

# The constraint from a sweep: the smallest value from which every larger one passes.
proc igdar::char::constraint_of {vals pass what} {
    if {![lindex $pass end]} { error "$what: fails even at [lindex $vals end] ns" }
    set cval [lindex $vals end]
    for {set k [expr {[llength $vals] - 1}]} {$k >= 0 && [lindex $pass $k]} {incr k -1} { set cval [lindex $vals $k] }
    return $cval
}

proc igdar::char::run_constraints {corner name} {
    variable cmin; variable cmax; variable cstep1; variable cstep2
    lassign [igdar::cell $name latch] dT qT dF qF
    if {$dF eq ""} { error "$name: -latch needs two data/output pairs (true and false rail)" }
    set n1 [expr {int(round(($cmax - $cmin) / $cstep1)) + 1}]
    set coarse {}
    for {set k 0} {$k < $n1} {incr k} { lappend coarse [expr {$cmin + $k * $cstep1}] }
    set keys {}
    foreach kind {setup hold} { foreach up {1 0} { foreach di {0 1} { foreach ei {0 1} { lappend keys [list $kind $up $di $ei] } } } }
    set r1 [dict create]
    foreach key $keys { dict set r1 $key $coarse }
    set p1 [constraint_deck $corner $name $r1 constraints1]
    # the fine sweep of each bench: inside the coarse bracket of each rail
    set r2 [dict create]
    foreach key $keys {
        set fine {}
        foreach rail {T F} {
            set cv [constraint_of $coarse [dict get $p1 [concat $key $rail]] "$name $key $rail (coarse)"]
            for {set k 1} {$k * $cstep2 < $cstep1 - 1e-9} {incr k} { lappend fine [expr {$cv - $k * $cstep2}] }
        }
        dict set r2 $key [lsort -real -unique $fine]
    }
    set p2 [constraint_deck $corner $name $r2 constraints2]
    set res [dict create]
    foreach key $keys {
        lassign $key kind up di ei
        foreach rail {T F} dp [list $dT $dF] {
            set new [expr {$rail eq "T" ? $up : !$up}]
            set rf [expr {$new ? "rise" : "fall"}]
            set what "$name $kind of $dp ($rf, slews [lindex [cslews] $di] / [lindex [cslews] $ei] ns)"
            # both sweeps' trials in order of the value
            set tr [lsort -real -index 0 [concat \
                [lmap v $coarse x [dict get $p1 [concat $key $rail]] {list $v $x}] \
                [lmap v [dict get $r2 $key] x [dict get $p2 [concat $key $rail]] {list $v $x}]]]
            set cv [constraint_of [lmap x $tr {lindex $x 0}] [lmap x $tr {lindex $x 1}] $what]
            dict set res $dp $kind $rf $di $ei $cv
        }
    }
    return $res
}

# -------------------------------------------------------------- Liberty text
proc igdar::char::fmt {x} { return [format %.5f $x] }

proc igdar::char::table {name vals {tpl igdar_tbl}} {
    variable slews
    variable loads
    set rows {}
    foreach si [lsort -integer [dict keys $vals]] {
        set r {}
        foreach li [lsort -integer [dict keys [dict get $vals $si]]] { lappend r [fmt [dict get $vals $si $li]] }
        lappend rows "\"[join $r {, }]\""
    }
    return "          $name ($tpl) \{\n            values ([join $rows ", \\\n                    "]);\n          \}\n"
}

proc igdar::char::ptable {name vals {tpl igdar_tbl}} {
    set t [table $name $vals $tpl]
    return [string map {igdar_tbl igdar_pwr} $t]
}

proc igdar::char::write_lib {corner names res} {
    variable slews
    variable loads
    set c [dict get $igdar::corners $corner]
    set vdd [dict get $c vdd]
    set lib "igdar__$corner"
    set t "/* Generated by `make views` (char/liberty.tcl) from Magic R+C extracted netlists\n"
    append t "   in ngspice [dict get $c lib] at [dict get $c temp] C, [dict get $c vdd] V. Do not edit. */\n"
    append t "library ($lib) \{\n  delay_model : table_lookup;\n  technology (cmos);\n"
    append t "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
    append t "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n"
    append t "  capacitive_load_unit (1, pf);\n"
    append t "  nom_process : 1.0;\n  nom_temperature : [dict get $c temp];\n  nom_voltage : $vdd;\n"
    append t "  operating_conditions ($corner) \{\n    process : 1.0;\n    temperature : [dict get $c temp];\n    voltage : $vdd;\n  \}\n"
    append t "  default_operating_conditions : $corner;\n"
    append t "  voltage_map (VPWR, $vdd);\n  voltage_map (VGND, 0.0);\n  voltage_map (VPB, $vdd);\n  voltage_map (VNB, 0.0);\n"
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        append t "  $k : 50.0;\n"
    }
    set lo [format %.1f [expr {100 * $igdar::char::slew_lo}]]
    set hi [format %.1f [expr {100 * $igdar::char::slew_hi}]]
    append t "  slew_lower_threshold_pct_rise : $lo;\n  slew_lower_threshold_pct_fall : $lo;\n"
    append t "  slew_upper_threshold_pct_rise : $hi;\n  slew_upper_threshold_pct_fall : $hi;\n"
    append t "  slew_derate_from_library : 1.0;\n"
    append t "  default_cell_leakage_power : 0.0;\n  default_fanout_load : 1.0;\n"
    append t "  default_inout_pin_cap : 0.0;\n  default_input_pin_cap : 0.0;\n  default_output_pin_cap : 0.0;\n"
    append t "  default_leakage_power_density : 0.0;\n  default_max_transition : [igdar::spec lib_max_transition_ns];\n"
    set ix1 [join [lmap s $slews {format %.4f $s}] {, }]
    set ix2 [join [lmap l $loads {format %.4f $l}] {, }]
    append t "  lu_table_template (igdar_tbl) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix2\");\n  \}\n"
    set ix3 [join [lmap l $igdar::char::loads_weak {format %.4f $l}] {, }]
    append t "  lu_table_template (igdar_tbl_weak) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix3\");\n  \}\n"
    append t "  power_lut_template (igdar_pwr_weak) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix3\");\n  \}\n"
    set ix4 [join [lmap s [cslews] {format %.4f $s}] {, }]
    append t "  lu_table_template (igdar_cons) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
    append t "    index_1 (\"$ix4\");\n    index_2 (\"$ix4\");\n  \}\n"
    append t "  power_lut_template (igdar_pwr) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix2\");\n  \}\n"
    foreach name $names {
        set kind [igdar::cell $name kind]
        lassign [igdar::cell_size $name] w h
        append t "  cell ($name) \{\n    area : [format %.4f [expr {$w * $h}]];\n"
        if {$kind in {tap fill decap}} {
            append t "    dont_touch : true;\n    dont_use : true;\n"
            set pgs {VPWR VGND}
            if {$kind ne "tap"} { lappend pgs VPB VNB }
        } else {
            set pgs {VPWR VGND VPB VNB}
        }
        foreach pg $pgs {
            set ty [dict get {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} $pg]
            append t "    pg_pin ($pg) \{\n      pg_type : $ty;\n      voltage_name : $pg;\n    \}\n"
        }
        if {$kind eq "bias"} {
            # an analogue bias source: its pins, no function, never for synthesis
            append t "    dont_use : true;\n"
            dict for {p d} [igdar::pin_dirs $name] {
                if {$p in $pgs} continue
                append t "    pin ($p) \{\n      direction : [expr {$d eq "O" ? "output" : "input"}];\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n    \}\n"
            }
        }
        if {$kind ni {logic tie}} { append t "  \}\n"; continue }
        lassign [igdar::io $name] ins outs
        set r [dict get $res $name]
        if {[dict exists $r leak]} {
            set tot 0.0; set n 0
            dict for {v p} [dict get $r leak] {
                set when {}
                foreach q $ins b [split $v ""] { if {$q ne ""} { lappend when [expr {$b ? $q : "!$q"}] } }
                append t "    leakage_power () \{\n      value : [fmt $p];\n"
                if {[llength $when]} { append t "      when : \"[join $when &]\";\n" }
                append t "      related_pg_pin : VPWR;\n    \}\n"
                set tot [expr {$tot + $p}]; incr n
            }
            append t "    cell_leakage_power : [fmt [expr {$tot / $n}]];\n"
        }
        set seq [igdar::cell $name seq]
        if {$seq eq "latch"} {
            # one latch group per rail, all enabled by the same pin
            foreach {dp qp} [igdar::cell $name latch] {
                append t "    latch (I$qp, I${qp}N) \{\n      enable : \"[igdar::cell $name enable]\";\n      data_in : \"$dp\";\n    \}\n"
            }
        }
        foreach p [concat $ins [igdar::bias_pin $name]] {
            # over every state of the other inputs: the worst case, and the range
            set cr [dict get $r cap $p rise]; set cf [dict get $r cap $p fall]
            set crx [tcl::mathfunc::max {*}$cr]; set cfx [tcl::mathfunc::max {*}$cf]
            append t "    pin ($p) \{\n      direction : input;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
            append t "      capacitance : [fmt [expr {max($crx, $cfx)}]];\n"
            append t "      rise_capacitance : [fmt $crx];\n      fall_capacitance : [fmt $cfx];\n"
            append t "      rise_capacitance_range ([fmt [tcl::mathfunc::min {*}$cr]], [fmt $crx]);\n"
            append t "      fall_capacitance_range ([fmt [tcl::mathfunc::min {*}$cf]], [fmt $cfx]);\n"
            if {$seq eq "latch" && $p eq [igdar::cell $name enable]} { append t "      clock : true;\n" }
            if {[dict exists $r constraint $p]} {
                # setup / hold to the enable's falling edge over both slews (run_constraints)
                foreach {k tt} {setup setup_falling hold hold_falling} {
                    append t "      timing () \{\n        related_pin : \"[igdar::cell $name enable]\";\n        timing_type : $tt;\n"
                    foreach {rf c} {rise rise_constraint fall fall_constraint} {
                        append t [table $c [dict get $r constraint $p $k $rf] igdar_cons]
                    }
                    append t "      \}\n"
                }
            }
            append t "    \}\n"
        }
        if {$seq in {ndr c}} {
            # C-element: Y follows the inputs when every input agrees (inverted
            # for ndr: low when every input is high), else it holds (N)
            set hi [expr {$seq eq "ndr" ? "L" : "H"}]
            set lo [expr {$seq eq "ndr" ? "H" : "L"}]
            set rows {}
            lappend rows "[join [lrepeat [llength $ins] H]] : - : $hi"
            lappend rows "[join [lrepeat [llength $ins] L]] : - : $lo"
            foreach i $ins {
                foreach j $ins {
                    if {$i eq $j} continue
                    lappend rows "[join [lmap q $ins {expr {$q eq $i ? "H" : ($q eq $j ? "L" : "-")}}]] : - : N"
                }
            }
            append t "    statetable (\"[join $ins { }]\", \"IQ\") \{\n      table : \"[join $rows ", \\\n               "]\";\n    \}\n"
        }
        foreach o $outs {
            append t "    pin ($o) \{\n      direction : output;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
            if {$seq in {ndr c}} { append t "      state_function : \"IQ\";\n" }
            if {$seq eq "latch"} { append t "      function : \"I$o\";\n" }
            if {[dict exists [igdar::cell $name func] $o]} {
                append t "      function : \"[dict get [igdar::cell $name func] $o]\";\n"
            }
            lassign [dict get $r limits $o] mt mc
            append t "      max_transition : $mt;\n      max_capacitance : [fmt $mc];\n"
            if {[dict exists $r arc]} {
                dict for {ai a} [dict get $r arc] {
                    lassign [dict get $a info] p ao unate ttype
                    if {$ao ne $o} continue
                    if {$ttype eq ""} { set ttype combinational }
                    append t "      timing () \{\n        related_pin : \"$p\";\n        timing_sense : $unate;\n        timing_type : $ttype;\n"
                    set tpl [expr {$seq eq "ndr" ? "igdar_tbl_weak" : "igdar_tbl"}]
                    foreach k {cell_rise rise_transition cell_fall fall_transition} { append t [table $k [dict get $a $k] $tpl] }
                    append t "      \}\n"
                    append t "      internal_power () \{\n        related_pin : \"$p\";\n        related_pg_pin : VPWR;\n"
                    foreach k {rise_power fall_power} { append t [ptable $k [dict get $a $k] $tpl] }
                    append t "      \}\n"
                }
            }
            append t "    \}\n"
        }
        append t "  \}\n"
    }
    append t "\}\n"
    return $t
}

# -------------------------------------------------------------- verdicts
# Output pin limits from a cell's own tables: max_transition the spec's; the
# largest load (up to the spec's max_capacitance of its class) at which no
# transition of the pin's tables, at any input slew, exceeds it (linear in the
# load between index points, as STA reads the table). Where even the smallest
# load exceeds it, max_capacitance stays at that load and an UNMET row says so.
# Returns {limits rows}: limits dict pin -> {max_transition max_capacitance}.
namespace eval igdar::char { variable held_margin 0.05 }
proc igdar::char::pin_limits {corner name r} {
    set mt [igdar::spec lib_max_transition_ns]
    set weak [expr {[igdar::cell $name seq] eq "ndr"}]
    set mc [dict get [igdar::spec lib_max_capacitance_pf] [expr {$weak ? "ndr" : "logic"}]]
    set loads [expr {$weak ? $igdar::char::loads_weak : $igdar::char::loads}]
    lassign [igdar::io $name] ins outs
    set limits [dict create]
    set rows {}
    foreach o $outs {
        # worst transition per load index over the pin's arcs, edges and slews
        set worst [lrepeat [llength $loads] 0.0]
        if {[dict exists $r arc]} {
            dict for {ai a} [dict get $r arc] {
                if {[lindex [dict get $a info] 1] ne $o} continue
                foreach k {rise_transition fall_transition} {
                    dict for {si row} [dict get $a $k] {
                        dict for {li v} $row { lset worst $li [expr {max([lindex $worst $li], $v)}] }
                    }
                }
            }
        }
        set cap $mc
        if {[lindex $worst 0] > $mt} {
            set cap [lindex $loads 0]
            lappend rows [igdar::row "Liberty transition over max_transition" "$name pin $o, corner $corner" \
                "[format %.3f [lindex $worst 0]] ns at [format %g [expr {1e3 * $cap}]] fF, the table's smallest load" \
                "max_transition [format %.3f $mt] ns (Liberty; [igdar::spec_cite lib_max_transition_ns])"]
        } else {
            for {set j 1} {$j < [llength $loads]} {incr j} {
                set t1 [lindex $worst $j]
                if {$t1 <= $mt} continue
                set l0 [lindex $loads [expr {$j-1}]]; set l1 [lindex $loads $j]
                set t0 [lindex $worst [expr {$j-1}]]
                set x [expr {$l0 + ($mt - $t0) * ($l1 - $l0) / ($t1 - $t0)}]
                # down to the Liberty's 5 decimals
                set cap [expr {min($mc, floor($x * 1e5) / 1e5)}]
                break
            }
        }
        dict set limits $o [list $mt $cap]
    }
    return [list $limits $rows]
}

# The MOS-NDR edges' start levels (fractions of VDD) against the slew
# thresholds: a fall starts at H1 at least held_margin above slew_hi, a rise at
# L2 at least held_margin below slew_lo. Returns {ok detail}.
proc igdar::char::judge_held {h1 l2} {
    variable slew_lo; variable slew_hi; variable held_margin
    set mh [expr {$h1 - $slew_hi}]; set ml [expr {$slew_lo - $l2}]
    set ok [expr {$mh >= $held_margin && $ml >= $held_margin}]
    set d [format "held H1 >= %.3f VDD, L2 <= %.3f VDD: margins %.1f %% over the %g %% and %.1f %% under the %g %% threshold (limit %g %%)" \
        $h1 $l2 [expr {100 * $mh}] [expr {100 * $slew_hi}] [expr {100 * $ml}] [expr {100 * $slew_lo}] [expr {100 * $held_margin}]]
    return [list $ok $d]
}

# A cell's arcs and static data, in one deck or, for a cell of four or more
# arcs, one deck per arc and one for capacitance and leakage: ngspice's cost
# grows faster than the instances of a deck (igdar__ctree4_1 at tt: 127 s in
# one deck, 12 s for one arc's five loads), the models load once per deck.
proc igdar::char::run_split {corner name latch} {
    if {$latch} { return [run_corner $corner [list $name] {} noen] }
    lassign [igdar::io $name] ins outs
    set seq [igdar::cell $name seq]
    set n [expr {$seq in {ndr c} ? [llength $ins] : [llength [comb_arcs $name]]}]
    if {$n < 4} { return [run_corner $corner [list $name] {} {}] }
    variable slews
    set loads [expr {$seq eq "ndr" ? $igdar::char::loads_weak : $igdar::char::loads}]
    set res [dict get [run_corner $corner [list $name] {} static] $name]
    for {set ai 0} {$ai < $n} {incr ai} {
        set only {}
        for {set si 0} {$si < [llength $slews]} {incr si} {
            for {set li 0} {$li < [llength $loads]} {incr li} { lappend only [list $name $ai $si $li] }
        }
        set r [dict get [run_corner $corner [list $name] $only {} arc$ai] $name]
        dict set res arc $ai [dict get $r arc $ai]
        if {[dict exists $r start]} {
            foreach rf {rise fall} { foreach v [dict get $r start $rf] { nlappend res start $rf $v } }
        }
    }
    return [dict create $name $res]
}

# -------------------------------------------------------------- steps
# One cell at one corner: its own deck (small decks keep ngspice's time steps
# local to one cell; the models still load once per deck). Writes a .dat.
# The step also checks the -func strings against the Verilog model and, for
# the MOS-NDR cells, the held levels against the slew thresholds.
proc igdar::step_char {corner name} {
    set d [file join $::root build char $corner]
    file mkdir $d
    set f [file join $d $name.dat]
    file delete $f
    set t0 [clock milliseconds]
    set notes {}
    set rows {}
    if {[igdar::cell $name kind] in {logic tie}} {
        if {[llength [igdar::cell $name func]]} {
            if {[catch {char::check_functions $name} fr]} { set fr [list 0 "function check: $fr"] }
            lassign $fr ok msg
            if {!$ok} { return [result char-$corner $name 0 "Liberty function: $msg"] }
            lappend notes $msg
        }
        set latch [expr {[igdar::cell $name seq] eq "latch"}]
        if {[catch {set res [char::run_split $corner $name $latch]} err]} {
            return [result char-$corner $name 0 $err]
        }
        if {$latch} {
            if {[catch {set en [char::run_corner $corner [list $name] {} en]} err]} {
                return [result char-$corner $name 0 "enable arcs: $err"]
            }
            dict for {ai a} [dict get $en $name arc] { dict set res $name arc $ai $a }
            if {[catch {dict set res $name constraint [char::run_constraints $corner $name]} err]} {
                return [result char-$corner $name 0 "setup/hold: $err"]
            }
        }
        lassign [char::pin_limits $corner $name [dict get $res $name]] lim rows
        dict set res $name limits $lim
        if {[igdar::cell $name seq] eq "ndr"} {
            set h1 [tcl::mathfunc::min {*}[dict get $res $name start fall]]
            set l2 [tcl::mathfunc::max {*}[dict get $res $name start rise]]
            lassign [char::judge_held $h1 $l2] ok msg
            if {!$ok} { return [result char-$corner $name 0 $msg] }
            lappend notes $msg
        }
    } else {
        set res [dict create]
    }
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    igdar::spit $f [list $res $s]
    return [result char-$corner $name 1 [join [concat [list "[format %.1f $s] s"] $notes] "; "] $rows]
}

# Assemble the corner's Liberty from the cells' .dat files.
proc igdar::step_lib {corner} {
    set res [dict create]
    set total 0.0
    set names [igdar::cells_at $corner]
    foreach name $names {
        set f [file join $::root build char $corner $name.dat]
        if {![file exists $f]} { die "lib $corner: no characterisation of $name ($f)" }
        lassign [igdar::slurp $f] r s
        set res [dict merge $res $r]
        set total [expr {$total + $s}]
    }
    set d [file join $::root build views lib]
    file mkdir $d
    # a corner the spec no longer names must not leave its Liberty behind
    foreach f [glob -nocomplain -directory $d igdar__*.lib] {
        if {![dict exists $igdar::corners [string range [file rootname [file tail $f]] 7 end]]} { file delete $f }
    }
    igdar::spit [file join $d igdar__$corner.lib] [char::write_lib $corner $names $res]
    puts "IGDAR lib $corner written: igdar__$corner.lib, [format %.0f $total] s of cell characterisation"
}

