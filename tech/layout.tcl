# Igdar layout procedures for Magic: the row template and device stacks.
# Every coordinate comes from tech/rules.tcl. Cell scripts call these; they
# draw in microns and never type a rule number themselves.
source [file join [file dirname [info script]] rules.tcl]

namespace eval igdar::lay {
    namespace import ::igdar::rule
    variable S 0      ;# internal units per micron, measured at start-up
    variable cellw 0  ;# width of the cell being drawn, um
    variable cols {}  ;# column x centres of the last stack, um
}

# Measure Magic's internal grid once (200 per um in sky130A with scalegrid 1 2).
proc igdar::lay::init {} {
    variable S
    units internal
    snap internal
    box 0um 0um 1um 1um
    set S [lindex [box values] 2]
    box values 0 0 0 0
}

proc igdar::lay::i {x} { variable S; return [expr {int(round($x * $S))}] }

# Paint LAYER on the rectangle (x1,y1)-(x2,y2), given in um in any corner order.
proc igdar::lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Centred square of side A at (x,y).
proc igdar::lay::sq {layer x y a} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# li1 wire of minimum width between two points on one axis.
proc igdar::lay::li {x1 y1 x2 y2 {w {}}} {
    if {$w eq {}} { set w [rule li_w] }
    set h [expr {$w / 2.0}]
    rect locali [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
                [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# Start a cell of NSITES sites: rails (met1 over li1, joined by mcons on the
# site centres), nwell, implant and thick-oxide bands, and the power ports.
# TAP swaps the implant bands.  FILL draws no implants.
proc igdar::lay::template {name nsites {kind logic}} {
    variable cellw
    init
    set W [expr {$nsites * [rule site_w]}]
    set cellw $W
    set H [rule row_h]
    set rm [expr {[rule rail_m1_w] / 2.0}]
    set rl [expr {[rule rail_li_w] / 2.0}]
    foreach y [list 0 $H] {
        rect metal1 0 [expr {$y-$rm}] $W [expr {$y+$rm}]
        rect locali 0 [expr {$y-$rl}] $W [expr {$y+$rl}]
        for {set k 0} {$k < $nsites} {incr k} {
            sq viali [expr {[rule li_tx0] + $k*[rule site_w]}] $y [rule mcon]
        }
    }
    rect nwell 0 [rule nwell_lo] $W [rule nwell_hi]
    # Mask hints: whole-cell bands so abutting cells leave no slits (see notes).
    set s [expr {1.0 * [i 1]}]
    property FIXED_BBOX "0 0 [i $W] [i $H]"
    property MASKHINTS_HVI 0 0 [i $W] [i $H]
    if {$kind ne "fill"} {
        set y [rule [expr {$kind eq "tap" ? "tap_impl_y" : "nsdm_hi"}]]
        set lo [list 0 0 [i $W] [i $y]]
        set hi [list 0 [i $y] [i $W] [i $H]]
        if {$kind eq "tap"} {
            set e [i [rule tap_impl_edge]]
            property MASKHINTS_PSDM 0 $e [i $W] [i $y] 0 [expr {[i $H] - $e}] [i $W] [i $H]
            property MASKHINTS_NSDM 0 0 [i $W] $e 0 [i $y] [i $W] [expr {[i $H] - $e}]
            property MASKHINTS_HVNTM 0 0 [i $W] [i [rule tap_hvntm_y]] \
                0 0 [i [rule tap_hvntm_x]] [i [rule nsdm_hi]]
        } else {
            property MASKHINTS_NSDM {*}$lo
            property MASKHINTS_PSDM {*}$hi
            property MASKHINTS_HVNTM {*}$lo
        }
    }
    # power ports on the met1 rails, bulk ports on the wells (as the kit's
    # cells: VPB/VNB meet VPWR/VGND through the separate TAP cells)
    port_rect VPWR metal1 0 [expr {$H-$rm}] $W $H inout power
    port_rect VGND metal1 0 0 $W $rm inout ground
    if {$kind ne "tap"} {
        # label boxes differ from the rails' so each port keeps its own class
        set b [rule nwell_lo]
        port_rect VPB nwell 0 $b $W [expr {$b + $rm}] inout power
        rect pwell 0 0 $W $rm
        port_rect VNB pwell 0 0 $W [expr {$rm / 2}] inout ground
    }
}

# Label a rectangle as a port (Magic port numbers follow call order).
proc igdar::lay::port_rect {name layer x1 y1 x2 y2 dir use} {
    variable portn
    if {![info exists portn]} { set portn 0 }
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make [incr portn]
    port class $dir
    port use $use
}

# Lay out a row of device columns and return their x centres.
# PLAN is a list alternating diffusion and gate columns: d g d g ... d.
# NROW/PROW give per column: for d columns "c" (contacted) or "-" (plain
# diffusion between two series gates); for g columns "g" (gate over diffusion).
# WN/WP are the NMOS/PMOS widths; L the gate length.  The stack is centred.
proc igdar::lay::stack {nrow prow wn wp {L {}} {xc0 {}}} {
    variable cellw
    variable cols
    if {$L eq {}} { set L [rule gate_l_min] }
    # L: one length, or one per gate column
    set ng [expr {[llength $nrow] / 2}]
    if {[llength $L] == 1} { set L [lrepeat $ng $L] }
    if {[llength $L] != $ng} { error "stack: [llength $L] gate lengths for $ng gates" }
    set Ls $L
    if {[llength $nrow] != [llength $prow] || [llength $nrow] % 2 == 0} {
        error "stack: NROW and PROW must have the same odd length (d g d ... d)"
    }
    foreach {w what max} [list $wn NMOS wn_max $wp PMOS wp_max] {
        if {$w != 0 && ($w < [rule diff_w_min] || $w > [rule $max])} {
            error "stack: $what width $w outside \[[rule diff_w_min], [rule $max]\]"
        }
    }
    foreach l $Ls { if {$l < [rule gate_l_min]} { error "stack: L $l below [rule gate_l_min]" } }
    # column widths: contacts need licon + 2 gate spacings; plain diff poly spacing
    set xs {}
    set x [expr {[rule edge_diff] + [rule cont_diff] + [rule licon]/2.0}]
    set n [llength $nrow]
    for {set k 0} {$k < $n} {incr k} {
        if {$k > 0} {
            set L [lindex $Ls [expr {($k - 1) / 2}]]
            if {$k % 2 == 1} {
                set x [expr {$x + [rule licon]/2.0 + [rule cont_gate] + $L/2.0}]
                if {[lindex $nrow [expr {$k-1}]] ne "c" && [lindex $prow [expr {$k-1}]] ne "c"} {
                    set x [expr {$x - [rule licon]/2.0 - [rule cont_gate] + [rule poly_sp]/2.0}]
                }
            } else {
                set x [expr {$x + $L/2.0 + [rule cont_gate] + [rule licon]/2.0}]
                if {[lindex $nrow $k] ne "c" && [lindex $prow $k] ne "c"} {
                    set x [expr {$x - [rule licon]/2.0 - [rule cont_gate] + [rule poly_sp]/2.0}]
                }
            }
        }
        lappend xs $x
    }
    set right [expr {$x + [rule licon]/2.0 + [rule cont_diff] + [rule edge_diff]}]
    if {$xc0 ne {}} {
        # placed by the caller: first column centred at xc0
        set best [snap_grid [expr {$xc0 - [lindex $xs 0]}]]
        set right [expr {$right + $best}]
        if {$right > $cellw + 1e-9} { error "stack ends at [format %.3f $right] um, cell is $cellw um" }
        set slack -1
    } elseif {$right > $cellw + 1e-9} { error "stack needs [format %.3f $right] um, cell is $cellw um" }
    # place the stack within the slack so that as many gates as possible sit
    # on li1 x tracks (their pins then need no extension); else centre it
    if {$xc0 eq {}} {
        set slack [expr {$cellw - $right}]
        set best [snap_grid [expr {$slack / 2.0}]]
    }
    set bestn -1
    for {set o 0.0} {$o <= $slack + 1e-9} {set o [expr {$o + [rule grid]}]} {
        set hits 0
        for {set k 1} {$k < [llength $xs]} {incr k 2} {
            set x [expr {[lindex $xs $k] + $o - [rule li_tx0]}]
            set r [expr {$x - round($x / [rule site_w]) * [rule site_w]}]
            if {abs($r) < 1e-6} { incr hits }
        }
        set dist [expr {abs($o - $slack / 2.0)}]
        if {$hits > $bestn || ($hits == $bestn && $dist < abs($best - $slack / 2.0))} {
            set bestn $hits; set best [snap_grid $o]
        }
    }
    set off $best
    set cols {}
    foreach x $xs { lappend cols [snap_grid [expr {$x + $off}]] }
    set x0 [expr {[lindex $cols 0] - [rule licon]/2.0 - [rule cont_diff]}]
    set x1 [expr {[lindex $cols end] + [rule licon]/2.0 + [rule cont_diff]}]
    set nlo [rule ndiff_lo]; set nhi [expr {$nlo + $wn}]
    set phi [rule pdiff_hi]; set plo [expr {$phi - $wp}]
    if {$wn > 0} { rect mvndiff $x0 $nlo $x1 $nhi }
    if {$wp > 0} { rect mvpdiff $x0 $plo $x1 $phi }
    for {set k 0} {$k < $n} {incr k} {
        set x [lindex $cols $k]
        if {$k % 2 == 1} {
            # one-row stacks stop their gates at that row's split contact row,
            # so an NMOS-only and a PMOS-only stack may share x
            set pad [expr {[rule licon]/2.0 + [rule pc_encl]}]
            set ylo [expr {$wn > 0 ? $nlo - [rule poly_ext] : [rule pc_y_p] - $pad}]
            set yhi [expr {$wp > 0 ? $phi + [rule poly_ext] : [rule pc_y_n] + $pad}]
            set L [lindex $Ls [expr {($k - 1) / 2}]]
            rect poly [expr {$x-$L/2.0}] $ylo [expr {$x+$L/2.0}] $yhi
        } else {
            if {$wn > 0 && [lindex $nrow $k] eq "c"} { contacts mvndiffc $x $nlo $nhi }
            if {$wp > 0 && [lindex $prow $k] eq "c"} { contacts mvpdiffc $x $plo $phi }
        }
    }
    return $cols
}

proc igdar::lay::snap_grid {x} {
    set g [rule grid]
    return [expr {round($x / $g) * $g}]
}

# A column of diffusion contacts between y0 and y1 at x, covered by li1.
proc igdar::lay::contacts {layer x y0 y1 {e {}}} {
    set c [rule licon]
    if {$e eq {}} { set e [rule cont_diff_1d] }
    set span [expr {$y1 - $y0 - 2*$e}]
    set n [expr {int(floor(($span - $c) / ($c + [rule licon_sp]) + 1e-9)) + 1}]
    set used [expr {$n*$c + ($n-1)*[rule licon_sp]}]
    set yb [snap_grid [expr {$y0 + $e + ($span - $used)/2.0}]]
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$yb + $k*($c + [rule licon_sp])}]
        rect $layer [expr {$x-$c/2.0}] $y [expr {$x+$c/2.0}] [expr {$y+$c}]
    }
    set le [rule li_encl_1d]
    rect locali [expr {$x-$c/2.0}] [expr {$yb-$le}] [expr {$x+$c/2.0}] [expr {$yb+$used+$le}]
}

# y range of the contact strip of row (n or p): the li1 it covers.
proc igdar::lay::row_y {row} {
    if {$row eq "n"} { return [expr {[rule ndiff_lo] + 0.2}] }
    return [expr {[rule pdiff_hi] - 0.2}]
}

# Tie the contact column at x of row n/p to its rail with li1.
proc igdar::lay::to_rail {x row} {
    if {$row eq "n"} { li $x 0 $x [row_y n] } else { li $x [row_y p] $x [rule row_h] }
}

# Join the n and p contact columns at x with li1.
proc igdar::lay::join_np {x} { li $x [row_y n] $x [row_y p] }

# Gate contact on the gate at x, centred at y (default the gate-contact row),
# with a li1 pad enclosing it more along DIR (v: in y, h: in x).
proc igdar::lay::gate_contact {x {y {}} {dir v}} {
    if {$y eq {}} { set y [rule pc_y] }
    set c [rule licon]
    sq polycont $x $y $c
    set e [expr {$c/2.0 + [rule pc_encl_1d]}]
    set f [expr {$c/2.0 + [rule pc_encl]}]
    rect poly [expr {$x-$e}] [expr {$y-$f}] [expr {$x+$e}] [expr {$y+$f}]
    set e [expr {$c/2.0 + [rule li_encl_1d]}]
    set h [expr {$c/2.0}]
    if {$dir eq "v"} {
        rect locali [expr {$x-$h}] [expr {$y-$e}] [expr {$x+$h}] [expr {$y+$e}]
    } else {
        rect locali [expr {$x-$e}] [expr {$y-$h}] [expr {$x+$e}] [expr {$y+$h}]
    }
}

# Poly bar joining gate fingers at x1..x2 on the gate-contact row.
proc igdar::lay::gate_bar {x1 x2 {y {}}} {
    if {$y eq {}} { set y [rule pc_y] }
    set h [expr {[rule licon]/2.0 + [rule pc_encl]}]
    rect poly $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}

# Split-gate pair (tie cells, decap): one gate column whose poly is cut
# between the rows.  NMOS left contact is joined up to the PMOS gate, PMOS
# right contact down to the NMOS gate; NMOS right goes to VGND, PMOS left to
# VPWR.  Returns {xl xg xr}.
proc igdar::lay::split_pair {wn wp L} {
    lassign [stack {c g c} {c g c} $wn $wp $L] xl xg xr
    set yn [rule pc_y_n]
    set yp [rule pc_y_p]
    set h [expr {[rule licon]/2.0 + [rule pc_encl]}]
    box values [i [expr {$xg-$L}]] [i [expr {$yn+$h}]] [i [expr {$xg+$L}]] [i [expr {$yp-$h}]]
    erase poly
    gate_contact $xg $yn
    gate_contact $xg $yp
    li $xl [row_y n] $xl $yp
    li $xl $yp $xg $yp
    li $xr [row_y p] $xr $yn
    li $xr $yn $xg $yn
    to_rail $xr n
    to_rail $xl p
    return [list $xl $xg $xr]
}

# Split gate in a stack: the gate column at x (length L) is cut between the
# rows, so its NMOS and PMOS take different signals; each half gets a gate
# contact on the split contact rows (pc_y_n, pc_y_p).  Only the gate's own
# width is cut, so neighbouring gates stay whole.
proc igdar::lay::split_gate {x {L {}}} {
    if {$L eq {}} { set L [rule gate_l_min] }
    set yn [rule pc_y_n]
    set yp [rule pc_y_p]
    set h [expr {[rule licon]/2.0 + [rule pc_encl]}]
    box values [i [expr {$x-$L/2.0}]] [i [expr {$yn+$h}]] [i [expr {$x+$L/2.0}]] [i [expr {$yp-$h}]]
    erase poly
    gate_contact $x $yn
    gate_contact $x $yp
}

# A signal pin: li1 from (x,y) to the nearest li1 track crossing (SIDE -1 or
# +1: the nearest one left or right of x instead), labelled there.
proc igdar::lay::pin {name x y dir {side 0}} {
    variable cellw
    set f [expr {($x - [rule li_tx0]) / [rule site_w]}]
    set k [expr {$side < 0 ? floor($f + 1e-9) : ($side > 0 ? ceil($f - 1e-9) : round($f))}]
    set tx [expr {[rule li_tx0] + $k * [rule site_w]}]
    set ty [expr {[rule li_ty0] + round(($y - [rule li_ty0]) / [rule track_p]) * [rule track_p]}]
    if {$tx > $cellw} { set tx [expr {$tx - [rule site_w]}] }
    li $x $y $tx $y
    li $tx $y $tx $ty
    set h [expr {[rule li_w]/2.0}]
    set use signal
    port_rect $name locali [expr {$tx-$h}] [expr {$ty-$h}] [expr {$tx+$h}] [expr {$ty+$h}] $dir $use
}

# ---- inner routes on met1 (cells with more nets than li1 alone can carry).
# Pins stay on li1; met1 is only drawn inside the cell, clear of the rails and
# of the left/right edges, so LEF sees it as OBS.

# An mcon at (x,y) on a li1 square, under a met1 pad stretched along DIR
# (h: in x, v: in y) by the one-direction enclosure.
proc igdar::lay::via {x y {dir h}} {
    sq locali $x $y [rule li_w]
    sq viali $x $y [rule mcon]
    set e [expr {[rule mcon] / 2.0 + [rule m1_mcon]}]
    set f [expr {[rule mcon] / 2.0 + [rule m1_mcon_1d]}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x-$f}] [expr {$y-$e}] [expr {$x+$f}] [expr {$y+$e}]
    } else {
        rect metal1 [expr {$x-$e}] [expr {$y-$f}] [expr {$x+$e}] [expr {$y+$f}]
    }
}

# A met1 route at height Y joining TERMS, a list of {x ys}: at each x a li1
# stub runs from ys (where li1 already lies: a contact strip or a gate pad)
# to Y, an mcon joins it to the met1 bar that spans every x.
proc igdar::lay::net {y terms} {
    variable cellw
    set xs {}
    foreach t $terms {
        lassign $t x ys
        if {abs($ys - $y) > 1e-9} { li $x $ys $x $y }
        via $x $y
        lappend xs $x
    }
    set f [expr {[rule mcon] / 2.0 + [rule m1_mcon_1d]}]
    set h [expr {[rule m1_w_route] / 2.0}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $f}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $f}]
    if {$x0 < [rule edge_m1] - 1e-9 || $x1 > $cellw - [rule edge_m1] + 1e-9} {
        error "net at y=$y: met1 from $x0 to $x1 leaves the cell (keep [rule edge_m1] um from the edges)"
    }
    if {($x1 - $x0) * 2 * $h < [rule m1_area] - 1e-9} {
        error "net at y=$y: met1 bar of [format %.4f [expr {($x1 - $x0) * 2 * $h}]] um2 is below m1.6"
    }
    rect metal1 $x0 [expr {$y-$h}] $x1 [expr {$y+$h}]
}

# Finish: abstract properties for LEF, then save.
proc igdar::lay::finish {name class {sym {X Y}}} {
    property LEFclass $class
    property LEFsite igdar_site
    property LEFsymmetry $sym
    select top cell
    save $name
}
