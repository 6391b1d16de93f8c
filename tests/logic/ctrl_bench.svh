// rovmep_ctrl around a converter stand-in
// Included inside a testbench module. It expects `REPEAT to be defined.

logic        clk_buck = 1'b0, clk_dig = 1'b0, rst_n = 1'b1, dec = 1'b0;
logic        test = 1'b0, win4 = 1'b1, shift = 1'b0;
logic [2:0]  tcode = 3'd4, ls_code = 3'd1;
logic [2:0]  code;
logic        ring_en, shift_en, sdo, lock;
int          cycle = 0, errors = 0, checks = 0;
int          pulse_every = 3;
realtime     ring_half = 100.0;
realtime     ring_offset = 7.3;

rovmep_ctrl #(.REPEAT(`REPEAT)) dut (
    .CLK_BUCK (clk_buck), .CLK_DIG (clk_dig), .RST_N (rst_n), .DEC (dec),
    .TEST (test), .TCODE (tcode), .WIN4 (win4), .SHIFT (shift), .LS_CODE (ls_code),
    .CODE (code), .RING_EN (ring_en), .SHIFT_EN (shift_en), .SDO (sdo), .LOCK (lock)
);

// CLK_BUCK at 1 MHz, decisions 50 ns after each rising edge
always #500 clk_buck = ~clk_buck;
always @(posedge clk_buck) begin
    cycle++;
    #50 dec = pulse_every > 0 && (cycle % pulse_every == 0);
end

// Ring clock while RING_EN is high, phase never on a CLK_BUCK edge
initial begin
    #(ring_offset);
    forever begin
        #(ring_half);
        if (ring_en)
            clk_dig = ~clk_dig;
        else
            clk_dig = 1'b0;
    end
end

task automatic check(input bit pass, input string what);
    checks++;
    if (pass)
        $display("ok: %s", what);
    else begin
        $display("FAIL: %s", what);
        errors++;
    end
endtask

task automatic reset_logic();
    #10 rst_n = 1'b0;
    #2000 rst_n = 1'b1;
endtask

task automatic wait_lock(input int cycles, output bit seen);
    int waited = 0;
    while (lock !== 1'b1 && waited < cycles) begin
        @(posedge clk_buck);
        waited++;
    end
    seen = lock === 1'b1;
endtask

task automatic finish();
    $display("%0d passed, %0d failed", checks - errors, errors);
    $finish;
endtask

initial begin
    #50ms;
    $display("FAIL: time-out");
    errors++;
    checks++;
    finish();
end
