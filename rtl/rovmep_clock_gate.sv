// Clock gate
`timescale 1ns / 1ps
module rovmep_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latched;

    // Latch the enable while the clock is low
    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk & enable_latched;
`endif
endmodule
