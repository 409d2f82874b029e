v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
L 4 -60 -40 -40 -40 {}
T {A} -35 -46 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=B dir=in}
L 4 -60 -20 -40 -20 {}
T {B} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=C dir=in}
L 4 -60 0 -40 0 {}
T {C} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=in}
L 4 -60 20 -40 20 {}
T {D} -35 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=E dir=in}
L 4 -60 40 -40 40 {}
T {E} -35 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=F dir=in}
L 4 -60 60 -40 60 {}
T {F} -35 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=NB dir=in}
L 4 -60 80 -40 80 {}
T {NB} -35 74 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=Y dir=out}
L 4 40 -40 60 -40 {}
T {Y} 35 -46 0 1 0.2 0.2 {}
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
L 4 -40 100 40 100 {}
L 4 -40 -50 -40 100 {}
L 4 40 -50 40 100 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
