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

2.4 Charge near zero with the per-fin device load
-------------------------------------------------

The dead-zone run was repeated with the per-fin device load that
tools/finload.py adds to every netlist (``python3 tools/deadzone.py tt ss
ff`` on revision efef51c, schematic). Its figures are given in the
following table, with the charge at 0 ps of section 2.3 beside them.

====== ========= ================ ============== ============================
Corner Icp (uA)  Gain within 1 ps Gain 2 to 3 ps Charge at 0 ps, before / now
                                                 (aC)
====== ========= ================ ============== ============================
tt     53.1      1.038            1.039          -86.8 / -298.5
ss     54.8      1.064            1.065          +70.1 / -17.8
ff     55.4      1.014            1.017          -107.2 / -325.8
====== ========= ================ ============== ============================

No dead zone appears. The charge of one reset pulse now equals 5.6 ps of
Icp at tt and 5.9 ps at ff, against 1.7 and 2.1 ps, so by estimate the
loop will hold a static phase error of about that size. The lock row
allows 10 ps. With the three per-fin values raised by 30 %, the charge at
0 ps read -363.5 aC at tt and -391.3 aC at ff, 6.8 and 7.1 ps of Icp
(runs by hand of the same deck).

The same deck at tt and 0 ps was run by hand with some of the per-fin
capacitors left out. Without those of cp the charge read -56.0 aC, and
without those of pfd -273.4 aC. Within cp, leaving out the coupling of
the switch gates to their channels (up, upb, dn and dnb to source_up,
source_dn, ret_up and ret_dn) gave -168.7 aC. Leaving out as well the
switch gates' load to the rails and the capacitance of the switched
nodes to the rails gave -81.4 aC, and the switched nodes alone changed
nothing. The charge thus comes from the pump switches, through the
feedthrough of their gates and the slower pfd edges under their load.
No size was changed, because every pump row holds at every corner. The
loop bench was not run, because the ring is not yet fitted to the load.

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

A single-stage follower with a slvt PMOS input pair (24 units of 4 fins a
side) and an lvt NMOS mirror load (12 units) buffers the tap into vcal.
Its tail (640 fins) copies a PMOS diode of 8 units of 4 fins, which four
more NMOS diode copies feed with 6.25 uA, and carries 109 uA at tt. Its
output resistance and the bypass gate set how fast the filter settles,
because during calibration C1 charges from vcal through that gate and not
through R (sections 3.2 and 4.1). The load is compensated by the filter
capacitance, so the follower is stable with or without the filter
resistor.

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

With the follower of revision e3a5d4d the model bench at tt reads the
same taps to 0.1 mV (vmid 0.3498 V, vlo 0.3012 V, vhi 0.4001 V), codes 11
and 12 with no cal_fail at every N, and 1.00 kOhm from vcal to vctrl
(follower and gate) against 1.75 kOhm in the model's parameter sets. The
model bench was not run again at ss and ff after that change. With the
bypass gate of lf (revision d06fba8) the same bench at tt reads the same
taps and 0.99 kOhm, and its rows hold (lock 1.264 us, 10.50 MHz, 57.8
degrees). The model still charges C1 through R during calibration, so it
settles the filter more slowly than the circuit does.

Settling is measured by the pump bench on its merged netlist of bias,
calref and lf (``signoff sim signoff/pll.toml pump --corner tt``, and ss
and ff, on revision d06fba8, schematic). vctrl and C1 start at a rail
with both gates of lf off. The gates then close onto the far tap (vhi
from vss, vlo from vdd), and one settle wait (1 us) later calref switches
to the other far tap. The settling time runs from the gate or select edge
until vctrl stays within 1 mV of its value at the end of the 1 us window.
1 mV is 0.7 count in a trim window (W = 2048, dC near 70 for vhi - vlo of
0.1 V) even if it stood for the whole window, and 0.09 count in a band
search window (W = 256). calref_settle_ns is the slowest of the four
starts, and the own row calref_settling holds it to 500 ns, half the
settle wait. The plan gives calref 0.15 us to settle the filter, and its
settle wait holds more than seven time constants at ss, a time constant
under 143 ns.

The table below gives each start at the corner's own temperature.

====== ========= ========= ========= ========= ================
Corner From vss  From vdd  vhi to    vlo to    calref_settle_ns
       to vhi    to vlo    vlo       vhi
       (ns)      (ns)      (ns)      (ns)
====== ========= ========= ========= ========= ================
tt     73.2      71.3      44.4      46.7      73.2
ss     105.9     105.4     73.7      76.7      105.9
ff     48.7      46.5      25.3      26.5      48.7
====== ========= ========= ========= ========= ================

The same bench at the other temperature of each corner reads 80.9 ns
(tt, -40 C), 66.9 ns (tt, 125 C), 126.5 ns (ss, -40 C) and 40.3 ns
(ff, 125 C), so every start settles inside 0.15 us. vctrl approaches
every tap without overshoot. From 10 mV to 1 mV of error the wave falls
with a time constant of 17.4 ns at ss and 11.3 ns at tt (from vss to
vhi), which is the follower's output resistance and the bypass gate
with C1. The two decks take 0.9 to 1.7 CPU-seconds a run, and the 18
runs of the three corners, each at three temperature settings, 24.5
CPU-seconds in all (22.4 without the bypass gate). calref draws 191.1
uA from vdd at the vhi tap at tt, 54.5 uA more than with a tail of 320
fins (operating point of bias and calref, revision fff76fe against
b7559e7).

Without the bypass gate C1 charged through R, and vctrl lagged vcal by
the share of the C1 error that the follower and the gate took against
R, so R C1 (70 ns at tt, 101 ns at ss) set the time constant. The same
bench then read 319.9 ns at tt, 472.4 ns at ss and 200.2 ns at ff, with
118 ns from 10 mV to 1 mV at ss (revision fa06429). The follower with a
tail of 320 fins had read 393.8 ns at tt, 578.6 ns at ss and 247.6 ns
at ff (revision b7559e7, outside sign-off). Both changes are in Design
failures met, sections 1.3 and 1.10.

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

A second pass gate of the same size (NNBYPASS and NPBYPASS), driven by
cal_en and cal_enb as well, ties the C1 node to vcal. During calibration
C1 therefore charges from vcal directly instead of through R, and the
filter settles in the follower's time constant rather than in R C1
(section 3.2). Its off leak lands on C1 and reaches vctrl through R. The
two gates together load cal_en and cal_enb with 64 fins each.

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

The leak of both gates was read again with the bypass gate in place, by
a DC sweep of vctrl from 0.2 to 0.5 V with vcal at vlo, vmid and vhi of
ss (0.2681, 0.3205 and 0.3776 V), on the lf netlist of revision d06fba8
and of revision fa06429 (outside sign-off, one deck per point). The
table below gives the current that lf draws from vctrl, worst over the
three vcal levels.

====== ====== ============== ==============
Corner vctrl  One gate       Both gates
              (nA)           (nA)
====== ====== ============== ==============
ss     0.2 V  -0.21          -0.42
ss     0.5 V  +1.31          +2.63
tt     0.5 V  +0.06          +0.12
ff     0.5 V  +0.08          +0.16
====== ====== ============== ==============

ss is at 125 C, tt at 25 C and ff at -40 C. At ss and 0.5 V the gates
draw current from vctrl while the off pump drives 55.1 nA into it (code 8,
pump bench of the same revision), so the sum falls from 0.0973 % of Icp for the pump
alone to 0.0953 % with one gate and 0.0933 % with both. At code 16 and 0.5 V
both sink, and the sum rises from 0.0592 % to 0.0617 %. The worst leak of
both gates (2.6 nA at ss) is 4.6e-5 of Icp at code 8, a static phase
offset of 0.19 ps. The step on vctrl in the 100 ns after both gates open
at vhi is under 0.02 mV at tt and ss (the settling deck with cal_en
falling at 1 us, revision d06fba8).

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