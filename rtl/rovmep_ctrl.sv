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

    logic                   root_pulse, clk_root, clk_control, clk_timer, clk_upper;
    logic                   rst_meta, rst_n_buck;
    logic                   test, test_q;
    logic                   sleep, wake;
    logic                   core_on;
    // core_ready is the sequencer's state and also the core's asynchronous reset
    /* verilator lint_off SYNCASYNCNET */
    logic                   core_ready;
    /* verilator lint_on SYNCASYNCNET */
    logic                   locked;
    logic [2:0]             code_hold;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             timer_low;
    logic [TIMER_WIDTH-5:0] timer_high;
    logic                   advance, timeout, expired;
    // Core outputs are nets, so that a forced value is released back to the core's drivers
    wire  [2:0]             core_search_code, core_test_code;
    wire                    core_search_locked, core_test_lock, core_test;
    wire                    core_ring_en, core_sdo, core_timing;
    logic [2:0]             search_code, test_code;
    logic                   search_locked, test_lock, test_mode, ring_en, sdo, timing;

    // Check the core width
    // The core is instantiated without an override, so that synthesis sees the plain module name.
    if (WIDTH != 18) begin : width_check
        $error("rovmep_ctrl: WIDTH must be 18, the width of rovmep_core");
    end

    // Clock gates
    // Locked and idle, only the root gate sees the clock, and it passes only after pulse
    // cycles (DEC high), which the repeat timer counts. TEST reaches the root and control
    // gates without a synchroniser so that it can wake the logic. The gate's own latch
    // holds the enable while its clock is high, so a TEST edge cannot cut a clock pulse.
    // RST_N holds sleep low. The registers are clear in reset anyway, but a reset held from
    // time zero raises no edge in simulation, and only a running clock then brings it to them.
    assign sleep = RST_N && locked && !expired && !test && !test_q;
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

    // Keep the control clock until the core is off
    // The root gate still passes pulse cycles only, so the core switches off on the next two pulses.
    rovmep_clock_gate control_gate (
        .clk    (clk_root),
        .enable (!sleep || wake || core_on),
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

    // Synchronise TEST for sleep and wake-up
    rovmep_sync #(.WIDTH(1)) test_pin (
        .clk   (clk_control),
        .rst_n (rst_n_buck),
        .d     (TEST),
        .q     (test)
    );

    // Sequence the core supply
    // The switch turns on first, and isolation and the core's reset are released one full
    // cycle later, once the core supply has settled. Switching off runs in the reverse order.
    always_ff @(posedge clk_control or negedge rst_n_buck) begin
        if (!rst_n_buck) begin
            core_on    <= 1'b0;
            core_ready <= 1'b0;
        end else if (!sleep) begin
            if (!core_on)
                core_on <= 1'b1;
            else
                core_ready <= 1'b1;
        end else begin
            if (core_ready)
                core_ready <= 1'b0;
            else
                core_on <= 1'b0;
        end
    end

    // Header switch of VDD_CORE
    rovmep_power_switch switch (.OFF(!core_on));

    // Switched core, held in reset while it is off
    rovmep_core core (
        .clk_control   (clk_control),
        .CLK_DIG       (CLK_DIG),
        .rst_n         (core_ready),
        .DEC           (DEC),
        .TEST          (TEST),
        .TCODE         (TCODE),
        .WIN4          (WIN4),
        .SHIFT         (SHIFT),
        .LS_CODE       (LS_CODE),
        .test_q        (test_q),
        .timeout       (timeout),
        .expired       (expired),
        .test          (core_test),
        .search_code   (core_search_code),
        .search_locked (core_search_locked),
        .test_code     (core_test_code),
        .test_lock     (core_test_lock),
        .ring_en       (core_ring_en),
        .sdo           (core_sdo),
        .timing        (core_timing)
    );

    // Isolate the core outputs, 0 while the core is off
    assign search_code   = core_search_code & {3{core_ready}};
    assign search_locked = core_search_locked && core_ready;
    assign test_code     = core_test_code & {3{core_ready}};
    assign test_lock     = core_test_lock && core_ready;
    assign test_mode     = core_test && core_ready;
    assign ring_en       = core_ring_en && core_ready;
    assign sdo           = core_sdo && core_ready;
    assign timing        = core_timing && core_ready;

    // Delay the core's TEST by a cycle for the mode change
    // test_q follows only while the core is ready, so that a tester woken with the core still
    // sees the TEST entry.
    always_ff @(posedge clk_control or negedge rst_n_buck) begin
        if (!rst_n_buck)
            test_q <= 1'b0;
        else if (core_ready)
            test_q <= test_mode;
    end

    // Retain the lock and the code
    always_ff @(posedge clk_control or negedge rst_n_buck) begin
        if (!rst_n_buck) begin
            locked    <= 1'b0;
            code_hold <= 3'd7;
        end else begin
            if (expired || test || test_q)
                locked <= 1'b0;
            else if (core_ready)
                locked <= search_locked;

            if (core_ready)
                code_hold <= search_code;
        end
    end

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
    assign expired = locked && timer == TIMER_WIDTH'(REPEAT - 1);

    // Outputs
    // CODE isolates the search code in the same expression that selects the held code, so that
    // no zero code reaches the pin in between while core_ready changes.
    assign CODE     = test_q ? test_code : (core_search_code & {3{core_ready}}) | (code_hold & {3{!core_ready}});
    assign RING_EN  = ring_en;
    assign SHIFT_EN = ring_en;
    assign SDO      = sdo;
    assign LOCK     = test_q ? test_lock : locked;
endmodule
