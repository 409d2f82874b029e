v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNAB_A
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=XAB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=MNAB_B
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=XAB}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MPAB_A
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=N1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MPAB_B
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MNOAB_B
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=M1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNOAB_A
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=M1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MPOAB_B
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 980 30 0 1 {name=l27 lab=YAB}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MPOAB_A
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l29 lab=YAB}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l31 lab=M1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MNOCD_C
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=M2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=C}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=MNOCD_D
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l37 lab=M2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPOCD_C
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=YCD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=C}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=M2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=MPOCD_D
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l47 lab=YCD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=MNCD_D
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l49 lab=XCD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l50 lab=D}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l51 lab=VGND}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=MNCD_C
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l53 lab=N2}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l54 lab=C}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l55 lab=XCD}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MPCD_D
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l57 lab=VPWR}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l58 lab=D}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l59 lab=N2}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MPCD_C
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l61 lab=VPWR}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l62 lab=C}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l63 lab=N2}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 0 0 0 {name=MNM_1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l65 lab=RB}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l66 lab=M1}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l67 lab=XM}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l68 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 0 0 0 {name=MNM_2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l69 lab=XM}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l70 lab=M2}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l72 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 0 0 0 {name=MPM_1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l73 lab=VPWR}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l74 lab=M1}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l75 lab=RB}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l76 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 0 0 0 {name=MPM_2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l77 lab=VPWR}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l78 lab=M2}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l79 lab=RB}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MNN_1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l81 lab=S}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l82 lab=N1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l83 lab=VGND}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l84 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 0 0 0 {name=MNN_2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l85 lab=S}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l86 lab=N2}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l87 lab=VGND}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l88 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3520 0 0 0 {name=MPN_1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l89 lab=VPWR}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l90 lab=N1}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l91 lab=YN}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l92 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3680 0 0 0 {name=MPN_2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -30 0 1 {name=l93 lab=YN}
C {devices/lab_pin.sym} 3660 0 0 0 {name=l94 lab=N2}
C {devices/lab_pin.sym} 3700 30 0 1 {name=l95 lab=S}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l96 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 0 0 0 {name=MNL_S
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l97 lab=YB}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l98 lab=S}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l99 lab=VGND}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l100 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 0 0 0 {name=MNL_Y
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l101 lab=XL}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l102 lab=Y}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l103 lab=VGND}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l104 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4160 0 0 0 {name=MNL_RB
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l105 lab=YB}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l106 lab=RB}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l107 lab=XL}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l108 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4320 0 0 0 {name=MPL_S
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4340 -30 0 1 {name=l109 lab=YL}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l110 lab=S}
C {devices/lab_pin.sym} 4340 30 0 1 {name=l111 lab=YB}
C {devices/lab_pin.sym} 4340 0 0 1 {name=l112 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 0 0 0 {name=MPL_Y
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=l113 lab=VPWR}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l114 lab=Y}
C {devices/lab_pin.sym} 4500 30 0 1 {name=l115 lab=YL}
C {devices/lab_pin.sym} 4500 0 0 1 {name=l116 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4640 0 0 0 {name=MPL_RB
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4660 -30 0 1 {name=l117 lab=VPWR}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l118 lab=RB}
C {devices/lab_pin.sym} 4660 30 0 1 {name=l119 lab=YB}
C {devices/lab_pin.sym} 4660 0 0 1 {name=l120 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 0 0 0 {name=MNI
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l121 lab=Y}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l122 lab=YB}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l123 lab=VGND}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l124 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4960 0 0 0 {name=MPI
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4980 -30 0 1 {name=l125 lab=VPWR}
C {devices/lab_pin.sym} 4940 0 0 0 {name=l126 lab=YB}
C {devices/lab_pin.sym} 4980 30 0 1 {name=l127 lab=Y}
C {devices/lab_pin.sym} 4980 0 0 1 {name=l128 lab=VPB}
C {devices/ipin.sym} 0 120 0 0 {name=p129 lab=A}
C {devices/ipin.sym} 0 150 0 0 {name=p130 lab=B}
C {devices/ipin.sym} 0 180 0 0 {name=p131 lab=C}
C {devices/ipin.sym} 0 210 0 0 {name=p132 lab=D}
C {devices/opin.sym} 0 240 0 0 {name=p133 lab=Y}
C {devices/iopin.sym} 0 270 0 0 {name=p134 lab=VPWR}
C {devices/iopin.sym} 0 300 0 0 {name=p135 lab=VGND}
C {devices/iopin.sym} 0 330 0 0 {name=p136 lab=VPB}
C {devices/iopin.sym} 0 360 0 0 {name=p137 lab=VNB}
