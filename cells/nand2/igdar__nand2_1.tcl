# igdar__nand2_1: series NMOS (Y-A-B-VGND), parallel PMOS sharing Y, 5 sites.
namespace eval igdar::lay {
    template igdar__nand2_1 5
    lassign [stack {c g - g c} {c g c g c} 0.84 1.2] d0 ga d1 gb d2
    to_rail $d2 n; to_rail $d0 p; to_rail $d2 p
    set y [rule route_y]
    li $d0 [row_y n] $d0 $y
    li $d0 $y $d1 $y
    li $d1 $y $d1 [row_y p]
    gate_contact $ga; gate_contact $gb
    pin A $ga [rule pc_y] input +1
    pin B $gb [rule pc_y] input
    pin Y $d1 $y output
    finish igdar__nand2_1 CORE
}
