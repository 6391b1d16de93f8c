// Constant-energy-cycle search
`timescale 1ns / 1ps
module rovmep_search #(
    parameter int WIDTH  = 18,
    parameter int REPEAT = 65536
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             done,
    input  logic [WIDTH-1:0] count,
    output logic [2:0]       code,
    output logic             run,
    output logic             restart,
    output logic             locked
);
    localparam int TIMER_WIDTH = $clog2(REPEAT + 1);

    typedef enum logic [1:0] {START, FIRST, STEP, LOCKED} state_t;

    state_t                 state;
    logic [WIDTH-1:0]       previous;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   saturated;
    logic                   lower_energy;

    // A saturated count compares as equal
    assign saturated    = (count == {WIDTH{1'b1}}) || (previous == {WIDTH{1'b1}});
    assign lower_energy = !saturated && (count > previous);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= START;
            code     <= 3'd7;
            run      <= 1'b0;
            restart  <= 1'b0;
            locked   <= 1'b0;
            previous <= '0;
            timer    <= '0;
        end else begin
            restart <= 1'b0;

            if (!active) begin
                state  <= START;
                code   <= 3'd7;
                run    <= 1'b0;
                locked <= 1'b0;
            end else begin
                case (state)
                    // Start from the top code
                    START: begin
                        code    <= 3'd7;
                        run     <= 1'b1;
                        restart <= 1'b1;
                        locked  <= 1'b0;
                        state   <= FIRST;
                    end

                    FIRST:
                        if (done) begin
                            previous <= count;
                            code     <= code - 1'b1;
                            restart  <= 1'b1;
                            state    <= STEP;
                        end

                    // Step down while the count rises
                    STEP:
                        if (done) begin
                            if (lower_energy && code == 3'd0) begin
                                run    <= 1'b0;
                                locked <= 1'b1;
                                timer  <= '0;
                                state  <= LOCKED;
                            end else if (lower_energy) begin
                                previous <= count;
                                code     <= code - 1'b1;
                                restart  <= 1'b1;
                            end else begin
                                code   <= code + 1'b1;
                                run    <= 1'b0;
                                locked <= 1'b1;
                                timer  <= '0;
                                state  <= LOCKED;
                            end
                        end

                    // Hold the code, then search again
                    LOCKED: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_WIDTH'(REPEAT - 1))
                            state <= START;
                    end

                    default:
                        state <= START;
                endcase
            end
        end
    end
endmodule
