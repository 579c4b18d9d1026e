v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 80 0 100 0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
T {A} -75 -26 0 0 0.2 0.2 {}
T {B} -75 -6 0 0 0.2 0.2 {}
T {C} -75 14 0 0 0.2 0.2 {}
T {VGND} -20 55 3 0 0.2 0.2 {}
T {VNB} 20 55 3 0 0.2 0.2 {}
T {VPB} -20 -55 1 0 0.2 0.2 {}
T {VPWR} 20 -55 1 0 0.2 0.2 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
T {@symname} -100 -115 0 0 0.25 0.25 {}
T {@name} 40 -112 0 0 0.2 0.2 {}
