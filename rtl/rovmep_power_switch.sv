// Core supply header switch
`timescale 1ns / 1ps
module rovmep_power_switch (
    /* verilator lint_off UNUSEDSIGNAL */
    input logic OFF
    /* verilator lint_on UNUSEDSIGNAL */
);
endmodule
