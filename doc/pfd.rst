.. ----------------------------------------------------------------------------
.. pfd.rst   Datasheet of the reference path and filter cells
.. ----------------------------------------------------------------------------

=====================================================
Reference Buffer, PFD, Calibration Reference, Filter
=====================================================

Every figure below comes from run pfd-r1: transient ngspice simulations of
the schematic netlists (build/netlist) with the ASAP7 BSIM-CMG cards, trap
integration, 0.5 ps steps for the logic and 0.5 ns steps for the analog
cells. No figure comes from the model. Corners are tt (0.70 V, 25 C), ss
(0.665 V, 125 C, R and C +20 %) and ff (0.735 V, -40 C, R and C -20 %).

1. Reference Buffer (inbuf)
===========================

1.1 Design
----------

Two rvt inverters square the 250 MHz reference before it reaches the PFD.
The first has 2 fins per device, so it loads the 1 kOhm source lightly and
trips near vdd/2. The second has 3 fins and drives the ref gates of the PFD.

The ports are listed in netlist order.

====== ====== =====================================
Port   Dir    Function
====== ====== =====================================
vdd    inout  supply
vss    inout  ground
in     in     reference from the pad
out    out    sharpened reference to pfd ref
====== ====== =====================================

1.2 Measured
------------

The source was 1 kOhm with 50 ps edges, and the load was a PFD instance.
Edges are 10-90 %.

====== ================ ============= ===========
Corner Rise/fall (ps)   Delay (ps)    Power (mW)
====== ================ ============= ===========
tt     4.8 / 5.0        16.4          0.0001
ss     6.8 / 6.7        19.3          0.0001
ff     3.7 / 4.0        13.6          0.0002
====== ================ ============= ===========

2. Phase-Frequency Detector (pfd)
=================================

2.1 Design
----------

Each side is a static flip-flop with its data input held high. An arming
latch (AOI21 and inverter) is set while the clock input is low, and the
rising edge then sets the output latch (NAND2 into AOI21 and inverter). The
reset enters both latches as the OR input of the AOI gates, so a reset that
is released while the clock is still high leaves the side disarmed until the
next rising edge. The reset is NAND(en, delayed NAND(up, dn)) through two
1-fin inverters, so en low holds both sides in reset.

Each output pair is matched. The true output is the latch node through two
inverters and the complement goes through an always-on pass gate and one
inverter, so up and upb (and dn and dnb) switch within 1 ps of each other.
The 8-fin output inverters drive 3 fF of pump switch gate.

The ports are listed in netlist order.

====== ====== ===================================================
Port   Dir    Function
====== ====== ===================================================
vdd    inout  supply
vss    inout  ground
ref    in     reference from inbuf, rising edge sets up
fb     in     divided clock, rising edge sets dn
en     in     high enables, low holds up and dn low
up     out    pump up, active high
upb    out    complement of up, matched
dn     out    pump down, active high
dnb    out    complement of dn, matched
====== ====== ===================================================

2.2 Measured
------------

ref and fb had 30 ps edges and every output carried 3 fF. The reset pulse
is the width of up and dn at vdd/2 with ref and fb aligned, which is the
reset path delay. Edges are 10-90 %, worst of rise and fall over the four
outputs. Skew is the time between up rising and dnb falling (equal to that
between dn rising and upb falling) with aligned inputs.

====== ================ =============== ========= ===========
Corner Reset pulse (ps) Worst edge (ps) Skew (ps) Power (mW)
====== ================ =============== ========= ===========
tt     44.0             14.7            0.5       0.004
ss     60.9             22.0            0.8       0.003
ff     32.6             10.3            0.1       0.004
====== ================ =============== ========= ===========

The sign was correct at every corner for ref leading and fb leading by
20 ps, 100 ps and 1 ns, and the net pulse (up width minus dn width) was
within 1.5 ps of the input offset at 20 ps and within 3 ps at 1 ns. With en low, up
and dn stayed at 0 V while both inputs toggled.

The reset delay moves by a factor of 1.9 from ff to ss, as every gate delay
on this PDK does, so the 40 to 60 ps target holds only at tt. The ss pulse
is 0.9 ps long and the ff pulse is 7.4 ps short. At ff the outputs still
reach the rail for about 20 ps, because their edges are under 11 ps.

2.3 Charge near zero phase error
---------------------------------

The reset pulse must be long enough that both sides of the pump turn fully
on before it ends, or a small phase error would pass no charge. The
dead-zone run (``make deadzone``, ``tools/deadzone.py``) drives the pfd
with one ref and fb edge each, fb placed -3 to +3 ps after ref, into cp,
cpamp and bias at trim code 8 with the output held at 0.35 V (merged
units, schematic netlists). It integrates the output charge over the
pulse and fits its slope against the offset within 1 ps of zero and
beyond it. The table below gives each slope as a gain against Icp, so a
loop without dead zone reads 1 for both.

====== ========= ================ ============== ======================
Corner Icp (uA)  Gain within 1 ps Gain 2 to 3 ps Charge at 0 ps (aC)
====== ========= ================ ============== ======================
tt     50.6      1.000            1.019          -86.8
ss     55.8      1.027            1.031          +70.1
ff     50.8      0.998            1.011          -107.2
====== ========= ================ ============== ======================

The charge is linear through zero at every corner, so the 32.6 ps pulse
at ff leaves no dead zone. The charge at zero offset is the pump's net
charge for one reset pulse, 1.3 to 2.1 ps of Icp, which the loop cancels
with a static phase error of that size. The reset pulse stays outside the
plan's 40 to 60 ps at ss and ff, and these runs show that it needs no
change for the dead zone.

3. Calibration Reference (calref)
=================================

3.1 Design
----------

calref takes its current from bias as iunit (47 uA at tt), from the same
reference diode and the same units as the trim legs (Charge pump datasheet,
section 3.4). An NMOS diode of 64 units (nmos_lvt l = 400n nfin = 1) takes
it, and two sink groups of 32 such units copy half of it each. A divider
of RTOP (3.9 kOhm) and RBOT (5.3 kOhm) sets the tap at 0.403 V at tt with
no sink, which gives vhi. For vmid one sink group is steered into the tap,
and for vlo both, so each group moves the tap by iunit / 2 times RTOP ||
RBOT (2.25 kOhm), about 50 mV. vhi - vlo is therefore iunit times a
resistor of the filter's own kind, and iunit follows Icp per code through
every offset ahead of the reference diode as well as over corners.

Note that vmid sits half a shift below vhi, so it moves with the shift as
well as with vdd (section 3.2). The units run at about 0.73 uA and
l = 400n, at the Vgs of 32 units of l = 200n, so the four follower-feed
units of l = 200n keep their 6.25 uA. Each group averages its offsets over
32 or 64 units. The l = 200n groups of half the count spread the trim
ratio 6.57 % rms at tt and 8.77 % at ff, against 5.07 % and 7.11 % now
(Design failures met, section 1.10).

A single-stage follower with a slvt PMOS input pair (12 units of 4 fins a
side) and an lvt NMOS mirror load buffers the tap into vcal. Its tail (320
fins) copies a PMOS diode of 8 units of 4 fins, which four more NMOS diode
copies feed with 6.25 uA, and carries about 62 uA. The load is
compensated by the filter capacitance, so the follower is stable with or
without the filter resistor.

The select code is decoded as below. Code 11 repeats vmid.

===== ===== ====== ==============
sel1  sel0  Output Sinks on tap
===== ===== ====== ==============
0     0     vmid   one group
0     1     vlo    both groups
1     0     vhi    none
1     1     vmid   one group
===== ===== ====== ==============

The ports are listed in netlist order.

====== ====== ===================================================
Port   Dir    Function
====== ====== ===================================================
vdd    inout  supply
vss    inout  ground
iunit  inout  current sourced by the bias cell (47 uA at tt)
sel0   in     select, LSB
sel1   in     select, MSB
vcal   out    calibration voltage to lf
====== ====== ===================================================

3.2 Measured
------------

The taps below are those of the model bench, with bias and calref on
transistors and bias at code 16 (``signoff sim signoff/pll.toml model
--corner tt``, and ss and ff, on revision 3b34662). iunit is the node
voltage of calref's NMOS diode, from the operating point without offsets
of the mismatch bench's calref deck on the same revision.

====== ======= ======= ======= ======= =========
Corner vmid    vlo     vhi     vhi-vlo iunit
       (V)     (V)     (V)     (mV)    (V)
====== ======= ======= ======= ======= =========
tt     0.3496  0.3004  0.4001  99.7    0.375
ss     0.3196  0.2661  0.3775  111.4   0.390
ff     0.3773  0.3348  0.4206  85.8    0.362
====== ======= ======= ======= ======= =========

vhi - vlo follows rscale at ss and ff within 8 % (111.4 mV against 0.1 V
times 1.2, and 85.8 mV against 80 mV), and the calibration codes stay
inside TRIM_MIN to TRIM_MAX at every corner and N (codes 11 and 12 at tt,
9 and 10 at ss, 14 at ff, in the same runs). The groups of 32 and 16
units of l = 200n gave 98.9, 109.5 and 85.6 mV, and codes 11 and 12, 10,
and 13 and 14. Against vdd/2, vmid lies 0.4 mV low at tt, 12.9 mV low at
ss and 9.8 mV high at ff. The spread
of the taps under offsets is in the Charge pump datasheet, section 4.3.1.

Settling was not measured on this revision. The follower, its 62 uA tail
and its load are those of the previous design, and the tap now sits
behind 2.25 kOhm in place of 62 kOhm. A transient of bias and calref
stopped with "timestep too small" within the first picoseconds at tt and
ss, and so did one of bias alone, while the loop and pump benches run
transients of the same cells. The cause was not found. The previous
design settled from a rail in 197 ns at ss against the 150 ns planned for
the follower, and into the real filter in 249 to 322 ns at ss, inside the
1 us settle wait. These figures stand for the open item
calref_rail_settling until it is measured again.

4. Loop Filter (lf)
===================

4.1 Design
----------

RZERO (R, 7.0 kOhm) in series with CZERO (C1, 10 pF), and CPOLE (C2, 0.5 pF), go from vctrl to
vss. The calibration gate is an lvt pass gate of 32 fins a device. Its on-
resistance over 0.25 to 0.45 V is 0.22 to 0.31 kOhm at tt, 0.31 to 0.45 kOhm
at ss and 0.15 to 0.20 kOhm at ff. When the gate is off, both devices see a
reverse gate bias, so the leak stays low. The PMOS body needs vdd, which is
therefore the first port.

The ports are listed in netlist order.

========= ====== ============================================
Port      Dir    Function
========= ====== ============================================
vdd       inout  body of the gate PMOS
vss       inout  ground
vctrl     inout  control voltage
vcal      in     calibration voltage from calref
cal_en    in     high ties vctrl to vcal
cal_enb   in     complement of cal_en
========= ====== ============================================

4.2 Measured
------------

vctrl was left at 0.3 V, the gate was turned off and vcal was stepped to 0.2
or 0.5 V. The droop was read from 20 to 24 ns after turn-off, and the
leak current was read with vctrl held at 0.3 V.

====== ====== ============== =============== ===================
Corner vcal   Leak (pA)      Droop in 4 ns   Switch-off step
                             (uV)            (mV)
====== ====== ============== =============== ===================
ss     0.2 V  -169           -0.1            -0.001
ss     0.5 V  +1203          +0.5            +0.011
ff     0.2 V  -10            0.0             -0.010
ff     0.5 V  -10            0.0             -0.010
====== ====== ============== =============== ===================

The worst leak (1.2 nA at ss) is 1.2e-5 of Icp, which is a static phase
offset of 0.05 ps.

5. Simulation Notes
===================

At -40 C the operating point of the PFD (and of its inbuf bench) does not
converge in ngspice, and Newton returns NaN. It fails in the same way with
the TT and SS cards at -40 C and converges at -10 C. Gate leakage is not the
cause. A shunt of 1e-11 S or more on every node makes it converge, so the
off stack nodes are the likely cause, since the OSDI devices add no gmin.
The benches of run pfd-r1 therefore set ``.options rshunt=1e10`` (70 pA at
most on any node), which changes no figure above. The filter leak runs used
no shunt. Any deck that holds these cells at -40 C needs the same option, or
a start with ``uic``.