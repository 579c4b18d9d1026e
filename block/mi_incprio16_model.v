// Behavioural model of mi_incprio16. The 16-bit sum a + inc is granted at its lowest
// set bit, any is high when the sum is not zero, and cout is the carry out of bit 15.
// Beside it sits a 4-bit adder slice, {co, s} = x + y + ci.

module mi_incprio16_model (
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
    wire [15:0] sum;

    assign {cout, sum} = a + inc;

    // lowest set bit
    assign grant = sum & (~sum + 16'd1);
    assign any = |sum;

    // adder slice
    assign {co, s} = x + y + ci;

endmodule
