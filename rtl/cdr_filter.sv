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

    // integrator: 10 integer and 8 fraction bits of the fine code
    logic [17:0]        integ, integ_next, gain;
    logic signed [5:0]  kick, kick_next, kick_size;
    logic signed [11:0] fine_sum;
    logic [9:0]         integ_code, fine_next;
    logic [7:0]         residue, residue_next;
    logic               carry, turn;

    // ------------------------------------------------------------------------
    // Gears
    // ------------------------------------------------------------------------

    assign gain      = track ? 18'(KI_TRACK)  : 18'(KI_ACQ);
    assign kick_size = track ? 6'(KICK_TRACK) : 6'(KICK_ACQ);

    // ------------------------------------------------------------------------
    // Integral and proportional paths
    // ------------------------------------------------------------------------
    // The acquisition kick is held over both clk1g cycles of an update. The
    // tracking kick lasts only the first, which halves its phase step.

    // In the tracking gear the kick is also given at every second update
    // only. The ring's supply lag and the demux add about two updates to
    // the loop, and a kick at every update left the dither near 0.037 UIpp
    // at a 0.025 % step.
    always_comb begin
        integ_next = integ;
        kick_next  = track ? 6'sd0 : kick;
        if (update) begin
            case (vote)
                2'sd1: begin
                    integ_next = (integ > INTEG_MAX - gain) ? INTEG_MAX : integ + gain;
                    kick_next  = (track && !turn) ? 6'sd0 : kick_size;
                end
                -2'sd1: begin
                    integ_next = (integ < gain) ? '0 : integ - gain;
                    kick_next  = (track && !turn) ? 6'sd0 : -kick_size;
                end
                default: kick_next = 6'sd0;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Fraction to the DAC
    // ------------------------------------------------------------------------
    // A first-order sigma-delta adds the fraction as a carry of one LSB, so
    // the ring runs at the integrator's mean code. With the integer part
    // alone, the code sits up to a whole LSB off the transmitter and the
    // one-cycle tracking kicks run one way for many updates to hold it.

    assign {carry, residue_next} = {1'b0, residue} + {1'b0, integ[7:0]};

    // the integral step reaches fine one clk1g cycle after the kick
    assign integ_code = integ[17:8];
    assign fine_sum   = $signed({2'b00, integ_code}) + 12'(kick_next) + 12'(carry);
    assign fine_next  = (fine_sum < 0)            ? 10'd0
                      : (fine_sum > 12'sd1023)    ? 10'd1023
                      :                             fine_sum[9:0];

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            turn    <= 1'b1;
            integ   <= INTEG_INIT;
            kick    <= 6'sd0;
            residue <= 8'd0;
            fine    <= INTEG_INIT[17:8];
        end else if (load) begin
            integ   <= {load_code, load_frac};
            kick    <= 6'sd0;
            residue <= 8'd0;
            fine    <= load_code;
        end else if (!loop_en) begin
            kick    <= 6'sd0;
            residue <= 8'd0;
            fine    <= integ_code;
        end else begin
            if (update) turn <= ~turn;
            integ   <= integ_next;
            kick    <= kick_next;
            residue <= residue_next;
            fine    <= fine_next;
        end
    end

endmodule
