# igdar__decap_4: one split-gate pair, L 1.0 um, every diffusion on its rail.
namespace eval igdar::lay {
    template igdar__decap_4 4
    lassign [split_pair 0.7 1.3 1.0] xl xg xr
    to_rail $xl n
    to_rail $xr p
    finish igdar__decap_4 CORE
}
