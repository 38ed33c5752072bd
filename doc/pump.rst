.. --------------------------------------------------------------------------
.. pump.rst   Charge pump, replica amplifier and bias
.. --------------------------------------------------------------------------

==========================================
1. Charge pump, replica amplifier and bias
==========================================

The pump is source-switched, after A CMOS Charge Pump Circuit with Short
Turn-on Time for Low-spur PLL Synthesizers (section II). Every current
source keeps its gate at its bias. Its source is switched to the rail when
the pump is on and to its own gate bias when it is off, so Vgs falls to
zero and no charge has to be put back on the gate at turn-on. A replica UP
group and a replica DN group run continuously into vrep. The replica
amplifier compares vrep with vout and drives the gate bias of the UP
sources, main and replica alike, so that UP matches DN at the present
output voltage. The bias block is a beta multiplier whose current is
multiplied by a 5-bit DAC into the master NMOS diode, so trim moves the
master current and every pump unit stays active at every code.

All figures below come from schematic netlists of this revision,
simulated with ngspice and the ASAP7 BSIM-CMG models. Section 5 names the
run that made each figure.

1.1 Connection in the loop
==========================

The amplifier, not the bias block, drives the UP gates. In the loop the
nets are joined as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Driven by
     - Loads
   * - vbn
     - bias.vbn (master diode)
     - cp.vbn
   * - vbp
     - cpamp.out (UP unit diode)
     - cp.vbp
   * - ibias
     - bias.ibias
     - cpamp.ibias
   * - vrep
     - cp.vrep
     - cpamp.inp
   * - vout
     - cp.vout
     - cpamp.inn, filter
   * - iunit
     - calref (PMOS diode)
     - bias.iunit (sinks 6.25 uA)

bias.vbp is the gate of the beta multiplier's PMOS diode (0.38 V at tt).
It is not the UP bias and must not be tied to cp.vbp.

2. Ports
========

The ports of bias are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 0.7 V and ground
   * - trim0 ... trim4
     - in
     - static levels 0 or vdd, LSB first. Icp = 6.25 uA x code
   * - vbn
     - out
     - DN gate bias, master diode of 24 DN units at Icp/2
   * - vbp
     - out
     - PMOS gate bias of the beta multiplier, one pmos_lvt l=40n
       nfin=1 carries 1.56 uA
   * - ibias
     - out
     - NMOS gate bias, one nmos_lvt l=20n nfin=1 carries 1.56 uA
       whatever the trim
   * - iunit
     - in/out
     - drain of an NMOS mirror that sinks 6.25 uA from the node,
       independent of trim, for iunit between 0.4 and 0.55 V

The ports of cp are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 0.7 V and ground
   * - up, upb
     - in
     - UP command, active high, and its complement
   * - dn, dnb
     - in
     - DN command, active high, and its complement
   * - vbn
     - in
     - DN gate bias from bias.vbn
   * - vbp
     - in
     - UP gate bias from cpamp.out
   * - vout
     - in/out
     - pump output to the filter
   * - vrep
     - out
     - replica output, always on, to cpamp.inp

The ports of cpamp are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 0.7 V and ground
   * - inp
     - in
     - vrep. out rises when inp rises
   * - inn
     - in
     - vout
   * - out
     - out
     - UP gate bias, to cp.vbp
   * - ibias
     - in
     - NMOS gate bias from bias.ibias

3. Design
=========

3.1 Pump
========

Each group (UP, DN, replica UP, replica DN) is 48 unit instances with no
m=, because the threshold offset is drawn for each instance. The units
run in weak to moderate inversion, because vbn must stay below 0.25 V and
vbp above 0.45 V at Icp = 100 uA to keep the off sources from conducting
while vout is within 0.27 to 0.43 V. One switch pair serves each group at
its common source node. The switches do not set the current and carry the
same drop in the main and the replica group, so sharing them loses no
matching and keeps the device count and the gate load of the PFD low. The
replica groups carry an always-on copy of the rail switch and an
always-off copy of the return switch. A 2 pF capacitor holds vbn while
the DN source node is recharged at turn-off.

3.2 Replica amplifier
=====================

The input stage has an NMOS and a PMOS pair of four units a side, each
with a 1.56 uA tail. Their currents are summed by mirrors into a single
high-impedance node x, which the 4 pF capacitor CC makes the dominant
pole. x drives an NMOS that sinks current from a diode of 12 UP units, and
that diode node is the output. The output therefore needs no headroom,
follows the UP units over corners, and stays low in impedance for the
charge that the UP source node returns at turn-off and for leakage. An
earlier single-stage version with out at the drain of a PMOS source lost
its gain at ss (0.17 V of drain headroom) and showed up to 67 mV of
offset. CO (0.5 pF to vdd) holds vbp during switching. The loop is
stable on the replica node's own load, with no capacitor on vrep.

3.3 Bias
========

The beta multiplier has K = 16 (64 fins against 4) and RB = 15.2 kOhm x
rscale, so its current is n Vt ln 16 / R (about 6.2 uA at tt, PTAT). A
1 MOhm pull-up and a sensing NMOS hold a start-up NMOS on until the core
draws current. The DAC has binary PMOS legs copied from the multiplier's
PMOS diode, each with an NMOS pass switch on its trim bit, summed into the
master diode at 3.125 uA a code. The master diode is 24 DN units with a
switch of half the DN switch's fins in its source, so it sees the same
drop as the pump. iunit is four units of the multiplier's NMOS diode at
l=22n, which matches their current at 0.475 V.

3.4 Sizes
=========

The sizes of the devices that set the figures are listed below. All
lengths are 20 nm unless given.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Device
     - Count x size
     - Reason
   * - DN and replica DN units
     - 48 x nmos_slvt nfin=1
     - 2.1 uA a unit at Vgs 0.23 V, so vbn is 0.237 V at code 16
   * - UP and replica UP units
     - 48 x pmos_slvt l=40n nfin=3
     - vbp 0.476 V at code 16, less leak than l=20n
   * - DN rail switch
     - nmos_lvt nfin=48
     - 11 mV drop at 100 uA
   * - UP rail switch
     - pmos_lvt nfin=96
     - 8 mV drop at 100 uA, for UP headroom at ss
   * - Return switches
     - nmos_lvt, pmos_lvt nfin=8
     - return the source node within about 10 ps
   * - Amplifier pairs
     - 4 + 4 units a side, slvt l=40n nfin=2
     - offset averaged over units
   * - Amplifier mirrors
     - 2 units each, lvt l=60n nfin=2
     - gain at node x
   * - Amplifier output
     - 4 x nmos_lvt nfin=4, 12 UP units
     - keeps x near 0.3 V up to code 31
   * - CBN, CC, CO
     - 2 pF, 4 pF, 0.5 pF
     - vbn hold, dominant pole, vbp hold
   * - Master diode
     - 24 DN units
     - Icp/2, so vbn is low in impedance
   * - Beta multiplier
     - 4 + 16 NMOS, 4 + 4 PMOS units
     - offsets averaged over units

4. Measured figures
===================

4.1 Pump current and bias voltages
==================================

The pump current at vout = 0.35 V and the bias voltages are given in the
following table (run P1). Over 0.2 to 0.5 V the DN current rises by about
12 %, because the units are short.

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 18 14 14

   * - Corner
     - Code
     - UP (uA)
     - DN (uA)
     - vbn (V)
     - vbp (V)
   * - tt
     - 8
     - 53.8
     - 53.6
     - 0.204
     - 0.507
   * - tt
     - 16
     - 103.7
     - 103.6
     - 0.237
     - 0.476
   * - tt
     - 31
     - 193.9
     - 193.8
     - 0.281
     - 0.437
   * - ss
     - 8
     - 60.1
     - 58.1
     - 0.194
     - 0.512
   * - ss
     - 16
     - 114.4
     - 112.6
     - 0.240
     - 0.467
   * - ss
     - 31
     - 209.2
     - 207.8
     - 0.301
     - 0.410
   * - ff
     - 8
     - 54.1
     - 54.1
     - 0.211
     - 0.515
   * - ff
     - 16
     - 104.7
     - 104.6
     - 0.238
     - 0.491
   * - ff
     - 31
     - 196.4
     - 196.3
     - 0.272
     - 0.461

iunit is 6.00 to 6.34 uA for iunit at 0.40 to 0.55 V at tt, the same at
codes 8 and 16 (run P2). It is 6.82 uA at ss and 6.15 uA at ff at 0.45 V.

4.2 Mismatch
============

The largest difference of Iup and Idn, relative to their mean, with vout
from 0.2 to 0.5 V is given below for each code (run P1). The bench prints
the largest of each row as mismatch_pct.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Code 8 (%)
     - Code 16 (%)
     - Code 31 (%)
     - mismatch_pct
   * - tt
     - 0.30
     - 0.15
     - 0.44
     - 0.44
   * - ss
     - 3.46
     - 2.81
     - 9.28
     - 9.28, at code 31 and 0.5 V only (1.87 % up to 0.45 V)
   * - ff
     - 0.13
     - 0.07
     - 0.03
     - 0.13

At ss the error is mostly off-state leak of the opposite group, which the
DC measurement includes. At code 31 and vout = 0.5 V, vbp (0.39 V) lies
below vout, so the off UP units conduct from their drain. The ss limit of
5 % is therefore not met at code 31 and 0.5 V. It is met at every code up
to 0.45 V and at codes up to 16 over the whole range.

4.3 Off-state leak
==================

The net current into vout with both commands low is given below (run P2,
positive means into the output).

.. list-table::
   :header-rows: 1
   :widths: 14 10 25 25 26

   * - Corner
     - Code
     - vout 0.2 V (nA)
     - vout 0.35 V (nA)
     - vout 0.5 V (nA)
   * - tt
     - 16
     - +186
     - +22
     - -181
   * - tt
     - 31
     - +864
     - +23
     - -892
   * - ss
     - 8
     - +1597
     - +1111
     - -297
   * - ss
     - 16
     - +2475
     - +1070
     - -3950
   * - ss
     - 31
     - +7123
     - +946
     - -20329
   * - ff
     - 16
     - +18
     - -1
     - -6

4.4 Power
=========

The supply power of each block with both commands low is given below at
vout = 0.35 V (run P2). The pump draws it in its replica groups, which
carry Icp continuously.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Code
     - bias (uW)
     - cp (uW)
     - cpamp (uW)
   * - tt
     - 8
     - 26
     - 38
     - 15
   * - tt
     - 16
     - 44
     - 73
     - 26
   * - tt
     - 31
     - 75
     - 136
     - 48
   * - ss
     - 16
     - 46
     - 77
     - 28
   * - ff
     - 16
     - 46
     - 77
     - 27

4.5 Replica loop
================

The loop gain was measured with the loop broken between cpamp.out and
cp.vbp (run P3). Over the three corners, codes 8, 16 and 31 and vout 0.2,
0.35 and 0.5 V, the DC loop gain is 45 to 70 dB, the crossover 5 to
109 MHz and the phase margin 58 to 116 degrees. The lowest margin is at
ff, code 8, 0.35 V. The offset vrep - vout is within 2 mV at tt and ff
and within 6.1 mV at ss (run P1).

4.6 Start-up
============

From all supplies ramped from 0 to vdd in 100 ns at code 16 (run P4),
vbn is within 5 % of its final value at 101 ns (tt), 109 ns (ss) and
92 ns (ff), and vrep is within 5 mV of vout after 426 ns, 445 ns and
359 ns. Every node ends at its operating point. During the ramp vbp rises
above vdd (to 0.85 V at ff) through CO until x comes up, which holds the
UP units off.

4.7 Charge per pulse
====================

A 100 ps UP pulse and then a 100 ps DN pulse, with 20 ps edges, were
applied with vout held at 0.35 V by 10 pF at tt, code 16 (run P5). The
results are given below against Icp x 100 ps = 10.37 fC, with Icp from
run P1.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pulse
     - Charge (fC)
     - Ratio
     - 10-90 % rise (ps)
     - Peak (uA)
   * - UP
     - 10.29
     - 0.992
     - 2
     - 117
   * - DN
     - 10.38
     - 1.001
     - 9
     - 114

The gate load of each command, taken as the gate charge over its edge
divided by 0.7 V, is 0.25 fF (up), 4.9 fF (upb), 2.3 fF (dn) and
0.24 fF (dnb). The PFD must drive upb and dn with 20 ps edges.

4.8 Threshold offsets
=====================

With delvtrand of sigma 15 mV on every instance, 30 seeds at tt, code 16,
vout 0.35 V (run P6), the UP/DN mismatch has an rms of 8.8 % and a worst
case of 22.9 %, of which the pump groups alone give 7.5 % rms and 16.4 %
worst. The units run at gm/Id near 20 /V, so one instance is about 30 %
and four groups of 48 give about 8.7 %. Icp itself spreads with a
standard deviation of 25 uA about 108 uA (58 to 156 uA), which trim codes
10 to 28 would cover. This mismatch bench figure does not yet meet the
15 % limit. The remedy is more units or source degeneration, and
degeneration raises the ss leak of section 4.3.

5. Runs
=======

Every figure comes from one of the runs below, all on schematic netlists.
P2 to P6 are design runs made with decks written for this section. They
are not benches.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Conditions
   * - P1
     - pump bench at tt, ss and ff, DC sweep of vout 0.2 to 0.5 V in 0.05 V
       steps at codes 8, 16 and 31
   * - P2
     - operating point with up and dn low, vout 0.2, 0.35 and 0.5 V, codes
       8, 16 and 31, each block on its own supply, iunit held at 0.45 V
       (also 0.4 to 0.55 V at tt)
   * - P3
     - AC loop gain, 1 V in series between cpamp.out and cp.vbp, same
       points as P2
   * - P4
     - transient, supplies and trim ramped from 0 to vdd in 100 ns, code
       16, vout 0.35 V, 4 us
   * - P5
     - transient at tt, code 16, vout on 10 pF (100 kOhm to 0.35 V),
       1 ps time step
   * - P6
     - operating point at tt, code 16, vout 0.35 V, delvtrand drawn from a
       normal distribution of sigma 15 mV for every instance, seeds 1 to 30
