// ============================================================================
// regs.sv  register block on refclk
// ============================================================================

module regs (
    input  logic        refclk,
    input  logic        rst_ref_n,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_wen,
    output logic [15:0] reg_rdata,

    output logic        train_en,
    output logic        ctle_search_en,
    output logic        restart,
    output logic [2:0]  ctle_gain,
    output logic [3:0]  peak_set,

    input  logic        locked,
    input  logic        train_fail,
    input  logic [2:0]  fail_code,
    input  logic        ctle_flag_end,
    input  logic        ctle_flag_timeout,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [9:0]  fine_code,
    input  logic [3:0]  ctle_peak,
    input  logic [15:0] prbs_errors
);

    localparam logic [5:0] ADDR_CTRL      = 6'h00;
    localparam logic [5:0] ADDR_STATUS    = 6'h01;
    localparam logic [5:0] ADDR_BAND      = 6'h02;
    localparam logic [5:0] ADDR_FINE      = 6'h03;
    localparam logic [5:0] ADDR_CTLE      = 6'h04;
    localparam logic [5:0] ADDR_PRBS_ERR  = 6'h05;
    localparam logic [5:0] ADDR_LOCK_TIME = 6'h06;
    localparam logic [5:0] ADDR_PEAK_SET  = 6'h07;
    localparam logic [5:0] ADDR_SCRATCH   = 6'h08;
    localparam logic [5:0] ADDR_ID        = 6'h3F;

    localparam logic [15:0] ID = 16'h5258;

    logic [15:0] scratch;
    logic [18:0] lock_cycles;
    logic [15:0] lock_units;
    logic        lock_seen;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge refclk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            train_en       <= 1'b1;
            ctle_search_en <= 1'b1;
            restart        <= 1'b0;
            ctle_gain      <= 3'b010;
            peak_set       <= 4'b0110;
            scratch        <= '0;
        end else begin
            restart <= 1'b0;
            if (reg_wen) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        train_en       <= reg_wdata[0];
                        ctle_search_en <= reg_wdata[1];
                        restart        <= reg_wdata[2];
                    end
                    ADDR_CTLE:     ctle_gain <= reg_wdata[6:4];
                    ADDR_PEAK_SET: peak_set  <= reg_wdata[3:0];
                    ADDR_SCRATCH:  scratch   <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock time
    // ------------------------------------------------------------------------
    // Counts refclk cycles from reset release to the first locked and stops
    // there or at full scale. A restart does not clear it.

    always_ff @(posedge refclk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lock_cycles <= '0;
            lock_seen   <= 1'b0;
        end else begin
            if (locked) lock_seen <= 1'b1;
            if (!lock_seen && !locked && lock_cycles != '1) lock_cycles <= lock_cycles + 1'b1;
        end
    end

    assign lock_units = lock_cycles[18:3];

    // ------------------------------------------------------------------------
    // Reads, combinational from reg_addr
    // ------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:      reg_rdata = {14'd0, ctle_search_en, train_en};
            ADDR_STATUS:    reg_rdata = {4'd0, state, 1'b0, ctle_flag_timeout, ctle_flag_end,
                                         fail_code, train_fail, locked};
            ADDR_BAND:      reg_rdata = {12'd0, band};
            ADDR_FINE:      reg_rdata = {6'd0, fine_code};
            ADDR_CTLE:      reg_rdata = {9'd0, ctle_gain, ctle_peak};
            ADDR_PRBS_ERR:  reg_rdata = prbs_errors;
            ADDR_LOCK_TIME: reg_rdata = lock_units;
            ADDR_PEAK_SET:  reg_rdata = {12'd0, peak_set};
            ADDR_SCRATCH:   reg_rdata = scratch;
            ADDR_ID:        reg_rdata = ID;
            default:        reg_rdata = '0;
        endcase
    end

endmodule
