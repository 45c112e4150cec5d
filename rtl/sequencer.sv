// ============================================================================
// sequencer.sv  bring-up order with a time-out on every step
// ============================================================================

module sequencer #(
    parameter int BIAS_CYCLES  = 500,
    parameter int FREQ_TIMEOUT = 17000,
    parameter int ACQ_TIMEOUT  = 4000,
    parameter int TRACK_CYCLES = 1000,
    parameter int CTLE_TIMEOUT = 4000,
    parameter int RUN_TIMEOUT  = 256
) (
    input  logic       refclk,
    input  logic       rst_ref_n,

    input  logic       train_en,
    input  logic       ctle_search_en,
    input  logic       restart,
    input  logic [3:0] peak_set,

    output logic       freq_start,
    output logic       freq_reload,
    input  logic       freq_done,
    input  logic       freq_fail,
    input  logic [2:0] freq_fail_code,

    input  logic       lock_toggle,
    input  logic       lock_pass,

    output logic       ctle_start_toggle,
    input  logic       ctle_toggle,
    input  logic       ctle_busy,
    input  logic [3:0] ctle_trial,

    output logic       ring_en,
    output logic       ctle_en,
    output logic       loop_en,
    output logic       track,
    output logic       run,
    output logic [3:0] ctle_peak,
    output logic       locked,
    output logic       train_fail,
    output logic [2:0] fail_code,
    output logic [3:0] state_code
);

    localparam logic [2:0] FAIL_FREQ_TIMEOUT = 3'd4;
    localparam logic [2:0] FAIL_ACQ_TIMEOUT  = 3'd5;
    localparam logic [2:0] FAIL_CTLE_TIMEOUT = 3'd6;

    typedef enum logic [3:0] {
        S_RESET = 4'd0,
        S_BIAS  = 4'd1,
        S_FREQ  = 4'd2,
        S_ACQ   = 4'd3,
        S_TRACK = 4'd4,
        S_CTLE  = 4'd5,
        S_RUN   = 4'd6,
        S_FAIL  = 4'd7
    } state_t;

    state_t      state, state_next;
    logic [15:0] timer;
    logic        timer_clear;
    logic        skip, skip_next;
    logic        locked_next, fail_next, late_next, late_clear;
    logic [2:0]  fail_code_next;
    logic        lock_seen, ctle_seen;
    logic        window_done, ctle_done;
    logic        ctle_start, searched;

    assign state_code = state;

    // ------------------------------------------------------------------------
    // Events from the clk1g mirrors
    // ------------------------------------------------------------------------

    assign window_done = lock_toggle != lock_seen;
    assign ctle_done   = ctle_toggle != ctle_seen;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // A window that was running when the code was loaded is skipped, so every
    // judged window starts after the load.

    always_comb begin
        state_next     = state;
        timer_clear    = 1'b0;
        skip_next      = skip;
        locked_next    = locked;
        fail_next      = 1'b0;
        late_next      = 1'b0;
        late_clear     = 1'b0;
        fail_code_next = freq_fail_code;
        freq_start     = 1'b0;
        freq_reload    = 1'b0;
        ctle_start     = 1'b0;

        case (state)
            S_RESET: begin
                if (train_en) begin
                    state_next  = S_BIAS;
                    timer_clear = 1'b1;
                end
            end

            S_BIAS: begin
                if (timer == 16'(BIAS_CYCLES - 1)) begin
                    state_next  = S_FREQ;
                    timer_clear = 1'b1;
                    freq_start  = 1'b1;
                end
            end

            S_FREQ: begin
                if (freq_fail) begin
                    fail_next = 1'b1;
                end else if (freq_done) begin
                    state_next  = S_ACQ;
                    timer_clear = 1'b1;
                    skip_next   = 1'b1;
                    freq_reload = 1'b1;
                end else if (timer == 16'(FREQ_TIMEOUT - 1)) begin
                    fail_next      = 1'b1;
                    fail_code_next = FAIL_FREQ_TIMEOUT;
                end
            end

            // A time-out here flags the failure but keeps reacquiring, so a far
            // end that was idle at bring-up still locks once data arrives.
            S_ACQ: begin
                if (timer == 16'(ACQ_TIMEOUT - 1)) begin
                    late_next      = 1'b1;
                    fail_code_next = FAIL_ACQ_TIMEOUT;
                    timer_clear    = 1'b1;
                    skip_next      = 1'b1;
                    freq_reload    = 1'b1;
                end else if (window_done) begin
                    if (skip) begin
                        skip_next = 1'b0;
                    end else if (lock_pass) begin
                        state_next  = S_TRACK;
                        timer_clear = 1'b1;
                        late_clear  = 1'b1;
                    end else begin
                        skip_next   = 1'b1;
                        freq_reload = 1'b1;
                    end
                end
            end

            S_TRACK: begin
                if (timer == 16'(TRACK_CYCLES - 1)) begin
                    timer_clear = 1'b1;
                    if (ctle_search_en) begin
                        state_next = S_CTLE;
                        ctle_start = 1'b1;
                    end else begin
                        state_next = S_RUN;
                        skip_next  = 1'b1;
                    end
                end
            end

            S_CTLE: begin
                if (ctle_done) begin
                    state_next  = S_RUN;
                    timer_clear = 1'b1;
                    skip_next   = 1'b1;
                end else if (timer == 16'(CTLE_TIMEOUT - 1)) begin
                    fail_next      = 1'b1;
                    fail_code_next = FAIL_CTLE_TIMEOUT;
                end
            end

            S_RUN: begin
                if (window_done) begin
                    timer_clear = 1'b1;
                    if (skip) begin
                        skip_next = 1'b0;
                    end else if (lock_pass) begin
                        locked_next = 1'b1;
                    end else begin
                        locked_next = 1'b0;
                        state_next  = S_ACQ;
                        skip_next   = 1'b1;
                        freq_reload = 1'b1;
                    end
                end else if (timer == 16'(RUN_TIMEOUT - 1)) begin
                    // no window for four window lengths
                    locked_next = 1'b0;
                    state_next  = S_ACQ;
                    timer_clear = 1'b1;
                    skip_next   = 1'b1;
                    freq_reload = 1'b1;
                end
            end

            default: ;
        endcase

        if (fail_next) begin
            state_next  = S_FAIL;
            locked_next = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // State, status and enables
    // ------------------------------------------------------------------------

    always_ff @(posedge refclk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state             <= S_RESET;
            timer             <= '0;
            skip              <= 1'b0;
            locked            <= 1'b0;
            train_fail        <= 1'b0;
            fail_code         <= '0;
            lock_seen         <= 1'b0;
            ctle_seen         <= 1'b0;
            ctle_start_toggle <= 1'b0;
            ring_en           <= 1'b0;
            ctle_en           <= 1'b0;
            loop_en           <= 1'b0;
            track             <= 1'b0;
            run               <= 1'b0;
        end else begin
            lock_seen <= lock_toggle;
            ctle_seen <= ctle_toggle;

            if (restart) begin
                state      <= S_RESET;
                timer      <= '0;
                skip       <= 1'b0;
                locked     <= 1'b0;
                train_fail <= 1'b0;
                fail_code  <= '0;
                ring_en    <= 1'b0;
                ctle_en    <= 1'b0;
                loop_en    <= 1'b0;
                track      <= 1'b0;
                run        <= 1'b0;
            end else begin
                state  <= state_next;
                timer  <= timer_clear ? '0 : timer + 1'b1;
                skip   <= skip_next;
                locked <= locked_next;
                if (fail_next || late_next) begin
                    train_fail <= 1'b1;
                    fail_code  <= fail_code_next;
                end else if (late_clear) begin
                    train_fail <= 1'b0;
                end
                if (ctle_start) ctle_start_toggle <= ~ctle_start_toggle;

                ring_en <= state_next != S_RESET;
                ctle_en <= state_next != S_RESET;
                loop_en <= (state_next == S_ACQ) || (state_next == S_TRACK)
                        || (state_next == S_CTLE) || (state_next == S_RUN);
                track   <= (state_next == S_TRACK) || (state_next == S_CTLE)
                        || (state_next == S_RUN);
                run     <= state_next == S_RUN;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Peaking code
    // ------------------------------------------------------------------------
    // The search's trial code is followed only once the search reports busy,
    // so a stale mirror from an earlier search never reaches the CTLE.

    always_ff @(posedge refclk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            searched  <= 1'b0;
            ctle_peak <= 4'b0110;
        end else if (!ctle_search_en) begin
            searched  <= 1'b0;
            ctle_peak <= peak_set;
        end else if (state == S_CTLE && (ctle_busy || ctle_done)) begin
            searched  <= searched | ctle_done;
            ctle_peak <= ctle_trial;
        end else if (!searched) begin
            ctle_peak <= peak_set;
        end
    end

endmodule
