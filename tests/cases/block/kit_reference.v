// A two-bit cut of the kit twin of mi_incprio16 for the census tests

module mi_incprio2 (
    input  wire [1:0] a,
    input  wire       inc,
    output wire [1:0] grant,
    output wire       any,
    output wire       cout,
    input  wire       x,
    input  wire       y,
    input  wire       ci,
    output wire       s,
    output wire       co_n
);

    // incrementer
    wire [2:0] carry;
    wire [1:0] sum;

    assign carry[0] = inc;
    assign cout = carry[2];

    sky130_fd_sc_hd__ha_1 inc0 (.A(a[0]), .B(carry[0]), .COUT(carry[1]), .SUM(sum[0]));
    sky130_fd_sc_hd__ha_1 inc1 (.A(a[1]), .B(carry[1]), .COUT(carry[2]), .SUM(sum[1]));

    // priority chain
    wire [2:0] higher;

    assign higher[0] = 1'b0;
    assign any = higher[2];

    sky130_fd_sc_hd__and2b_1 prio0_grant (.A_N(higher[0]), .B(sum[0]), .X(grant[0]));
    sky130_fd_sc_hd__or2_1 prio0_higher (.A(higher[0]), .B(sum[0]), .X(higher[1]));
    sky130_fd_sc_hd__and2b_1 prio1_grant (.A_N(higher[1]), .B(sum[1]), .X(grant[1]));
    sky130_fd_sc_hd__or2_1 prio1_higher (.A(higher[1]), .B(sum[1]), .X(higher[2]));

    // adder bit
    wire ci_buffered, majority, prop, unused_g, unused_co;

    sky130_fd_sc_hd__buf_2 cibuf (.A(ci), .X(ci_buffered));
    sky130_fd_sc_hd__maj3_1 maj0 (.A(x), .B(y), .C(ci_buffered), .X(majority));
    sky130_fd_sc_hd__inv_1 maj0_inv (.A(majority), .Y(co_n));
    sky130_fd_sc_hd__ha_1 gp0 (.A(x), .B(y), .COUT(unused_g), .SUM(prop));
    sky130_fd_sc_hd__ha_1 sum0 (.A(prop), .B(ci_buffered), .COUT(unused_co), .SUM(s));

endmodule
