// ============================================================================
// prbs7_check.sv  self-synchronising PRBS7 checker with error count
// ============================================================================

module prbs7_check #(
    parameter int SYNC_WORDS = 4
) (
    input  logic        clk500,
    input  logic        rst_500_n,
    input  logic        enable,
    input  logic [31:0] data32,
    output logic [15:0] errors,
    output logic        synced
);

    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [5:0] count;
        count = '0;
        for (int i = 0; i < 32; i++) count = count + {5'd0, bits[i]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Prediction from the received bits
    // ------------------------------------------------------------------------
    // x^7 + x^6 + 1: every bit is the sum of the bits 6 and 7 before it. A
    // single wrong bit is therefore counted three times.

    logic [6:0]  history;
    logic [32:0] data_ext;
    logic [31:0] wrong;
    logic [5:0]  word_errors;
    logic [2:0]  clean_words;
    logic [16:0] errors_sum;

    assign data_ext = {data32[25:0], history};
    assign wrong    = data32 ^ data_ext[31:0] ^ data_ext[32:1];

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            history     <= '0;
            word_errors <= '0;
        end else begin
            history     <= data32[31:25];
            word_errors <= ones(wrong);
        end
    end

    // ------------------------------------------------------------------------
    // Lock to the sequence and count
    // ------------------------------------------------------------------------

    assign errors_sum = {1'b0, errors} + {11'd0, word_errors};

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            clean_words <= '0;
            synced      <= 1'b0;
            errors      <= '0;
        end else if (!enable) begin
            clean_words <= '0;
            synced      <= 1'b0;
        end else if (!synced) begin
            if (word_errors != 0)                           clean_words <= '0;
            else if (clean_words == 3'(SYNC_WORDS - 1))     synced      <= 1'b1;
            else                                            clean_words <= clean_words + 1'b1;
        end else begin
            errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
        end
    end

endmodule
