.. --------------------------------------------------------------------------
.. divider.rst   Feedback divider datasheet
.. --------------------------------------------------------------------------

=====================
1. Feedback divider
=====================

The feedback divider divides the ring output by N = 4P + S, with P = 6 or 7
and S = 0 to 4 (N = 24 to 32). A TSPC 4/5 prescaler runs at the ring
frequency. A program counter of static flip-flops counts P prescaler cycles,
and a swallow decode holds the modulus control mc high for the first S of
them. Every device is a transistor of the kit. Figures below are from the
schematic netlist (no extraction) in ngspice-45.

1.1 Prescaler
=============

The prescaler holds three positive-edge TSPC flip-flops (Q1, Q2, Q3). The
next state is Q1 = not (Q2 or (Q3 and mc)), Q2 = Q1 and Q3 = Q2. With mc low
Q1 and Q2 form a four-state Johnson counter. With mc high the state 000 is
added after 001, so the cycle lasts five clock periods. The logic of Q1 is
placed in the input stage of its flip-flop as a clocked NAND of not Q2 and
not (Q3 and mc), so no static gate sits between a flip-flop and the next
input stage except the inverter that makes not Q2.

The clock input is one inverter of 2 + 2 fins, so the ring sees one
minimum gate. A second inverter of 4 + 4 fins drives the twelve clock gates.
The output is an inverter on Q1b, so its rising edge starts each prescaler
cycle. That inverter has 2 NMOS fins and 1 PMOS fin, which lowers its
threshold, because Q1b dips briefly when the clock rises while it stays high
(the usual TSPC output glitch). The mc input drives the upper NMOS of the
modulus NAND, so an mc edge does not couple into the dynamic Q3 node during
the low clock phase.

1.2 Counters
============

The program counter is a four-bit shift register (q0 to q3) fed back by
d0 = nand(q2, q3 or (q1 and not p_sel)). It steps through 7 states when
p_sel is high and 6 when it is low, and every other state falls into that
cycle within a few clocks, so no reset is needed. The states of one period
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Position
     - q0 q1 q2 q3, P = 7
     - q0 q1 q2 q3, P = 6
   * - 0
     - 1000
     - 1000
   * - 1
     - 1100
     - 1100
   * - 2
     - 1110
     - 1110
   * - 3
     - 1111
     - 0111
   * - 4
     - 0111
     - 0011
   * - 5
     - 0011
     - 0001
   * - 6
     - 0001
     -

Prescaler cycle k of the period divides by 5 when k < S. The prescaler reads
mc at the clock edge that leaves its state 001, four clock periods after the
counter edge (0.52 ns at N = 31 and 7.75 GHz). A late mc loses a swallow and
the loop would lock at the wrong frequency. So mc is never decoded from the
present state. The swallow decode looks at the state before each of the
positions 0 to 3 (0001, 1000, 1100, 1110, each found from two adjacent bits)
and enables each term with a threshold g1 to g4 (S at least 1 to 4). The
result is retimed by its own flip-flop on the same counter edge, so mc
settles one flip-flop delay after that edge.

The flip-flops are clocked-inverter master-slave latches with clocked
keepers, static at any clock rate. The slave reads the master node directly,
so the one-inverter skew between ck and ckb cannot race data through. fb is
an inverter on q3b and rises once a period at position 3.

1.3 Ports
=========

The prescaler ports are listed in the following table, in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.70 V
   * - clk
     - in
     - ring node, full swing, 2 + 2 fins of gate
   * - mc
     - in
     - high: divide by 5, low: divide by 4
   * - out
     - out
     - prescaler output, rises once a cycle

The divider ports are listed in the following table, in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.70 V
   * - clk
     - in
     - prescaler output
   * - p_sel
     - in
     - P = 7 when high, 6 when low
   * - s0 s1 s2
     - in
     - S = 0 to 4, LSB first, S never above P
   * - fb
     - out
     - one rising edge per N ring cycles, drives the PFD (about 1 fF)
   * - mc
     - out
     - modulus control to the prescaler

1.4 Sizes
=========

Every device is RVT at l = 20 nm. The sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - Fins (N / P)
     - Reason
   * - prescaler clock input
     - 2 / 2
     - the load the ring sees
   * - prescaler clock driver
     - 4 / 4
     - twelve clock gates
   * - TSPC input stage
     - 1 to 2 / 2
     - settles in half a clock period at 12 GHz
   * - TSPC evaluate stage
     - 2 + 2 / 1
     - fast evaluate, precharge only needs 1 fin
   * - TSPC output stage
     - 1 + 1 / 2
     - weaker than the evaluate stage, which keeps the output dip small
   * - prescaler output
     - 2 / 1
     - low threshold against the dip on Q1b
   * - counter flip-flops
     - 1 / 1, output 2 / 2
     - 400 ps prescaler cycle at the fastest
   * - swallow decode
     - 1 / 2
     - four PMOS in series
   * - fb driver
     - 2 / 2
     - PFD input

1.5 Measured figures
====================

The bench figures at each corner are given in the following table. Each
column is one run of the divider bench on the schematic netlist, with
transistors at the corner's models, supply, temperature and passive scale.
The count errors are the largest difference from N over every period
counted, at N x 250 MHz for N = 24 to 32 (count_error) and at 1.25 times
that for N = 24 and 32 (count_error_fast). The delay runs from the clock
edge to the fb edge at N = 28.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (0.70 V, 25 C)
     - ss (0.665 V, 125 C)
     - ff (0.735 V, -40 C)
   * - count_error
     - 0
     - 0
     - 0
   * - count_error_fast
     - 0
     - 0
     - 0
   * - divider_delay_ps
     - 85.7
     - 118.4
     - 63.7
   * - prescaler power at 8 GHz (mW)
     - 0.0138
     - 0.0118
     - 0.0168
   * - counter power at 8 GHz (mW)
     - 0.0040
     - 0.0035
     - 0.0047
   * - highest correct clock, full swing on vdd (GHz)
     - 31.0
     - 22.0
     - 42.0

The power is taken at N = 32 over whole fb periods of the same runs. At tt
it is 1.4 % of the 1.0 mW budget of the prescaler and 0.5 % of the 0.8 mW
budget of the counters, because every device is one to four fins and only
the prescaler runs at the ring frequency.

The highest correct clock was found by separate runs of the same bench
functions at raised clock frequency, stepping up and then halving the
interval to 0.5 GHz. The search used N = 24 (divide by 4 only) and N = 31
(both moduli), because only the prescaler runs at the clock rate. At ss the
result was then checked for every N from 24 to 32. The tt and ff figures
rest on N = 24 and 31 alone. The first failures were
at 22.5 GHz (ss), 31.5 GHz (tt) and 42.5 GHz (ff), where the prescaler
divides by 6 in place of 5. In these runs the bench's clock swung fully
on vdd (section 1.6).

The timing of mc was measured at ss with N = 31 at 7.75 GHz, in one run of
the same deck with mc written out as well. mc crossed vdd/2 between 86 and
90 ps after the clock edge that starts the prescaler cycle, and at least
426 ps before the clock edge at which the prescaler reads it (516 ps after
the start). Every period counted 31.

1.5.1 With the per-fin device load
----------------------------------

The figures above predate the per-fin device load that tools/finload.py
adds to every netlist (cfin_sd, cfin_gate and cfin_gc of the wire-load
file). The divider bench was run again with that load at every corner
(``signoff sim signoff/pll.toml divider --corner CORNER`` on revision
efef51c, schematic), and its figures are given in the following table
beside those above.

=============================  ==================  ==================  ==================
Figure                         tt, before / now    ss, before / now    ff, before / now
=============================  ==================  ==================  ==================
count_error                    0 / 0               0 / 0               0 / 0
count_error_fast               0 / 0               0 / 0               0 / 0
divider_delay_ps               85.7 / 146.05       118.4 / 206.84      63.7 / 104.26
prescaler power, 8 GHz (mW)    0.0138 / 0.0232     0.0118 / 0.0200     0.0168 / 0.0269
counter power, 8 GHz (mW)      0.0040 / 0.0066     0.0035 / 0.0059     0.0047 / 0.0076
highest clock, vdd (GHz)       31.0 / at least 18  22.0 / 12           42.0 / at least 25
=============================  ==================  ==================  ==================

Both count rows hold at every corner, and the delay rises by 1.6 to 1.75
times. The highest correct clock was searched with the same bench
functions at N = 24 and 31 as before, but only at ss, where 12 GHz counted
right and 13 GHz gave 26 and 32 cycles. At tt only 16 and 18 GHz were run
and at ff only 22 and 25 GHz, and every count was right, so those two
figures are lower bounds. These clocks too swung fully on vdd. At the top
level the prescaler takes its clock from ring node p2, which swings only to
vddr. Driven that way at ss and 125 C, the divider miscounts with band 0 at
vctrl = 0.5 V (N = 24, 31 and 32 count 30, 35 and 35 cycles), a frequency
that neither lock nor the band search reaches. With the three per-fin
values raised by 30 % at ss, N = 32 at 10 GHz and N = 24 at 7.5 GHz still
counted 32 and 24, with delays of 239.1 and 230.1 ps. No size was changed.

1.6 Bench
=========

The divider bench drives the prescaler clock from ideal edges through two
inverters of 2 + 2 fins, so edges and source impedance are real. The
inverters run on 0.525 V, the low end of the ring supply's window, where the
prescaler's clocked PMOS is furthest from off. The figures of sections 1.5
and 1.5.1 come from runs before that, with the inverters on vdd. Two runs
side by side step through N = 24 to 28 and N = 29 to 32, with the clock at
N x 250 MHz, then at 1.25 times that for N = 24 and 32 (the fastest
band-search trial). The first segment lasts 3.1 fb periods and ignores the
first, in which the supplies ramp up in 50 ps without an operating point,
because the latches do not converge to one. Every later segment lasts 3.05
fb periods and ignores the period that ends at its first fb edge, in which
the counters pass from the old settings to the new. Either way at least one
whole period is counted at the new settings.

p_sel and s are driven through 1 kOhm by ramps of 30 ps. Each ramp is
centred a quarter of a clock period after the last rising clock edge that
lets it end before its segment starts, so it lies between a rising and a
falling clock edge. Only the clock, the prescaler output, fb and the two
supply currents are saved. Clock and fb waveforms are written out and their
rising edges found at vdd/2. Each fb edge is tagged with the number of clock
edges before it, and the difference of tags is the count of that period.
The delay is taken from the clock edge that starts the prescaler cycle (the
last clock edge before the prescaler output rises) to the fb edge.

The time step is at most 2 ps. With settings changed in 20 ps by an ideal
source at the segment start and five fb periods a segment, a 2 ps step
stopped the run at 21 ns with "timestep too small" at a change of s2 (tt),
so that bench ran at 1 ps. The comparison of the two steps is given in the
run-time datasheet (section 1.5).
