* flow_bias_col_shared: hand-written in the shape of Magic's ext2spice lvs output
.subckt igdar__ndrbias_1 VPWR VGND VPB VNB NB
.ends
.subckt igdar__ndrcb4_1 VPWR VGND VPB VNB A B C D NB Y
.ends
.subckt flow_bias_col_shared VGND VPWR a b c d y0 y1
Xb0 VPWR VGND VPWR VGND nb0 igdar__ndrbias_1
Xu0 VPWR VGND VPWR VGND a b c d nb0 y0 igdar__ndrcb4_1
Xu1 VPWR VGND VPWR VGND a b c d
+ nb0 y1 igdar__ndrcb4_1
.ends
