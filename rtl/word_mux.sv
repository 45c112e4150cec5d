// ============================================================================
// word_mux.sv  two clk1g words into one 32-bit word on clk500
// ============================================================================

module word_mux (
    input  logic        clk1g,
    input  logic        rst_1g_n,
    input  logic [15:0] data16,
    input  logic [15:0] edge16,
    output logic        clk500,
    output logic        rst_500_n,
    output logic        update,
    output logic [31:0] data32,
    output logic [31:0] edge32
);

    logic [15:0] data_older, edge_older;
    logic [31:0] data_pair, edge_pair;

    // ------------------------------------------------------------------------
    // Divider and update strobe
    // ------------------------------------------------------------------------
    // update is a copy of clk500 kept off the clock net. It is high in the
    // first clk1g cycle of every clk500 period.

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            clk500 <= 1'b0;
            update <= 1'b0;
        end else begin
            clk500 <= ~clk500;
            update <= ~update;
        end
    end

    reset_sync u_reset_500 (
        .clk         (clk500),
        .rst_n_async (rst_1g_n),
        .rst_n       (rst_500_n)
    );

    // ------------------------------------------------------------------------
    // Word pairing
    // ------------------------------------------------------------------------
    // The pair changes only on the clk1g edges that lower clk500, so clk500
    // captures it half a period after its last change.

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            data_older <= '0;
            edge_older <= '0;
            data_pair  <= '0;
            edge_pair  <= '0;
        end else if (!update) begin
            data_older <= data16;
            edge_older <= edge16;
        end else begin
            data_pair  <= {data16, data_older};
            edge_pair  <= {edge16, edge_older};
        end
    end

    always_ff @(posedge clk500 or negedge rst_500_n) begin
        if (!rst_500_n) begin
            data32 <= '0;
            edge32 <= '0;
        end else begin
            data32 <= data_pair;
            edge32 <= edge_pair;
        end
    end

endmodule
