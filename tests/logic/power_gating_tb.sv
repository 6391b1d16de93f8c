// Core power gating in the locked state
`timescale 1ns / 1ps
`define REPEAT 64
module power_gating_tb;
    `include "ctrl_bench.svh"

    logic [2:0] first_code;
    bit         asleep = 1'b0;
    int         lock_cycle, ready_fall_cycle, off_cycle, on_cycle, ready_rise_cycle, test_cycle;
    realtime    ready_fall_time, off_time;
    int         pulses = 0, timer_edges = 0;
    bit         interval = 1'b0;
    int         interval_pulses, interval_timer_edges;
    int         control_edges = 0, register_edges = 0, test_edges = 0, count_edges = 0;
    int         unknown_outputs = 0, moved_codes = 0, lock_drops = 0, sampled = 0;

    // Ring fastest at code 3, so that the search locks below its start code
    always @(code)
        if (^code !== 1'bx)
            ring_half = 50.0 + 10.0 * (code > 3'd3 ? code - 3'd3 : 3'd3 - code);

    // Sequencer events
    always @(negedge dut.core_ready) begin
        ready_fall_cycle = cycle;
        ready_fall_time = $realtime;
    end
    always @(negedge dut.core_on) begin
        off_cycle = cycle;
        off_time = $realtime;
    end
    always @(posedge dut.core_on) on_cycle = cycle;
    always @(posedge dut.core_ready) ready_rise_cycle = cycle;

    // Core clocks and pulses while the core sleeps
    always @(posedge dut.core.clk_control) if (asleep) control_edges++;
    always @(posedge dut.core.clk_register) if (asleep) register_edges++;
    always @(posedge dut.core.clk_test) if (asleep) test_edges++;
    always @(posedge dut.core.counter.clk_count) if (asleep) count_edges++;
    always @(posedge dut.clk_timer) if (asleep) timer_edges++;
    always @(negedge clk_buck) if (asleep && dec) pulses++;

    // Pulses and timer edges from LOCK to the expiry
    always @(posedge lock) begin
        lock_cycle = cycle;
        interval = !test;
        interval_pulses = 0;
        interval_timer_edges = 0;
    end
    always @(posedge dut.expired) interval = 1'b0;
    always @(posedge dut.clk_timer) if (interval) interval_timer_edges++;
    always @(negedge clk_buck) if (interval && dec) interval_pulses++;

    // Outputs while the core sleeps, read mid-way between control clock edges
    always @(posedge clk_buck)
        if (asleep) begin
            sampled++;
            if (^{code, lock, ring_en, shift_en, sdo} === 1'bx)
                unknown_outputs++;
            if (code !== first_code)
                moved_codes++;
            if (lock !== 1'b1)
                lock_drops++;
        end

    // Drive every core output unknown, as an unpowered core would
    task force_core();
        force dut.core_test          = 1'bx;
        force dut.core_search_code   = 3'bx;
        force dut.core_search_locked = 1'bx;
        force dut.core_test_code     = 3'bx;
        force dut.core_test_lock     = 1'bx;
        force dut.core_ring_en       = 1'bx;
        force dut.core_sdo           = 1'bx;
        force dut.core_timing        = 1'bx;
    endtask

    task release_core();
        release dut.core_test;
        release dut.core_search_code;
        release dut.core_search_locked;
        release dut.core_test_code;
        release dut.core_test_lock;
        release dut.core_ring_en;
        release dut.core_sdo;
        release dut.core_timing;
    endtask

    // Switch-off after LOCK, then the core forced unknown
    task fall_asleep(input string what);
        wait (dut.core_on === 1'b0);
        $display("%s: LOCK at cycle %0d, core_ready falls at %0d, switch off at %0d",
                 what, lock_cycle, ready_fall_cycle, off_cycle);
        check(off_cycle - lock_cycle <= 4, $sformatf("%s: the switch turns off within 4 cycles of LOCK", what));
        check(ready_fall_time < off_time, $sformatf("%s: core_ready falls before the switch turns off", what));
        force_core();
        sampled = 0;
        unknown_outputs = 0;
        moved_codes = 0;
        lock_drops = 0;
        control_edges = 0;
        register_edges = 0;
        test_edges = 0;
        count_edges = 0;
        pulses = 0;
        timer_edges = 0;
        asleep = 1'b1;
    endtask

    // Outputs and clocks over the sleep
    task report_sleep(input string what);
        $display("%s: %0d cycles asleep, %0d pulses, %0d timer edges; core clocks: control %0d, register %0d, test %0d, counter %0d",
                 what, sampled, pulses, timer_edges, control_edges, register_edges, test_edges, count_edges);
        check(sampled > 0 && unknown_outputs == 0,
              $sformatf("%s: CODE, LOCK, RING_EN, SHIFT_EN and SDO stay known with the core outputs unknown", what));
        check(moved_codes == 0, $sformatf("%s: CODE holds the locked code %0d", what, first_code));
        check(lock_drops == 0, $sformatf("%s: LOCK stays high", what));
        check(control_edges == 0 && register_edges == 0 && test_edges == 0 && count_edges == 0,
              $sformatf("%s: no core clock ticks while the core is off", what));
    endtask

    initial begin
        bit seen;

        // Search with pulses on every second cycle
        // The control clock runs on pulse cycles only once locked, and it switches the core
        // off on the first two.
        pulse_every = 2;
        reset_logic();
        wait (dut.core_ready === 1'b1);
        check(on_cycle < ready_rise_cycle, "after reset the switch turns on before core_ready rises");
        wait_lock(20000, seen);
        first_code = code;
        check(seen, $sformatf("the search locks at code %0d", first_code));
        check(first_code != 3'd7, "the locked code differs from the reset code 7");

        // Sleep until the repeat timer expires
        fall_asleep("first sleep");
        wait (dut.expired === 1'b1);
        asleep = 1'b0;
        release_core();
        report_sleep("first sleep");
        $display("repeat interval: %0d pulses and %0d timer edges from LOCK to the expiry",
                 interval_pulses, interval_timer_edges);
        check(interval_timer_edges == `REPEAT - 1 && interval_pulses >= `REPEAT - 2 && interval_pulses <= `REPEAT,
              $sformatf("the repeat timer expires on its pulse %0d with the core off", `REPEAT - 1));

        // Power-up after the repeat interval
        wait (dut.core_ready === 1'b1);
        @(posedge clk_buck);
        $display("wake-up: switch on at cycle %0d, core_ready at %0d", on_cycle, ready_rise_cycle);
        check(ready_rise_cycle == on_cycle + 1, "core_ready rises one cycle after the switch turns on");
        check(lock === 1'b0, "LOCK falls at the expiry");
        check(code === 3'd7, "the search starts again from code 7");
        wait_lock(20000, seen);
        check(seen && code === first_code, $sformatf("the search locks again at code %0d", code));

        // TEST raised while asleep
        fall_asleep("second sleep");
        repeat (5) @(posedge clk_buck);
        asleep = 1'b0;
        report_sleep("second sleep");
        test = 1'b1;
        tcode = 3'd5;
        test_cycle = cycle;
        @(posedge dut.core_on);
        release_core();
        wait (dut.core_ready === 1'b1);
        check(ready_rise_cycle == on_cycle + 1, "TEST wakes the core: core_ready one cycle after the switch");
        repeat (4) @(posedge clk_buck);
        $display("TEST at cycle %0d: switch on at %0d, core_ready at %0d", test_cycle, on_cycle, ready_rise_cycle);
        check(code === 3'd5, $sformatf("the woken core forces TCODE (CODE %0d)", code));
        wait_lock(2000, seen);
        check(seen, "a test-mode count is captured");
        finish();
    end
endmodule
