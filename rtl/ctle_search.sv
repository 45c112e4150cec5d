// ============================================================================
// ctle_search.sv  peaking code search on run-length edge groups
// ============================================================================

module ctle_search #(
    parameter int SETTLE_UPDATES  = 64,
    parameter int GROUP_MIN       = 256,
    parameter int TIMEOUT_UPDATES = 3800
) (
    input  logic        clk500,
    input  logic        rst_500_n,
    input  logic        start,
    input  logic [31:0] data32,
    input  logic [31:0] edge32,
    output logic [3:0]  peak,
    output logic        busy,
    output logic        done_toggle,
    output logic        flag_end,
    output logic        flag_timeout
);

    localparam int COUNT_BITS = $clog2(TIMEOUT_UPDATES * 32 + 1);
    localparam int DIFF_BITS  = COUNT_BITS + 2;
    localparam int TIME_BITS  = $clog2(TIMEOUT_UPDATES + 1);

    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [5:0] count;
        count = '0;
        for (int i = 0; i < 32; i++) count = count + {5'd0, bits[i]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Edge groups of one word
    // ------------------------------------------------------------------------
    // Transition k lies between data_ext[k+1] and data_ext[k+2]. It follows a
    // run of two or more when data_ext[k] equals data_ext[k+1].

    logic [1:0]        data_last;
    logic              edge_last;
    logic [33:0]       data_ext;
    logic [31:0]       edge_ext, crossing, late_bits, early_bits, after_run;
    logic [5:0]        long_trans, short_trans;
    logic signed [6:0] long_diff, short_diff;

    assign data_ext   = {data32, data_last};
    assign edge_ext   = {edge32[30:0], edge_last};
    assign crossing   = data_ext[33:2] ^ data_ext[32:1];
    assign late_bits  = crossing & ~(edge_ext ^ data_ext[33:2]);
    assign early_bits = crossing & ~(edge_ext ^ data_ext[32:1]);
    assign after_run  = ~(data_ext[32:1] ^ data_ext[31:0]);

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            data_last   <= '0;
            edge_last   <= 1'b0;
            long_trans  <= '0;
            short_trans <= '0;
            long_diff   <= '0;
            short_diff  <= '0;
        end else begin
            data_last   <= data32[31:30];
            edge_last   <= edge32[31];
            long_trans  <= ones(crossing & after_run);
            short_trans <= ones(crossing & ~after_run);
            long_diff   <= $signed({1'b0, ones(late_bits & after_run)})
                         - $signed({1'b0, ones(early_bits & after_run)});
            short_diff  <= $signed({1'b0, ones(late_bits & ~after_run)})
                         - $signed({1'b0, ones(early_bits & ~after_run)});
        end
    end

    // ------------------------------------------------------------------------
    // Binary search, MSB first
    // ------------------------------------------------------------------------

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

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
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
        end else if (state != IDLE && elapsed == TIME_BITS'(TIMEOUT_UPDATES - 1)) begin
            // time-out keeps the code in use
            state        <= IDLE;
            busy         <= 1'b0;
            flag_timeout <= 1'b1;
            done_toggle  <= ~done_toggle;
        end else if (state != IDLE) begin
            elapsed <= elapsed + 1'b1;
            case (state)
                SETTLING: begin
                    long_count  <= '0;
                    short_count <= '0;
                    long_sum    <= '0;
                    short_sum   <= '0;
                    if (settle == 0) state <= MEASURING;
                    else             settle <= settle - 1'b1;
                end

                MEASURING: begin
                    long_count  <= long_count  + COUNT_BITS'(long_trans);
                    short_count <= short_count + COUNT_BITS'(short_trans);
                    long_sum    <= long_sum    + DIFF_BITS'(long_diff);
                    short_sum   <= short_sum   + DIFF_BITS'(short_diff);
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
                    if (settle == 0) begin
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
