// Gated clocks in the locked state
`timescale 1ns / 1ps
`define REPEAT 64
module clock_gating_tb;
    `include "ctrl_bench.svh"

    int control_edges = 0, register_edges = 0, test_edges = 0, count_edges = 0;
    int timer_edges = 0, pulses = 0;
    bit counting = 1'b0;

    // Register clocks inside the logic
    always @(posedge dut.clk_control) if (counting) control_edges++;
    always @(posedge dut.core.clk_register) if (counting) register_edges++;
    always @(posedge dut.core.clk_test) if (counting) test_edges++;
    always @(posedge dut.core.counter.clk_count) if (counting) count_edges++;
    always @(posedge dut.clk_timer) if (counting) timer_edges++;
    always @(negedge clk_buck) if (counting && dec) pulses++;

    initial begin
        bit seen;
        int searches;

        // Lock, then watch 40 idle cycles with a pulse on every fifth
        // The control clock runs on for two pulses after lock to switch the core off, so the
        // watch starts once the switch is off.
        pulse_every = 5;
        reset_logic();
        wait_lock(20000, seen);
        check(seen, "the search locks");
        wait (dut.core_on === 1'b0);
        repeat (3) @(posedge clk_buck);
        counting = 1'b1;
        repeat (40) @(posedge clk_buck);
        counting = 1'b0;
        $display("locked, 40 cycles, %0d pulses: control %0d, register %0d, test %0d, counter %0d, timer %0d edges",
                 pulses, control_edges, register_edges, test_edges, count_edges, timer_edges);
        check(control_edges == 0 && register_edges == 0 && test_edges == 0 && count_edges == 0,
              "no register clock runs in the locked state but the timer's");
        check(timer_edges == pulses, "the repeat timer is clocked on pulse cycles only");

        // Search again after REPEAT pulses
        searches = 0;
        fork
            begin
                wait (lock === 1'b0);
                searches = 1;
            end
            repeat (6 * `REPEAT) @(posedge clk_buck);
        join_any
        disable fork;
        check(searches == 1, "the search starts again after the repeat interval");

        // TEST wakes the locked logic
        wait_lock(20000, seen);
        repeat (3) @(posedge clk_buck);
        test = 1'b1;
        tcode = 3'd2;
        // A core that is off takes four cycles more: switch, release, and its own TEST synchroniser
        repeat (10) @(posedge clk_buck);
        check(code === 3'd2, "TEST wakes the logic and forces TCODE");
        wait_lock(2000, seen);
        check(seen, "a test-mode count is captured");
        finish();
    end
endmodule
