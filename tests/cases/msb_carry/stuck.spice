* cout held low, so it never crosses half the supply
.subckt mi_incprio16 VDD VSS a[0] a[1] inc cout x[0] co
rinc inc VSS 1meg
rcout cout VSS 1k
rco co VSS 1k
.ends
