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
the loop is compensated with a zero. The 2 nF of on-die decoupling is
split in two. COUT (1.7 nF) has a series resistor RZ of 4 Ohm, which
puts a zero near 23 MHz, and CDIR (0.3 nF) has none, so it sets the
rejection at 250 MHz together with CGATE (0.22 pF), which holds the pass
gate to vdd at high frequency. CFF (0.2 pF) across RTOP adds some lead
near the crossing. All capacitors carry cscale.

RFF (2.7 MOhm) from vdd into vfb lowers vddr by RTOP / RFF (about
28 mV/V) of any vdd change. At 125 C the reference rises with vdd by about
22 mV/V (it rejects vdd by only 33 dB), and RFF cancels most of that rise
and of the loop's own residue. At -40 C the reference is nearly flat and
RFF then sets the rejection (28 to 32 dB at DC).

1.2 Ports
=========

The ports are listed below in netlist order.

=========== =================================================================
Cell        Ports
=========== =================================================================
ringref     vdd vss vrref
ringreg     vdd vss vrref vddr
=========== =================================================================

vrref is a port so that a tracking input can drive the reference. vddr
supplies the ring only. The output buffer and the prescaler stay on vdd.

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
RTOP, RBOT  resistor    75k, 108k        feedback divider
CFF         capacitor   0.2 pF           lead across RTOP
RFF         resistor    2.7 MOhm         supply feed-forward into vfb
COUT, RZ    C and R     1.7 nF, 4 Ohm    decoupling with the loop's zero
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
================================== ==========================================

1.5 Measured performance
========================

All figures are from the schematic netlists of revision e20e5f3 with wire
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
load current.

The figures at 3 mA are listed below. The phase margin and the rejection
at 250 MHz are given at cscale 0.8 and 1.2, the settling time at
cscale 0.8.

======== ====== ====== ====== ========== ======== ========== ======== ========
Corner   T (C)  vrref  vddr   PM (deg)   Rej. DC  Rej. 250   Iq (uA)  Settle
                (V)    (V)    0.8 / 1.2  (dB)     MHz (dB)            (ns)
======== ====== ====== ====== ========== ======== ========== ======== ========
tt       -40    0.3415 0.5674 63.8/62.8  31.0     28.0/32.2  73.8     -155
tt       25     0.3417 0.5672 65.6/65.7  38.5     29.1/33.1  78.9     -140
tt       125    0.3376 0.5592 67.5/69.0  31.5     30.3/34.0  87.4     -118
ss       -40    0.3428 0.5700 64.9/64.2  30.0     26.1/30.1  54.7     -98
ss       125    0.3393 0.5616 69.1/70.8  26.2     26.9/30.3  65.6     -63
ff       -40    0.3405 0.5651 64.6/63.8  32.1     28.5/32.5  101.7    -205
ff       125    0.3362 0.5571 68.3/70.0  34.6     31.9/35.5  118.6    -163
======== ====== ====== ====== ========== ======== ========== ======== ========

The figures at 0.3 mA are listed below, with the load regulation as the
rise of vddr from 3 mA to 0.3 mA.

======== ====== ====== ========== ======== ========== ======== ========
Corner   T (C)  vddr   PM (deg)   Rej. DC  Rej. 250   Rise     Settle
                (V)    0.8 / 1.2  (dB)     MHz (dB)   (mV)     (ns)
======== ====== ====== ========== ======== ========== ======== ========
tt       -40    0.5702 64.7/67.9  30.2     44.0/48.4  2.8      -178
tt       25     0.5712 65.7/69.4  35.5     45.8/50.1  4.0      -170
tt       125    0.5681 92.8/95.2  31.6     47.8/51.9  8.9      -143
ss       -40    0.5730 61.5/64.5  28.0     43.5/48.0  3.0      -128
ss       125    0.5702 85.8/89.5  30.2     46.0/50.1  8.6      -104
ff       -40    0.5680 68.2/71.8  31.6     44.5/48.5  2.9      -183
ff       125    0.5669 95.0/96.2  32.2     48.6/52.5  9.8      -154
======== ====== ====== ========== ======== ========== ======== ========

Every start-up settled before the ramp ended. The highest peak of vddr
was 0.5783 V (ss, -40 C, 0.3 mA), 5.3 mV above its final value.

The supply ends were run as operating points with the merged netlists of
the same revision, each corner at vdd 0.665 V and 0.735 V with its own
rscale and cscale. vddr stayed within 0.5551 to 0.5730 V. The lowest value
is at ff, 125 C, vdd 0.665 V and 3 mA.

======== ====== ================ ================ ================ ================
Corner   T (C)  0.665 V, 3 mA    0.665 V, 0.3 mA  0.735 V, 3 mA    0.735 V, 0.3 mA
======== ====== ================ ================ ================ ================
tt       -40    0.5684           0.5714           0.5664           0.5692
tt       25     0.5675           0.5718           0.5668           0.5706
tt       125    0.5580           0.5670           0.5599           0.5688
ss       -40    0.5700           0.5730           0.5679           0.5705
ss       125    0.5616           0.5702           0.5635           0.5717
ff       -40    0.5669           0.5700           0.5651           0.5680
ff       125    0.5551           0.5647           0.5571           0.5669
======== ====== ================ ================ ================ ================

The offset spread comes from 30 seeds (1 to 30) at tt, 25 C, with a
15 mV sigma threshold offset drawn on every one of the 779 device lines
of the two netlists as drawn (not merged), in netlist order with the
draw of benches/mismatch.py, one operating point a seed and load.

============ ======== =========== ================ ================
Node         Mean (V) Sigma (mV)  Min (V)          Max (V)
============ ======== =========== ================ ================
vrref        0.3413   3.8         0.3323 (seed 6)  0.3507 (seed 10)
vddr, 3 mA   0.5667   9.1         0.5410 (seed 13) 0.5798 (seed 7)
vddr, 0.3 mA 0.5707   9.1         0.5450 (seed 13) 0.5839 (seed 7)
============ ======== =========== ================ ================

1.6 Open items
==============

Every target of section 1.4 is met by revision e20e5f3, but four of them
with little margin:

- The phase margin is 61.5 deg at ss, -40 C, 0.3 mA and cscale 0.8.
  More tail current raises it and costs load regulation at 125 C.
- The rejection at DC is 26.2 dB at ss, 125 C and 3 mA, where the pass
  device has 0.10 V across it.
- The rejection at 250 MHz is 26.1 dB at ss, -40 C, 3 mA and cscale 0.8.
  A larger CGATE raises it and costs phase margin at 0.3 mA.
- The load regulation is 9.8 mV at ff, 125 C.

RFF cancels a supply slope of the reference that changes sign between
-40 C and 125 C, so its value holds only for the model cards of this kit.
RZ is an ideal resistor in series with an ideal COUT, and the series
resistance of the real decoupling was not checked against it.

The following were not run: rscale apart from its corner's value, the
offsets at any corner other than tt and 25 C, the start-up at the supply
ends, a load step, and any run with the ring itself as the load.
