v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
W=0.75
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MP1
W=1.2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 180 30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MN2
W=3.0
L=0.5
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MP2
W=4.8
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VPB}
C {devices/ipin.sym} 0 120 0 0 {name=p17 lab=A}
C {devices/opin.sym} 0 150 0 0 {name=p18 lab=X}
C {devices/iopin.sym} 0 180 0 0 {name=p19 lab=VPWR}
C {devices/iopin.sym} 0 210 0 0 {name=p20 lab=VGND}
C {devices/iopin.sym} 0 240 0 0 {name=p21 lab=VPB}
C {devices/iopin.sym} 0 270 0 0 {name=p22 lab=VNB}
