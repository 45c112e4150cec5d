// ============================================================================
// rx_logic.sv  receiver logic top
// ============================================================================

module rx_logic #(
    parameter int KICK_ACQ             = 6,
    parameter int KICK_TRACK           = 1,
    parameter int KI_ACQ               = 64,
    parameter int KI_TRACK             = 1,
    parameter int LOCK_WINDOW          = 64,
    parameter int LOCK_TRANS_MIN       = 512,
    parameter int BAND_WINDOW          = 256,
    parameter int SLOPE_WINDOW         = 256,
    parameter int SHORT_WINDOW         = 1024,
    parameter int LONG_WINDOW          = 2048,
    parameter int FREQ_SETTLE          = 16,
    parameter int COUNT_LIMIT          = 4,
    parameter int CTLE_SETTLE          = 64,
    parameter int CTLE_GROUP_MIN       = 256,
    parameter int CTLE_TIMEOUT_UPDATES = 3800,
    parameter int BIAS_CYCLES          = 500,
    parameter int FREQ_TIMEOUT         = 17000,
    parameter int ACQ_TIMEOUT          = 4000,
    parameter int TRACK_CYCLES         = 1000,
    parameter int CTLE_TIMEOUT         = 4000,
    parameter int RUN_TIMEOUT          = 256
) (
    input  logic        refclk,
    input  logic        rst_n,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_wen,
    output logic [15:0] reg_rdata,

    output logic [31:0] word,
    output logic        word_clk,
    output logic        locked,
    output logic        train_fail,

    input  logic [15:0] data16,
    input  logic [15:0] edge16,
    input  logic        clk1g,
    output logic [3:0]  band,
    output logic [9:0]  fine,
    output logic [3:0]  ctle_peak,
    output logic [2:0]  ctle_gain,
    output logic        ring_en,
    output logic        ctle_en
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // Each domain's reset is asserted straight from rst_n and released on its
    // own clock.

    logic rst_ref_n, rst_1g_n;

    reset_sync u_reset_ref (
        .clk         (refclk),
        .rst_n_async (rst_n),
        .rst_n       (rst_ref_n)
    );

    reset_sync u_reset_1g (
        .clk         (clk1g),
        .rst_n_async (rst_n),
        .rst_n       (rst_1g_n)
    );

    // ------------------------------------------------------------------------
    // Data path and phase loop
    // ------------------------------------------------------------------------
    // Every register of the data path runs on clk1g, with update marking the
    // second cycle of each 2 ns word.

    logic              update;
    logic [15:0]       data_half, edge_half;
    logic [31:0]       data32;
    logic signed [1:0] vote;
    logic              lock_pass, window_toggle;
    logic              load, loop_en_1g, track_1g;
    logic [9:0]        searched_code;

    word_mux u_word_mux (
        .clk1g     (clk1g),
        .rst_1g_n  (rst_1g_n),
        .data16    (data16),
        .edge16    (edge16),
        .update    (update),
        .data_half (data_half),
        .edge_half (edge_half),
        .data32    (data32),
        .word_clk  (word_clk)
    );

    cdr_pd #(
        .WINDOW    (LOCK_WINDOW),
        .TRANS_MIN (LOCK_TRANS_MIN)
    ) u_cdr_pd (
        .clk1g         (clk1g),
        .rst_1g_n      (rst_1g_n),
        .update        (update),
        .data16        (data16),
        .edge16        (edge16),
        .vote          (vote),
        .lock_pass     (lock_pass),
        .window_toggle (window_toggle)
    );

    // The searched code is loaded half an LSB up, so that the integrator
    // needs the same number of steps to change fine either way.
    cdr_filter #(
        .KICK_ACQ   (KICK_ACQ),
        .KICK_TRACK (KICK_TRACK),
        .KI_ACQ     (KI_ACQ),
        .KI_TRACK   (KI_TRACK)
    ) u_cdr_filter (
        .clk1g     (clk1g),
        .rst_1g_n  (rst_1g_n),
        .update    (update),
        .vote      (vote),
        .loop_en   (loop_en_1g),
        .track     (track_1g),
        .load      (load),
        .load_code (searched_code),
        .load_frac (8'd128),
        .fine      (fine)
    );

    assign word = data32;

    // ------------------------------------------------------------------------
    // Frequency search
    // ------------------------------------------------------------------------

    logic       freq_start, freq_reload, freq_done, freq_fail, load_toggle;
    logic [2:0] freq_fail_code;

    freq_acq #(
        .BAND_WINDOW  (BAND_WINDOW),
        .SLOPE_WINDOW (SLOPE_WINDOW),
        .SHORT_WINDOW (SHORT_WINDOW),
        .LONG_WINDOW  (LONG_WINDOW),
        .SETTLE       (FREQ_SETTLE),
        .COUNT_LIMIT  (COUNT_LIMIT)
    ) u_freq_acq (
        .refclk      (refclk),
        .rst_ref_n   (rst_ref_n),
        .clk1g       (clk1g),
        .rst_1g_n    (rst_1g_n),
        .start       (freq_start),
        .reload      (freq_reload),
        .band        (band),
        .code        (searched_code),
        .load_toggle (load_toggle),
        .done        (freq_done),
        .fail        (freq_fail),
        .fail_code   (freq_fail_code)
    );

    // ------------------------------------------------------------------------
    // CTLE search and PRBS7 checker
    // ------------------------------------------------------------------------

    logic        ctle_start, ctle_busy, ctle_done_toggle, ctle_flag_end, ctle_flag_timeout;
    logic [3:0]  ctle_trial;
    logic        run_1g;
    logic [15:0] prbs_errors_1g;

    ctle_search #(
        .SETTLE_UPDATES  (CTLE_SETTLE),
        .GROUP_MIN       (CTLE_GROUP_MIN),
        .TIMEOUT_UPDATES (CTLE_TIMEOUT_UPDATES)
    ) u_ctle_search (
        .clk1g        (clk1g),
        .rst_1g_n     (rst_1g_n),
        .update       (update),
        .start        (ctle_start),
        .data_half    (data_half),
        .edge_half    (edge_half),
        .peak         (ctle_trial),
        .busy         (ctle_busy),
        .done_toggle  (ctle_done_toggle),
        .flag_end     (ctle_flag_end),
        .flag_timeout (ctle_flag_timeout)
    );

    // synced is read by benches only, no register holds it
    /* verilator lint_off PINCONNECTEMPTY */
    prbs7_check u_prbs7_check (
        .clk1g     (clk1g),
        .rst_1g_n  (rst_1g_n),
        .enable    (run_1g),
        .data_half (data_half),
        .errors    (prbs_errors_1g),
        .synced    ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // ------------------------------------------------------------------------
    // Clock domain crossings
    // ------------------------------------------------------------------------
    // The searched code changes one refclk cycle before its load toggle and
    // then holds for at least the settle time, so clk1g takes it unsynchronised
    // on the load pulse. Each clk1g bus reaches refclk as one coherent
    // snapshot, and an event is a change of the toggle inside it.

    logic        loop_en, track, run, ctle_start_toggle;
    logic [1:0]  lock_mirror;
    logic [7:0]  ctle_mirror;
    logic [15:0] prbs_errors;

    sync_toggle u_load_sync (
        .clk          (clk1g),
        .rst_n        (rst_1g_n),
        .toggle_async (load_toggle),
        .pulse        (load)
    );

    sync_bit #(.WIDTH(2)) u_gear_sync (
        .clk      (clk1g),
        .rst_n    (rst_1g_n),
        .in_async ({loop_en, track}),
        .out      ({loop_en_1g, track_1g})
    );

    sync_toggle u_ctle_start_sync (
        .clk          (clk1g),
        .rst_n        (rst_1g_n),
        .toggle_async (ctle_start_toggle),
        .pulse        (ctle_start)
    );

    sync_bit u_run_sync (
        .clk      (clk1g),
        .rst_n    (rst_1g_n),
        .in_async (run),
        .out      (run_1g)
    );

    sync_bus #(.WIDTH(2)) u_lock_bus (
        .src_clk   (clk1g),
        .src_rst_n (rst_1g_n),
        .src_data  ({window_toggle, lock_pass}),
        .dst_clk   (refclk),
        .dst_rst_n (rst_ref_n),
        .dst_data  (lock_mirror)
    );

    sync_bus #(.WIDTH(8)) u_ctle_bus (
        .src_clk   (clk1g),
        .src_rst_n (rst_1g_n),
        .src_data  ({ctle_done_toggle, ctle_busy, ctle_flag_timeout, ctle_flag_end, ctle_trial}),
        .dst_clk   (refclk),
        .dst_rst_n (rst_ref_n),
        .dst_data  (ctle_mirror)
    );

    sync_bus #(.WIDTH(16)) u_prbs_bus (
        .src_clk   (clk1g),
        .src_rst_n (rst_1g_n),
        .src_data  (prbs_errors_1g),
        .dst_clk   (refclk),
        .dst_rst_n (rst_ref_n),
        .dst_data  (prbs_errors)
    );

    // ------------------------------------------------------------------------
    // Sequencer and registers
    // ------------------------------------------------------------------------

    logic       train_en, ctle_search_en, restart;
    logic [3:0] peak_set;
    logic [2:0] fail_code;
    logic [3:0] state_code;

    sequencer #(
        .BIAS_CYCLES  (BIAS_CYCLES),
        .FREQ_TIMEOUT (FREQ_TIMEOUT),
        .ACQ_TIMEOUT  (ACQ_TIMEOUT),
        .TRACK_CYCLES (TRACK_CYCLES),
        .CTLE_TIMEOUT (CTLE_TIMEOUT),
        .RUN_TIMEOUT  (RUN_TIMEOUT)
    ) u_sequencer (
        .refclk            (refclk),
        .rst_ref_n         (rst_ref_n),
        .train_en          (train_en),
        .ctle_search_en    (ctle_search_en),
        .restart           (restart),
        .peak_set          (peak_set),
        .freq_start        (freq_start),
        .freq_reload       (freq_reload),
        .freq_done         (freq_done),
        .freq_fail         (freq_fail),
        .freq_fail_code    (freq_fail_code),
        .lock_toggle       (lock_mirror[1]),
        .lock_pass         (lock_mirror[0]),
        .ctle_start_toggle (ctle_start_toggle),
        .ctle_toggle       (ctle_mirror[7]),
        .ctle_busy         (ctle_mirror[6]),
        .ctle_trial        (ctle_mirror[3:0]),
        .ring_en           (ring_en),
        .ctle_en           (ctle_en),
        .loop_en           (loop_en),
        .track             (track),
        .run               (run),
        .ctle_peak         (ctle_peak),
        .locked            (locked),
        .train_fail        (train_fail),
        .fail_code         (fail_code),
        .state_code        (state_code)
    );

    regs u_regs (
        .refclk            (refclk),
        .rst_ref_n         (rst_ref_n),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_wen           (reg_wen),
        .reg_rdata         (reg_rdata),
        .train_en          (train_en),
        .ctle_search_en    (ctle_search_en),
        .restart           (restart),
        .ctle_gain         (ctle_gain),
        .peak_set          (peak_set),
        .locked            (locked),
        .train_fail        (train_fail),
        .fail_code         (fail_code),
        .ctle_flag_end     (ctle_mirror[4]),
        .ctle_flag_timeout (ctle_mirror[5]),
        .state             (state_code),
        .band              (band),
        .fine_code         (searched_code),
        .ctle_peak         (ctle_peak),
        .prbs_errors       (prbs_errors)
    );

endmodule
