v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mi_incb_1  S = A ^ CI, CO = A & CI, incrementer bit} -180 -300 0 0 0.5 0.5 {}
N 180 100 280 100 {lab=VNB}
N 440 100 540 100 {lab=VNB}
N 700 100 800 100 {lab=VNB}
N 960 100 1060 100 {lab=VNB}
N 1220 100 1320 100 {lab=VNB}
N 1480 100 1580 100 {lab=VNB}
N 1740 100 1840 100 {lab=VNB}
N 180 -120 280 -120 {lab=VPB}
N 440 -120 540 -120 {lab=VPB}
N 700 -120 800 -120 {lab=VPB}
N 960 -120 1060 -120 {lab=VPB}
N 1220 -120 1320 -120 {lab=VPB}
N 1480 -120 1580 -120 {lab=VPB}
N 1740 -120 1840 -120 {lab=VPB}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=CI}
C {iopin.sym} -40 -60 0 0 {name=p3 lab=VGND}
C {iopin.sym} -40 -30 0 0 {name=p4 lab=VNB}
C {iopin.sym} -40 0 0 0 {name=p5 lab=VPB}
C {iopin.sym} -40 30 0 0 {name=p6 lab=VPWR}
C {opin.sym} 1960 -200 0 0 {name=p7 lab=CO}
C {opin.sym} 1960 -170 0 0 {name=p8 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MN1
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 70 0 1 {name=l1 sig_type=std_logic lab=an}
C {lab_pin.sym} 140 100 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 130 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 280 100 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MN2
W=0.92
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 70 0 1 {name=l5 sig_type=std_logic lab=cin}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=CI}
C {lab_pin.sym} 440 130 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 540 100 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 70 0 1 {name=l9 sig_type=std_logic lab=abuf}
C {lab_pin.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=an}
C {lab_pin.sym} 700 130 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 70 0 1 {name=l13 sig_type=std_logic lab=S}
C {lab_pin.sym} 920 100 0 0 {name=l14 sig_type=std_logic lab=CI}
C {lab_pin.sym} 960 130 0 1 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} 1060 100 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l17 sig_type=std_logic lab=S}
C {lab_pin.sym} 1180 100 0 0 {name=l18 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1220 130 0 1 {name=l19 sig_type=std_logic lab=abuf}
C {lab_pin.sym} 1320 100 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MN6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 70 0 1 {name=l21 sig_type=std_logic lab=CO}
C {lab_pin.sym} 1440 100 0 0 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 130 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1580 100 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 70 0 1 {name=l25 sig_type=std_logic lab=CO}
C {lab_pin.sym} 1700 100 0 0 {name=l26 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1740 130 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1840 100 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -120 0 0 {name=MP1
W=1.57
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 180 -150 0 1 {name=l29 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 140 -120 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -90 0 1 {name=l31 sig_type=std_logic lab=an}
C {lab_pin.sym} 280 -120 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -120 0 0 {name=MP2
W=1.12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 440 -150 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 400 -120 0 0 {name=l34 sig_type=std_logic lab=CI}
C {lab_pin.sym} 440 -90 0 1 {name=l35 sig_type=std_logic lab=cin}
C {lab_pin.sym} 540 -120 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -120 0 0 {name=MP3
W=1.00
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 700 -150 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 660 -120 0 0 {name=l38 sig_type=std_logic lab=an}
C {lab_pin.sym} 700 -90 0 1 {name=l39 sig_type=std_logic lab=abuf}
C {lab_pin.sym} 800 -120 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -120 0 0 {name=MP4
W=1.00
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 960 -150 0 1 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 920 -120 0 0 {name=l42 sig_type=std_logic lab=cin}
C {lab_pin.sym} 960 -90 0 1 {name=l43 sig_type=std_logic lab=S}
C {lab_pin.sym} 1060 -120 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -120 0 0 {name=MP5
W=1.00
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -150 0 1 {name=l45 sig_type=std_logic lab=abuf}
C {lab_pin.sym} 1180 -120 0 0 {name=l46 sig_type=std_logic lab=CI}
C {lab_pin.sym} 1220 -90 0 1 {name=l47 sig_type=std_logic lab=S}
C {lab_pin.sym} 1320 -120 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 -120 0 0 {name=MP6
W=1.00
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1480 -150 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1440 -120 0 0 {name=l50 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 -90 0 1 {name=l51 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1580 -120 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 -120 0 0 {name=MP7
W=1.00
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1740 -150 0 1 {name=l53 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1700 -120 0 0 {name=l54 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1740 -90 0 1 {name=l55 sig_type=std_logic lab=CO}
C {lab_pin.sym} 1840 -120 0 1 {name=l56 sig_type=std_logic lab=VPB}
