# igdar__tiehi_1: strong PMOS drives HI; its gate is LO, held by the NMOS.
namespace eval igdar::lay {
    template igdar__tiehi_1 3
    lassign [split_pair 0.42 1.2 [rule gate_l_min]] xl xg xr
    pin HI $xr [rule pc_y] output
    finish igdar__tiehi_1 CORE
}
