// ============================================================================
// word_mux.sv  demux halves, update strobe and the 32-bit word on clk1g
// ============================================================================

module word_mux (
    input  logic        clk1g,
    input  logic        rst_1g_n,
    input  logic [15:0] data16,
    input  logic [15:0] edge16,
    output logic        update,
    output logic [15:0] data_half,
    output logic [15:0] edge_half,
    output logic [31:0] data32,
    output logic        word_clk
);

    logic [15:0] data_older;

    // ------------------------------------------------------------------------
    // Update strobe
    // ------------------------------------------------------------------------
    // update is high in every second clk1g cycle. data_half holds the older
    // half of a word while it is high and the newer half while it is low.

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) update <= 1'b0;
        else           update <= ~update;
    end

    // ------------------------------------------------------------------------
    // Demux inputs
    // ------------------------------------------------------------------------
    // Plain data registers: every half is overwritten by the next one.

    always_ff @(posedge clk1g) begin
        data_half <= data16;
        edge_half <= edge16;
        if (update) data_older <= data_half;
    end

    // ------------------------------------------------------------------------
    // Received word
    // ------------------------------------------------------------------------
    // The word is loaded on the edge that raises update and word_clk rises one
    // clk1g period later, so the consumer sees 1 ns of setup and of hold.

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            data32   <= '0;
            word_clk <= 1'b0;
        end else begin
            if (!update) data32 <= {data_half, data_older};
            word_clk <= update;
        end
    end

endmodule
