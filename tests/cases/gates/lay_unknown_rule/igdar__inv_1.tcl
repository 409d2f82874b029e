# igdar__inv_1: one finger, 3 sites.
namespace eval igdar::lay {
    template igdar__inv_1 3
    lassign [stack {c g c} {c g c} 0.75 1.5] xs xg xd
    to_rail $xs n; to_rail $xs p
    join_np $xd
    gate_contact $xg
    set w [rule no_such_rule]
    pin A $xg [rule pc_y] input
    pin Y $xd [rule pc_y] output
    finish igdar__inv_1 CORE
}
