// rovmep control logic
`timescale 1ns / 1ps
module rovmep_ctrl #(
    parameter int WIDTH   = 18,
    parameter int REPEAT  = 65536,
    parameter int TIMEOUT = 4096
) (
    input  logic       CLK_BUCK,
    input  logic       CLK_DIG,
    input  logic       RST_N,
    input  logic       DEC,
    input  logic       TEST,
    input  logic [2:0] TCODE,
    input  logic       WIN4,
    input  logic       SHIFT,
    input  logic [2:0] LS_CODE,
    output logic [2:0] CODE,
    output logic       RING_EN,
    output logic       SHIFT_EN,
    output logic       SDO,
    output logic       LOCK
);
    localparam int TIMER_WIDTH = $clog2(REPEAT > TIMEOUT ? REPEAT : TIMEOUT);

    logic                   root_pulse, clk_root, clk_control, clk_timer, clk_upper, clk_register, clk_test;
    logic                   rst_meta, rst_n_buck;
    logic                   test, test_q, win4, shift;
    logic [2:0]             tcode;
    logic                   sleep, wake;
    logic                   req, ack, ring_en, timing, done, done_win4;
    logic [WIDTH-1:0]       count, register;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             timer_low;
    logic [TIMER_WIDTH-5:0] timer_high;
    logic                   advance, timeout, expired;
    logic [2:0]             search_code, test_code;
    logic                   search_run, search_restart, search_locked, search_take;
    logic                   test_restart, test_lock;
    logic                   active, run, restart;
    logic                   load, shifting;
    logic [7:0]             skip, search_skip;

    // Clock gates
    // Locked and idle, only the root gate sees the clock, and it passes only after pulse
    // cycles (DEC high), which the repeat timer counts. TEST reaches the root and control
    // gates without a synchroniser so that it can wake the logic. The gate's own latch
    // holds the enable while its clock is high, so a TEST edge cannot cut a clock pulse.
    assign sleep = search_locked && !expired && !test && !test_q;
    assign wake  = TEST ^ test;

    // Root gate on CLK_BUCK itself, inverted behind the gate
    // The CLK_BUCK domain acts on the falling edge, mid-way between decisions, and the
    // inverter toggles only while the gate passes. The gate's latch takes DEC at the end of
    // the low phase, so a pulse reaches the repeat timer one cycle after its decision.
    rovmep_clock_gate root_gate (
        .clk    (CLK_BUCK),
        .enable (!sleep || DEC || wake),
        .gated  (root_pulse)
    );

    assign clk_root = ~root_pulse;

    rovmep_clock_gate control_gate (
        .clk    (clk_root),
        .enable (!sleep || wake),
        .gated  (clk_control)
    );

    rovmep_clock_gate timer_gate (
        .clk    (clk_root),
        .enable (advance || timer != '0),
        .gated  (clk_timer)
    );

    rovmep_clock_gate upper_gate (
        .clk    (clk_timer),
        .enable (advance ? timer_low == 4'hf : timer_high != '0),
        .gated  (clk_upper)
    );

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

    // Reset release, CLK_BUCK domain
    always_ff @(posedge clk_control or negedge RST_N) begin
        if (!RST_N) begin
            rst_meta   <= 1'b0;
            rst_n_buck <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_n_buck <= rst_meta;
        end
    end

    // Pin synchronisers
    rovmep_sync #(.WIDTH(2)) mode_pins (
        .clk   (clk_control),
        .rst_n (rst_n_buck),
        .d     ({TEST, WIN4}),
        .q     ({test, win4})
    );

    rovmep_sync #(.WIDTH(4)) test_pins (
        .clk   (clk_test),
        .rst_n (rst_n_buck),
        .d     ({TCODE, SHIFT}),
        .q     ({tcode, shift})
    );

    // Mode change restarts the window
    always_ff @(posedge clk_control or negedge rst_n_buck) begin
        if (!rst_n_buck)
            test_q <= 1'b0;
        else
            test_q <= test;
    end

    assign active  = !test && !test_q;
    assign run     = test_q || search_run;
    assign restart = (test != test_q) || (test_q ? test_restart : search_restart);

    rovmep_window window (
        .clk       (clk_control),
        .rst_n     (rst_n_buck),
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
        .rst_n   (rst_n_buck),
        .req     (req),
        .skip    (skip),
        .ack     (ack),
        .count   (count)
    );

    // Shared timer: window time-out in cycles, repeat interval in pulses
    // It returns to zero on the first clock after each use. The upper bits are clocked
    // once in sixteen counts.
    assign advance = sleep || timing;

    always_ff @(posedge clk_timer or negedge rst_n_buck) begin
        if (!rst_n_buck)
            timer_low <= '0;
        else if (advance)
            timer_low <= timer_low + 1'b1;
        else
            timer_low <= '0;
    end

    always_ff @(posedge clk_upper or negedge rst_n_buck) begin
        if (!rst_n_buck)
            timer_high <= '0;
        else if (advance)
            timer_high <= timer_high + 1'b1;
        else
            timer_high <= '0;
    end

    assign timer = {timer_high, timer_low};

    assign timeout = timing && timer == TIMER_WIDTH'(TIMEOUT - 1);
    assign expired = search_locked && timer == TIMER_WIDTH'(REPEAT - 1);

    rovmep_search #(.WIDTH(WIDTH)) search (
        .clk      (clk_control),
        .rst_n    (rst_n_buck),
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
        .rst_n     (rst_n_buck),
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

    always_ff @(posedge clk_register or negedge rst_n_buck) begin
        if (!rst_n_buck)
            register <= '0;
        else if (shifting)
            register <= {register[WIDTH-2:0], 1'b0};
        else
            register <= count;
    end

    // Outputs
    assign CODE     = test_q ? test_code : search_code;
    assign RING_EN  = ring_en;
    assign SHIFT_EN = ring_en;
    assign SDO      = register[WIDTH-1];
    assign LOCK     = test_q ? test_lock : search_locked;
endmodule
