#!/usr/bin/env tclsh
# MOS-NDR C-element characterisation (the specification, sections 1 and 6): the NDR load's I-V, the
# input-stage load lines, output levels, static currents, hold-window margins,
# the drive of an igdar__inv_1 load, a transient sequence per cell, and a
# study of the inner-NMOS length that centres the window.
#
#   tclsh char/ndr.tcl            (from the repo root; `make ndr`)
#
# Writes ngspice decks and outputs under build/ndr/, PNG plots under
# build/reports/, and the report reports/ndr.md.  One deck per corner (the
# models load once per deck); supplies are looped inside .control with alter.
# Netlists: build/cells/<cell>/<cell>_pex.spice (Magic R+C extraction) when it
# exists, else the xschem netlist of cells/ndrc/<cell>.sch.  The L study always
# uses the schematic netlist with MNDR's L made a parameter.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {![info exists env(PDK_ROOT)]} { puts stderr "ndr: PDK_ROOT is not set"; exit 2 }
set LIB [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set XRC [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
foreach t {ngspice xschem python3} {
    if {[auto_execok $t] eq ""} { puts stderr "ndr: $t not on PATH"; exit 2 }
}

# ------------------------------------------------------------------ setup
set CORNERS {tt ss ff sf fs}
# The supplies are the spec's (tech/spec.tcl vdds: each supply's low, nominal and
# high VDD, 2.97 / 3.30 / 3.63 V for 3v3). -supply 5v0: the same at 4.50 / 5.00 /
# 5.50 V (reports/ndr_5v0.md, build/ndr_5v0/), without the inner-NMOS L study (a
# sizing study for the 3.3 V cells)
source [file join $root tech spec.tcl]
set SUPPLY  3v3
if {[set i [lsearch $argv -supply]] >= 0} { set SUPPLY [lindex $argv [expr {$i + 1}]] }
if {![dict exists [igdar::spec vdds] $SUPPLY]} {
    puts stderr "ndr: -supply must be one of the spec's supplies ([dict keys [igdar::spec vdds]]), got '$SUPPLY'"; exit 2
}
set VDDS [dict get [igdar::spec vdds] $SUPPLY]
# the first supply's report keeps the plain name (reports/ndr.md), the others carry theirs
set SUF [expr {$SUPPLY eq [lindex [dict keys [igdar::spec vdds]] 0] ? "" : "_$SUPPLY"}]
set VNOM    [lindex $VDDS 1]     ;# the nominal supply: delays, currents, energy, L centring
set TEMP    25
set DV      0.005         ;# V, DC sweep step of Y (main decks)
set DVL     0.01          ;# V, DC sweep step of Y (L study), swept 0..VLMAX
set VLMAX   1.8
set TSTEP   30            ;# ns per input step in the transient sequence
set TLAST   1000          ;# ns, the last step (reset) runs this long to time a slow reset
# baseline (the paper's plain topology) and tracking variants (limiter mirrored
# from an input replica); the inner-NMOS L study applies to the baseline only
set LCELLS  {igdar__ndrc2_1 2 igdar__ndrc4_1 4 igdar__ndrc6_1 6}
set CELLS   [concat $LCELLS {igdar__ndrct2_1 2 igdar__ndrcb4_1 4 igdar__ndrcb6_1 6}]
set LSCELLS [expr {$SUPPLY eq "3v3" ? $LCELLS : {}}]   ;# cells of the L study
# the row-biased cells (ndrcb) take their limiter gate NB from this bias cell; each
# bench gets its own (one serves a row; its current is not counted as the cell's)
set BIAS    igdar__ndrbias_1
# bench key per cell (node and vector names): 2 4 6 t2
foreach {cell n} $CELLS { set KEY($cell) [string map {igdar__ndrc "" _1 ""} $cell] }
set INV     igdar__inv_1
set W       build/ndr$SUF
set PLOTS   build/reports
set REPORT  reports/ndr$SUF.md
# L grid of the inner NMOS for the centring study (um)
set LGRID {}
foreach {a b st} {500 1000 25 1050 2000 50 2100 3500 100} {
    for {set i $a} {$i <= $b} {incr i $st} { lappend LGRID [format %.3f [expr {$i/1000.0}]] }
}

# options (debugging): -norun (write decks only), -reuse (analyse existing outputs)
set NORUN [expr {"-norun" in $argv}]
set REUSE [expr {"-reuse" in $argv}]
file mkdir $W $W/sch $PLOTS [file dirname $REPORT]

proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }
proc say {m} { puts "ndr: $m"; flush stdout }

# ------------------------------------------------------------------ netlists
# Schematic netlist of each cell (always: the L study needs it).
proc sch_netlist {cell} {
    global W XRC
    set out $W/sch/$cell.spice
    set src [lindex [glob cells/*/$cell.sch] 0]
    if {![file exists $out] || [file mtime $out] < [file mtime $src]} {
        set here [pwd]
        cd [file dirname $src]
        catch {exec xschem -n -s -q -x --rcfile $XRC \
                   --tcl {set top_is_subckt 1; set lvs_netlist 1} \
                   -o [file join $here $W sch] -N $cell.spice $cell.sch 2>@1} msg
        cd $here
        if {![file exists $out]} { puts stderr "ndr: xschem failed for $cell: $msg"; exit 1 }
    }
    return $out
}
# Ports from the .subckt line (continuation lines joined).
proc subckt_ports {file name} {
    set txt [regsub -all {\n\+} [slurp $file] " "]
    foreach ln [split $txt \n] {
        if {[string tolower [lindex $ln 0]] eq ".subckt" && [lindex $ln 1] eq $name} {
            set ps {}
            foreach p [lrange $ln 2 end] { if {[string first = $p] < 0} { lappend ps $p } }
            return $ps
        }
    }
    puts stderr "ndr: no .subckt $name in $file"; exit 1
}

array set SRC {}
array set NET {}
array set PORTS {}
foreach {cell n} $CELLS {
    set sch [sch_netlist $cell]
    set pex build/cells/$cell/${cell}_pex.spice
    if {[file exists $pex]} {
        set NET($cell) $pex; set SRC($cell) "Magic R+C extraction (`$pex`)"
    } else {
        set NET($cell) $sch; set SRC($cell) "xschem schematic netlist (no layout extraction yet)"
    }
    set PORTS($cell) [subckt_ports $NET($cell) $cell]
    foreach p [concat [lrange {A B C D E F} 0 [expr {$n-1}]] {Y VPWR VGND VPB VNB}] {
        if {$p ni $PORTS($cell)} { puts stderr "ndr: $cell netlist lacks port $p"; exit 1 }
    }
}
set bpex build/cells/$BIAS/${BIAS}_pex.spice
set bsch [sch_netlist $BIAS]
set BIASNET [expr {[file exists $bpex] ? $bpex : $bsch}]
set BIASPORTS [subckt_ports $BIASNET $BIAS]
set invpex build/cells/$INV/${INV}_pex.spice
if {[file exists $invpex]} {
    set INVNET $invpex; set INVSRC "Magic R+C extraction of $INV (`$invpex`)"
    set INVPORTS [subckt_ports $invpex $INV]
} else {
    set INVNET $W/inv_load.spice; set INVSRC "inline $INV devices (n 0.75/0.5, p 1.5/0.5)"
    spit $INVNET ".subckt $INV VPWR VGND VPB VNB A Y\nXN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5\nXP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5\n.ends\n"
    set INVPORTS {VPWR VGND VPB VNB A Y}
}

# instance line: map port names -> nets
proc inst {name sub ports map} {
    set l "X$name"
    foreach p $ports { append l " " [dict get $map $p] }
    return "$l $sub"
}
proc inv_inst {name in out} {
    global INV INVPORTS
    inst $name $INV $INVPORTS [dict create VPWR vdd VGND 0 VPB vdd VNB 0 A $in Y $out]
}
# a cell with an NB port: its own bias cell on net nb<key>, added to map M
proc bias_inst {cell key mvar} {
    global PORTS BIAS BIASPORTS
    upvar $mvar m
    if {"NB" ni $PORTS($cell)} { return "" }
    dict set m NB nb$key
    return "[inst bias$key $BIAS $BIASPORTS [dict create VPWR vdd VGND 0 VPB vdd VNB 0 NB nb$key]]\n"
}

# ------------------------------------------------------------------ main deck
# Bench b<N>_<k>: cell with the first k inputs on (gate 0), the rest off (gate
# VDD); Y forced by the common sweep node ysw through ammeter VY<N>_<k>; the
# cell's VPWR through ammeter VM<N>_<k>; an inverter load on Y.
# Device bench: NMOS 0.42/0.5 and PMOS 0.42/1.0 at |Vgs| = |Vds| = VDD.
# Transient bench t<N>: inputs from B-sources VDD*ctrl(t), sequence of 2N+1
# steps: k = 0,1,..,N-1 (low expected), N (high), N-1,..,1 (high), 0 (low).
proc tran_seq {n} {
    set ks {}
    for {set k 0} {$k <= $n} {incr k} { lappend ks $k }
    for {set k [expr {$n-1}]} {$k >= 0} {incr k -1} { lappend ks $k }
    return $ks
}
proc main_deck {corner mode} {
    global LIB TEMP CELLS NET PORTS INVNET DV VDDS W TSTEP KEY
    set d "* Igdar NDR characterisation ($mode), corner $corner (generated by char/ndr.tcl)\n"
    append d ".lib $LIB $corner\n.temp $TEMP\n"
    global BIASNET
    set incs [list $INVNET $BIASNET]
    foreach {cell n} $CELLS { lappend incs $NET($cell) }
    foreach f [lsort -unique $incs] { append d ".include [file normalize $f]\n" }
    append d "Vdd vdd 0 [lindex $VDDS 1]\nVsw ysw 0 0\n"
    set vecs {}
    foreach {cell n} [expr {$mode eq "dc" ? $CELLS : {}}] {
        set ins [lrange {A B C D E F} 0 [expr {$n-1}]]
        for {set k 0} {$k <= $n} {incr k} {
            set b $KEY($cell)_$k
            set m [dict create Y y$b VPWR vc$b VGND 0 VPB vdd VNB 0]
            set i 0
            foreach p $ins { dict set m $p [expr {$i < $k ? 0 : "vdd"}]; incr i }
            append d "VY$b ysw y$b 0\nVM$b vdd vc$b 0\n" [bias_inst $cell $b m]
            append d [inst c$b $cell $PORTS($cell) $m] "\n" [inv_inst i$b y$b o$b] "\n"
            lappend vecs i(vy$b) i(vm$b) v(o$b)
        }
    }
    append d "VMN vdd dn 0\nXDN dn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5\n"
    append d "VMP dp 0 0\nXDP dp 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0\n"
    lappend vecs i(vmn) i(vmp)
    # transient benches
    set tvecs {}
    foreach {cell n} [expr {$mode eq "tran" ? $CELLS : {}}] {
        set ins [lrange {A B C D E F} 0 [expr {$n-1}]]
        set seq [tran_seq $n]
        set q $KEY($cell)
        set m [dict create Y t$q VPWR tc$q VGND 0 VPB vdd VNB 0]
        set i 0
        foreach p $ins {
            # input i is on (ctrl 0) when i < k
            set pwl "0 1"
            set prev 1
            set s 0
            foreach k $seq {
                set val [expr {$i < $k ? 0 : 1}]
                if {$val != $prev} {
                    set t0 [expr {$s*$TSTEP}]
                    append pwl " ${t0}n $prev [expr {$t0+0.2}]n $val"
                    set prev $val
                }
                incr s
            }
            append d "VC${q}$p k${q}$p 0 PWL($pwl)\nBI${q}$p g${q}$p 0 V=v(vdd)*v(k${q}$p)\n"
            dict set m $p g${q}$p
            incr i
        }
        append d "VT$q vdd tc$q 0\n" [bias_inst $cell t$q m] [inst t$q $cell $PORTS($cell) $m] "\n" [inv_inst ti$q t$q to$q] "\n"
        lappend tvecs v(t$q) v(to$q) i(vt$q)
    }
    global TLAST
    set tend [expr {12*$TSTEP + $TLAST}]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    foreach v $VDDS {
        append d "alter vdd = $v\n"
        if {$mode eq "dc"} {
            append d "dc vsw 0 $v $DV\nwrdata [file normalize $W/$corner]/dc_$v.dat [join $vecs { }]\n"
        } else {
            append d "tran 0.1n ${tend}n 0 1n\nlinearize\nwrdata [file normalize $W/$corner]/tr_$v.dat [join $tvecs { }]\n"
        }
        append d "destroy all\n"
    }
    append d "rusage time\n"
    append d ".endc\n.end\n"
    return $d
}

# ------------------------------------------------------------------ L-study deck
# Parametrised copies of the schematic netlists: MNDR L = {lndr}; variant f2
# draws MNDR as two parallel 0.42-wide devices (W/2 per finger).
proc lstudy_subckts {} {
    global LSCELLS W
    set out ""
    foreach {cell n} $LSCELLS {
        set txt [regsub -all {\n\+} [slurp $W/sch/$cell.spice] " "]
        foreach v {f1 f2 f0} {
            foreach ln [split $txt \n] {
                set w0 [string tolower [lindex $ln 0]]
                if {$w0 eq ".subckt"} {
                    append out ".subckt ${cell}_$v [lrange $ln 2 end]\n"
                } elseif {$w0 eq "xmndr"} {
                    # terminals kept, geometry replaced (nf=1 devices only: the
                    # kit's g5v0d10v5 model stops on Pclm < 0 for W 0.84 nf=2 at
                    # many L; Magic extracts two separate 0.42 fingers anyway)
                    set dev "[lrange $ln 0 5] L={lndr} nf=1 m=1"
                    switch $v {
                        f1 { append out "$dev W=0.84\n" }
                        f2 { append out "$dev W=0.42\n" [regsub {^(\S+)} $dev {\1B}] " W=0.42\n" }
                        f0 { append out "$dev W=0.42\n" }
                    }
                } elseif {$w0 ne "" && [string index $w0 0] ne "*"} {
                    append out "$ln\n"
                }
            }
        }
    }
    return $out
}
proc l_deck {corner} {
    global LIB TEMP LSCELLS LGRID VDDS W DVL VLMAX
    set d "* Igdar NDR inner-NMOS L study, corner $corner (generated by char/ndr.tcl)\n"
    append d ".lib $LIB $corner\n.temp $TEMP\n.param lndr=1.0\n"
    spit $W/lstudy_cells.spice [lstudy_subckts]
    append d ".include [file normalize $W/lstudy_cells.spice]\n"
    append d "Vdd vdd 0 [lindex $VDDS 1]\nVsw ysw 0 0\n"
    append d "VP1 ysw p1 0\nXP1 p1 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.0\n"
    set vecs [list i(vp1)]
    foreach {cell n} $LSCELLS {
        set ins [lrange {A B C D E F} 0 [expr {$n-1}]]
        foreach v {f1 f2 f0} {
            set b ${n}$v
            set m [dict create Y y$b VPWR vdd VGND 0 VPB vdd VNB 0]
            foreach p $ins { dict set m $p vdd }
            append d "VL$b ysw y$b 0\n" [inst L$b ${cell}_$v [concat $ins Y VPWR VGND VPB VNB] $m] "\n"
            lappend vecs i(vl$b)
        }
    }
    # L outer (alterparam + reset re-evaluates the netlist without re-reading
    # the model library), supplies inner (reset restores Vdd, so alter after it)
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    set j 0
    foreach L $LGRID {
        append d "alterparam lndr=$L\nreset\n"
        foreach v $VDDS {
            append d "alter vdd = $v\ndc vsw 0 $VLMAX $DVL\nwrdata [file normalize $W/$corner]/L_${v}_$j.dat [join $vecs { }]\ndestroy all\n"
        }
        incr j
    }
    append d "rusage time\n.endc\n.end\n"
    return $d
}

# ------------------------------------------------------------------ run
set decks {}
foreach c $CORNERS {
    file mkdir $W/$c
    if {$REUSE} continue
    foreach f [glob -nocomplain $W/$c/*.dat] { file delete $f }
    spit $W/$c/main.cir [main_deck $c dc]
    spit $W/$c/tran.cir [main_deck $c tran]
    lappend decks $W/$c/tran.cir $W/$c/main.cir
    if {[llength $LSCELLS]} {
        spit $W/$c/lstudy.cir [l_deck $c]
        lappend decks $W/$c/lstudy.cir
    }
}
if {$NORUN} { say "decks written"; exit 0 }
if {$REUSE} { set decks {} }
say "running [llength $decks] ngspice decks in parallel ([llength $CORNERS] corners)"
set t0 [clock seconds]
# a pool of at most MAXJOBS ngspice processes, one model thread each
set env(OMP_NUM_THREADS) 1
set MAXJOBS 4
set queue $decks
set running 0
proc launch {} {
    global queue running MAXJOBS
    while {$running < $MAXJOBS && [llength $queue]} {
        set dk [lindex $queue 0]; set queue [lrange $queue 1 end]
        set p [open [list |sh -c "cd '[file dirname $dk]' && exec ngspice -b '[file tail $dk]' > '[file tail [file rootname $dk]].log' 2>&1"] r]
        fconfigure $p -blocking 0
        fileevent $p readable [list finished $p $dk]
        incr running
    }
}
proc finished {p dk} {
    global running
    read $p
    if {![eof $p]} return
    fconfigure $p -blocking 1
    if {[catch {close $p} msg]} { say "ngspice reported on $dk: [string range $msg 0 200]" }
    incr running -1
    launch
    if {$running == 0} { set ::alldone 1 }
}
proc complete {dk} {        ;# the deck's closing `rusage time` got printed
    set lf [file rootname $dk].log
    expr {[file exists $lf] && [string first "Total analysis time" [slurp $lf]] >= 0}
}
launch
if {$running} { vwait ::alldone }
# a deck stopped from outside (signal) gets one more run
set queue {}
foreach dk $decks { if {![complete $dk]} { lappend queue $dk } }
if {[llength $queue]} {
    say "re-running [llength $queue] incomplete deck(s): [join $queue { }]"
    set ::alldone 0
    launch
    if {$running} { vwait ::alldone }
}
foreach dk $decks { if {![complete $dk]} { puts stderr "ndr: $dk did not complete, see its .log"; exit 1 } }
say "ngspice done in [expr {[clock seconds]-$t0}] s"

# ------------------------------------------------------------------ data helpers
# read a wrdata file with header: returns dict name -> list
proc readdat {f} {
    set lines [split [string trim [slurp $f]] \n]
    set hdr [lindex $lines 0]
    set cols {}
    foreach h $hdr { lappend cols [list] }
    set nc [llength $hdr]
    foreach ln [lrange $lines 1 end] {
        set i 0
        foreach v $ln { lset cols $i end+1 $v; incr i }
    }
    set d [dict create]
    set i 0
    foreach h $hdr { dict set d [string tolower $h] [lindex $cols $i]; incr i }
    return $d
}
proc dget {d name} {
    set name [string tolower $name]
    if {[dict exists $d $name]} { return [dict get $d $name] }
    puts stderr "ndr: vector $name missing (have [lrange [dict keys $d] 0 5] ...)"; exit 1
}
proc interp {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i-1}]]
            set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
            if {$x1 == $x0} { return $y1 }
            return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
        }
    }
    return [lindex $ys end]
}
# NDR parameters of a curve: peak = first maximum (running max until the
# current falls below half of it), refined by a parabola through 3 points;
# valley = minimum from the peak to the end of the sweep.
proc ndrpar {vs is} {
    set n [llength $is]
    set im -1e9; set ip 0
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $is $i]
        if {$c > $im} { set im $c; set ip $i }
        if {$c < 0.5*$im && $im > 0} break
    }
    if {$i >= $n} { return {} }
    set vp [lindex $vs $ip]; set Ip $im
    if {$ip > 0 && $ip < $n-1} {
        set a [lindex $is [expr {$ip-1}]]; set c [lindex $is [expr {$ip+1}]]
        set den [expr {$a - 2*$Ip + $c}]
        if {$den < 0} {
            set h [expr {[lindex $vs 1]-[lindex $vs 0]}]
            set off [expr {0.5*($a-$c)/$den}]
            set vp [expr {$vp + $off*$h}]
            set Ip [expr {$Ip - 0.25*($a-$c)*$off}]
        }
    }
    set iv 1e9; set jv $ip
    for {set j $ip} {$j < $n} {incr j} {
        if {[lindex $is $j] < $iv} { set iv [lindex $is $j]; set jv $j }
    }
    return [list ip $Ip vp $vp iv $iv vv [lindex $vs $jv] pvr [expr {$iv > 0 ? $Ip/$iv : "inf"}] jp $ip]
}
# Stable operating points of the node with no source: zeros of f(V) = current
# the Y source must supply, crossing from f<0 (node pushed up) to f>0.
proc stable_roots {vs fs} {
    set r {}
    if {[lindex $fs 0] >= 0} { lappend r [lindex $vs 0] }
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set a [lindex $fs [expr {$i-1}]]; set b [lindex $fs $i]
        if {$a < 0 && $b >= 0} {
            set va [lindex $vs [expr {$i-1}]]; set vb [lindex $vs $i]
            lappend r [expr {$va + ($vb-$va)*(-$a)/($b-$a)}]
        }
    }
    return $r
}
proc ua {x} { format %.1f [expr {$x*1e6}] }
proc ua2 {x} { format %.2f [expr {$x*1e6}] }
proc pct {x} { format %+.1f%% [expr {$x*100}] }
proc f2 {x} { format %.2f $x }
proc minl {l} { set m [lindex $l 0]; foreach x $l { if {$x < $m} { set m $x } }; return $m }

# ------------------------------------------------------------------ analysis
set R [dict create]          ;# results keyed {corner vdd cell} -> dict
set DEV [dict create]        ;# {corner vdd} -> {in ip}
set FAILS {}
set NOTES {}
foreach c $CORNERS {
    foreach v $VDDS {
        set f $W/$c/dc_$v.dat
        if {![file exists $f]} { puts stderr "ndr: missing $f (see $W/$c/main.log)"; exit 1 }
        set d [readdat $f]
        set vs [dget $d v-sweep]
        dict set DEV [list $c $v] [list [lindex [dget $d i(vmn)] 0] [lindex [dget $d i(vmp)] 0]]
        set tr [readdat $W/$c/tr_$v.dat]
        foreach {cell n} $CELLS {
            set e [dict create n $n]
            set I0 [dget $d i(vy$KEY($cell)_0)]
            set np [ndrpar $vs $I0]
            if {$np eq ""} { lappend FAILS "$cell $c ${v}V: no NDR peak in the I-V"; continue }
            dict set e ndr $np
            dict set e vs $vs
            dict set e I0 $I0
            set vp [dict get $np vp]; set Ip [dict get $np ip]; set vv [dict get $np vv]
            # input-stage currents Ik(V) = VPWR current with k on - with none on
            set ik {}
            set M0 [dget $d i(vm$KEY($cell)_0)]
            for {set k 1} {$k <= $n} {incr k} {
                set Ik {}
                foreach a $M0 b [dget $d i(vm$KEY($cell)_$k)] { lappend Ik [expr {$b-$a}] }
                dict set e in$k $Ik
                lappend ik [interp $vs $Ik $vp]
            }
            # gap margins from the forced sweeps (exact in sign): the largest
            # current the Y source must still supply below the valley
            set gl -1e9; set gh -1e9
            foreach x $vs a [dget $d i(vy$KEY($cell)_[expr {$n-1}])] b [dget $d i(vy$KEY($cell)_$n)] {
                if {$x > $vv} break
                if {$a > $gl} { set gl $a }
                if {$b > $gh} { set gh $b }
            }
            dict set e glo [expr {$gl/$Ip}]
            dict set e ghi [expr {-$gh/$Ip}]
            dict set e ik_vp $ik
            set I1 [lindex $ik 0]
            dict set e I1 $I1
            dict set e mlo [expr {($Ip - ($n-1)*$I1)/$Ip}]
            dict set e mhi [expr {($n*$I1 - $Ip)/$Ip}]
            # stable points for every k
            set lows {}; set highs {}
            for {set k 0} {$k <= $n} {incr k} {
                set rs [stable_roots $vs [dget $d i(vy$KEY($cell)_$k)]]
                set lo {}; set hi {}
                foreach r $rs {
                    if {$r < $vv} { lappend lo $r }
                    if {$r > $vp} { lappend hi $r }
                }
                lappend lows [lindex $lo 0]; lappend highs [lindex $hi end]
            }
            dict set e lows $lows; dict set e highs $highs
            # states: name k low/high
            set st {}
            foreach {nm k side} [list L1 0 lo L2 [expr {$n-1}] lo H1 1 hi H2 $n hi] {
                set r [expr {$side eq "lo" ? [lindex $lows $k] : [lindex $highs $k]}]
                if {$r eq ""} { dict set st $nm {}; continue }
                set isup [interp $vs [dget $d i(vm$KEY($cell)_$k)] $r]
                set vo [interp $vs [dget $d v(o$KEY($cell)_$k)] $r]
                set ok [expr {$side eq "lo" ? $vo >= 0.9*$v : $vo <= 0.1*$v}]
                dict set st $nm [list v $r isup $isup vo $vo ok $ok]
            }
            dict set e states $st
            # function from the DC stable points
            set func {}
            if {[lindex $highs 0] ne ""} { lappend func "k=0 has a high state (cannot reset)" }
            if {[lindex $lows $n] ne ""} { lappend func "k=N has a low state (cannot set)" }
            for {set k 1} {$k < $n} {incr k} {
                if {[lindex $lows $k] eq ""} { lappend func "k=$k: low state lost" }
                if {[lindex $highs $k] eq ""} { lappend func "k=$k: high state lost" }
            }
            dict set e func $func
            # transient sequence
            set ts [dget $tr time]
            set ty [dget $tr v(t$KEY($cell))]; set to [dget $tr v(to$KEY($cell))]
            set seq [tran_seq $n]
            set tres {}; set tok 1; set s 0; set tmsg {}
            # set time: from the edge that turns the last input on until the
            # inverter output is within 10 % of VDD of ground for good; reset time
            # likewise from the last step's edge to within 10 % of VDD (only if it set)
            foreach {nm stp dir} [list tset $n fall treset [expr {2*$n}] rise] {
                set t0 [expr {$stp*$TSTEP*1e-9 + 0.1e-9}]
                set t1 [expr {$nm eq "tset" ? ($stp+1)*$TSTEP*1e-9 : 1e9}]
                set last ""
                foreach t $ts o $to {
                    if {$t < $t0} continue
                    if {$t > $t1} break
                    set in [expr {$dir eq "fall" ? $o <= 0.1*$v : $o >= 0.9*$v}]
                    if {$in && $last eq ""} { set last $t }
                    if {!$in} { set last "" }
                }
                dict set e $nm [expr {$last eq "" ? "" : ($last-$t0)*1e9}]
            }
            if {[dict get $e tset] eq ""} { dict set e treset - }
            foreach k $seq {
                set tt [expr {(($s+1)*$TSTEP - 0.5)*1e-9}]
                set exphigh [expr {$s >= $n && $s < 2*$n}]
                set yv [interp $ts $ty $tt]; set ov [interp $ts $to $tt]
                set ok [expr {$exphigh ? $ov <= 0.1*$v : $ov >= 0.9*$v}]
                if {!$ok} { set tok 0; lappend tmsg "step $s (k=$k on, Y expected [expr {$exphigh?{high}:{low}}]): Y=[f2 $yv] inv=[f2 $ov]" }
                lappend tres [list $k $exphigh $yv $ov $ok]
                incr s
            }
            dict set e tran $tres; dict set e tok $tok; dict set e tmsg $tmsg
            # energy of one handshake: the whole sequence (N arrivals, N departures,
            # one step each) plus one settling step, from the cell's VPWR ammeter
            set it [dget $tr i(vt$KEY($cell))]
            set tE [expr {(2*$n + 1)*$TSTEP*1e-9}]
            set q 0.0; set tp ""; set ip ""
            foreach t $ts i $it {
                if {$t > $tE} break
                if {$tp ne ""} { set q [expr {$q + 0.5*($i + $ip)*($t - $tp)}] }
                set tp $t; set ip $i
            }
            dict set e ehs [expr {$q * $v}]
            dict set R [list $c $v $cell] $e
            # failures
            set why {}
            if {[dict get $e mlo] <= 0} { lappend why "formula hold-low margin [pct [dict get $e mlo]] ((N-1)I1 >= Ip)" }
            if {[dict get $e mhi] <= 0} { lappend why "formula set margin [pct [dict get $e mhi]] (N I1 <= Ip)" }
            if {[dict get $e glo] <= 0} { lappend why "gap hold-low margin [pct [dict get $e glo]]" }
            if {[dict get $e ghi] <= 0} { lappend why "gap set margin [pct [dict get $e ghi]]" }
            foreach x $func { lappend why "DC: $x" }
            foreach nm {L1 L2 H1 H2} {
                set s [dict get $st $nm]
                if {$s ne "" && ![dict get $s ok]} { lappend why "inverter output [f2 [dict get $s vo]] V in state $nm (Y=[f2 [dict get $s v]] V) not within 10 % of its rail" }
            }
            if {!$tok} { lappend why "transient: [join $tmsg {; }]" }
            if {$why ne ""} {
                set fn [expr {[llength [lsearch -all -inline -glob $why formula*]] < [llength $why]}]
                lappend FAILS [list $fn "$cell $c ${v}V: [join $why {; }]"]
            }
        }
    }
}

# ------------------------------------------------------------------ L study
set LS [dict create]   ;# {cell var corner vdd} -> list of {mlo mhi} per L
foreach c [expr {[llength $LSCELLS] ? $CORNERS : {}}] {
    foreach v $VDDS {
        set ds {}
        for {set j 0} {$j < [llength $LGRID]} {incr j} {
            set f $W/$c/L_${v}_$j.dat
            if {![file exists $f]} { puts stderr "ndr: missing $f (see $W/$c/lstudy.log)"; exit 1 }
            lappend ds [readdat $f]
        }
        foreach {cell n} $LSCELLS {
            foreach var {f1 f2 f0} {
                set ml {}
                for {set j 0} {$j < [llength $LGRID]} {incr j} {
                    set d [lindex $ds $j]
                    set vs [dget $d v-sweep]
                    set P1 [dget $d i(vp1)]
                    set I0 [dget $d i(vl${n}${var})]
                    set np [ndrpar $vs $I0]
                    if {$np eq ""} { lappend ml {nan nan nan nan nan nan}; continue }
                    set Ip [dict get $np ip]
                    set I1 [expr {-[interp $vs $P1 [dict get $np vp]]}]
                    # gap margins with Ik(V) = k I1(V) (identical parallel inputs, no wiring R)
                    set gl -1e9; set gh 1e9
                    foreach x $vs a $I0 p $P1 {
                        if {$x > [dict get $np vv]} break
                        set gl [expr {max($gl, $a + ($n-1)*$p)}]
                        set gh [expr {min($gh, -$n*$p - $a)}]
                    }
                    lappend ml [list [expr {$gl/$Ip}] [expr {$gh/$Ip}] [expr {($Ip-($n-1)*$I1)/$Ip}] [expr {($n*$I1-$Ip)/$Ip}] $Ip $I1]
                }
                dict set LS [list $cell $var $c $v] $ml
            }
        }
    }
}
# margins {mlo mhi} of one condition at length L, linear between grid points
proc mat {cell var c v L} {
    global LS LGRID
    set ml [dict get $LS [list $cell $var $c $v]]
    set n [llength $LGRID]
    for {set j 1} {$j < $n} {incr j} { if {[lindex $LGRID $j] >= $L} break }
    if {$j >= $n} { set j [expr {$n-1}] }
    set x0 [lindex $LGRID [expr {$j-1}]]; set x1 [lindex $LGRID $j]
    set r0 [lindex $ml [expr {$j-1}]]; set r1 [lindex $ml $j]
    if {[lindex $r0 0] eq "nan" || [lindex $r1 0] eq "nan"} { return {nan nan nan nan} }
    set t [expr {($L-$x0)/($x1-$x0)}]
    set r {}
    foreach a [lrange $r0 0 3] b [lrange $r1 0 3] { lappend r [expr {$a+($b-$a)*$t}] }
    return $r
}
proc mwc {cell var L} {      ;# worst margin over corners x supplies at length L
    global CORNERS VDDS
    set w 1e9; set where ""
    foreach c $CORNERS {
        foreach v $VDDS {
            lassign [mat $cell $var $c $v $L] a b
            if {$a eq "nan"} { return [list -1e9 "$c ${v}V no NDR"] }
            set m [expr {min($a,$b)}]
            if {$m < $w} { set w $m; set where "$c ${v}V [expr {$a<$b ? {hold-low} : {set}}]" }
        }
    }
    return [list $w $where]
}
set LRES [dict create]
foreach {cell n} $LSCELLS {
    foreach var {f2 f1 f0} {
        set ml [dict get $LS [list $cell $var tt $VNOM]]
        # centre: mlo - mhi crosses zero (decreasing with L)
        set Lc ""
        for {set j 1} {$j < [llength $LGRID]} {incr j} {
            lassign [lindex $ml [expr {$j-1}]] a0 b0; lassign [lindex $ml $j] a1 b1
            if {$a0 eq "nan" || $a1 eq "nan"} continue
            set d0 [expr {$a0-$b0}]; set d1 [expr {$a1-$b1}]
            if {($d0 >= 0 && $d1 < 0) || ($d0 <= 0 && $d1 > 0)} {
                set x0 [lindex $LGRID [expr {$j-1}]]; set x1 [lindex $LGRID $j]
                set Lc [expr {$x0 + ($x1-$x0)*$d0/($d0-$d1)}]
                break
            }
        }
        set r [dict create]
        if {$Lc ne ""} {
            set Lr [expr {max(0.5, round($Lc*100)/100.0)}]
            dict set r Lc $Lc
            dict set r Lr $Lr
            dict set r ttm [mat $cell $var tt $VNOM $Lr]
            dict set r wc [mwc $cell $var $Lr]
        }
        # L (0.01 steps) that maximises the worst case over corners x supplies
        set bw -1e9; set bL 0
        for {set i 50} {$i <= [expr {round([lindex $LGRID end]*100)}]} {incr i} {
            set L [expr {$i/100.0}]
            set w [lindex [mwc $cell $var $L] 0]
            if {$w > $bw} { set bw $w; set bL $L }
        }
        dict set r Lbest [format %.2f $bL]
        dict set r wcbest [mwc $cell $var $bL]
        dict set LRES [list $cell $var] $r
    }
}

# ------------------------------------------------------------------ plots
set COL {tt {0 0 0} ss {0 0 220} ff {220 0 0} sf {0 150 0} fs {200 120 0}}
set VCOL [dict create {*}[concat {*}[lmap v $VDDS c {{0 0 220} {0 0 0} {220 0 0}} {list $v $c}]]]
set KCOL {{0 0 220} {0 150 0} {200 120 0} {160 0 160} {0 150 150} {120 120 0}}
proc plot {name spec} {
    global W PLOTS
    spit $W/plot_$name.txt $spec
    if {[catch {exec python3 scripts/pngplot.py $W/plot_$name.txt $PLOTS/$name.png 2>@1} m]} {
        say "plot $name failed: $m"
    }
}
proc series {col wid lab xs ys {every 5} {scale 1e6}} {
    set s "series $col $wid $lab\n"
    set i 0
    foreach x $xs y $ys {
        if {$i % $every == 0 || $i == [llength $xs]-1} { append s "$x [expr {$y*$scale}]\n" }
        incr i
    }
    return $s
}
set PNGS {}
foreach {cell n} $CELLS {
    set short [string map {igdar__ndrc C _1 ""} $cell]
    foreach c $CORNERS {
        set spec "size 480 320\ntitle $short NDR I-V $c (inputs off)\nxlabel V(Y) V\nylabel I UA\nxrange 0 [lindex $VDDS end]\nxticks 0.5\n"
        set ym 0
        foreach v $VDDS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            set ym [expr {max($ym, [dict get $e ndr ip])}]
            append spec [series [dict get $VCOL $v] 2 "${v}V" [dict get $e vs] [dict get $e I0]]
        }
        set ym [expr {ceil($ym*1e6/50.0+0.3)*50}]
        append spec "yrange 0 $ym\nyticks [expr {$ym > 200 ? 50 : 25}]\n"
        set nm ndr_iv${SUF}_${short}_$c
        plot $nm $spec; lappend PNGS $nm
        foreach v $VDDS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            set ym [expr {max([dict get $e ndr ip], [lindex [dict get $e in$n] 0])}]
            set ym [expr {ceil($ym*1e6/50.0+0.3)*50}]
            set spec "size 480 320\ntitle $short $c ${v}V LOAD LINES K=1..$n\nxlabel V(Y) V\nylabel I UA\nxrange 0 $v\nxticks 0.5\nyrange 0 $ym\nyticks 25\n"
            append spec [series {200 0 0} 2 NDR [dict get $e vs] [dict get $e I0]]
            for {set k 1} {$k <= $n} {incr k} {
                append spec [series [lindex $KCOL [expr {$k-1}]] 1 K=$k [dict get $e vs] [dict get $e in$k]]
            }
            foreach nmx {L1 L2 H1 H2} {
                set s [dict get $e states $nmx]
                if {$s ne ""} {
                    set vx [dict get $s v]
                    set kk [dict get {L1 0 L2 x H1 1 H2 y} $nmx]
                    set kk [expr {$kk eq "x" ? $n-1 : ($kk eq "y" ? $n : $kk)}]
                    set iy [expr {$kk == 0 ? 0 : [interp [dict get $e vs] [dict get $e in$kk] $vx]*1e6}]
                    append spec "dot $vx $iy 0 0 0\n"
                }
            }
            set nm ll_${short}_${c}_$v
            plot $nm $spec; lappend PNGS $nm
        }
    }
    # L study plot: margins vs L at tt nominal VDD and worst case (baseline cells)
    if {$cell ni $LSCELLS} continue
    set spec "size 480 320\ntitle $short MARGINS VS L(MNDR) 2X0.42\nxlabel L UM\nylabel MARGIN %\nxrange 0.5 3.5\nxticks 0.5\nyrange -40 40\nyticks 10\nhline 0 120 120 120\n"
    set ml [dict get $LS [list $cell f2 tt $VNOM]]
    set a {}; set b {}; set w {}
    for {set j 0} {$j < [llength $LGRID]} {incr j} {
        lappend a [lindex $ml $j 0]; lappend b [lindex $ml $j 1]; lappend w [lindex [mwc $cell f2 [lindex $LGRID $j]] 0]
    }
    append spec [series {0 0 220} 2 "HOLD TT$VNOM" $LGRID $a 1 100] [series {220 0 0} 2 "SET TT$VNOM" $LGRID $b 1 100] [series {0 0 0} 2 "WORST ALL" $LGRID $w 1 100]
    plot lstudy_$short $spec; lappend PNGS lstudy_$short
}
# device corner check plot is not needed: a table suffices

# ------------------------------------------------------------------ report
proc geom {cell dev} {      ;# "W/L" (xnf) of a device in the schematic netlist
    global W
    set ln [lindex [regexp -inline -line "(?i)^X$dev .*$" [slurp $W/sch/$cell.spice]] 0]
    set g {}
    foreach k {W L nf} { if {[regexp "(?i)\\m$k=(\\S+)" $ln -> x]} { dict set g $k $x } }
    if {$g eq ""} { return "" }
    set t "[dict get $g W]/[dict get $g L]"
    if {[dict exists $g nf] && [dict get $g nf] != 1} { append t " nf=[dict get $g nf]" }
    return $t
}
proc form_of {cell} {       ;# which L-study MNDR form the present schematic matches
    set g [geom $cell MNDR]
    if {[string match "0.84/*nf=2*" $g]} { return f2 }
    if {[string match "0.84/*" $g]} { return f1 }
    return f0
}
proc fmtd {x {lim ""}} {
    if {$x eq "-"} { return "-" }
    if {$x eq ""} { return [expr {$lim eq "" ? "none" : "> $lim"}] }
    return [format %.1f $x]
}

set o "# MOS-NDR C-elements: NDR load, hold window, output levels[expr {$SUF eq "" ? "" : " at [join $VDDS { / }] V"}]\n\n"
append o "Generated by `tclsh char/ndr.tcl[expr {$SUF eq "" ? "" : " -supply $SUPPLY"}]` (`make ndr`); decks and raw data in `$W/`, plots in `$PLOTS/`\n"
append o "(not committed). Do not edit by hand.\n\n"
append o "Netlists used:\n\n"
foreach {cell n} $CELLS { append o "- $cell: $SRC($cell)\n" }
append o "- load on Y: $INVSRC\n\n"
append o "Conditions: ngspice, `.lib combined/sky130.lib.spice <corner>` once per deck, corners [join $CORNERS {, }],\n"
append o "VDD [join $VDDS { / }] V (`alter` inside `.control`), $TEMP C at every corner (temperature not swept),\n"
append o "no mismatch. DC sweeps of V(Y) in $DV V steps; every bench has one igdar__inv_1 on Y.\n\n"

append o "## Sizing rationale\n\n"
append o "The cell follows \"Compact and Power Efficient MOS-NDR Muller C-Elements\" (Nunez, Avedillo, Quintana), section 3:\n"
append o "N PMOS inputs in parallel from VPWR to Y against one NDR device from Y to ground. All inputs off\n"
append o "(logic 1): only the NDR's rising branch meets the input line, Y low (L1). All on (logic 0): the input\n"
append o "current exceeds the NDR peak Ip, only the high intersection remains (H2). With 1..N-1 on, the input current\n"
append o "lies between valley and peak, both intersections exist and the cell keeps its state (L2 / H1): an\n"
append o "inverted C-element with one device per input and no stack. The MOS-NDR device: inner NMOS MNDR (Y to\n"
append o "ground) gated by an inverter of Y, so its current collapses once Y passes the inverter threshold. The\n"
append o "team's schematic study (notes/ndr_feasibility.md) found that without a defined valley current the cell\n"
append o "cannot be reset, hence MPVAL (gate and drain at ground, source Y, body VPB). Holding low needs\n"
append o "(N-1) I1 < Ip < N I1, at best +/- 1/(2N-1) of room (C2 33 %, C4 14 %, C6 9 %), so MNDR sets Ip against\n"
append o "the single-input current I1. Present schematic sizes (W/L um):\n\n"
append o "| cell | inputs MPA.. | MPINV | MNINV | MNDR | MNLIM | MPVAL | MNVAL |\n|---|---|---|---|---|---|---|---|\n"
proc geomd {cell dev} { set g [geom $cell $dev]; return [expr {$g eq "" ? "-" : $g}] }
foreach {cell n} $CELLS {
    append o "| $cell | [geomd $cell MPA] | [geomd $cell MPINV] | [geomd $cell MNINV] | [geomd $cell MNDR] | [geomd $cell MNLIM] | [geomd $cell MPVAL] | [geomd $cell MNVAL] |\n"
}
append o "\n"
# the figures the rationale quotes, from this run: the row-biased cells' Ip/(N I1)
# (their limiter has N units) and valley current, the baseline MPVAL's valley
# current at sf and the lowest supply
set shr {}; set ivb {}; set ivsf {}
foreach c $CORNERS {
    foreach v $VDDS {
        foreach {cell n} $CELLS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            if {[string match igdar__ndrcb* $cell]} {
                lappend shr [expr {[dict get $e ndr ip] / [dict get $e I1] / $n}]
                lappend ivb [dict get $e ndr iv]
            } elseif {[dict exists $LCELLS $cell] && $c eq "sf" && $v eq [lindex $VDDS 0]} {
                lappend ivsf [dict get $e ndr iv]
            }
        }
    }
}
proc rng {xs fmt scale} {
    if {![llength $xs]} { return "-" }
    set a [format $fmt [expr {[tcl::mathfunc::min {*}$xs] * $scale}]]
    set b [format $fmt [expr {[tcl::mathfunc::max {*}$xs] * $scale}]]
    return [expr {$a eq $b ? $a : "$a-$b"}]
}
append o "The row-biased variants igdar__ndrcbN_1 (tracking, `tools/ndrb_study.py` chose the sizes): MNDR is a switch in\n"
append o "series with MNLIM, N_lim units of 0.84/1.0 whose gate NB comes from $BIAS ([geom $BIAS MPREF] replicas\n"
append o "of an input PMOS, gates low, into a diode MNB [geom $BIAS MNB] of the same units), one per row. A unit\n"
append o "carries one input current, so the peak is Ip ~ N_lim x I1 x (the share the limiter reaches before the\n"
append o "inverter trips, [rng $shr %.2f 1] measured at [lindex $VDDS 0]-[lindex $VDDS end] V): the N/P skew and the supply cancel in the mirror, and the inverter trips early (MNINV\n"
append o "0.42/0.5 against MPINV 0.42/0.5) so the limiter's channel-length modulation does not add the supply trend\n"
append o "back. The valley current comes from the diode-connected MNVAL (0.42/3.0): an NMOS square law from\n"
append o "~0.7 V, so [rng $ivb %.1f 1e6] uA at the valley at every corner and [lindex $VDDS 0]-[lindex $VDDS end] V supply (the baseline's MPVAL, body at\n"
set ivu [expr {[llength $ivsf] && [tcl::mathfunc::max {*}$ivsf] >= 1e-6 ? {1e6 uA} : {1e9 nA}}]
append o "VPB, gives [rng $ivsf %.1f [lindex $ivu 0]] [lindex $ivu 1] at sf [lindex $VDDS 0] V)\n"
append o "while staying below I1 at H1. Inputs 0.42/2.0 halve I1 and with it the limiter, the static current and\n"
append o "the input mismatch.\n\n"

append o "## Definitions\n\n"
append o "- NDR curve I0(V): current a source forcing Y must supply with every input off (gates at VDD); it includes\n"
append o "  the off inputs' leakage. Ip, Vp: its first maximum; Iv, Vv: its minimum after the peak; PVR = Ip/Iv.\n"
append o "- Input-stage current with k inputs on, Ik(V): the cell's VPWR current with the first k inputs on minus\n"
append o "  that with none on, at the same forced V(Y) (the input PMOS current including the cell's wiring\n"
append o "  resistance). In the extracted cells Ik is slightly below k I1 (shared VPWR/Y wiring).\n"
append o "- Formula margins (the window (N-1) I1 < Ip < N I1) with I1 = I1(Vp), the single-input current at\n"
append o "  the NDR peak voltage, where an (N-1)-input load line first touches the hump (the inputs are saturated\n"
append o "  there, their current nearly flat): m_lo = (Ip - (N-1) I1)/Ip (hold low), m_hi = (N I1 - Ip)/Ip (set).\n"
append o "  Centred: m_lo = m_hi, i.e. Ip = (N - 1/2) I1.\n"
append o "- Gap margins (exact in sign, no superposition): with N-1 inputs on, g_lo = max over V < Vv of the current\n"
append o "  the forcing source must still supply, / Ip (> 0: a low stable point exists); with all N on,\n"
append o "  g_hi = -(the same maximum) / Ip (> 0: no low stable point, the cell sets).\n"
append o "- DC states: stable points (zero crossings of the forcing current with positive slope); required: k = 0\n"
append o "  low only, k = N high only, 0 < k < N both. Levels: L1 = none on (low), L2 = N-1 on (held low),\n"
append o "  H1 = one on (held high), H2 = all on. Supply current: the cell's VPWR current there (load excluded).\n"
append o "- Inverter drive: igdar__inv_1 output at each level within 10 % of VDD of its rail.\n"
append o "- Transient: inputs step every $TSTEP ns through k = 0, 1 .. N (set), N-1 .. 1 (hold high), 0 (reset,\n"
append o "  run for $TLAST ns); the inverter output 0.5 ns before the end of each $TSTEP ns step must be within 10 % of\n"
append o "  its rail. t_set / t_reset: from the input edge until the inverter output is within 10 % of VDD of its\n"
append o "  new rail for good (resolution 0.1 ns; t_set looked for within the step, t_reset within $TLAST ns).\n\n"

append o "## Corner labels (checked)\n\n"
append o "Drain current at |Vgs| = |Vds| = VDD, NMOS 0.42/0.5 and PMOS 0.42/1.0, uA:\n\n"
append o "| corner | VDD | NMOS | PMOS | NMOS vs tt | PMOS vs tt |\n|---|---|---|---|---|---|\n"
foreach v $VDDS {
    lassign [dict get $DEV [list tt $v]] nt pt
    foreach c $CORNERS {
        lassign [dict get $DEV [list $c $v]] nn pp
        append o "| $c | $v | [ua $nn] | [ua $pp] | [pct [expr {$nn/$nt-1}]] | [pct [expr {$pp/$pt-1}]] |\n"
    }
}
set lab {}
foreach c [lrange $CORNERS 1 end] {
    set ok 1
    set fn {}; set fp {}
    foreach v $VDDS {
        lassign [dict get $DEV [list $c $v]] nn pp; lassign [dict get $DEV [list tt $v]] nt pt
        lappend fn [expr {$nn > $nt ? "fast" : "slow"}]; lappend fp [expr {$pp > $pt ? "fast" : "slow"}]
    }
    lappend lab "$c = [lsort -unique $fn]-N / [lsort -unique $fp]-P"
}
append o "\nMeasured: [join $lab {, }] (at all three supplies). The library section names are used as\n"
append o "they are in the tables below.\n\n"

append o "## NDR load I-V (inputs off)\n\n"
append o "| cell | corner | VDD | Ip uA | Vp V | Iv uA | Vv V | PVR |\n|---|---|---|---|---|---|---|---|\n"
foreach {cell n} $CELLS {
    foreach c $CORNERS {
        foreach v $VDDS {
            if {![dict exists $R [list $c $v $cell]]} { append o "| $cell | $c | $v | no peak | | | | |\n"; continue }
            set p [dict get $R [list $c $v $cell] ndr]
            append o "| $cell | $c | $v | [ua [dict get $p ip]] | [f2 [dict get $p vp]] | [format %.3f [expr {[dict get $p iv]*1e6}]] | [f2 [dict get $p vv]] | [expr {[dict get $p pvr] eq "inf" ? "inf" : [format %.0f [dict get $p pvr]]}] |\n"
        }
    }
}
append o "\n"

set WORST {}
set RATIO {}
foreach {cell n} $CELLS {
    append o "## $cell (N = $n)\n\n"
    append o "Input-stage currents at Vp, the window and the margins:\n\n"
    append o "| corner | VDD | Ip uA | Vp V | I1 .. I$n at Vp uA | (N-1)I1 | N I1 | Ip/I1 | m_lo | m_hi | g_lo | g_hi | DC states |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set w [dict create]
    foreach k {mlo mhi glo ghi} { dict set w $k {1e9 ""} }
    set rmin 1e9; set rmax -1e9
    foreach c $CORNERS {
        foreach v $VDDS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            set ik {}; foreach x [dict get $e ik_vp] { lappend ik [ua $x] }
            set I1 [dict get $e I1]
            set func [dict get $e func]
            set ratio [expr {[dict get $e ndr ip]/$I1}]
            set rmin [expr {min($rmin,$ratio)}]; set rmax [expr {max($rmax,$ratio)}]
            append o "| $c | $v | [ua [dict get $e ndr ip]] | [f2 [dict get $e ndr vp]] | [join $ik { / }] | [ua [expr {($n-1)*$I1}]] | [ua [expr {$n*$I1}]] | [f2 $ratio] | [pct [dict get $e mlo]] | [pct [dict get $e mhi]] | [pct [dict get $e glo]] | [pct [dict get $e ghi]] | [expr {$func eq {} ? {ok} : [join $func {; }]}] |\n"
            foreach k {mlo mhi glo ghi} {
                if {[dict get $e $k] < [lindex [dict get $w $k] 0]} { dict set w $k [list [dict get $e $k] "$c ${v}V"] }
            }
        }
    }
    lappend WORST $cell $w
    lappend RATIO $cell [list $rmin $rmax]
    append o "\nWorst: m_lo [pct [lindex [dict get $w mlo] 0]] ([lindex [dict get $w mlo] 1]), m_hi [pct [lindex [dict get $w mhi] 0]] ([lindex [dict get $w mhi] 1]), "
    append o "g_lo [pct [lindex [dict get $w glo] 0]] ([lindex [dict get $w glo] 1]), g_hi [pct [lindex [dict get $w ghi] 0]] ([lindex [dict get $w ghi] 1]). "
    append o "Ip/I1 spans [f2 $rmin] .. [f2 $rmax] against the window [expr {$n-1}] .. $n.\n\n"
    append o "Output levels (V), cell static supply current (uA), inverter output (V) per state (* = not within 10 % of its rail, - = state does not exist), transient:\n\n"
    append o "| corner | VDD | L1 | L2 | H1 | H2 | I(L1) | I(L2) | I(H1) | I(H2) | inv L1 / L2 / H1 / H2 | t_set ns | t_reset ns | transient |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach c $CORNERS {
        foreach v $VDDS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            set lv {}; set li {}; set lo {}
            foreach nm {L1 L2 H1 H2} {
                set s [dict get $e states $nm]
                if {$s eq ""} { lappend lv -; lappend li -; lappend lo -; continue }
                lappend lv [f2 [dict get $s v]]; lappend li [ua [dict get $s isup]]
                lappend lo "[f2 [dict get $s vo]][expr {[dict get $s ok] ? {} : {*}}]"
            }
            append o "| $c | $v | [join $lv { | }] | [join $li { | }] | [join $lo { / }] | [fmtd [dict get $e tset] $TSTEP] | [fmtd [dict get $e treset] $TLAST] | [expr {[dict get $e tok] ? {pass} : {FAIL}}] |\n"
        }
    }
    append o "\n"
}

if {[llength $LSCELLS]} {
append o "## Inner-NMOS length that centres the window\n\n"
append o "Schematic netlist (rest of the cell as drawn) with MNDR replaced by nf=1 devices of swept L\n"
append o "([lindex $LGRID 0]-[lindex $LGRID end] um in steps of 0.025 to 1 um, 0.05 to 2 um, 0.1 above; margins interpolated linearly in L),\n"
append o "Y swept 0-$VLMAX V in $DVL V, Ik = k x I1(V) of a lone 0.42/1.0 PMOS. MNDR forms: 2 x 0.42 = W 0.84 as two\n"
append o "parallel 0.42 fingers (what Magic extracts from the drawn nf=2 device; W/2 = 0.42 drawable), 1 x 0.84 = one\n"
append o "0.84-wide device, 1 x 0.42 = one 0.42-wide device. The kit model stops with `Pclm is not positive` for\n"
append o "W 0.84 nf=2 at many L (seen at tt for 0.56-0.66 and >= 1.3 um), so nf=2 itself is not simulated here.\n"
append o "Centring L: g_lo = g_hi at tt $VNOM V, rounded to 0.01 um. Worst case: min(g_lo, g_hi) over\n"
append o "[llength $CORNERS] corners x [llength $VDDS] supplies. 'present' columns: the extracted (or used) netlist at tt $VNOM V,\n"
append o "and the study's schematic model at the present L for comparison: their difference (up to a few %) is the\n"
append o "extraction's shift, so a centring L from this study is good to about that much for the drawn cell.\n\n"
append o "| cell | MNDR form | present MNDR | present g_lo / g_hi tt $VNOM | present m_lo / m_hi tt $VNOM | study at present L: g_lo / g_hi | centring L | g_lo / g_hi (m_lo / m_hi) there, tt $VNOM | worst at centring L | L maximising the worst case | its worst case |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
set CENTRE {}
foreach {cell n} $LSCELLS {
    set e [dict get $R [list tt $VNOM $cell]]
    set pf [form_of $cell]
    set Lnow [lindex [split [lindex [geom $cell MNDR] 0] /] 1]
    foreach var {f2 f1 f0} {
        set r [dict get $LRES [list $cell $var]]
        set desc [dict get {f2 "2 x 0.42" f1 "1 x 0.84" f0 "1 x 0.42"} $var]
        if {$var eq $pf} {
            lassign [mat $cell $var tt $VNOM $Lnow] sa sb
            set pres "[geom $cell MNDR] | [pct [dict get $e glo]] / [pct [dict get $e ghi]] | [pct [dict get $e mlo]] / [pct [dict get $e mhi]] | [pct $sa] / [pct $sb]"
        } else { set pres " | | | " }
        if {[dict exists $r Lc]} {
            lassign [dict get $r ttm] a b fa fb
            lassign [dict get $r wc] wv where
            append o "| $cell | $desc | $pres | [format %.2f [dict get $r Lr]] | [pct $a] / [pct $b] ([pct $fa] / [pct $fb]) | [pct $wv] ($where) |"
        } else {
            append o "| $cell | $desc | $pres | none in [lindex $LGRID 0]-[lindex $LGRID end] | | |"
        }
        lassign [dict get $r wcbest] bw bwhere
        append o " [dict get $r Lbest] | [pct $bw] ($bwhere) |\n"
    }
}
append o "\n"
}

append o "## Worst cases and failures\n\n"
foreach {cell w} $WORST {
    set line "- $cell:"
    foreach {k lab} {mlo "m_lo" mhi "m_hi" glo "g_lo" ghi "g_hi"} {
        append line " $lab [pct [lindex [dict get $w $k] 0]] ([lindex [dict get $w $k] 1]);"
    }
    append o "[string trimright $line {;}].\n"
}
append o "\n"
if {$FAILS eq ""} {
    append o "No condition failed.\n\n"
} else {
    set hard {}; set soft {}
    foreach f $FAILS { if {[lindex $f 0]} { lappend hard [lindex $f 1] } else { lappend soft [lindex $f 1] } }
    append o "[llength $hard] cell x corner x supply conditions fail the circuit checks (gap margin, DC states,\n"
    append o "inverter drive or transient):\n\n"
    foreach f $hard { append o "- $f\n" }
    if {$soft ne ""} {
        append o "\n[llength $soft] more violate only the superposition formula ((N-1) I1 < Ip < N I1 with I1 at Vp) while the\n"
        append o "gap margin, DC states and transient pass (the extracted inputs add up slightly below k I1):\n\n"
        foreach f $soft { append o "- $f\n" }
    }
    append o "\n"
}
append o "Observations from these data:\n\n"
foreach {cell r} $RATIO {
    set n [dict get $CELLS $cell]
    append o "- $cell: Ip/I1 ranges [f2 [lindex $r 0]] .. [f2 [lindex $r 1]] over corners x supplies (window [expr {$n-1}] .. $n,\n"
    append o "  spread [format %.0f [expr {100*([lindex $r 1]-[lindex $r 0])/(0.5*([lindex $r 1]+[lindex $r 0]))}]] % of its mean against a window of [format %.0f [expr {100.0/($n-0.5)}]] % of its centre).\n"
}
set slow {}
foreach c $CORNERS {
    foreach v $VDDS {
        foreach {cell n} $CELLS {
            if {![dict exists $R [list $c $v $cell]]} continue
            set e [dict get $R [list $c $v $cell]]
            set tr [dict get $e treset]
            if {$tr ne "-" && ($tr eq "" || $tr > $TSTEP - 0.5)} {
                lappend slow "$cell $c ${v}V: t_reset [fmtd $tr $TLAST] ns, Iv [format %.3f [expr {[dict get $e ndr iv]*1e6}]] uA at Vv [f2 [dict get $e ndr vv]] V"
            }
        }
    }
}
if {$slow ne ""} {
    append o "- Resets slower than one $TSTEP ns step (Y rests near the valley voltage and discharges through the\n"
    append o "  valley current only):\n"
    foreach x $slow { append o "  - $x\n" }
}
# ---- the two variants side by side
proc cell_area {cell} {      ;# um2 from the LEF SIZE of the built cell
    set f build/cells/$cell/$cell.lef
    if {![file exists $f] || ![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp $f] -> w h]} { return - }
    return [format %.2f [expr {$w*$h}]]
}
append o "## Baseline and tracking variants side by side\n\n"
append o "Baseline igdar__ndrcN_1: the paper's plain topology (MNDR alone sets Ip). Tracking igdar__ndrctN_1: MNDR in\n"
append o "series with a limiter mirrored from a replica of one input PMOS in the cell (MPREF -> diode MNB -> MNLIM), so\n"
append o "Ip follows I1 over process and supply. Row-biased igdar__ndrcbN_1: the same idea with the replicas and the\n"
append o "diode in one shared $BIAS per row (its area is not in the cell's; ~4 I1 of bias current per row, not in the\n"
append o "cell's energy). Worst gap margins over [llength $CORNERS] corners x [llength $VDDS] supplies (no mismatch; see\n"
append o "reports/mc.md for Monte Carlo). Delay, static current and energy at tt $VNOM V with one igdar__inv_1 on Y;\n"
append o "energy per handshake = VDD x charge into VPWR over the transient sequence (N arrivals then N departures,\n"
append o "one every $TSTEP ns, plus one step), so it includes the static current of the held states.\n\n"
append o "| cell | area um2 | worst g_lo | worst g_hi | conditions failing | t_set / t_reset ns (tt $VNOM) | I(L2) / I(H1) uA (tt $VNOM) | energy / handshake pJ (tt $VNOM) |\n|---|---|---|---|---|---|---|---|\n"
foreach {cell n} $CELLS {
    if {![dict exists $R [list tt $VNOM $cell]]} continue
    set w [dict get $WORST $cell]
    set e [dict get $R [list tt $VNOM $cell]]
    set nf [llength [lsearch -all -glob [lmap f $FAILS {expr {[lindex $f 0] ? [lindex $f 1] : "-"}}] "$cell *"]]
    set st [dict get $e states]
    set il2 [expr {[dict get $st L2] eq "" ? "-" : [ua [dict get $st L2 isup]]}]
    set ih1 [expr {[dict get $st H1] eq "" ? "-" : [ua [dict get $st H1 isup]]}]
    append o "| $cell | [cell_area $cell] | [pct [lindex [dict get $w glo] 0]] ([lindex [dict get $w glo] 1]) | [pct [lindex [dict get $w ghi] 0]] ([lindex [dict get $w ghi] 1]) | $nf of [expr {[llength $CORNERS]*[llength $VDDS]}] | [fmtd [dict get $e tset] $TSTEP] / [fmtd [dict get $e treset] $TLAST] | $il2 / $ih1 | [format %.2f [expr {[dict get $e ehs]*1e12}]] |\n"
}
append o "\n"
append o "\n## Plots\n\n"
append o "In `$PLOTS/` (x: V(Y) in V, y: current in uA; black dots = stable points L1 L2 H1 H2):\n\n"
append o "- `ndr_iv${SUF}_<C>_<corner>.png`: NDR I-V at [lindex $VDDS 0] (blue) / $VNOM (black) / [lindex $VDDS end] V (red).\n"
append o "- `ll_<C>_<corner>_<vdd>.png`: NDR curve (red, thick) and the k = 1..N input-stage currents.\n"
if {[llength $LSCELLS]} {
    append o "- `lstudy_<C>.png`: gap margins vs MNDR L, 2 x 0.42 form (tt $VNOM hold-low blue, set red, worst over all\n"
    append o "  conditions black).\n"
}
spit $REPORT $o
say "wrote $REPORT ([llength $PNGS] plots in $PLOTS); [llength $FAILS] conditions with a failed check or margin"
