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
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=A dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CI dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPWR dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=CO dir=out}
B 5 97.5 7.5 102.5 12.5 {name=S dir=out}
T {A} -75 -16 0 0 0.2 0.2 {}
T {CI} -75 4 0 0 0.2 0.2 {}
T {VGND} -20 55 3 0 0.2 0.2 {}
T {VNB} 20 55 3 0 0.2 0.2 {}
T {VPB} -20 -55 1 0 0.2 0.2 {}
T {VPWR} 20 -55 1 0 0.2 0.2 {}
T {CO} 75 -16 0 1 0.2 0.2 {}
T {S} 75 4 0 1 0.2 0.2 {}
T {@symname} -100 -115 0 0 0.25 0.25 {}
T {@name} 40 -112 0 0 0.2 0.2 {}
