// Holds the mi_incprio16 netlist against mi_incprio16_model on fixed vectors.
`timescale 1ns / 1ps
`default_nettype none

module mi_incprio16_tb;

    reg  [15:0] a;
    reg         inc;
    reg  [3:0]  x, y;
    reg         ci;

    wire [15:0] grant, model_grant;
    wire        any, model_any;
    wire        cout, model_cout;
    wire [3:0]  s, model_s;
    wire        co, model_co;

    mi_incprio16 netlist (
        .a(a), .inc(inc), .grant(grant), .any(any), .cout(cout),
        .x(x), .y(y), .ci(ci), .s(s), .co(co)
    );

    mi_incprio16_model model (
        .a(a), .inc(inc), .grant(model_grant), .any(model_any), .cout(model_cout),
        .x(x), .y(y), .ci(ci), .s(model_s), .co(model_co)
    );

    wire [22:0] outputs = {grant, any, cout, s, co};
    wire [22:0] expected = {model_grant, model_any, model_cout, model_s, model_co};

    integer vectors = 0;
    integer mismatches = 0;
    integer i;

    // The carry ripples through sixteen cells with their specify delays, so each
    // vector settles for 50 ns before the outputs are read.
    task check;
        begin
            #50;
            vectors = vectors + 1;
            if (outputs !== expected || ^expected === 1'bx) begin
                mismatches = mismatches + 1;
                $display("mismatch a=%h inc=%b x=%h y=%h ci=%b netlist grant=%h any=%b cout=%b s=%h co=%b model grant=%h any=%b cout=%b s=%h co=%b",
                         a, inc, x, y, ci, grant, any, cout, s, co,
                         model_grant, model_any, model_cout, model_s, model_co);
            end
        end
    endtask

    task word(input [15:0] value);
        begin
            a = value;
            inc = 1'b0;
            check;
            inc = 1'b1;
            check;
        end
    endtask

    initial begin
        a = 16'h0000;
        inc = 1'b0;

        // adder slice, every vector
        for (i = 0; i < 512; i = i + 1) begin
            {x, y, ci} = i[8:0];
            check;
        end

        // incrementer and priority chain
        word(16'h0000);
        word(16'hffff);
        for (i = 0; i < 16; i = i + 1)
            word(16'h0001 << i);
        word(16'h7fff);
        word(16'hfffe);
        word(16'h8001);
        word(16'ha5a5);
        word(16'h5a5a);
        word(16'h0ff0);
        word(16'hf00f);
        word(16'h1234);

        if (mismatches == 0)
            $display("PASS %0d vectors, %0d mismatches", vectors, mismatches);
        else
            $display("FAIL %0d vectors, %0d mismatches", vectors, mismatches);
        $finish(0);
    end

endmodule

`default_nettype wire
