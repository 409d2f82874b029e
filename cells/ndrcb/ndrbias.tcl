# Bias cell of the row-biased MOS-NDR C-elements (sourced by igdar__ndrbias_1.tcl).
# Four replicas of an input PMOS (0.42/LP, gate VGND) feed the diode MNB (four
# units WN/LN, gate and drain NB), so NB mirrors the input current into every
# limiter of the row.  The replicas sit in two tiers of the P band, each
#   VPWR [REF] NB [REF] VPWR
# under the same two gate columns (one poly column crosses both tiers); the gates
# are contacted between the tiers and taken down to VGND at the row's ends.
#   N row:  VGND [NB] NB [NB] VGND [NB] NB [NB] VGND   (P's NB column over the middle VGND)
# li1: NB on track 4 (diode gate bar contact, the N and P NB columns, pin); VPWR
# from the lower tier up through the upper tier's contact columns.
# (cb_dims, cb_erase, cb_tier: ndrcb.tcl)
source [file join [file dirname [info script]] ndrcb.tcl]
namespace eval ::igdar::lay {
    proc ndrbias {name lp wn ln} {
        cb_dims
        set yg [rule pc_y]
        # ---- plan: N run of four units at x0, the P tiers centred on its middle column
        set x0 [expr {[rule edge_diff] + $ce}]
        set nrow {c g c g c g c g c}
        set xn8 [expr {$x0 + 4 * (2 * $p + $ln)}]
        set xn4 [expr {$x0 + 2 * (2 * $p + $ln)}]
        set xp0 [expr {$xn4 - 2 * $p - $lp}]
        if {$xp0 < $x0 - 1e-9} { error "ndrbias: P tiers wider than the N run" }
        set w [expr {$xn8 + $ce + [rule edge_diff]}]
        template $name [expr {int(ceil($w / [rule site_w] - 1e-9))}]

        # ---- devices
        set N [stack $nrow $nrow $wn 0 $ln $x0]
        lassign [stack {c g c g c} {c g c g c} 0 $w0 $lp $xp0] xp0 gp1 xp1 gp2 xp2
        # lower tier: its gates' poly (from the upper tier's columns) ends poly_ext
        # below it, poly_sp above the diode's gate bar on track 4
        set ylt [expr {$yg + $pad + [rule poly_sp] + [rule poly_ext]}]
        set yht [expr {$ylt + $w0}]
        set yut [expr {[rule pdiff_hi] - $w0}]
        if {$ylt < [rule pdiff_lo_min] - 1e-9} { error "ndrbias: lower tier outside the n-well" }
        set ypg [snap_grid [expr {($yht + $yut) / 2.0}]]
        if {$ypg - [rule licon] / 2.0 - $yht < [rule pc_pdiff] - 1e-9} { error "ndrbias: no room for the gate contacts between the tiers" }
        cb_erase poly [expr {$gp1 - $lp / 2.0}] [expr {[rule pc_y_p] - $pad}] \
            [expr {$gp2 + $lp / 2.0}] [expr {$ylt - [rule poly_ext]}]
        cb_tier mvpdiffc [list $xp0 $xp1 $xp2] $ylt $w0
        set ylc [expr {($ylt + $yht) / 2.0}]

        # ---- rails
        foreach k {0 4 8} { to_rail [lindex $N $k] n }
        foreach x [list $xp0 $xp2] { li $x $ylc $x [rule row_h] }

        # ---- NB: diode gates on a bar (contact on the second gate), N and P NB
        # columns, all on track 4
        gate_bar [lindex $N 1] [lindex $N 7] $yg
        gate_contact [lindex $N 3] $yg h
        foreach k {2 6} { li [lindex $N $k] [row_y n] [lindex $N $k] $yg }
        li [lindex $N 2] $yg [lindex $N 6] $yg
        li $xp1 [row_y p] $xp1 $yg
        pin NB $xn4 $yg output

        # ---- replica gates to VGND: contact between the tiers, li1 down between the
        # VPWR and NB columns, over to the end VGND columns of the N run
        set d [expr {2 * $lh + [rule li_sp]}]
        foreach g [list $gp1 $gp2] lo [list $xp0 [lindex $N 6]] hi [list [lindex $N 2] $xp2] \
                xg [list [lindex $N 0] [lindex $N 8]] {
            set x [snap_grid [expr {($lo + $hi) / 2.0}]]
            if {$hi - $lo < 2 * $d - 1e-9} { error "ndrbias: no li1 lane to VGND beside gate $g" }
            if {abs($x - $g) + $pex > $lp / 2.0 + 1e-9} { error "ndrbias: gate contact off gate $g" }
            gate_contact $x $ypg v
            li $x $ypg $x $yg
            li $x $yg $xg $yg
            li $xg [row_y n] $xg $yg
        }
        finish $name CORE
    }
}
