# igdar__tielo_1: strong NMOS drives LO; its gate is HI, held by the PMOS.
namespace eval igdar::lay {
    template igdar__tielo_1 3
    lassign [split_pair 0.7 0.42 [rule gate_l_min]] xl xg xr
    pin LO $xl [rule pc_y] output
    finish igdar__tielo_1 CORE
}
