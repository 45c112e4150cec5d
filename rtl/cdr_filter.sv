// ============================================================================
// cdr_filter.sv  bang-bang loop filter driving the fine code
// ============================================================================

module cdr_filter #(
    parameter int          KICK_ACQ   = 6,
    parameter int          KICK_TRACK = 1,
    parameter int          KI_ACQ     = 64,
    parameter int          KI_TRACK   = 1,
    parameter logic [17:0] INTEG_INIT = 18'h10080
) (
    input  logic              clk1g,
    input  logic              rst_1g_n,
    input  logic              update,
    input  logic signed [1:0] vote,
    input  logic              loop_en,
    input  logic              track,
    input  logic              load,
    input  logic [9:0]        load_code,
    input  logic [7:0]        load_frac,
    output logic [9:0]        fine
);

    localparam logic [17:0] INTEG_MAX = '1;

    // the integral gains move the fraction only
    if (KI_ACQ < 1 || KI_ACQ > 255 || KI_TRACK < 1 || KI_TRACK > 255) begin : gen_gain_check
        $error("cdr_filter: integral gains must lie in 1..255");
    end

    // integrator: 10 integer and 8 fraction bits of the fine code
    logic [17:0]        integ, integ_up, integ_down, integ_next;
    logic signed [5:0]  kick, kick_up, kick_down, kick_hold, kick_next, kick_size;
    logic [9:0]         integ_code, code_plus, code_minus;
    logic [9:0]         fine_up, fine_down, fine_zero, fine_hold, fine_next;
    logic [8:0]         frac_up, frac_down;
    logic [7:0]         gain, residue, residue_next;
    logic               carry, carry_next, turn, gated;

    // ------------------------------------------------------------------------
    // Gears
    // ------------------------------------------------------------------------

    assign gain      = track ? 8'(KI_TRACK)   : 8'(KI_ACQ);
    assign kick_size = track ? 6'(KICK_TRACK) : 6'(KICK_ACQ);

    // ------------------------------------------------------------------------
    // Fraction to the DAC
    // ------------------------------------------------------------------------
    // A first-order sigma-delta adds the fraction as a carry of one LSB, so
    // the ring runs at the integrator's mean code. With the integer part
    // alone, the code sits up to a whole LSB off the transmitter and the
    // one-cycle tracking kicks run one way for many updates to hold it.

    // The carry is registered and reaches fine one clk1g cycle after its
    // sum, which keeps the fraction's adder out of the path into fine.
    assign {carry_next, residue_next} = {1'b0, residue} + {1'b0, integ[7:0]};
    assign integ_code                 = integ[17:8];

    // ------------------------------------------------------------------------
    // Integral and proportional paths
    // ------------------------------------------------------------------------
    // The acquisition kick is held over both clk1g cycles of an update. The
    // tracking kick lasts only the first, which halves its phase step.

    // In the tracking gear the kick is also given at every second update
    // only. The ring's supply lag and the demux add about two updates to
    // the loop, and a kick at every update left the dither near 0.037 UIpp
    // at a 0.025 % step.
    assign gated      = track && !turn;
    assign kick_up    = gated ? 6'sd0 : kick_size;
    assign kick_down  = gated ? 6'sd0 : -kick_size;
    assign kick_hold  = track ? 6'sd0 : kick;
    // Integral steps split at the binary point: the fraction takes the gain,
    // and its carry or borrow selects a code already moved by one, so no
    // carry runs through all 18 bits in the cycle.
    assign code_plus  = 10'(arith::plus_one(16'(integ_code)));
    assign code_minus = 10'(arith::minus_one(16'(integ_code)));
    assign frac_up    = {1'b0, integ[7:0]} + {1'b0, gain};
    assign frac_down  = {1'b0, integ[7:0]} - {1'b0, gain};
    assign integ_up   = !frac_up[8]         ? {integ_code, frac_up[7:0]}
                      : (&integ_code)       ? INTEG_MAX
                      :                       {code_plus, frac_up[7:0]};
    assign integ_down = !frac_down[8]       ? {integ_code, frac_down[7:0]}
                      : (integ_code == '0)  ? '0
                      :                       {code_minus, frac_down[7:0]};

    // The integral step reaches fine one clk1g cycle after the kick. The
    // step is added to the low five bits, and the high five take -1, 0 or
    // +1 from that sum, clamped at 0 and 1023.
    function automatic logic [9:0] clamp(input logic [9:0] code, input logic signed [5:0] step,
                                         input logic add);
        logic signed [7:0] low;
        logic [4:0]        high;
        low  = $signed({3'b000, code[4:0]}) + 8'(step) + 8'({7'd0, add});
        high = code[9:5];
        if (low < 0)
            return (high == '0) ? 10'd0 : {5'(arith::minus_one(16'(high))), low[4:0]};
        else if (low > 8'sd31)
            return (&high) ? 10'd1023 : {5'(arith::plus_one(16'(high))), low[4:0]};
        else
            return {high, low[4:0]};
    endfunction

    assign fine_up   = clamp(integ_code, kick_up, carry);
    assign fine_down = clamp(integ_code, kick_down, carry);
    assign fine_zero = clamp(integ_code, 6'sd0, carry);
    assign fine_hold = clamp(integ_code, kick_hold, carry);

    // The vote arrives late in the cycle from the phase detector's adders,
    // so it only selects among sums made from registers.
    always_comb begin
        integ_next = integ;
        kick_next  = kick_hold;
        fine_next  = fine_hold;
        if (update) begin
            case (vote)
                2'sd1: begin
                    integ_next = integ_up;
                    kick_next  = kick_up;
                    fine_next  = fine_up;
                end
                -2'sd1: begin
                    integ_next = integ_down;
                    kick_next  = kick_down;
                    fine_next  = fine_down;
                end
                default: begin
                    kick_next = 6'sd0;
                    fine_next = fine_zero;
                end
            endcase
        end
    end

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            turn    <= 1'b1;
            integ   <= INTEG_INIT;
            kick    <= 6'sd0;
            residue <= 8'd0;
            carry   <= 1'b0;
            fine    <= INTEG_INIT[17:8];
        end else if (load) begin
            integ   <= {load_code, load_frac};
            kick    <= 6'sd0;
            residue <= 8'd0;
            carry   <= 1'b0;
            fine    <= load_code;
        end else if (!loop_en) begin
            kick    <= 6'sd0;
            residue <= 8'd0;
            carry   <= 1'b0;
            fine    <= integ_code;
        end else begin
            if (update) turn <= ~turn;
            integ   <= integ_next;
            kick    <= kick_next;
            residue <= residue_next;
            carry   <= carry_next;
            fine    <= fine_next;
        end
    end

endmodule
