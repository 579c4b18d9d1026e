// A two-bit cut of mi_incprio16 for the census tests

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

    mi_incb_1 inc0 (.A(a[0]), .CI(carry[0]), .CO(carry[1]), .S(sum[0]));
    mi_incb_1 inc1 (.A(a[1]), .CI(carry[1]), .CO(carry[2]), .S(sum[1]));

    // priority chain
    wire [2:0] higher;

    assign higher[0] = 1'b0;
    assign any = higher[2];

    mi_prio_1 prio0 (.REQ(sum[0]), .HI(higher[0]), .GRANT(grant[0]), .HI_OUT(higher[1]));
    mi_prio_1 prio1 (.REQ(sum[1]), .HI(higher[1]), .GRANT(grant[1]), .HI_OUT(higher[2]));

    // adder bit
    wire ci_buffered, prop, unused_g, unused_co;

    sky130_fd_sc_hd__buf_2 cibuf (.A(ci), .X(ci_buffered));
    mi_majb_1 maj0 (.A(x), .B(y), .C(ci_buffered), .Y(co_n));
    mi_gp_1 gp0 (.A(x), .B(y), .G(unused_g), .P(prop));
    mi_incb_1 sum0 (.A(prop), .CI(ci_buffered), .CO(unused_co), .S(s));

endmodule
