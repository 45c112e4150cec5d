// ============================================================================
// freq_acq.sv  band and fine code search by clk1g counts
// ============================================================================

module freq_acq #(
    parameter int BAND_WINDOW  = 256,
    parameter int SLOPE_WINDOW = 256,
    parameter int SHORT_WINDOW = 1024,
    parameter int LONG_WINDOW  = 2048,
    parameter int SETTLE       = 16,
    parameter int FINE_LOW     = 256,
    parameter int FINE_HIGH    = 768,
    parameter int END_MARGIN   = 16,
    parameter int MAX_MOVES    = 3,
    parameter int COUNT_LIMIT  = 4
) (
    input  logic       refclk,
    input  logic       rst_ref_n,
    input  logic       clk1g,
    input  logic       rst_1g_n,
    input  logic       start,
    input  logic       reload,
    output logic [3:0] band,
    output logic [9:0] code,
    output logic       load_toggle,
    output logic       done,
    output logic       fail,
    output logic [2:0] fail_code
);

    localparam logic [2:0] FAIL_BAND  = 3'd1;
    localparam logic [2:0] FAIL_SLOPE = 3'd2;
    localparam logic [2:0] FAIL_COUNT = 3'd3;

    localparam int ERROR_MAX = 2047;
    localparam int DIV_BITS  = 21;
    localparam int SPAN      = FINE_HIGH - FINE_LOW;

    // ------------------------------------------------------------------------
    // clk1g cycle count, Gray coded into refclk
    // ------------------------------------------------------------------------

    logic [15:0] cycles, cycles_gray, gray_seen, count_now;

    always_ff @(posedge clk1g or negedge rst_1g_n) begin
        if (!rst_1g_n) begin
            cycles      <= '0;
            cycles_gray <= '0;
        end else begin
            cycles      <= cycles + 1'b1;
            cycles_gray <= cycles ^ (cycles >> 1);
        end
    end

    sync_bit #(.WIDTH(16)) u_count_sync (
        .clk      (refclk),
        .rst_n    (rst_ref_n),
        .in_async (cycles_gray),
        .out      (gray_seen)
    );

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        logic [15:0] binary;
        binary[15] = gray[15];
        for (int i = 14; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign count_now = gray_to_binary(gray_seen);

    // ------------------------------------------------------------------------
    // Search state
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE, LOAD, SETTLING, COUNTING, DECIDE, SCALE, DIVIDE, APPLY, FINISH
    } state_t;

    typedef enum logic [2:0] {
        BAND_SEARCH, SLOPE_LOW, SLOPE_HIGH, REFINE_SHORT, REFINE_LONG
    } phase_t;

    state_t state;
    phase_t phase;

    logic [11:0]         timer;
    logic [1:0]          band_bit, moves;
    logic [15:0]         count_start, measured, count_low, error_count;
    logic [11:0]         slope;
    logic [11:0]         window, scale;
    logic signed [16:0]  error_raw;
    logic signed [12:0]  error;
    logic [11:0]         error_magnitude, magnitude;
    logic [DIV_BITS-1:0] quotient;
    logic [11:0]         remainder;
    logic [12:0]         partial;
    logic [4:0]          div_step;
    logic                negative;
    logic signed [12:0]  correction;
    logic signed [13:0]  code_calc, code_sum;
    logic [9:0]          code_clamped;
    logic [3:0]          band_kept;

    // window of each phase and its correction scale, SPAN x 256 / window
    always_comb begin
        case (phase)
            BAND_SEARCH:  begin window = 12'(BAND_WINDOW);  scale = 12'(SPAN); end
            SLOPE_LOW,
            SLOPE_HIGH:   begin window = 12'(SLOPE_WINDOW); scale = 12'(SPAN * 256 / SLOPE_WINDOW); end
            REFINE_SHORT: begin window = 12'(SHORT_WINDOW); scale = 12'(SPAN * 256 / SHORT_WINDOW); end
            default:      begin window = 12'(LONG_WINDOW);  scale = 12'(SPAN * 256 / LONG_WINDOW); end
        endcase
    end

    // ------------------------------------------------------------------------
    // Count error and code arithmetic
    // ------------------------------------------------------------------------
    // The target is two clk1g cycles a refclk cycle. The slope step corrects
    // from its low count, the refinements from their own.

    assign error_count = (phase == SLOPE_HIGH) ? count_low : measured;

    always_comb begin
        error_raw = $signed({4'd0, window, 1'b0}) - $signed({1'b0, error_count});
        if (error_raw > 17'(ERROR_MAX))       error = 13'(ERROR_MAX);
        else if (error_raw < -17'(ERROR_MAX)) error = -13'(ERROR_MAX);
        else                                  error = 13'(error_raw);
        error_magnitude = (error < 0) ? 12'(-error) : 12'(error);
    end

    assign band_kept = (measured <= {3'd0, window, 1'b0}) ? band
                                                          : band & ~(4'd1 << band_bit);

    assign partial    = {remainder, quotient[DIV_BITS-1]};
    assign correction = (quotient > DIV_BITS'(ERROR_MAX))
                      ? (negative ? -13'(ERROR_MAX) : 13'(ERROR_MAX))
                      : (negative ? -$signed({2'b00, quotient[10:0]})
                                  :  $signed({2'b00, quotient[10:0]}));
    assign code_calc  = 14'(FINE_LOW) + 14'(correction);
    assign code_sum   = $signed({4'd0, code}) + 14'(correction);

    assign code_clamped = (code_sum < 0)              ? 10'd0
                        : (code_sum > 14'sd1023)      ? 10'd1023
                        :                               code_sum[9:0];

    // A code that can't move the band is held inside the end margins and
    // left to the refinement, whose last count decides.
    function automatic logic [9:0] margin_code(input logic signed [13:0] value);
        if (value < 14'(END_MARGIN))             return 10'(END_MARGIN);
        else if (value > 14'(1023 - END_MARGIN)) return 10'(1023 - END_MARGIN);
        else                                     return value[9:0];
    endfunction

    function automatic logic at_end(input logic [9:0] value);
        return value < 10'(END_MARGIN) || value > 10'(1023 - END_MARGIN);
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every trial changes band or code, sends the code one cycle later, waits
    // SETTLE refclk cycles and counts clk1g over the phase's window.

    always_ff @(posedge refclk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state       <= IDLE;
            phase       <= BAND_SEARCH;
            band        <= 4'd8;
            code        <= 10'(FINE_LOW);
            load_toggle <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fail_code   <= '0;
            timer       <= '0;
            band_bit    <= '0;
            moves       <= '0;
            count_start <= '0;
            measured    <= '0;
            count_low   <= '0;
            slope       <= '0;
            quotient    <= '0;
            remainder   <= '0;
            div_step    <= '0;
            negative    <= 1'b0;
            magnitude   <= '0;
        end else if (start) begin
            // a start restarts the search from any state
            phase     <= BAND_SEARCH;
            band      <= 4'd8;
            band_bit  <= 2'd3;
            code      <= 10'(FINE_LOW);
            moves     <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_code <= '0;
            state     <= LOAD;
        end else begin
            case (state)
                IDLE: begin
                    if (reload) load_toggle <= ~load_toggle;
                end

                LOAD: begin
                    load_toggle <= ~load_toggle;
                    timer       <= 12'(SETTLE - 1);
                    state       <= SETTLING;
                end

                SETTLING: begin
                    if (timer == 0) begin
                        count_start <= count_now;
                        timer       <= window - 1'b1;
                        state       <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    if (timer == 0) begin
                        measured <= count_now - count_start;
                        state    <= DECIDE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The error is registered before it is scaled, so that the
                // count's subtract and the multiply take a cycle each. Half
                // the slope rounds the quotient.
                DECIDE: begin
                    negative  <= error < 0;
                    magnitude <= error_magnitude;
                    state     <= SCALE;

                    case (phase)
                        BAND_SEARCH: begin
                            state <= LOAD;
                            if (band_bit != 0) begin
                                band     <= band_kept | (4'd1 << (band_bit - 1'b1));
                                band_bit <= band_bit - 1'b1;
                            end else begin
                                band  <= band_kept;
                                phase <= SLOPE_LOW;
                            end
                        end
                        SLOPE_LOW: begin
                            state     <= LOAD;
                            count_low <= measured;
                            code      <= 10'(FINE_HIGH);
                            phase     <= SLOPE_HIGH;
                        end
                        SLOPE_HIGH: begin
                            if (measured <= count_low) begin
                                fail      <= 1'b1;
                                fail_code <= FAIL_SLOPE;
                                state     <= IDLE;
                            end else if (measured - count_low > 16'd4095) begin
                                slope <= 12'd4095;
                            end else begin
                                slope <= 12'(measured - count_low);
                            end
                        end
                        REFINE_LONG: begin
                            if (error > 13'(COUNT_LIMIT) || error < -13'(COUNT_LIMIT)) begin
                                fail      <= 1'b1;
                                fail_code <= FAIL_COUNT;
                                state     <= IDLE;
                            end
                        end
                        default: ;
                    endcase
                end

                SCALE: begin
                    quotient  <= DIV_BITS'(magnitude) * DIV_BITS'(scale) + DIV_BITS'(slope >> 1);
                    remainder <= '0;
                    div_step  <= 5'(DIV_BITS - 1);
                    state     <= DIVIDE;
                end

                DIVIDE: begin
                    if (partial >= {1'b0, slope}) begin
                        remainder <= 12'(partial - {1'b0, slope});
                        quotient  <= {quotient[DIV_BITS-2:0], 1'b1};
                    end else begin
                        remainder <= partial[11:0];
                        quotient  <= {quotient[DIV_BITS-2:0], 1'b0};
                    end
                    if (div_step == 0) state <= APPLY;
                    else               div_step <= div_step - 1'b1;
                end

                APPLY: begin
                    state <= LOAD;
                    case (phase)
                        SLOPE_HIGH: begin
                            if (code_calc < 14'(END_MARGIN) && band != 4'd0
                                && moves != 2'(MAX_MOVES)) begin
                                band  <= band - 1'b1;
                                moves <= moves + 1'b1;
                                code  <= 10'(FINE_LOW);
                                phase <= SLOPE_LOW;
                            end else if (code_calc > 14'(1023 - END_MARGIN) && band != 4'd15
                                         && moves != 2'(MAX_MOVES)) begin
                                band  <= band + 1'b1;
                                moves <= moves + 1'b1;
                                code  <= 10'(FINE_LOW);
                                phase <= SLOPE_LOW;
                            end else begin
                                code  <= margin_code(code_calc);
                                phase <= REFINE_SHORT;
                            end
                        end
                        REFINE_SHORT: begin
                            code  <= code_clamped;
                            phase <= REFINE_LONG;
                        end
                        // A slope measured far from the target can leave the
                        // refined code near an end, so the margin is checked again.
                        default: begin
                            code  <= code_clamped;
                            state <= FINISH;
                            if (at_end(code_clamped)) begin
                                if (code_clamped < 10'(END_MARGIN) && band != 4'd0
                                    && moves != 2'(MAX_MOVES)) begin
                                    band  <= band - 1'b1;
                                    moves <= moves + 1'b1;
                                    code  <= 10'(FINE_LOW);
                                    phase <= SLOPE_LOW;
                                    state <= LOAD;
                                end else if (code_clamped > 10'(1023 - END_MARGIN) && band != 4'd15
                                             && moves != 2'(MAX_MOVES)) begin
                                    band  <= band + 1'b1;
                                    moves <= moves + 1'b1;
                                    code  <= 10'(FINE_LOW);
                                    phase <= SLOPE_LOW;
                                    state <= LOAD;
                                end else begin
                                    fail      <= 1'b1;
                                    fail_code <= FAIL_BAND;
                                    state     <= IDLE;
                                end
                            end
                        end
                    endcase
                end

                FINISH: begin
                    load_toggle <= ~load_toggle;
                    done        <= 1'b1;
                    state       <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
