# ----------------------------------------------------------------------------
# pll_ctrl.sdc   Timing constraints of pll_ctrl (ps, fF)
# ----------------------------------------------------------------------------

current_design pll_ctrl

set ref_period 4000
set fb_period  1000
set bus_share  0.5

# ------------------------------------------------------------------ clocks ---
# fb is timed at 1 GHz. Band 0 at ff and -40 C runs near 18.2 GHz, which
# is about 760 MHz over N = 24, and the rest leaves room for vctrl at the
# rail. Every crossing between the clocks goes through a Gray code and a
# two-flop synchroniser or a handshake, so they are asynchronous groups.

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# ------------------------------------------------------------------ derate ---

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -------------------------------------------------------------- bus ports ---
# The bus is launched on the falling edge of ref_clk, so it takes half the
# period outside the block. The release of rst_n is timed the same way.

set bus_inputs [get_ports {rst_n addr[*] wdata[*] we re}]
set_input_delay  [expr {$ref_period * $bus_share}] -clock ref_clk $bus_inputs
set_output_delay [expr {$ref_period * $bus_share}] -clock ref_clk [get_ports {rdata[*]}]

# ---------------------------------------------------------- analog controls ---
# These set switches and references in the analog blocks, which are given
# many reference cycles to settle after a change. Each is still timed to its
# pin within one period, with no output delay, rather than left false.

set controls [get_ports {band[*] trim[*] cal_en cal_sel[*] pfd_en p_sel s[*]}]
set_output_delay 0 -clock ref_clk $controls
