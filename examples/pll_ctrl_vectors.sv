// ----------------------------------------------------------------------------
// pll_ctrl_vectors.sv   pll_ctrl with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim maps ports by position, so every port of pll_ctrl travels in one
// input vector and one output vector. The deck lists the bits in the order
// of the concatenations below, most significant first.

module pll_ctrl_vectors (
    input  logic [16:0] inputs,     // {ref_clk, fb, rst_n, we, re, addr, wdata}
    output logic [26:0] outputs     // {rdata, band, trim, cal_en, cal_sel, pfd_en, p_sel, s}
);

    // ---------------------------------------------------------- power-on ---
    // A reset edge at time zero races the start of the register processes,
    // so a pulse at 1 ps resets the logic ahead of the deck's own rst_n.

    logic power_on_n = 1'b1;

    initial begin
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    // -------------------------------------------------------- controller ---

    logic       ref_clk, fb, rst_n, we, re;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic [7:0] rdata;
    logic [5:0] band;
    logic [4:0] trim;
    logic       cal_en;
    logic [1:0] cal_sel;
    logic       pfd_en;
    logic       p_sel;
    logic [2:0] s;

    assign {ref_clk, fb, rst_n, we, re, addr, wdata} = inputs;

    pll_ctrl u_pll_ctrl (
        .ref_clk (ref_clk),
        .rst_n   (rst_n & power_on_n),
        .fb      (fb),
        .addr    (addr),
        .wdata   (wdata),
        .we      (we),
        .re      (re),
        .rdata   (rdata),
        .band    (band),
        .trim    (trim),
        .cal_en  (cal_en),
        .cal_sel (cal_sel),
        .pfd_en  (pfd_en),
        .p_sel   (p_sel),
        .s       (s)
    );

    assign outputs = {rdata, band, trim, cal_en, cal_sel, pfd_en, p_sel, s};

endmodule
