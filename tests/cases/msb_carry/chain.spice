* Two buffers from inc to cout, with ports named as the block's
.subckt buffer VDD VSS A X
m1 mid A VSS VSS nlevel1 w=1u l=0.15u
m2 mid A VDD VDD plevel1 w=2u l=0.15u
m3 X mid VSS VSS nlevel1 w=1u l=0.15u
m4 X mid VDD VDD plevel1 w=2u l=0.15u
.ends

.subckt mi_incprio16 VDD VSS a[0] a[1] inc cout x[0] co
xfirst VDD VSS inc carry buffer
xsecond VDD VSS carry cout buffer
cwire carry VSS 2f
rco co carry 1k
.ends
