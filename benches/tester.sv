// Production tester stand-in for the system bench
`timescale 1ns / 1ps
module rovmep_tester #(
    parameter int BITS = 18
) (
    input  logic clk_buck,
    input  logic lock,
    output logic shift,
    output logic done
);
    // Wait for LOCK, then hold SHIFT for the whole count and two cycles of synchroniser delay
    initial begin
        shift = 1'b0;
        done  = 1'b0;
        @(posedge lock);
        repeat (2) @(posedge clk_buck);
        #10 shift = 1'b1;
        repeat (BITS + 2) @(posedge clk_buck);
        #10 shift = 1'b0;
        repeat (2) @(posedge clk_buck);
        done = 1'b1;
    end
endmodule
