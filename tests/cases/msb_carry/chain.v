// Ports of the two-buffer chain, declared as the flow writes a routed netlist
module mi_incprio16 (a, inc, x, cout, co);
 input [1:0] a;
 input inc;
 input [0:0] x;
 output cout;
 output co;
endmodule
