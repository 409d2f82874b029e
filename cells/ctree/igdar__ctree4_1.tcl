# igdar__ctree4_1: tree-and-latch 4-input Muller C-element (after Wuu and
# Vrudhula, 1993): a NAND tree (NAND2 pairs, NOR2) sets S when all four inputs
# are 1, a NOR tree (NOR2 pairs, NAND2) clears RB when all are 0; a latch holds
# YB between, an inverter drives Y.  Tree and latch devices 0.42/0.5 (minimum,
# as the paper's tree), output inverter 0.84/1.2.
# Five islands, left to right (columns n/p, gates in brackets):
#   AB: N1/V [A] -/N1 [B] G/V [B] M1/- [A] G/M1      NAND2(A,B)=N1, NOR2(A,B)=M1
#   L2: RB/V [M1] -/RB [M2] G/V [N1] S/- [N2] G/S     NAND2(M1,M2)=RB, NOR2(N1,N2)=S
#   CD: G/M2 [C] M2/- [D] G/V [D] -/N2 [C] N2/V      (AB mirrored)
#   latch: YB/YB [S] G/- [Y] -/V [RB] YB/YB          pull-down S | (Y.RB), pull-up RB | (S.Y)
#   inv: G/V [YB] Y/Y
# Routing: li1 inside each island; met1 bars (tracks j of the 0.37 um pitch)
# carry N1, N2 (j7), M1, M2 (j3), S (j2), RB (j8) and Y (j3, latch to inverter).
namespace eval igdar::lay {
    template igdar__ctree4_1 32
    proc ty {j} { return [expr {[rule li_ty0] + $j * [rule track_p]}] }
    set w [rule diff_w_min]
    set gap [expr {[rule licon] + 2 * [rule cont_diff] + [rule diff_sp]}]
    set x0 [expr {[rule edge_diff] + [rule cont_diff] + [rule licon] / 2.0}]
    set pair {c g - g c g c g c}
    set pairp {c g c g c g - g c}
    # islands (the pair's series n side and parallel p side share columns)
    set ab [stack $pair $pairp $w $w [rule gate_l_min] $x0]
    set l2 [stack {c g - g c g c g c} {c g c g c g - g c} $w $w [rule gate_l_min] [expr {[lindex $ab end] + $gap}]]
    set cd [stack {c g c g c g - g c} {c g - g c g c g c} $w $w [rule gate_l_min] [expr {[lindex $l2 end] + $gap}]]
    set la [stack {c g c g - g c} {c g - g c g c} $w $w [rule gate_l_min] [expr {[lindex $cd end] + $gap}]]
    set iv [stack {c g c} {c g c} 0.84 1.2 [rule gate_l_min] [expr {[lindex $la end] + $gap}]]
    lassign $ab a0 gA a1 gB a2 gB2 a3 gA2 a4
    lassign $l2 b0 gM1 b1 gM2 b2 gN1 b3 gN2 b4
    lassign $cd c4 gC2 c3 gD2 c2 gD c1 gC c0
    lassign $la l0 gS l1 gY l2c gRB l3
    lassign $iv v0 gYB v1

    # rails
    foreach x [list $a2 $b2 $c2 $v0] { to_rail $x n; to_rail $x p }
    foreach x [list $a0 $b0 $c0] { to_rail $x p }
    foreach x [list $a4 $b4 $c4 $l1] { to_rail $x n }
    to_rail $l2c p
    set yn [row_y n]; set yp [row_y p]

    # ---- AB and CD: NAND output on a li1 lane at j7, NOR output at j3,
    # the far input on a lane at j5, the near input's gates joined in poly
    foreach {x0_ g1 x1_ gb gb2 x3_ g2 x4_ in1 in2} [list \
            $a0 $gA $a1 $gB $gB2 $a3 $gA2 $a4 A B \
            $c0 $gC $c1 $gD $gD2 $c3 $gC2 $c4 C D] {
        li $x0_ $yn $x0_ [ty 7]; li $x0_ [ty 7] $x1_ [ty 7]; li $x1_ [ty 7] $x1_ $yp
        li $x3_ $yn $x3_ [ty 3]; li $x3_ [ty 3] $x4_ [ty 3]; li $x4_ [ty 3] $x4_ $yp
        gate_contact $g1 [ty 5]; gate_contact $g2 [ty 5]
        li $g1 [ty 5] $g2 [ty 5]
        gate_bar $gb $gb2 [ty 3]
        gate_contact $gb [ty 3]
        pin $in1 $g1 [ty 5] input
        pin $in2 $gb [ty 3] input
    }
    # ---- L2: RB lane at j5 (over the M1 gate contact at j3), S lane at j5
    li $b0 $yn $b0 [ty 5]; li $b0 [ty 5] $b1 [ty 5]; li $b1 [ty 5] $b1 $yp
    li $b3 $yn $b3 [ty 5]; li $b3 [ty 5] $b4 [ty 5]; li $b4 [ty 5] $b4 $yp
    foreach g [list $gM1 $gM2] { gate_contact $g [ty 3] }
    foreach g [list $gN1 $gN2] { gate_contact $g [ty 7] }
    # ---- latch: YB columns joined at j5; gate contacts S at j3, Y at j3, RB at j7
    join_np $l0; join_np $l3
    li $l0 [ty 5] $gYB [ty 5]
    gate_contact $gS [ty 3]; gate_contact $gY [ty 3]; gate_contact $gRB [ty 7]
    # ---- inverter: gate YB at j5, Y column
    gate_contact $gYB [ty 5]
    join_np $v1

    # ---- met1 bars
    net [ty 7] [list [list $a1 [ty 7]] [list $gN1 [ty 7]]]
    net [ty 7] [list [list $gN2 [ty 7]] [list $c1 [ty 7]]]
    net [ty 3] [list [list $a4 [ty 3]] [list $gM1 [ty 3]]]
    net [ty 3] [list [list $gM2 [ty 3]] [list $c4 [ty 3]]]
    net [ty 2] [list [list $b3 [ty 2]] [list $gS [ty 3]]]
    net [ty 8] [list [list $b1 [ty 8]] [list $gRB [ty 7]]]
    net [ty 3] [list [list $gY [ty 3]] [list $v1 [ty 3]]]

    pin Y $v1 [ty 6] output
    finish igdar__ctree4_1 CORE
}
