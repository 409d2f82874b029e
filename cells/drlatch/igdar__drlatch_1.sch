v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNEN
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MPEN
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=ENB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MNDT
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=NAT}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=DT}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MNET
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=XT}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=NAT}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MPDT
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=DT}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=PAT}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPET
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=PAT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=XT}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MNFT
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=XT}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 980 30 0 1 {name=l27 lab=NCT}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 0 0 0 {name=MNQT
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l29 lab=NCT}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=QT}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=MPFT
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=PCT}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l35 lab=XT}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=MPQT
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l37 lab=VPWR}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=QT}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l39 lab=PCT}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNOT
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=QT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=XT}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=MPOT
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l46 lab=XT}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l47 lab=QT}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=MNDF
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l49 lab=NAF}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l50 lab=DF}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l51 lab=VGND}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=MNEF
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l53 lab=XF}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l55 lab=NAF}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MPDF
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l57 lab=VPWR}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l58 lab=DF}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l59 lab=PAF}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MPEF
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l61 lab=PAF}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l63 lab=XF}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 0 0 0 {name=MNFF
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l65 lab=XF}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l66 lab=ENB}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l67 lab=NCF}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l68 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 0 0 0 {name=MNQF
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l69 lab=NCF}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l70 lab=QF}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l72 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 0 0 0 {name=MPFF
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l73 lab=PCF}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l75 lab=XF}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l76 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 0 0 0 {name=MPQF
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l77 lab=VPWR}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l78 lab=QF}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l79 lab=PCF}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MNOF
W=0.64
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l81 lab=QF}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l82 lab=XF}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l83 lab=VGND}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l84 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MPOF
W=1.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l85 lab=VPWR}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l86 lab=XF}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l87 lab=QF}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l88 lab=VPB}
C {devices/ipin.sym} 0 120 0 0 {name=p89 lab=DT}
C {devices/ipin.sym} 0 150 0 0 {name=p90 lab=DF}
C {devices/ipin.sym} 0 180 0 0 {name=p91 lab=EN}
C {devices/opin.sym} 0 210 0 0 {name=p92 lab=QT}
C {devices/opin.sym} 0 240 0 0 {name=p93 lab=QF}
C {devices/iopin.sym} 0 270 0 0 {name=p94 lab=VPWR}
C {devices/iopin.sym} 0 300 0 0 {name=p95 lab=VGND}
C {devices/iopin.sym} 0 330 0 0 {name=p96 lab=VPB}
C {devices/iopin.sym} 0 360 0 0 {name=p97 lab=VNB}
