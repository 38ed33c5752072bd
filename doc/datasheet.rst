.. --------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the transmit-clock PLL
.. --------------------------------------------------------------------------

=======================================
gwaith-clock 6-8 GHz transmit-clock PLL
=======================================

1. Description
==============

gwaith-clock is an integer-N charge-pump PLL that makes a 6.0 to 8.0 GHz
transmit clock for a serial-link PHY from a 250 MHz reference. It is
designed at transistor level on the ASAP7 predictive FinFET PDK at 0.7 V.
A tri-state PFD with NAND reset compares the reference with the divided
ring output. A source-switched charge pump, whose UP current is matched to
DN by a rail-to-rail replica amplifier, drives a series R-C filter with a
shunt capacitor. The filter voltage vctrl starves a three-stage inverter
ring with a 6-bit switched-capacitor band bank on each stage. The ring
runs from its own supply vddr (0.565 V), which a linear regulator
(ringreg) makes from vdd against a reference from the threshold difference
of two device flavours (ringref), so that the ring does not follow vdd. A TSPC 4/5
prescaler with program and swallow counters divides by N = 4P + S, so no
block but the ring, the output buffer and the prescaler's first stage runs
above 2 GHz. A self-biased beta multiplier sets every current, and its
5-bit trim sets the pump current.

The controller pll_ctrl is synthesisable SystemVerilog clocked from the
reference. It searches the band, trims the pump current so that the
bandwidth holds against the ring's gain and N, closes the loop and watches
lock. Bring-up code in C drives its register bus.

The block diagram is given below. pll is the analog subcircuit in
``circuits/pll.spice`` and pll_ctrl the logic in ``rtl/``.

::

   ref_in ─► inbuf ─► ┌─────┐ up  ┌────────┐ vctrl ┌──────┐   ┌──────────┐
                      │ pfd │────►│ cp     │──┬───►│ osc  │──►│ outbuf   │──► clk_out (20 fF)
               fb ──► │     │────►│ +cpamp │  │    │ 3 st │   └──────────┘
                      └─────┘ dn  └───▲────┘  │    └──┬───┘
                          ▲           │  ┌────┴───┐   │ band[5:0]
                          │      vbn,vbp │ lf     │   ▼
                          │  bias ◄─trim │ +calsw │ prescaler 4/5 ◄── mc
                          │      [4:0]   └────▲───┘   │ (≤ 2 GHz)
                          │           calref ─┘ vcal  │
                          └── fb ◄── program P ◄──────┤
                                     swallow S ───────┘
     pll_ctrl (SystemVerilog, clk = ref): sequencer, band search, pump trim,
     lock detect, registers. Drives band, trim, cal_en, cal_sel, pfd_en, p_sel, s

2. Pins
=======

2.1 pll
-------

The pins of the pll subcircuit are listed in the following table in
netlist order. Every control input takes CMOS levels of 0 V and vdd. Bit
0 of each bus is its least significant bit.

==============  =====  =========================================================
Pin             Dir    Function
==============  =====  =========================================================
vdd             power  supply, 0.70 V nominal
vss             power  ground
ref_in          in     250 MHz reference, characterised from a 1 kOhm source
clk_out         out    6.0 to 8.0 GHz clock, drives 20 fF
fb              out    divided clock, to the fb input of pll_ctrl
band0 to band5  in     ring band, 0 is the fastest and 63 the slowest
trim0 to trim4  in     pump trim code, Icp about 6.5 uA a code at tt
cal_en          in     high ties vctrl and the C1 node to vcal, 64 fins
cal_enb         in     the inverse of cal_en, 64 fins
sel0            in     calref tap vlo when high
sel1            in     calref tap vhi when high, vmid when both are low
pfd_en          in     high enables the PFD, low holds it in reset
p_sel           in     program counter, low for P = 6 and high for P = 7
s0 to s2        in     swallow count S, 0 to 3 with P = 6 and 0 to 4 with P = 7
==============  =====  =========================================================

cal_enb must be driven as the inverse of cal_en, because the two
calibration gates are transmission gates and pll holds no inverter for
them. pll_ctrl
never drives sel0 and sel1 high together, and that state has not been
simulated.

2.2 pll_ctrl
------------

The ports of pll_ctrl and the pll pins that they drive are listed in the
following table.

=======  =====  ===  ===================================  =================
Port     Width  Dir  Function                             pll pin
=======  =====  ===  ===================================  =================
ref_clk  1      in   250 MHz reference, the only clock    (same as ref_in)
rst_n    1      in   asynchronous reset, active low
fb       1      in   divided clock                        fb
addr     4      in   register address
wdata    8      in   write data, taken with we
we       1      in   write enable
re       1      in   read enable
rdata    8      out  read data, registered
band     6      out  ring band                            band0 to band5
trim     5      out  pump trim code                       trim0 to trim4
cal_en   1      out  calibration gate                     cal_en, and
                                                          cal_enb inverted
cal_sel  2      out  calref tap, 00 vmid, 01 vlo, 10 vhi  sel0 (bit 0),
                                                          sel1 (bit 1)
pfd_en   1      out  PFD enable                           pfd_en
p_sel    1      out  program counter                      p_sel
s        3      out  swallow count                        s0 to s2
=======  =====  ===  ===================================  =================

The parameters of pll_ctrl set the trim clamp (TRIM_MIN 8, TRIM_MAX 16),
the reset value of N (28) and the presets of manual mode, which a
co-simulation uses to start from a chosen band and code (Calibration and
lock logic, section 1.2).

3. Registers
============

The register map is given in the following table. A write is taken on a
rising edge of ref_clk with we high, and rdata is valid after the edge
that samples re. A write whose value lies outside its field is refused
whole. The register keeps its value, no calibration starts, and the
refused bit of STATUS is set.

=======  ==========  ======  ======  ==============================================
Address  Name        Access  Reset   Contents
=======  ==========  ======  ======  ==============================================
0x0      N           rw      28      divide ratio, 24 to 32, whose write starts
                                     calibration unless manual is set
0x1      K_LOW       rw      0x92    K bits 7 to 0
0x2      K_HIGH      rw      0x04    K bits 15 to 8 (K = 1170)
0x3      WINDOW      rw      0xB8    bits 3 to 0 log2 of the search window (256),
                                     bits 7 to 4 log2 of the trim window (2048),
                                     each at most 14
0x4      SETTLE_L    rw      0x00    settle wait bits 7 to 0
0x5      SETTLE_H    rw      0x01    settle wait bits 15 to 8 (256 cycles)
0x6      BAND        rw      63      band in manual mode and before the first
                                     calibration, 0 to 63
0x7      TRIM        rw      16      trim in manual mode and before the first
                                     calibration, 0 to 31
0x8      CONTROL     rw      0x00    bit 0 start (reads 0), bit 1 manual,
                                     bit 2 pfd_en in manual mode
0x9      STATUS      r, w1c  0x00    bit 0 lock, bit 1 loss of lock, bit 2 cal_done,
                                     bit 3 cal_fail, bit 4 busy, bit 5 refused
0xA      BAND_OUT    r       63      band driven to the ring
0xB      TRIM_OUT    r       16      trim driven to the pump
0xC      DC_LOW      r       0       count difference dC bits 7 to 0
0xD      DC_HIGH     r       0       count difference dC bits 15 to 8
0xE      CODE        r       0       trim code before the clamp, 0 to 31
0xF      FAIL        r       0x00    cal_fail reasons: bit 0 dC zero, bit 1 code
                                     above 31, bit 2 code outside the clamp,
                                     bit 3 end band out of reach, bit 4 final
                                     count more than half a band off
=======  ==========  ======  ======  ==============================================

Loss of lock and refused are sticky, and a write of 1 to either bit clears
it. Loss of lock is also cleared when calibration starts. K sets the trim
code to round(K / dC) with dC counted in the trim window, so K must scale
with that window. In manual mode band, trim and pfd_en follow BAND, TRIM
and bit 2 of CONTROL, and a write of N sets p_sel and s without starting a
calibration.

4. Frequency plan
=================

The output is N times the 250 MHz reference, with N from 24 to 32. The
divider settings and the bands that calibration chose in the model at each
corner are given in the following table (run P of section 6.1).

=====  =====  =====  ===========  =======  =======  =======
N      P      S      fout (GHz)   tt band  ss band  ff band
=====  =====  =====  ===========  =======  =======  =======
24     6      0      6.00         24       15       43
25     6      1      6.25         22       13       41
26     6      2      6.50         21       12       38
27     6      3      6.75         19       11       36
28     7      0      7.00         18       10       34
29     7      1      7.25         16       9        31
30     7      2      7.50         15       8        29
31     7      3      7.75         14       7        28
32     7      4      8.00         13       6        26
=====  =====  =====  ===========  =======  =======  =======

The 64 bands span about 1:4.0 at tt (band 0 at 12.22 GHz and band 63 at
3.05 GHz with vctrl at vdd/2), because the ring's speed moves with the
corner, the temperature and the capacitor spread (band 0 at vdd/2 runs at
9.80 GHz at ss and 125 C and 15.11 GHz at ff and -40 C). The ring runs on
its regulated supply vddr, which holds it near 0.565 V at every corner.
Adjacent bands overlap by at least 9.6 % inside 6 to 8 GHz (row
osc_band_overlap, run E). Over N = 24 to 32 calibration uses bands 13 to
24 at tt, 6 to 15 at ss and 26 to 43 at ff, so every corner keeps bands to
spare at both ends.

5. Operating conditions
=======================

The conditions under which every figure of this datasheet holds are the
specification's, and are listed in the following table.

===========================  ==============================================
Condition                    Value
===========================  ==============================================
PDK                          ASAP7 predictive FinFET, BSIM-CMG
Supply                       0.70 V +- 5 % (0.665 to 0.735 V)
Temperature                  -40 to 125 C
Reference                    250 MHz, noise floor -150 dBc/Hz
Divide ratio                 N = 24 to 32 in integer steps
Output load                  20 fF
Resistors and capacitors     ideal, +- 20 % over corners
Wire load                    0.15 fF on every local net
Threshold mismatch           15 mV (sigma) on every instance
On-die decoupling            2 nF on vdd and 3.3 nF on vddr, ideal, held by
                             the IP
===========================  ==============================================

The sign-off corners are given in the following table. The ring is
slowest hot and fastest cold on this PDK.

======  ========  ===========  ===========  ========================
Corner  Devices   Supply (V)   Temp (C)     Resistors, capacitors
======  ========  ===========  ===========  ========================
tt      tt        0.700        25           x 1.0
ss      ss        0.665        125          x 1.2
ff      ff        0.735        -40          x 0.8
======  ========  ===========  ===========  ========================

Rows that the oscillator and pump benches hold at both temperatures run
each corner at -40 and 125 C as well.

6. Performance
==============

6.1 Runs
--------

Every figure of this datasheet comes from one of the runs in the
following table, which later tables name by their letter. Transistor
figures come from the schematic netlists (xschem leaves with estimated
wire loads). No analog block is drawn, so no analog figure comes from a
layout. The logic's slack and routing come from the routed layout of
pll_ctrl.

===  ============================================================================
Run  Command, revision and result
===  ============================================================================
D    ``.ci/run`` on a clean clone of revision 1db3348 (empty HOME, 8 cores),
     the ring on its regulated supply. It ended ``SIGNOFF OPEN pll (not
     signed off)``, with all four planted faults caught and only the two
     rows of the pending list failing (section 13), in 92.1 CPU-minutes at
     0.461 ms a point of the reference deck
L    ``.ci/run`` on a clean clone of revision c7f1f6b (empty HOME, 8 cores),
     with the in-lock run started with the regulator carrying the ring. It
     ended ``SIGNOFF OPEN pll (not signed off)`` with the same two rows
     failing as run D and all four planted faults caught, in 83.3
     CPU-minutes at 0.480 ms a point. Its loop settling and model figures
     equal run D's, and it gives the in-lock figures
C    ``.ci/run`` on a clean clone of revision d73d330, the ring on vdd
     before its regulator, whose figures are kept where no later run
     replaced them
P    ``make model-params`` (``benches/model.py --corner C`` at tt, ss and ff)
     on revision b38036e, which wrote the model's parameter sets of run D
E    ``make osc-ends`` on revision c195289, the ring of run D
W    the wire-load runs of section 9
B    the block benches named in section 10
===  ============================================================================

6.2 Locked rows
---------------

Every row of the locked limits and every own row of the sign-off
configuration is given in the tables below with its figure at each corner
in run D, but for the rows of the in-lock run, which come from run L.
Where run D printed a row at both temperatures, the worse is given with
its temperature.

The oscillator and pump rows are given in the following table.

==================  ================  ==========  ==========  ==========  ==========  =========
Row                 Limit             Source      tt          ss          ff          Bench
==================  ================  ==========  ==========  ==========  ==========  =========
osc_low_edge        at most 6.0 GHz   schematic   5.26 GHz    5.24 GHz    5.32 GHz    osc
                                                  (125 C)     (-40 C)     (125 C)
osc_high_edge       at least 8.0 GHz  schematic   8.99 GHz    8.92 GHz    8.91 GHz    osc
                                                  (-40 C)     (125 C)     (125 C)
osc_band_overlap    at least 3 %      schematic   10.02 %     9.61 %      10.51 %     osc
                                                  (125 C)     (125 C)     (125 C)
osc_top_edge (own)  at least 8.8 GHz  schematic   12.53 GHz   10.35 GHz   15.01 GHz   osc
                                                  (125 C)     (125 C)     (125 C)
osc_bottom_edge     at most 5.7 GHz   schematic   2.92 GHz    2.02 GHz    4.30 GHz    osc
(own)                                             (-40 C)     (-40 C)     (-40 C)
cp_mismatch         at most 5 %       schematic   0.315 %     0.355 %     0.338 %     pump
cp_leak (own)       at most 0.1 %     schematic   0.0582 %    0.0973 %    0.0298 %    pump
ref_spur            at most -35 dBc   schematic   -47.40 dBc  -49.80 dBc  -44.94 dBc  pump
ref_spur_stretch    at most -40 dBc   schematic   -47.40 dBc  -49.80 dBc  -44.94 dBc  pump
(stretch)
cp_mismatch_random  at most 15 %      schematic   10.80 %     14.33 %     14.00 %     mismatch
calref_settling     at most 150 ns    schematic   74.3 ns     107.2 ns    49.5 ns     pump
(own)
supply_pushing      at most 5 GHz/V   schematic   0.79 GHz/V  1.27 GHz/V  0.62 GHz/V  supply
(own)                                             (-40 C)     (-40 C)     (-40 C)
supply_spur (own)   at most -40 dBc   schematic   -65.0 dBc   -68.1 dBc   -61.5 dBc   supply
                                                  (-40 C)     (-40 C)     (-40 C)
regulator_phase_    at least 60 deg   schematic   64.9 deg    64.6 deg    65.9 deg    supply
margin (own)                                      (-40 C)     (-40 C)     (-40 C)
regulator_startup   at most 1000 ns   schematic   391 ns      790 ns      70 ns       supply
(own)                                             (-40 C)     (-40 C)     (-40 C)
regulator_vddr_low  at least 0.525 V  schematic   0.559 V     0.562 V     0.557 V     supply
(own)                                             (125 C)     (125 C)     (125 C)
regulator_vddr_     at most 0.605 V   schematic   0.570 V     0.573 V     0.568 V     supply
high (own)                                        (-40 C)     (-40 C)     (-40 C)
==================  ================  ==========  ==========  ==========  ==========  =========

The pump figures are the worst over vout 0.2, 0.35 and 0.5 V and over
TRIM_MIN (8) and TRIM_MAX (16), and each lies at 125 C. calref_settling is
the slowest of four starts (either rail, both far-tap switches) at the
corner's own temperature. The spur is the
fundamental of the locked-state ripple on vctrl times the ring's gain
measured in the same run.

The own rows on the part under the specification's offsets, all from the
mismatch bench (30 seeds, schematic), are given in the following table.

===================  ===============  ============  ============  ============
Row                  Limit            tt            ss            ff
===================  ===============  ============  ============  ============
cp_leak_offsets      at most 0.25 %   0.570 %,      4.279 %,      0.026 %
                                      missed        missed
trim_bandwidth_low   at least 7 MHz   9.02 MHz      9.78 MHz      9.40 MHz
trim_bandwidth_high  at most 13 MHz   11.28 MHz     11.67 MHz     9.91 MHz
trim_phase_margin    at least 50 deg  57.2 deg      54.5 deg      55.3 deg
trim_cal_fail        0                0             0             9, missed
===================  ===============  ============  ============  ============

The closed-loop rows are given in the following table. The settling deck
holds pfd, cp, cpamp, bias, calref, lf and inbuf on transistors with the
ring and divider behavioural and fitted at the corner. The in-lock run
holds every block on transistors. Both take band, trim and pfd_en from
pll_ctrl co-simulated in Icarus. The rows with the suffix _tt read the
same figures and are held at the typical corner alone.

=====================  ================  =========  =========  =========  ======================
Row                    Limit             tt         ss         ff         Source, run
=====================  ================  =========  =========  =========  ======================
lock, lock_tt          at most 10 ps     3.47 ps    0.47 ps    3.61 ps    schematic, settling
                                                                          deck
lock_frequency,        at most 100 ppm   0.81 ppm   5.84 ppm   0.06 ppm   schematic, settling
lock_frequency_tt                                                         deck
lock_count,            0                 0          0          0          schematic, in-lock
lock_count_tt                                                             run L
lock_correction,       0.5 to 2          0.72       1.11       1.49       schematic, in-lock
lock_correction_tt                                                        run L
power                  at most 12 mW     1.42 mW    (1.15)     (1.81)     schematic, in-lock
                                                                          run L
power_stretch          at most 8 mW      1.42 mW    (1.15)     (1.81)     schematic, in-lock
(stretch)                                                                 run L
lock_start_vddr (own)  within 1 mV       -0.01 mV   +0.01 mV   -0.01 mV   schematic, in-lock
                                                                          run L
lock_start_drift       within 15 mV      -0.58 mV   +7.92 mV   -6.35 mV   schematic, in-lock
(own)                                                                     run L
model_phase_step       at most 20 %      3.24 %     4.16 %     4.21 %     model against the
                                                                          settling deck
model_frequency_step   at most 20 %      5.59 %     6.08 %     11.52 %    model against the
                                                                          settling deck
=====================  ================  =========  =========  =========  ======================

The power rows are held at tt alone, and the figures in parentheses are
printed beside them. Power is the mean supply power of the whole pll
subcircuit over ten reference cycles in lock at N = 28. It holds no
power of pll_ctrl. The in-lock run starts with the regulator carrying the
ring (Closed loop, section 1.3). lock_start_vddr reads vddr over its first
cycle against the regulator's settled level, and lock_start_drift the
drift of vctrl over its ten cycles. The correction ratio divides the
pump's charge by Icp times the sum of the ten fb - ref offsets, and in
lock the loop moves those offsets as it takes out the lock point's own
error (pending inlock_lock_point), so it reads nearer its limits (0.72 at
tt, 1.49 at ff) than in run D, where the window was read while the loop
pulled in.

The model rows are given in the following table. Each is the worst over
N = 24 to 32 (lock time, jitter and phase margin) or the value with the
least margin to either limit (bandwidth and control voltage). The model's
parameters come from block runs of the schematic netlists at the same
corner in the same run.

======================  ===============  =========  =========  =========
Row                     Limit            tt         ss         ff
======================  ===============  =========  =========  =========
lock_time               at most 2 us     1.29 us    1.36 us    1.20 us
bandwidth               7 to 13 MHz      10.48 MHz  11.17 MHz  10.37 MHz
phase_margin            at least 50 deg  57.8 deg   55.3 deg   55.6 deg
lock_control_voltage    0.2 to 0.5 V     0.368 V    0.304 V    0.392 V
jitter (estimate)       at most 5 ps     3.42 ps    4.51 ps    2.80 ps
======================  ===============  =========  =========  =========

The bandwidth row reads the open-loop crossover, not the closed-loop -3 dB
bandwidth (section 7). The jitter is an estimate from the ring's impulse
sensitivity, device noise from ``.noise`` and the reference floor,
integrated over 10 kHz to 100 MHz. ASAP7 has no flicker parameters of its
own, so the BSIM-CMG defaults apply (NOIA 6.25e39, EF 1). The ring's part
holds the noise of its regulated supply, which is the largest part at
every corner (Loop model, section 1.7.4). Beside it, broadband noise of
100 nV/rtHz on the IP's vdd would add 0.28 to 0.51 ps rms (section 6.4).

The divider and logic rows are given in the following table. The logic
and flow benches run once, with no transistor corner.

==================  =============  ===============================  ===================
Row                 Limit          Figure                           Source
==================  =============  ===============================  ===================
divider_count       0              0 at tt, ss and ff               schematic
(own)
divider_count_fast  0              0 at tt, ss and ff               schematic
(own)
logic_bench         0              0 failures in 734 checks, 2      logic against the
                                   listed misses                    model's sets
logic_slack_slow    at least 0 ns  0.049 ns (slow Liberty, 5 %      routed layout
                                   derate)
logic_slack_fast    at least 0 ns  0.021 ns (fast Liberty, 5 %      routed layout
                                   derate)
logic_route         0              0 violations                     routed layout
==================  =============  ===============================  ===================

6.3 Plots
---------

The following figures show the loop and its blocks. Each names the run
that drew it in the section that it illustrates.

.. figure:: lock_transient.png

   Settling deck at tt, fb - ref after the 0.5 ns phase step (Closed
   loop, section 1.2).

.. figure:: osc_tuning.png

   Tuning curves of the ring at tt (Ring oscillator and output buffer,
   section 1.4).

.. figure:: phase_noise.png

   Phase noise by source at tt and N = 28, from the model (Loop model,
   the noise budget of section 1.7).

.. figure:: pll_ctrl_layout.png

   Routed layout of pll_ctrl in the stock OpenROAD flow (Calibration and
   lock logic, section 2.3).

6.4 Supply
----------

The ring runs from vddr, which ringreg regulates from vdd against the
reference of ringref (Ring supply regulator, section 1). The pump, bias,
calref, filter, PFD, buffers and divider run from vdd. The supply bench
feeds the IP's vdd through the network in the next table, with the ring,
its regulator and reference and the output buffer behind it (Supply
bench, section 1).

============================  ====================  ============================
Element                       Value                 Note
============================  ====================  ============================
Package and grid resistance   0.3 Ohm               series, board to die
Package and grid inductance   0.5 nH                series, board to die
On-die decoupling on vdd      2 nF x cscale         held by the IP (pll.spice)
On-die decoupling on vddr     3.3 nF x cscale       held by ringreg
Supply noise density          100 nV/rtHz, white    on the IP's vdd, for the
                                                    noise jitter estimate
============================  ====================  ============================

The supply figures at each corner and temperature end in run D are given
in the following table. Pushing is the ring's frequency against the IP's
vdd at the 7 GHz lock point, and the spur is the ring's sideband of a
1 mV tone at 250 MHz on the IP's vdd. The noise jitter is an estimate from
the simulated sensitivity through the high-pass of a 7 MHz type-II loop,
printed beside the jitter row and not added to it. Power is drawn from
vdd by the ring, its regulator and reference and the output buffer.

=================== ========= ========= ========= ======= ======= ========= =========
Corner              Pushing   Spur      Noise     vddr    Power   Regulator Start-up
                    (GHz/V)   (dBc)     jitter    (V)     (mW)    margin    (ns)
                                        (ps)                      (deg)
=================== ========= ========= ========= ======= ======= ========= =========
tt, 0.70 V, -40 C   0.79      -65.0     0.40      0.568   0.89    64.9      391
tt, 0.70 V, 125 C   0.39      -69.6     0.30      0.562   0.97    68.9      320
ss, 0.665 V, -40 C  1.27      -68.1     0.51      0.572   0.68    64.6      790
ss, 0.665 V, 125 C  0.60      -68.5     0.45      0.566   0.90    70.5      683
ff, 0.735 V, -40 C  0.62      -61.5     0.36      0.566   1.22    65.9      70
ff, 0.735 V, 125 C  0.31      -67.4     0.28      0.559   1.19    68.7      44
=================== ========= ========= ========= ======= ======= ========= =========

Both supply rows hold at every corner and temperature end: pushing is at
most 1.27 GHz/V (ss, -40 C) against 5 GHz/V, and the spur at most
-61.5 dBc (ff, -40 C) against -40 dBc. The regulator's own rows hold as
well: its phase margin is at least 64.6 deg against 60, vddr stays within
0.557 to 0.573 V against the window of 0.525 to 0.605 V, and from vdd
= 0 V it settles within 1 % at most 790 ns after a 1 us ramp ends,
against 1 us. Between the corners the margin reads 59.9 deg with fast
devices, cold, and the passives at 1.2 (Crossings, section 1.4), which
the pending list holds. The supply-noise jitter of 0.28 to 0.51 ps rms
would add in power to the jitter row's figure. The pump, bias, calref and
filter stay on vdd, and their path from a tone on vdd to vctrl is not
simulated (pending supply_pump_path).

The regulator's output noise is part of the jitter row's figure, because
the model adds it to the ring's own (Loop model, section 1.7.4). It is the
largest single part, and the noise that the regulator was aimed at is
not reached (pending regulator_noise).

7. Definitions of the loop figures
==================================

The bandwidth row reads the open-loop crossover, the frequency where the
loop gain G = Icp Kvco Z(s) exp(-s Tref / 2) / (s N) falls to unity. The
phase margin is read at the same frequency. Both are taken at the lock
point of each N, with Kvco the local gain there. The 7 to 13 MHz of the
row apply to the crossover and not to the closed-loop -3 dB bandwidth,
which lies 1.6 to 1.8 times higher. The -3 dB bandwidth is the first
frequency above the peak where the jitter transfer G / (1 + G), from the
reference to the output, falls through -3 dB. The peaking is the height
of that peak above 0 dB.

Lock time counts from the end of trim. It holds the close step, in which
vcal returns to vmid for one settle wait (256 reference cycles, 1.024 us
at reset) before cal_en falls and pfd_en rises, and ends when the phase
error stays within 20 ps for 256 fb edges in a row. The loop's own
settling counts from the rise of pfd_en to the same point.

The figures beside the rows are given in the following table, from the
model in run D. The -3 dB bandwidth is given as its range over N = 24 to
32, and the peaking and the settling as their worst.

==================================  ========  ========  ========
Figure                              tt        ss        ff
==================================  ========  ========  ========
crossover, row bandwidth (MHz)      10.48     11.17     10.37
closed-loop -3 dB bandwidth (MHz)   17.59 to  18.25 to  16.60 to
                                    18.32     20.32     17.46
jitter-transfer peaking (dB)        1.57      1.22      2.24
lock time, row lock_time (us)       1.29      1.36      1.20
loop's own settling to 20 ps (us)   0.26      0.33      0.17
==================================  ========  ========  ========

The model bench prints these as bw_3db_min_mhz, bw_3db_max_mhz,
peaking_db and settling_us. They gate nothing.

8. Figure of merit
==================

The figure of merit is 10 log10((jitter / 1 s)^2 x power / 1 mW) in dB,
where a lower figure is better. It is given in the following table from
the jitter of run D and the power of run L at each corner. The jitter is
the model's estimate, worst over N, and the power is the in-lock run's on
transistors at N = 28.

========  ==============  ==========  ===============
Corner    Jitter (ps)     Power (mW)  FOM (dB)
========  ==============  ==========  ===============
tt        3.42            1.42        -227.8
ss        4.51            1.15        -226.3
ff        2.80            1.81        -228.5
========  ==============  ==========  ===============

The ring on its regulator draws less power than on vdd (1.58 mW at tt in
run C), but the regulator's noise raised the jitter from 1.49 ps, so the
figure of merit is -227.8 dB at tt against -234.5 dB in run C.

9. Wire-load margins
====================

Every local net carries 0.15 fF in sign-off, beside the per-fin device
load. With no analog layout, a doubled wire load of 0.30 fF
(``circuits/wires_double.spice``) stands in for the extracted wiring. Run
W is ``make wires-double`` on revision 5203237, against run C at 0.15 fF,
both of the ring on vdd. Run W has not been repeated on the ring on its
regulator.

Every row that ran was met with the doubled load. The mismatch bench
stopped at ss, because its committed model parameter set, measured at
0.15 fF, was 1.31 % off the ring there against the 1 % it allows, so its
six rows were not measured at 0.30 fF (Wire-load margins, section 1.1).
The rows with the least margin and the largest moves are given in the
following table (Wire-load margins, section 1.2 gives every row).

====================  ============  ==========  ==========  ==================
Row                   Where         0.15 fF     0.30 fF     Margin at 0.30 fF
====================  ============  ==========  ==========  ==================
osc_top_edge (own)    ss, 125 C     10.00 GHz   9.80 GHz    1.00 GHz
osc_bottom_edge       ff, -40 C     5.17 GHz    5.16 GHz    0.54 GHz
(own)
osc_band_overlap      ss, 125 C     7.10 %      6.60 %      3.60 %
lock                  tt            4.77 ps     5.01 ps     5.0 ps
model_frequency_step  ff            11.6 %      13.3 %      6.7 %
phase_margin          ff            55.6 deg    55.6 deg    5.6 deg
cp_leak (own)         ss, 125 C     0.0973 %    0.0973 %    0.0027 %
ref_spur              ff, 125 C     -44.89 dBc  -44.84 dBc  9.84 dB
====================  ============  ==========  ==========  ==================

10. Power by block
==================

The loop's power has not been measured by block. The in-lock run gives
the whole pll subcircuit only (1.42 mW at tt, 1.15 mW at ss and 1.81 mW
at ff in run L, with the regulator carrying the ring), and no run splits
the pump, replica amplifier, bias, calref and filter. The blocks that
their own benches measured (run B) are given in the following table.
Their conditions differ, so they do not add up to the in-lock figure.

=========  ============  ===========================  ==========================================
Block      tt (mW)       Condition                    Run
=========  ============  ===========================  ==========================================
inbuf      0.0001        250 MHz, 1 kOhm source       Reference Buffer, PFD, Calibration
                                                      Reference, Filter, section 1.2 (pfd-r1)
pfd        0.004         ref and fb aligned           same, section 2.2
osc and    0.66          band 18 at 0.35 V, from vdd  Ring oscillator and output buffer,
regulator                                             section 1.4 (revision c195289)
outbuf     0.18          band 13 at 8.01 GHz, 20 fF   same
prescaler  0.0138        8 GHz, N = 32                Feedback divider, section 1.5
counters   0.0040        8 GHz, N = 32                same
pll_ctrl   not measured
=========  ============  ===========================  ==========================================

The ring and its regulator draw 0.64 mW at ss and 125 C (band 10) and
0.64 mW at ff and -40 C (band 34) in the same runs, because vddr holds the
ring's supply near 0.565 V at every corner. The prescaler's and counters'
figures are of the divider on the ring of run C.

11. Mismatch
============

The mismatch bench draws a threshold offset of sigma 15 mV for every
transistor of bias, cp, cpamp and calref from 30 fixed seeds, so every
corner sees the same draws. It measures the UP/DN mismatch untrimmed at
TRIM_MIN and TRIM_MAX and vout 0.2, 0.35 and 0.5 V, the off-state leak
of every seed, and the spread of Icp(code) R / (vhi - vlo), which trim
relies on. It then runs the model's calibration on the seeds of the
highest and lowest ratio at every N. The figures of run D are given in
the following table (schematic).

==============================================  ==========  ==========  ==========
Figure                                          tt          ss          ff
==============================================  ==========  ==========  ==========
mismatch_pct, row cp_mismatch_random (at most   10.80       14.33       14.00
15 %)
leak_lock_pct, own row cp_leak_offsets (at      0.570,      4.279,      0.026
most 0.25 %), vout 0.27 to 0.43 V               missed      missed
leak_pct, vout 0.2 to 0.5 V, printed only       3.93        7.23        0.76
trim_spread_pct, rms, aim about 5 %             5.09        3.73        7.12
bandwidth after trim, extreme seeds (MHz)       9.02 to     9.78 to     9.40 to
                                                11.28       11.67       9.91
phase margin after trim, extreme seeds (deg)    57.2        54.5        55.3
trim_cal_fail, extreme seeds                    0           0           9, missed
==============================================  ==========  ==========  ==========

Run M2 of the pump datasheet read the same three mismatch figures and
put the worst at code 8 in every corner, at 0.2 V at tt and ff and 0.5 V
at ss (Charge pump, replica amplifier and bias, section 4.3).
The off UP units conduct from their drain where vbp sits below the top of
the lock window, and the offset of the UP return buffer lies across them,
so the leak under offsets misses its own row at tt and ss. At ff the seed
of the highest ratio clamps at TRIM_MAX and reads cal_fail at all nine N,
though its bandwidth stays inside 7 to 13 MHz. The spur deck on the seed
of the worst leak is not run (section 13).

12. Calibration and bring-up
============================

12.1 Calibration
----------------

Calibration runs with the loop open (pfd_en low, cal_en high) and counts
fb edges in the reference domain. A write of N or of the start bit starts
it from step 1 in any state and drops whatever is in flight.

1. vcal is set to vmid (vdd/2), the band to 63, and the settle wait runs
   (256 cycles at reset).
2. Band search at vmid. Six trials set one bit each, from bit 5 down, and
   count fb edges over the search window (256 cycles). A bit is kept when
   the count reaches the window.
3. Neighbour compare. The result b and b + 1 are counted again, and the
   band whose count is nearer the window is kept.
4. vcal is set to vlo and then to vhi, each after a settle wait, and the
   trim window (2048 cycles) is counted at each. dC is the difference.
5. The trim code is round(K / dC), clamped to TRIM_MIN and TRIM_MAX.
6. The checks of the FAIL register are made. If any fails, cal_done and
   cal_fail are set and the loop stays open with vcal at vmid.
7. Close. vcal returns to vmid for one settle wait, then cal_en falls,
   pfd_en rises and cal_done is set.

With the reset values the sequence takes about 7,250 reference cycles
(29 us). Lock detect then asserts lock when the running difference of fb
and reference counts stays within 1 over 256 cycles, and sets loss of
lock when it moves by 2. A missing reference or fb edge of any length is
also a loss of lock.

12.2 Bring-up code
------------------

The C code in ``fw/`` reaches the bus through two function pointers
(read, write) that the caller provides. Every wait polls STATUS a given
number of times, never for a given time. The calls are listed in the
following table.

====================  ======================================================
Function              Action
====================  ======================================================
pll_configure         checks the setup, clears CONTROL, writes K, the
                      windows, the settle wait and then N
pll_wait_calibration  polls until cal_done, reads band, trim, dC, code and
                      the fail reasons
pll_wait_lock         polls until lock or cal_fail
pll_bring_up          pll_configure, then waits for calibration and lock
pll_recalibrate       writes the start bit, then waits for calibration and
                      lock
pll_set_ratio         checks N, writes it, then waits for calibration and
                      lock
pll_supervise         polls STATUS and recalibrates on loss of lock, up to
                      a set number of times
pll_manual            checks band and trim, writes BAND and TRIM and sets
                      manual mode
====================  ======================================================

The calls return PLL_LOCKED (0), PLL_CAL_FAIL (1), PLL_TIMEOUT (2) or
PLL_LOST (3). N outside 24 to 32 returns PLL_BAD_RATIO (4), and a window
field above 14, a band above 63 or a trim code above 31 returns
PLL_BAD_SETUP (5), in each case before any bus access.

13. Known limits
================

The limits below stand at the revision of run D. All but the last two are
entries of ``signoff/pending``.

* The off pump leaks up to 0.570 % of Icp at tt and 4.279 % at ss inside
  the lock window under the specification's offsets, against 0.25 % (own
  row cp_leak_offsets). Three changes were tried and none is kept (Design
  failures met, section 1.2).
* On the seed of the highest trim ratio at ff, calibration clamps at
  TRIM_MAX and reads cal_fail at all nine N (own row trim_cal_fail). The
  seed needs code 20, and the pump leaks more than 0.1 % above code 17 at
  ss and 125 C, so the range 8 to 16 is not widened.
* Icp(code) R / (vhi - vlo) spreads 5.09 % rms at tt, 3.73 % at ss and
  7.12 % at ff over the 30 seeds, against an aim of about 5 %.
* The reference spur of the seed with the worst leak has not been
  simulated. Each such run costs about 2 CPU-minutes, for which the CI
  budget has no room. The earlier pump read -26.31 dBc at ss there
  against -35 dBc.
* The ring's local gain at 0.43 V is 0.76 of the 0.30 to 0.40 V chord at
  ss and 125 C, and 0.85 at 0.27 V at ff and -40 C, against an aim of
  0.90. Calibration puts the lock point at 0.30 to 0.39 V, and the loop
  rows read the gain there.
* With ss devices at 125 C and the passives at 0.8, the off pump leaks
  0.146 % of Icp at code 16 and 0.5 V, against 0.1 % (Crossings, section
  1.3, on the ring on vdd). Calibration picked code 13 there, where the
  leak was not measured (0.055 % at code 8).
* Where a count lies within one of a decision boundary, the logic can
  choose otherwise than the model: at N = 28 and ff the neighbour compare
  keeps band 33 where the model keeps 34. The loop locks at the logic's
  band and code.
* The ring regulator's output noise is 7.4 to 12.2 nV/rtHz at 10 MHz
  against the 5 aimed for, and it is the largest part of the jitter
  estimate (3.42 / 4.51 / 2.80 ps at tt / ss / ff against 5 ps).
* The regulator's phase margin reads 59.9 deg with fast devices, cold,
  and the passives at 1.2, against 60 deg (Crossings, section 1.4).
* A reference gap while calibration counts is not flagged. The count
  window in flight takes up to seven extra fb edges, and only lock detect
  reads the watchdog.
* A part that warms after calibration slows: from -40 to 125 C band 0 at
  0.5 V slows by 9.5 to 11 % and band 63 at 0.2 V by 6.5 to 8.5 %, while
  the bands that calibration picks tune 12.7 to 13.5 % over 0.2 to 0.5 V
  (the ring on vdd, ``make osc-ends`` on revision 9d46f6e). Nothing keeps
  vctrl centred as the temperature drifts, and pll_supervise
  recalibrates only once lock is lost. The trimmed bandwidth is not held
  either: a loop calibrated at one temperature end and run at the other
  can leave 7 to 13 MHz, and its phase margin can fall below 50 deg (band
  and code set at ss and ff at one end, loop run at the other, N = 24, 28
  and 32; a run outside the committed benches, not repeated here; pending
  temperature_tracking).
* The supply bench holds the ring, its regulator and the output buffer.
  The pump, bias, calref and filter stay on vdd, and their path from a
  tone on vdd to vctrl is not simulated (pending supply_pump_path). The
  pump, calref, bias and replica amplifier keep gates of 40 to 400 nm,
  which the kit's design rules do not allow (pending gate_length_blocks).
* The design is not signed off. Run D ended SIGNOFF OPEN: the two own
  rows cp_leak_offsets and trim_cal_fail fail and stand in the pending
  list, and every planted fault was caught.
* The spread-spectrum mode is not built.
