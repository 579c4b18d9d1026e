* mi_majb_1 with a resistor line that lacks its value, which ngspice drops with a warning
.subckt mi_majb_1 A B C VGND VNB VPB VPWR Y
X0 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VGND B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y VGND
.ends
