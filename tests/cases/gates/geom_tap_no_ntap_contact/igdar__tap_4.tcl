# Gate case (tests/gates.tcl, tapnet no_ntap_contact): igdar__tap_4 without its
# n-tap contacts (mvnsubdiffcont): the n-tap and the li1 up to VPWR stay, but
# nothing joins the nwell to VPWR, so the inverter between two such taps has its
# PMOS body on the floating nwell, not on its source: the tap-well check must fail.
# igdar__tap_4: well and substrate taps, nothing else.  The n-tap sits in the
# middle of the nwell; the p-tap in the hvntm-free hole (see tech/rules.tcl).
namespace eval igdar::lay {
    set n [rule tap_sites]
    template igdar__tap_$n $n tap
    set x [rule tap_ptap_x]
    set h [expr {[rule licon] / 2.0 + [rule tap_cont_1d]}]
    rect mvpsubdiff [expr {$x-$h}] [rule ptap_lo] [expr {$x+$h}] [rule ptap_hi]
    sq mvpsubdiffcont $x [expr {([rule ptap_lo] + [rule ptap_hi]) / 2.0}] [rule licon]
    li $x 0 $x [rule ptap_hi]
    set x [expr {$n * [rule site_w] / 2.0}]
    set h [expr {[rule licon] / 2.0 + [rule cont_diff]}]
    rect mvnsubdiff [expr {$x-$h}] [rule ntap_lo] [expr {$x+$h}] [rule ntap_hi]
    # (the n-tap contacts left out: the nwell is not tied to VPWR)
    li $x [rule ntap_lo] $x [rule row_h]
    finish igdar__tap_$n {CORE WELLTAP}
}
