v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPREF
W=1.68
L=2.0
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGND}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=MNB
W=3.36
L=1.0
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VNB}
C {devices/opin.sym} 0 120 0 0 {name=p9 lab=NB}
C {devices/iopin.sym} 0 150 0 0 {name=p10 lab=VPWR}
C {devices/iopin.sym} 0 180 0 0 {name=p11 lab=VGND}
C {devices/iopin.sym} 0 210 0 0 {name=p12 lab=VPB}
C {devices/iopin.sym} 0 240 0 0 {name=p13 lab=VNB}
