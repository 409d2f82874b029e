# MOS-NDR inverted C-element layout, N inputs (sourced by the cell scripts).
# P row, one island: inverter PMOS | inputs alternating VPWR/Y contacts
#   NDRG [IP] VPWR [A] Y [B] VPWR ... VPWR
# then a second island: the valley PMOS  Y [VAL] VGND  (gate and drain on VGND).
# N row: inverter NMOS shares the inverter gate column, the inner NMOS (two
# fingers) shares its VGND contact:  NDRG [IN] VGND [NDR] Y [NDR] VGND.
# li1: NDRG on the split NMOS contact row, Y on li1 track 7, inputs on track 5.
namespace eval ::igdar::lay {
    proc ndrc {name nsites ins lin wpin lndr wndr nfndr lval} {
        template $name $nsites
        set x0 [expr {[rule edge_diff] + [rule cont_diff] + [rule licon] / 2.0}]
        # inverter (both rows), gate = Y
        lassign [stack {c g c} {c g c} [rule diff_w_min] [rule diff_w_min] [rule gate_l_min] $x0] i0 ig i1
        # inner NMOS, two fingers sharing the inverter's VGND contact (each finger
        # stays drawable at half width, as the planted fault needs)
        if {$nfndr == 2} {
            lassign [stack {- g c g c} {c g c g c} $wndr 0 $lndr $i1] - gm my gm2 mg2
        } else {
            lassign [stack {- g c} {c g c} $wndr 0 $lndr $i1] - gm my
        }
        # inputs, sharing the inverter's VPWR contact
        set prow {-}
        foreach p $ins { lappend prow g c }
        set nrow [lrepeat [llength $prow] c]
        set pc [stack $nrow $prow 0 $wpin $lin $i1]
        # valley PMOS, a separate island after the diffusion spacing
        set xv [expr {[lindex $pc end] + [rule licon] + 2 * [rule cont_diff] + [rule diff_sp]}]
        lassign [stack {c g c} {c g c} 0 [rule diff_w_min] $lval $xv] vy vg vgnd

        set yn [rule pc_y_n]; set yp [rule pc_y_p]
        set yy [expr {[rule li_ty0] + 7 * [rule track_p]}]
        # rails
        to_rail $i1 n
        if {$nfndr == 2} { to_rail $mg2 n }
        to_rail $i1 p
        set k 0
        foreach x $pc {
            if {$k > 0 && $k % 4 == 0} { to_rail $x p }
            incr k
        }
        li $vgnd [row_y p] $vgnd 0
        # NDRG: inverter output (both rows) to the inner NMOS gate
        join_np $i0
        li $i0 $yn $gm $yn
        gate_contact $gm $yn
        if {$nfndr == 2} { gate_bar $gm $gm2 $yn }
        # Y: input drains, valley source, inner NMOS drain, inverter gate
        set ys [list $vy]
        set k 0
        foreach x $pc { if {$k % 4 == 2} { lappend ys $x }; incr k }
        foreach x $ys { li $x [row_y p] $x $yy }
        # inner NMOS drain: up above the NMOS contacts, over to the first input
        # drain column, then up with it (clear of the input gate pads)
        set yj [expr {[rule ndiff_lo] + [rule diff_w_min] + [rule li_sp] + [rule li_w] / 2 + 0.01}]
        set yc [lindex $pc 2]
        li $my [row_y n] $my $yj
        li $my $yj $yc $yj
        li $yc $yj $yc $yy
        li $ig $yy $vy $yy
        gate_contact $ig $yy
        # valley gate to its VGND drain
        gate_contact $vg $yp
        li $vg $yp $vgnd $yp
        # input gates and pins
        set k 0
        foreach p $ins {
            set x [lindex $pc [expr {2 * $k + 1}]]
            gate_contact $x $yp
            pin $p $x $yp input
            incr k
        }
        pin Y [lindex $ys end] $yy output
        finish $name CORE
    }
}
