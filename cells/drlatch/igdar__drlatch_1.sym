v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=DT dir=in}
L 4 -60 -40 -40 -40 {}
T {DT} -35 -46 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=DF dir=in}
L 4 -60 -20 -40 -20 {}
T {DF} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
L 4 -60 0 -40 0 {}
T {EN} -35 -6 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=QT dir=out}
L 4 40 -40 60 -40 {}
T {QT} 35 -46 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=QF dir=out}
L 4 40 -20 60 -20 {}
T {QF} 35 -26 0 1 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=VPWR dir=inout}
L 4 40 0 60 0 {}
T {VPWR} 35 -6 0 1 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=VGND dir=inout}
L 4 40 20 60 20 {}
T {VGND} 35 14 0 1 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=VPB dir=inout}
L 4 40 40 60 40 {}
T {VPB} 35 34 0 1 0.2 0.2 {}
B 5 57.5 57.5 62.5 62.5 {name=VNB dir=inout}
L 4 40 60 60 60 {}
T {VNB} 35 54 0 1 0.2 0.2 {}
L 4 -40 -50 40 -50 {}
L 4 -40 80 40 80 {}
L 4 -40 -50 -40 80 {}
L 4 40 -50 40 80 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
