// ============================================================================
// sync_bit.sv  two-flop synchroniser for levels and Gray counts
// ============================================================================

module sync_bit #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in_async,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= '0;
            out   <= '0;
        end else begin
            stage <= in_async;
            out   <= stage;
        end
    end

endmodule
