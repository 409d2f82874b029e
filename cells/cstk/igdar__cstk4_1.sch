v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNA
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ns1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=MNB
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=ns2}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=ns1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MNC
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=ns3}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=ns2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MND
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=YB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=ns3}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=MPA
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=ps1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPB
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=ps1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=ps2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MPC
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l25 lab=ps2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=C}
C {devices/lab_pin.sym} 980 30 0 1 {name=l27 lab=ps3}
C {devices/lab_pin.sym} 980 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MPD
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l29 lab=ps3}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l31 lab=YB}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MNK
W=0.42
L=3.0
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l33 lab=YB}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l35 lab=VGND}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=MPK
W=0.42
L=3.0
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l37 lab=VPWR}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l39 lab=YB}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNI
W=0.84
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=YB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 lab=VGND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=MPI
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l46 lab=YB}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l47 lab=Y}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l48 lab=VPB}
C {devices/ipin.sym} 0 120 0 0 {name=p49 lab=A}
C {devices/ipin.sym} 0 150 0 0 {name=p50 lab=B}
C {devices/ipin.sym} 0 180 0 0 {name=p51 lab=C}
C {devices/ipin.sym} 0 210 0 0 {name=p52 lab=D}
C {devices/opin.sym} 0 240 0 0 {name=p53 lab=Y}
C {devices/iopin.sym} 0 270 0 0 {name=p54 lab=VPWR}
C {devices/iopin.sym} 0 300 0 0 {name=p55 lab=VGND}
C {devices/iopin.sym} 0 330 0 0 {name=p56 lab=VPB}
C {devices/iopin.sym} 0 360 0 0 {name=p57 lab=VNB}
