// rovmep logic for ngspice d_cosim
`timescale 1ns / 1ps
module rovmep_cosim #(
    parameter int REPEAT = 65536
) (
    input  logic [12:0] din,
    output logic [7:0] dout
);
    logic       clk_buck, clk_dig, rst_n, dec, test, win4, shift;
    logic [2:0] tcode, ls_code, code;
    logic       ring_en, shift_en, sdo, lock;

    // d_cosim gives the first node of a vector its most significant bit
    assign {clk_buck, clk_dig, rst_n, dec, test, tcode[0], tcode[1], tcode[2], win4, shift,
            ls_code[0], ls_code[1], ls_code[2]} = din;
    // The window request is brought out for the benches only
    assign dout = {code[0], code[1], code[2], ring_en, shift_en, sdo, lock, ctrl.core.req};

    rovmep_ctrl #(.REPEAT(REPEAT)) ctrl (
        .CLK_BUCK (clk_buck),
        .CLK_DIG  (clk_dig),
        .RST_N    (rst_n),
        .DEC      (dec),
        .TEST     (test),
        .TCODE    (tcode),
        .WIN4     (win4),
        .SHIFT    (shift),
        .LS_CODE  (ls_code),
        .CODE     (code),
        .RING_EN  (ring_en),
        .SHIFT_EN (shift_en),
        .SDO      (sdo),
        .LOCK     (lock)
    );
endmodule
