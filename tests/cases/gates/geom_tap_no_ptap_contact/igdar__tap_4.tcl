# Gate case (tests/gates.tcl, tapnet no_ptap_contact): igdar__tap_4 without its
# p-tap contact (mvpsubdiffcont): the p-tap and its li1 stay, but nothing joins
# the substrate to VGND, so the inverter between two such taps has its NMOS body
# on the substrate, not on its source: the tap-well check must fail.
# igdar__tap_4: well and substrate taps, nothing else.  The n-tap sits in the
# middle of the nwell; the p-tap in the hvntm-free hole (see tech/rules.tcl).
namespace eval igdar::lay {
    set n [rule tap_sites]
    template igdar__tap_$n $n tap
    set x [rule tap_ptap_x]
    set h [expr {[rule licon] / 2.0 + [rule tap_cont_1d]}]
    rect mvpsubdiff [expr {$x-$h}] [rule ptap_lo] [expr {$x+$h}] [rule ptap_hi]
    # (the p-tap contact left out: the substrate is not tied to VGND)
    li $x 0 $x [rule ptap_hi]
    set x [expr {$n * [rule site_w] / 2.0}]
    set h [expr {[rule licon] / 2.0 + [rule cont_diff]}]
    rect mvnsubdiff [expr {$x-$h}] [rule ntap_lo] [expr {$x+$h}] [rule ntap_hi]
    contacts mvnsubdiffcont $x [rule ntap_lo] [rule ntap_hi] [rule tap_cont_1d]
    li $x [rule ntap_lo] $x [rule row_h]
    finish igdar__tap_$n {CORE WELLTAP}
}
