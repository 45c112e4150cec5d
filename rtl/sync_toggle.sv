// ============================================================================
// sync_toggle.sv  toggle synchroniser giving one pulse per toggle
// ============================================================================

module sync_toggle (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle_async,
    output logic pulse
);

    logic [2:0] stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stage <= '0;
        else        stage <= {stage[1:0], toggle_async};
    end

    assign pulse = stage[2] ^ stage[1];

endmodule
