// reference.v in the form of the routed netlist that the flow writes, with taps, fillers and its own buffers
module mi_incprio2 (any,
    ci,
    co_n,
    cout,
    inc,
    s,
    x,
    y,
    a,
    grant);
 output any;
 input ci;
 output co_n;
 output cout;
 input inc;
 output s;
 input x;
 input y;
 input [1:0] a;
 output [1:0] grant;

 wire net1;
 wire net2;
 wire ci_buffered;
 wire prop;
 wire unused_co;
 wire unused_g;
 wire \carry[1] ;
 wire \higher[0] ;
 wire \higher[1] ;
 wire \sum[0] ;
 wire \sum[1] ;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_0 ();
 sky130_fd_sc_hd__buf_1 input1 (.A(a[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_1 input2 (.A(a[1]),
    .X(net2));
 sky130_fd_sc_hd__conb_1 \higher[0]$_tielo  (.LO(\higher[0] ));
 mi_incb_1 inc0 (.A(net1),
    .CI(inc),
    .CO(\carry[1] ),
    .S(\sum[0] ));
 mi_incb_1 inc1 (.A(net2),
    .CI(\carry[1] ),
    .CO(cout),
    .S(\sum[1] ));
 mi_prio_1 prio0 (.GRANT(grant[0]),
    .HI(\higher[0] ),
    .HI_OUT(\higher[1] ),
    .REQ(\sum[0] ));
 mi_prio_1 prio1 (.GRANT(grant[1]),
    .HI(\higher[1] ),
    .HI_OUT(any),
    .REQ(\sum[1] ));
 sky130_fd_sc_hd__clkbuf_2 cibuf (.A(ci),
    .X(ci_buffered));
 mi_majb_1 maj0 (.A(x),
    .B(y),
    .C(ci_buffered),
    .Y(co_n));
 mi_gp_1 gp0 (.A(x),
    .B(y),
    .G(unused_g),
    .P(prop));
 mi_incb_1 sum0 (.A(prop),
    .CI(ci_buffered),
    .CO(unused_co),
    .S(s));
 sky130_ef_sc_hd__decap_12 FILLER_0_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_13 ();
 sky130_fd_sc_hd__fill_1 FILLER_1_1 ();
endmodule
