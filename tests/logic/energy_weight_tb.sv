// Search decision weighted by the pulse-energy ratio
`timescale 1ns / 1ps
`define REPEAT 64
module energy_weight_tb;
    `include "ctrl_bench.svh"

    // 4 pulses 3 us apart: 12 us windows, 600 edges of a 20 ns ring at code 7
    localparam int HIGH_COUNT = 600;

    logic [7:0] skip_7, skip_6;
    int         needed, edges;
    real        target;
    logic [2:0] lowest;

    rovmep_energy_table table_7 (.code(3'd7), .ls_code(ls_code), .skip(skip_7));
    rovmep_energy_table table_6 (.code(3'd6), .ls_code(ls_code), .skip(skip_6));

    // Ring period at each code: 20 ns at code 7, aimed at target edges at code 6
    always @(code) begin
        ring_half = code == 3'd7 ? 10.0 : 6000.0 / target;
        if (code < lowest)
            lowest = code;
    end

    // Ring edges inside each window request
    always @(posedge clk_dig)
        if (dut.core.req === 1'b1)
            edges++;
    always @(posedge dut.core.req)
        edges = 0;

    task automatic search_once(input real aim, input string what, output logic [2:0] locked_code,
                               output int raw, output int scaled);
        bit seen;
        target = aim;
        lowest = 3'd7;
        reset_logic();
        wait (code === 3'd6);
        wait (dut.core.window.done === 1'b1);
        raw = edges;
        scaled = int'(dut.core.count);
        wait_lock(4000, seen);
        locked_code = code;
        $display("%s: %0d ring edges at code 6 (count %0d) against %0d at code 7, lowest code %0d, locked at code %0d",
                 what, raw, scaled, HIGH_COUNT, lowest, locked_code);
    endtask

    initial begin
        logic [2:0] locked_code;
        int         raw, scaled;

        // Fewest edges at code 6 that beat code 7 once scaled by the pulse energies
        #1;
        needed = HIGH_COUNT;
        while (needed - (needed * int'(skip_6)) / 1024 <= HIGH_COUNT)
            needed++;
        $display("LS_CODE %0d: code 7 drops %0d and code 6 drops %0d edges in 1024, code 6 needs %0d edges",
                 ls_code, skip_7, skip_6, needed);
        check(skip_7 == 0 && skip_6 > 0, "the table gives code 6 more energy per pulse than code 7");

        // Just below the weighted threshold, above the raw count
        search_once(needed - 1.5, "below", locked_code, raw, scaled);
        check(raw > HIGH_COUNT && raw < needed, "edges at code 6 lie between the raw and weighted thresholds");
        check(locked_code === 3'd7, "a count under the weighted threshold locks at code 7");

        // Just above the weighted threshold
        search_once(needed + 1.5, "above", locked_code, raw, scaled);
        check(raw >= needed, "edges at code 6 lie above the weighted threshold");
        check(lowest === 3'd5 && locked_code !== 3'd7, "a count over the weighted threshold steps on down");
        finish();
    end
endmodule
