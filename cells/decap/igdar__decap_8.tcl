# igdar__decap_8: one split-gate pair, L 2.9 um, every diffusion on its rail.
namespace eval igdar::lay {
    template igdar__decap_8 8
    lassign [split_pair 0.7 1.3 2.9] xl xg xr
    to_rail $xl n
    to_rail $xr p
    finish igdar__decap_8 CORE
}
