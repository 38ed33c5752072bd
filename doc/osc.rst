..  ---------------------------------------------------------------------------
..  osc.rst   Ring oscillator and output buffer datasheet
..  ---------------------------------------------------------------------------

==========================================
1. Ring oscillator and output buffer
==========================================

1.1 Design
==========

The oscillator is a ring of three ``osc_stage`` cells. Each stage is an
inverter whose pull-down is split in two. One NMOS (NNFAST) goes straight to vss
and carries most of the fall current. A second NMOS (NNSTARVED) goes to vss through
the starving devices, so vctrl moves only part of the fall current and the
ring is lightly starved. The pull-up is not starved.

The starving devices are an SLVT NMOS (NNSTARVE) with a 500 Ohm source resistor
(RDEGEN) and a small RVT NMOS (NNBOOST) in parallel. NNSTARVE stays on across the whole
0.2 to 0.5 V control range and RDEGEN flattens its gain near threshold. The ring's
own frequency gain falls as the starved branch gets stronger, and NNBOOST, whose
gain rises above 0.35 V, offsets part of that fall. Note that RDEGEN carries
rscale, so the gain moves with the resistor spread in the same direction as
the filter resistor.

Every stage output carries a binary band bank. Bit k is 2^k unit cells, and
each unit has its own 1.8 fF capacitor from the stage output to its own
switch node and its own 6-fin RVT switch to vss. A band bit held high
switches its units in, so band 0 is the fastest band and band 63 the
slowest. The ring and starving devices use twice the minimum length where
the band-0 speed allows it, to lower flicker noise.

The output buffer is a chain of three inverters with a fanout of about 4
into the 20 fF load. Its output is the inverse of p1.

1.2 Ports
=========

The ports are listed below in netlist order.

=========== ==================================================================
Cell        Ports
=========== ==================================================================
osc_stage   vdd vss in out vctrl band0 band1 band2 band3 band4 band5
osc         vdd vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3
outbuf      vdd vss in out
=========== ==================================================================

In the PLL, p1 drives the output buffer and p2 the prescaler clock input.
Both loads are below 2 % of a stage load, so p3 has no dummy load.

1.3 Sizes
=========

The device sizes of one stage and of the buffer are given in the table.

========= ============= ======== ======== =========================================
Device    Model         l        nfin     Role
========= ============= ======== ======== =========================================
NPUP      pmos_rvt      40n      96       pull-up
NNFAST    nmos_rvt      40n      56       unstarved pull-down
NNSTARVED nmos_rvt      40n      96       starved pull-down
NNSTARVE  nmos_slvt     20n      32       starving device, degenerated
RDEGEN    resistor      500 Ohm  -        degeneration of NNSTARVE
NNBOOST   nmos_rvt      20n      8        starving device, gain at high vctrl
CUNIT1-63 capacitor     1.8 fF   -        band unit
NSWITCH*  nmos_rvt      20n      6        band unit switch
outbuf    rvt inverter  20n      4/16/64  three stages, NMOS and PMOS alike
========= ============= ======== ======== =========================================

1.4 Measured performance
========================

All figures are from the schematic netlists with wire loads, simulated in
ngspice with the output buffer driving 20 fF on p1 and an inverter of two
plus two fins on p2. They were made by the oscillator testbench
(``benches/osc.py``), one run per corner.

The band ends at vctrl = 0.35 V and the gain at the 7 GHz band are given
below.

================================== ============== ======================
Quantity                           Value          Corner, run
================================== ============== ======================
Band 0 at 0.35 V                   13.44 GHz      tt, bench coarse pass
Band 63 at 0.35 V                  3.49 GHz       tt, bench coarse pass
Band for 7.0 GHz at 0.35 V (N=28)  21 (6.98 GHz)  tt, bench coarse pass
Kvco at 0.35 V, band 21            3.53 GHz/V     tt, tuning run band 21
Ring power at 6.98 GHz             0.69 mW        tt, tuning run band 21
Buffer power at 8.43 GHz           0.14 mW        tt, tuning run band 16
================================== ============== ======================

The tuning curves of the bands nearest 8, 7 and 6 GHz at tt are given
below (tuning runs of bands 16, 21 and 26, frequency in GHz). No figure was
plotted, because the plotting package is not installed on the design
machines.

=========== ======== ======== ======== ======== ======== ======== ========
Band        0.20 V   0.25 V   0.30 V   0.35 V   0.40 V   0.45 V   0.50 V
=========== ======== ======== ======== ======== ======== ======== ========
16          7.393    7.539    7.712    7.906    8.106    8.286    8.429
21          6.524    6.652    6.805    6.975    7.153    7.312    7.438
26          5.835    5.949    6.085    6.238    6.397    6.539    6.652
=========== ======== ======== ======== ======== ======== ======== ========

The local gain of band 21, from differences over 40 mV, is compared with its
0.30 to 0.40 V chord of 3.48 GHz/V in the next table.

=========== ============ ===============
vctrl       Local gain   Ratio to chord
=========== ============ ===============
0.27 V      3.02 GHz/V   0.87
0.35 V      3.53 GHz/V   1.01
0.43 V      3.13 GHz/V   0.90
=========== ============ ===============

The band edges at 0.2 and 0.5 V over the bands that meet 6 to 8 GHz are
given for each corner. The overlap is the least overlap of adjacent bands
inside 6 to 8 GHz, as a percentage of the frequency.

=========================== ============ ============ ============ ========= ==========
Corner                      Bands used   fmin (GHz)   fmax (GHz)   Overlap   Run time
=========================== ============ ============ ============ ========= ==========
tt, 0.70 V, 25 C            13 to 32     5.28         8.91         10.3 %    240 s
ss, 0.665 V, 125 C          2 to 13      5.40         8.97         8.2 %     146 s
ff, 0.735 V, -40 C          37 to 63     5.84         9.02         11.1 %    258 s
ss, 0.665 V, -40 C          5 to 17      5.34         8.96         9.7 %     194 s
ff, 0.735 V, 125 C          27 to 58     5.33         8.96         10.6 %    360 s
=========================== ============ ============ ============ ========= ==========

Every corner covers 6.0 to 8.0 GHz with vctrl within 0.2 to 0.5 V, and the
least overlap is 8.2 % (ss, 125 C) against the 3 % that the specification
asks for.

1.5 Limitations
===============

The local gain of band 21 at tt is 0.87 of the chord at 0.27 V and 0.90 at
0.43 V, so the 10 % target is missed at the low end by about 3 %. The
degenerated SLVT device alone gave 1.10 and 0.69, and the RVT device trades
the high end against the low end. The loop must use the local gain at its
lock point, as the model does.

At ff and -40 C band 63 reaches 6.0 GHz only at about vctrl = 0.25 V, below
the 0.27 V edge of the lock window, so N = 24 locks outside that window at
that corner. A slower band 63 (a wider bank) would move it inside.

The ring power at tt is 0.69 mW, below the 1.2 mW budget. The crossing
at ff and 125 C was run at 0.735 V, not 0.665 V. Frequencies come from
schematic netlists with estimated wire loads, and an extracted ring will run
slower.
