# igdar__buf_2: 1-finger inverter into a 2-finger inverter, sharing a rail contact, 7 sites.
namespace eval igdar::lay {
    template igdar__buf_2 7
    lassign [stack {c g c g c g c} {c g c g c g c} 0.75 1.2] d0 ga d1 g1 d2 g2 d3
    foreach x [list $d1 $d3] { to_rail $x n; to_rail $x p }
    set y [rule route_y]
    join_np $d0
    li $d0 $y $g1 $y
    gate_contact $g1 $y
    gate_bar $g1 $g2
    join_np $d2
    gate_contact $ga
    pin A $ga [rule pc_y] input +1
    pin X $d2 [rule pc_y] output
    finish igdar__buf_2 CORE
}
