# igdar__inv_4: four fingers, outputs joined on the gate-contact row, 8 sites.
namespace eval igdar::lay {
    template igdar__inv_4 8
    lassign [stack {c g c g c g c g c} {c g c g c g c g c} 0.75 1.5] s0 g0 d0 g1 s1 g2 d1 g3 s2
    foreach x [list $s0 $s1 $s2] { to_rail $x n; to_rail $x p }
    join_np $d0; join_np $d1
    li $d0 [rule pc_y] $d1 [rule pc_y]
    gate_bar $g0 $g3
    gate_contact $g0
    pin A $g0 [rule pc_y] input
    pin Y $d1 [rule pc_y] output
    finish igdar__inv_4 CORE
}
