// Test mode: forced code and LOCK
`timescale 1ns / 1ps
module rovmep_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       test_q,
    input  logic [2:0] tcode,
    input  logic       win4,
    input  logic       shift,
    input  logic       done,
    input  logic       done_win4,
    output logic [2:0] code,
    output logic       restart,
    output logic       lock
);
    logic [2:0] tcode_last;
    logic       tcode_same;
    logic       win4_q, shift_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tcode_last <= '0;
            tcode_same <= 1'b0;
            code       <= '0;
            restart    <= 1'b0;
            lock       <= 1'b0;
            win4_q     <= 1'b0;
            shift_q    <= 1'b0;
        end else begin
            restart <= 1'b0;
            win4_q  <= win4;
            shift_q <= shift;

            // Take TCODE once stable for two cycles
            tcode_last <= tcode;
            tcode_same <= tcode == tcode_last;
            if (test && !test_q) begin
                code    <= tcode;
                restart <= 1'b1;
            end else if (test && tcode_same && tcode == tcode_last && tcode_last != code) begin
                code    <= tcode_last;
                restart <= 1'b1;
            end

            // LOCK: a settled window, opened with the present WIN4, captured with SHIFT low
            if (!test || !test_q || restart || (shift && !shift_q) || (win4 != win4_q))
                lock <= 1'b0;
            else if (done && !shift)
                lock <= done_win4 == win4;
        end
    end
endmodule
