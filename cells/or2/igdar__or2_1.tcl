# igdar__or2_1: NOR2 (n1) then an inverter sharing the NOR's rail contact, 7 sites.
namespace eval igdar::lay {
    template igdar__or2_1 7
    lassign [stack {c g c g c g c} {c g - g c g c} 0.75 1.2] d0 ga d1 gb d2 gx d3
    to_rail $d0 n; to_rail $d2 n; to_rail $d2 p
    set y [rule route_y]
    # n1: PMOS stack end (d0) and NMOS drains (d1) to the inverter gate
    li $d0 [row_y p] $d0 $y
    li $d0 $y $gx $y
    li $d1 [row_y n] $d1 $y
    gate_contact $gx $y
    join_np $d3
    gate_contact $ga; gate_contact $gb
    pin A $ga [rule pc_y] input
    pin B $gb [rule pc_y] input
    pin X $d3 [rule pc_y] output
    finish igdar__or2_1 CORE
}
