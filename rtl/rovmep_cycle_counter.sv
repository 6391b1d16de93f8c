// Saturating cycle counter, CLK_DIG domain
`timescale 1ns / 1ps
module rovmep_cycle_counter #(
    parameter int WIDTH = 18
) (
    input  logic             clk_dig,
    input  logic             rst_n,
    input  logic             req,
    output logic             ack,
    output logic [WIDTH-1:0] count
);
    logic             rst_meta, rst_n_dig;
    logic             req_meta, req_sync;

    // Reset release
    always_ff @(posedge clk_dig or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta  <= 1'b0;
            rst_n_dig <= 1'b0;
        end else begin
            rst_meta  <= 1'b1;
            rst_n_dig <= rst_meta;
        end
    end

    // Request synchroniser
    always_ff @(posedge clk_dig or negedge rst_n_dig) begin
        if (!rst_n_dig) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
        end
    end

    // Count between request edges
    always_ff @(posedge clk_dig or negedge rst_n_dig) begin
        if (!rst_n_dig) begin
            ack   <= 1'b0;
            count <= '0;
        end else if (req_sync && !ack) begin
            ack   <= 1'b1;
            count <= '0;
        end else if (req_sync && ack) begin
            if (count != {WIDTH{1'b1}})
                count <= count + 1'b1;
        end else if (!req_sync && ack) begin
            ack <= 1'b0;
        end
    end
endmodule
