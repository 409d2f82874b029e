# igdar__nor2_1: parallel NMOS sharing Y, series PMOS (VPWR-A-B-Y), 5 sites.
namespace eval igdar::lay {
    template igdar__nor2_1 5
    lassign [stack {c g c g c} {c g - g c} 0.75 1.2] d0 ga d1 gb d2
    to_rail $d0 n; to_rail $d2 n; to_rail $d0 p
    set y [rule route_y]
    li $d1 [row_y n] $d1 $y
    li $d1 $y $d2 $y
    li $d2 $y $d2 [row_y p]
    gate_contact $ga; gate_contact $gb
    pin A $ga [rule pc_y] input
    pin B $gb [rule pc_y] input
    pin Y $d2 [expr {$y + [rule track_p]}] output
    finish igdar__nor2_1 CORE
}
