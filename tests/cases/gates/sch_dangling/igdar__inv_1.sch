v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN
W=0.75
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MP
W=1.5
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VPB}
C {devices/ipin.sym} 0 120 0 0 {name=p9 lab=A}
C {devices/opin.sym} 0 150 0 0 {name=p10 lab=Y}
C {devices/iopin.sym} 0 180 0 0 {name=p11 lab=VPWR}
C {devices/iopin.sym} 0 210 0 0 {name=p12 lab=VGND}
C {devices/iopin.sym} 0 240 0 0 {name=p13 lab=VPB}
C {devices/iopin.sym} 0 270 0 0 {name=p14 lab=VNB}
