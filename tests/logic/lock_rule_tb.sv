// LOCK rule in test mode
`timescale 1ns / 1ps
module lock_rule_tb;
    logic       clk_buck = 1'b0, clk_dig = 1'b0, rst_n = 1'b1, dec = 1'b0;
    logic       test = 1'b1, win4 = 1'b1, shift = 1'b0;
    logic [2:0] tcode = 3'd4;
    logic [2:0] code;
    logic       ring_en, shift_en, sdo, lock;
    int         cycle = 0, errors = 0;

    rovmep_ctrl #(.REPEAT(64)) dut (
        .CLK_BUCK (clk_buck), .CLK_DIG (clk_dig), .RST_N (rst_n), .DEC (dec),
        .TEST (test), .TCODE (tcode), .WIN4 (win4), .SHIFT (shift),
        .CODE (code), .RING_EN (ring_en), .SHIFT_EN (shift_en), .SDO (sdo), .LOCK (lock)
    );

    // 1 MHz clock, a pulse every third decision, ring at 5 MHz
    always #500 clk_buck = ~clk_buck;
    always #100 if (ring_en) clk_dig = ~clk_dig;
    always @(posedge clk_buck) begin
        cycle++;
        #50 dec = (cycle % 3 == 0);
    end

    task automatic expect_lock(input logic value, input string what);
        if (lock !== value) begin
            $display("FAIL: %s: LOCK is %b", what, lock);
            errors++;
        end else
            $display("ok: %s", what);
    endtask

    task automatic wait_lock(input int cycles, input string what);
        int waited = 0;
        while (lock !== 1'b1 && waited < cycles) begin
            @(posedge clk_buck);
            waited++;
        end
        expect_lock(1'b1, what);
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

    task automatic expect_count(input logic [17:0] value, input string what);
        // 4 pulses 3 us apart hold 12 us of a 5 MHz ring
        if (value < 59 || value > 61) begin
            $display("FAIL: %s: count %0d, 60 expected", what, value);
            errors++;
        end else
            $display("ok: %s", what);
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #2000 rst_n = 1'b1;

        // Capture, then read the count
        wait_lock(400, "LOCK rises after a settled 4-pulse window");
        read_count(first);
        expect_lock(1'b0, "LOCK falls once shifting starts");
        repeat (2) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK stays low after the read until a new capture");
        wait_lock(400, "LOCK rises again on the next capture");

        // WIN4 change with LOCK high
        #10 win4 = 1'b0;
        repeat (4) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK falls on a WIN4 change");
        wait_lock(2000, "LOCK rises on a window opened with the new WIN4");
        expect_count(first, "first 4-pulse count");

        // TCODE step inside an open 4-pulse window
        // The window must be dropped, and only a window opened at the new code may capture.
        #10 win4 = 1'b1;
        repeat (4) @(posedge clk_buck);
        expect_lock(1'b0, "LOCK falls on the WIN4 change back to 4 pulses");
        wait (dut.window.req === 1'b0);
        wait (dut.window.req === 1'b1);
        repeat (4) @(posedge clk_buck);
        #10 tcode = 3'd3;
        wait (code === 3'd3);
        repeat (2) @(posedge clk_buck);
        if (dut.window.req !== 1'b0) begin
            $display("FAIL: the window open across the TCODE step was not dropped");
            errors++;
        end else
            $display("ok: the window open across the TCODE step is dropped");
        expect_lock(1'b0, "LOCK stays low after the TCODE step");
        wait_lock(400, "LOCK rises on a window opened at the new code");
        read_count(second);
        expect_count(second, "count of the window at the new code");
        $display("%0d passed, %0d failed", 12 - errors, errors);
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL: time-out");
        $display("0 passed, 1 failed");
        $finish;
    end
endmodule
