# Well and substrate tap; place every <= 30 um (LU.2/LU.3 allow 15 um to a tap).
cell igdar__tap_4 -kind tap -desc "tap: nwell to VPWR, substrate to VGND"
