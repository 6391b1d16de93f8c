// Constant-energy-cycle search
`timescale 1ns / 1ps
module rovmep_search #(
    parameter int WIDTH = 18
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             done,
    input  logic             expired,
    input  logic [WIDTH-1:0] count,
    input  logic [WIDTH-1:0] previous,
    output logic [2:0]       code,
    output logic             run,
    output logic             restart,
    output logic             locked,
    output logic             take
);
    // LOCKED is entered from STEP and left to START with one bit of the state falling at a time
    typedef enum logic [1:0] {START = 2'b00, FIRST = 2'b01, STEP = 2'b10, LOCKED = 2'b11} state_t;

    state_t state;
    logic   saturated, lower_energy;

    // Counts arrive scaled by each code's pulse energy, so a larger count means less energy per cycle
    assign saturated    = (count == {WIDTH{1'b1}}) || (previous == {WIDTH{1'b1}});
    assign lower_energy = !saturated && count > previous;

    assign locked = state == LOCKED;
    assign take   = done && (state == FIRST || (state == STEP && lower_energy && code != 3'd0));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= START;
            code    <= 3'd7;
            run     <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (!active) begin
                state <= START;
                code  <= 3'd7;
                run   <= 1'b0;
            end else begin
                case (state)
                    // Start from the top code
                    START: begin
                        code    <= 3'd7;
                        run     <= 1'b1;
                        restart <= 1'b1;
                        state   <= FIRST;
                    end

                    FIRST:
                        if (done) begin
                            code    <= code - 1'b1;
                            restart <= 1'b1;
                            state   <= STEP;
                        end

                    // Step down while the count rises
                    STEP:
                        if (done) begin
                            if (lower_energy && code != 3'd0) begin
                                code    <= code - 1'b1;
                                restart <= 1'b1;
                            end else begin
                                if (!lower_energy)
                                    code <= code + 1'b1;
                                run   <= 1'b0;
                                state <= LOCKED;
                            end
                        end

                    // Hold the code until the repeat timer expires
                    LOCKED:
                        if (expired)
                            state <= START;

                    default:
                        state <= START;
                endcase
            end
        end
    end
endmodule
