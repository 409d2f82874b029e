v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MPB
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MPC
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MPD
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MPE
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=E}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPF
W=0.42
L=2.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=F}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MPINV
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 980 30 0 1 {name=l27 lab=NDRG}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 0 0 0 {name=MNINV
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l29 lab=NDRG}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MNVAL
W=0.42
L=3.0
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=Y}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=MNDR
W=0.84
L=0.5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=NDRG}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l39 lab=M}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNLIM
W=5.04
L=1.0
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=M}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VNB}
C {devices/ipin.sym} 0 120 0 0 {name=p45 lab=A}
C {devices/ipin.sym} 0 150 0 0 {name=p46 lab=B}
C {devices/ipin.sym} 0 180 0 0 {name=p47 lab=C}
C {devices/ipin.sym} 0 210 0 0 {name=p48 lab=D}
C {devices/ipin.sym} 0 240 0 0 {name=p49 lab=E}
C {devices/ipin.sym} 0 270 0 0 {name=p50 lab=F}
C {devices/ipin.sym} 0 300 0 0 {name=p51 lab=NB}
C {devices/opin.sym} 0 330 0 0 {name=p52 lab=Y}
C {devices/iopin.sym} 0 360 0 0 {name=p53 lab=VPWR}
C {devices/iopin.sym} 0 390 0 0 {name=p54 lab=VGND}
C {devices/iopin.sym} 0 420 0 0 {name=p55 lab=VPB}
C {devices/iopin.sym} 0 450 0 0 {name=p56 lab=VNB}
