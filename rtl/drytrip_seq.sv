// drytrip duty-cycle sequencer

`timescale 1ns / 1ps

module drytrip_seq #(
    parameter int CLOCK_KHZ = 10000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample,
    input  logic [7:0] blank,
    input  logic       valid,
    input  logic       ot,
    output logic       en,
    output logic       ot_latched,
    output logic       busy,
    output logic       timeout
);

    // Clock counts
    // The settle window is one clock longer than 1 us because the OT
    // synchroniser samples the pin one clock before its output is used. The
    // timeout of 25 us from the en edge lies past the macro's 20 us VALID
    // limit, and en stays low for 0.2 us, twice the time that resets the
    // macro's VALID delay.
    localparam int SETTLE_CLOCKS  = (CLOCK_KHZ + 999) / 1000 + 1;
    localparam int TIMEOUT_CLOCKS = (25 * CLOCK_KHZ + 999) / 1000;
    localparam int EN_LOW_CLOCKS  = (CLOCK_KHZ + 4999) / 5000;
    localparam int ELAPSED_MAX    = TIMEOUT_CLOCKS > 255 ? TIMEOUT_CLOCKS : 255;
    localparam int ELAPSED_BITS   = $clog2(ELAPSED_MAX + 1);
    localparam int WINDOW_BITS    = $clog2(SETTLE_CLOCKS + 1);
    localparam int REST_BITS      = $clog2(EN_LOW_CLOCKS + 1);

    typedef enum logic [1:0] {
        IDLE,
        BLANKING,
        SETTLING,
        RESTING
    } state_t;

    state_t state, state_next;
    logic [ELAPSED_BITS-1:0] elapsed;
    logic [WINDOW_BITS-1:0] window;
    logic [REST_BITS-1:0] rest;
    logic reset_meta, reset_sync_n;
    logic valid_meta, valid_sync;
    logic ot_meta, ot_sync;
    logic sample_meta, sample_sync, sample_last;
    logic pending, pending_next;
    logic valid_in_time;
    logic start, read_done, timed_out;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Synchronise the macro outputs and the request
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            valid_meta  <= 1'b0;
            valid_sync  <= 1'b0;
            ot_meta     <= 1'b0;
            ot_sync     <= 1'b0;
            sample_meta <= 1'b0;
            sample_sync <= 1'b0;
            sample_last <= 1'b0;
        end else begin
            valid_meta  <= valid;
            valid_sync  <= valid_meta;
            ot_meta     <= ot;
            ot_sync     <= ot_meta;
            sample_meta <= sample;
            sample_sync <= sample_meta;
            sample_last <= sample_sync;
        end
    end

    // Reading events
    assign start     = pending && (state == IDLE || (state == RESTING && rest == '0));
    assign read_done = state == SETTLING && valid_sync && valid_in_time
                       && window == WINDOW_BITS'(SETTLE_CLOCKS - 1);

    // Time out from the en edge, whatever the blanking count, unless VALID
    // rose before the timeout and has stayed high since. A VALID that first
    // rises after the timeout, or returns after a drop past it, is a timeout.
    assign timed_out = (state == BLANKING || state == SETTLING) && !valid_in_time
                       && elapsed >= ELAPSED_BITS'(TIMEOUT_CLOCKS);

    // Mark a VALID that rose in time and has not dropped since
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            valid_in_time <= 1'b0;
        else if (start || !valid_sync)
            valid_in_time <= 1'b0;
        else if (elapsed < ELAPSED_BITS'(TIMEOUT_CLOCKS))
            valid_in_time <= 1'b1;
    end

    // Hold one request while busy
    assign pending_next = (sample_sync && !sample_last) || (pending && !start);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            pending <= 1'b0;
        else
            pending <= pending_next;
    end

    // Step through a reading
    always_comb begin
        state_next = state;
        case (state)
            IDLE:
                if (start && blank == 8'd0)
                    state_next = SETTLING;
                else if (start)
                    state_next = BLANKING;
            BLANKING:
                if (timed_out)
                    state_next = RESTING;
                else if (elapsed >= ELAPSED_BITS'(blank))
                    state_next = SETTLING;
            SETTLING:
                if (read_done || timed_out)
                    state_next = RESTING;
            RESTING:
                if (start && blank == 8'd0)
                    state_next = SETTLING;
                else if (start)
                    state_next = BLANKING;
                else if (rest == '0)
                    state_next = IDLE;
            default:
                state_next = RESTING;
        endcase
    end

    // Reset leaves the sequencer resting, so en also stays low for the
    // least EN-low time after a reset in the middle of a reading.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            state <= RESTING;
        else
            state <= state_next;
    end

    // Give busy from a flop, so that it cannot glitch as the state changes
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            busy <= 1'b0;
        else
            busy <= pending_next || state_next == BLANKING || state_next == SETTLING;
    end

    // Count clocks since en rose
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            elapsed <= '0;
        else if (start)
            elapsed <= ELAPSED_BITS'(1);
        else if (elapsed != ELAPSED_BITS'(ELAPSED_MAX))
            elapsed <= elapsed + 1'b1;
    end

    // Count unbroken clocks of VALID
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            window <= '0;
        else if (state == SETTLING && valid_sync)
            window <= window + 1'b1;
        else
            window <= '0;
    end

    // Count the EN-low time
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            rest <= REST_BITS'(EN_LOW_CLOCKS - 1);
        else if (read_done || timed_out)
            rest <= REST_BITS'(EN_LOW_CLOCKS - 1);
        else if (state == RESTING && rest != '0)
            rest <= rest - 1'b1;
    end

    // Drive the macro and latch the reading
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            en         <= 1'b0;
            ot_latched <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            if (start)
                en <= 1'b1;
            else if (read_done || timed_out)
                en <= 1'b0;
            if (read_done) begin
                ot_latched <= ot_sync;
                timeout    <= 1'b0;
            end else if (timed_out) begin
                timeout <= 1'b1;
            end
        end
    end

endmodule
