// Exact count at both window ends
`timescale 1ns / 1ps
`define REPEAT 64
module count_exact_tb;
    `include "ctrl_bench.svh"

    int edges = 0;
    int windows = 0;

    // Ring edges inside each window request, as the logic should count them
    always @(posedge clk_dig)
        if (dut.core.req === 1'b1)
            edges++;
    always @(posedge dut.core.req)
        edges = 0;

    // Compare each capture with the edges of its window
    always @(posedge clk_buck)
        if (dut.core.window.done === 1'b1) begin
            windows++;
            check(dut.core.count === 18'(edges),
                  $sformatf("window %0d: count %0d, ring edges %0d", windows, dut.core.count, edges));
        end

    initial begin
        // Test mode, 4-pulse windows, a ring period that walks its phase across the window ends
        test = 1'b1;
        ring_half = 86.5;
        reset_logic();
        $display("test mode, 4-pulse windows, ring period 173 ns");
        wait (windows == 6);

        // 32-pulse windows with pulses on every second cycle
        win4 = 1'b0;
        pulse_every = 2;
        ring_half = 61.7;
        $display("32-pulse windows, ring period 123.4 ns");
        wait (windows == 10);
        finish();
    end
endmodule
