// ============================================================================
// cdr_pd.sv  early and late votes and lock test
// ============================================================================

module cdr_pd #(
    parameter int WINDOW        = 64,
    parameter int TRANS_MIN     = 512,
    parameter int BALANCE_SHIFT = 2
) (
    input  logic              clk500,
    input  logic              rst_500_n,
    input  logic [31:0]       data32,
    input  logic [31:0]       edge32,
    output logic signed [1:0] vote,
    output logic              lock_pass,
    output logic              window_toggle
);

    localparam int SUM_BITS   = $clog2(WINDOW * 32 + 1);
    localparam int INDEX_BITS = $clog2(WINDOW);

    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [5:0] count;
        count = '0;
        for (int i = 0; i < 32; i++) count = count + {5'd0, bits[i]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Votes of one word
    // ------------------------------------------------------------------------
    // Position 0 pairs the previous word's last data and edge bits with d[0].

    logic        data_last, edge_last;
    logic [32:0] data_ext;
    logic [31:0] edge_ext, crossing, late_bits, early_bits;
    logic [5:0]  late_word, early_word, crossing_word;
    logic [5:0]  late_count, early_count, transitions;
    logic [7:0]  word_one, word_zero;

    assign data_ext   = {data32, data_last};
    assign edge_ext   = {edge32[30:0], edge_last};
    assign crossing   = data_ext[32:1] ^ data_ext[31:0];
    assign late_bits  = crossing & ~(edge_ext ^ data_ext[32:1]);
    assign early_bits = crossing & ~(edge_ext ^ data_ext[31:0]);

    assign late_word     = ones(late_bits);
    assign early_word    = ones(early_bits);
    assign crossing_word = ones(crossing);

    // The vote leaves unregistered, so the filter acts on it at the next
    // update, one update sooner than a registered vote would allow.
    always_comb begin
        if (late_word > early_word)      vote = 2'sd1;
        else if (early_word > late_word) vote = -2'sd1;
        else                             vote = 2'sd0;
    end

    // slicers 0-3 are the data phases, 4-7 the edge phases
    always_comb begin
        for (int phase = 0; phase < 4; phase++) begin
            word_one[phase]      = 1'b0;
            word_zero[phase]     = 1'b0;
            word_one[phase + 4]  = 1'b0;
            word_zero[phase + 4] = 1'b0;
            for (int cycle = 0; cycle < 8; cycle++) begin
                word_one[phase]      = word_one[phase]      |  data32[4 * cycle + phase];
                word_zero[phase]     = word_zero[phase]     | ~data32[4 * cycle + phase];
                word_one[phase + 4]  = word_one[phase + 4]  |  edge32[4 * cycle + phase];
                word_zero[phase + 4] = word_zero[phase + 4] | ~edge32[4 * cycle + phase];
            end
        end
    end

    logic [7:0] seen_one_word, seen_zero_word;

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            data_last      <= 1'b0;
            edge_last      <= 1'b0;
            late_count     <= '0;
            early_count    <= '0;
            transitions    <= '0;
            seen_one_word  <= '0;
            seen_zero_word <= '0;
        end else begin
            data_last      <= data32[31];
            edge_last      <= edge32[31];
            late_count     <= late_word;
            early_count    <= early_word;
            transitions    <= crossing_word;
            seen_one_word  <= word_one;
            seen_zero_word <= word_zero;
        end
    end

    // ------------------------------------------------------------------------
    // Lock test over a window of updates
    // ------------------------------------------------------------------------

    logic [INDEX_BITS-1:0] word_index;
    logic [SUM_BITS-1:0]   trans_sum, late_sum, early_sum;
    logic [SUM_BITS-1:0]   trans_total, late_total, early_total, imbalance;
    logic [7:0]            seen_one, seen_zero, one_total, zero_total;
    logic                  pass;

    assign trans_total = trans_sum + SUM_BITS'(transitions);
    assign late_total  = late_sum  + SUM_BITS'(late_count);
    assign early_total = early_sum + SUM_BITS'(early_count);
    assign one_total   = seen_one  | seen_one_word;
    assign zero_total  = seen_zero | seen_zero_word;
    assign imbalance   = (late_total > early_total) ? late_total - early_total
                                                    : early_total - late_total;

    assign pass = (trans_total >= SUM_BITS'(TRANS_MIN))
               && (imbalance <= (trans_total >> BALANCE_SHIFT))
               && (&one_total) && (&zero_total);

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            word_index    <= '0;
            trans_sum     <= '0;
            late_sum      <= '0;
            early_sum     <= '0;
            seen_one      <= '0;
            seen_zero     <= '0;
            lock_pass     <= 1'b0;
            window_toggle <= 1'b0;
        end else if (word_index == INDEX_BITS'(WINDOW - 1)) begin
            word_index    <= '0;
            trans_sum     <= '0;
            late_sum      <= '0;
            early_sum     <= '0;
            seen_one      <= '0;
            seen_zero     <= '0;
            lock_pass     <= pass;
            window_toggle <= ~window_toggle;
        end else begin
            word_index    <= word_index + 1'b1;
            trans_sum     <= trans_total;
            late_sum      <= late_total;
            early_sum     <= early_total;
            seen_one      <= one_total;
            seen_zero     <= zero_total;
        end
    end

endmodule
