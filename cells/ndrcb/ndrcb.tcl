# Row-biased MOS-NDR inverted C-element layout, N inputs (sourced by the cell scripts).
# The limiter MNLIM (NLIM units WLIM/LLIM, gate NB from the row's igdar__ndrbias_1)
# sits in series with the switch MNDR (NSW fingers, 0.42/LSW, gate NDRG); the
# inverter MPINV/MNINV (0.42/LINV) drives NDRG from Y; the diode MNVAL (0.42/LVAL,
# gate and drain Y) sets the valley current.  Inputs are PMOS 0.42/LIN.
#   P row:  VPWR [A] Y [B] VPWR ... VPWR          inputs, along the top of the n-well
#           VPWR [INV] NDRG                       MPINV, a lower tier under input A
#   N row:  NDRG [INV] VGND [VAL] Y [SW] M | M [LIM] VGND [LIM] M ... M  ( | M [SW] Y )
# MPINV under the inputs keeps the P row at the inputs' own length (C6: 30 sites, not
# 32); the inverter gate is one poly column from MNINV up to MPINV, and the input
# gates are trimmed to stop poly_sp above it.
# The N row is one diffusion with a width step at each switch / limiter junction:
# the narrow switch's last column is plain diffusion and the limiter's first
# contact column sits dstep past the switch gate, so the wide part stays
# poly.4 clear of the switch gate and still overhangs the limiter gate (poly.7).
# Between the rows, bottom to top:
#   Y on li1 just above the narrow N diffusion: inverter gate, MNVAL's gate, N Y column;
#   NDRG: a poly bar from the switch gate back under the Y column, contacted left of
#   it and joined on li1 to MNINV's drain (x0) and MPINV's drain (beside it);
#   the limiter gates' poly bar (NB) with its contact and pin (track 4 or 5);
#   Y bus on li1 track 6 (the Y columns of both rows, pin Y);
#   input gate contacts above MPINV's gate, pins on track 7.
# M: with one switch finger, an li1 bar over the limiter below NB's contact (track 5);
# with two, the second finger sits at the far end and NDRG crosses the limiter on li1
# (track 5) above NB's contact (track 4), so M goes on a met1 strip over the N row
# as in ndrct.tcl.  Every other net is li1 only.
namespace eval ::igdar::lay {
    # erase LAYER on the rectangle (x1,y1)-(x2,y2), um
    proc cb_erase {layer x1 y1 x2 y2} {
        box values [i $x1] [i $y1] [i $x2] [i $y2]
        erase $layer
    }

    # a diffusion run of contact columns at XS (its gates drawn by the caller), from
    # Y0 up W: a lower tier under a stack (stack draws only at the top of the n-well)
    proc cb_tier {layer xs y0 w} {
        set ce [expr {[rule licon] / 2.0 + [rule cont_diff]}]
        set d [expr {$layer eq "mvpdiffc" ? "mvpdiff" : "mvndiff"}]
        rect $d [expr {[lindex $xs 0] - $ce}] $y0 [expr {[lindex $xs end] + $ce}] [expr {$y0 + $w}]
        foreach x $xs { contacts $layer $x $y0 [expr {$y0 + $w}] }
    }

    # li1 y track J
    proc cb_ty {j} { return [expr {[rule li_ty0] + $j * [rule track_p]}] }

    # nrow/prow of a run of NG gates: every diffusion column contacted
    proc cb_row {ng} {
        set r {c}
        for {set k 0} {$k < $ng} {incr k} { lappend r g c }
        return $r
    }

    # the contact-derived distances both generators use, set in the caller: w0 min
    # diffusion width, p contact centre to gate edge, ce contact centre to diffusion
    # edge, pad / pex poly-contact pad half sizes, lh half the li1 width
    proc cb_dims {} {
        uplevel 1 {
            set w0 [rule diff_w_min]
            set p [expr {[rule licon] / 2.0 + [rule cont_gate]}]
            set ce [expr {[rule licon] / 2.0 + [rule cont_diff]}]
            set pad [expr {[rule licon] / 2.0 + [rule pc_encl]}]
            set pex [expr {[rule licon] / 2.0 + [rule pc_encl_1d]}]
            set lh [expr {[rule li_w] / 2.0}]
        }
    }

    proc ndrcb {name ins lin linv lval lsw nsw llim wlim nlim} {
        set n [llength $ins]
        if {$nsw ni {1 2}} { error "ndrcb: switch fingers must be 1 or 2, got $nsw" }
        if {$nlim % 2} { error "ndrcb: the limiter run (M ... M) needs an even unit count, got $nlim" }
        cb_dims
        set lp [expr {[rule licon] / 2.0 + [rule li_encl_1d]}]
        # width step: the limiter's first contact column this far past the switch gate
        set dstep [expr {[rule poly_diff_sp] + $ce}]
        if {$p + $ce < [rule diff_ext] - 1e-9} { error "ndrcb: width step leaves the limiter gate short of diff_ext" }
        if {$dstep > [rule poly_sp] / 2.0 + 2 * $ce + 1e-9} { error "ndrcb: width step breaks the diffusion" }

        # ---- plan the columns
        set x0 [expr {[rule edge_diff] + $ce}]
        set a1 [expr {$x0 + 2 * $p + $linv}]
        set pr [expr {$x0 + $n * (2 * $p + $lin)}]
        set g1 [expr {$a1 + 2 * $p + $lval + $p + $lsw / 2.0}]
        set xm2 [expr {$g1 + $lsw / 2.0 + $dstep}]
        set xmL [expr {$xm2 + $nlim * (2 * $p + $llim)}]
        set nr $xmL
        if {$nsw == 2} { set nr [expr {$xmL + $dstep + $lsw + $p}] }
        set w [expr {max($pr, $nr) + $ce + [rule edge_diff]}]
        set nsites [expr {int(ceil($w / [rule site_w] - 1e-9))}]
        template $name $nsites

        # ---- devices
        # inverter: MNINV in the N row, MPINV on the lowest PMOS tier, one gate column (Y)
        lassign [stack {c g c} {c g c} $w0 0 $linv $x0] - ig -
        set ylp [rule pdiff_lo_min]
        # N: VGND [VAL] Y [SW] (plain) -- narrow run sharing the inverter's VGND column
        lassign [stack {- g c g -} {c g c g -} $w0 0 [list $lval $lsw] $a1] - gv xy gs -
        # N: limiter run M [LIM] VGND ... M, wide
        set N [stack [cb_row $nlim] [cb_row $nlim] $wlim 0 $llim $xm2]
        if {abs([lindex $N end] - $xmL) > 1e-6} { error "ndrcb: limiter run misplaced" }
        # N: second switch finger (plain) [SW] Y2
        if {$nsw == 2} {
            lassign [stack {- g c} {- g c} $w0 0 $lsw [expr {$xmL + $dstep - [rule poly_sp] / 2.0}]] - gs2 xy2
        }
        # P: VPWR [A] Y [B] VPWR ... over MPINV
        set P [stack [cb_row $n] [cb_row $n] 0 $w0 $lin $x0]

        # ---- gate band levels
        set nlo [rule ndiff_lo]
        set yv [expr {$nlo + $w0 + [rule pc_ndiff] + [rule licon] / 2.0}]
        set yb [expr {$yv + 2 * $pad + [rule poly_sp]}]
        set ybus [cb_ty 6]
        set yin [expr {$ylp + $w0 + [rule poly_ext] + [rule poly_sp] + $pad}]
        set t5 [cb_ty 5]
        set ynb [expr {$nsw == 1 ? $t5 : [rule pc_y]}]
        if {$ynb - [rule licon] / 2.0 < $nlo + $wlim + [rule pc_ndiff] - 1e-9} { error "ndrcb: NB contact too near the limiter" }
        if {$yin + [rule licon] / 2.0 > [rule pdiff_hi] - $w0 - [rule pc_pdiff] + 1e-9} { error "ndrcb: input contacts too near the P diffusion" }
        # trim: MNVAL's gate stops at its contact pad (NDRG's bar passes above), the
        # input gates stop at their contact row (the N gate band reaches up below them)
        set gvl [expr {$gv - $lval / 2.0}]; set gvr [expr {$gv + $lval / 2.0}]
        cb_erase poly $gvl [expr {$yv + $pad}] $gvr [expr {[rule pc_y_n] + $pad}]
        set gpl [expr {[lindex $P 1] - $lin / 2.0}]
        set gpr [expr {[lindex $P end-1] + $lin / 2.0}]
        cb_erase poly $gpl [expr {[rule pc_y_p] - $pad}] $gpr [expr {$yin - $pad}]
        # MPINV and the inverter gate column, drawn after the trim (they lie under
        # input A; Magic's erase of poly would take their contacts too)
        cb_tier mvpdiffc [list $x0 $a1] $ylp $w0
        rect poly [expr {$ig - $linv / 2.0}] [rule pc_y_n] [expr {$ig + $linv / 2.0}] \
            [expr {$ylp + $w0 + [rule poly_ext]}]

        # ---- rails (MPINV's VPWR up to the inputs' first column)
        to_rail $a1 n
        set ylc [expr {$ylp + $w0 / 2.0}]
        li $x0 $ylc $x0 [row_y p]
        for {set k 2} {$k < [llength $N]} {incr k 4} { to_rail [lindex $N $k] n }
        for {set k 0} {$k < [llength $P]} {incr k 4} { to_rail [lindex $P $k] p }

        # ---- Y: inverter gate and MNVAL gate to the N Y column, Y columns to the bus
        set xv [expr {$xy - $p - $pex}]
        gate_contact $xv $yv h
        gate_contact $ig $yv v
        li $ig $yv $xy $yv
        set ys [list $xy]
        if {$nsw == 2} { lappend ys $xy2 }
        foreach x $ys { li $x [row_y n] $x $ybus }
        set pys {}
        for {set k 2} {$k < [llength $P]} {incr k 4} { lappend pys [lindex $P $k] }
        foreach x $pys { li $x [row_y p] $x $ybus }
        li [tcl::mathfunc::min {*}$ys {*}$pys] $ybus [tcl::mathfunc::max {*}$ys {*}$pys] $ybus

        # ---- NDRG: inverter drains, bar from the switch gate back under Y
        li $x0 [row_y n] $x0 $yb
        li $a1 $ylc $a1 $yb
        set xc [expr {$xy - $lh - [rule li_sp] - $lp}]
        rect poly $xc [expr {$yb - $pad}] [expr {$gs + $lsw / 2.0}] [expr {$yb + $pad}]
        rect poly [expr {$gs - $lsw / 2.0}] [expr {$nlo + $w0}] [expr {$gs + $lsw / 2.0}] $yb
        gate_contact $xc $yb h
        li $x0 $yb $xc $yb
        if {$nsw == 2} {
            # across the limiter on track 5 to the second finger; each contact as
            # far from its Y column as its li1 pad needs (the pad lies along x)
            set d [expr {$lh + [rule li_sp] + $lp}]
            set xs [list [snap_grid [expr {$xy + $d}]] [snap_grid [expr {$xy2 - $d}]]]
            foreach g [list $gs $gs2] x $xs {
                if {abs($x - $g) + $pex > $lsw / 2.0 + 1e-9} { error "ndrcb: switch gate too short for its NDRG contact" }
                rect poly [expr {$g - $lsw / 2.0}] [expr {$nlo + $w0}] [expr {$g + $lsw / 2.0}] $t5
                gate_contact $x $t5 h
            }
            li [lindex $xs 0] $t5 [lindex $xs 1] $t5
        }

        # ---- NB: limiter gates on one bar, contact and pin near the middle
        set gls {}
        for {set k 1} {$k < [llength $N]} {incr k 2} { lappend gls [lindex $N $k] }
        foreach g $gls {
            rect poly [expr {$g - $llim / 2.0}] [expr {$nlo + $wlim}] [expr {$g + $llim / 2.0}] $ynb
        }
        gate_bar [lindex $gls 0] [lindex $gls end] $ynb
        set xnb [lindex $gls [expr {[llength $gls] / 2}]]
        gate_contact $xnb $ynb h

        # ---- M: limiter drains and the switch sources
        set ms {}
        for {set k 0} {$k < [llength $N]} {incr k 4} { lappend ms [lindex $N $k] }
        if {$nsw == 1} {
            # above the contact strips' li1 (at most to the top contact's enclosure)
            set ym [snap_grid [expr {$nlo + $wlim - [rule cont_diff_1d] + [rule li_encl_1d] + [rule li_sp] + $lh}]]
            if {$ym + $lh + [rule li_sp] > $ynb - $lh + 1e-9} { error "ndrcb: M bar meets NB" }
            foreach x $ms { li $x [row_y n] $x $ym }
            li [lindex $ms 0] $ym [lindex $ms end] $ym
        } else {
            set terms {}
            foreach x $ms { lappend terms [list $x [row_y n]] }
            net [row_y n] $terms
        }

        # ---- inputs: contacts on the gate centres, pins on track 7
        set k 1
        foreach q $ins {
            set x [lindex $P $k]
            gate_contact $x $yin h
            pin $q $x $yin input
            incr k 2
        }
        pin NB $xnb $ynb input
        pin Y [lindex $pys 0] $ybus output
        finish $name CORE
    }
}
