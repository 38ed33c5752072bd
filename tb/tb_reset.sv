// ----------------------------------------------------------------------------
// tb_reset.sv   Reset test: no unknown output on any cycle
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_reset;

    localparam int REF_HALF = 2000;
    localparam int CYCLES   = 12000;

    logic       ref_clk;
    logic       rst_n;
    logic       fb;
    logic [3:0] addr    = 4'd0;
    logic [7:0] wdata   = 8'd0;
    logic       we      = 1'b0;
    logic       re      = 1'b0;

    logic [7:0] rdata;
    logic [5:0] band;
    logic [4:0] trim;
    logic       cal_en;
    logic [1:0] cal_sel;
    logic       pfd_en;
    logic       p_sel;
    logic [2:0] s;

    int unknown_cycles = 0;
    int checked_cycles = 0;
    int band_errors    = 0;
    int seed           = 7;

    pll_ctrl dut (.*);

    // --------------------------------------------------------- preset ---
    // A second instance holds a manual preset from reset with an idle bus.

    logic [7:0] preset_rdata;
    logic [5:0] preset_band;
    logic [4:0] preset_trim;
    logic       preset_cal_en;
    logic [1:0] preset_cal_sel;
    logic       preset_pfd_en;
    logic       preset_p_sel;
    logic [2:0] preset_s;
    int         preset_errors = 0;

    pll_ctrl #(
        .N_RESET      (26),
        .MANUAL_RESET (1'b1),
        .BAND_RESET   (6'd21),
        .TRIM_RESET   (5'd11),
        .PFD_EN_RESET (1'b1)
    ) preset (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .addr    (4'd0),
        .wdata   (8'd0),
        .we      (1'b0),
        .re      (1'b0),
        .rdata   (preset_rdata),
        .band    (preset_band),
        .trim    (preset_trim),
        .cal_en  (preset_cal_en),
        .cal_sel (preset_cal_sel),
        .pfd_en  (preset_pfd_en),
        .p_sel   (preset_p_sel),
        .s       (preset_s)
    );

    // ----------------------------------------------------------- clocks ---
    // fb runs near 430 MHz, an unrelated rate, so its edges fall on every
    // phase of ref. Each can be held low for an outage, the hold changing
    // only while its clock is low.

    logic timebase = 1'b0;
    logic fb_free  = 1'b0;
    logic ref_hold = 1'b0;
    logic fb_hold  = 1'b0;

    always #REF_HALF timebase = !timebase;
    always #1163 fb_free = !fb_free;

    assign ref_clk = timebase && !ref_hold;
    assign fb      = fb_free && !fb_hold;

    // ------------------------------------------------------------ check ---

    logic [26:0] outputs;
    logic        outputs_unknown;

    logic [26:0] preset_outputs;
    logic        preset_held;

    assign outputs         = {rdata, band, trim, cal_en, cal_sel, pfd_en, p_sel, s};
    assign preset_outputs  = {preset_rdata, preset_band, preset_trim, preset_cal_en,
                              preset_cal_sel, preset_pfd_en, preset_p_sel, preset_s};
    assign outputs_unknown = (^outputs === 1'bx) || (^preset_outputs === 1'bx);
    assign preset_held     = preset_outputs === {8'd0, 6'd21, 5'd11, 1'b0, 2'b00, 1'b1, 1'b0, 3'd2};

    always @(ref_clk) begin
        #1;
        checked_cycles++;
        if (!preset_held) begin
            preset_errors++;
            if (preset_errors <= 10)
                $display("reset test: preset not held at %0t ps: band %b trim %b cal_en %b pfd_en %b",
                         $time, preset_band, preset_trim, preset_cal_en, preset_pfd_en);
        end
        if (outputs_unknown) begin
            unknown_cycles++;
            if (unknown_cycles <= 10)
                $display("reset test: unknown output at %0t ps: rdata %b band %b trim %b cal_en %b cal_sel %b pfd_en %b p_sel %b s %b",
                         $time, rdata, band, trim, cal_en, cal_sel, pfd_en, p_sel, s);
        end
    end

    // -------------------------------------------------------- stimulus ---
    // Bus traffic covers every address, a calibration start, manual mode,
    // out-of-range writes, a second reset in the middle of a calibration
    // and an outage of each clock.

    task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] address);
        @(negedge ref_clk);
        addr = address;
        re   = 1'b1;
        @(negedge ref_clk);
        re   = 1'b0;
    endtask

    // Reset is asserted by an edge at time zero, as a power-on reset
    // would be, so that every asynchronous reset takes effect.
    initial begin
        rst_n = 1'b0;
        #1;
        if (outputs_unknown) begin
            unknown_cycles++;
            $display("reset test: unknown output while reset is asserted");
        end
        if (!preset_held) begin
            preset_errors++;
            $display("reset test: preset not held while reset is asserted");
        end
        if (band !== 6'd63) begin
            band_errors++;
            $display("reset test: band %b while reset is asserted, not the slowest band 63", band);
        end
        repeat (4) @(posedge ref_clk);
        #700 rst_n = 1'b1;

        for (int address = 0; address < 16; address++)
            bus_read(4'(address));
        bus_write(4'h4, 8'd32);
        bus_write(4'h5, 8'd0);
        bus_write(4'h3, 8'h86);
        bus_write(4'h0, 8'd30);
        repeat (400) @(posedge ref_clk);

        rst_n = 1'b0;
        #1;
        if (band !== 6'd63) begin
            band_errors++;
            $display("reset test: band %b in the reset during calibration, not 63", band);
        end
        repeat (3) @(posedge ref_clk);
        #900 rst_n = 1'b1;

        bus_write(4'h4, 8'd16);
        bus_write(4'h5, 8'd0);
        bus_write(4'h3, 8'h65);
        bus_write(4'h8, 8'h01);
        for (int cycle = 0; cycle < 3000; cycle++) begin
            bus_read(4'($urandom(seed) % 16));
            if (!dut.u_sequencer.busy)
                break;
        end

        bus_write(4'h6, 8'd40);
        bus_write(4'h7, 8'd12);
        bus_write(4'h8, 8'h06);
        bus_write(4'h0, 8'd25);
        repeat (600) @(posedge ref_clk);
        bus_write(4'h8, 8'h00);
        bus_write(4'h0, 8'd99);
        bus_write(4'h6, 8'd64);
        bus_write(4'h7, 8'd40);
        bus_write(4'h3, 8'hff);
        for (int address = 0; address < 16; address++)
            bus_read(4'(address));
        bus_write(4'h9, 8'h22);

        @(negedge timebase) ref_hold = 1'b1;
        repeat (500) @(posedge timebase);
        @(negedge timebase) ref_hold = 1'b0;
        repeat (100) @(posedge ref_clk);
        @(negedge fb_free) fb_hold = 1'b1;
        repeat (200) @(posedge ref_clk);
        @(negedge fb_free) fb_hold = 1'b0;
        bus_write(4'h0, 8'd24);
        for (int address = 0; address < 16; address++)
            bus_read(4'(address));

        while (checked_cycles < 2 * CYCLES)
            @(posedge ref_clk);
        $display("reset test: %0d half cycles checked, %0d with an unknown output, %0d without the preset, %0d with a wrong reset band",
                 checked_cycles, unknown_cycles, preset_errors, band_errors);
        if (unknown_cycles != 0 || preset_errors != 0 || band_errors != 0)
            $fatal(1, "reset test: FAIL");
        $display("reset test: PASS");
        $finish;
    end

endmodule
