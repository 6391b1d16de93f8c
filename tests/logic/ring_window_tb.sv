// Ring and shifter only around windows
`timescale 1ns / 1ps
`define REPEAT 64
module ring_window_tb;
    `include "ctrl_bench.svh"

    int  ring_rise_cycle = -1, lead = 0, worst_lead = 0, late_drops = 0, windows = 0, early_rises = 0;
    bit  ring_outside = 1'b0, ring_before = 1'b0;

    // Cycles from RING_EN rising to the window request
    always @(posedge ring_en)
        ring_rise_cycle = cycle;
    always @(posedge dut.core.req) begin
        lead = cycle - ring_rise_cycle;
        if (lead > worst_lead)
            worst_lead = lead;
    end

    // RING_EN must rise at the last settling pulse
    always @(negedge clk_buck) begin
        if (ring_en === 1'b1 && !ring_before &&
            !(dut.core.window.pulses == 5'd3 || dut.core.window.state == dut.core.window.READY))
            early_rises++;
        ring_before = ring_en === 1'b1;
    end

    // RING_EN must fall at each capture
    always @(posedge clk_buck) begin
        if (dut.core.window.done === 1'b1) begin
            windows++;
            if (ring_en === 1'b1)
                late_drops++;
        end
        if (ring_en === 1'b1 && dut.core.req === 1'b0 && dut.core.ack === 1'b0 && cycle - ring_rise_cycle > 40)
            ring_outside = 1'b1;
    end

    initial begin
        bit seen;

        // Normal mode: a whole search
        reset_logic();
        repeat (3) @(posedge clk_buck);
        check(ring_en === 1'b0, "RING_EN low after reset");
        wait_lock(20000, seen);
        check(seen, "the search locks");
        repeat (3) @(posedge clk_buck);
        check(ring_en === 1'b0 && shift_en === 1'b0, "RING_EN and SHIFT_EN low once locked");

        // Test mode: back-to-back windows
        test = 1'b1;
        wait (windows >= 6);
        $display("%0d windows, RING_EN led the request by up to %0d cycles", windows, worst_lead);
        check(worst_lead <= 40, "RING_EN rises no more than 40 cycles before a window opens");
        check(late_drops == 0, $sformatf("%0d captures with RING_EN still high", late_drops));
        check(early_rises == 0, $sformatf("%0d rises of RING_EN before the last settling pulse", early_rises));
        check(!ring_outside, "RING_EN never stays high outside a settling lead or a handshake");
        finish();
    end
endmodule
