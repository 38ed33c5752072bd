.. --------------------------------------------------------------------------
.. pump.rst   Charge pump, replica amplifier and bias
.. --------------------------------------------------------------------------

==========================================
1. Charge pump, replica amplifier and bias
==========================================

The pump is source-switched, after A CMOS Charge Pump Circuit with Short
Turn-on Time for Low-spur PLL Synthesizers (section II). Every current
source keeps its gate at its bias. Its source is switched to the rail when
the pump is on. When it is off, the source goes to a buffered return node
that sits beyond the gate bias, so the unit is held off without its gate
moving. A replica UP group and a
replica DN group run continuously into vrep. The replica amplifier compares
vrep with vout and drives the gate bias of the UP sources, main and replica
alike, so that UP matches DN at the present output voltage. The bias block
is a beta multiplier whose current is multiplied by a 5-bit DAC into the
master NMOS diode, so trim moves the master current and every pump unit
stays active at every code.

All figures below come from schematic netlists, simulated with ngspice
and the ASAP7 BSIM-CMG models. Section 6 names the run behind each
figure, and the text marks the figures that were measured with the
previous replica amplifier. No figure comes from an extracted layout.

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
     - bias.iunit (sources 47 uA at tt)
     - calref (NMOS diode)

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
     - static levels 0 or vdd, LSB first, used from TRIM_MIN to TRIM_MAX
   * - vbn
     - out
     - DN gate bias, master diode of 96 DN units at Icp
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
     - drain of a PMOS mirror that sources 47 uA at tt into the node,
       independent of trim, for iunit up to 0.42 V at ss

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

Each group (UP, DN, replica UP, replica DN) is one vector instance of 96
units (NUP[96..1] and so on), which the netlister writes as 96 devices with
their own names, because the threshold offset is drawn for each device.
The units are single devices of l = 200n. A unit carries about 0.4 uA at
TRIM_MIN, where a short device sits deep in weak inversion with gm/Id near
40 /V at ff and -40 C. The long unit lowers gm/Id and so the current error
that each threshold offset causes. Series stacks would do the same, but
they left ngspice without an operating point at ff and -40 C. One switch
pair serves each group at its common source node. The switches do not set
the current and carry the same drop in the main and the replica group, so
sharing them loses no matching. The replica groups carry an always-on copy
of the rail switch and an always-off copy of the return switch. A 2 pF
capacitor holds vbn while the DN source node is recharged at turn-off.

3.2 Off-state return
====================

An off unit leaks whenever its source or its drain lies inside its gate
bias. The off UP source therefore returns to ret_up, the higher of vout
and level_up (vbp less about 0.15 V), and the off DN source to ret_dn, the
lower of vout and level_dn (vbn plus about 0.15 V). When vout lies beyond
the level, source and drain of the off unit sit at the same voltage and
no channel current flows, whatever the gate does. Each level is a follower
of the gate bias (NLEVELUP, NLEVELDN), so it tracks the units over corner,
temperature and code.

Each return node is driven by a two-stage buffer. The first stage is a
differential pair with a current-mirror load, where one side holds two
input groups in parallel (vout and the level) and passes the higher gate
(UP, NMOS pair) or the lower gate (DN, PMOS pair). The second stage is a
common-source device made of copies of the mirror device at the same
current density, so the buffer has no systematic offset. The tails and the
output current sources are DN and UP unit copies, so the buffers scale
with Icp. CRU and CRD (1 pF) take the charge of the source node at
turn-off, and CMU and CMD (50 fF) compensate each buffer.

Note that the off-state leak at vout = 0.5 V is set by the buffer accuracy.
At ss and high codes vbp lies well below 0.5 V, so an off UP unit is on
from its drain and passes a current that grows with every millivolt
between ret_up and vout. This limits TRIM_MAX. The random offset of the
UP buffer adds to the random mismatch at ss and 0.5 V in the same way,
though less than the amplifier's offset does (section 4.3). Its input
groups stay at four units a side. Eight units a side at the same tail
current raised ret_up at ss, 125 C, code 8 and vout = 0.5 V from 0.16 to
0.26 mV above vout, and the leak there from 0.095 to 0.121 % (run D8).

3.3 Replica amplifier
=====================

The input stage has an NMOS and a PMOS pair of 16 units a side, each
with a 1.56 uA tail. Their currents are summed by mirrors into a single
high-impedance node x, which the 8 pF capacitor CC makes the dominant
pole. Each mirror is 32 units (l = 60n). x drives an NMOS that sinks
current from a diode of 24 UP units, and that diode node is the output.
The output therefore needs no headroom, follows the UP units over
corners, and stays low in impedance for the charge that the UP source
node returns at turn-off. CO (0.5 pF to vdd) holds vbp during switching.

The amplifier's offset moves vrep away from vout, and the UP and DN
currents then differ by the units' output conductance times the offset.
At ss and vout = 0.5 V the UP units keep only about 0.16 V across them,
so there the offset costs about four times the mismatch that it costs at
0.35 V. The pairs and mirrors are therefore built from many units, each
with its own threshold offset. The added gate load on vrep and on the
mirror nodes lowered the replica loop's phase margin by up to 12 degrees
at 4 pF. CC is therefore 8 pF (section 4.5).

3.4 Bias
========

The beta multiplier has K = 16 (256 fins against 16) and RB = 3.8 kOhm x
rscale, so its current is n Vt ln 16 / R (about 25 uA at tt, PTAT). Each
unit of its NMOS diode carries 1.56 uA, which is the unit that ibias gives
the amplifier. A 1 MOhm pull-up and a sensing NMOS hold a start-up NMOS on
until the core draws current.

The trim DAC and calref's current come from one PMOS reference diode,
NREF (32 units of pmos_lvt l = 200n nfin = 1), which 34 copies of the
multiplier's NMOS diode feed with 53 uA. The DAC legs are 4, 8, 16, 32 and
64 units of the same device (6.25 uA a code), each leg with an NMOS pass
switch on its trim bit, summed into the master diode. The master diode is
96 DN units with a switch of the DN switch's fins in its source, so it
carries Icp at the pump's current density and drop. iunit is a further 30
units (47 uA), sourced into calref's NMOS diode. The 34 copies set Icp at
TRIM_MIN, where the off-state leak at ss and 125 C is largest against Icp
(section 3.5).

Calibration holds Icp R Kvco / N only while Icp per code and calref's
vhi - vlo keep their ratio. The legs and iunit copy the same diode at the
same density, so an offset of the diode, of its feed or of the beta
multiplier moves both alike and trim cancels it. The offsets that remain
are those of each leg group against the iunit group, of calref's sinks
against their diode, and of the master against the pump units. The l =
200n units run at about 1.5 uA, where gm/Id is near 10 /V at tt and 14 /V
at ff and -40 C, against 20 to 27 /V for the single l = 40n legs of the
first design, so each offset costs about half the current, and every
group averages its offsets over 4 to 96 units. The mismatch bench
measures what remains (section 4.3).

The larger beta multiplier, the reference feed, iunit and calref's
divider draw about 0.2 mW more. The loop bench's in-lock run gives 1.17
mW for the whole PLL at tt against 0.99 mW before (``signoff sim
signoff/pll.toml loop --corner tt`` on revision a18cf51), against the
12 mW of the power row. The pump bench with this bias (run P9) reads a
largest leak of 0.0582 % at tt, 0.0973 % at ss and 0.0298 % at ff
(125 C, 0.5 V, code 8 at tt and ss and 16 at ff), a largest mismatch of
0.315, 0.355 and 0.338 %, and a spur of -50.79, -54.34 and -46.44 dBc.

3.5 Trim range
==============

Calibration must clamp the trim code to the range below. Both ends are
set by the pump bench at ss and 125 C, where the leak at vout = 0.5 V
rises at either end (section 4.2).

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Limit
     - Code
     - Set by
   * - TRIM_MIN
     - 8
     - leak 0.096 % at code 8, 0.106 % at code 7
   * - TRIM_MAX
     - 16
     - leak 0.075 % at code 16, 0.129 % at code 18

Icp is 103.4 uA at tt, 25 C, code 16 and vout = 0.35 V (6.46 uA a code,
mismatch bench without offsets, run M2), so calibration's K is
unchanged. With the bias and calref of revision 3b34662 the model's
calibration picks codes 11 and 12 at tt, 9 and 10 at ss and 14 at ff
over N = 24 to 32 (``signoff sim signoff/pll.toml model --corner tt``,
and ss and ff), so every corner and N calibrates inside the range
without offsets. Under offsets the highest seed at ff does not (section
4.3.1). It needs code 20, and the pump bench's sweep at ss, 125 C and
0.5 V on the same revision leaks 0.059 % at code 16, 0.084 % at code 17,
0.108 % at code 18, 0.156 % at code 20 and 0.267 % at code 25 (run P10
for code 16, a design run of the same sweep for the others), so TRIM_MAX
stays at 16 (Design failures met, section 1.10). The plan's
estimate of code 7 at ss and N = 24 assumed a count difference that
scales with 1/N. The measured dC holds within a few counts over N,
because the band chosen for each N has a gain that rises with N.

3.6 Sizes
=========

The sizes of the devices that set the figures are listed below. All
lengths are 20 nm unless given.

.. list-table::
   :header-rows: 1
   :widths: 30 24 46

   * - Device
     - Count x size
     - Reason
   * - NDN, NRDN
     - 96 x nmos_slvt l=200n nfin=1
     - low gm/Id against threshold offsets
   * - NUP, NRUP
     - 96 x pmos_slvt l=200n nfin=1
     - low gm/Id against threshold offsets
   * - NDNS, NRDNS
     - nmos_lvt nfin=48
     - 11 mV drop at 100 uA
   * - NUPS, NRUPS
     - pmos_lvt nfin=96
     - UP headroom at ss
   * - NDNB, NUPB and replica copies
     - nmos_lvt, pmos_lvt nfin=24
     - small drop for the rail switch leak into the return node
   * - NLEVELUP, NLEVELDN
     - nmos_lvt, pmos_lvt nfin=2
     - Vgs of about 0.15 V at one unit current
   * - Buffer input groups
     - 3 x 4 units slvt l=40n nfin=2 each
     - vout, level and feedback inputs
   * - Buffer mirrors
     - 2 + 2 units lvt l=40n nfin=2
     - same density as the output device
   * - NDRIVEUP, NDRIVEDN
     - 8 x lvt l=40n nfin=2
     - mirror copies, no systematic offset
   * - Buffer tails, NSINKUP, NSOURCEDN
     - 4 and 8 unit copies
     - scale with Icp
   * - CRU, CRD, CMU, CMD
     - 1 pF, 1 pF, 50 fF, 50 fF
     - return charge, compensation
   * - Amplifier pairs
     - 16 + 16 units a side, slvt l=40n nfin=2
     - offset averaged, since it sets the UP error at ss and 0.5 V
   * - Amplifier mirrors
     - 32 units each, lvt l=60n nfin=2
     - gain at node x, offset averaged as in the pairs
   * - Amplifier output
     - 4 x nmos_lvt nfin=4, 24 UP units
     - keeps x near 0.3 V at TRIM_MAX
   * - CBN, CC, CO
     - 2 pF, 8 pF, 0.5 pF
     - vbn hold, dominant pole of the replica loop (section 4.5), vbp
       hold
   * - NMASTER
     - 96 DN units
     - Icp, offset averaged like the DN group
   * - Beta multiplier
     - 16 + 64 NMOS, 16 + 16 PMOS units
     - offsets averaged over units
   * - NREF, NREFFEED
     - 32 x pmos_lvt l=200n nfin=1, 34 NMOS diode copies
     - one reference for the legs and iunit
   * - NLEG0 to NLEG4, NUNIT
     - 4, 8, 16, 32, 64 and 30 x pmos_lvt l=200n nfin=1
     - low gm/Id against threshold offsets

4. Measured figures
===================

4.1 Pump current and systematic mismatch
========================================

The pump current and the difference of Iup and Idn relative to their mean
(mismatch) are given below at vout 0.2, 0.35 and 0.5 V (run P1). The row
cp_mismatch takes the largest mismatch over 0.2 to 0.5 V in steps of
0.05 V, and its limit is 5 %.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 24 24 12 12

   * - Corner
     - Temp (C)
     - Code
     - Icp at 0.2 / 0.35 / 0.5 V (uA)
     - Mismatch at 0.2 / 0.35 / 0.5 V (%)
     - vbn (V)
     - vbp at 0.35 V
   * - tt
     - -40
     - 8
     - 37.5 / 39.4 / 40.7
     - 0.08 / 0.05 / 0.04
     - 0.257
     - 0.412
   * - tt
     - -40
     - 16
     - 73.5 / 77.2 / 79.7
     - 0.06 / 0.03 / 0.02
     - 0.291
     - 0.371
   * - tt
     - 125
     - 8
     - 65.6 / 69.3 / 71.5
     - 0.27 / 0.14 / 0.32
     - 0.253
     - 0.420
   * - tt
     - 125
     - 16
     - 124.7 / 133.1 / 137.4
     - 0.29 / 0.12 / 0.19
     - 0.310
     - 0.342
   * - ss
     - -40
     - 8
     - 30.4 / 31.9 / 33.0
     - 0.06 / 0.03 / 0.00
     - 0.265
     - 0.375
   * - ss
     - -40
     - 16
     - 59.5 / 62.6 / 64.6
     - 0.04 / 0.02 / 0.05
     - 0.298
     - 0.333
   * - ss
     - 125
     - 8
     - 52.8 / 55.8 / 57.5
     - 0.24 / 0.13 / 0.35
     - 0.261
     - 0.382
   * - ss
     - 125
     - 16
     - 99.2 / 105.7 / 109.1
     - 0.27 / 0.11 / 0.11
     - 0.317
     - 0.301
   * - ff
     - -40
     - 8
     - 48.4 / 50.8 / 52.6
     - 0.10 / 0.06 / 0.06
     - 0.253
     - 0.446
   * - ff
     - -40
     - 16
     - 95.0 / 99.7 / 102.9
     - 0.08 / 0.04 / 0.04
     - 0.286
     - 0.406
   * - ff
     - 125
     - 8
     - 84.5 / 89.4 / 92.2
     - 0.29 / 0.15 / 0.25
     - 0.250
     - 0.455
   * - ff
     - 125
     - 16
     - 161.0 / 172.3 / 177.8
     - 0.33 / 0.12 / 0.22
     - 0.308
     - 0.379

The largest mismatch at any corner is 0.35 %, at ss, 125 C, code 8 and
0.5 V. Icp rises by about 9 % from 0.2 to 0.5 V, because the units see
their drain voltage.

4.2 Off-state leak
==================

The net current into vout with both commands low, in % of Icp at the same
code and vout, is given below (run P1). The row cp_leak takes the largest
over 0.2 to 0.5 V at TRIM_MIN and TRIM_MAX, and its limit is 0.1 %, which
costs the loop at most 4 ps of static phase error.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 22 22 22

   * - Corner
     - Temp (C)
     - Code
     - 0.2 V (%)
     - 0.35 V (%)
     - 0.5 V (%)
   * - tt
     - -40
     - 8, 16
     - 0.0000, 0.0000
     - 0.0000, 0.0000
     - 0.0000, 0.0011
   * - tt
     - 125
     - 8, 16
     - 0.0052, 0.0159
     - 0.0009, 0.0043
     - 0.0581, 0.0273
   * - ss
     - -40
     - 8, 16
     - 0.0000, 0.0002
     - 0.0000, 0.0000
     - 0.0034, 0.0151
   * - ss
     - 125
     - 8, 16
     - 0.0019, 0.0275
     - 0.0031, 0.0120
     - 0.0957, 0.0748
   * - ff
     - -40
     - 8, 16
     - 0.0000, 0.0000
     - 0.0000, 0.0000
     - 0.0000, 0.0000
   * - ff
     - 125
     - 8, 16
     - 0.0068, 0.0109
     - 0.0006, 0.0012
     - 0.0241, 0.0313

The worst leak is 0.096 % of Icp (55 nA at 57.5 uA), at ss, 125 C,
code 8 and vout = 0.5 V. It was 2.1 % in the first pump.

4.3 Random mismatch
===================

The mismatch bench draws delvtrand from a normal distribution of sigma
15 mV for each of the 1,256 transistors of bias, cp and cpamp and the
125 of calref, with 30 fixed seeds (numpy, one generator a seed, in netlist order), so every corner
sees the same offsets. It measures the mismatch at TRIM_MIN and TRIM_MAX
and vout 0.2, 0.35 and 0.5 V, and prints the worst of all (run P2). The
row cp_mismatch_random has a limit of 15 %. The figures of this revision
(run P5) are given below, beside those of the previous amplifier (run P2
at a32fc8e).

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 30 26

   * - Corner
     - Temp (C)
     - mismatch_pct (%)
     - Worst case
     - Previous amplifier (%)
   * - tt
     - 25
     - 9.04
     - seed 1, code 8, 0.2 V
     - 11.61
   * - ss
     - 125
     - 11.69
     - seed 18, code 16, 0.5 V
     - 17.19, not met
   * - ff
     - -40
     - 11.69
     - seed 1, code 8, 0.2 V
     - 12.38

The sign-off run of ``.ci/run`` on revision 2dd3f77 gives the same three
figures. With the bias of section 3.4 the offsets of cp and cpamp are
drawn anew in every seed (Design failures, section 1.10), and run M2
reads 10.80 % at tt (seed 7, code 8, 0.2 V), 14.33 % at ss (seed 17,
code 8, 0.5 V) and 14.00 % at ff (seed 7, code 8, 0.2 V).

Because cpamp comes last in the netlist, the larger amplifier draws new
offsets for its own devices only, and the devices of bias and cp keep
the offsets that they had in each seed.

The bench solves each trim code and command state in its own ngspice
process. That process first finds the operating point without offsets at
vout = 0.2 V, then loads it as a .nodeset and runs every seed in turn,
setting each device's delvtrand by alter before its DC sweep. The seeds
thus start near their solution and need no gmin stepping. The seed decks
run with reltol 1e-5. At the default reltol the tt and ss figures were
unchanged, but one seed at ss moved by 0.018 % of Icp from its value
solved from scratch. A bench test runs the kit's BSIM-CMG model and checks
that delvtrand set by alter gives the same drain current as delvtrand
written on the device line.

The per-seed values of this bench were compared with those of the
previous bench, which wrote the offsets into the netlist and solved every
seed from scratch. The comparison was made with the previous amplifier.
It covers all 30 seeds, both codes and the three vout points, and is
given below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Corner
     - mismatch_pct before (%)
     - mismatch_pct after (%)
     - Largest change of one seed (% of Icp)
   * - tt
     - 11.61
     - 11.61
     - 0.0009 (seed 10, code 16, 0.5 V)
   * - ss
     - 17.19
     - 17.19
     - 0.0057 (seed 15, code 16, 0.35 V)
   * - ff
     - 12.38
     - 12.38
     - 0.0016 (seed 22, code 16, 0.35 V)

With the previous amplifier the worst seeds at ss lost their match at
0.5 V only (17.19 %, against 8.46 % up to 0.35 V). A design run (D9) set
the offsets on one group of devices at a time, at ss, 125 C and code 16
with the same 30 seeds. The rms over the seeds of the signed mismatch is
given below at vout 0.2, 0.35 and 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Offsets on
     - Previous amplifier (%)
     - This revision (%)
   * - every device
     - 3.74 / 2.80 / 7.52
     - 3.24 / 2.45 / 4.26
   * - cpamp
     - 1.70 / 1.34 / 5.95
     - 0.76 / 0.55 / 2.34
   * - UP return buffer
     - 0.00 / 0.31 / 3.04
     - 0.00 / 0.31 / 3.04
   * - NUP, NRUP, NDN and NRDN
     - 2.47 / 2.44 / 2.22
     - 2.47 / 2.44 / 2.22

The amplifier set most of the error at 0.5 V, where its offset alone gave
up to 15.4 % in one seed. Inside the previous amplifier, with the other
draws of run D8, the input pairs gave 2.55 %, the mirrors of the NMOS
pair 3.51 % and those of the PMOS pair 2.41 % rms at 0.5 V, and the
output stage and the tails less than 0.2 % each. The UP return buffer
adds error at 0.5 V only, where the off UP units conduct from their
drain (section 3.2). With the larger amplifier the ss figure is 7.36 % up
to 0.35 V and 11.69 % at 0.5 V. The worst seed at tt and ff now lies at
code 8 and 0.2 V.

4.3.1 Trim ratio under offsets
------------------------------

Calibration picks the code from the count difference between vhi and vlo,
so the loop holds its bandwidth only while Icp(code) R / (vhi - vlo)
holds. The mismatch bench also gives bias and calref their offsets from
the same seeds, reads vmid, vlo and vhi of every seed in its own runs, and
takes each seed's Icp, the mean of UP and DN at 0.35 V, from the match
sweeps at TRIM_MIN and TRIM_MAX. The figure trim_spread_pct is the rms
over the 30 seeds of the deviation of Icp / (vhi - vlo) from the same
circuit without offsets, at the worse of the two codes. R has no offset
and cancels.

The bench then runs the model's calibration (K = 1170, N = 24 to 32) on
the seeds of the highest and the lowest mean deviation, with their own
taps and with their Icp measured at the codes that calibration picked.
The ring table and the filter come from the parameter set that ``make
model-params`` wrote for the corner (tests/cases), and the bench holds
that table to a run of its middle measured band at 0.30 V within 1 %,
which costs 3 to 4 CPU-seconds. Bandwidth and phase margin are read at
the static lock point of the calibrated band. A calibration that reads
cal_fail keeps its clamped code, gives its bandwidth and counts in
trim_cal_fail.

The figures of revision 3b34662 (run M3), with calref's diode and sinks
of 64 and 32 + 32 units of l = 400n, are given below beside those of run
M2 on revision a18cf51. The vhi - vlo row is the rms spread of vhi - vlo
itself over the seeds.

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
trim_spread_pct (%)         5.07 (6.57)     3.62 (5.26)     7.11 (8.77)
worst seed (%)              +12.63          +9.82           +18.45
vhi - vlo spread (%)        17.7 (16.7)     9.3 (8.5)       24.0 (23.0)
bandwidth_min_mhz           9.45 (8.40)     10.32 (9.41)    8.81 (7.46)
bandwidth_max_mhz           11.25 (11.30)   11.69 (11.73)   9.69 (9.40)
phase_margin_deg            57.2 (57.2)     54.5 (54.4)     55.0 (53.4)
trim_cal_fail               0 (0)           0 (0)           9 (9)
mismatch_pct (%)            10.80 (10.80)   14.33 (14.33)   14.00 (14.00)
==========================  ==============  ==============  ==============

With the parameter sets that ``make model-params`` then wrote, run M4
reads the same figures, except 11.265 MHz for bandwidth_max_mhz at tt.

The ratio spread meets the aim of about 5 % at ss, lies on it at tt and
misses it at ff. Every calibration of both extreme seeds lands inside the
bandwidth and phase margin rows, but at ff the seed of the highest ratio
(seed 4, whose vhi - vlo runs 28 % low) clamps at code 16 and reads
cal_fail at all nine N. vhi - vlo itself still spreads 24 % at ff, almost
all of it from the beta multiplier, which the ratio cancels and the code
does not. The causes and the three attempts are in Design failures,
section 1.10.

The bench takes 2.2 (tt), 1.9 (ss) and 2.2 (ff) CPU-minutes of ngspice
in run M2, against 0.8 to 1.0 before calref and the trim figures were
added. The trim decks take 25 to 45 CPU-seconds of it (three calref decks
of 31 operating points, the pump at both trim ends without offsets and at
the codes that the extreme seeds picked) and the ring check 3 to 4. The
rest of the rise comes from the match decks, whose bias now holds 436
transistors against 104. The model's 18 calibrations add about 2
CPU-seconds of Python each (one timed by hand at tt). In run M3 the
bench takes 5.3 (tt), 4.1 (ss) and 4.1 (ff) CPU-minutes of ngspice, of
which the off-state decks of section 4.3.2 take 1.7 at ff. The same ff
run on revision 2f9b9bc, before calref's larger groups, took 4.1 as well.

4.3.2 Off-state leak under offsets
----------------------------------

The mismatch bench also solves the off state, both commands low, for
every seed at TRIM_MIN and TRIM_MAX. Each seed is reset and solved from
the nominal solution at 0.35 V, where both return buffers follow vout,
and swept out to 0.27 and 0.43 V, the ends of the lock window, and to 0.2
and 0.5 V. The leak is the off-state current in % of that seed's Icp at
the same code, interpolated to the same vout from its match sweeps. The
figure leak_lock_pct is the worst of the 30 seeds over the lock window,
and leak_pct the worst over 0.2 to 0.5 V, which is printed without a row.
The own row cp_leak_offsets holds leak_lock_pct to 0.25 % of Icp, about
10 ps of static offset.

The figures of this revision are given below (``signoff sim
signoff/pll.toml mismatch --corner C``, schematic netlists).

==========  ================================  ================================
Corner      leak_lock_pct (%)                 leak_pct (%)
==========  ================================  ================================
tt          0.570 (seed 6, code 16, 0.43 V)   3.927 (seed 6, code 16, 0.5 V)
ss          4.279 (seed 17, code 16, 0.43 V)  7.225 (seed 6, code 8, 0.5 V)
ff          0.026 (seed 29, code 16, 0.27 V)  0.765 (seed 29, code 16, 0.2 V)
==========  ================================  ================================

The row is missed at tt and ss. The off UP units conduct from their drain
where vbp sits below the top of the window, and the random offset of the
UP return buffer, whose input groups are four units and mirrors two, lies
across them (section 3.2). The fixes that were tried and why none is kept
are given in Design failures met, section 1.2. The best, 192 UP units of
two fins with return buffers of 32-unit groups, read 0.215 % at ss but
missed cp_mismatch_random at tt. cp_leak_offsets stands in signoff/pending.

The spur deck on the worst seed is not run. Each of its runs holds every
device unmerged, because each has its own offset, and costs about 2
CPU-minutes, against a CI budget that has no room for it. The own figure
mismatch_spur_offsets stands in signoff/pending with the -26.31 dBc that
the old pump read at ss in a bench run on revision 70df29b.

4.4 Run time
============

The CPU time (user and system) of each bench at each corner is given
below for the amplifier of 16 input units a side, as the runner's
cpu.txt records it for each ngspice process (run P5). The pump bench
runs both temperatures of a corner, and the mismatch bench runs the
corner's own temperature with two ngspice processes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - pump (s)
     - mismatch (s)
     - Total (CPU-minutes)
   * - tt
     - 205
     - 74
     - 4.7
   * - ss
     - 218
     - 80
     - 5.0
   * - ff
     - 191
     - 107
     - 5.0

The three corners take 14.6 CPU-minutes. With the previous amplifier
(684 transistors against 924) the same decks at ss took 161 s (pump,
design run of the bench's own decks) and 65 s (mismatch, cpu.txt of run
P2 at a32fc8e). The pump bench runs the netlist as drawn. The same deck
at ss, 125 C and code 16 on the netlist with parallel units merged took
2.8 s against 32.8 s. Its mismatch agreed to 0.001 % and its leak to
0.0003 % of Icp at every vout (design run, not a bench).

The table below holds the earlier figures of the mismatch bench method,
measured with time around signoff sim on the previous amplifier. The
pump bench was timed at ss only. Its 40 s there does not agree with the
161 s that cpu.txt gives for the same decks at a32fc8e, and the cause
has not been found.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - pump (s)
     - mismatch before (s)
     - mismatch after (s)
     - Total after (CPU-minutes)
   * - tt
     - not timed
     - 387
     - 48
     - 1.5
   * - ss
     - 40
     - 365
     - 47
     - 1.5
   * - ff
     - not timed
     - 344
     - 51
     - 1.5

The previous mismatch bench solved four DC sweeps a seed, each from no
initial guess and each with gmin stepping. The present bench needs gmin
stepping only for the four operating points without offsets. Note that
alter slows down as the plots of finished sweeps pile up, so each plot is
destroyed after its seed. One seed deck at tt took 22.9 s of CPU without
this and 7.6 s with it.

4.5 Replica loop
================

The replica loop gain was found by AC analysis with a 1 V AC source in
series between cpamp.out and cp.vbp, in the pump bench's deck with both
commands low (run D10). The loop gain is the return voltage at cpamp.out
over the voltage at cp.vbp, with its sign inverted, at 20 points a decade.
The smallest phase margin at each corner, over codes 8 and 16 and vout
0.2 and 0.5 V, is given below for the previous amplifier (4 input units
a side, 8 a mirror, CC 4 pF), for the larger amplifier at CC 4 pF, and
for this revision.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 22 32

   * - Corner
     - Temp (C)
     - Previous (deg)
     - Larger, 4 pF (deg)
     - This revision, 8 pF (deg)
   * - tt
     - -40
     - 35.2
     - 26.3
     - 43.4 (unity 50 MHz)
   * - tt
     - 125
     - 49.8
     - 44.2
     - 58.2
   * - ss
     - -40
     - 38.4
     - 31.0
     - 47.0
   * - ss
     - 125
     - 51.9
     - 43.3
     - 60.3
   * - ff
     - -40
     - 32.4
     - 20.6
     - 40.1 (unity 89 MHz)
   * - ff
     - 125
     - 49.6
     - 43.1
     - 57.8

Every smallest margin lies at code 8. The DC loop gain is 42 to 72 dB.
These figures predate the per-fin device load and held vout at 0.2 and
0.5 V only. At ff, -40 C and code 8 the margin of the present amplifier is
lower, lowest near vout = 0.35 V, and well under 40 degrees.
Start-up and the charge per pulse were measured on the first pump (48
units a group, no return buffers) and have not been rerun on this
revision. The loop bench at ss (section 4.6) is the only transient run
of this pump.

4.6 Loop at ss
==============

In the sign-off run of ``.ci/run`` (revision 9f0359a, previous
amplifier) the loop bench chose trim code 8 at ss, with Icp 55.6 uA at
the lock voltage of 0.340 V. The
settling deck settles to 2.84 ps (row lock, at most 10 ps) against
-83.9 ps with the first pump, and the in-lock run on transistors reads a
correction ratio of 1.15 (row lock_correction, 0.5 to 2) against 4.85. An
earlier run of the loop bench at ss (run P4) stopped in its free-running
deck on a singular-matrix warning that gmin stepping recovers from. The
runner now accepts such a warning when the analysis ends.

With the amplifier of this revision the loop bench at ss (run P6) again
chose code 8 with Icp 55.6 uA at a lock voltage of 0.3399 V. The
settling deck settles to 2.85 ps, and the in-lock run reads a correction
ratio of 1.149, so every row of the loop bench is met at ss. The run
took 23.1 CPU-minutes. The loop bench has not been run at tt or ff with
this amplifier.

4.7 Planted fault
=================

The planted fault of the replica amplifier's swapped inputs
(``tests/faults/amp_swapped.patch``) turns the replica loop positive, so
the loop latches. At tt and ss, -40 C gmin and source stepping then found
no operating point for the pump deck, and ngspice's transient operating
point (10 us in 100 ns steps) ran for about four CPU-minutes and failed,
so the fault caught nothing there (sign-off run of revision 9f0359a). The
pump deck now cuts the transient operating point to 1 ns in 10 ps steps.
A deck whose operating point converges never reaches it, so the clean
figures are unchanged: the tables of ``signoff sim signoff/pll.toml pump
--corner tt`` at both temperatures repeat those of that sign-off run line
for line.

In the latched pump one side can drive backwards (UP read -0.01 uA at
0.2 V, tt, -40 C, code 8), and at ss, -40 C and code 16 both sides did at
0.3 V. The match counts a side of the wrong sign as no current, so a dead
or reversed side, or a pump with neither side working, reads 200 %, the
worst that a pump can show, where it gave no figure before. The leak is
taken against the mean magnitude of the UP and DN currents, which equals
Icp wherever both sides drive the right way. With the fault, the pump
bench reads 200 % at -40 C and 154 % at 125 C at tt, and 200 % and 147 % at
ss (``signoff sim`` on a copy with the patch applied).

After the second calibration gate the fault was missed in the release
run of revision 14907c7: at ff and -40 C the spur deck at code 8 and
0.2 V found no operating point, the bench exited, and that run gave no
figure, although the other five read 148 to 180 %. The spur deck now sets
rshunt = 1e10, as the loop and settling decks do. With the fault the
pump bench at ff then reads 180 % at -40 C and 157 % at 125 C, and the
spur deck reports no locked state instead of stopping (``signoff sim
signoff/pll.toml pump --corner ff`` on a copy with the patch applied). The
clean pump bench at tt, ss and ff gives the same mismatch, leak and
settling figures as the release run, and spurs of -49.00 / -68.94, -52.50
/ -66.68 and -44.89 / -68.49 dBc at 125 / -40 C against -49.01 / -68.93,
-52.47 / -66.66 and -44.89 / -68.50 dBc before (``signoff sim`` at each
corner on the revision that carries this paragraph).

4.8 Reference spur
==================

The spur is measured on the pump in lock, driving the real filter. In
lock the PFD raises UP and DN together once a reference cycle and resets
both after its reset width, and the loop holds the net charge of a cycle
at zero by widening one of them (the static offset). The pump bench
builds that state in a transient of bias, cp, cpamp and lf on merged
units, joined as in pll_core with {cwire} on every net. Four inverters of
the PFD's output size (pmos_rvt and nmos_rvt, l = 20n, nfin = 8) drive
up, upb, dn and dnb from ideal 20 ps edges at 250 MHz. The reset width is
fixed at 45 ps, near the 44 ps that the model bench measures on the pfd
cell at tt. Its spread over the corners (32.6 ps at ff to 60.9 ps at ss)
is not swept, and up and upb switch without the skew that the PFD's two
output paths give them. The calibration input of lf is held at vdd/2 by a
source in place of calref, with cal_en low, and iunit is held at 0.45 V
as in the DC sweep. The ring's gate load on vctrl is left out.

Each run starts with vctrl and the C1 node at vout (0.2, 0.35 or 0.5 V)
by .ic and lasts ten reference cycles (trap, reltol 1e-5, largest step
50 ps). The net charge into the filter is read through a 0 V source in
series with lf, as the mean over the last two cycles. The first run takes
its offset from the DC sweep at the same code and vout, with the
off-state current over the whole cycle and the UP-DN difference over the
reset width. The charge that switching leaves on vout is not in that
sweep, so the second run moves the offset by the charge that the first
one left, divided by Icp. Where the second run still leaves too much
charge, a third run takes the secant through the first two, because near
0.5 V and 125 C the charge also moves steeply with vout, which drifts in
a run far from zero charge. A fourth run takes the secant through the
last two and lasts twenty cycles. It was added when the ring on its
regulator raised the gain at 0.5 V at ss and 125 C, and with it the -70 dBc
floor of the repeat tolerance fell to 72.0 uV, below the 88.5 uV that ten
cycles leave at code 8 while the filter still settles (.ci/run on revision
0abadc9). Twenty cycles leave 2.9 uV there.

The fundamental a1 of vctrl at 250 MHz is taken over the last two cycles
of the accepted run, by the exact integral of the piecewise-linear
record. A run is accepted when no point of its last cycle moves from the
cycle before by more than 5 % of a1, or by more than a ripple that alone
gives -70 dBc, and when the charge it leaves a cycle is below pi C2 times
that tolerance (C2 at its lowest corner, 0.4 pF). The charge's own pulse
then moves a1 by less than the tolerance. Where no run of three passes,
or the DC sweep shows a side that drives no current, the pump holds no
locked state. The bench then prints the cause and no spur_dbc, so both
spur rows fail for want of a figure, while mismatch_pct and leak_pct
still stand. A failed simulation still stops the bench with an error.

The ring gain is measured in the same bench run, at the same corner and
temperature, with the osc bench's tuning deck on the merged osc_stage and
outbuf netlist at a 2 ps step. Bands 0 and 63 are run at 0.35 V, and the
band predicted nearest 7 GHz at 0.35 V by the osc bench's interpolation
in period is run at 0.35 V and at 30 mV either side of each vout. Kvco is
the chord between the two points around vout. The spur is narrow-band
FM, 20 log10(Kvco a1 / (2 fref)). Both codes of the DC sweep (TRIM_MIN 8
and TRIM_MAX 16) are run at every vout. The bench prints a table of every
point and its worst as spur_dbc, which the rows ref_spur (-35 dBc) and
ref_spur_stretch (-40 dBc) read.

The spur at each point is given below (run P7, schematic).

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 36 36

   * - Corner
     - Temp (C)
     - Code
     - Spur at 0.2 / 0.35 / 0.5 V (dBc)
     - a1 at 0.2 / 0.35 / 0.5 V (uV)
   * - tt
     - -40
     - 8
     - -86.41 / -79.22 / -79.48
     - 13.26 / 15.44 / 21.64
   * - tt
     - -40
     - 16
     - -83.16 / -75.05 / -71.17
     - 19.27 / 24.95 / 56.32
   * - tt
     - 125
     - 8
     - -75.33 / -69.53 / -56.29
     - 33.18 / 48.54 / 399.77
   * - tt
     - 125
     - 16
     - -72.68 / -61.37 / -50.84
     - 45.01 / 124.15 / 748.87
   * - ss
     - -40
     - 8
     - -90.16 / -81.76 / -78.29
     - 8.33 / 10.65 / 25.10
   * - ss
     - -40
     - 16
     - -86.45 / -77.04 / -68.53
     - 12.75 / 18.33 / 77.20
   * - ss
     - 125
     - 8
     - -75.72 / -70.29 / -55.26
     - 28.88 / 42.83 / 459.47
   * - ss
     - 125
     - 16
     - -86.28 / -60.97 / -54.65
     - 8.56 / 125.21 / 493.25
   * - ff
     - -40
     - 8
     - -82.65 / -75.42 / -76.56
     - 22.11 / 25.59 / 29.62
   * - ff
     - -40
     - 16
     - -78.49 / -71.63 / -70.50
     - 35.72 / 39.55 / 59.50
   * - ff
     - 125
     - 8
     - -74.50 / -67.19 / -56.79
     - 40.28 / 66.29 / 364.58
   * - ff
     - 125
     - 16
     - -60.82 / -60.44 / -46.87
     - 194.47 / 144.16 / 1141.98

The ring gain and the band behind it are given below (run P7).

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 22 44

   * - Corner
     - Temp (C)
     - Band
     - f at 0.35 V (GHz)
     - Kvco at 0.2 / 0.35 / 0.5 V (GHz/V)
   * - tt
     - -40
     - 24
     - 7.036
     - 1.803 / 3.542 / 2.453
   * - tt
     - 125
     - 18
     - 7.061
     - 2.581 / 3.439 / 1.916
   * - ss
     - -40
     - 10
     - 7.040
     - 1.865 / 3.837 / 2.426
   * - ss
     - 125
     - 7
     - 7.036
     - 2.835 / 3.571 / 1.877
   * - ff
     - -40
     - 52
     - 7.008
     - 1.666 / 3.312 / 2.510
   * - ff
     - 125
     - 40
     - 7.037
     - 2.339 / 3.296 / 1.985

The worst spur is -46.87 dBc, at ff, 125 C, code 16 and vout 0.5 V, so
the rows ref_spur (-35 dBc) and ref_spur_stretch (-40 dBc) are met at
every corner and at both temperatures. At each corner and temperature the
worst point lies at code 16 and 0.5 V, where the ripple is largest. At
0.35 V, inside the lock window, the worst is -60.44 dBc (ff, 125 C,
code 16).

The offset that holds the charge at zero is given below (run P7), as UP
width less DN width.

.. list-table::
   :header-rows: 1
   :widths: 9 9 7 30 33 12

   * - Corner
     - Temp (C)
     - Code
     - Offset at 0.2 / 0.35 / 0.5 V (ps)
     - Charge left at 0.2 / 0.35 / 0.5 V (aC)
     - Runs
   * - tt
     - -40
     - 8
     - 4.518 / 2.213 / -0.819
     - -9.99 / -6.65 / -1.89
     - 2 / 2 / 2
   * - tt
     - -40
     - 16
     - 4.142 / 1.706 / -1.699
     - -20.05 / -7.05 / -0.33
     - 2 / 2 / 2
   * - tt
     - 125
     - 8
     - 3.314 / -0.675 / -12.762
     - -9.41 / 0.24 / -10.01
     - 2 / 2 / 2
   * - tt
     - 125
     - 16
     - 2.811 / -2.113 / -14.075
     - -21.84 / 0.84 / 34.42
     - 2 / 2 / 2
   * - ss
     - -40
     - 8
     - 4.337 / 1.590 / -2.845
     - -8.15 / -3.60 / -0.16
     - 2 / 2 / 2
   * - ss
     - -40
     - 16
     - 3.691 / 0.781 / -4.154
     - -4.39 / -2.11 / -1.53
     - 2 / 2 / 2
   * - ss
     - 125
     - 8
     - 2.537 / -2.646 / -23.607
     - -1.07 / -1.04 / 4.32
     - 2 / 2 / 2
   * - ss
     - 125
     - 16
     - 1.090 / -5.056 / -17.613
     - -5.43 / -3.65 / 11.56
     - 2 / 2 / 3
   * - ff
     - -40
     - 8
     - 5.251 / 3.197 / 0.619
     - -25.27 / -12.61 / -1.84
     - 2 / 2 / 2
   * - ff
     - -40
     - 16
     - 5.122 / 2.879 / 0.120
     - -41.52 / -28.17 / 0.29
     - 2 / 2 / 2
   * - ff
     - 125
     - 8
     - 4.439 / 1.130 / -5.502
     - -26.66 / -7.88 / -5.27
     - 2 / 2 / 2
   * - ff
     - 125
     - 16
     - 4.625 / 0.370 / -8.774
     - -70.53 / -5.71 / 2.08
     - 2 / 2 / 2

At 0.35 V the offset stays within 5.1 ps (ss, 125 C, code 16). At 0.5 V
and 125 C the pulsed pump leaves far more charge on vctrl than the DC
leak accounts for, and the offset reaches -23.6 ps at ss and code 8,
against -4.0 ps from the DC sweep alone. The rows lock and
lock_correction are measured at the lock point of the loop bench, and
none of them reads these offsets.

Two design runs check the fixed choices of the bench at its worst
points, with the bench's own functions on the headers and merged netlists
of run P7 and the ring gain that P7 measured there. Sixteen cycles in
place of ten give -46.86 dBc against -46.87 dBc at ff, 125 C, code 16 and
0.5 V, and -50.79 dBc against -50.84 dBc at tt, 125 C, code 16 and 0.5 V
(S3). The reset width of the pfd cell at each corner in place of 45 ps
gives -47.30 dBc at ff with 33 ps and -54.09 dBc at ss with 61 ps, both
at 125 C, code 16 and 0.5 V (S4). So neither choice moves a figure by
more than 0.6 dB.

With the planted fault of the swapped amplifier inputs, the pump bench
at tt reads a spur of -24.75 dBc at -40 C and -31.62 dBc at 125 C, both
at code 8 and 0.35 V, with offsets of -100 to -780 ps, so the rows
ref_spur and ref_spur_stretch fail together with cp_mismatch (179.21 % at
-40 C and 154.1 % at 125 C in this run). The run was ``signoff sim
signoff/pll.toml pump --corner tt`` on a copy of revision 8a6da69 with the
patch applied, after ``make netlists``. At ss the same fault leaves no
locked state (the last cycle at code 8 moves 250.72 uV from the one
before at -40 C, against 227.61 uV allowed), so the bench prints
mismatch_pct 175.67 % and 147.4 % and leak_pct 0.0868 % and 0.2506 %
at -40 and 125 C, and no spur (run P8 with the patch applied). The fault
fails cp_mismatch there as well.

Three design runs on a tt, 125 C header written for them, with an earlier
version of the bench, set the time step and reltol. At code 8 and 0.5 V the
run at a 10 ps step and reltol 1e-5 gave a1 = 400.3 uV, at 20 ps 399.4 uV
(S1), and at 10 ps and reltol 1e-4 413.9 uV (S2). The first version
allowed a cycle to move by 5 uV at most, and stopped at tt, 125 C, code 8
and 0.35 V (10.5 uV against 2.4 uV), because the charge of a cycle
swung from -16 to +35 aC over the ten cycles, with a period of about
30 ns whose source was not traced. A later version accepted the first run where
it repeated, without the charge check, and read -63.67 dBc at tt and
-40 C, where runs left up to 307 aC a cycle. The same points with the
charge taken out read -71.17 dBc, so every point now takes at least two
runs. The second run alone left 210 aC at ss, 125 C, code 16 and 0.5 V
against 106 aC allowed, which led to the third run.

With a largest step of 20 ps, the spur and ring runs took 1.7 to 2.0
CPU-minutes at each corner and temperature (run P7, cpu.txt). Each point
took two or three transients of about 8 s, and the three ring decks 17
to 26 s together. The whole pump bench took 3.5 (tt), 4.0 (ss) and 4.1
(ff) CPU-minutes, 11.6 for the three corners. Between pulses the step
was held at its limit, so the limit is now 50 ps (run P8). Every point of
the three corners then reads within 0.06 dB of run P7, and the worst
spurs are -71.17 and -50.84 dBc at tt, -68.53 and -54.61 dBc at ss, and
-70.50 and -46.87 dBc at ff (-40 and 125 C). A spur transient takes about
6 s, and the whole pump bench 3.3 (tt), 3.1 (ss) and 3.3 (ff)
CPU-minutes, 9.7 for the three corners. Reltol 1e-4 was tried as well at
tt (run S5). It saved a further fifth, but the smallest ripples moved by
up to 7 dB (tt, 125 C, code 8, 0.2 V: -82.28 dBc against -75.32), so it
was not kept. The runs of one temperature go one at a time, because
sign-off runs both temperatures of a corner at once. The mismatch bench
was not rerun with this revision.

5. Attempts at the open limits
==============================

5.1 Random mismatch at ss
=========================

The row cp_mismatch_random (15 %) is met at tt, ss and ff since run P5.
The attempts are listed below. D1 to D7, D9 and D10 are design runs made
with decks written for this section (DC sweeps, or AC analysis for D10,
on netlists written for them, with delvtrand on the devices named). They
are not benches. D8 is
the mismatch bench run on a sheet with the change named, which was not
kept, and the pump bench's deck at ss, 125 C and code 8 on the same
netlist.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Pump
     - Result
   * - D1
     - first pump, 48 units a group
     - 22.9 % at tt, code 16, 0.35 V, 30 seeds
   * - D2
     - 96 units a group, l = 20n DN and l = 40n UP, return buffers
     - 16.7 % at tt, code 8, 4 seeds
   * - D3
     - 96 units, l = 60n
     - 28.0 % at ff, -40 C, code 6, 6 seeds. With offsets on the units
       alone 19.6 %, on the amplifier alone 1.2 %
   * - D4
     - 96 units, l = 100n, 200n and 400n, offsets on the units alone
     - 17.4 %, 15.4 % and 13.1 % at ff, -40 C, code 6, 4 seeds. The
       400n units leak 0.21 % at ss, 125 C, code 18
   * - D5
     - 48 units of four series l = 20n devices
     - no operating point at ff, -40 C
   * - P2 at a32fc8e
     - 96 units, l = 200n, TRIM_MIN 8, amplifier of 4 input units a
       side and 8 a mirror
     - 11.61 % tt, 17.19 % ss, 12.38 % ff, 30 seeds
   * - D6
     - as P2 with UP units at l = 120n and eight units in each buffer
       input group
     - the ss run stopped at seeds 4 and 7 on a singular-matrix warning,
       which the runner rejects. Not adopted
   * - D8
     - as P2 at a32fc8e with eight units in each input group of the UP
       return buffer (NFBUP, NINUP, NINLEVELUP), tail unchanged
     - 20.29 % at ss (seed 8, code 16, 0.5 V), 30 seeds, no
       singular-matrix warning. Leak 0.1206 % at ss, 125 C, code 8,
       0.5 V, against the row's 0.1 %. Not adopted
   * - D9
     - offsets on one group of devices at a time, ss, 125 C, code 16,
       30 seeds
     - the amplifier sets most of the error at 0.5 V (section 4.3)
   * - D10
     - AC loop gain of the replica loop, every corner
     - 20.6 degrees of margin at ff, -40 C with the larger amplifier and
       CC 4 pF, 40.1 degrees at 8 pF (section 4.5)
   * - P5
     - amplifier of 16 input units a side and 32 a mirror, CC 8 pF
       (this revision)
     - 9.04 % tt, 11.69 % ss, 11.69 % ff, 30 seeds. Met. Pump bench
       leak 0.0957 % at ss, 125 C, code 8, 0.5 V

The three attempts at ss made for this row are D6, D8 and P5. D8 followed
the reading of section 4.3 of the previous revision, that the UP return
buffer's offset set the error. D9 then showed that the amplifier's offset
set most of it.

5.2 Trim range
==============

TRIM_MIN is 8, one code below the lowest code that calibration picks
(9 at ss). The attempts at a wider range are listed below. D7 is a design
run with the pump bench's sweep on a netlist written for it, at ss and
125 C. The row of this revision was repeated on revision d0978e7 (codes
7 and 18 by the same sweep, code 16 from run P5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Return switches (fins)
     - Code 7 (%)
     - Code 16 (%)
     - Code 18 (%)
   * - 8
     - 0.167
     - not run
     - 0.100
   * - 24 (this revision)
     - 0.106
     - 0.075
     - 0.129
   * - 32
     - 0.103
     - 0.087
     - 0.144

Every figure is the leak at 0.5 V. With 8-fin switches code 7 leaks
more, and with 24 or 32 fins code 18 does, so no width covers codes 7 to
18.

6. Runs
=======

Every figure comes from one of the runs below, all on schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Conditions
   * - P1
     - pump bench, ``signoff sim signoff/pll.toml pump --corner tt``
       (and ss, ff), -40 and 125 C, DC sweep of vout 0.2 to 0.5 V in
       0.05 V steps at codes 8 and 16
   * - P2
     - mismatch bench, ``signoff sim signoff/pll.toml mismatch --corner tt``
       (and ss, ff), 30 seeds, codes 8 and 16, vout 0.2, 0.35 and 0.5 V
   * - P3
     - DC sweep at tt, 25 C, code 16, vout 0.2 to 0.5 V, for Icp at 25 C
   * - P4
     - loop bench, ``signoff sim signoff/pll.toml loop --corner ss``, after
       ``make all``
   * - P5
     - P1 and P2 on revision d0978e7, after the amplifier change, with the
       runner's cpu.txt for the CPU time of each deck
   * - P6
     - loop bench, ``signoff sim signoff/pll.toml loop --corner ss``, on
       revision f46af00 after ``make all``, user CPU time from time
   * - P7
     - pump bench with its spur runs, ``signoff sim signoff/pll.toml pump
       --corner tt`` (and ss, ff), -40 and 125 C, on revision 03740c4 after
       ``make all``, with the runner's cpu.txt
   * - P8
     - pump bench with its spur runs at a largest step of 50 ps,
       ``signoff sim signoff/pll.toml pump --corner tt`` (and ss, ff),
       -40 and 125 C, on revision df6d3d3 after ``make all``, with the runner's cpu.txt, and
       the same at ss on a copy with the swapped-amplifier patch applied
   * - S1, S2
     - the spur deck of an earlier version of the pump bench, run
       outside sign-off at tt, 125 C, code 8 and 0.5 V with a header
       written for it, at a largest step of 10 and 20 ps (S1) and at
       reltol 1e-4 (S2)
   * - S3, S4
     - the spur runs of the pump bench at revision f7b75e6, outside
       sign-off, on the headers and merged netlists of run P7, at code
       16 and 0.5 V, with sixteen cycles at tt and ff, 125 C (S3), and
       with a reset width of 33 ps at ff and 61 ps at ss, 125 C (S4)
   * - S5
     - run P8 at tt with reltol 1e-4 in the spur deck
   * - P9
     - pump bench, ``signoff sim signoff/pll.toml pump --corner ss``
       (and tt, ff), -40 and 125 C, on revision a18cf51 after ``make
       all``
   * - M1
     - mismatch bench with calref and the trim figures, ``signoff sim
       signoff/pll.toml mismatch --corner tt`` (and ss, ff), on the
       circuits of revision fdc70f8 with the bench of revision 50d4701,
       except that the pump points without offsets and at the picked
       codes ran in one process from one solution
   * - M2
     - mismatch bench, ``signoff sim signoff/pll.toml mismatch --corner
       tt`` (and ss, ff), on revision a18cf51 after ``make all``, with the
       runner's cpu.txt
   * - M3
     - mismatch bench, ``signoff sim signoff/pll.toml mismatch --corner
       tt`` (and ss, ff), on revision 3b34662 after ``make netlists``
   * - M4
     - run M3 repeated on revision 8bc0e02, with the parameter sets of
       ``make model-params`` on revision 3b34662
   * - P10
     - pump bench, ``signoff sim signoff/pll.toml pump --corner tt`` (and
       ss, ff), -40 and 125 C, on revision 3b34662
