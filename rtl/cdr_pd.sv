// ============================================================================
// cdr_pd.sv  early and late votes and lock test
// ============================================================================

module cdr_pd #(
    parameter int WINDOW        = 64,
    parameter int TRANS_MIN     = 512,
    parameter int BALANCE_SHIFT = 2
) (
    input  logic              clk1g,
    input  logic              rst_1g_n,
    input  logic              update,
    input  logic [15:0]       data16,
    input  logic [15:0]       edge16,
    output logic signed [1:0] vote,
    output logic              lock_pass,
    output logic              window_toggle
);

    localparam int SUM_BITS   = $clog2(WINDOW * 32 + 1);
    localparam int INDEX_BITS = $clog2(WINDOW);

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++) count = count + {4'd0, bits[i]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Transitions of one half
    // ------------------------------------------------------------------------
    // The transition bits are formed on the demux inputs, so the popcounts
    // below start from registers of their own. Position 0 pairs the previous
    // half's last data and edge bits with d[0].

    logic        data_last, edge_last;
    logic [16:0] data_ext;
    logic [15:0] edge_ext, crossing_in, late_in, early_in;
    logic [7:0]  one_in, zero_in;

    assign data_ext    = {data16, data_last};
    assign edge_ext    = {edge16[14:0], edge_last};
    assign crossing_in = data_ext[16:1] ^ data_ext[15:0];
    assign late_in     = crossing_in & ~(edge_ext ^ data_ext[16:1]);
    assign early_in    = crossing_in & ~(edge_ext ^ data_ext[15:0]);

    // slicers 0-3 are the data phases, 4-7 the edge phases
    always_comb begin
        for (int phase = 0; phase < 4; phase++) begin
            one_in[phase]      = 1'b0;
            zero_in[phase]     = 1'b0;
            one_in[phase + 4]  = 1'b0;
            zero_in[phase + 4] = 1'b0;
            for (int cycle = 0; cycle < 4; cycle++) begin
                one_in[phase]      = one_in[phase]      |  data16[4 * cycle + phase];
                zero_in[phase]     = zero_in[phase]     | ~data16[4 * cycle + phase];
                one_in[phase + 4]  = one_in[phase + 4]  |  edge16[4 * cycle + phase];
                zero_in[phase + 4] = zero_in[phase + 4] | ~edge16[4 * cycle + phase];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Counts of one half
    // ------------------------------------------------------------------------

    logic [15:0] crossing_bits, late_bits, early_bits;
    logic [4:0]  late_count, early_count, crossing_count;
    logic [4:0]  late_older, early_older, crossing_older;
    logic [7:0]  seen_one_bits, seen_zero_bits, seen_one_half, seen_zero_half;
    logic [7:0]  seen_one_older, seen_zero_older;

    // overwritten by every half
    always_ff @(posedge clk1g) begin
        data_last      <= data16[15];
        edge_last      <= edge16[15];
        crossing_bits  <= crossing_in;
        late_bits      <= late_in;
        early_bits     <= early_in;
        seen_one_bits  <= one_in;
        seen_zero_bits <= zero_in;

        late_count     <= ones(late_bits);
        early_count    <= ones(early_bits);
        crossing_count <= ones(crossing_bits);
        seen_one_half  <= seen_one_bits;
        seen_zero_half <= seen_zero_bits;
        if (!update) begin
            late_older      <= late_count;
            early_older     <= early_count;
            crossing_older  <= crossing_count;
            seen_one_older  <= seen_one_half;
            seen_zero_older <= seen_zero_half;
        end
    end

    // ------------------------------------------------------------------------
    // Vote of one word
    // ------------------------------------------------------------------------
    // While update is high the counts are the newer half's, and the vote of
    // the whole word adds them to the older half's.

    logic [5:0] late_word, early_word, crossing_word;

    assign late_word     = {1'b0, late_older}     + {1'b0, late_count};
    assign early_word    = {1'b0, early_older}    + {1'b0, early_count};
    assign crossing_word = {1'b0, crossing_older} + {1'b0, crossing_count};

    // The vote leaves unregistered, so the filter acts on it at the end of
    // this update cycle, one update sooner than a registered vote would allow.
    always_comb begin
        if (late_word > early_word)      vote = 2'sd1;
        else if (early_word > late_word) vote = -2'sd1;
        else                             vote = 2'sd0;
    end

    logic [5:0] late_total_word, early_total_word, crossing_total_word;
    logic [7:0] seen_one_word, seen_zero_word;
    logic       word_ready;

    always_ff @(posedge clk1g) begin
        if (update) begin
            late_total_word     <= late_word;
            early_total_word    <= early_word;
            crossing_total_word <= crossing_word;
            seen_one_word       <= seen_one_older  | seen_one_half;
            seen_zero_word      <= seen_zero_older | seen_zero_half;
        end
    end

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) word_ready <= 1'b0;
        else           word_ready <= update;
    end

    // ------------------------------------------------------------------------
    // Lock test over a window of words
    // ------------------------------------------------------------------------
    // The window's totals are judged over the two cycles after its last word.

    logic [INDEX_BITS-1:0] word_index;
    logic [SUM_BITS-1:0]   trans_sum, late_sum, early_sum;
    logic [SUM_BITS-1:0]   trans_total, late_total, early_total;
    logic [SUM_BITS-1:0]   trans_window, late_window, early_window, imbalance;
    logic [7:0]            seen_one, seen_zero;
    logic                  both_window, enough, judging, deciding;

    assign trans_total = trans_sum + SUM_BITS'(crossing_total_word);
    assign late_total  = late_sum  + SUM_BITS'(late_total_word);
    assign early_total = early_sum + SUM_BITS'(early_total_word);

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            word_index    <= '0;
            trans_sum     <= '0;
            late_sum      <= '0;
            early_sum     <= '0;
            seen_one      <= '0;
            seen_zero     <= '0;
            trans_window  <= '0;
            late_window   <= '0;
            early_window  <= '0;
            both_window   <= 1'b0;
            enough        <= 1'b0;
            imbalance     <= '0;
            deciding      <= 1'b0;
            judging       <= 1'b0;
            lock_pass     <= 1'b0;
            window_toggle <= 1'b0;
        end else begin
            judging <= 1'b0;

            if (word_ready && word_index == INDEX_BITS'(WINDOW - 1)) begin
                word_index   <= '0;
                trans_sum    <= '0;
                late_sum     <= '0;
                early_sum    <= '0;
                seen_one     <= '0;
                seen_zero    <= '0;
                trans_window <= trans_total;
                late_window  <= late_total;
                early_window <= early_total;
                both_window  <= (&(seen_one | seen_one_word)) && (&(seen_zero | seen_zero_word));
                judging      <= 1'b1;
            end else if (word_ready) begin
                word_index <= word_index + 1'b1;
                trans_sum  <= trans_total;
                late_sum   <= late_total;
                early_sum  <= early_total;
                seen_one   <= seen_one  | seen_one_word;
                seen_zero  <= seen_zero | seen_zero_word;
            end

            // judged while the next word is counted
            if (judging) begin
                imbalance <= (late_window > early_window) ? late_window - early_window
                                                          : early_window - late_window;
                enough    <= trans_window >= SUM_BITS'(TRANS_MIN);
                deciding  <= 1'b1;
            end

            if (deciding) begin
                deciding      <= 1'b0;
                lock_pass     <= enough && both_window
                              && (imbalance <= (trans_window >> BALANCE_SHIFT));
                window_toggle <= ~window_toggle;
            end
        end
    end

endmodule
