// ----------------------------------------------------------------------------
// pll_ctrl_cosim.sv   pll_ctrl for d_cosim in the loop decks
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim maps ports by position and vlnggen reorders them, so the logic has
// one input vector and one output vector. Bit order is fixed by the decks.

module pll_ctrl_cosim #(
    parameter logic [5:0] BAND         = 6'd32,
    parameter logic [4:0] TRIM         = 5'd16,
    parameter int         ENABLE_DELAY = 100       // ps, pfd_en to the PFD
) (
    input  logic [1:0]  clocks,     // {ref, fb}
    output logic [11:0] controls    // {pfd_en, trim, band}
);

    // ------------------------------------------------------------- reset ---
    // Asserted at 1 ps and released at 2 ps. A reset edge at time zero
    // races the start of the register processes, so it comes 1 ps later.

    logic rst_n = 1'b1;

    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    // --------------------------------------------------------------- bus ---
    // A standing write of A_CONTROL with manual and pfd set. The first
    // reference edge after reset therefore raises pfd_en, and later edges
    // write the same value again.

    localparam logic [3:0] A_CONTROL = 4'h8;
    localparam logic [7:0] MANUAL_PFD = 8'b0000_0110;

    logic [7:0] rdata;
    logic       cal_en;
    logic [1:0] cal_sel;
    logic       p_sel;
    logic [2:0] s;
    logic [5:0] band;
    logic [4:0] trim;
    logic       pfd_en;

    pll_ctrl #(
        .MANUAL_RESET (1'b1),
        .BAND_RESET   (BAND),
        .TRIM_RESET   (TRIM),
        .PFD_EN_RESET (1'b0)
    ) u_pll_ctrl (
        .ref_clk (clocks[1]),
        .rst_n   (rst_n),
        .fb      (clocks[0]),
        .addr    (A_CONTROL),
        .wdata   (MANUAL_PFD),
        .we      (1'b1),
        .re      (1'b0),
        .rdata   (rdata),
        .band    (band),
        .trim    (trim),
        .cal_en  (cal_en),
        .cal_sel (cal_sel),
        .pfd_en  (pfd_en),
        .p_sel   (p_sel),
        .s       (s)
    );

    // ----------------------------------------------------------- outputs ---
    // pfd_en stands low until reset has defined it, so no unknown reaches
    // the PFD, and follows ENABLE_DELAY later.

    logic pfd_en_late = 1'b0;

    always @(pfd_en)
        pfd_en_late <= #(ENABLE_DELAY) pfd_en;

    assign controls = {pfd_en_late, trim, band};

endmodule
