// Pulse counter and window handshake, CLK_BUCK domain
`timescale 1ns / 1ps
module rovmep_window #(
    parameter int SETTLE = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    input  logic run,
    input  logic restart,
    input  logic hold,
    input  logic win4,
    input  logic ack,
    input  logic timeout,
    output logic req,
    output logic ring_en,
    output logic timing,
    output logic done,
    output logic done_win4
);
    typedef enum logic [2:0] {
        IDLE, WAIT_NOFIRE, SETTLING, READY, OPEN, CLOSING, HOLDING, DROPPING
    } state_t;

    state_t     state, next;
    logic       ack_meta, ack_sync;
    logic       acked;
    logic [4:0] pulses;
    logic       win4_q;
    logic       settled, last_pulse, open_now, ring_lead;

    // Acknowledge synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    assign settled    = pulses == 5'(SETTLE - 1);
    assign last_pulse = pulses == (win4_q ? 5'd3 : 5'd31);
    assign open_now   = dec && !ack_sync && (state == READY || (state == SETTLING && settled));
    assign timing     = state == OPEN && !acked && !ack_sync;
    assign ring_lead  = state == SETTLING && (settled || (dec && pulses == 5'(SETTLE - 2)));

    // Next state
    // The window opens on the pulse that ends settling and closes on the Nth pulse after it.
    always_comb begin
        next = state;
        if (restart || !run) begin
            if (req || ack_sync)
                next = DROPPING;
            else if (run)
                next = WAIT_NOFIRE;
            else
                next = IDLE;
        end else if (open_now) begin
            next = OPEN;
        end else begin
            case (state)
                IDLE:
                    next = WAIT_NOFIRE;
                WAIT_NOFIRE:
                    if (!dec)
                        next = SETTLING;
                SETTLING:
                    if (dec && settled)
                        next = READY;
                READY:
                    ;
                OPEN:
                    if (timeout)
                        next = DROPPING;
                    else if (dec && last_pulse && (acked || ack_sync))
                        next = CLOSING;
                    else if (dec && last_pulse)
                        next = DROPPING;
                CLOSING:
                    if (!ack_sync && hold)
                        next = HOLDING;
                    else if (!ack_sync)
                        next = WAIT_NOFIRE;
                HOLDING:
                    ;
                DROPPING:
                    if (!ack_sync)
                        next = WAIT_NOFIRE;
                default:
                    next = IDLE;
            endcase
        end
    end

    // State, pulses and handshake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            req       <= 1'b0;
            ring_en   <= 1'b0;
            acked     <= 1'b0;
            pulses    <= '0;
            win4_q    <= 1'b0;
            done      <= 1'b0;
            done_win4 <= 1'b0;
        end else begin
            state <= next;
            done  <= 1'b0;

            // Ring and shifter from the last settling pulse until the handshake is over
            // One pulse interval, 1 us or more, lets the ring start before the window opens.
            ring_en <= (next == SETTLING && ring_lead) || next == READY || next == OPEN ||
                       next == CLOSING || next == DROPPING;

            if (next == OPEN && state != OPEN) begin
                req    <= 1'b1;
                acked  <= 1'b0;
                pulses <= '0;
                win4_q <= win4;
            end else if (next != OPEN) begin
                req <= 1'b0;
            end

            if (state == WAIT_NOFIRE)
                pulses <= '0;
            else if (state == SETTLING && dec && !settled)
                pulses <= pulses + 1'b1;
            else if (state == OPEN && dec)
                pulses <= pulses + 1'b1;

            if (state == OPEN && ack_sync)
                acked <= 1'b1;

            // Capture once the stop acknowledgement has returned
            if (state == CLOSING && !ack_sync && run && !restart) begin
                done      <= 1'b1;
                done_win4 <= win4_q;
            end
        end
    end
endmodule
