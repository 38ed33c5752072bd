..  ---------------------------------------------------------------------------
..  osc.rst   Ring oscillator and output buffer datasheet
..  ---------------------------------------------------------------------------

==========================================
1. Ring oscillator and output buffer
==========================================

1.1 Design
==========

The oscillator is a ring of three ``osc_stage`` cells. Each stage is an
inverter whose pull-down is split in two. One NMOS (NNFAST) goes straight to
vss and carries most of the fall current. A series pair of NMOS
(NNSTARVEDA and NNSTARVEDB) goes to vss through the starving devices on
node ns, so vctrl moves only part of the fall current and the ring is
lightly starved. The pull-up is not starved. Every gate is 20 nm long, as
the kit's design rules fix it, and every device carries the per-fin load
of Wire-load margins, section 2.

The starved pull-down is a stack of two because a single 20 nm device made
the gain 1.6 to 1.7 times higher at ss and 125 C than at ff and -40 C,
which would put the trim codes of the two corners further apart than the
trim range allows. The stack brings the ratio to about 1.25, and it also
gives the starved branch the longer channel that flicker noise favours.
The other devices are single gates, because a stack on the inverter
devices cost more than half the speed (Design failures met, section 1.4).

Four devices set the current that ns can sink. An SLVT NMOS (NNSTARVE)
with a 470 Ohm source resistor (RDEGEN) stays on across the whole 0.2 to
0.5 V control range, and RDEGEN straightens its current. A small RVT NMOS
(NNBOOST) in parallel adds gain above 0.35 V, where the ring's own gain
compresses. A small RVT PMOS (NPLIFT) from vdd to ns, gated by vctrl, lifts
ns at low vctrl and lets it go as vctrl rises, which fills the low end of
the window. An always-on 2-fin RVT NMOS (NNLEAK) holds ns low when the
starving devices let go below 0.2 V. Without it the starved gates load the
previous stage less as ns rises, and the ring ran faster as vctrl fell
below 0.2 V at ss and 125 C. Note that RDEGEN carries rscale, so the gain
moves with the resistor spread in the same direction as the filter
resistor.

Every stage output carries a binary band bank. Bit k is one capacitor of
2^k x 2.7 fF from the stage output to its own plate node, with one RVT
switch of 2^k x 3 fins from that node to vss. A band bit held high
switches its capacitor in, so band 0 is the fastest band and band 63 the
slowest. An off bit loads the stage through its floating plate, which
carries one wire load and the switch's drain fins. One capacitor a bit
keeps that to one wire load a bit, where 2^k unit cells would carry 2^k.
The switch fins scale with the capacitor, so every bit has the same RC.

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
Every device is at l = 20n.

========== ============ === ============= =====================================
Device     Model        l   nfin or value Role
========== ============ === ============= =====================================
NPUP       pmos_rvt     20n 96            pull-up
NNFAST     nmos_rvt     20n 56            unstarved pull-down
NNSTARVEDA nmos_rvt     20n 96            starved pull-down, upper of the stack
NNSTARVEDB nmos_rvt     20n 96            starved pull-down, lower of the stack
NNSTARVE   nmos_slvt    20n 30            starving device, degenerated
RDEGEN     resistor     -   470 Ohm       degeneration of NNSTARVE
NNBOOST    nmos_rvt     20n 14            starving device, gain at high vctrl
NPLIFT     pmos_rvt     20n 3             lift of ns, gain at low vctrl
NNLEAK     nmos_rvt     20n 2             holds ns low below 0.2 V
CBIT0-5    capacitor    -   2^k x 2.7 fF  band bit k
NSWITCH0-5 nmos_rvt     20n 2^k x 3       switch of band bit k
outbuf     rvt inverter 20n 4/16/64       three stages, NMOS and PMOS alike
========== ============ === ============= =====================================

1.4 Measured performance
========================

All figures are from the schematic netlists with wire loads, simulated in
ngspice with the output buffer driving 20 fF on p1 and an inverter of two
plus two fins on p2, at revision 7682a7b. The band edges come from the
oscillator testbench (``benches/osc.py``) under sign-off, ``signoff sim
signoff/pll.toml osc --corner CORNER``, which runs each corner at -40 and
125 C. The tuning curves and local gains at 25 C come from the same
testbench outside sign-off, ``python3 benches/osc.py --corner CORNER
--bands LIST``, which runs each band at eleven control voltages and reads
each frequency over about 15 periods.

The band ends at vctrl = 0.35 V and the figures of the 7 GHz band at tt are
given below.

================================== ============== ===================
Quantity                           Value          Run
================================== ============== ===================
Band 0 at 0.35 V                   12.17 GHz      tt, bands 0 and 63
Band 63 at 0.35 V                  3.36 GHz       tt, bands 0 and 63
Band for 7.0 GHz at 0.35 V (N=28)  18 (7.05 GHz)  tt, bands 13 to 25
Kvco at 0.35 V, band 18            3.56 GHz/V     tt, bands 13 to 25
Ring power, band 18 at 0.35 V      0.69 mW        tt, bands 13 to 25
Buffer power, band 13 at 8.01 GHz  0.13 mW        tt, bands 13 to 25
================================== ============== ===================

The tuning curves of the bands nearest 8, 7 and 6 GHz at tt are given
below (frequency in GHz). These are the bands that calibration picks for
N = 32, 28 and 24.

=========== ======== ======== ======== ======== ======== ======== ========
Band        0.20 V   0.25 V   0.30 V   0.35 V   0.40 V   0.45 V   0.50 V
=========== ======== ======== ======== ======== ======== ======== ========
13          7.488    7.621    7.812    8.008    8.213    8.405    8.568
18          6.584    6.707    6.874    7.047    7.227    7.397    7.540
25          5.627    5.737    5.878    6.025    6.178    6.324    6.447
=========== ======== ======== ======== ======== ======== ======== ========

The tuning plot that ``make plots`` draws was not redrawn for this ring,
because the plotting package is not installed on this machine, so it still
shows the former ring. The tables here hold the curves.

The local gain, from differences over 40 mV, is compared with the 0.30 to
0.40 V chord that trim measures. The ratios of each band are given in the
next table, with the band's chord.

===== ====== ========== ============ ============ ============
Run   Band   Chord      0.27 V       0.35 V       0.43 V
===== ====== ========== ============ ============ ============
tt    13     4.00 GHz/V 0.962        1.009        0.951
tt    18     3.53 GHz/V 0.951        1.010        0.953
tt    21     3.29 GHz/V 0.944        1.010        0.954
tt    25     3.01 GHz/V 0.936        1.010        0.955
tt    63     1.65 GHz/V 0.897        1.011        0.960
ss    5      3.76 GHz/V 0.985        1.013        0.843
ff    49     3.20 GHz/V 0.942        1.005        1.043
ff    62     2.75 GHz/V 0.940        1.006        1.046
===== ====== ========== ============ ============ ============

At ff and -40 C band 63 runs at 6.0 GHz at vctrl = 0.379 V and band 62 at
0.357 V, inside the 0.27 to 0.43 V lock window. Calibration picks band 62
for N = 24 there, and the model locks at 0.356 V (``make model-params``).

The band edges at 0.2 and 0.5 V over the bands that meet 6 to 8 GHz are
given for each corner and temperature. The overlap is the least overlap of
adjacent bands inside 6 to 8 GHz, as a percentage of the frequency. The
CPU time is that of both temperatures of the corner.

=================== ============ ============ ============ ========= ==========
Corner              Bands used   fmin (GHz)   fmax (GHz)   Overlap   CPU time
=================== ============ ============ ============ ========= ==========
tt, 0.70 V, -40 C   14 to 32     5.35         9.05         10.5 %    3.1 min
tt, 0.70 V, 125 C   9 to 25      5.25         8.97         10.8 %
ss, 0.665 V, -40 C  4 to 15      5.22         9.06         9.4 %     2.2 min
ss, 0.665 V, 125 C  1 to 11      5.19         9.08         9.3 %
ff, 0.735 V, -40 C  34 to 63     5.57         9.03         11.2 %    4.9 min
ff, 0.735 V, 125 C  24 to 53     5.27         9.00         11.5 %
=================== ============ ============ ============ ========= ==========

Every corner covers 6.0 to 8.0 GHz with vctrl within 0.2 to 0.5 V, and the
least overlap is 9.3 % (ss, 125 C) against the 3 % that the specification
asks for. At ss and 125 C band 0 lies wholly above 8 GHz and band 1 is the
fastest band used.

1.5 Limitations
===============

At ss the local gain at 0.43 V is 0.84 of the chord (band 5, 125 C), below
the 0.90 aimed for. At that corner the ring's gain compresses early, as vdd
is low and ns loses its headroom. More NNBOOST would raise it, but it
raises the ss chord too and lowers the trim code that calibration picks
there. With the trim of the previous bias, ss calibrated at the lowest code
(code 8 at every N, K / dC of 8.1 to 8.5). With the matched trim (Charge
pump, section 3.4) it calibrates at code 10 (``make model-params``). Three
changes that were tried are recorded in Design failures met, section 1.4,
and none reached 0.90 at ss. Calibration at ss puts the lock point at 0.29
to 0.35 V for every N, away from the compressed end. The previous ring
read 0.76 at 0.43 V at ss and 0.80 at 0.27 V at ff (``python3
benches/osc.py --corner ss --bands 5,7,9`` and ``--corner ff --bands
49,53,62,63`` on revision 13e9d3b). The
loop uses the local gain at its lock point, as the model does.

NPLIFT adds noise to ns. The model's jitter estimate at N = 24, the worst
N, rose from 1.02 to 1.16 ps at tt and from 2.08 to 2.48 ps at ss, against
the 5 ps of the jitter row (``signoff sim signoff/pll.toml model --corner
CORNER`` at revision 7682a7b, against the former ring's figures at revision
13e9d3b). At ff it is 0.62 ps.

The flatter curve keeps more gain at 0.5 V, where the pump's ripple is
largest. The worst reference spur of the pump bench rose from -46.87 to
-45.32 dBc (ff, 125 C, code 16, 0.5 V), and at ss and 125 C from -54.61 to
-52.76 dBc, against the -35 dBc of ref_spur and the -40 dBc of its stretch
row (``signoff sim signoff/pll.toml pump --corner CORNER`` at revision
7a82889, against Charge pump, replica amplifier and bias, section 4.8).

The ring power at tt is 0.69 mW, below the 1.2 mW budget, and 1.17 mW at
ff and -40 C. Frequencies come from schematic netlists with estimated wire
loads, and an extracted ring will run slower.
