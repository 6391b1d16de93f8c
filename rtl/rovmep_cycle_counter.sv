// Saturating cycle counter, CLK_DIG domain
`timescale 1ns / 1ps
module rovmep_cycle_counter #(
    parameter int WIDTH = 18
) (
    input  logic             clk_dig,
    input  logic             rst_n,
    input  logic             req,
    input  logic [7:0]       skip,
    output logic             ack,
    output logic [WIDTH-1:0] count
);
    logic       req_meta, req_sync;
    logic       clk_count;
    logic [9:0] phase, phase_next;
    logic       drop;

    // Request synchroniser
    always_ff @(posedge clk_dig or negedge rst_n) begin
        if (!rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
        end
    end

    // Gate the counter outside the handshake
    rovmep_clock_gate gate (
        .clk    (clk_dig),
        .enable (req_sync || ack),
        .gated  (clk_count)
    );

    // Drop skip edges in every 1024, spread evenly
    // skip comes from the CLK_BUCK domain and holds still while a window is open.
    assign {drop, phase_next} = {1'b0, phase} + {3'b0, skip};

    // Count from the acknowledging edge to the edge that sees the request fall
    // The acknowledging edge counts as the first, so both window ends lose the same two
    // synchroniser edges and the count equals the ring edges inside the window.
    always_ff @(posedge clk_count or negedge rst_n) begin
        if (!rst_n) begin
            ack   <= 1'b0;
            phase <= '0;
            count <= '0;
        end else if (req_sync && !ack) begin
            ack   <= 1'b1;
            phase <= {2'b0, skip};
            count <= WIDTH'(1);
        end else if (req_sync) begin
            phase <= phase_next;
            if (!drop && count != {WIDTH{1'b1}})
                count <= count + 1'b1;
        end else begin
            ack <= 1'b0;
        end
    end
endmodule
