# igdar__drlatch_1: dual-rail latch, one bit slice: two level-sensitive latches
# (true rail DT -> QT, false rail DF -> QF) sharing the enable EN (transparent
# while EN = 1, holding while EN = 0).  Per rail: a clocked inverter D -> X
# (on while EN = 1), a clocked inverter Q -> X (on while EN = 0), an inverter
# X -> Q; one inverter EN -> ENB for both rails.  Ratio-free: no keeper fights.
# Columns (n/p; gates in brackets, [S..] split gates: n half / p half):
#   EN inverter:  G/V [EN] ENB
#   rails:  QF [XF] G/V [QF] - [S2 ENB/EN] XF [S1 EN/ENB] - [DF] G/V
#                   [DT] - [S1 EN/ENB] XT [S2 ENB/EN] - [QT] G/V [XT] QT
# li1: Q columns to their feedback gates on a lane above the gate contacts;
# met1: X to the output inverter gate (j5), EN on j3 (split n halves of S1) and
# j7 (p halves of S2), ENB on j2 (n halves of S2) and j8 (p halves of S1).
namespace eval igdar::lay {
    template igdar__drlatch_1 20
    proc ty {j} { return [expr {[rule li_ty0] + $j * [rule track_p]}] }
    set wn 0.64; set wp 1.0
    set gap [expr {[rule licon] + 2 * [rule cont_diff] + [rule diff_sp]}]
    set x0 [expr {[rule edge_diff] + [rule cont_diff] + [rule licon] / 2.0}]
    lassign [stack {c g c} {c g c} $wn $wp [rule gate_l_min] $x0] e0 gEN e1
    set half {c g c g - g c g - g c}
    set row [concat $half [lrange [lreverse $half] 1 end]]
    set cols [stack $row $row $wn $wp [rule gate_l_min] [expr {$e1 + $gap}]]
    lassign $cols qF gxF r2F gqF - s2F xF s1F - gdF r1 gdT - s1T xT s2T - gqT r2T gxT qT

    foreach x [list $e0 $r2F $r1 $r2T] { to_rail $x n; to_rail $x p }
    foreach x [list $e1 $qF $xF $xT $qT] { join_np $x }
    # EN inverter gate: its li1 column joins the EN bars (j3, j7); pin on it
    gate_contact $gEN
    li $gEN [ty 3] $gEN [ty 7]
    # split gates
    foreach x [list $s1F $s2F $s1T $s2T] { split_gate $x }
    # per rail: data gate (pin), feedback gate with the Q lane, output inverter gate
    set yq [expr {[rule pc_y_p] + [rule licon] / 2.0 + [rule li_encl_1d] + [rule li_sp] + [rule li_w] / 2.0}]
    foreach gd [list $gdF $gdT] gq [list $gqF $gqT] gx [list $gxF $gxT] q [list $qF $qT] x [list $xF $xT] \
            d {DF DT} o {QF QT} {
        gate_contact $gd
        pin $d $gd [rule pc_y] input
        gate_contact $gq
        li $gq [rule pc_y] $gq $yq
        li $gq $yq $q $yq
        gate_contact $gx [ty 5]
        net [ty 5] [list [list $x [ty 5]] [list $gx [ty 5]]]
        pin $o $q [ty 4] output
    }
    # EN and ENB bars
    net [ty 3] [list [list $gEN [ty 3]] [list $s1F [rule pc_y_n]] [list $s1T [rule pc_y_n]]]
    net [ty 7] [list [list $gEN [ty 7]] [list $s2F [rule pc_y_p]] [list $s2T [rule pc_y_p]]]
    net [ty 2] [list [list $e1 [ty 2]] [list $s2F [rule pc_y_n]] [list $s2T [rule pc_y_n]]]
    net [ty 8] [list [list $e1 [ty 8]] [list $s1F [rule pc_y_p]] [list $s1T [rule pc_y_p]]]
    pin EN $gEN [ty 5] input
    finish igdar__drlatch_1 CORE
}
