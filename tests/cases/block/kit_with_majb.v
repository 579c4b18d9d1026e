// kit_routed.v with the slice's maj3_1 and inv_1 mapped onto one mi_majb_1, as ABC
// maps them when the flow hands it our Liberty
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

 wire ci_buffered;
 wire prop;
 wire unused_co;
 wire unused_g;
 wire \carry[1] ;
 wire \higher[0] ;
 wire \higher[1] ;
 wire \sum[0] ;
 wire \sum[1] ;

 sky130_fd_sc_hd__conb_1 \higher[0]$_tielo  (.LO(\higher[0] ));
 sky130_fd_sc_hd__ha_1 inc0 (.A(a[0]),
    .B(inc),
    .COUT(\carry[1] ),
    .SUM(\sum[0] ));
 sky130_fd_sc_hd__ha_1 inc1 (.A(a[1]),
    .B(\carry[1] ),
    .COUT(cout),
    .SUM(\sum[1] ));
 sky130_fd_sc_hd__and2b_1 prio0_grant (.A_N(\higher[0] ),
    .B(\sum[0] ),
    .X(grant[0]));
 sky130_fd_sc_hd__or2_1 prio0_higher (.A(\higher[0] ),
    .B(\sum[0] ),
    .X(\higher[1] ));
 sky130_fd_sc_hd__and2b_1 prio1_grant (.A_N(\higher[1] ),
    .B(\sum[1] ),
    .X(grant[1]));
 sky130_fd_sc_hd__or2_1 prio1_higher (.A(\higher[1] ),
    .B(\sum[1] ),
    .X(any));
 sky130_fd_sc_hd__buf_2 cibuf (.A(ci),
    .X(ci_buffered));
 mi_majb_1 _12_ (.A(x),
    .B(y),
    .C(ci_buffered),
    .Y(co_n));
 sky130_fd_sc_hd__ha_1 gp0 (.A(x),
    .B(y),
    .COUT(unused_g),
    .SUM(prop));
 sky130_fd_sc_hd__ha_1 sum0 (.A(prop),
    .B(ci_buffered),
    .COUT(unused_co),
    .SUM(s));
endmodule
