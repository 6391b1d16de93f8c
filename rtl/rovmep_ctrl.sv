// rovmep control logic
`timescale 1ns / 1ps
module rovmep_ctrl #(
    parameter int WIDTH  = 18,
    parameter int REPEAT = 65536
) (
    input  logic       CLK_BUCK,
    input  logic       CLK_DIG,
    input  logic       RST_N,
    input  logic       DEC,
    input  logic       TEST,
    input  logic [2:0] TCODE,
    input  logic       WIN4,
    input  logic       SHIFT,
    output logic [2:0] CODE,
    output logic       RING_EN,
    output logic       SHIFT_EN,
    output logic       SDO,
    output logic       LOCK
);
    logic             rst_meta, rst_n_buck;
    logic             test, win4, shift;
    logic [2:0]       tcode;
    logic             req, ack, busy, done, done_win4;
    logic [WIDTH-1:0] count, count_q;
    logic [2:0]       search_code, test_code;
    logic             search_run, search_restart, search_locked;
    logic             test_restart, test_lock, test_sdo;
    logic             test_q;
    logic             restart, run;

    // Reset release, CLK_BUCK domain
    always_ff @(negedge CLK_BUCK or negedge RST_N) begin
        if (!RST_N) begin
            rst_meta   <= 1'b0;
            rst_n_buck <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_n_buck <= rst_meta;
        end
    end

    // Pin synchronisers
    rovmep_sync #(.WIDTH(6)) pins (
        .clk   (CLK_BUCK),
        .rst_n (rst_n_buck),
        .d     ({TEST, TCODE, WIN4, SHIFT}),
        .q     ({test, tcode, win4, shift})
    );

    // Mode change restarts the window
    always_ff @(negedge CLK_BUCK or negedge rst_n_buck) begin
        if (!rst_n_buck)
            test_q <= 1'b0;
        else
            test_q <= test;
    end

    assign run     = test_q ? 1'b1 : search_run;
    assign restart = (test != test_q) || (test_q ? test_restart : search_restart);

    rovmep_window #(.WIDTH(WIDTH)) window (
        .clk       (CLK_BUCK),
        .rst_n     (rst_n_buck),
        .dec       (DEC),
        .run       (run),
        .restart   (restart),
        .win4      (win4),
        .ack       (ack),
        .count     (count),
        .req       (req),
        .busy      (busy),
        .done      (done),
        .done_win4 (done_win4),
        .count_q   (count_q)
    );

    rovmep_cycle_counter #(.WIDTH(WIDTH)) counter (
        .clk_dig (CLK_DIG),
        .rst_n   (RST_N),
        .req     (req),
        .ack     (ack),
        .count   (count)
    );

    rovmep_search #(.WIDTH(WIDTH), .REPEAT(REPEAT)) search (
        .clk     (CLK_BUCK),
        .rst_n   (rst_n_buck),
        .active  (!test && !test_q),
        .done    (done),
        .count   (count_q),
        .code    (search_code),
        .run     (search_run),
        .restart (search_restart),
        .locked  (search_locked)
    );

    rovmep_test #(.WIDTH(WIDTH)) tester (
        .clk       (CLK_BUCK),
        .rst_n     (rst_n_buck),
        .test      (test),
        .tcode     (tcode),
        .win4      (win4),
        .shift     (shift),
        .done      (done),
        .done_win4 (done_win4),
        .count     (count_q),
        .code      (test_code),
        .restart   (test_restart),
        .lock      (test_lock),
        .sdo       (test_sdo)
    );

    // Outputs
    assign CODE     = test_q ? test_code : search_code;
    assign RING_EN  = run || busy;
    assign SHIFT_EN = run || busy;
    assign SDO      = test_sdo;
    assign LOCK     = test_q ? test_lock : search_locked;
endmodule
