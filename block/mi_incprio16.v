// A 16-bit incrementer feeding a 16-request priority chain, and a 4-bit mirror-carry
// adder slice. The carry of a + inc ripples up through mi_incb_1, and HI ripples up the
// chain of mi_prio_1 from bit 0, so the lowest set bit of the sum is granted. The slice's
// mi_majb_1 carries alternate between true and inverted, so its odd bits take inverted
// operands from the kit's inv_1, and each sum is the S of an mi_incb_1.

module mi_incprio16 (
    input  wire [15:0] a,
    input  wire        inc,
    output wire [15:0] grant,
    output wire        any,
    output wire        cout,
    input  wire [3:0]  x,
    input  wire [3:0]  y,
    input  wire        ci,
    output wire [3:0]  s,
    output wire        co
);

    // incrementer
    wire [16:0] carry;
    wire [15:0] sum;

    assign carry[0] = inc;
    assign cout = carry[16];

    mi_incb_1 inc0 (.A(a[0]), .CI(carry[0]), .CO(carry[1]), .S(sum[0]));
    mi_incb_1 inc1 (.A(a[1]), .CI(carry[1]), .CO(carry[2]), .S(sum[1]));
    mi_incb_1 inc2 (.A(a[2]), .CI(carry[2]), .CO(carry[3]), .S(sum[2]));
    mi_incb_1 inc3 (.A(a[3]), .CI(carry[3]), .CO(carry[4]), .S(sum[3]));
    mi_incb_1 inc4 (.A(a[4]), .CI(carry[4]), .CO(carry[5]), .S(sum[4]));
    mi_incb_1 inc5 (.A(a[5]), .CI(carry[5]), .CO(carry[6]), .S(sum[5]));
    mi_incb_1 inc6 (.A(a[6]), .CI(carry[6]), .CO(carry[7]), .S(sum[6]));
    mi_incb_1 inc7 (.A(a[7]), .CI(carry[7]), .CO(carry[8]), .S(sum[7]));
    mi_incb_1 inc8 (.A(a[8]), .CI(carry[8]), .CO(carry[9]), .S(sum[8]));
    mi_incb_1 inc9 (.A(a[9]), .CI(carry[9]), .CO(carry[10]), .S(sum[9]));
    mi_incb_1 inc10 (.A(a[10]), .CI(carry[10]), .CO(carry[11]), .S(sum[10]));
    mi_incb_1 inc11 (.A(a[11]), .CI(carry[11]), .CO(carry[12]), .S(sum[11]));
    mi_incb_1 inc12 (.A(a[12]), .CI(carry[12]), .CO(carry[13]), .S(sum[12]));
    mi_incb_1 inc13 (.A(a[13]), .CI(carry[13]), .CO(carry[14]), .S(sum[13]));
    mi_incb_1 inc14 (.A(a[14]), .CI(carry[14]), .CO(carry[15]), .S(sum[14]));
    mi_incb_1 inc15 (.A(a[15]), .CI(carry[15]), .CO(carry[16]), .S(sum[15]));

    // priority chain, bit 0 wins
    wire [16:0] higher;

    assign higher[0] = 1'b0;
    assign any = higher[16];

    mi_prio_1 prio0 (.REQ(sum[0]), .HI(higher[0]), .GRANT(grant[0]), .HI_OUT(higher[1]));
    mi_prio_1 prio1 (.REQ(sum[1]), .HI(higher[1]), .GRANT(grant[1]), .HI_OUT(higher[2]));
    mi_prio_1 prio2 (.REQ(sum[2]), .HI(higher[2]), .GRANT(grant[2]), .HI_OUT(higher[3]));
    mi_prio_1 prio3 (.REQ(sum[3]), .HI(higher[3]), .GRANT(grant[3]), .HI_OUT(higher[4]));
    mi_prio_1 prio4 (.REQ(sum[4]), .HI(higher[4]), .GRANT(grant[4]), .HI_OUT(higher[5]));
    mi_prio_1 prio5 (.REQ(sum[5]), .HI(higher[5]), .GRANT(grant[5]), .HI_OUT(higher[6]));
    mi_prio_1 prio6 (.REQ(sum[6]), .HI(higher[6]), .GRANT(grant[6]), .HI_OUT(higher[7]));
    mi_prio_1 prio7 (.REQ(sum[7]), .HI(higher[7]), .GRANT(grant[7]), .HI_OUT(higher[8]));
    mi_prio_1 prio8 (.REQ(sum[8]), .HI(higher[8]), .GRANT(grant[8]), .HI_OUT(higher[9]));
    mi_prio_1 prio9 (.REQ(sum[9]), .HI(higher[9]), .GRANT(grant[9]), .HI_OUT(higher[10]));
    mi_prio_1 prio10 (.REQ(sum[10]), .HI(higher[10]), .GRANT(grant[10]), .HI_OUT(higher[11]));
    mi_prio_1 prio11 (.REQ(sum[11]), .HI(higher[11]), .GRANT(grant[11]), .HI_OUT(higher[12]));
    mi_prio_1 prio12 (.REQ(sum[12]), .HI(higher[12]), .GRANT(grant[12]), .HI_OUT(higher[13]));
    mi_prio_1 prio13 (.REQ(sum[13]), .HI(higher[13]), .GRANT(grant[13]), .HI_OUT(higher[14]));
    mi_prio_1 prio14 (.REQ(sum[14]), .HI(higher[14]), .GRANT(grant[14]), .HI_OUT(higher[15]));
    mi_prio_1 prio15 (.REQ(sum[15]), .HI(higher[15]), .GRANT(grant[15]), .HI_OUT(higher[16]));

    // adder slice carries, c1_n and c3_n inverted
    wire ci_buffered;
    wire x1_n, y1_n, x3_n, y3_n;
    wire c1_n, c2, c3_n;

    sky130_fd_sc_hd__buf_2 cibuf (.A(ci), .X(ci_buffered));
    sky130_fd_sc_hd__inv_1 xinv1 (.A(x[1]), .Y(x1_n));
    sky130_fd_sc_hd__inv_1 yinv1 (.A(y[1]), .Y(y1_n));
    sky130_fd_sc_hd__inv_1 xinv3 (.A(x[3]), .Y(x3_n));
    sky130_fd_sc_hd__inv_1 yinv3 (.A(y[3]), .Y(y3_n));

    mi_majb_1 maj0 (.A(x[0]), .B(y[0]), .C(ci_buffered), .Y(c1_n));
    mi_majb_1 maj1 (.A(x1_n), .B(y1_n), .C(c1_n), .Y(c2));
    mi_majb_1 maj2 (.A(x[2]), .B(y[2]), .C(c2), .Y(c3_n));
    mi_majb_1 maj3 (.A(x3_n), .B(y3_n), .C(c3_n), .Y(co));

    // adder slice sums
    // An odd bit takes y inverted into its mi_gp_1, so that its propagate is
    // inverted like its carry and the sum comes out true.
    wire [3:0] prop;
    wire [3:0] unused_g, unused_co;

    mi_gp_1 gp0 (.A(x[0]), .B(y[0]), .G(unused_g[0]), .P(prop[0]));
    mi_gp_1 gp1 (.A(x[1]), .B(y1_n), .G(unused_g[1]), .P(prop[1]));
    mi_gp_1 gp2 (.A(x[2]), .B(y[2]), .G(unused_g[2]), .P(prop[2]));
    mi_gp_1 gp3 (.A(x[3]), .B(y3_n), .G(unused_g[3]), .P(prop[3]));

    mi_incb_1 sum0 (.A(prop[0]), .CI(ci_buffered), .CO(unused_co[0]), .S(s[0]));
    mi_incb_1 sum1 (.A(prop[1]), .CI(c1_n), .CO(unused_co[1]), .S(s[1]));
    mi_incb_1 sum2 (.A(prop[2]), .CI(c2), .CO(unused_co[2]), .S(s[2]));
    mi_incb_1 sum3 (.A(prop[3]), .CI(c3_n), .CO(unused_co[3]), .S(s[3]));

endmodule
