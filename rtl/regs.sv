// ----------------------------------------------------------------------------
// regs.sv   Register bank of the PLL controller
// ----------------------------------------------------------------------------

module regs #(
    parameter int         N_RESET      = 28,
    parameter logic       MANUAL_RESET = 1'b0,
    parameter logic [5:0] BAND_RESET   = 6'd63,
    parameter logic [4:0] TRIM_RESET   = 5'd16,
    parameter logic       PFD_EN_RESET = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    input  logic        re,
    output logic [7:0]  rdata,

    output logic [5:0]  n,
    output logic [15:0] k,
    output logic [3:0]  search_log2,
    output logic [3:0]  trim_log2,
    output logic [15:0] settle,
    output logic [5:0]  band_override,
    output logic [4:0]  trim_override,
    output logic        manual,
    output logic        pfd_override,
    output logic        start,

    input  logic        lock,
    input  logic        lost,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic [5:0]  band,
    input  logic [4:0]  trim,
    input  logic [15:0] delta_count,
    input  logic [7:0]  code,
    input  logic [4:0]  fail_reason
);

    // --------------------------------------------------------- address map ---

    localparam logic [3:0] A_N        = 4'h0;
    localparam logic [3:0] A_K_LOW    = 4'h1;
    localparam logic [3:0] A_K_HIGH   = 4'h2;
    localparam logic [3:0] A_WINDOW   = 4'h3;
    localparam logic [3:0] A_SETTLE_L = 4'h4;
    localparam logic [3:0] A_SETTLE_H = 4'h5;
    localparam logic [3:0] A_BAND     = 4'h6;
    localparam logic [3:0] A_TRIM     = 4'h7;
    localparam logic [3:0] A_CONTROL  = 4'h8;
    localparam logic [3:0] A_STATUS   = 4'h9;
    localparam logic [3:0] A_BAND_OUT = 4'hA;
    localparam logic [3:0] A_TRIM_OUT = 4'hB;
    localparam logic [3:0] A_DC_LOW   = 4'hC;
    localparam logic [3:0] A_DC_HIGH  = 4'hD;
    localparam logic [3:0] A_CODE     = 4'hE;
    localparam logic [3:0] A_FAIL     = 4'hF;

    // --------------------------------------------------------- write side ---
    // A value outside its field's range is refused whole. The register
    // keeps its value, no calibration starts, and the sticky refused bit
    // is set. Windows stop at 2^14, so a count of fewer than four edges a
    // cycle fits in 16 bits.

    localparam logic [7:0] N_MIN          = 8'd24;
    localparam logic [7:0] N_MAX          = 8'd32;
    localparam logic [3:0] LOG2_MAX       = 4'd14;
    localparam int         STATUS_LOST    = 1;
    localparam int         STATUS_REFUSED = 5;

    logic loss_of_lock;
    logic refused;
    logic out_of_range;

    logic n_bad;
    logic window_bad;
    logic band_bad;
    logic trim_bad;

    assign n_bad        = (wdata < N_MIN) || (wdata > N_MAX);
    assign window_bad   = (wdata[3:0] > LOG2_MAX) || (wdata[7:4] > LOG2_MAX);
    assign band_bad     = wdata[7:6] != 2'd0;
    assign trim_bad     = wdata[7:5] != 3'd0;
    assign out_of_range = ((addr == A_N) && n_bad) || ((addr == A_WINDOW) && window_bad) ||
                          ((addr == A_BAND) && band_bad) || ((addr == A_TRIM) && trim_bad);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n             <= 6'(N_RESET);
            k             <= 16'd1170;
            search_log2   <= 4'd8;
            trim_log2     <= 4'd11;
            settle        <= 16'd256;
            band_override <= BAND_RESET;
            trim_override <= TRIM_RESET;
            manual        <= MANUAL_RESET;
            pfd_override  <= PFD_EN_RESET;
            start         <= 1'b0;
        end else begin
            start <= 1'b0;
            if (we && !out_of_range) begin
                case (addr)
                    A_N: begin
                        n     <= wdata[5:0];
                        start <= !manual;
                    end
                    A_K_LOW:    k[7:0]        <= wdata;
                    A_K_HIGH:   k[15:8]       <= wdata;
                    A_WINDOW: begin
                        search_log2 <= wdata[3:0];
                        trim_log2   <= wdata[7:4];
                    end
                    A_SETTLE_L: settle[7:0]   <= wdata;
                    A_SETTLE_H: settle[15:8]  <= wdata;
                    A_BAND:     band_override <= wdata[5:0];
                    A_TRIM:     trim_override <= wdata[4:0];
                    A_CONTROL: begin
                        manual       <= wdata[1];
                        pfd_override <= wdata[2];
                        start        <= wdata[0] && !wdata[1];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------- sticky bits ---
    // Loss of lock clears when calibration starts or on a write of 1 to its
    // STATUS bit, though a loss in the cycle of that write is kept. The
    // refused bit clears only on a write of 1 to its bit.

    logic clear_lost;
    logic clear_refused;

    assign clear_lost    = we && (addr == A_STATUS) && wdata[STATUS_LOST];
    assign clear_refused = we && (addr == A_STATUS) && wdata[STATUS_REFUSED];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_of_lock <= 1'b0;
            refused      <= 1'b0;
        end else begin
            if (start)
                loss_of_lock <= 1'b0;
            else if (lost)
                loss_of_lock <= 1'b1;
            else if (clear_lost)
                loss_of_lock <= 1'b0;

            if (we && out_of_range)
                refused <= 1'b1;
            else if (clear_refused)
                refused <= 1'b0;
        end
    end

    // ---------------------------------------------------------- read side ---

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 8'd0;
        end else if (re) begin
            case (addr)
                A_N:        rdata <= {2'd0, n};
                A_K_LOW:    rdata <= k[7:0];
                A_K_HIGH:   rdata <= k[15:8];
                A_WINDOW:   rdata <= {trim_log2, search_log2};
                A_SETTLE_L: rdata <= settle[7:0];
                A_SETTLE_H: rdata <= settle[15:8];
                A_BAND:     rdata <= {2'd0, band_override};
                A_TRIM:     rdata <= {3'd0, trim_override};
                A_CONTROL:  rdata <= {5'd0, pfd_override, manual, 1'b0};
                A_STATUS:   rdata <= {2'd0, refused, busy, cal_fail, cal_done, loss_of_lock, lock};
                A_BAND_OUT: rdata <= {2'd0, band};
                A_TRIM_OUT: rdata <= {3'd0, trim};
                A_DC_LOW:   rdata <= delta_count[7:0];
                A_DC_HIGH:  rdata <= delta_count[15:8];
                A_CODE:     rdata <= code;
                A_FAIL:     rdata <= {3'd0, fail_reason};
                default:    rdata <= 8'd0;
            endcase
        end
    end

endmodule
