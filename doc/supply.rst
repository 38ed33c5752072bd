..  ---------------------------------------------------------------------------
..  supply.rst   Ring supply regulator datasheet
..  ---------------------------------------------------------------------------

==========================================
1. Ring supply regulator
==========================================

1.1 Design
==========

The ring runs from vddr, a regulated supply near 0.565 V made from vdd by
two leaf cells. ``ringref`` makes the reference vrref and ``ringreg``
holds vddr at a fixed multiple of it.

The reference uses the threshold difference between device flavours,
which stays nearly constant over the kit's corners when both devices run
at the same current density. Two cells are stacked. In the lower cell an
sram NMOS (NLOW1) and a diode-connected slvt NMOS (NUP1) carry the same
current density in series, so their common node x1 sits one sram - slvt
step (about 0.21 V) above vss. The upper cell does the same with an rvt
NMOS (NLOW2) on x1 and an slvt diode (NUP2), adding an rvt - slvt step
(about 0.13 V), so vrref is about 0.345 V. An upper rvt device is used,
not a second sram one, because g2 sits at vrref plus an slvt Vgs and must
stay clear of vdd at ss and -40 C. Resistors from vdd feed both cells, so
the reference starts by itself. NLOW1 carries both cell currents. RA and
RC feed g1 from a Thevenin source whose headroom matches that of RB, so
both currents follow vdd alike and the density ratio in the lower cell
holds. Without RC the reference moved 37 mV/V with vdd.

The stacked output cannot reach 0.565 V, because the top node of any such
stack sits one slvt Vgs above the output and vdd is 0.665 V at the low
supply. The gain to vddr is therefore set by the resistive feedback of
the regulator (RTOP and RBOT, vddr = 1.625 vrref). Both resistors carry
rscale, so the ratio is exact.

The error amplifier is an slvt NMOS pair (NINA, NINB) with an lvt PMOS
mirror load on vdd and an lvt tail. The load on vdd makes the pass gate
follow vdd at high frequency. The pass device NPASS is an slvt PMOS of
1024 fins from vdd to vddr. COUT (1 nF, ideal, with cscale) on vddr sets
the dominant pole and the rejection at 250 MHz. The gate of NPASS gives
the second pole. Every device is at l = 20n, and every matched device is
split into unit lines for the offsets.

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

The device sizes are given in the table. Every device is at l = 20n.
ringref holds 64 device lines and ringreg 54.

=========== =========== ============= =====================================
Device      Model       Lines x nfin  Role
=========== =========== ============= =====================================
NLOW1       nmos_sram   16 x 2        lower cell, carries both currents
NUP1        nmos_slvt   16 x 1        lower cell diode
NLOW2       nmos_rvt    16 x 1        upper cell, source on x1
NUP2        nmos_slvt   16 x 1        upper cell diode, output vrref
RA, RC      resistor    24k, 50k      Thevenin feed of g1
RB          resistor    24k           feed of g2
RBIAS       resistor    30k           tail reference current
NBIAS       nmos_lvt    1 x 4         tail mirror diode
NTAIL       nmos_lvt    4 x 4         tail, about 50 uA at tt
NINA, NINB  nmos_slvt   16 x 2 each   input pair
NLDA, NLDB  pmos_lvt    8 x 2 each    mirror load on vdd
NPASS       pmos_slvt   1 x 1024      pass device
RTOP, RBOT  resistor    75k, 120k     feedback, vddr = 1.625 vrref
COUT        capacitor   1 nF          decoupling of vddr
=========== =========== ============= =====================================

1.4 Measured performance
========================

All figures are from the schematic netlists of revision 31e9e99 with wire
loads and the per-fin device load, run in ngspice with
``benches/decks/ringreg.sp`` and a resistive stand-in for the ring
(188 Ohm for 3 mA, 1880 Ohm for 0.3 mA). Each corner runs at its own vdd
and rscale. The loop gain is read from the closed-loop response from
vrref to vddr, because the loop closes inside ringreg. Rejection is the
ratio of the vdd tone to the vddr tone. The start-up run ramps vdd from
0 V over 1 us, and the settling time is counted from the end of the ramp.
A negative time means that vddr was within 1 % before the ramp ended.

The figures at 3 mA are listed below. The phase margin is given at
cscale 0.8 and 1.2.

======== ====== ====== ====== ========== ======== ======== ======== ========
Corner   T (C)  vrref  vddr   PM (deg)   PSRR DC  PSRR     Iq (uA)  Settle
                (V)    (V)    0.8 / 1.2  (dB)     250 MHz           (ns)
======== ====== ====== ====== ========== ======== ======== ======== ========
tt       -40    0.3456 0.5626 33.8/40.9  48.5     40.8     79.7     -148
tt       25     0.3465 0.5638 41.0/48.6  31.2     39.5     84.4     -120
tt       125    0.3460 0.5624 57.2/65.1  22.9     38.3     92.4     -77
ss       -40    0.3473 0.5637 34.6/41.0  84.5     35.9     58.9     -92
ss       125    0.3474 0.5599 63.8/71.2  17.8     34.7     69.1     -41
ff       -40    0.3445 0.5623 37.4/45.1  41.2     44.2     110.1    -196
ff       125    0.3449 0.5642 61.3/69.0  25.1     40.4     125.8    -103
======== ====== ====== ====== ========== ======== ======== ======== ========

The figures at 0.3 mA are listed below.

======== ====== ====== ========== ======== ======== ========
Corner   T (C)  vddr   PM (deg)   PSRR DC  PSRR     Settle
                (V)    0.8 / 1.2  (dB)     250 MHz  (ns)
======== ====== ====== ========== ======== ======== ========
tt       -40    0.5687 66.0/72.8  50.7     56.6     -181
tt       25     0.5730 78.0/81.9  34.9     56.6     -162
tt       125    0.5877 92.1/92.4  21.1     56.3     -45
ss       -40    0.5702 58.2/66.1  33.0     53.4     -134
ss       125    0.5837 92.2/92.8  19.6     53.1     -40
ff       -40    0.5683 73.0/78.3  44.0     59.4     -222
ff       125    0.5927 92.6/92.7  21.2     58.2     -41
======== ====== ====== ========== ======== ======== ========

No start-up run overshot: the peak of vddr stayed within 3.5 mV of its
final value at every corner. The reference alone rejects vdd by 34 to
68 dB at DC.

The offset spread comes from 30 seeds (1 to 30) at tt, 25 C, with a
15 mV sigma threshold offset drawn on every one of the 118 device lines
as the mismatch testbench draws it, one operating point a seed.

============ ======== =========== ======== ========
Node         Mean (V) Sigma (mV)  Min (V)  Max (V)
============ ======== =========== ======== ========
vrref        0.3452   7.1         0.3342   0.3688
vddr, 3 mA   0.5622   17.0        0.5385   0.5999
vddr, 0.3 mA 0.5719   17.4        0.5478   0.6107
============ ======== =========== ======== ========

1.5 Open items
==============

The following targets of the supply remedy are not met by this revision:

- The window of 0.525 to 0.605 V is not held under the offsets. Three
  sigma of vddr is about 51 mV, and one seed of thirty reads 0.6107 V at
  0.3 mA. The offsets of the four reference groups and of the input pair
  are multiplied by the feedback gain of 1.625.
- The phase margin is below 60 deg at 3 mA at -40 C at every corner and
  at tt 25 C (33.8 to 48.6 deg). The gate pole of NPASS is too close to
  the crossing.
- The rejection at DC is below 26 dB at 125 C (17.8 to 25.1 dB at 3 mA,
  19.6 to 21.2 dB at 0.3 mA). At ss 125 C and 3 mA the pass device has
  only about 0.1 V across it and is near dropout.
- The quiescent current exceeds 100 uA at ff (110 and 126 uA), because
  every bias current is set by a resistor from vdd and rscale is 0.8.
- At 125 C and 0.3 mA vddr rises to 0.584 to 0.593 V because the loop
  gain there falls to about 25 dB.
- COUT is 1 nF, larger than a few hundred pF. With 500 pF the phase
  margin at tt 25 C and 3 mA was 33 deg.

The supply ends (vdd 0.665 V at ff, 0.735 V at ss) and rscale apart from
its corner's value were not run, and no corner was run with the offsets.
The start-up was run only with a resistive load.
