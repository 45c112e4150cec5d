// ============================================================================
// lane_loop.sv  phase loop of the transistor lane for d_cosim
// ============================================================================

// BAND_INIT is read by the lane bench, which drives band from it
/* verilator lint_off UNUSEDPARAM */
module lane_loop #(
    parameter int BAND_INIT  = 8,
    parameter int INTEG_INIT = 65664,
    parameter int TRACK      = 1
) (
    input  logic        clk1g,
    input  logic [15:0] data16,
    input  logic [15:0] edge16,
    output logic [9:0]  fine_out
);
/* verilator lint_on UNUSEDPARAM */

    // integer parameters so that -G takes plain decimals
    localparam logic [17:0] INTEG_START = 18'(INTEG_INIT);
    localparam logic        TRACK_GEAR  = TRACK != 0;

    // ------------------------------------------------------------------------
    // Power-on reset
    // ------------------------------------------------------------------------
    // This wrapper has no reset pin. The reset falls at the first clk1g edge
    // and rises four clk1g cycles later. fine_out shows the trained code
    // until then.

    // the start values are the reset here
    /* verilator lint_off PROCASSINIT */
    logic [2:0] por_count = 3'd0;
    logic       rst_1g_n  = 1'b1;

    always_ff @(posedge clk1g) begin
        if (por_count != 3'd4) por_count <= por_count + 1'b1;
        rst_1g_n <= por_count == 3'd4;
    end
    /* verilator lint_on PROCASSINIT */

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------

    logic              update;
    logic signed [1:0] vote;
    logic [9:0]        fine;

    // the lane takes no word and runs no lock test
    /* verilator lint_off PINCONNECTEMPTY */
    word_mux u_word_mux (
        .clk1g     (clk1g),
        .rst_1g_n  (rst_1g_n),
        .data16    (data16),
        .edge16    (edge16),
        .update    (update),
        .data_half (),
        .edge_half (),
        .data32    (),
        .word_clk  ()
    );

    cdr_pd u_cdr_pd (
        .clk1g         (clk1g),
        .rst_1g_n      (rst_1g_n),
        .update        (update),
        .data16        (data16),
        .edge16        (edge16),
        .vote          (vote),
        .lock_pass     (),
        .window_toggle ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    cdr_filter #(
        .INTEG_INIT (INTEG_START)
    ) u_cdr_filter (
        .clk1g     (clk1g),
        .rst_1g_n  (rst_1g_n),
        .update    (update),
        .vote      (vote),
        .loop_en   (1'b1),
        .track     (TRACK_GEAR),
        .load      (1'b0),
        .load_code (INTEG_START[17:8]),
        .load_frac (INTEG_START[7:0]),
        .fine      (fine)
    );

    assign fine_out = (rst_1g_n && por_count == 3'd4) ? fine : INTEG_START[17:8];

endmodule
