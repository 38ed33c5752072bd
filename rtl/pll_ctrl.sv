// ----------------------------------------------------------------------------
// pll_ctrl.sv   PLL controller: calibration, lock detect, registers
// ----------------------------------------------------------------------------

module pll_ctrl #(
    parameter int         TRIM_MIN     = 8,
    parameter int         TRIM_MAX     = 16,
    parameter int         N_RESET      = 28,
    parameter logic       MANUAL_RESET = 1'b0,
    parameter logic [5:0] BAND_RESET   = 6'd63,
    parameter logic [4:0] TRIM_RESET   = 5'd16,
    parameter logic       PFD_EN_RESET = 1'b0
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       re,
    output logic [7:0] rdata,

    output logic [5:0] band,
    output logic [4:0] trim,
    output logic       cal_en,
    output logic [1:0] cal_sel,
    output logic       pfd_en,
    output logic       p_sel,
    output logic [2:0] s
);

    // ------------------------------------------------------------ signals ---

    logic [5:0]  n;
    logic [15:0] k;
    logic [3:0]  search_log2;
    logic [3:0]  trim_log2;
    logic [15:0] settle;
    logic [5:0]  band_override;
    logic [4:0]  trim_override;
    logic        manual;
    logic        pfd_override;
    logic        start;

    logic [2:0]  step;
    logic        missing;
    logic        slip;
    logic        count_done;
    logic [15:0] count;
    logic        search_start;
    logic        search_count_start;
    logic        sequence_count_start;
    logic        search_done;
    logic [5:0]  search_band;
    logic        end_fast;
    logic        end_slow;
    logic        fail_final;
    logic [15:0] final_error;

    logic        trim_start;
    logic        trim_done;
    logic        trim_window;
    logic [15:0] count_low;
    logic [15:0] delta_count;
    logic [4:0]  code;
    logic [4:0]  trim_code;
    logic        fail_zero;
    logic        fail_high;
    logic        fail_clamp;
    logic        fail_end;
    logic        cal_fail;

    logic        sequence_cal_en;
    logic [1:0]  sequence_cal_sel;
    logic        sequence_pfd_en;
    logic        busy;
    logic        cal_done;
    logic        lock;
    logic        lost;
    logic        calibrated;

    logic [3:0]  window_log2;
    logic [15:0] search_window;

    // ----------------------------------------------------------- registers ---

    regs #(
        .N_RESET      (N_RESET),
        .MANUAL_RESET (MANUAL_RESET),
        .BAND_RESET   (BAND_RESET),
        .TRIM_RESET   (TRIM_RESET),
        .PFD_EN_RESET (PFD_EN_RESET)
    ) u_regs (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .re            (re),
        .rdata         (rdata),
        .n             (n),
        .k             (k),
        .search_log2   (search_log2),
        .trim_log2     (trim_log2),
        .settle        (settle),
        .band_override (band_override),
        .trim_override (trim_override),
        .manual        (manual),
        .pfd_override  (pfd_override),
        .start         (start),
        .lock          (lock),
        .lost          (lost),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail & cal_done),
        .busy          (busy),
        .band          (band),
        .trim          (trim),
        .delta_count   (delta_count),
        .code          ({3'd0, code}),
        .fail_reason   ({fail_final, fail_end, fail_clamp, fail_high, fail_zero})
    );

    // ----------------------------------------------------- edge counting ---

    assign window_log2   = trim_window ? trim_log2 : search_log2;
    assign search_window = 16'd1 << search_log2;

    freq_counter u_freq_counter (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .fb          (fb),
        .abort       (start),
        .start       (search_count_start | sequence_count_start),
        .window_log2 (window_log2),
        .step        (step),
        .done        (count_done),
        .count       (count),
        .missing     (missing),
        .slip        (slip)
    );

    // ---------------------------------------------------------- sequence ---

    sequencer u_sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (start),
        .settle       (settle),
        .search_done  (search_done),
        .count_done   (count_done),
        .count        (count),
        .trim_done    (trim_done),
        .trim_fail    (cal_fail),
        .search_start (search_start),
        .count_start  (sequence_count_start),
        .trim_start   (trim_start),
        .trim_window  (trim_window),
        .count_low    (count_low),
        .cal_en       (sequence_cal_en),
        .cal_sel      (sequence_cal_sel),
        .pfd_en       (sequence_pfd_en),
        .busy         (busy),
        .cal_done     (cal_done)
    );

    band_search u_band_search (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .abort       (start),
        .start       (search_start),
        .window      (search_window),
        .count_done  (count_done),
        .count       (count),
        .count_start (search_count_start),
        .band        (search_band),
        .done        (search_done),
        .end_fast    (end_fast),
        .end_slow    (end_slow),
        .fail_final  (fail_final),
        .error_final (final_error)
    );

    pump_trim #(
        .TRIM_MIN (TRIM_MIN),
        .TRIM_MAX (TRIM_MAX)
    ) u_pump_trim (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .abort       (start),
        .start       (trim_start),
        .count_low   (count_low),
        .count_high  (count),
        .final_error (final_error),
        .k           (k),
        .search_log2 (search_log2),
        .trim_log2   (trim_log2),
        .end_fast    (end_fast),
        .end_slow    (end_slow),
        .done        (trim_done),
        .delta_count (delta_count),
        .code        (code),
        .trim        (trim_code),
        .fail_zero   (fail_zero),
        .fail_high   (fail_high),
        .fail_clamp  (fail_clamp),
        .fail_end    (fail_end)
    );

    assign cal_fail = fail_zero | fail_high | fail_clamp | fail_end | fail_final;

    // -------------------------------------------------------- lock detect ---

    lock_detect u_lock_detect (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .enable  (pfd_en),
        .step    (step),
        .missing (missing),
        .slip    (slip),
        .lock    (lock),
        .lost    (lost)
    );

    // ---------------------------------------------------- analog controls ---
    // Manual mode hands band, trim and pfd_en to their registers, with reset
    // values from parameters, so a co-simulation starts from a preset.
    // Before the first calibration band and trim also come from there.

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            calibrated <= 1'b0;
        else if (start)
            calibrated <= 1'b0;
        else if (trim_done)
            calibrated <= 1'b1;
    end

    assign band    = (manual || !(calibrated || busy)) ? band_override : search_band;
    assign trim    = (manual || !calibrated) ? trim_override : trim_code;
    assign pfd_en  = manual ? pfd_override : sequence_pfd_en;
    assign cal_en  = manual ? !pfd_override : sequence_cal_en;
    assign cal_sel = manual ? 2'b00 : sequence_cal_sel;

    // ------------------------------------------------------------ divider ---

    assign p_sel = (n >= 6'd28);
    assign s     = 3'(p_sel ? n - 6'd28 : n - 6'd24);

endmodule
