// ============================================================================
// sync_bus.sv  bus mirror through a toggle handshake
// ============================================================================

module sync_bus #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic [WIDTH-1:0] hold;
    logic             request, request_seen;
    logic             acknowledge, acknowledge_seen;

    // ------------------------------------------------------------------------
    // Source side
    // ------------------------------------------------------------------------
    // hold is loaded only when the last request has been answered, so it is
    // stable for the two destination flops before it is captured there.

    sync_bit u_acknowledge_sync (
        .clk      (src_clk),
        .rst_n    (src_rst_n),
        .in_async (acknowledge),
        .out      (acknowledge_seen)
    );

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            hold    <= '0;
            request <= 1'b0;
        end else if (acknowledge_seen == request) begin
            hold    <= src_data;
            request <= ~request;
        end
    end

    // ------------------------------------------------------------------------
    // Destination side
    // ------------------------------------------------------------------------

    sync_bit u_request_sync (
        .clk      (dst_clk),
        .rst_n    (dst_rst_n),
        .in_async (request),
        .out      (request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_data    <= '0;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            dst_data    <= hold;
            acknowledge <= request_seen;
        end
    end

endmodule
