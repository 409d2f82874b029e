# igdar__inv_2: two fingers sharing the output contact, 5 sites.
namespace eval igdar::lay {
    template igdar__inv_2 5
    lassign [stack {c g c g c} {c g c g c} 0.75 1.5] s0 g0 d0 g1 s1
    foreach x [list $s0 $s1] { to_rail $x n; to_rail $x p }
    join_np $d0
    gate_bar $g0 $g1
    gate_contact $g0
    pin A $g0 [rule pc_y] input
    pin Y $d0 [rule pc_y] output +1
    finish igdar__inv_2 CORE
}
