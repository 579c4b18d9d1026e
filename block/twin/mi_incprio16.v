// The kit twin of mi_incprio16, the same structural netlist with every mi_ cell
// replaced by its nearest kit cells, function for function. ha_1 stands for mi_incb_1
// and mi_gp_1, maj3_1 with an inv_1 for mi_majb_1, and an and2b_1 with an or2_1 for
// mi_prio_1. The slice's carries still alternate in sense as in ours.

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

    sky130_fd_sc_hd__ha_1 inc0 (.A(a[0]), .B(carry[0]), .COUT(carry[1]), .SUM(sum[0]));
    sky130_fd_sc_hd__ha_1 inc1 (.A(a[1]), .B(carry[1]), .COUT(carry[2]), .SUM(sum[1]));
    sky130_fd_sc_hd__ha_1 inc2 (.A(a[2]), .B(carry[2]), .COUT(carry[3]), .SUM(sum[2]));
    sky130_fd_sc_hd__ha_1 inc3 (.A(a[3]), .B(carry[3]), .COUT(carry[4]), .SUM(sum[3]));
    sky130_fd_sc_hd__ha_1 inc4 (.A(a[4]), .B(carry[4]), .COUT(carry[5]), .SUM(sum[4]));
    sky130_fd_sc_hd__ha_1 inc5 (.A(a[5]), .B(carry[5]), .COUT(carry[6]), .SUM(sum[5]));
    sky130_fd_sc_hd__ha_1 inc6 (.A(a[6]), .B(carry[6]), .COUT(carry[7]), .SUM(sum[6]));
    sky130_fd_sc_hd__ha_1 inc7 (.A(a[7]), .B(carry[7]), .COUT(carry[8]), .SUM(sum[7]));
    sky130_fd_sc_hd__ha_1 inc8 (.A(a[8]), .B(carry[8]), .COUT(carry[9]), .SUM(sum[8]));
    sky130_fd_sc_hd__ha_1 inc9 (.A(a[9]), .B(carry[9]), .COUT(carry[10]), .SUM(sum[9]));
    sky130_fd_sc_hd__ha_1 inc10 (.A(a[10]), .B(carry[10]), .COUT(carry[11]), .SUM(sum[10]));
    sky130_fd_sc_hd__ha_1 inc11 (.A(a[11]), .B(carry[11]), .COUT(carry[12]), .SUM(sum[11]));
    sky130_fd_sc_hd__ha_1 inc12 (.A(a[12]), .B(carry[12]), .COUT(carry[13]), .SUM(sum[12]));
    sky130_fd_sc_hd__ha_1 inc13 (.A(a[13]), .B(carry[13]), .COUT(carry[14]), .SUM(sum[13]));
    sky130_fd_sc_hd__ha_1 inc14 (.A(a[14]), .B(carry[14]), .COUT(carry[15]), .SUM(sum[14]));
    sky130_fd_sc_hd__ha_1 inc15 (.A(a[15]), .B(carry[15]), .COUT(carry[16]), .SUM(sum[15]));

    // priority chain, bit 0 wins
    // nor2b_1, HI on A and REQ on B_N, is closer for GRANT, one stage from HI where and2b_1 has three.
    wire [16:0] higher;

    assign higher[0] = 1'b0;
    assign any = higher[16];

    sky130_fd_sc_hd__and2b_1 prio0_grant (.A_N(higher[0]), .B(sum[0]), .X(grant[0]));
    sky130_fd_sc_hd__or2_1 prio0_higher (.A(higher[0]), .B(sum[0]), .X(higher[1]));
    sky130_fd_sc_hd__and2b_1 prio1_grant (.A_N(higher[1]), .B(sum[1]), .X(grant[1]));
    sky130_fd_sc_hd__or2_1 prio1_higher (.A(higher[1]), .B(sum[1]), .X(higher[2]));
    sky130_fd_sc_hd__and2b_1 prio2_grant (.A_N(higher[2]), .B(sum[2]), .X(grant[2]));
    sky130_fd_sc_hd__or2_1 prio2_higher (.A(higher[2]), .B(sum[2]), .X(higher[3]));
    sky130_fd_sc_hd__and2b_1 prio3_grant (.A_N(higher[3]), .B(sum[3]), .X(grant[3]));
    sky130_fd_sc_hd__or2_1 prio3_higher (.A(higher[3]), .B(sum[3]), .X(higher[4]));
    sky130_fd_sc_hd__and2b_1 prio4_grant (.A_N(higher[4]), .B(sum[4]), .X(grant[4]));
    sky130_fd_sc_hd__or2_1 prio4_higher (.A(higher[4]), .B(sum[4]), .X(higher[5]));
    sky130_fd_sc_hd__and2b_1 prio5_grant (.A_N(higher[5]), .B(sum[5]), .X(grant[5]));
    sky130_fd_sc_hd__or2_1 prio5_higher (.A(higher[5]), .B(sum[5]), .X(higher[6]));
    sky130_fd_sc_hd__and2b_1 prio6_grant (.A_N(higher[6]), .B(sum[6]), .X(grant[6]));
    sky130_fd_sc_hd__or2_1 prio6_higher (.A(higher[6]), .B(sum[6]), .X(higher[7]));
    sky130_fd_sc_hd__and2b_1 prio7_grant (.A_N(higher[7]), .B(sum[7]), .X(grant[7]));
    sky130_fd_sc_hd__or2_1 prio7_higher (.A(higher[7]), .B(sum[7]), .X(higher[8]));
    sky130_fd_sc_hd__and2b_1 prio8_grant (.A_N(higher[8]), .B(sum[8]), .X(grant[8]));
    sky130_fd_sc_hd__or2_1 prio8_higher (.A(higher[8]), .B(sum[8]), .X(higher[9]));
    sky130_fd_sc_hd__and2b_1 prio9_grant (.A_N(higher[9]), .B(sum[9]), .X(grant[9]));
    sky130_fd_sc_hd__or2_1 prio9_higher (.A(higher[9]), .B(sum[9]), .X(higher[10]));
    sky130_fd_sc_hd__and2b_1 prio10_grant (.A_N(higher[10]), .B(sum[10]), .X(grant[10]));
    sky130_fd_sc_hd__or2_1 prio10_higher (.A(higher[10]), .B(sum[10]), .X(higher[11]));
    sky130_fd_sc_hd__and2b_1 prio11_grant (.A_N(higher[11]), .B(sum[11]), .X(grant[11]));
    sky130_fd_sc_hd__or2_1 prio11_higher (.A(higher[11]), .B(sum[11]), .X(higher[12]));
    sky130_fd_sc_hd__and2b_1 prio12_grant (.A_N(higher[12]), .B(sum[12]), .X(grant[12]));
    sky130_fd_sc_hd__or2_1 prio12_higher (.A(higher[12]), .B(sum[12]), .X(higher[13]));
    sky130_fd_sc_hd__and2b_1 prio13_grant (.A_N(higher[13]), .B(sum[13]), .X(grant[13]));
    sky130_fd_sc_hd__or2_1 prio13_higher (.A(higher[13]), .B(sum[13]), .X(higher[14]));
    sky130_fd_sc_hd__and2b_1 prio14_grant (.A_N(higher[14]), .B(sum[14]), .X(grant[14]));
    sky130_fd_sc_hd__or2_1 prio14_higher (.A(higher[14]), .B(sum[14]), .X(higher[15]));
    sky130_fd_sc_hd__and2b_1 prio15_grant (.A_N(higher[15]), .B(sum[15]), .X(grant[15]));
    sky130_fd_sc_hd__or2_1 prio15_higher (.A(higher[15]), .B(sum[15]), .X(higher[16]));

    // adder slice carries, c1_n and c3_n inverted
    wire ci_buffered;
    wire x1_n, y1_n, x3_n, y3_n;
    wire c1_n, c2, c3_n;
    wire [3:0] majority;

    sky130_fd_sc_hd__buf_2 cibuf (.A(ci), .X(ci_buffered));
    sky130_fd_sc_hd__inv_1 xinv1 (.A(x[1]), .Y(x1_n));
    sky130_fd_sc_hd__inv_1 yinv1 (.A(y[1]), .Y(y1_n));
    sky130_fd_sc_hd__inv_1 xinv3 (.A(x[3]), .Y(x3_n));
    sky130_fd_sc_hd__inv_1 yinv3 (.A(y[3]), .Y(y3_n));

    sky130_fd_sc_hd__maj3_1 maj0 (.A(x[0]), .B(y[0]), .C(ci_buffered), .X(majority[0]));
    sky130_fd_sc_hd__inv_1 maj0_inv (.A(majority[0]), .Y(c1_n));
    sky130_fd_sc_hd__maj3_1 maj1 (.A(x1_n), .B(y1_n), .C(c1_n), .X(majority[1]));
    sky130_fd_sc_hd__inv_1 maj1_inv (.A(majority[1]), .Y(c2));
    sky130_fd_sc_hd__maj3_1 maj2 (.A(x[2]), .B(y[2]), .C(c2), .X(majority[2]));
    sky130_fd_sc_hd__inv_1 maj2_inv (.A(majority[2]), .Y(c3_n));
    sky130_fd_sc_hd__maj3_1 maj3 (.A(x3_n), .B(y3_n), .C(c3_n), .X(majority[3]));
    sky130_fd_sc_hd__inv_1 maj3_inv (.A(majority[3]), .Y(co));

    // adder slice sums
    // An odd bit takes y inverted into its half adder, so that its propagate is
    // inverted like its carry and the sum comes out true.
    wire [3:0] prop;
    wire [3:0] unused_g, unused_co;

    sky130_fd_sc_hd__ha_1 gp0 (.A(x[0]), .B(y[0]), .COUT(unused_g[0]), .SUM(prop[0]));
    sky130_fd_sc_hd__ha_1 gp1 (.A(x[1]), .B(y1_n), .COUT(unused_g[1]), .SUM(prop[1]));
    sky130_fd_sc_hd__ha_1 gp2 (.A(x[2]), .B(y[2]), .COUT(unused_g[2]), .SUM(prop[2]));
    sky130_fd_sc_hd__ha_1 gp3 (.A(x[3]), .B(y3_n), .COUT(unused_g[3]), .SUM(prop[3]));

    sky130_fd_sc_hd__ha_1 sum0 (.A(prop[0]), .B(ci_buffered), .COUT(unused_co[0]), .SUM(s[0]));
    sky130_fd_sc_hd__ha_1 sum1 (.A(prop[1]), .B(c1_n), .COUT(unused_co[1]), .SUM(s[1]));
    sky130_fd_sc_hd__ha_1 sum2 (.A(prop[2]), .B(c2), .COUT(unused_co[2]), .SUM(s[2]));
    sky130_fd_sc_hd__ha_1 sum3 (.A(prop[3]), .B(c3_n), .COUT(unused_co[3]), .SUM(s[3]));

endmodule
