// rovmep logic with the tester, for ngspice d_cosim
`timescale 1ns / 1ps
module rovmep_system_cosim (
    input  logic [11:0] din,
    output logic [9:0] dout
);
    logic [6:0] logic_out;
    logic       window, shift, done;

    // Icarus hosts one design in each ngspice run, so the tester shares the logic's image
    rovmep_tester tester (
        .clk_buck (din[11]),
        .lock     (logic_out[0]),
        .shift    (shift),
        .done     (done)
    );

    rovmep_cosim logic_image (
        .din  ({din[11:3], shift, din[2:0]}),
        .dout ({logic_out, window})
    );

    assign dout = {logic_out, window, shift, done};
endmodule
