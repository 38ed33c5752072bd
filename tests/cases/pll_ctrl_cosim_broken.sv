// ----------------------------------------------------------------------------
// pll_ctrl_cosim_broken.sv   Wrapper with a syntax error, for the build test
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module pll_ctrl_cosim #(
    parameter logic [5:0] BAND = 6'd32,
    parameter logic [4:0] TRIM = 5'd16
) (
    input  logic [1:0]  clocks,
    output logic [11:0] controls
);

    assign controls = {1'b0, TRIM, BAND}

endmodule
