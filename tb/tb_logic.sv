// ----------------------------------------------------------------------------
// tb_logic.sv   pll_ctrl with reference clock and model-driven feedback
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_logic;

    localparam int REF_HALF = 2000;
    localparam int FB_HIGH  = 400;

    logic        ref_clk;
    logic        rst_n;
    logic        fb      = 1'b0;
    logic [3:0]  addr    = 4'd0;
    logic [7:0]  wdata   = 8'd0;
    logic        we      = 1'b0;
    logic        re      = 1'b0;

    logic [7:0]  rdata;
    logic [5:0]  band;
    logic [4:0]  trim;
    logic        cal_en;
    logic [1:0]  cal_sel;
    logic        pfd_en;
    logic        p_sel;
    logic [2:0]  s;

    // ----------------------------------------------------------- reference ---
    // The bench keeps time by a free-running 250 MHz timebase. ref is the
    // timebase with a hold that the bench changes only while it is low, so
    // an outage removes whole pulses and never cuts one short.

    logic timebase = 1'b0;
    logic ref_hold = 1'b0;

    assign ref_clk = timebase && !ref_hold;

    // ------------------------------------------------------ feedback edges ---
    // The bench writes the fb rising edges of the coming reference period
    // during the low half of the timebase, as a count and four 16-bit times
    // in ps after its rising edge. Edges are at least 1.6 ns apart, so the
    // scheduled pulses never overlap.

    logic [66:0] fb_plan = '0;
    logic [2:0]  fb_edges;
    logic [15:0] fb_time [4];

    assign fb_edges = fb_plan[66:64];

    for (genvar slot = 0; slot < 4; slot++) begin : g_slot
        assign fb_time[slot] = fb_plan[16 * slot +: 16];

        always @(posedge timebase) begin
            if (fb_edges > 3'(slot)) begin
                fb <= #(fb_time[slot]) 1'b1;
                fb <= #(fb_time[slot] + FB_HIGH) 1'b0;
            end
        end
    end

    // One vector for the bench to read each cycle. State 1 of the sequencer
    // is its first settle wait (SETTLE_MID).
    logic [21:0] observed;
    logic        settling;

    assign settling = dut.u_sequencer.state == 4'd1;
    assign observed = {dut.busy, settling, dut.lock, band, trim, cal_en, cal_sel, pfd_en, p_sel, s};

    initial rst_n = 1'b0;

    always #REF_HALF timebase = !timebase;

    pll_ctrl dut (.*);

endmodule
