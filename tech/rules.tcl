# Igdar rule table: every number of the row template and every kit rule the
# layout generators use, once. Units: um. Sourced by tclsh and Magic; read a
# value with [igdar::rule NAME], which stops with an error on an unknown name.
# Kit rule names (sky130 periphery rules, g5v0d10v5 = MV) are in parentheses.
namespace eval igdar {
    variable R
    namespace export rule
    array set R {}
    # def NAME VALUE COMMENT -- a number; expr VALUE may use earlier names
    proc def {name value comment} {
        variable R
        set v [expr [regsub -all {\m([a-z][a-z0-9_]*)\M(?!\()} $value {$R(\1)}]]
        # round away float noise: every value lands on 0.1 nm
        set R($name) [expr {$v == int($v) ? int($v) : double(round($v * 10000)) / 10000}]
    }
    proc rule {name} {
        variable R
        if {![info exists R($name)]} { error "igdar rule table has no entry '$name'" }
        return $R($name)
    }
}

namespace eval igdar {
    # ---- kit rules (copied from the sky130 rule manual, MV variants) ----
    def grid          0.005  "manufacturing grid"
    def gate_l_min    0.50   "g5v0d10v5 minimum channel length"
    def diff_w_min    0.42   "g5v0d10v5 minimum channel width (model bin)"
    def diff_sp       0.30   "MV diffusion spacing (diff/tap.15a)"
    def diff_nw_sp    0.34   "MV n-diffusion to nwell (diff/tap.9)"
    def nw_pdiff_enc  0.33   "nwell enclosure of MV p-diffusion and n-tap (diff/tap.17,19)"
    def ptap_nw_sp    0.13   "p-tap to nwell (diff/tap.11)"
    def licon         0.17   "licon size (licon.1)"
    def licon_sp      0.17   "licon spacing (licon.2)"
    def cont_gate     0.055  "diffusion contact to gate (licon.11)"
    def cont_diff     0.04   "diffusion enclosure of contact (licon.5a)"
    def cont_diff_1d  0.06   "diffusion enclosure of contact, one direction (licon.5c)"
    def tap_cont_1d   0.12   "tap enclosure of contact, one direction (licon.7)"
    def poly_sp       0.21   "poly spacing (poly.2)"
    def poly_diff_sp  0.075  "poly on field to diffusion (poly.4)"
    def poly_ext      0.13   "poly extension past diffusion (poly.8)"
    def diff_ext      0.25   "diffusion extension past gate (poly.7)"
    def pc_encl       0.05   "poly enclosure of poly contact (licon.8)"
    def pc_encl_1d    0.08   "poly enclosure of poly contact, one direction (licon.8a)"
    def pc_ndiff      0.19   "poly contact to diffusion (licon.14)"
    def pc_pdiff      0.235  "poly contact to p-diffusion (licon.9 + psdm.5a)"
    def li_w          0.17   "li1 width (li.1)"
    def li_sp         0.17   "li1 spacing (li.3)"
    def li_encl_1d    0.08   "li1 enclosure of licon, one direction (li.5)"
    def li_area       0.0561 "li1 minimum area (li.6)"
    def mcon          0.17   "mcon size (ct.1)"
    def mcon_sp       0.19   "mcon spacing (ct.2)"
    def m1_w          0.14   "met1 width (m1.1)"
    def m1_sp         0.14   "met1 spacing (m1.2)"
    def m1_mcon_1d    0.06   "met1 enclosure of mcon, one direction (m1.5)"
    def m1_mcon       0.03   "met1 enclosure of mcon (m1.4)"
    def m1_area       0.083  "met1 minimum area (m1.6)"
    def impl_sp       0.38   "nsdm/psdm spacing and width (nsdm.1/2, psdm.1/2)"
    def impl_encl     0.125  "nsdm/psdm enclosure of diffusion and tap (nsd/psd.5)"
    def tap_in_nw_sp  0.76   "MV diffusion or tap in nwell to p-tap (diff/tap.20)"
    def hvntm_w       0.70   "hvntm width and spacing (hvntm.1/2)"
    def hvntm_ptap    0.185  "hvntm clearance of p+ tap (magic's hvntm_block)"
    def lu_dist       15.0   "max distance of diffusion to its tap (LU.2, LU.3)"

    # ---- the Igdar row template (our choices) ----
    def site_w        0.48   "SITE igdar_site width; li1 x tracks at its centres"
    def track_p       0.37   "met1 y pitch; the row is 11 of them"
    def row_h         "11 * track_p"  "row height (4.07)"
    def li_tx0        "site_w / 2"    "first li1 x track"
    def li_ty0        "track_p / 2"   "first li1 y track; li1 y tracks on the met1 pitch"
    def rail_m1_w     0.48   "VPWR/VGND met1 rail width, centred on the row edge: 0.48 um\
                              carries ~1.4 mA at the met1 EM limit (~2.9 mA/um DC at 105C),\
                              > 10 x a 30 um tap span of x4 drivers; half of it in each\
                              abutted row"
    def rail_li_w     0.17   "li1 rail under the met1 rail, centred on the row edge"
    def hvntm_encl    0.185  "hvntm enclosure of MV n-diffusion (hvntm.3)"
    def edge_diff     "max(diff_sp / 2, hvntm_encl)" "diffusion keep-out from the left/right cell\
                              edge: Magic's generated hvntm must stay inside the cell"
    def edge_li       "li_sp / 2"     "li1 keep-out from the left/right cell edge"
    def edge_poly     "poly_sp / 2"   "poly keep-out from the left/right cell edge"
    def edge_m1       "m1_sp / 2"     "met1 keep-out from the left/right cell edge (inner routes)"
    def m1_w_route    "mcon + 2 * m1_mcon" "inner met1 route width: the via pad's width, so a\
                              route and its pads are one straight bar"
    def ndiff_lo      "hvntm_encl + hvntm_w / 2 + grid" "bottom of every NMOS diffusion: Magic's DRC\
                              regrows hvntm from diffusion (without mask hints), so NMOS of two\
                              rows sharing VGND must keep their grown hvntm >= 0.7 um apart"
    def pdiff_hi      "row_h - 0.35"  "top of every PMOS diffusion (0.35 inside the nwell top)"
    def nwell_lo      1.72   "nwell bottom edge in every cell (sets the N/P width split)"
    def nwell_hi      row_h  "nwell top edge (meets the flipped row's nwell)"
    def ndiff_hi_max  "nwell_lo - diff_nw_sp"   "highest NMOS diffusion top"
    def pdiff_lo_min  "nwell_lo + nw_pdiff_enc" "lowest PMOS diffusion bottom"
    def pc_y          "li_ty0 + 4 * track_p" "gate contact row centre (li1 y track 4)"
    def pc_y_lo       "ndiff_hi_max + pc_ndiff + licon / 2" "lowest gate contact centre over full-width devices"
    def pc_y_hi       "pdiff_lo_min - pc_pdiff - licon / 2" "highest gate contact centre over full-width devices"
    def route_y       "pc_y + licon / 2 + li_encl_1d + li_sp + li_w / 2" "li1 routing row just above\
                              the gate-contact pads (needs PMOS contact strips from ~2.34 up)"
    def pc_y_p        "li_ty0 + 5 * track_p" "split gate: PMOS gate contact row (li1 y track 5)"
    def pc_y_n        "pc_y_p - licon - 2 * li_encl_1d - li_sp" "split gate: NMOS gate contact row (li1 pads apart)"
    def nsdm_hi       nwell_lo "n-implant band from 0 to here, p-implant above (TAP: swapped)"
    def wn_max        "ndiff_hi_max - ndiff_lo" "widest NMOS finger"
    def wp_max        "pdiff_hi - pdiff_lo_min" "widest PMOS finger"
    def tap_impl_y    "nsdm_hi - impl_sp - 2 * grid" "TAP implant split: psdm below, nsdm above;\
                              offset from nsdm_hi so neighbours' psdm corners stay >= impl_sp apart"
    def ntap_lo       "nwell_lo + nw_pdiff_enc" "n-tap bottom (inside the nwell)"
    def ntap_hi       "row_h - impl_sp - impl_encl" "n-tap top (below the TAP's psdm edge strip)"
    def tap_sites     4      "TAP cell width in sites (see the hvntm shapes below)"
    def tap_hvntm_x   "hvntm_w + 2 * grid" "TAP: hvntm covers its n band left of this x, and"
    def tap_hvntm_y   "hvntm_w + 2 * grid" "TAP: the full width below this y; the rest of the\
                              n band is a >= 0.7 um hvntm-free hole, open to the right, that\
                              holds the p-tap. Every row edge is then hvntm as in every other\
                              cell, and a 1-site filler on either side still meets hvntm.1/2"
    def tap_ptap_x    "(tap_hvntm_x + tap_sites * site_w) / 2" "TAP: p-tap centre x"
    def ptap_lo       "tap_hvntm_y + hvntm_ptap" "TAP: p-tap bottom"
    def ptap_hi       "ptap_lo + licon + 2 * cont_diff_1d" "TAP: p-tap top (one contact)"
    def tap_impl_edge impl_sp "TAP: keeps nsdm along VGND and psdm along VPWR this deep, as every\
                              other cell, so no implant meets its kind corner to corner across rows"
    def tap_pitch_max "2 * lu_dist" "max centre-to-centre distance of taps in a row"
    # ---- upper metals: routing drawn over placed cells (datapath column, the specification, section 4).
    # Magic draws a via as its cut plus the all-round enclosure (the tech's
    # "width v1/m1 260"), and checks the extra one-direction enclosure itself.
    def via1_sz       0.26   "via1 as drawn in Magic: 0.15 cut + 2 x 0.055 (via.1a, via.4a)"
    def via1_1d       0.03   "further met1/met2 enclosure of via1 on one pair of sides (via.5a, met2.5)"
    def via2_sz       0.28   "via2 as drawn in Magic: 0.20 cut + 2 x 0.04 (via2.1a, via2.4)"
    def via2_1d       0.045  "further met2 enclosure of via2 on one pair of sides (via2.4a)"
    def m3_via2       0.025  "met3 enclosure of the drawn via2 (met3.4)"
    def m2_w          0.14   "met2 width (met2.1)"
    def m2_sp         0.14   "met2 spacing (met2.2)"
    def m2_area       0.0676 "met2 minimum area (met2.6)"
    def m3_w          0.30   "met3 width (met3.1)"
    def m3_sp         0.30   "met3 spacing (met3.2)"
    def m3_area       0.24   "met3 minimum area (met3.6)"
    def m1_stub_w     "via1_sz + 2 * via1_1d" "vertical met1 bar from a pin's mcon up or down to a via1:\
                              as wide as the via1's pad, so no narrower neck leaves a notch"
    def m2_route_w    "via2_sz"      "met2 route (horizontal): as tall as a drawn via2"
    def m3_route_w    "via2_sz + 2 * m3_via2" "met3 line (vertical): a drawn via2 and its enclosure"
}
