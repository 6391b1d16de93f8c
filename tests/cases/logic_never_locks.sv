// Logic that never locks
`timescale 1ns / 1ps
module rovmep_ctrl (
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
    assign CODE     = 3'd7;
    assign RING_EN  = 1'b0;
    assign SHIFT_EN = 1'b0;
    assign SDO      = 1'b0;
    assign LOCK     = 1'b0;
endmodule
