v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -60 40 -60 40 40 -40 40 -40 -60 {}
T {@symname} -36 -84 0 0 0.2 0.2 {}
T {@name} -36 44 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
L 4 -60 -40 -40 -40 {}
T {A} -37 -46 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
L 4 -20 40 -20 60 {}
T {VGND} -30 26 0 0 0.12 0.12 {}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
L 4 20 40 20 60 {}
T {VNB} 10 26 0 0 0.12 0.12 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
L 4 20 -80 20 -60 {}
T {VPB} 10 -58 0 0 0.12 0.12 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
L 4 -20 -80 -20 -60 {}
T {VPWR} -30 -58 0 0 0.12 0.12 {}
B 5 57.5 -42.5 62.5 -37.5 {name=Y dir=out}
L 4 40 -40 60 -40 {}
T {Y} 37 -46 0 1 0.15 0.15 {}
