// LOCK rule in test mode
`timescale 1ns / 1ps
`define REPEAT 64
module lock_rule_tb;
    `include "ctrl_bench.svh"

    task automatic expect_lock(input logic value, input string what);
        check(lock === value, $sformatf("%s (LOCK %b)", what, lock));
    endtask

    task automatic wait_lock_for(input int cycles, input string what);
        bit seen;
        wait_lock(cycles, seen);
        check(seen, what);
    endtask

    logic [17:0] first, second;

    task automatic read_count(output logic [17:0] value);
        @(posedge clk_buck) #10 shift = 1'b1;
        @(posedge clk_buck);
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            @(posedge clk_buck);
            value = {value[16:0], sdo};
        end
        #10 shift = 1'b0;
    endtask

    // 4 pulses 3 us apart hold 12 us of a 5 MHz ring
    task automatic expect_count(input logic [17:0] value, input string what);
        check(value >= 59 && value <= 61, $sformatf("%s: count %0d, 60 expected", what, value));
    endtask

    initial begin
        test = 1'b1;
        reset_logic();

        // Capture, then read the count
        wait_lock_for(400, "LOCK rises after a settled 4-pulse window");
        read_count(first);
        expect_lock(1'b0, "LOCK falls once shifting starts");
        repeat (2) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK stays low after the read until a new capture");
        wait_lock_for(400, "LOCK rises again on the next capture");

        // WIN4 change with LOCK high
        #10 win4 = 1'b0;
        repeat (4) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK falls on a WIN4 change");
        wait_lock_for(2000, "LOCK rises on a window opened with the new WIN4");
        expect_count(first, "first 4-pulse count");

        // TCODE step inside an open 4-pulse window
        // The window must be dropped, and only a window opened at the new code may capture.
        #10 win4 = 1'b1;
        repeat (4) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK falls on the WIN4 change back to 4 pulses");
        wait (dut.core.window.req === 1'b0);
        wait (dut.core.window.req === 1'b1);
        repeat (4) @(posedge clk_buck);
        #10 tcode = 3'd3;
        wait (code === 3'd3);
        repeat (2) @(posedge clk_buck);
        check(dut.core.window.req === 1'b0, "the window open across the TCODE step is dropped");
        expect_lock(1'b0, "LOCK stays low after the TCODE step");
        wait_lock_for(400, "LOCK rises on a window opened at the new code");
        read_count(second);
        expect_count(second, "count of the window at the new code");
        finish();
    end
endmodule
