# Tracking MOS-NDR inverted C-element layout, N inputs (sourced by the cell scripts).
# The NDR peak is set by a current limiter mirrored from a replica of one input:
# MPREF (an input PMOS with its gate on VGND) feeds the diode MNB (2 units); the
# limiter MNLIM (NC units, gate NB) sits in series with the inner NMOS switch
# MNDR (2 fingers, gate NDRG), so Ip ~ NC/2 x I1 follows the inputs over process
# and supply. MPINV/MNINV drive NDRG from Y;
# MPVAL sets the valley current. All N-row units are 0.42 wide.
# MPINV/MNINV share one gate axis but not one length (LPI over the P row, LNI over N).
#   P row:  NB [REF] VPWR  |  VGND [VAL] Y [A] VPWR [B] Y ... Y  |  VPWR [INV] NDRG
#   N row:  VGND [NB] NB [NB] VGND [LIM] M [LIM] VGND ... M [NDR] Y [NDR] M  |  VGND [INV] NDRG
# Poly bars above the N diffusion join the NB gates (contact on the diode's NB
# column) and the two MNDR gates (contact above the last M column); a poly bar
# along the top joins the MPREF and MPVAL gates (VGND). li1 carries every net but
# M, whose contacts are joined by a met1 strip over the N row.
namespace eval ::igdar::lay {
    # x offsets of the columns of a fully contacted stack with gate lengths LS
    proc colx {Ls} {
        set p [expr {[rule licon] / 2.0 + [rule cont_gate]}]
        set xs {0}
        set x 0
        foreach L $Ls {
            set x [expr {$x + $p + $L / 2.0}]; lappend xs $x
            set x [expr {$x + $L / 2.0 + $p}]; lappend xs $x
        }
        return $xs
    }

    # li1 pad + mcon + met1 pad at a contact column (x, row y)
    proc mcon_at {x y} {
        set c [rule mcon]
        sq viali $x $y $c
        set e [expr {$c / 2.0 + [rule m1_mcon_1d]}]
        rect metal1 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }

    proc ndrct {name ins lin lu lni lpi wpi nc} {
        set n [llength $ins]
        if {$n % 2} { error "ndrct: the input chain needs an even input count, got $n" }
        if {$nc % 2 == 0} { error "ndrct: the limiter chain needs an odd unit count, got $nc" }
        set lsw [rule gate_l_min]
        set gap [expr {[rule licon] + 2 * [rule cont_diff] + [rule diff_sp]}]
        # ---- plan the columns (offsets), then place
        set nL [concat [lrepeat [expr {2 + $nc}] $lu] $lsw $lsw]
        set nx [colx $nL]
        set iY [expr {4 + 2 * $nc + 2}]
        set p1x [colx [list $lin]]
        set p2L [concat [rule gate_l_min] [lrepeat $n $lin]]
        set p2x [colx $p2L]
        set p2off [expr {[lindex $p1x end] + $gap}]
        set relP [expr {$p2off + [lindex $p2x end]}]
        set relN [lindex $nx $iY]
        set x0 [expr {[rule edge_diff] + [rule cont_diff] + [rule licon] / 2.0}]
        set xn [expr {$x0 + max(0, $relP - $relN)}]
        set xp [expr {$x0 + max(0, $relN - $relP)}]
        # inverter: NMOS (length LNI) and PMOS (LPI <= LNI) on one gate axis
        if {$lpi > $lni} { error "ndrct: the inverter PMOS may not be longer than its NMOS" }
        set xen [expr {$xn + [lindex $nx end] + $gap}]
        set ig [expr {$xen + [lindex [colx [list $lni]] 1]}]
        set xep [expr {$ig - [lindex [colx [list $lpi]] 1]}]
        set w [expr {$ig + [lindex [colx [list $lni]] 1] + $x0}]
        set nsites [expr {int(ceil($w / [rule site_w] - 1e-9))}]
        template $name $nsites

        # ---- devices
        set nrow [lrepeat [expr {[llength $nx]}] c]
        for {set k 1} {$k < [llength $nrow]} {incr k 2} { lset nrow $k g }
        set N [stack $nrow $nrow [rule diff_w_min] 0 $nL $xn]
        lassign [stack {c g c} {c g c} 0 [rule diff_w_min] $lin $xp] pNB pREF pVP
        set prow [lrepeat [llength $p2x] c]
        for {set k 1} {$k < [llength $prow]} {incr k 2} { lset prow $k g }
        set P [stack $prow $prow 0 [rule diff_w_min] $p2L [expr {$xp + $p2off}]]
        lassign [stack {c g c} {c g c} [rule diff_w_min] 0 $lni $xen] ien ig idn
        lassign [stack {c g c} {c g c} 0 $wpi $lpi $xep] iep igp idp
        if {abs($igp - $ig) > 1e-6} { error "ndrct: inverter gates off axis ($ig, $igp)" }
        rect poly [expr {$ig - $lpi / 2.0}] [expr {[rule pc_y_n]}] [expr {$ig + $lpi / 2.0}] [rule pc_y_p]

        set yb [expr {[rule ndiff_lo] + [rule diff_w_min] + [rule poly_ext] + [rule licon] / 2.0 + [rule pc_encl]}]
        set yb [expr {[rule li_ty0] + ceil(($yb - [rule li_ty0]) / [rule track_p] - 1e-9) * [rule track_p]}]
        set yh [expr {$yb + [rule track_p]}]
        set yy [expr {[rule li_ty0] + 7 * [rule track_p]}]
        set yp [rule pc_y_p]
        set nv [lindex $N 0]; set nnb [lindex $N 2]; set nv4 [lindex $N 4]
        set xY [lindex $N $iY]; set xM [lindex $N end]

        # rails: N-row VGND contacts (0, 4, 8, ...), P-row VPWR contacts
        for {set k 0} {$k <= 4 + 2 * $nc} {incr k 4} { to_rail [lindex $N $k] n }
        to_rail $ien n
        to_rail $pVP p
        to_rail $iep p
        for {set k 4} {$k < [llength $P]} {incr k 4} { to_rail [lindex $P $k] p }

        # NB: diode gates and limiter gates on one bar; contact on the NB column;
        # up and over to the replica's drain
        gate_bar [lindex $N 1] [lindex $N [expr {3 + 2 * $nc}]] $yb
        gate_contact $nnb $yb h
        li $nnb [row_y n] $nnb $yh
        li $nnb $yh $pNB $yh
        li $pNB $yh $pNB [row_y p]
        # M: limiter drains and MNDR sources on met1
        set ms {}
        for {set k 6} {$k <= 4 + 2 * $nc} {incr k 4} { lappend ms [lindex $N $k] }
        lappend ms $xM
        foreach x $ms { mcon_at $x [row_y n] }
        set e [expr {[rule mcon] / 2.0 + [rule m1_mcon_1d]}]
        rect metal1 [expr {[lindex $ms 0] - $e}] [expr {[row_y n] - $e}] [expr {$xM + $e}] [expr {[row_y n] + $e}]
        # NDRG: MNDR gates joined by a bar ending over the last M column, contacted
        # there; across to the inverter output (both rows)
        gate_bar [lindex $N [expr {$iY - 1}]] $xM $yb
        gate_contact $xM $yb h
        li $xM $yb $idn $yb
        li $idn [row_y n] $idn $yb
        li $idp [row_y p] $idp $yb
        # Y: MNDR drain straight up to the last input drain (same x), the Y bus on
        # li1 track 7 over the input drains and the valley source, the inverter gate
        li $xY [row_y n] $xY [row_y p]
        set pY [lrepeat 0 0]
        for {set k 2} {$k < [llength $P]} {incr k 4} { lappend pY [lindex $P $k] }
        foreach x $pY { li $x [row_y p] $x $yy }
        li [lindex $pY 0] $yy $xY $yy
        # the inverter's gate contact, shifted off NDRG's column where the gate is short
        set s [expr {max(0, [rule licon] / 2.0 + [rule li_encl_1d] + [rule li_sp] + [rule li_w] / 2.0 - ($idp - $ig))}]
        set xg [snap_grid [expr {$ig - $s}]]
        li $xY $yh $xg $yh
        gate_contact $xg $yh h
        # VGND of the valley PMOS (drain and gate) down to the N row's VGND column 4;
        # the replica's gate joins the valley gate by a poly bar along the top
        set pv [lindex $P 0]; set pvg [lindex $P 1]
        li $pv [row_y p] $pv $yb
        li $pv $yb $nv4 $yb
        li $nv4 [row_y n] $nv4 $yb
        gate_contact $pvg $yp h
        li $pvg $yp $pv $yp
        rect poly [expr {$pREF - $lin / 2.0}] [expr {[rule pdiff_hi] + [rule poly_diff_sp]}] \
            [expr {$pvg + [rule gate_l_min] / 2.0}] [expr {[rule row_h] - [rule edge_poly]}]
        # input pins on their gate contacts; Y on the bus
        set k 3
        foreach p $ins {
            set x [lindex $P $k]
            gate_contact $x $yp
            pin $p $x $yp input
            incr k 2
        }
        pin Y [expr {([lindex $pY 0] + $xY) / 2.0}] $yy output
        finish $name CORE
    }
}
