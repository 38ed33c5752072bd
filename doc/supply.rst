..  ---------------------------------------------------------------------------
..  supply.rst   Ring supply regulator datasheet
..  ---------------------------------------------------------------------------

==========================================
1. Ring supply regulator
==========================================

1.1 Design
==========

The ring runs from vddr, a regulated supply near 0.567 V made from vdd by
two leaf cells. ``ringref`` makes the reference vrref and ``ringreg``
holds vddr at a fixed multiple of it.

The reference uses the threshold difference between device flavours,
which stays nearly constant over the kit's corners when both devices run
at the same current density. Two cells are stacked. In the lower cell an
sram NMOS (NLOW1) and a diode-connected slvt NMOS (NUP1) carry the same
current density in series, so their common node x1 sits one sram - slvt
step (about 0.21 V) above vss. The upper cell does the same with an rvt
NMOS (NLOW2) on x1 and an slvt diode (NUP2), adding an rvt - slvt step
(about 0.13 V), so vrref is about 0.341 V. An upper rvt device is used,
not a second sram one, because g2 sits at vrref plus an slvt Vgs and must
stay clear of vdd at ss and -40 C. Resistors from vdd feed both cells, so
the reference starts by itself. NLOW1 carries both cell currents. RA and
RC feed g1 from a Thevenin source whose headroom matches that of RB, so
both currents follow vdd alike and the density ratio in the lower cell
holds. Each of the four groups is 64 unit lines, because their offsets
add directly to vrref.

The stacked output cannot reach 0.567 V, because the top node of any such
stack sits one slvt Vgs above the output and vdd is 0.665 V at the low
supply. The gain to vddr is therefore set by the resistive feedback of
the regulator (RTOP and RBOT, 1 + RTOP / RBOT = 1.694). All resistors
carry rscale, so the ratios are exact.

The error amplifier is an slvt NMOS pair (NINAU/NINAL, NINBU/NINBL) with
an lvt PMOS mirror load on vdd (NLDAU/NLDAL, NLDBU/NLDBL) and an lvt
tail of about 40 uA at tt. Every pair and load device is a series stack
of two, which raises the amplifier's output resistance, and every stack
level is 64 unit lines for the offsets. The load on vdd makes the pass
gate follow vdd.

The pass device NPASS is an lvt PMOS of 2048 fins from vdd to vddr. At
ss, 125 C and 3 mA it has only 0.10 V across it and its gm is only 2.4
times its gds, so the amplifier must supply most of the loop gain there.
With 2048 fins the gate then sits at 0.39 V, within the amplifier's
reach. The lvt flavour keeps the gate 0.12 V below vdd at 0.3 mA, ff and
125 C, so the mirror's output device stays out of triode at light load.

The gate pole of NPASS lies below the loop's crossing at every load, so
the loop is compensated with a zero. The 3.3 nF of on-die decoupling is
split in two. COUT (3 nF) has a series resistor RZ of 3.5 Ohm, which
puts a zero near 15 MHz, and CDIR (0.3 nF) has none, so it sets the
rejection at 250 MHz together with CGATE (0.22 pF), which holds the pass
gate to vdd at high frequency. Because CFF raises the feedback factor to
one at the crossing, the loop gain there is 1.69 times that of a plain
divider. The zero sits low enough to keep the phase margin at 0.3 mA,
where the crossing lies below it. All capacitors carry cscale.

RFF (675 kOhm) from vdd into vfb lowers vddr by RTOP / RFF (about
28 mV/V) of any vdd change. At 125 C the reference rises with vdd by about
22 mV/V (it rejects vdd by only 33 dB), and RFF cancels most of that rise
and of the loop's own residue. At -40 C the reference is nearly flat and
RFF then sets the rejection (28 to 32 dB at DC).

Noise on vddr modulates the ring's frequency by about 23.5 GHz/V, and
the PLL removes it only below its own bandwidth near 10 MHz. Three
measures keep the regulator's noise down. The divider is low in value
(18.75 kOhm and 27 kOhm, 12 uA at tt), because its thermal noise reaches
vddr directly. CFF (8 pF) across RTOP puts a zero near 1.1 MHz and a
pole near 1.8 MHz, so above them the divider's noise is shunted and the
noise gain from the amplifier input falls from 1.69 to one. CFILT
(12 pF) on vrref inside ringreg forms a low-pass with the output
resistance of ringref on the reference's own noise. CFILT has no series
resistor, which would add its own noise. Both capacitors are bounded by
the start-up. A larger CFF slows the divider's settling, and ringref
charges CFILT with only a few microamperes.

1.2 Ports
=========

The ports are listed below in netlist order.

=========== =================================================================
Cell        Ports
=========== =================================================================
ringref     vdd vss vrref
ringreg     vdd vss vrref vddr
=========== =================================================================

vrref is a port so that a tracking input can drive the reference. Such
an input must drive CFILT (12 pF). vddr supplies the ring only. The output buffer and the prescaler stay on vdd.

1.3 Sizes
=========

The device sizes are given in the table. Every device is at l = 20n, and
a stack of two stands for a longer channel. ringref holds 256 device lines
and ringreg 523. benches/merge.py folds the unit lines of each group into
one device for the nominal runs.

=========== =========== ================ ==================================
Device      Model       Lines x nfin     Role
=========== =========== ================ ==================================
NLOW1       nmos_sram   64 x 2           lower cell, carries both currents
NUP1        nmos_slvt   64 x 1           lower cell diode
NLOW2       nmos_rvt    64 x 1           upper cell, source on x1
NUP2        nmos_slvt   64 x 1           upper cell diode, output vrref
RA, RC      resistor    24k, 50k         Thevenin feed of g1
RB          resistor    24k              feed of g2
RBIAS       resistor    40k              tail reference current
NBIAS       nmos_lvt    1 x 4            tail mirror diode
NTAIL       nmos_lvt    9 x 2            tail, about 40 uA at tt
NINA, NINB  nmos_slvt   2 x 64 x 1 each  input pair, stacks of two
NLDA, NLDB  pmos_lvt    2 x 64 x 1 each  mirror load, stacks of two
NPASS       pmos_lvt    1 x 2048         pass device
CGATE       capacitor   0.22 pF          pass gate to vdd
RTOP, RBOT  resistor    18.75k, 27k      feedback divider, low for noise
CFF         capacitor   8 pF             shunts the divider's noise
RFF         resistor    675 kOhm         supply feed-forward into vfb
CFILT       capacitor   12 pF            reference noise filter on vrref
COUT, RZ    C and R     3 nF, 3.5 Ohm    decoupling with the loop's zero
CDIR        capacitor   0.3 nF           decoupling without series R
=========== =========== ================ ==================================

1.4 Targets
===========

The regulator is held to the targets in the table at every corner, at
both temperature ends, at 0.3 mA and 3 mA and with COUT, CDIR and the
other capacitors at cscale 0.8 and 1.2.

================================== ==========================================
Quantity                           Target
================================== ==========================================
Phase margin                       at least 60 deg
Rejection from vdd to vddr         at least 26 dB at DC and at 250 MHz
Load regulation, 0.3 to 3 mA       at most 10 mV
Nominal vddr                       0.555 to 0.575 V
vddr, any supply end or offset     0.525 to 0.605 V
Offset spread of vddr (tt, 25 C)   at most 10 mV sigma over 30 seeds
Start-up from vdd = 0 (1 us ramp)  within 1 % 1 us after the ramp, no
                                   overshoot above 0.605 V
Quiescent current                  at most 150 uA
Noise density of vddr, 100 kHz     at most 30 nV/rtHz
Noise density of vddr, 3 to        at most 5 nV/rtHz
100 MHz
================================== ==========================================

The noise targets hold at tt 25 C, ss 125 C and ff -40 C with 0.3 mA and
3 mA, and are meant to keep the regulator's share of the ring's jitter
under about 1 ps rms.

1.5 Measured performance
========================

All figures are from the schematic netlists of revision fb327b1 with wire
loads and the per-fin device load, merged by benches/merge.py, run in
ngspice with ``benches/decks/ringreg.sp`` and a resistive stand-in for the
ring (188 Ohm for 3 mA, 1880 Ohm for 0.3 mA). Each corner runs at its own
vdd and rscale, and cscale is set to 0.8 and to 1.2 at every corner. The
loop gain L is read from the closed-loop response from vrref to vfb,
which is L / (1 + L) because the amplifier input is a gate. Rejection is
the ratio of the vdd tone to the vddr tone, with the reference on the
same vdd. The start-up run ramps vdd from 0 V over 1 us, and the settling
time is counted from the end of the ramp. A negative time means that vddr
was within 1 % before the ramp ended. Iq is the current from vdd less the
load current. The noise is the density of vddr from an ngspice noise
analysis of ringref and ringreg together. In sign-off the supply bench
runs the same deck at each corner's own cscale and both temperature ends
(Supply bench, section 1.3).

The figures at 3 mA are listed below. The phase margin, the rejection at
250 MHz and the settling time are given at cscale 0.8 and 1.2.

======== ====== ====== ====== ========== ======== ========== ======== ========
Corner   T (C)  vrref  vddr   PM (deg)   Rej. DC  Rej. 250   Iq (uA)  Settle
                (V)    (V)    0.8 / 1.2  (dB)     MHz (dB)            (ns)
======== ====== ====== ====== ========== ======== ========== ======== ========
tt       -40    0.3415 0.5674 65.0/64.6  31.0     29.0/33.0  83.3     230/531
tt       25     0.3417 0.5672 66.4/67.1  38.5     29.9/33.7  88.3     182/475
tt       125    0.3376 0.5592 67.7/69.8  31.5     30.9/34.4  96.8     131/405
ss       -40    0.3428 0.5700 65.7/65.6  30.0     26.9/30.6  62.6     407/777
ss       125    0.3393 0.5616 68.2/70.5  26.2     27.3/30.5  73.4     281/623
ff       -40    0.3405 0.5651 65.9/65.7  32.1     29.5/33.3  113.5    62/307
ff       125    0.3362 0.5571 68.7/71.0  34.6     32.7/36.1  130.3    1/204
======== ====== ====== ====== ========== ======== ========== ======== ========

The figures at 0.3 mA are listed below, with the load regulation as the
rise of vddr from 3 mA to 0.3 mA.

======== ====== ====== =========== ======== ========== ======== ========
Corner   T (C)  vddr   PM (deg)    Rej. DC  Rej. 250   Rise     Settle
                (V)    0.8 / 1.2   (dB)     MHz (dB)   (mV)     (ns)
======== ====== ====== =========== ======== ========== ======== ========
tt       -40    0.5702 64.8/68.1   30.2     44.9/49.1  2.8      238/543
tt       25     0.5712 65.9/69.4   35.5     46.5/50.6  3.9      193/493
tt       125    0.5679 97.5/99.8   31.7     48.2/52.2  8.7      170/473
ss       -40    0.5729 61.5/64.6   28.0     44.4/48.8  2.9      415/790
ss       125    0.5701 87.6/91.0   30.2     46.4/50.3  8.5      318/683
ff       -40    0.5680 68.3/71.9   31.6     45.2/49.1  2.9      70/319
ff       125    0.5667 104.3/105.5 32.3     49.1/52.8  9.6      44/282
======== ====== ====== =========== ======== ========== ======== ========

Every start-up settled within 790 ns of the end of the ramp. The slowest
is at ss, -40 C, 0.3 mA and cscale 1.2, where ringref charges CFILT most
slowly. No run rose more than 1 uV above its final value, and the highest
peak of vddr was 0.5729 V (ss, -40 C, 0.3 mA).

The noise densities of vddr are listed below, each the higher of the
runs at cscale 0.8 and 1.2.

======== ====== ========================== ==========================
Corner   T (C)  3 mA (nV/rtHz)             0.3 mA (nV/rtHz)
                100 kHz / 10 MHz / 30 MHz  100 kHz / 10 MHz / 30 MHz
======== ====== ========================== ==========================
tt       -40    27.6 / 7.6 / 6.9           27.6 / 8.0 / 3.6
tt       25     31.7 / 9.1 / 8.2           31.9 / 9.1 / 3.0
tt       125    37.2 / 11.2 / 9.0          37.2 / 5.4 / 1.9
ss       -40    31.2 / 8.2 / 7.6           31.4 / 8.9 / 3.5
ss       125    41.1 / 12.2 / 8.1          41.8 / 6.6 / 2.0
ff       -40    24.1 / 7.4 / 6.2           24.2 / 7.4 / 3.6
ff       125    32.9 / 10.6 / 8.7          32.7 / 4.4 / 1.6
======== ====== ========================== ==========================

A separate noise run of the same revision at tt, 25 C and cscale 1.0,
with a 1.11 mA current source as the load and 20 points a decade, gave
the spectrum below. With the ring's 23.5 GHz/V and S_phi = K^2 S_v / f^2,
the regulator alone puts the ring's free-running L(1 MHz) at
-68.2 dBc/Hz.

============ ========== ========== ========== ========== ========== ==========
Frequency    10 kHz     100 kHz    1 MHz      3 MHz      10 MHz     100 MHz
============ ========== ========== ========== ========== ========== ==========
nV/rtHz      41.8       31.9       23.4       13.4       9.0        1.6
============ ========== ========== ========== ========== ========== ==========

The device contributions of that run show the error amplifier's own
noise as the largest part at 10 MHz, and the reference contributing
about as much as the amplifier at 3 MHz. At 100 kHz the resistors of
ringreg, chiefly the divider below the zero of CFF, add about
23 nV/rtHz. A run of the same netlist with noiseless resistors read
22.0 nV/rtHz there instead of 31.7 (tt, 25 C, 3 mA).

The supply ends were run with the deck and the merged netlists of the
same revision, each corner at vdd 0.665 V and 0.735 V with its own rscale
and cscale. vddr stayed within 0.5551 to 0.5729 V. The lowest value is at
ff, 125 C, vdd 0.665 V and 3 mA.

======== ====== ================ ================ ================ ================
Corner   T (C)  0.665 V, 3 mA    0.665 V, 0.3 mA  0.735 V, 3 mA    0.735 V, 0.3 mA
======== ====== ================ ================ ================ ================
tt       -40    0.5684           0.5713           0.5664           0.5692
tt       25     0.5675           0.5717           0.5668           0.5706
tt       125    0.5579           0.5668           0.5599           0.5687
ss       -40    0.5700           0.5729           0.5679           0.5705
ss       125    0.5616           0.5701           0.5635           0.5715
ff       -40    0.5669           0.5700           0.5651           0.5680
ff       125    0.5551           0.5645           0.5571           0.5667
======== ====== ================ ================ ================ ================

The offset spread comes from 30 seeds (1 to 30) at tt, 25 C, with a
15 mV sigma threshold offset drawn on every one of the 779 device lines
of the two netlists as drawn (not merged), in netlist order with the
draw of benches/mismatch.py, one operating point a seed and load.

============ ======== =========== ================ ================
Node         Mean (V) Sigma (mV)  Min (V)          Max (V)
============ ======== =========== ================ ================
vrref        0.3413   3.8         0.3323 (seed 6)  0.3507 (seed 10)
vddr, 3 mA   0.5666   9.1         0.5410 (seed 13) 0.5798 (seed 7)
vddr, 0.3 mA 0.5706   9.1         0.5450 (seed 13) 0.5839 (seed 7)
============ ======== =========== ================ ================

1.6 Open items
==============

Revision fb327b1 misses the noise targets. The density of vddr at 10 MHz
is 7.4 to 12.2 nV/rtHz at 3 mA and 4.4 to 9.1 nV/rtHz at 0.3 mA, and at
30 MHz 6.2 to 9.0 nV/rtHz at 3 mA, against 5 nV/rtHz. At 100 kHz it is
24.1 to 41.8 nV/rtHz against 30 nV/rtHz, and exceeds it at every corner
except tt and ff at -40 C. The remaining noise comes from the error
amplifier and the reference, and both need more current to go lower. In a
design run, a tail of 11 units instead of 9 gave 8.6 nV/rtHz at 10 MHz
(tt, 25 C, 3 mA, cscale 0.8) but raised the load regulation to 10.3 mV
at ff, 125 C, and a
larger CFILT or CFF fails the start-up. The amplifier's tail current is
therefore the lever that the next pass has to trade against the load
regulation and the quiescent current.

Every other target of section 1.4 is met by revision fb327b1, some with
little margin:

- The phase margin is 61.5 deg at ss, -40 C, 0.3 mA and cscale 0.8.
- The rejection at DC is 26.2 dB at ss, 125 C and 3 mA, where the pass
  device has 0.10 V across it.
- The rejection at 250 MHz is 26.9 dB at ss, -40 C, 3 mA and cscale 0.8.
- The load regulation is 9.6 mV at ff, 125 C.
- The quiescent current is 130.7 uA at ff, 125 C and 0.3 mA.
- The start-up settles 790 ns after the ramp at ss, -40 C, 0.3 mA and
  cscale 1.2.

RFF cancels a supply slope of the reference that changes sign between
-40 C and 125 C, so its value holds only for the model cards of this kit.
RZ is an ideal resistor in series with an ideal COUT, and the series
resistance of the real decoupling was not checked against it.

The following were not run: the noise at 3 MHz and 100 MHz at any corner
other than tt and 25 C, the integrated jitter of the loop model with
these densities, rscale apart from its corner's value, the offsets at
any corner other than tt and 25 C, the start-up at the supply ends, a
load step, and any run with the ring itself as the load.
