# Igdar characteriser: Tcl writes ngspice decks over the Magic R+C extracted
# netlists, runs one deck per corner (models load once), and writes NLDM
# Liberty. Sourced by scripts/igdar.tcl (namespace igdar).
#
# Conventions: delays 50 %-50 %; transitions 35 %-65 % of VDD (slew_derate 1):
# the MOS-NDR C-elements hold high at ~2.3 V of 3.3 V with one input on (70 %) and
# reach ~2.6 V with all on, so wider thresholds miss their edges; input slews are
# 35-65 times of a ramp. The MOS-NDR cells' output edges start from held levels
# (a tracking C4 holds low at up to 40 % of VDD), so their transitions are twice
# the 50-65 % (rise) / 50-35 % (fall) time, equal to 35-65 on a linear edge.
# Energies in pJ (V x pF):
# rise_power = E(VDD) - C_load*VDD^2, fall_power = E(VDD), so that
# internal + the tool's C V^2 / 2 per transition equals the supply energy.

namespace eval igdar::char {
    variable slews {0.05 0.15 0.4 1.0 2.5}       ;# ns, 35-65 %
    variable loads {0.001 0.005 0.01 0.025 0.05} ;# pF
    # weak drivers (the MOS-NDR C-elements reset through the valley current,
    # ~1 uA): a smaller load range and a longer edge window
    variable loads_weak {0.001 0.002 0.005 0.01 0.02}
    variable half_weak 40.0
    variable half 20.0                           ;# ns per edge window (input capacitance)
    # arcs of ordinary cells: each slew gets its own window, half of it
    # 2 x (input ramp + settle): long enough for the slowest edge, short for the fast
    variable settle 3.0
    variable t0 1.0                              ;# ns, first edge starts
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

# Check the -func strings against the Verilog model over every input vector.
# Returns {ok message}.
proc igdar::char::check_functions {name} {
    lassign [igdar::io $name] ins outs
    set funcs [igdar::cell $name func]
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

# PWL of an input that rises at t0 and falls at t0+half, given 35-65 slew.
proc igdar::char::pulse {vdd slew half} {
    variable t0
    set r [expr {$slew / 0.3}]
    set a $t0; set b [expr {$t0 + $r}]
    set c [expr {$t0 + $half}]; set d [expr {$c + $r}]
    return "PWL(0 0 ${a}n 0 ${b}n $vdd ${c}n $vdd ${d}n 0)"
}

proc igdar::char::dc {v} { return "DC $v" }

# Half-window (ns) of the arc window for input slew S: fixed for the weak
# MOS-NDR cells (their reset waits for the valley current), else 2 x (ramp + settle).
proc igdar::char::half_of {s weak} {
    variable settle
    if {$weak} { return $igdar::char::half_weak }
    return [expr {2 * ($s / 0.3 + $settle)}]
}

# Windows of one bench: a list of {base half}, one per slew, back to back;
# each is t0 + 2 x half long, so an edge's energy window (0.95 half after it)
# ends before the next window's first input moves.
proc igdar::char::windows {slews weak {m 2}} {
    variable t0
    set b 0.0
    set out {}
    foreach s $slews {
        set h [half_of $s $weak]
        lappend out [list $b $h]
        set b [expr {$b + $t0 + $m * $h}]
    }
    return $out
}

# Latch enable arc, per window {base half}: the data pin rises while EN is low,
# EN pulses (Q rises at its rising edge), the data pin falls while EN is low,
# EN pulses again (Q falls).  EN starts high for 0.05 ns so the DC state is
# the transparent one with the data low (Q low).  Returns {en_pwl data_pwl}.
proc igdar::char::latch_en {vdd slews wins} {
    variable t0
    set e "0 $vdd 0.05n $vdd 0.1n 0"
    set d "0 0"
    foreach s $slews w $wins {
        lassign $w b h
        set r [expr {$s / 0.3}]
        foreach k {0 2} {
            set a [expr {$b + $t0 + $k * $h}]
            append e " ${a}n 0 [expr {$a + $r}]n $vdd [expr {$a + $h}]n $vdd [expr {$a + $h + $r}]n 0"
        }
        set f [expr {$b + $t0 + 1.5 * $h}]
        append d " [expr {$b + 0.2}]n 0 [expr {$b + 0.25}]n $vdd ${f}n $vdd [expr {$f + 0.05}]n 0"
    }
    return [list "PWL($e)" "PWL($d)"]
}

# PWL of an input pulsed once per window {base half}: it rises at base + t0
# with the window's slew (35-65) and falls half later.
proc igdar::char::train {vdd slews wins} {
    variable t0
    set p "0 0"
    foreach s $slews w $wins {
        lassign $w base half
        set r [expr {$s / 0.3}]
        set a [expr {$base + $t0}]; set b [expr {$a + $r}]
        set c [expr {$a + $half}]; set d [expr {$c + $r}]
        append p " ${a}n 0 ${b}n $vdd ${c}n $vdd ${d}n 0"
    }
    return "PWL($p)"
}

# The other inputs of a C-element bench, per window: high from 0.25 ns into
# it until the middle of the pulse of the input under test (see run_corner).
proc igdar::char::others {vdd wins} {
    variable t0
    set p "0 0"
    foreach w $wins {
        lassign $w b half
        set m [expr {$b + $t0 + $half / 2}]
        append p " [expr {$b + 0.2}]n 0 [expr {$b + 0.25}]n $vdd ${m}n $vdd [expr {$m + 0.05}]n 0"
    }
    return "PWL($p)"
}

# -------------------------------------------------------------- waveform math
# first time after tmin (and before tmax, if given) where v crosses level in
# direction dir (1 up, 0 down)
proc igdar::char::cross {ts vs level dir tmin {tmax {}}} {
    set n [llength $ts]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $ts $k]
        if {$t1 < $tmin} continue
        if {$tmax ne "" && [lindex $ts [expr {$k-1}]] > $tmax} { return "" }
        set v0 [lindex $vs [expr {$k-1}]]; set v1 [lindex $vs $k]
        if {($dir && $v0 < $level && $v1 >= $level) || (!$dir && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $ts [expr {$k-1}]]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# integral of vs over [a, b] (trapezoid)
proc igdar::char::integrate {ts vs a b} {
    set s 0.0
    set n [llength $ts]
    for {set k 1} {$k < $n} {incr k} {
        set t0 [lindex $ts [expr {$k-1}]]; set t1 [lindex $ts $k]
        if {$t1 <= $a || $t0 >= $b} continue
        set v0 [lindex $vs [expr {$k-1}]]; set v1 [lindex $vs $k]
        set s [expr {$s + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $s
}

# -------------------------------------------------------------- one corner
# Characterise NAMES at CORNER; returns dict name -> data used by write_lib.
# PART: "" everything; "en" only the latch enable arcs (their windows are twice
# as long, so they get their own deck: an idle bench costs as much per time
# step as a busy one); "noen" everything else.
proc igdar::char::run_corner {corner names {only {}} {part {}}} {
    variable slews
    variable t0
    # a deck holds cells of one drive class; local copies, the namespace
    # values stay as they are for the next call
    set loads $igdar::char::loads
    set half $igdar::char::half
    set weak [expr {[igdar::cell [lindex $names 0] seq] eq "ndr"}]
    if {$weak} {
        set loads $igdar::char::loads_weak
        set half $igdar::char::half_weak
    }
    set c [dict get $igdar::corners $corner]
    set vdd [dict get $c vdd]
    set d [file join $::root build char $corner]
    file mkdir $d
    set deck "* Igdar characterisation at $corner (generated)\n"
    append deck ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] [dict get $c lib]\n"
    append deck ".temp [dict get $c temp]\nVdd vdd 0 $vdd\n"
    set plan {}
    set inc {}
    set tarc 0.0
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
                set mode [expr {[lindex $sides 0] eq "LATCHEN" ? "en" : ""}]
                if {($part eq "en" && $mode ne "en") || ($part eq "noen" && $mode eq "en")} break
                set wins [windows $ss $weak [expr {$mode eq "en" ? 4 : 2}]]
                set drives [dict create $p [train $vdd $ss $wins]]
                if {$mode eq "en"} {
                    lassign [latch_en $vdd $ss $wins] epwl dpwl
                    set dp [lindex $sides 1]
                    set drives [dict create $p $epwl $dp $dpwl]
                    foreach q $ins { if {$q ni [list $p $dp]} { dict set drives $q [dc 0] } }
                } elseif {$sides eq "SEQ"} {
                    # per window: others rise first (Y holds), P rises (Y switches);
                    # others fall mid-window (Y holds), P falls (Y switches back)
                    foreach q $ins {
                        if {$q ne $p} { dict set drives $q [others $vdd $wins] }
                    }
                } else {
                    dict for {q b} $sides { dict set drives $q [dc [expr {$b ? $vdd : 0}]] }
                }
                append deck [bench $tag $name $drives $l]
                set k 0
                foreach si $sis w $wins {
                    lappend plan [list arc $name $ai $si $li $tag $p $o $unate [lindex $slews $si] $l $k {*}$w $mode]
                    incr k
                }
                lassign [lindex $wins end] b h
                set tarc [expr {max($tarc, $b + $t0 + ($mode eq "en" ? 4 : 2) * $h)}]
                incr li
            }
            incr ai
        }
        if {$only ne "" || $part eq "en"} continue
        # input capacitance: slow ramp on one pin, others low, charge / VDD
        # (a -bias pin too: the load its bias cell sees)
        foreach p [concat $ins [igdar::bias_pin $name]] {
            set tag "c_${p}_$name"
            set drives [dict create $p [pulse $vdd 1.0 $half]]
            foreach q $ins { if {$q ne $p} { dict set drives $q [dc 0] } }
            # series ammeter on the pin
            set b [bench $tag $name $drives 0.001]
            set b [string map [list "V${tag}_$p ${tag}_$p 0" "V${tag}_$p ${tag}_${p}s 0"] $b]
            append b "Vi_$tag ${tag}_${p}s ${tag}_$p 0\n"
            append deck $b
            lappend plan [list cap $name $p $tag]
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
    foreach f [lsort -unique $inc] { set deck ".include $f\n$deck" }
    set deck "* Igdar characterisation at $corner (generated)\n$deck"
    # the arcs' windows, and at least one 2 x half window (input capacitance)
    set tend [expr {max($tarc, $t0 + 2 * $half)}]
    set vecs {}
    foreach e $plan {
        switch [lindex $e 0] {
            arc  {
                # windows of one instance share its vectors
                set tag [lindex $e 5]
                if {[lindex $e 12] == 0} { lappend vecs "v(${tag}_[lindex $e 6])" "v(${tag}_[lindex $e 7])" "i(Vam_$tag)" }
            }
            cap  { set tag [lindex $e 3]; lappend vecs "i(Vi_$tag)" }
            leak { set tag [lindex $e 3]; lappend vecs "i(Vam_$tag)" }
        }
    }
    set out [file join $d out.txt]
    # one ngspice thread: with OpenMP threads from parallel decks sharing two
    # cores, a 4 s deck took 170 s (spin-waiting), so make supplies the parallelism
    append deck ".option method=gear klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    # TMAX stays at the 0.05 ns print step: a looser step (0.5 ns) moved delays by
    # up to 13 % between a 25-instance deck and a single-instance one
    append deck "tran 0.05n ${tend}n\n"
    # wrdata in chunks: one very long line is slow to write and read
    set chunks {}
    for {set k 0} {$k < [llength $vecs]} {incr k 60} {
        set f [file join $d [lindex $names 0][expr {$only eq "" ? "" : "_resim"}][expr {$part eq "" ? "" : "_$part"}]_[expr {$k / 60}].txt]
        lappend chunks $f
        append deck "wrdata $f [join [lrange $vecs $k [expr {$k + 59}]]]\n"
    }
    append deck "quit\n.endc\n.end\n"
    set deckf [file join $d [expr {$only eq "" ? "[lindex $names 0]" : "resim_[lindex $names 0]"}][expr {$part eq "" ? "" : "_$part"}].spice]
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
                lassign $e - name ai si li tag p o unate s l k base hw mode
                set vi [dict get $w [string tolower "v(${tag}_$p)"]]
                set vo [dict get $w [string tolower "v(${tag}_$o)"]]
                set ia [dict get $w [string tolower "i(vam_$tag)"]]
                foreach edge {0 1} {
                    if {$mode eq "en"} {
                        # both edges follow a rising enable; Q rises, then falls
                        set tin0 [expr {($base + $t0 + 2 * $edge * $hw) * 1e-9}]
                        set indir 1
                        set outdir [expr {$edge == 0}]
                    } else {
                        set tin0 [expr {($base + $t0 + $edge * $hw) * 1e-9}]
                        set indir [expr {$edge == 0}]
                        set outdir [expr {$unate eq "positive_unate" ? $indir : !$indir}]
                    }
                    set tlim [expr {$tin0 + $hw * 1e-9}]
                    set tin [cross $ts $vi [expr {$vdd / 2}] $indir $tin0 $tlim]
                    set tout [cross $ts $vo [expr {$vdd / 2}] $outdir $tin0 $tlim]
                    if {[igdar::cell $name seq] eq "ndr"} {
                        # MOS-NDR cells start their edges from a held level (the tracking
                        # C4 holds low at up to 40 % of VDD at ss 100C): the transition is
                        # twice the 50-65 % (rise) or 50-35 % (fall) time
                        set ta $tout
                        set tb [cross $ts $vo [expr {$vdd * ($outdir ? 0.65 : 0.35)}] $outdir $tin0 $tlim]
                        if {$tb ne "" && $ta ne ""} { set tb [expr {$ta + 2 * ($tb - $ta)}] }
                    } else {
                        set ta [cross $ts $vo [expr {$vdd * ($outdir ? 0.35 : 0.65)}] $outdir $tin0 $tlim]
                        set tb [cross $ts $vo [expr {$vdd * ($outdir ? 0.65 : 0.35)}] $outdir $tin0 $tlim]
                    }
                    if {$tin eq "" || $tout eq "" || $ta eq "" || $tb eq ""} {
                        error "$name arc $p->$o at $corner: output did not switch within its window (slew $s, load $l)"
                    }
                    # supply energy over the edge window (ammeter current flows into the cell)
                    set e [expr {$vdd * [integrate $ts $ia $tin0 [expr {$tin0 + $hw * 1e-9 * 0.95}]]}]
                    set rf [expr {$outdir ? "rise" : "fall"}]
                    set ej [expr {$e * 1e12}]
                    if {$outdir} { set ej [expr {$ej - $l * $vdd * $vdd}] }
                    dict set res $name arc $ai info [list $p $o $unate [expr {$mode eq "en" ? "rising_edge" : "combinational"}]]
                    dict set res $name arc $ai cell_$rf $si $li [expr {($tout - $tin) * 1e9}]
                    dict set res $name arc $ai ${rf}_transition $si $li [expr {($tb - $ta) * 1e9}]
                    dict set res $name arc $ai ${rf}_power $si $li $ej
                }
            }
            cap {
                lassign $e - name p tag
                set ii [dict get $w [string tolower "i(vi_$tag)"]]
                set up [integrate $ts $ii [expr {$t0 * 1e-9}] [expr {($t0 + $half) * 1e-9}]]
                set dn [integrate $ts $ii [expr {($t0 + $half) * 1e-9}] [expr {($t0 + 2 * $half) * 1e-9}]]
                dict set res $name cap $p rise [expr {abs($up) / $vdd * 1e12}]
                dict set res $name cap $p fall [expr {abs($dn) / $vdd * 1e12}]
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
# Latch setup and hold to the enable's falling edge, one deck per corner: four
# benches, each running a sweep of trials one after another (one instance each:
# the models' expansion cost stays small).  Every bench moves both rails at
# once, the true rail one way and the false rail the other:
#   setup: old data while enable high; new data arrives OFF before the enable's
#          falling 50 % point; after it the latch must hold the new data
#   hold:  the data changes TH after that point; the latch must keep the old data
# OFF and TH step by cstep ns over [cmin, cmax]; the constraint is the smallest
# value from which every larger one passes (a grid value, so conservative by
# at most one step).  Input slews: cslew (35-65).  A sweep whose largest value
# still fails is an error.  Returns dict pin -> {setup {rise fall} hold {rise fall}}.
namespace eval igdar::char {
    variable cslew 0.4
    variable cmin -1.0
    variable cmax 2.0
    variable cstep 0.1
}
proc igdar::char::run_constraints {corner name} {
    variable cslew; variable cmin; variable cmax; variable cstep
    set c [dict get $igdar::corners $corner]
    set vdd [dict get $c vdd]
    set en [igdar::cell $name enable]
    lassign [igdar::io $name] ins outs
    lassign [igdar::cell $name latch] dT qT dF qF
    if {$dF eq ""} { error "$name: -latch needs two data/output pairs (true and false rail)" }
    set r [expr {$cslew / 0.3}]
    set tf 7.0                              ;# enable falls this long into a trial
    set tl [expr {$tf + $r + 5.0}]          ;# trial length; sample 1 ns before its end
    set nv [expr {int(round(($cmax - $cmin) / $cstep)) + 1}]
    set vals [lmap k [lrange [lsearch -all [lrepeat $nv x] x] 0 end] {expr {$cmin + $k * $cstep}}]
    set d [file join $::root build char $corner]
    set deck "* Igdar latch setup/hold of $name at $corner (generated)\n"
    append deck ".lib [igdar::pdkfile libs.tech/combined/sky130.lib.spice] [dict get $c lib]\n"
    append deck ".temp [dict get $c temp]\nVdd vdd 0 $vdd\n"
    append deck ".include [file join [igdar::bdir $name] ${name}_pex.spice]\n"
    set vecs {}
    foreach kind {setup hold} {
        foreach up {1 0} {
            # up: the true rail rises (and the false rail falls) to the new data
            set tag "${kind}${up}_$name"
            set pe "0 0"; set pt "0 [expr {$up ? 0 : $vdd}]"; set pf "0 [expr {$up ? $vdd : 0}]"
            set k 0
            foreach v $vals {
                set b [expr {$k * $tl}]
                set e50 [expr {$b + $tf + $r / 2}]
                # enable high from the trial start (old data set with it), falls at tf
                append pe " [expr {$b + 0.1}]n 0 [expr {$b + 0.1 + $r}]n $vdd [expr {$b + $tf}]n $vdd [expr {$b + $tf + $r}]n 0"
                set tc [expr {($kind eq "setup" ? $e50 - $v : $e50 + $v) - $r / 2}]
                set o1 [expr {$up ? 0 : $vdd}]; set n1 [expr {$up ? $vdd : 0}]
                append pt " [expr {$b + 0.1}]n $o1 ${tc}n $o1 [expr {$tc + $r}]n $n1 [expr {$b + $tl - 0.05}]n $n1"
                append pf " [expr {$b + 0.1}]n $n1 ${tc}n $n1 [expr {$tc + $r}]n $o1 [expr {$b + $tl - 0.05}]n $o1"
                incr k
            }
            set drives [dict create $en "PWL($pe)" $dT "PWL($pt)" $dF "PWL($pf)"]
            foreach q $ins { if {$q ni [list $en $dT $dF]} { dict set drives $q [dc 0] } }
            append deck [bench $tag $name $drives 0.005]
            lappend vecs "v(${tag}_$qT)" "v(${tag}_$qF)"
        }
    }
    set tend [expr {$nv * $tl}]
    set out [file join $d ${name}_constraints.txt]
    append deck ".option method=gear klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran 0.05n ${tend}n\nwrdata $out [join $vecs]\nquit\n.endc\n.end\n"
    set deckf [file join $d ${name}_constraints.spice]
    igdar::spit $deckf $deck
    file delete $out
    lassign [igdar::ngspice_deck $deckf] st log
    igdar::spit [file rootname $deckf].log $log
    if {![file exists $out]} { error "ngspice failed: [string range $log end-400 end]" }
    set w [dict create]
    dict for {k v} [igdar::read_wrdata $out] { dict set w [string tolower $k] $v }
    set ts [dict get $w time]
    set res [dict create]
    foreach kind {setup hold} {
        foreach up {1 0} {
            set tag [string tolower "${kind}${up}_$name"]
            foreach q [list $qT $qF] dp [list $dT $dF] rail {T F} {
                # the new value of this rail's data
                set new [expr {$rail eq "T" ? $up : !$up}]
                set want [expr {$kind eq "setup" ? $new : !$new}]
                set vs [dict get $w [string tolower "v(${tag}_$q)"]]
                set pass {}
                set k 0
                foreach v $vals {
                    set t [expr {(($k + 1) * $tl - 1.0) * 1e-9}]
                    set lo 0; set hi [expr {[llength $ts] - 1}]
                    while {$lo < $hi} {
                        set mid [expr {($lo + $hi + 1) / 2}]
                        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
                    }
                    set x [lindex $vs $lo]
                    lappend pass [expr {$want ? $x > 0.9 * $vdd : $x < 0.1 * $vdd}]
                    incr k
                }
                # setup: larger OFF is easier, hold: larger TH is easier
                if {![lindex $pass end]} {
                    error "$name $kind of $dp ([expr {$new ? "rise" : "fall"}]): fails even at [lindex $vals end] ns"
                }
                set cval [lindex $vals end]
                for {set k [expr {$nv - 1}]} {$k >= 0 && [lindex $pass $k]} {incr k -1} { set cval [lindex $vals $k] }
                dict set res $dp $kind [expr {$new ? "rise" : "fall"}] $cval
            }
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
    append t "  slew_lower_threshold_pct_rise : 35.0;\n  slew_lower_threshold_pct_fall : 35.0;\n"
    append t "  slew_upper_threshold_pct_rise : 65.0;\n  slew_upper_threshold_pct_fall : 65.0;\n"
    append t "  slew_derate_from_library : 1.0;\n"
    append t "  default_cell_leakage_power : 0.0;\n  default_fanout_load : 1.0;\n"
    append t "  default_inout_pin_cap : 0.0;\n  default_input_pin_cap : 0.0;\n  default_output_pin_cap : 0.0;\n"
    append t "  default_leakage_power_density : 0.0;\n  default_max_transition : 2.5;\n"
    set ix1 [join [lmap s $slews {format %.4f $s}] {, }]
    set ix2 [join [lmap l $loads {format %.4f $l}] {, }]
    append t "  lu_table_template (igdar_tbl) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix2\");\n  \}\n"
    set ix3 [join [lmap l $igdar::char::loads_weak {format %.4f $l}] {, }]
    append t "  lu_table_template (igdar_tbl_weak) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix3\");\n  \}\n"
    append t "  power_lut_template (igdar_pwr_weak) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"$ix1\");\n    index_2 (\"$ix3\");\n  \}\n"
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
            set cr [dict get $r cap $p rise]; set cf [dict get $r cap $p fall]
            append t "    pin ($p) \{\n      direction : input;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
            append t "      capacitance : [fmt [expr {($cr + $cf) / 2}]];\n"
            append t "      rise_capacitance : [fmt $cr];\n      fall_capacitance : [fmt $cf];\n"
            if {$seq eq "latch" && $p eq [igdar::cell $name enable]} { append t "      clock : true;\n" }
            if {[dict exists $r constraint $p]} {
                # setup / hold to the enable's falling edge (scalar, see run_constraints)
                foreach {k tt} {setup setup_falling hold hold_falling} {
                    append t "      timing () \{\n        related_pin : \"[igdar::cell $name enable]\";\n        timing_type : $tt;\n"
                    foreach {rf c} {rise rise_constraint fall fall_constraint} {
                        append t "        $c (scalar) \{\n          values (\"[fmt [dict get $r constraint $p $k $rf]]\");\n        \}\n"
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
            append t "      max_capacitance : [fmt [lindex [expr {$seq eq "ndr" ? $igdar::char::loads_weak : $loads}] end]];\n"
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

# -------------------------------------------------------------- steps
# One cell at one corner: its own deck (small decks keep ngspice's time steps
# local to one cell; the models still load once per deck). Writes a .dat.
proc igdar::step_char {corner name} {
    set d [file join $::root build char $corner]
    file mkdir $d
    set f [file join $d $name.dat]
    file delete $f
    set t0 [clock milliseconds]
    if {[igdar::cell $name kind] in {logic tie}} {
        set latch [expr {[igdar::cell $name seq] eq "latch"}]
        if {[catch {set res [char::run_corner $corner [list $name] {} [expr {$latch ? "noen" : ""}]]} err]} {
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
    } else {
        set res [dict create]
    }
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    igdar::spit $f [list $res $s]
    return [result char-$corner $name 1 "[format %.1f $s] s"]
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

