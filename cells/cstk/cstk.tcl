# Stacked static Muller C-element layout, N inputs (sourced by the cell scripts).
# Two diffusion islands per row, left to right:
#   Y [I] rails [in1] - [in2] - ... [inN] YB    output inverter, then the series
#                                              NMOS and PMOS stacks (wn, wp)
#   YB [K] rails                               weak keeper inverter, gate Y (0.42 / lk)
# A keeper of other width cannot share a diffusion column with the stacks (its
# gate end-cap would sit beside the wider diffusion, poly.4), hence the second island.
# li1: YB to the inverter gate on the routing row, the two YB columns joined
# in the n row; met1: Y to the keeper gate (one bar below the gate-contact row,
# clear of the pins); inputs are pins on their gate contacts.
namespace eval ::igdar::lay {
    proc cstk {name nsites ins wn wp lk} {
        template $name $nsites
        set x0 [expr {[rule edge_diff] + [rule cont_diff] + [rule licon] / 2.0}]
        set row {c g c}
        foreach p $ins { lappend row g - }
        set row [lreplace $row end end c]
        set cols [stack $row $row $wn $wp [rule gate_l_min] $x0]
        lassign $cols xy gi xr
        set yb [lindex $cols end]
        set xk [expr {$yb + [rule licon] + 2 * [rule cont_diff] + [rule diff_sp]}]
        lassign [stack {c g c} {c g c} [rule diff_w_min] [rule diff_w_min] $lk $xk] yb2 gk xr2
        foreach x [list $xr $xr2] { to_rail $x n; to_rail $x p }
        join_np $yb
        join_np $yb2
        join_np $xy
        # YB: both columns, and the output inverter gate over the input gates
        li $yb [row_y n] $yb2 [row_y n]
        set y [rule route_y]
        li $yb $y $gi $y
        gate_contact $gi $y
        # Y to the keeper gate on met1
        gate_contact $gk
        set ym [expr {[rule li_ty0] + 3 * [rule track_p]}]
        net $ym [list [list $xy $ym] [list $gk [rule pc_y]]]
        # inputs
        set k 3
        foreach p $ins {
            set x [lindex $cols $k]
            gate_contact $x
            pin $p $x [rule pc_y] input
            incr k 2
        }
        pin Y $xy [rule pc_y] output
        finish $name CORE
    }
}
