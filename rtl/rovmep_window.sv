// Pulse counter and window handshake, CLK_BUCK domain
`timescale 1ns / 1ps
module rovmep_window #(
    parameter int WIDTH   = 18,
    parameter int SETTLE  = 4,
    parameter int TIMEOUT = 4096
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             dec,
    input  logic             run,
    input  logic             restart,
    input  logic             win4,
    input  logic             ack,
    input  logic [WIDTH-1:0] count,
    output logic             req,
    output logic             busy,
    output logic             done,
    output logic             done_win4,
    output logic [WIDTH-1:0] count_q
);
    typedef enum logic [2:0] {
        IDLE, WAIT_NOFIRE, SETTLING, READY, OPEN, CLOSING, DROPPING
    } state_t;

    state_t      state;
    logic        ack_meta, ack_sync;
    logic        acked;
    logic [2:0]  settle_pulses;
    logic [5:0]  pulses;
    logic [11:0] timer;
    logic        win4_q;
    logic        last_pulse;
    logic        open_now;

    // Acknowledge synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    assign last_pulse = pulses == (win4_q ? 6'd3 : 6'd31);
    assign open_now   = dec && !ack_sync &&
                        (state == READY || (state == SETTLING && settle_pulses == 3'(SETTLE - 1)));
    assign busy       = state != IDLE;

    // Settle, open on a pulse, close on the Nth pulse after it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            req           <= 1'b0;
            acked         <= 1'b0;
            settle_pulses <= '0;
            pulses        <= '0;
            timer         <= '0;
            win4_q        <= 1'b0;
            done          <= 1'b0;
            done_win4     <= 1'b0;
            count_q       <= '0;
        end else begin
            done    <= 1'b0;

            if (restart || !run) begin
                // Abort: the count of an open window is spoilt, so it is never captured
                req           <= 1'b0;
                acked         <= 1'b0;
                settle_pulses <= '0;
                if (!run && !ack_sync && !req)
                    state <= IDLE;
                else if (run && !ack_sync && !req)
                    state <= WAIT_NOFIRE;
                else
                    state <= DROPPING;
            end else if (open_now) begin
                req    <= 1'b1;
                acked  <= 1'b0;
                pulses <= '0;
                timer  <= '0;
                win4_q <= win4;
                state  <= OPEN;
            end else begin
                case (state)
                    IDLE:
                        state <= WAIT_NOFIRE;

                    WAIT_NOFIRE:
                        if (!dec) begin
                            settle_pulses <= '0;
                            state         <= SETTLING;
                        end

                    // The pulse that ends settling may open the window
                    SETTLING:
                        if (dec) begin
                            settle_pulses <= settle_pulses + 1'b1;
                            if (settle_pulses == 3'(SETTLE - 1) && ack_sync)
                                state <= READY;
                        end

                    READY:
                        ;

                    OPEN: begin
                        if (ack_sync)
                            acked <= 1'b1;
                        else if (!acked)
                            timer <= timer + 1'b1;

                        if (!acked && !ack_sync && timer == 12'(TIMEOUT - 1)) begin
                            req   <= 1'b0;
                            state <= DROPPING;
                        end else if (dec) begin
                            pulses <= pulses + 1'b1;
                            if (last_pulse) begin
                                req <= 1'b0;
                                if (acked || ack_sync)
                                    state <= CLOSING;
                                else
                                    state <= DROPPING;
                            end
                        end
                    end

                    CLOSING:
                        if (!ack_sync) begin
                            count_q   <= count;
                            done_win4 <= win4_q;
                            done      <= 1'b1;
                            state     <= READY;
                        end

                    DROPPING:
                        if (!ack_sync)
                            state <= WAIT_NOFIRE;

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end
endmodule
