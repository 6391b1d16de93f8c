// Logic activity bench
`timescale 1ns / 1ps
module logic_activity #(
    parameter int  LOCK_LIMIT   = 20000,
    parameter int  IDLE_AFTER   = 100,
    parameter int  IDLE_CYCLES  = 20000,
    parameter int  BEST_CODE    = 3,
    parameter real RING_PERIOD  = 200.0,
    parameter real RING_STEP    = 1.05
);
    localparam real BUCK_PERIOD    = 1000.0;
    localparam real DECISION_DELAY = 40.0;
    localparam real RESET_RELEASE  = 5250.0;

    logic       CLK_BUCK = 1'b0;
    logic       CLK_DIG  = 1'b0;
    logic       RST_N    = 1'b0;
    logic       DEC      = 1'b0;
    logic       TEST     = 1'b0;
    logic [2:0] TCODE    = 3'd0;
    logic       WIN4     = 1'b0;
    logic       SHIFT    = 1'b0;
    logic [2:0] LS_CODE  = 3'd1;
    wire  [2:0] CODE;
    wire        RING_EN, SHIFT_EN, SDO, LOCK;

    string      state;
    string      vcd;
    int         pulse_every = 10;
    int         cycle = 0;
    int         ring_edges = 0;

    rovmep_ctrl dut (
        .CLK_BUCK (CLK_BUCK),
        .CLK_DIG  (CLK_DIG),
        .RST_N    (RST_N),
        .DEC      (DEC),
        .TEST     (TEST),
        .TCODE    (TCODE),
        .WIN4     (WIN4),
        .SHIFT    (SHIFT),
        .LS_CODE  (LS_CODE),
        .CODE     (CODE),
        .RING_EN  (RING_EN),
        .SHIFT_EN (SHIFT_EN),
        .SDO      (SDO),
        .LOCK     (LOCK)
    );

    // Compute the ring period at a code
    // The ring runs fastest at BEST_CODE, so that code gives the highest count.
    function automatic real ring_period(input logic [2:0] code);
        int distance;
        distance = (code > BEST_CODE) ? code - BEST_CODE : BEST_CODE - code;
        return RING_PERIOD * (RING_STEP ** distance);
    endfunction

    // Drive the 1 MHz comparator clock
    always #(BUCK_PERIOD / 2) CLK_BUCK = !CLK_BUCK;

    // Decide a pulse in pulse_every
    // DEC settles a comparator delay after each rising edge and holds for the cycle.
    always @(posedge CLK_BUCK) begin
        cycle <= cycle + 1;
        DEC   <= #(DECISION_DELAY) (cycle % pulse_every == pulse_every - 1);
    end

    // Run the ring while RING_EN is high
    always begin
        wait (RING_EN === 1'b1);
        #(ring_period(CODE) / 2) CLK_DIG = 1'b1;
        ring_edges++;
        #(ring_period(CODE) / 2) CLK_DIG = 1'b0;
    end

    // Fail on unknown outputs
    // Outputs are read a quarter cycle after the rising edge, where the zero-delay cells
    // have settled. A change event would also see their passing glitches. The reduction
    // stands in for $isunknown, which Icarus gets wrong on a concatenation.
    always @(posedge CLK_BUCK)
        if (RST_N) begin
            #(BUCK_PERIOD / 4 + 0.001);
            if (^{CODE, RING_EN, SHIFT_EN, SDO, LOCK} === 1'bx)
                $fatal(1, "logic_activity: unknown output at %0t (CODE %b, RING_EN %b, SHIFT_EN %b, SDO %b, LOCK %b)",
                       $realtime, CODE, RING_EN, SHIFT_EN, SDO, LOCK);
        end

    initial begin
        int start_cycle;
        int lock_code;
        realtime lock_time;

        $timeformat(-9, 1, " ns", 0);

        // Read the state to dump
        if (!$value$plusargs("state=%s", state) || !(state == "search" || state == "idle"))
            $fatal(1, "logic_activity: give +state=search or +state=idle");
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "logic_activity: give +vcd=FILE");
        if ($value$plusargs("pulse_every=%d", pulse_every) && pulse_every < 1)
            $fatal(1, "logic_activity: +pulse_every must be 1 or more");
        $display("logic_activity: dumping the %s state into %s, a pulse every %0d decisions", state, vcd, pulse_every);
        $dumpfile(vcd);

        // Release reset between clock edges
        #(RESET_RELEASE);
        RST_N = 1'b1;
        start_cycle = cycle;
        $display("logic_activity: reset released at %0t", $realtime);
        if (state == "search")
            $dumpvars(0, dut);

        // Search until LOCK rises
        fork
            wait (LOCK === 1'b1);
            begin
                wait (cycle - start_cycle >= LOCK_LIMIT);
                $fatal(1, "logic_activity: LOCK still low %0d cycles after reset release", LOCK_LIMIT);
            end
        join_any
        disable fork;

        // Read the code once the locking edge has settled
        lock_time = $realtime;
        #1 lock_code = CODE;
        $display("logic_activity: LOCK rose at %0t, %0d cycles after reset release, code %0d, %0d ring edges",
                 lock_time, cycle - start_cycle, lock_code, ring_edges);
        if (state == "search") begin
            $dumpflush;
            $display("logic_activity: search state dumped");
            $finish;
        end

        // Dump the locked idle state
        repeat (IDLE_AFTER) @(posedge CLK_BUCK);
        $dumpvars(0, dut);
        ring_edges = 0;
        fork
            repeat (IDLE_CYCLES) @(posedge CLK_BUCK);
            begin
                @(negedge LOCK);
                $fatal(1, "logic_activity: LOCK fell in the idle state at %0t", $realtime);
            end
        join_any
        disable fork;
        $dumpflush;
        #1;
        if (CODE !== lock_code)
            $fatal(1, "logic_activity: code moved from %0d to %0d in the idle state", lock_code, CODE);
        $display("logic_activity: idle state dumped, %0d cycles, %0d ring edges", IDLE_CYCLES, ring_edges);
        $finish;
    end
endmodule
