// ============================================================================
// ctle_search.sv  peaking code search on run-length edge groups
// ============================================================================

module ctle_search #(
    parameter int SETTLE_UPDATES  = 64,
    parameter int GROUP_MIN       = 256,
    parameter int TIMEOUT_UPDATES = 3800
) (
    input  logic        clk1g,
    input  logic        rst_1g_n,
    input  logic        update,
    input  logic        start,
    input  logic [15:0] data_half,
    input  logic [15:0] edge_half,
    output logic [3:0]  peak,
    output logic        busy,
    output logic        done_toggle,
    output logic        flag_end,
    output logic        flag_timeout
);

    localparam int COUNT_BITS = $clog2(TIMEOUT_UPDATES * 32 + 1);
    localparam int DIFF_BITS  = COUNT_BITS + 2;
    localparam int TIME_BITS  = $clog2(TIMEOUT_UPDATES + 1);

    // counts of the high and low bytes of a half, {high, low}
    function automatic logic [7:0] ones(input logic [15:0] bits);
        logic [3:0] low, high;
        low  = '0;
        high = '0;
        for (int i = 0; i < 8; i++) begin
            low  = low  + {3'd0, bits[i]};
            high = high + {3'd0, bits[i + 8]};
        end
        return {high, low};
    endfunction

    function automatic logic [5:0] total(input logic [7:0] counts);
        return {2'b00, counts[7:4]} + {2'b00, counts[3:0]};
    endfunction

    // A half's count or difference is added to the low six bits of a sum,
    // and the bits above take -1, 0 or +1 from that, so no carry runs the
    // whole width of the sum in one cycle.
    function automatic logic [DIFF_BITS-1:0] accumulate(input logic [DIFF_BITS-1:0] sum,
                                                         input logic signed [5:0]     step);
        logic signed [7:0]         low;
        logic [DIFF_BITS-7:0]      high;
        low  = $signed({2'b00, sum[5:0]}) + 8'(step);
        high = sum[DIFF_BITS-1:6];
        if (low < 0)           return {(DIFF_BITS-6)'(arith::minus_one(16'(high))), low[5:0]};
        else if (low > 8'sd63) return {(DIFF_BITS-6)'(arith::plus_one(16'(high))), low[5:0]};
        else                   return {high, low[5:0]};
    endfunction

    // ------------------------------------------------------------------------
    // Edge groups of one half
    // ------------------------------------------------------------------------
    // Transition k lies between data_ext[k+1] and data_ext[k+2]. It follows a
    // run of two or more when data_ext[k] equals data_ext[k+1].

    logic [1:0]  data_last;
    logic        edge_last;
    logic [17:0] data_ext;
    logic [15:0] edge_ext, crossing, late_bits, early_bits, after_run;
    logic [7:0]  long_trans, short_trans, long_late, long_early, short_late, short_early;
    logic signed [5:0] long_diff, short_diff;

    assign data_ext   = {data_half, data_last};
    assign edge_ext   = {edge_half[14:0], edge_last};
    assign crossing   = data_ext[17:2] ^ data_ext[16:1];
    assign late_bits  = crossing & ~(edge_ext ^ data_ext[17:2]);
    assign early_bits = crossing & ~(edge_ext ^ data_ext[16:1]);
    assign after_run  = ~(data_ext[16:1] ^ data_ext[15:0]);

    // Byte counts, then the half's groups and differences, one register
    // stage each: every half is overwritten by the next one.
    always_ff @(posedge clk1g) begin
        data_last   <= data_half[15:14];
        edge_last   <= edge_half[15];
        long_trans  <= ones(crossing & after_run);
        short_trans <= ones(crossing & ~after_run);
        long_late   <= ones(late_bits & after_run);
        long_early  <= ones(early_bits & after_run);
        short_late  <= ones(late_bits & ~after_run);
        short_early <= ones(early_bits & ~after_run);
    end

    logic [4:0] long_group, short_group;

    always_ff @(posedge clk1g) begin
        long_group  <= 5'(total(long_trans));
        short_group <= 5'(total(short_trans));
        long_diff   <= $signed(total(long_late))  - $signed(total(long_early));
        short_diff  <= $signed(total(short_late)) - $signed(total(short_early));
    end

    // ------------------------------------------------------------------------
    // Binary search, MSB first
    // ------------------------------------------------------------------------
    // Time-out, settling and the final wait count updates. The groups are
    // summed a half at a time.

    typedef enum logic [1:0] {IDLE, SETTLING, MEASURING, FINAL} state_t;

    state_t                      state;
    logic [1:0]                  trial_bit;
    logic [6:0]                  settle;
    logic [TIME_BITS-1:0]        elapsed;
    logic [COUNT_BITS-1:0]       long_count, short_count;
    logic signed [DIFF_BITS-1:0] long_sum, short_sum, balance;
    logic                        filled;

    assign filled  = (long_count >= COUNT_BITS'(GROUP_MIN))
                  && (short_count >= COUNT_BITS'(GROUP_MIN));
    assign balance = long_sum - short_sum;

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            state        <= IDLE;
            peak         <= '0;
            busy         <= 1'b0;
            done_toggle  <= 1'b0;
            flag_end     <= 1'b0;
            flag_timeout <= 1'b0;
            trial_bit    <= '0;
            settle       <= '0;
            elapsed      <= '0;
            long_count   <= '0;
            short_count  <= '0;
            long_sum     <= '0;
            short_sum    <= '0;
        end else if (start) begin
            state        <= SETTLING;
            peak         <= 4'b1000;
            trial_bit    <= 2'd3;
            settle       <= 7'(SETTLE_UPDATES - 1);
            elapsed      <= '0;
            busy         <= 1'b1;
            flag_end     <= 1'b0;
            flag_timeout <= 1'b0;
        end else if (state != IDLE && update && elapsed == TIME_BITS'(TIMEOUT_UPDATES - 1)) begin
            // time-out keeps the code in use
            state        <= IDLE;
            busy         <= 1'b0;
            flag_timeout <= 1'b1;
            done_toggle  <= ~done_toggle;
        end else if (state != IDLE) begin
            if (update) elapsed <= elapsed + 1'b1;
            case (state)
                SETTLING: begin
                    long_count  <= '0;
                    short_count <= '0;
                    long_sum    <= '0;
                    short_sum   <= '0;
                    if (update && settle == 0) state  <= MEASURING;
                    else if (update)           settle <= settle - 1'b1;
                end

                MEASURING: begin
                    long_count  <= COUNT_BITS'(accumulate(DIFF_BITS'(long_count),
                                                          $signed({1'b0, long_group})));
                    short_count <= COUNT_BITS'(accumulate(DIFF_BITS'(short_count),
                                                          $signed({1'b0, short_group})));
                    long_sum    <= accumulate(long_sum, long_diff);
                    short_sum   <= accumulate(short_sum, short_diff);
                    if (filled) begin
                        // under-equalized keeps the trial bit
                        if (balance >= 0) peak[trial_bit] <= 1'b0;
                        settle <= 7'(SETTLE_UPDATES - 1);
                        if (trial_bit == 0) begin
                            state <= FINAL;
                        end else begin
                            peak[trial_bit - 1'b1] <= 1'b1;
                            trial_bit <= trial_bit - 1'b1;
                            state     <= SETTLING;
                        end
                    end
                end

                FINAL: begin
                    if (!update) begin
                        state <= FINAL;
                    end else if (settle == 0) begin
                        state       <= IDLE;
                        busy        <= 1'b0;
                        flag_end    <= (peak == 4'd0) || (peak == 4'd15);
                        done_toggle <= ~done_toggle;
                    end else begin
                        settle <= settle - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
