// Offset trim sequencer
`timescale 1ns / 1ps
module sawdem_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx,
    input  logic       comp_out,
    output logic [4:0] trim,
    output logic       hold,
    output logic       hyst_en,
    output logic       cal_done
);

    typedef enum logic [2:0] {
        RESET,
        SETTLE,
        SEARCH,
        PUSH,
        LATCH,
        RELEASE
    } state_t;

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [4:0] TOP_CODE = 5'd31;

    // A message leaves tx low for at most 4 us, 10 ticks at 40 MHz, so the
    // search waits for an eleventh tick with tx low.
    localparam logic [3:0] QUIET_TICKS = 4'd11;

    logic [1:0] reset_sync;
    logic       run;
    logic [3:0] divider;
    logic       tick;
    logic [1:0] tx_sync;
    logic       tx_high;
    logic [3:0] quiet_ticks;
    logic       quiet;
    logic [1:0] comp_sync;
    logic       comp_low;
    state_t     state;
    logic [2:0] bit_index;
    logic [4:0] result;
    logic [4:0] trial;

    // Release reset on the carrier clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign run = reset_sync[1];

    // Divide the carrier by 16
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divider <= 4'd0;
        end else if (run) begin
            divider <= divider + 4'd1;
        end
    end

    assign tick = run && (divider == 4'd15);

    // Synchronise the comparator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_sync <= 2'b00;
        end else begin
            comp_sync <= {comp_sync[0], comp_out};
        end
    end

    assign comp_low = !comp_sync[1];

    // Synchronise the transmitter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_sync <= 2'b00;
        end else begin
            tx_sync <= {tx_sync[0], tx};
        end
    end

    assign tx_high = tx_sync[1];

    // Count ticks since the transmitter fell
    // The count starts full, so a reset with tx low starts the search at once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_ticks <= QUIET_TICKS;
        end else if (tx_high) begin
            quiet_ticks <= 4'd0;
        end else if (tick && quiet_ticks != QUIET_TICKS) begin
            quiet_ticks <= quiet_ticks + 4'd1;
        end
    end

    assign quiet = !tx_high && quiet_ticks == QUIET_TICKS;

    // Step the search once per tick
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RESET;
            bit_index <= 3'd4;
            result    <= 5'd0;
        end else if (tx_high && state != RESET && state != RELEASE) begin
            // Return to the start state while transmitting
            state     <= RESET;
            bit_index <= 3'd4;
            result    <= 5'd0;
        end else begin
            case (state)
                RESET: begin
                    if (run && quiet) begin
                        state <= SETTLE;
                    end
                end
                SETTLE: begin
                    if (tick) begin
                        state     <= SEARCH;
                        bit_index <= 3'd4;
                        result    <= 5'd0;
                    end
                end
                SEARCH: begin
                    if (tick) begin
                        if (comp_low) begin
                            result[bit_index] <= 1'b1;
                        end
                        if (bit_index == 3'd0) begin
                            state <= PUSH;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end
                PUSH: begin
                    if (tick) begin
                        state <= LATCH;
                    end
                end
                LATCH: begin
                    if (tick) begin
                        state <= RELEASE;
                    end
                end
                default: begin
                    state <= RELEASE;
                end
            endcase
        end
    end

    // Drive the comparator
    always_comb begin
        trial = result;
        trial[bit_index] = 1'b1;
        case (state)
            RESET:   trim = MID_CODE;
            SETTLE:  trim = MID_CODE;
            SEARCH:  trim = trial;
            PUSH:    trim = TOP_CODE;
            LATCH:   trim = TOP_CODE;
            default: trim = result;
        endcase
        hold     = state != RESET && state != RELEASE;
        hyst_en  = state == RESET || state == LATCH || state == RELEASE;
        cal_done = state == RELEASE;
    end

endmodule
