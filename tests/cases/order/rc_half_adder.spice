* Behavioural half adder for the input-order bench. Each output follows A and CI
* without a threshold (S = |A - CI|, CO = min(A, CI)), through 10 kohm into
* 10 fF (RC = 100 ps), so a ramp on one input gives a delay in closed form.
.subckt rc_half_adder A CI VGND VNB VPB VPWR CO S
bsum sum_ideal VGND v = abs(v(A, VGND) - v(CI, VGND))
bcarry carry_ideal VGND v = min(v(A, VGND), v(CI, VGND))
rsum sum_ideal S 10k
csum S VGND 10f
rcarry carry_ideal CO 10k
ccarry CO VGND 10f
.ends
