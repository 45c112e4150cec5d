// ============================================================================
// prbs7_check.sv  self-synchronising PRBS7 checker with error count
// ============================================================================

module prbs7_check #(
    parameter int SYNC_WORDS = 4
) (
    input  logic        clk1g,
    input  logic        rst_1g_n,
    input  logic        enable,
    input  logic [15:0] data_half,
    output logic [15:0] errors,
    output logic        synced
);

    localparam int SYNC_HALVES = 2 * SYNC_WORDS;

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++) count = count + {3'd0, bits[i]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Prediction from the received bits
    // ------------------------------------------------------------------------
    // x^7 + x^6 + 1: every bit is the sum of the bits 6 and 7 before it. A
    // single wrong bit is therefore counted three times.

    logic [6:0]  history;
    logic [16:0] data_ext;
    logic [15:0] wrong;
    logic [3:0]  low_errors, high_errors;
    logic [3:0]  clean_halves;
    logic [16:0] errors_sum;

    assign data_ext = {data_half[9:0], history};
    assign wrong    = data_half ^ data_ext[15:0] ^ data_ext[16:1];

    // overwritten by every half, counted in two bytes
    always_ff @(posedge clk1g) begin
        history     <= data_half[15:9];
        low_errors  <= ones(wrong[7:0]);
        high_errors <= ones(wrong[15:8]);
    end

    // ------------------------------------------------------------------------
    // Lock to the sequence and count
    // ------------------------------------------------------------------------

    // The two byte counts are added to the low six bits, and the ten above
    // take a carry, so no carry runs all sixteen bits in one cycle.
    logic [6:0] errors_low;

    assign errors_low = {1'b0, errors[5:0]} + {3'd0, low_errors} + {3'd0, high_errors};
    assign errors_sum = errors_low[6] ? {11'(arith::plus_one({6'd0, errors[15:6]})), errors_low[5:0]}
                                      : {1'b0, errors[15:6], errors_low[5:0]};

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            clean_halves <= '0;
            synced       <= 1'b0;
            errors       <= '0;
        end else if (!enable) begin
            clean_halves <= '0;
            synced       <= 1'b0;
        end else if (!synced) begin
            if (low_errors != 0 || high_errors != 0)          clean_halves <= '0;
            else if (clean_halves == 4'(SYNC_HALVES - 1))     synced       <= 1'b1;
            else                                              clean_halves <= clean_halves + 1'b1;
        end else begin
            errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
        end
    end

endmodule
