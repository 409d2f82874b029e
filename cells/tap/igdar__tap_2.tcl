# igdar__tap_2: well and substrate taps, nothing else. 2 sites, so the nwell
# encloses the n-tap by >= 0.33 um even at a row end.
namespace eval igdar::lay {
    set W [expr {[rule tap_sites] * [rule site_w]}]
    template igdar__tap_2 [rule tap_sites] tap
    set x [expr {$W / 2.0}]
    set h [expr {([rule licon] + 2 * [rule cont_diff]) / 2.0}]
    rect mvpsubdiff [expr {$x-$h}] [rule ptap_lo] [expr {$x+$h}] [rule ptap_hi]
    contacts mvpsubdiffcont $x [rule ptap_lo] [rule ptap_hi] [rule tap_cont_1d]
    rect mvnsubdiff [expr {$x-$h}] [rule ntap_lo] [expr {$x+$h}] [rule ntap_hi]
    contacts mvnsubdiffcont $x [rule ntap_lo] [rule ntap_hi] [rule tap_cont_1d]
    li $x 0 $x [rule ptap_hi]
    li $x [rule ntap_lo] $x [rule row_h]
    finish igdar__tap_2 WELLTAP
}
