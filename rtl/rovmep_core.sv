// rovmep switched core
`timescale 1ns / 1ps
module rovmep_core #(
    parameter int WIDTH = 18
) (
    input  logic       clk_control,
    input  logic       CLK_DIG,
    input  logic       rst_n,
    input  logic       DEC,
    input  logic       TEST,
    input  logic [2:0] TCODE,
    input  logic       WIN4,
    input  logic       SHIFT,
    input  logic [2:0] LS_CODE,
    input  logic       test_q,
    input  logic       timeout,
    input  logic       expired,
    output logic       test,
    output logic [2:0] search_code,
    output logic       search_locked,
    output logic [2:0] test_code,
    output logic       test_lock,
    output logic       ring_en,
    output logic       sdo,
    output logic       timing
);
    logic             clk_register, clk_test;
    logic             win4, shift;
    logic [2:0]       tcode;
    logic             req, ack, done, done_win4;
    logic [WIDTH-1:0] count, register;
    logic             search_run, search_restart, search_take;
    logic             test_restart;
    logic             active, run, restart;
    logic             load, shifting;
    logic [7:0]       skip, search_skip;

    // Register and test clocks
    rovmep_clock_gate register_gate (
        .clk    (clk_control),
        .enable (load || shifting),
        .gated  (clk_register)
    );

    rovmep_clock_gate test_gate (
        .clk    (clk_control),
        .enable (TEST || test || test_q),
        .gated  (clk_test)
    );

    // Pin synchronisers
    // TEST passes a synchroniser of its own here, beside TCODE. After a wake-up the tester then
    // sees the TEST entry only once TCODE has passed its synchroniser out of the core's reset.
    rovmep_sync #(.WIDTH(2)) mode_pins (
        .clk   (clk_control),
        .rst_n (rst_n),
        .d     ({TEST, WIN4}),
        .q     ({test, win4})
    );

    rovmep_sync #(.WIDTH(4)) test_pins (
        .clk   (clk_test),
        .rst_n (rst_n),
        .d     ({TCODE, SHIFT}),
        .q     ({tcode, shift})
    );

    // Mode change restarts the window
    assign active  = !test && !test_q;
    assign run     = test_q || search_run;
    assign restart = (test != test_q) || (test_q ? test_restart : search_restart);

    rovmep_window window (
        .clk       (clk_control),
        .rst_n     (rst_n),
        .dec       (DEC),
        .run       (run),
        .restart   (restart),
        .hold      (!test_q),
        .win4      (win4),
        .ack       (ack),
        .timeout   (timeout),
        .req       (req),
        .ring_en   (ring_en),
        .timing    (timing),
        .done      (done),
        .done_win4 (done_win4)
    );

    // Cycle counter
    // Its reset is released from the CLK_BUCK domain: RING_EN is low from reset until the
    // first no-fire decision, so no CLK_DIG edge comes near the release.
    // Pulse-energy scale of the search's counts
    // The counter drops this share of ring edges, so that each count stands for cycles per
    // unit of energy as at code 7. Test mode counts every edge. LS_CODE is a static setting.
    rovmep_energy_table energy (
        .code    (search_code),
        .ls_code (LS_CODE),
        .skip    (search_skip)
    );

    assign skip = test_q ? 8'd0 : search_skip;

    rovmep_cycle_counter #(.WIDTH(WIDTH)) counter (
        .clk_dig (CLK_DIG),
        .rst_n   (rst_n),
        .req     (req),
        .skip    (skip),
        .ack     (ack),
        .count   (count)
    );

    rovmep_search #(.WIDTH(WIDTH)) search (
        .clk      (clk_control),
        .rst_n    (rst_n),
        .active   (active),
        .done     (done),
        .expired  (expired),
        .count    (count),
        .previous (register),
        .code     (search_code),
        .run      (search_run),
        .restart  (search_restart),
        .locked   (search_locked),
        .take     (search_take)
    );

    rovmep_test tester (
        .clk       (clk_test),
        .rst_n     (rst_n),
        .test      (test),
        .test_q    (test_q),
        .tcode     (tcode),
        .win4      (win4),
        .shift     (shift),
        .done      (done),
        .done_win4 (done_win4),
        .code      (test_code),
        .restart   (test_restart),
        .lock      (test_lock)
    );

    // Count register: the previous code's count while searching, the shift register in test mode
    // The counter holds its count from the capture until the next window's acknowledging edge.
    assign shifting = test_q && shift;
    assign load     = done && (test_q ? !shift : search_take);

    always_ff @(posedge clk_register or negedge rst_n) begin
        if (!rst_n)
            register <= '0;
        else if (shifting)
            register <= {register[WIDTH-2:0], 1'b0};
        else
            register <= count;
    end

    assign sdo = register[WIDTH-1];
endmodule
