v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 57.5 -42.5 62.5 -37.5 {name=NB dir=out}
L 4 40 -40 60 -40 {}
T {NB} 35 -46 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VPWR dir=inout}
L 4 40 -20 60 -20 {}
T {VPWR} 35 -26 0 1 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=VGND dir=inout}
L 4 40 0 60 0 {}
T {VGND} 35 -6 0 1 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=VPB dir=inout}
L 4 40 20 60 20 {}
T {VPB} 35 14 0 1 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=VNB dir=inout}
L 4 40 40 60 40 {}
T {VNB} 35 34 0 1 0.2 0.2 {}
L 4 -40 -50 40 -50 {}
L 4 -40 60 40 60 {}
L 4 -40 -50 -40 60 {}
L 4 40 -50 40 60 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
