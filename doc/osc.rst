..  ---------------------------------------------------------------------------
..  osc.rst   Ring oscillator and output buffer datasheet
..  ---------------------------------------------------------------------------

==========================================
1. Ring oscillator and output buffer
==========================================

1.1 Design
==========

The oscillator is a ring of three ``osc_stage`` cells. Its supply is vddr,
the output of the ring regulator, which is 0.565 V nominal and stays within
0.525 to 0.605 V over process, temperature, vdd and offsets. The stage's
vdd port is wired to vddr at the top level. Each stage is an inverter whose
pull-down is split in two. One NMOS (NNFAST) goes straight to vss and
carries most of the fall current. A series pair of NMOS (NNSTARVEDA and
NNSTARVEDB) goes to vss through the starving devices on node ns, so vctrl
moves only part of the fall current and the ring is lightly starved. The
pull-up is not starved. Every gate is 20 nm long, as the kit's design rules
fix it, and every device carries the per-fin load of Wire-load margins,
section 2.

The regulated supply is there to remove the ring's supply pushing. From vdd
the RVT ring moved about 25 GHz/V with its supply against a Kvco of about
4 GHz/V. At 0.525 V the same ring ran band 0 at 6.4 GHz at ss and 125 C,
below the top edge, so the inverter devices are LVT and the starved stack
is SLVT. The sizes of NPUP and NNFAST are those of the RVT ring.

The starved pull-down is a stack of two because a single 20 nm device made
the gain 1.6 to 1.7 times higher at ss and 125 C than at ff and -40 C,
which would put the trim codes of the two corners further apart than the
trim range allows. It also gives the starved branch the longer channel that
flicker noise favours. The stack is SLVT because on vddr an RVT or LVT
stack runs out of gate drive at ss and 125 C, where its chord fell to 0.8
and 0.9 of that at ff and -40 C. The SLVT stack gives about 1.1. The other
devices are single gates, because a stack on the inverter devices cost
more than half the speed (Design failures met, section 1.4).

Four devices set the current that ns can sink. An SLVT NMOS (NNSTARVE)
with a 470 Ohm source resistor (RDEGEN) stays on across the whole 0.2 to
0.5 V control range, and RDEGEN straightens its current. A small RVT NMOS
(NNBOOST) in parallel adds gain above 0.35 V, where the ring's own gain
compresses. A small RVT PMOS (NPLIFT) from the stage supply to ns, gated by
vctrl, lifts ns at low vctrl and lets it go as vctrl rises, which fills the
low end of the window. An always-on 2-fin RVT NMOS (NNLEAK), whose gate is
on the stage supply, holds ns low when the starving devices let go below
0.2 V. Without it the starved gates load the previous stage less as ns
rises, and the ring ran faster as vctrl fell below 0.2 V at ss and 125 C.
Note that RDEGEN carries rscale, so the gain moves with the resistor spread
in the same direction as the filter resistor. vctrl is referred to vss, so
the control range is the same as on vdd.

Every stage output carries a binary band bank. Bit k is one capacitor of
2^k x 2.7 fF from the stage output to its own plate node, with one RVT
switch of 2^k x 3 fins from that node to vss. A band bit held high
switches its capacitor in, so band 0 is the fastest band and band 63 the
slowest. The band gates are driven at vdd, above the ring's swing. An off
bit loads the stage through its floating plate, which carries one wire load
and the switch's drain fins. One capacitor a bit keeps that to one wire
load a bit, where 2^k unit cells would carry 2^k. The switch fins scale
with the capacitor, so every bit has the same RC.

The output buffer is a chain of three inverters with a fanout of about 4
into the 20 fF load. Its output is the inverse of p1. The buffer and the
prescaler stay on vdd and take p1 and p2 at the vddr swing. The buffer's
input inverter is LVT, with 5 NMOS fins against 4 PMOS fins, so that its
threshold sits near the middle of the vddr swing and it follows the ring
up to band 0 at ss and 125 C. With the RVT input of the ring on vdd its
output stayed high at band 0 at tt and -40 C (Design failures met,
section 1.4).

The ring was sized against the ends of vddr's window in three-stage ring
runs of the schematic netlist of revision d7b9863, with vddr from an ideal
source, the output buffer into 20 fF and a 2-fin inverter on p2, both on
vdd, and a start from uic (Design failures met, section 1.4). The top edge
is band 0 at 0.5 V with vddr at 0.525 V, the bottom edge band 63 at 0.2 V
with vddr at 0.605 V, and the overlap and chord are taken with vddr at
0.565 V. These figures at each corner and temperature end are given below.
Section 1.4 gives the testbench figures with the regulator in place.

=================== =========== =========== ======== ============ ======= =======
Corner              Top edge    Bottom edge Overlap  Chord, 7 GHz 0.27 V  0.43 V
=================== =========== =========== ======== ============ ======= =======
tt, 0.70 V, -40 C   11.51 GHz   3.29 GHz    10.8 %   3.82 GHz/V   0.845   0.914
tt, 0.70 V, 125 C   11.38 GHz   3.15 GHz    10.1 %   3.61 GHz/V   1.027   0.746
ss, 0.665 V, -40 C  9.43 GHz    2.26 GHz    10.5 %   4.21 GHz/V   0.835   0.938
ss, 0.665 V, 125 C  9.29 GHz    2.16 GHz    9.7 %    3.86 GHz/V   1.000   0.760
ff, 0.735 V, -40 C  13.89 GHz   4.88 GHz    11.3 %   3.64 GHz/V   0.852   0.893
ff, 0.735 V, 125 C  13.72 GHz   4.66 GHz    10.5 %   3.39 GHz/V   1.046   0.737
=================== =========== =========== ======== ============ ======= =======

The last two columns are the local gain over 40 mV as a ratio to the
0.30 to 0.40 V chord. Every corner covers 6.0 to 8.0 GHz, with fmin of
5.30 to 5.36 GHz and fmax of 8.89 to 9.20 GHz. At 0.2 and 0.5 V every band
is slower than the one before it, and the curves of bands 0 and 63 and of
the bands near 6, 7 and 8 GHz rise monotonically from 0.2 to 0.5 V. The chord of the bands near 6 and 8 GHz spans 2.92 to 4.64 GHz/V.
The ring still moves 23 to 24 GHz/V with vddr near 7 GHz at tt, ss and
ff, so the rejection of supply noise rests on the regulator. The ring
draws 1.09 mA near 7 GHz at tt and 25 C, and 1.78 mA at its heaviest
point (band 0 at 0.5 V, ff and -40 C, vddr at 0.605 V).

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
NPUP       pmos_lvt     20n 96            pull-up
NNFAST     nmos_lvt     20n 56            unstarved pull-down
NNSTARVEDA nmos_slvt    20n 96            starved pull-down, upper of the stack
NNSTARVEDB nmos_slvt    20n 96            starved pull-down, lower of the stack
NNSTARVE   nmos_slvt    20n 30            starving device, degenerated
RDEGEN     resistor     -   470 Ohm       degeneration of NNSTARVE
NNBOOST    nmos_rvt     20n 9             starving device, gain at high vctrl
NPLIFT     pmos_rvt     20n 3             lift of ns, gain at low vctrl
NNLEAK     nmos_rvt     20n 2             holds ns low below 0.2 V
CBIT0-5    capacitor    -   2^k x 2.7 fF  band bit k
NSWITCH0-5 nmos_rvt     20n 2^k x 3       switch of band bit k
NPIN/NNIN  lvt inverter 20n 4 / 5         buffer input, threshold near vddr/2
outbuf     rvt inverter 20n 16/64         second and third stage, alike
========== ============ === ============= =====================================

1.4 Measured performance
========================

All figures are from the schematic netlists with wire loads and the
per-fin device load, simulated in ngspice with the ring on its regulator
(ringref and ringreg on vdd, the ring on vddr), the output buffer on vdd
driving 20 fF on p1 and an inverter of two plus two fins on p2. The
capacitors are ideal. The band edges come from the oscillator testbench
(``benches/osc.py``) under sign-off, run by ``make osc-ends`` on revision
c195289, which runs every corner at -40 and 125 C. The tuning curves and
local gains come from the same testbench outside sign-off, ``python3
benches/osc.py --corner CORNER --bands LIST`` on revision c195289, at the
corner's own temperature, for the bands that calibration picks for N =
32, 28 and 24 (``make model-params`` on revision b38036e).

The band ends of the ring at tt and the figures of the 7 GHz band are
given below.

================================== ============== ==========================
Quantity                           Value          Run
================================== ============== ==========================
Band 0 at 0.5 V                    12.53 GHz      osc-ends, tt at 125 C
Band 63 at 0.2 V                   2.82 GHz       osc-ends, tt at 125 C
Band for 7.0 GHz (N = 28)          18 (6.92 GHz   tuning, tt, bands 13 to 24
                                   at 0.35 V)
Kvco, 0.30 to 0.40 V chord, band   3.70 GHz/V     tuning, tt, bands 13 to 24
18
vddr at 0.35 V                     0.569 V        tuning, tt, bands 13 to 24
Ring and regulator power from      0.66 mW        tuning, tt, bands 13 to 24
vdd, band 18 at 0.35 V
Buffer power, band 13 at 8.01 GHz  0.18 mW        tuning, tt, bands 13 to 24
================================== ============== ==========================

The tuning curves of the bands that calibration picks at tt are given
below (frequency in GHz).

=========== ======== ======== ======== ======== ======== ======== ========
Band        0.20 V   0.25 V   0.30 V   0.35 V   0.40 V   0.45 V   0.50 V
=========== ======== ======== ======== ======== ======== ======== ========
13          7.438    7.604    7.798    8.010    8.223    8.406    8.547
18          6.419    6.564    6.732    6.917    7.102    7.260    7.382
24          5.506    5.630    5.774    5.932    6.090    6.225    6.329
=========== ======== ======== ======== ======== ======== ======== ========

The local gain, from differences over 40 mV, is compared with the 0.30 to
0.40 V chord that trim measures. The ratios of each band are given in the
next table, with the band's chord.

===== ====== ========== ============ ============ ============
Run   Band   Chord      0.27 V       0.35 V       0.43 V
===== ====== ========== ============ ============ ============
tt    13     4.26 GHz/V 0.900        1.022        0.839
tt    18     3.70 GHz/V 0.903        1.022        0.837
tt    24     3.16 GHz/V 0.905        1.021        0.836
ss    6      4.14 GHz/V 0.996        1.020        0.765
ss    10     3.85 GHz/V 1.002        1.020        0.761
ss    15     3.33 GHz/V 1.005        1.019        0.759
ff    26     4.11 GHz/V 0.851        1.020        0.892
ff    34     3.54 GHz/V 0.852        1.019        0.892
ff    43     3.05 GHz/V 0.853        1.018        0.893
===== ====== ========== ============ ============ ============

The range figures at each corner and temperature end are given next. fmin
and fmax are the band edges at 0.2 and 0.5 V over the bands that meet 6
to 8 GHz, and the overlap is the least overlap of adjacent bands inside
6 to 8 GHz. The top edge is band 0 at 0.5 V and the bottom edge band 63 at
0.2 V.

=================== =========== =========== ========= ============ ============
Corner              fmin (GHz)  fmax (GHz)  Overlap   Top edge     Bottom edge
=================== =========== =========== ========= ============ ============
tt, 0.70 V, -40 C   5.26        8.99        10.7 %    13.36 GHz    2.92 GHz
tt, 0.70 V, 125 C   5.26        9.06        10.0 %    12.53 GHz    2.82 GHz
ss, 0.665 V, -40 C  5.24        8.93        10.3 %    11.13 GHz    2.02 GHz
ss, 0.665 V, 125 C  5.16        8.92        9.6 %     10.35 GHz    1.94 GHz
ff, 0.735 V, -40 C  5.31        9.00        11.1 %    15.90 GHz    4.30 GHz
ff, 0.735 V, 125 C  5.32        8.91        10.5 %    15.01 GHz    4.16 GHz
=================== =========== =========== ========= ============ ============

Every corner covers 6.0 to 8.0 GHz with vctrl within 0.2 to 0.5 V, and the
least overlap is 9.6 % (ss, 125 C) against the 3 % that the specification
asks for. The top edge binds at ss and 125 C, 10.35 GHz against the 8.8 GHz
of osc_top_edge with vddr at its nominal level, and 9.29 GHz with vddr
held at 0.525 V, the low end of its window (section 1.1). The bottom edge
binds at ff and -40 C, 4.30 GHz against 5.7 GHz, and 4.88 GHz with vddr
held at 0.605 V.

``osc_tuning.png`` shows three bands at each corner's own temperature,
with the ring on its regulator (``tools/plots.py --tuning --doc`` on
revision 1db3348).

Calibration picks codes 11 at tt, 9 and 10 at ss and 13 at ff over N =
24 to 32, with the local gain at the lock point from 3.1 to 4.3 GHz/V
(``make model-params`` on revision b38036e, Loop model, section 1.7.3).

1.5 Limitations
===============

The per-fin device load is an estimate from the kit's extracted standard
cells (Wire-load margins, section 2), not an extraction of this ring. The
band capacitors are ideal, because the kit has no capacitor device, so the
plate-to-substrate capacitance of a drawn capacitor is not counted. It
loads an off bit's plate like its switch's drain does, and a few percent
of each capacitor on its plate would take part of the top edge's margin.

The local gain at 0.43 V is 0.76 of the chord at ss and 125 C and 0.84 at
tt, and at 0.27 V 0.85 at ff and -40 C, against the 0.90 aimed for. The
ring on vdd read 0.75 at ss at 0.43 V. At ss the starved branch loses its
headroom early, and sizings that lift it cost the ff end (Design failures
met, section 1.4). The figure stays open as osc_gain_flatness.
Calibration puts the lock point at 0.30 to 0.39 V, and the model and loop
benches read the local gain there.

The model's jitter estimate at N = 24, the worst N, is 3.42 ps at tt,
4.52 ps at ss and 2.81 ps at ff against the 5 ps of the jitter row
(``make model-params`` on revision b38036e). The regulator's output noise,
as frequency modulation of the ring, is the largest part: the ring's
free-running L(1 MHz) is -76.5 dBc/Hz from its own devices and -68.2 dBc/Hz
from vddr's noise at tt (Ring supply regulator, section 1.5). On vdd the
ring gave 1.49, 3.41 and 0.70 ps.

The ring and its regulator take 0.66 mW from vdd at tt near 7 GHz, where
the ring on vdd took 1.00 mW, because the ring's current falls with its
supply.

1.6 Supply rejection
====================

The ring follows its supply much harder than its control. Held at
vctrl with its supply stepped, the RVT ring on vdd moved 25 GHz/V in
band 12 at tt (8.95 GHz at 0.35 V) against a Kvco of 4.4 GHz/V there,
and 24 GHz/V at ss and 125 C in
band 0 (10.02 GHz at 0.665 V and 9.29 GHz at 0.635 V), in runs of the band
deck of revision 62ba86d with its ring source stepped. A tone of amplitude
A at fm on the supply modulates the ring's frequency by K A, and each
sideband sits at beta / 2 of the carrier, with beta = K A / fm. A 1 mV
tone at 250 MHz and K = 25 GHz/V give beta = 0.1 and -26 dBc. The row
supply_spur asks for -40 dBc, so K must be 5 GHz/V or less at 250 MHz, and
supply_pushing asks the same at DC.

Three remedies were weighed by that arithmetic.

- A supply-compensating bias would have to move the starved current
  enough to cancel 25 GHz/V with a control path of 4.4 GHz/V, that is
  5.7 mV of vctrl for each mV of vdd, matched to 20 % at every corner and
  at 250 MHz. It was not built.
- Both sides starved from a supply-independent current give f of about
  I / (C V), so f falls as vdd rises, about f / V or 10 GHz/V at 7 GHz
  and 0.7 V before the sources' own output conductance, and the second
  starving device costs headroom and top edge. It was not built.
- A linear regulator for the ring leaves the ring's own 23 to 24 GHz/V
  against vddr, so it needs 14 dB of rejection at DC and at 250 MHz for
  5 GHz/V. It was built for 26 dB, about 1.2 GHz/V. Its dropout is paid
  below the lowest vdd of 0.665 V, and its reference spreads over process,
  temperature and offsets, so vddr was set to 0.565 V nominal with a
  window of 0.525 to 0.605 V. The RVT ring ran band 0 at only 6.4 GHz at
  ss and 125 C on 0.525 V, so the inverter devices moved to LVT and the
  starved stack to SLVT (section 1.1).

The regulator is described in Ring supply regulator, section 1, and the
supply bench in Supply bench, section 1. The pump, bias, calref and
filter stay on vdd. The bias is a beta multiplier, so its currents follow
vdd only weakly, and the pump's output current sets the loop's gain, not
the ring's frequency. Their path from a tone on vdd to vctrl is not
simulated (pending supply_pump_path).

The supply figures at each corner and temperature end, from the supply
bench in run D of the datasheet (``.ci/run`` on a clean clone of revision
1db3348), are given below. Pushing is against the IP's vdd at the 7 GHz
lock point, the spur is that of a 1 mV tone at 250 MHz on the IP's vdd,
and the noise jitter is the estimate for 100 nV/rtHz on vdd (Supply bench,
section 1.4).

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

Pushing is at most 1.27 GHz/V (ss, -40 C) against the 5 GHz/V of
supply_pushing, and the spur at most -61.5 dBc (ff, -40 C) against the
-40 dBc of supply_spur, so both rows hold at every corner with a wide
margin. The ring still moves 19 to 28 GHz/V with vddr, and the regulator
takes that down by its rejection. The power is that of the ring, its
regulator and reference and the output buffer, 0.89 to 0.97 mW at tt.
