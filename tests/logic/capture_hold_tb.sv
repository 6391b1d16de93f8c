// No stray window after a capture
`timescale 1ns / 1ps
`define REPEAT 64
module capture_hold_tb;
    `include "ctrl_bench.svh"

    int opened = 0, captured = 0, aborted = 0;
    bit captured_since_open = 1'b1;

    // Count requests that end without a capture
    always @(posedge dut.core.req) begin
        if (!captured_since_open)
            aborted++;
        opened++;
        captured_since_open = 1'b0;
        $display("window %0d opens at code %0d", opened, code);
    end
    always @(posedge clk_buck)
        if (dut.core.window.done === 1'b1) begin
            captured++;
            captured_since_open = 1'b1;
        end

    initial begin
        bit seen;

        // Normal mode, 4-pulse windows, pulses on four cycles of five
        pulse_every = 0;
        fork
            forever @(posedge clk_buck) #60 dec = (cycle % 5 != 0);
        join_none
        reset_logic();
        wait_lock(20000, seen);
        check(seen, "the search locks");
        repeat (20) @(posedge clk_buck);
        if (!captured_since_open)
            aborted++;
        check(captured >= 2, $sformatf("%0d windows captured", captured));
        check(aborted == 0, $sformatf("%0d windows opened and then aborted", aborted));
        finish();
    end
endmodule
