.. --------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. --------------------------------------------------------------------------

=========================
1. Design failures met
=========================

Each note gives what failed, its cause and the fix. The figures are from
schematic runs at the corner named.

1.1 Simulator and benches
=========================

**Transient stopped with "timestep too small" in the settling deck (tt).**
The run stopped at the first PFD event with the time step pinned at its
maximum of 10 ps until then. The BSIM-CMG devices add no charge large enough
to pass ngspice's default chgtol of 1e-14 C, so neither they nor the
0.15 fF wire loads took part in the time-step control, and the trapezoidal
rule rang at every edge. Every loop deck now sets chgtol = 1e-18, which
brings every wire load into the control. With that set, XSPICE d_osc runs
without trouble.

**A co-simulation that failed to load ran on (short deck).** With a wrong
path to the Icarus shim, ngspice reported that d_cosim failed to load it,
ran the deck to its end with every logic output low and exited 0. The loop
bench now fails on any co-simulation message in the log
(``benches/cosim.py``).

**d_cosim warned of an impossible output delay (known-answer deck).** With
an output delay of 1 ps, a step that ended exactly one delay after the
logic's output left no time to schedule it. The delay is now 10 ps.

**pfd_en reached vdd/2 at 100 ps (known-answer deck).** The delayed copy of
pfd_en in the co-simulation wrapper carried the unknown value that the
registers hold before reset, and dac_bridge drove it as its undefined
level. The delayed copy now starts low.

**The check of the bridged codes stopped the in-lock run (tt).** The
check began 36 ps after the start, as the known-answer deck allows with
its light loads. Each band bit drives its whole bank through 1 kohm, and
band 4 fell to 0.50 V while the logic first answered and was back only at
about 0.1 ns. The check now begins at 0.2 ns, before any fb edge.

**Operating point fails at -40 C (pfd, divider).** Nodes inside series stacks
float when every device of the stack is off, and the OSDI devices add no
gmin. The loop decks set rshunt = 1e10 (at most 70 pA on any node). The
divider bench ramps its supplies from zero instead.

**Benches read the per-fin load as filter parts.** Once every netlist
carried the per-fin device load, the model bench stopped on lf's first
per-fin capacitor, whose value it could not read as a filter part, and
the loop bench probed all 16 of lf's capacitors, so its settling record
held 50 columns where the plot tool expected 22. Both now leave the
per-fin load out, as they leave out the wire load. The device lists of
the sheet test likewise keep the drawn devices alone.

**Span and count of the osc deck disagreed at the end of a run (tt,
125 C).** The deck measured the ring's span at vdd/2 and the driver
counted the rises at the middle of the swing, 10 to 20 mV lower. A run
that stopped on a rise between the two levels counted one period more
than the span held, and the bench stopped on its own consistency check.
Both now use vdd/2.

1.2 Charge pump and bias
========================

**Replica amplifier offset at ss (17 % mismatch).** A single-stage amplifier
with a PMOS output source had 0.17 V of headroom at ss and up to 67 mV of
offset. The amplifier is now two stages, with a diode of UP units as its
output.

**Trim DAC non-linear (10 % step error).** NMOS legs followed by a PMOS mirror
stacked the channel-length errors. The PMOS legs now feed the master diode
directly.

**DAC bit 4 starved at ss (92 uA at code 16).** 4-fin pass switches carried
50 uA. Each pass switch is now half the fins of its leg.

**iunit low (4.1 uA).** An l = 40n mirror did not match the diode. The mirror
is built from l = 22n units matched to the diode at 0.475 V.

**Start-up aborted at ff.** The beta multiplier's PMOS gate stepped too fast
for the solver. 0.2 pF is placed on vbp and ibias.

**vbn moved with the pump state at ss.** DN leakage loaded the master. The
master diode now runs at Icp/2.

**Icp spread of 11 to 210 uA over seeds.** Single-device mirror and beta
multiplier devices. They are built from units, and the spread is now 58 to
156 uA.

**Off pump leaked 2.1 % of Icp at ss, 125 C, code 8.** Each off source was
returned to its own gate bias, so the units sat at Vgs = 0. The UP unit ran
at a source-gate voltage of 0.149 V and still passed 2.8 % of its on
current there, and at vout above vbp the off UP units conducted from the
drain side. Each off
source now returns to a buffer that holds it at the higher (UP) or lower
(DN) of vout and a level about 0.15 V beyond the gate bias.

**A reverse offset of 0.1 V still leaked 0.135 % at ss, 125 C, code 8.** A
4-fin slvt follower of vbp gave the UP level. A 2-fin lvt follower now
gives about 0.15 V, and the leak of the same design run fell to 0.019 %.

**Return buffer 3 to 7 mV below vout at 0.5 V (leak 0.4 to 1.3 %, ss).** The
output device was l = 20n against an l = 40n mirror, so the first stage
carried a systematic offset, and a wider l = 20n device moved it to 4 mV
above vout. The output device is now 8 copies of the mirror device, at the
same current density.

**Stacked units found no operating point at ff, -40 C.** Units of four
series devices, tried to lower gm/I, left ngspice without a DC solution
after gmin and source stepping. The units are single long devices
(l = 200n) instead.

**Random mismatch 28 % at ff, -40 C, code 6 (6 seeds).** Units of
l = 20n to 60n run in weak inversion at 0.4 uA, where gm/I is near 40 /V.
The units are now l = 200n. With TRIM_MIN at 8 the mismatch bench read
12.4 % at ff and 17.2 % at ss (next note).

**Random mismatch 17.2 % at ss, 125 C, code 16 and 0.5 V.** The replica
amplifier's offset moved vrep away from vout. At 0.5 V the UP units keep
only about 0.16 V across them, so the same offset cost about four times
the mismatch that it cost at 0.35 V. With offsets on one group at a time
the amplifier gave 5.95 % rms at 0.5 V and the UP return buffer 3.04 %.
The amplifier's pairs are now 16 units a side and its mirrors 32 units,
and the bench reads 9.0 % at tt, 11.7 % at ss and 11.7 % at ff.

**UP return buffer of eight input units a side leaked 0.121 % at ss,
125 C.** At the same tail current ret_up sat 0.26 mV above vout at
0.5 V against 0.16 mV, and the off UP units, on from their drain,
passed the difference. The input groups stay at four units a side.

**Replica loop margin of 20.6 degrees at ff, -40 C.** The larger
amplifier's pairs and mirrors loaded vrep and the mirror nodes. CC is now
8 pF, which gave at least 40 degrees at every corner before the per-fin
device load, with vout at 0.2 and 0.5 V only. The present amplifier falls
well under 40 degrees at ff, -40 C and code 8 (pending
replica_phase_margin).

**Off pump leaked 4.3 % of Icp with offsets in the lock window (ss,
125 C, code 16, 0.43 V, worst of 30 seeds).** The return buffers of
ret_up and ret_dn have input groups of four units and mirrors of two, so
their random offset lies between the return node and vout. At ss and
code 16 vbp sits near 0.30 V, below most of the lock window, and an off
UP unit, on from its drain, passes that offset as current whatever its
source does. The pump bench gives no offsets and reads 0.096 %. Three
fixes were run on a record branch (revision 70df29b, kept in the history
but not in the product; Charge pump datasheet, section 5.3 of that
revision), each at ss, 125 C and code 16 with the same 30 seeds. Input
groups and mirrors of 32 units read 1.30 %. With 192 and 384 UP units of
one fin, which raise vbp, they read 0.54 and 0.37 %. With 192 UP units
of two fins (vbp 0.44 V), 4 pF return capacitors and 2 pF on vbp they
read 0.215 %, meeting the 0.25 % of cp_leak_offsets at ss and tt, and
the ss leak crossing fell to 0.043 %. The two-fin units run at a higher
gm/Id, and cp_mismatch_random then read 17.24 % at tt (seed 21, code 8)
against 15 %, so that pump was not kept. The 384 one-fin units were not
run through the mismatch rows. cp_leak_offsets stays open (Charge pump,
section 4.3.2).

**The off state found no operating point in minutes (tt, code 8).** In
one ngspice process the seeds of the off state followed each other, and
seed 27, solved from seed 26's last point, stayed in gmin stepping for
more than five minutes. Alone, solved from the nominal solution at
0.2 V, seed 27 took 1.3 s, but seed 4 then stalled. The return buffers
hold the off units' sources in a loop of high gain with no load, which
has no good start below the level of either buffer. Each off-state seed
is now reset and solved from the nominal solution at 0.35 V, where both
buffers follow vout, and swept outwards to 0.2 and 0.5 V.

1.3 Phase detector and calibration reference
============================================

**Slow upb and dnb edges at ss (27 to 33 ps).** The latch output gate was too
weak for the pass gate and output inverter. The gate is 5 fins and the first
inverter 6, and the edges are now 22 ps.

**calref follower offset at ss vlo (+9.8 mV).** The input pair ran out of
headroom. A 6-unit NMOS load fixed it.

**calref settled in 190 to 236 ns at ss.** Input transconductance was too low.
The input pair is 12 units with a 62 uA tail.

**calref settled the filter from a rail in 578.6 ns at ss.** With the
matched-trim calref the settling deck of the pump bench read 393.8 ns at
tt, 578.6 ns at ss and 247.6 ns at ff against 500 ns (from either rail to
1 mV on vctrl, worst start), run outside sign-off on the standalone
inputs of ``benches/loop.py`` at revision b7559e7. C1 charges through
R, and vctrl follows vcal less the share of the C1 error that the
follower's output resistance and the gate take against R. At tt, 100 ns
after the gate closed from vss, vcal stood 24.0 mV below its final value
with 15.2 uA into R (1.6 kOhm), and vctrl 28.0 mV off its final value
against 134.4 mV on C1, a share of 0.21. That share sets how many time constants of
(R + Rout) C1 vctrl needs to come within 1 mV of a 0.4 V start. The
follower's tail and unit counts were raised, and its 5T topology kept.
The two attempts below ran the same way with the follower changed in the
netlist. Attempt 1 is in the schematic from revision fff76fe, and the
pump bench gives its figures in the Phase detector and calibration
reference datasheet, section 3.2.

*Attempt 1, kept: tail 640 fins (109 uA at tt), 24 input units a side and a
12-unit mirror.* 319.9 ns at tt, 472.4 ns at ss and 200.3 ns at ff, with
the far-tap switches 199.8 to 207.2, 316.6 to 327.4 and 115.3 to
118.9 ns. calref's supply current at the vhi tap rises from 136.6 to
191.1 uA at tt (38.2 uW more), from an operating point of bias and
calref, and vhi stays at 0.4001 V.

*Attempt 2, dropped: tail 1280 fins, 48 input units a side and a
24-unit mirror.* 403.5 ns at ss, against 472.4 ns for attempt 1 at three
times the added current. The gate's 0.31 to 0.45 kOhm at ss and R C1 set the
rest, so the return falls off.

1.4 Ring oscillator
===================

**Ring crawled at 0.35 V (tt).** An RVT starving device sat at threshold. The
starving device is SLVT.

**Gain collapsed at high vctrl.** A gate-to-vdd bypass on the starved node lost
current as the starving device strengthened. The pull-down is split into an
unstarved and a starved branch.

**Local gain 1.10 and 0.69 of the chord at 0.27 and 0.43 V.** A degenerated
SLVT alone. A small RVT starving device in parallel brings this to 0.87 and
0.90.

**Local gain 0.87 and 0.90 of the chord at 0.27 and 0.43 V (tt, band 21).**
The gain falls at both ends of the window, and resizing the NMOS starving
devices only moved the shortfall from one end to the other. Over eight
sizings (NNSTARVE 32 to 128 fins, RDEGEN 400 to 1500 Ohm, NNBOOST 2 to
14 fins) the two ratios summed to 1.73 to 1.83, so none reached 0.90 at
both ends. A wider NNSTARVED (160 fins) gave 0.84 and 0.96. These were
tuning runs of band 21 at tt on the netlist of revision 13e9d3b with the
sizes changed in it. The starved node now has a small PMOS to vdd
(NPLIFT), gated by vctrl. It lifts ns at low vctrl, so it gives gain that
falls as vctrl rises, which no NMOS starving device can. With NNSTARVED at
128 fins, NNSTARVE at 24 fins and RDEGEN at 670 Ohm the ratios are 0.94
and 0.95, and the chord over frequency is that of the former ring.

**False operating point of one ring stage (merge test, tt).** With the new
starving network, the stage test of ``tests/test_merge.py`` (input low,
output free) stopped in its transient. ngspice's first Newton pass had
settled on a point with NPUP's internal drain node at -5.1e4 V and 5e7 A
from vdd, and it took that point as converged. The same deck, swept over 11
control voltages from 0.2 to 0.5 V, gave such a point at 6 (merged) and 7
(drawn) of them with the tt models, at 0 or 1 with the ss and ff models at
25 C, and at none for the former stage. A nodeset of the output at vdd, its
true value, removes it at every one of those points. Decks like the model
bench's stage noise run, which hold both input and output through sources,
gave no false point in 270 operating points (three model corners, three
control voltages, 30 input and output levels).

**Local gain 0.84 of the chord at 0.43 V (ss, 125 C, band 5).** At ss the
low supply leaves ns less headroom, so the ring's gain compresses earlier
and the curve tilts toward the low end (0.985 at 0.27 V). Three changes were
tried, each with ``python3 benches/osc.py --corner ss --bands 5`` and
``--corner tt --bands 18`` on revision 7a82889 with the sheet changed, and
each was dropped.

* NNBOOST at 11 fins gave 0.876 at ss, but the ss chord rose by 11 % and
  the tt ratio at 0.27 V fell to 0.878.
* NNSTARVED at 160 fins gave 0.865 at ss and 0.955 and 0.970 at tt, with
  the ring about 5 % slower at ss.
* NNSTARVED at 160 fins with NNBOOST at 10 fins gave 0.890 at ss, with the
  ss chord 6 % higher and the tt ratio at 0.27 V at 0.905.

None reached 0.90. Every change that lifts the high end at ss raises the ss
chord and lowers the code that calibration picks there. With the bias of
that revision ss calibrated at the lowest trim code (K / dC of 8.1 to 8.5),
where a chord 8 % higher asks for code 7, outside the trim range. With the
matched trim ss calibrates at code 10 (Loop model, section 1.7.3). The
figure stays open as osc_gain_flatness. Calibration keeps the ss lock
point at 0.29 to 0.35 V, and the model reads the local gain there.

**Top edge 5.45 GHz at ss and 125 C on the per-fin load.** The ring of
revision 818d5f8 was sized on netlists that carried overlap capacitance
alone. With the per-fin device load (Wire-load margins, section 2, at its
first values of 0.004, 0.0065 and 0.015 fF) band 0 at 0.5 V ran at
5.45 GHz at ss and 125 C and 7.75 GHz at tt, and band 63 at 0.2 V at
4.75 GHz at ff and -40 C. The devices of 40 nm doubled the gate load of
every stage, and each of the 63 band units loaded the stage with about
0.28 fF when off (1.8 fF in series with its own 0.15 fF wire and six
switch fins), 17.6 fF a stage. Every gate went to 20 nm, which alone gave
11.8 GHz in band 0 at tt. Two switch fins a unit gave 9.5 GHz at ss, and
one capacitor and one switch a bit, so that an off bit adds one wire load
in place of 2^k, gave 11.3 GHz. These were three-stage rings of the stage
netlist with its sizes changed, each at one control voltage.

**Gain 1.6 to 1.7 times higher at ss and 125 C than at ff and -40 C.** With
every device a single 20 nm gate, the chord over frequency read 0.84 /V at
ss and 125 C against 0.49 /V at ff and -40 C (0.61 at tt), so ss would
calibrate at about code 6.5, outside the trim range of 8 to 16. The former
ring of 40 nm gates read 1.10 between the same corners on the same load.
Six sizings of the single-gate stage gave 1.44 to 1.77: NNFAST at 80 fins,
RDEGEN at 1000 Ohm, RDEGEN as a triode NMOS of 4 or 8 fins, NNBOOST at 0 or
16 fins, NPLIFT at 0, and NNSTARVE at 48 fins over 1340 Ohm. The ratio
follows the starved device's length. A stack of two on every inverter
device ran band 14 at ss at 2.9 GHz against 7.8, and a stack on NNSTARVED
alone gave 1.24. NNSTARVED is now two 96-fin devices in series, with
NNBOOST at 12 fins, which gives 1.25 and chords of 4.25, 3.65 and 3.43
GHz/V at ss, tt and ff near 7 GHz. These were the same ring runs, at 0.3,
0.4 and 0.45 V of one band a corner.

**Band steps off a quadratic in band by 5.6 %.** With two switch fins a
2.7 fF step, 1/f over the 64 bands at tt and 0.35 V left the quadratic that
the model bench fits through its measured bands by up to 5.6 % (band 7) and
by 3.8 % within the bands that calibration picks. The switch's resistance
makes a large bit count for less than its capacitance at the fast end.
Three fins a step bring it to 3.0 %, and four to 1.8 % for 0.4 GHz less
top edge at ss. Three are used. Every sweep of all 64 bands was monotonic.

**Tuning curve turned back below 0.2 V (ss, 125 C).** The loop bench fits
each band's curve from 0.15 V and stopped at ss, because band 7 ran at
6.573 GHz at 0.15 V and 6.550 GHz at 0.2 V. Below about 0.2 V the starving
devices let go of ns, NPLIFT lifts it, and the starved gates, whose channel
then no longer forms, load the previous stage less, so the ring ran faster
as vctrl fell (7.05 GHz at 0 V, a three-stage ring run of the stage
netlist). Without NPLIFT the curve still turned at 0.1 to 0.15 V. An
always-on 2-fin RVT NMOS from ns to vss (NNLEAK) now holds ns low, and
RDEGEN went from 670 to 560 Ohm to give back part of the gain that NNLEAK takes.
Band 7 at ss now rises from 6.938 GHz at 0.1 V, and tt and ff, and ss at
-40 C and ff at 125 C, rise from 0 V. A 1-fin NNLEAK left the turn at
0.15 V. Between 0 and 0.1 V at ss and 125 C the curve is flat to 0.1 %.

**Trim code 16 at every N at ff.** With NNLEAK and RDEGEN at 560 Ohm the
chord at the lock bands read 2.84, 2.96 and 3.03 GHz/V at ff, ss and tt,
and calibration picked code 16, the top of the trim range, at every N at
ff (13 at tt, 12 and 13 at ss, ``make model-params``). NNSTARVE at 30 fins,
RDEGEN at 470 Ohm and NNBOOST at 14 fins raise the chords to 3.26, 3.26
and 3.43 GHz/V (ring runs of bands 45, 8 and 20). RDEGEN at 400 Ohm with
36 fins gave the same codes with the gain at 0.43 V at ss down to 0.71 of
the chord, against 0.76 with the sizes kept.

**Local gain on the new ring.** NNBOOST at 16 fins with RDEGEN at 900 Ohm
gave 0.89 of the chord at 0.43 V at ss but 1.19 at ff, NNBOOST at 14 fins
with RDEGEN at 800 Ohm gave 0.86 and 1.14, and NPLIFT at 6 and 10 fins
lowered the low end at ff to 0.74 and 0.63. None was kept. The figures of
the stage as built are in Ring oscillator and output buffer, section 1.5.

**Top edge 6.4 GHz on the regulated supply (ss, 125 C).** With the ring
moved from vdd to vddr, the RVT ring ran band 0 at 0.5 V at 6.43 GHz at ss
and 125 C with vddr at 0.525 V, the low end of its window, against 8.8 GHz.
LVT for NPUP and NNFAST at the same sizes gives 9.46 GHz there, and band
63 at 0.2 V at ff and -40 C reads 5.03 GHz with vddr at 0.605 V. SLVT
inverter devices ran band 63 at 0.2 V at 6.79 GHz at ff and -40 C from a
0.600 V supply, above the 5.7 GHz bottom edge (ring supply sweeps on
revision 62ba86d).

**Chord 1.6 to 2.5 GHz/V and 1.7 % band overlap with the RVT stack on
vddr.** With LVT inverter devices and the RVT starved stack, the starved
branch lost its gate drive at 0.565 V, and the chord near 7 GHz read 1.77
GHz/V at ss and 125 C against 2.22 at ff and -40 C (ratio 0.80). Band 7 at
ss and 125 C overlapped band 8 by 1.7 %. An LVT stack gave chords of 3.25
to 3.57 GHz/V but a ratio of about 0.85 at equal frequency. An LVT stack
with NNSTARVE at 20 fins over 200 Ohm gave 3.50 to 3.96 GHz/V and 0.97.
The stack is SLVT. With NNBOOST at 14 fins the chord read 4.19 to
4.45 GHz/V near 7 GHz, and NNSTARVE at 24 fins left it there (4.08 to
4.51) while it moved the gain shortfall from 0.43 V to 0.27 V. NPLIFT at 2
fins changed nothing. NNBOOST at 9 fins brings the chord to 3.64 GHz/V at
ff and -40 C and 3.86 at ss and 125 C near 7 GHz. These were three-stage
ring runs of the stage netlist with vddr from an ideal source at 0.565 V
and the output buffer and prescaler gate on vdd, on revision 62ba86d with
the sizes changed.

**Time step too small at the first point with LVT devices (ss, 125 C).**
With the .ic of the band deck (p1 and p3 low, p2 high) held through the
operating point, ngspice stopped at the first time point with LVT inverter
devices at ss and 125 C (trouble with node p1, or with a band plate near
1e-14 s). The same deck failed so with the chosen sizes at ss and 125 C,
in band 0 with vddr at 0.525 V, band 10 at 0.565 V and band 63 at 0.605 V.
At tt and 25 C, ff and -40 C and ss and -40 C it started, and agreed with
a start from uic to 0.03 %. The ring runs on vddr start with uic. On the
RVT ring the two starts gave the same frequency to 0.01 %. The band deck
of the oscillator testbench feeds the ring from its regulator, and with
the regulator's operating point in the deck it starts at ss and 125 C
without uic (band 0, revision 6bc69cd).

**Output buffer stuck high at band 0 (tt, -40 C).** With p1 swinging to
vddr only, the RVT input inverter of the buffer (4 + 4 fins) pulled its
output down with 0.57 V of gate drive and up with the whole of vdd, so its
threshold sat far above the middle of the swing. At 11.5 GHz its output
never fell, and the oscillator testbench counted no buffer edges. An LVT
NMOS of 5 fins alone brought it back at tt but left a 0.53 V swing at ss and
125 C (10.3 GHz). The input inverter is LVT on both sides, 4 PMOS and 5
NMOS fins, which follows band 0 at every corner with a duty of 0.51 to
0.63 at band 0 (osc band deck of revision 6bc69cd with the buffer's sizes
changed, tt -40 C, ss 125 C and ff -40 C).

1.5 Divider
===========

**Latch operating point did not converge (tt).** The latch loops have no
unique DC state. The divider bench ramps its supplies over 50 ps and starts
with ``uic``.

**Timestep too small at 10 GHz.** A 2 ps maximum step was too coarse for the
TSPC edges. The divider bench caps the step at 1 ps or a fiftieth of the
clock period.

**False prescaler edge from mc.** In the first prescaler an mc edge coupled
through the modulus NAND into the floating TSPC node (0.83 V to 0.19 V). mc
now drives the upper NMOS of the NAND, and q3 sits at the rail side.

**Program counter lock-up at P = 6.** A plain 3-bit Johnson counter has a
divide-by-2 lock-up cycle (1010, 0101). The feedback is now self-correcting
from every one of the 16 states for both values of P.

1.6 Closed loop
===============

**Correction ratio read 13.2 at tt.** The filter capacitor currents were
written with wrdata but not saved during the run, so ngspice wrote their
last value at every time point. Every probed vector is now named in a
``.save`` line.

**Settling deck started out of lock (tt).** The PFD was enabled at the
start, and the first fb edge, which has no reference edge to pair with,
held DN on for 4 ns and pulled vctrl to 0.07 V. The PFD is now enabled a
quarter cycle before the second fb edge.

**No operating point for the whole transistor loop at ss.** With the ring
started from p1 low and p2 high, the prescaler and counter latches found no
operating point at 125 C. Starting the ring from p1 high and p2 low
converges at tt, ss and ff and oscillates at 7 GHz within 2 ns.

**Static phase error of -84 ps at ss.** The settling deck at ss locks in
frequency (6.7 ppm) but settles with fb 84 ps early, and the error is there
before the step too. The net pump charge over a cycle must cancel the off
sources' leak, which at 125 C is 1 to 4 % of Icp (pump datasheet section).
84 ps of a 4 ns cycle is 2.1 % of the 58.6 uA Icp, or about 1.2 uA. It was
mended at the cause: the off sources now return about 0.15 V beyond their
gate bias through tracking buffers, which brings the leak under 0.1 % of
Icp (Charge pump, section 3.2). The settling deck at ss then settles to
2.84 ps and the in-lock correction ratio reads 1.15 (loop bench in the
sign-off run of ``.ci/run``, revision 9f0359a).

**Settling deck out of lock with the logic co-simulated (tt).** d_cosim
holds its outputs low at the operating point, so the bias started from trim
code 0 with vbn at 13 mV and vbp at 0.682 V. Once the code arrived, vbn
took over 20 ns to rise and vbp had not moved at 19 ns, while the PFD was
enabled at 3.2 ns. The pump pulled vctrl from 0.360 to 0.299 V, and at
300 ns fb ran at 4.12 ns a period against 4 ns. Each logic output now
reaches its net through 1 kohm, and the band and trim nets carry ``.ic`` at
their preset, so the operating point has the preset codes (section 1.6 of
the closed-loop datasheet). A 20 ns run of the deck with the outputs
0.1 ns late then kept vbn within 1.7 mV of its static-code value, and the
final decks leave the preset for about 30 ps (the band bits, loaded by
their bank, up to 0.1 ns more).

1.7 Model and logic benches
===========================

**calref operating point did not converge at ff (model bench).** The
follower's stacked devices float at -40 C while gmin stepping starts. The
model bench's calref deck sets rshunt = 1e10, as the loop decks do.

**Merge check of cp ran for minutes.** The transient of the check that
compares cp merged and drawn ran over 14 CPU-minutes with the 468 drawn
transistors of the mended pump. The check of cp is now at DC, with the
pump's UP and DN both on, and the ring stage keeps the transient check of
charge and edges.

**fb edges outside the logic bench's period.** The model's reference
carries white jitter, so a period can last a fraction of a picosecond more
than the bench's exact 4 ns clock, and an fb edge fell just past it. The
logic bench now runs the model without reference jitter, which matches its
own clock.

**Ring flicker read low (model bench).** The stage noise run gave one
output current PSD at each point of the cycle, with the noise of every
device of the stage already added, and its slow part was weighted by the
ISF as one source. The pull-up and the pull-down are noisy in different
parts of the cycle, where the ISF has opposite signs, so their flicker
partly cancelled in the mean. The run now writes each device's part, the
bench fails unless the parts add up to the total, and each device is
weighted on its own before the devices are added in power (Loop model,
section 1.5). The free-running ring at 1 MHz rose by 0.6 dB at tt,
0.1 dB at ss and 2.0 dB at ff, and the worst jitter from 1.14 to 1.16 ps
at tt, 2.34 to 2.35 ps at ss and 0.62 to 0.63 ps at ff.


1.8 Planted faults
==================

**The swapped-amplifier fault crashed the pump deck at -40 C.** With the
replica loop turned positive the pump latches, and the pump deck found no
operating point at tt and ss, -40 C, so the fault caught nothing there.
The deck's transient operating point is now 1 ns in 10 ps steps, which
settles the latch, and a side that drives backwards reads as no current,
so the faulted pump reads 200 % at tt, -40 C. The clean figures are
unchanged (Charge pump, section 4.7).

**The swapped-amplifier fault crashed the spur deck at ff, -40 C, after
the second calibration gate.** In the release run of revision 14907c7 the
faulted pump read 148 to 180 % in five runs, but at ff and -40 C the spur
deck at code 8 and 0.2 V found no operating point ("trouble with node
up"), the bench exited, and the run gave no figure, so the fault was not
caught. The same deck with the gate onto C1 left out converged, and so
did the deck with rshunt = 1e10, which the loop and settling decks
already carry because BSIM-CMG adds no gmin. The spur deck now sets
rshunt. It adds 20 pA at vctrl against tens of nA of pump leak; the pump
bench's figures before and after are in Charge pump, section 4.7.

1.9 Calibration and lock logic
==============================

**A second write of N during calibration ended on the wrong band (tt).**
With N = 24 written and N = 32 written in the trial of bit 2, calibration
ended in cal_fail (final count) at band 24 against the model's 16, with the
loop open. band_search took its start only when idle, so the old search
ran on at the new N and the new start was lost. A write of N or of the
start bit now aborts the band search, the trim division and the count
window in flight, and calibration restarts from its settle wait.

**Reference gaps kept lock (tt, N = 28).** Gaps of 2, 9, 503 and 505
reference periods, and of 440 to 442 fb edges, left lock set. The count of
fb edges crosses into the reference domain as a 3-bit step, so a gap of 7,
0 or 1 edges modulo 8 reads as steady. fb edges are now counted in the fb
domain while the reference count seen from fb stands still, up to 5, and
a toggle carries each gap into the reference domain.

**A ring held for two reference periods kept lock (tt, N = 28).** With the
watchdog in place the hold cost one fb edge, which the loop made up a few
cycles later, and the count difference never left its window of 1. That
window covers the synchroniser, which may count an fb edge at the rising
edge of ref a cycle early or late. In lock a second copy of the count is
now taken on the falling edge of ref, 2 ns from the fb edges, where it
moves by exactly one a cycle, and any other step drops lock.

**Out-of-range writes were truncated or held silently.** TRIM = 40 read
back 8, BAND = 64 read 0, and N = 23 and 33 became 24 and 32 with a
calibration at the wrong ratio. Out-of-range writes are now refused whole
and set a sticky status bit, and the bring-up code checks N and its setup
before any bus access.

**Band 0 through the first settle wait (ff, N = 24).** band_search left
reset at band 0, the fastest, and drove it while calibration waited, so fb
ran at about 760 MHz. Band 63 is now the reset value and the band of every
settle wait before a search.

1.10 Calibration reference and trim under offsets
=================================================

**Trim spread 0.51 to 2.62 times nominal at tt with 15 mV offsets.**
calref's current path and the bias's trim legs were single l = 20n or
l = 40n devices near 0.8 uA, where gm/Id is 25 to 35 /V, and the two paths
copied different diodes: the legs the beta multiplier's PMOS diode, calref
the NMOS diode through four more single-device mirrors. Every offset thus
moved Icp per code and vhi - vlo apart, and 9 of 30 seeds read cal_fail at
ss. The legs and iunit are now groups of 4 to 64 units of l = 200n that
copy one reference diode, calref's diode and sinks are groups of 64 and
32 units of l = 400n (attempt 3), and calref makes its shift with sinks
alone, so no PMOS copy stands in calref's path (Phase detector and
calibration reference, section 3.1; Charge pump, section 3.4). The ratio
Icp R / (vhi - vlo) spread 6.57 % rms at tt, 5.26 % at ss and 8.77 % at
ff after attempt 2 (mismatch bench, revision a18cf51, run M2 of the Charge
pump datasheet), and spreads 5.07 %, 3.62 % and 7.11 % after attempt 3
(revision 3b34662, run M3), against an aim of about 5 %. The extreme
seeds now calibrate to 8.81 to 11.69 MHz with at least 54.5 degrees. The
three attempts are recorded below. The fix stays open at ff, where the
seed of the highest ratio reads cal_fail at every N.

**Attempt 1: absolute current spread of 35 % (tt).** The first version of
the fix had the present legs, iunit and sinks, the beta multiplier as
before (4 + 16 NMOS and 4 + 4 PMOS units) and 8 copies of its NMOS diode
feeding the reference diode. In a design run of the mismatch bench at tt
(not committed) the ratio spread 7.95 % rms, but vhi - vlo spread 35 % rms
(46 to 166 mV). The highest seed then read cal_fail at every N, clamped at
code 16, and the two extreme seeds gave 6.72 to 8.92 MHz. The ratio
tracked, but calibration's code follows 1 / (vhi - vlo), so the absolute
current must hold as well. It moved with the beta multiplier's offsets and
with the weak-inversion copy into the reference diode. Dropped for attempt
2.

**Attempt 2: cal_fail on the highest seed at ff.** The beta multiplier now
has 16 + 64 NMOS and 16 + 16 PMOS units at 25 uA, with each unit of its
NMOS diode still at 1.56 uA for ibias, and 32 copies feed a reference
diode of 32 units (revision fdc70f8, run M1 of the Charge pump
datasheet). vhi - vlo spreads 16.7 % rms at tt, 8.4 % at ss and 23.1 % at
ff. tt and ss calibrate every N on both extreme seeds (8.00 to 10.89 MHz
and 8.61 to 11.09 MHz). At ff the highest seed clamps at code 16 and reads
cal_fail at all nine N (8.0 to 9.1 MHz), and the lowest seed gives 6.74
MHz at N = 24 (band 63, code 14). The nominal ff codes are 13 and 14 of
TRIM_MAX 16, so a seed whose current runs about 10 % low clamps, and the
gm/Id of the weak-inversion copy of the NMOS diode is highest at -40 C (by
estimate it alone spreads the current by about 12 % at ff). The leak fix
below raised the lowest ff seed to 7.46 MHz (run M2), and the cal_fail
stands. What remains is an absolute reference whose offset is averaged
well below 15 mV, or nominal codes centred in the trim range over the
corners. Both are weighed in attempt 3.

**Attempt 3: range arithmetic, and calref's diode and sinks doubled at
l = 400n.** Calibration's code is round(K / dC), and dC follows vhi - vlo,
so a seed's code is the nominal code times the nominal vhi - vlo over its
own. At ff seed 4 has 61.7 mV against 85.8 mV (dC about 59 against 82),
so it needs code 20 at every N. Over all 30 seeds vhi - vlo runs from
48.4 to 127.1 mV at ff, 66.3 to 134.1 mV at tt and 90.6 to 128.5 mV at
ss, which asks for codes 10 to 25, 8 to 17 and 8 to 12. The seeds thus
need a ratio of about 3 between the highest and the lowest code, against
2 for the range 8 to 16. The nominal codes (9 and 10 at ss to 14 at ff)
already lie about the range's geometric centre of 11.3, so centring them
would move the cal_fail to the low end at ss and tt instead of removing
it. A wider range fails at the pump. The pump bench's sweep at ss, 125 C and
vout = 0.5 V leaks 0.0842 % of Icp at code 17, 0.1075 % at code 18,
0.1557 % at code 20 and 0.2668 % at code 25 against the 0.1 % of
cp_leak (design run of the bench's DC sweep on the merged netlist of run
P10). TRIM_MAX 17 would hold cp_leak but not seed 4, so the range was
left at 8 to 16 and the nominal codes where they were.

A sensitivity run at ff (the mismatch bench's calref and pump-point decks
with offsets on one group at a time, 30 seeds, not committed) splits the
two spreads as below. The figures are rms over the seeds. The four groups
of the beta multiplier were run for vhi - vlo alone.

=============================  ==================  ====================
Offsets on                     vhi - vlo (%)       ratio at code 8 (%)
=============================  ==================  ====================
every device                   23.03               8.77
beta multiplier                21.73               1.13
  NMOS diode (16 units)        17.30
  PMOS mirror (16 units)       11.63
  PMOS diode (16 units)        10.95
  NBETA units (64)             6.46
reference feed (34 units)      6.95                0.38
reference diode NREF           2.84                0.15
iunit                          3.08                2.97
trim legs                      0.00                3.67
master diode                   0.00                6.12
pump (cp)                      0.00                4.76
amplifier (cpamp)              0.00                0.17
calref's NMOS diode            5.24                5.68
calref's sinks                 3.99                3.77
rest of calref                 0.32                0.32
=============================  ==================  ====================

The absolute spread that clamps the code is the beta multiplier's. Its
l = 20n NMOS diode and l = 40n PMOS mirror run near weak inversion, and the
NMOS diode's offset reaches iunit twice, through the multiplier's current
and through the reference feed that copies it. The ratio cancels all of
this. Its own spread comes from the master diode, calref's diode and
sinks, the pump units, the legs and iunit. The master must stay at the DN
units' device and density to hold Icp, so the change was made in calref.
Its NMOS diode is now 64 units and each sink group 32 units, all of
l = 400n, so every group averages its offsets over twice the units at the
same Vgs as before. calref's diode node moved from 0.3631 to 0.3617 V at
ff, so the follower's feed (NFEED, l = 200n) keeps its current. In the
same sensitivity deck calref's diode and sinks together spread the ratio
4.19 % against 6.72 % before. The same counts at l = 800n read 3.15 %,
but they raised the diode node by 42 mV and the follower's tail current
with it, so they were not taken.

calref comes after cp and cpamp in the netlist, so the pump's offsets and
cp_mismatch_random are unchanged. The mismatch bench on revision 3b34662
(run M3) gives the figures below against run M2.

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
trim_spread_pct (%)         5.07 (6.57)     3.62 (5.26)     7.11 (8.77)
worst seed (%)              +12.63          +9.82           +18.45
vhi - vlo spread (%)        17.7 (16.7)     9.3 (8.5)       24.0 (23.0)
bandwidth_min_mhz           9.45 (8.40)     10.32 (9.41)    8.81 (7.46)
bandwidth_max_mhz           11.25 (11.30)   11.69 (11.73)   9.69 (9.40)
phase_margin_deg            57.2            54.5            55.0
trim_cal_fail               0               0               9
mismatch_pct (%)            10.80           14.33           14.00
==========================  ==============  ==============  ==============

The change is kept, because it lowers the ratio's spread at every corner
and every binding row stays met in the mismatch and pump benches at tt,
ss and ff (runs M3 and P10), in the model bench at tt, ss and ff
(``signoff sim signoff/pll.toml model --corner tt``, and ss and ff, on
revision 3b34662) and in the loop bench at tt (``signoff sim
signoff/pll.toml loop --corner tt`` on revision 81a6f34, 0.82 ps settled
and 1.18 mW). The loop bench was not run at ss and ff. The spread of
vhi - vlo itself rose by about one point with the new draws of calref's
units, and seed 4 at ff still clamps at code 16 at all nine N (8.81 to
9.69 MHz, 55.0 degrees). What remains for
trim_cal_fail is a beta multiplier whose NMOS diode, PMOS mirror and
reference feed average their offsets in stronger inversion, since they
set 21.7 % of the 23.0 % at ff. The bias comes first in the netlist, so
such a change redraws the pump's offsets as well, and cp_mismatch_random
must be read again at every corner.

**cp_leak 0.1019 % at ss, 125 C, code 8, 0.5 V after attempt 2.** The
l = 200n legs copy the reference diode with a ratio that falls at 125 C
more than the l = 40n legs did, so Icp at code 8 and 0.35 V fell from
55.8 to 52.4 uA while the off-state leak stayed near 55 nA. The reference
diode now takes 34 copies of the NMOS diode in place of 32, and iunit
takes 30 units in place of 32, so Icp per code rises by 6 % and vhi - vlo
stays where it was. The pump bench at ss then reads 54.9 uA and 0.0973 %
(run P9).

**cp_mismatch_random nearer its limit after the bias change.** The bias
now holds 436 transistors against 104. The offsets are drawn in netlist
order and bias comes first, so cp and cpamp draw new offsets in every
seed. The row reads 10.80 % at tt, 14.33 % at ss and 14.00 % at ff
against 15 % (run M2), where the previous draw gave 9.04, 11.69 and
11.69 %. The UP and DN groups and the amplifier are unchanged, so this is
another sample of the same spread, and the margin is small.

**calref settling deck stopped in its first picoseconds (tt).** The
deck ran the drawn netlist, where the loop and pump decks run the merged
one (Run time, section 1.2). A deck of bias alone, with iunit held at
0.45 V by a source, stopped at 0.011 ps at tt on the branch of a trim
bit source. Bisected by merging the bias one unit group at a time, it
stopped whenever the 96 units of the master diode or the 124 units of the
trim legs stayed drawn, and ran with every group merged or with any other
group drawn. No node moved by more than 1 nV before the stop, so the stop
is numerical. The source that ngspice names drives gates alone (70 pA of
gate leak), and its branch current is tested against abstol (1 pA). With
abstol at 100 pA the drawn bias deck ran, so that test is what fails.
The likely mechanism is that with those units drawn the iteration does
not bring the current of a gate-only source within 1 pA at steps of
10 fs, and each cut of the step raises the current that the same voltage
error drives through the gate capacitance.
The .ic, rshunt, chgtol, gear integration and reltol made no difference.
The old deck also ramped cal_enb from vdd to 0 over its first 1 ns (a
point of its PWL was missing), which was not the cause: with it mended
the deck still stopped at 18.5 ps.

The settling deck now runs in the pump bench on its merged netlist, with
abstol at its default. At ff the merged bias and calref found no
operating point from the vdd rail by gmin or source stepping, so the deck
starts with the same 1 ns transient operating point as the pump's DC
decks. That drops .ic, so a switch holds vctrl, and C1 through R, at the
rail through the operating point and opens 20 ps before the gate closes.
At the default chgtol the time step then collapsed at ff as the gate
closed, and the deck takes the loop bench's rshunt and chgtol. The
figures and the change they led to are in section 1.3.

**calref settled the filter in 472.4 ns at ss against the plan's
0.15 us.** vctrl's error is the C1 error scaled by Rsrc / (R + Rsrc),
where Rsrc is the follower's output resistance and the gate's, about
1.35 kOhm at ss. From a 0.38 V start that needs (R + Rsrc) C1 times
ln(0.38 V / 1 mV x Rsrc / (R + Rsrc)), about 460 ns, and 150 ns would
need Rsrc under about 0.1 kOhm. A calibration gate four times larger
takes only the gate's 0.31 to 0.45 kOhm down to about 0.1 kOhm, which
leaves about 420 ns, so it was not run. A second gate from vcal to the
C1 node takes R out of the charging path, and the time constant becomes
Rsrc C1, about 16 ns at ss.

*Attempt 3, kept: a bypass gate onto C1.* NNBYPASS and NPBYPASS, an lvt
pass gate of 32 fins a device on cal_en and cal_enb, tie the C1 node to
vcal (revision d06fba8). The pump bench (``signoff sim signoff/pll.toml
pump --corner ss``, then tt and ff, schematic) read calref_settle_ns of
105.9 ns at ss, 73.2 ns at tt and 48.7 ns at ff, and 126.5 ns at ss and
-40 C. The same bench at revision fa06429, run again the same way, read
472.4, 319.9 and 200.2 ns. The other pump figures are the same at both
revisions (cp_leak 0.0973 % at ss, 0.0582 % at tt and 0.0298 % at ff,
cp_mismatch 0.355, 0.315 and 0.338 %), except the spur at ss, -52.47 dBc
against -52.49 dBc (-49.01 dBc at tt and -44.89 dBc at ff at both). The
pump's DC decks hold vout with a source and have no filter, so the
gates' off leak is not in cp_leak. Read apart (Phase detector and
calibration reference datasheet, section 4.2), both gates draw 2.6 nA
from vctrl at ss, 125 C and 0.5 V, where the off pump drives 55.1 nA
into it at code 8, so the sum falls from 0.0973 % to 0.0933 % of Icp.
The change is kept because every row of the pump bench holds at every
corner and every start settles inside 0.15 us. The loop and model
benches were not run with it.

**The mismatch bench stopped before its trim figures at every corner.**
With the per-fin device load on every netlist, the bench read band 18 at
4.989 GHz at tt and 0.3 V, where the model's parameter set gives 6.873
GHz (37.75 % off), and stopped as it must on a stale ring table. At ss
band 5 was 60.02 % off and at ff band 48 was 21.52 % off (``signoff sim
signoff/pll.toml mismatch --corner CORNER`` on revision efef51c,
schematic). The figures that the bench prints before the trim part
matched the release run to the digits printed, so the pump, bias and
calref under offsets are not moved by the load. The cause is the ring,
which the load slows by 27 % in band 18 at tt. No fix is made in the
blocks. The ring was redesigned on the load and ``make model-params`` on
revision 05e95ac renewed the parameter sets, after which the bench ran
in full at every corner in the CI run of revision d73d330.

1.11 Ring supply regulator
==========================

The figures before the fix are from revision 31e9e99 (Ring supply
regulator datasheet) and from design runs of ``benches/decks/ringreg.sp``
on hand-edited netlists (not committed). The figures after it are from
revision e20e5f3 (Ring supply regulator datasheet, section 1.5). All are
schematic runs.

**Phase margin 33.8 to 48.6 deg at 3 mA (every corner at -40 C, tt at
25 C).** The output pole at COUT was the dominant one, and the gate pole of
NPASS, the amplifier's output resistance on about 0.1 pF, lay close to the
crossing near 50 to 70 MHz. The stacks that later raised the gain moved
that pole lower still. The loop now crosses on a zero instead. RZ (4 Ohm)
in series with COUT puts it near 23 MHz, and CFF across RTOP adds some
lead. The worst margin is now 61.5 deg.

**The deck read up to 20 deg too much phase margin with CFF.** The deck
took the loop gain from beta vddr / vrref with a fixed beta of RBOT /
(RTOP + RBOT), which no longer holds once CFF makes the divider depend on
frequency. One design run read 62.0 deg where the loop had 42.3 deg (ss,
-40 C, 0.3 mA). The deck now reads the closed-loop response at vfb inside
ringreg, which is L / (1 + L) for any divider.

**Rejection at DC 17.8 to 25.1 dB at 125 C.** ringref alone rises with vdd
by about 22 mV/V at 125 C (33 dB), and the feedback gain carries that into
vddr. The loop gain at 125 C was 18.5 to 31.1 dB, least at ss and 3 mA,
where the 1024-fin slvt pass device had 0.1 V across it and a gm of only
2.4 times its gds. The stacked amplifier raised the loop gain there to
28.8 dB, but design runs still read 24.6 dB of rejection at ss, 125 C and
3 mA. RFF from vdd into vfb now cancels most of the reference's
slope, and the worst rejection at DC is 26.2 dB.

**vddr rose 20 to 30 mV from 3 mA to 0.3 mA at 125 C.** At 0.3 mA the
1024-fin slvt pass device needed little Vsg, so at tt and 125 C the gate
sat at 0.603 V with vdd at 0.70 V. The mirror's output device left
saturation and the amplifier's gain fell to 4.6. The lvt pass device keeps
the gate 0.12 V below vdd at ff, 125 C and 0.3 mA, and the stacks raise
the gain. The worst rise is now 9.8 mV.

**Offset spread of vddr 17 mV sigma (tt, 30 seeds).** The reference groups
were 16 unit lines (7.1 mV sigma at vrref, times the feedback gain), the
input pair 16 and the mirror 8. Every matched group and every stack level
is now 64 unit lines. vrref spreads 3.8 mV and vddr 9.1 mV sigma.

**Rejection at 250 MHz fell to 21 to 25 dB with RZ on all of COUT.** With
the whole 2 nF behind RZ, the resistor set vddr's impedance at 250 MHz.
The pass gate also followed vdd with only 0.64 of its swing there (ss,
-40 C, 3 mA), so NPASS's gm acted on the rest. The decoupling is now split
into COUT with RZ and CDIR (0.3 nF) without one, and CGATE (0.22 pF) holds
the gate to vdd. The worst rejection at 250 MHz is 26.1 dB.

**vddr noise of 58 nV/rtHz at 10 kHz, 41 at 10 MHz and 16 at 30 MHz
(tt, 25 C, 1.11 mA current-source load, revision e20e5f3).** This puts
the ring's free-running L(1 MHz) at -61.6 dBc/Hz. The density was white
up to the loop's crossing. The divider (75 kOhm and 108 kOhm, about
27 nV/rtHz at vfb) reached vddr with the noise gain of 1.69, and the
reference and the error amplifier added the rest. The
divider is now 18.75 kOhm and 27 kOhm, CFF (8 pF) shunts its noise and
brings the noise gain to one above about 2 MHz, and CFILT (12 pF) on
vrref filters the reference. Revision fb327b1 reads 41.8, 9.0 and
6.1 nV/rtHz in the same run. The noise targets are still missed (Ring
supply regulator datasheet, section 1.6).

**Start-up settled 1.8 us after the ramp with a 20 kOhm and 20 pF
reference filter (tt, 25 C, design run).** ringref charges the filter
capacitor with only a few microamperes, so vrref itself lagged, and the
series resistor slowed it further. CFILT now sits on vrref without a
series resistor, and its value is 12 pF. The slowest start-up is 790 ns
after the ramp (ss, -40 C, 0.3 mA, cscale 1.2), where 20 pF gave
1.08 us.

**Start-up settled 2.5 to 2.9 us after the ramp with CFF of 20 to
60 pF across the 75 kOhm RTOP (tt, 25 C, design run).** An uncompensated
feed-forward capacitor leaves a pole-zero pair at the divider, whose
slow tail is set by CFF and the divider's parallel resistance. Lower
divider values shorten that tail, so an 8 pF CFF now settles with the
rest of the loop.

**Phase margin 51.5 deg at ss, -40 C, 0.3 mA (design run with CFF 8 pF,
COUT 3 nF and RZ 2.3 Ohm).** With the feedback factor at one near the
crossing the loop gain rose 1.69 times, and at 0.3 mA the crossing lay
further below the zero of RZ and COUT. RZ is now 3.5 Ohm, which moves
the zero to about 15 MHz, and the worst margin is 61.5 deg again.

**Operating point with vrref 2.1 mV away from the reference across a
0 V source (tt, 25 C, 0.3 mA and ff, -40 C, 3 mA, design run).** With a
filter resistor in series between vrref and the amplifier gates, the
deck's operating point twice returned vrref at exactly 0.34375 V while
the reference sat at 0.3417 V and 0.3405 V, after dynamic gmin
stepping. The transient settled to the correct value. The design has no
such series resistor, and every operating point of revision fb327b1
returns vrref equal to the reference.

**Load regulation 10.3 mV at ff, 125 C with a tail of 11 units (design
run).** The larger tail lowered the noise at 10 MHz by about 5 % (tt,
25 C, 3 mA), but at ff and 125 C it raised vddr by 1.3 mV at 0.3 mA and
by only 0.6 mV at 3 mA. The tail stays at 9 units.

**Benches stopped on the regulator's operating point (.ci/run on revision
0abadc9).** Four runs of the first sign-off run with the regulator failed
to start. The oscillator band deck stopped with a time step too small on
ringref's node g1 at ss and -40 C in band 8, inside the pump bench. The
supply deck stopped on the package node at tt and -40 C (band 19,
0.425 V). Its ac deck met a singular matrix at ff and 125 C, and again at
tt and -40 C once its nodeset was taken out. The ac deck now carries
1 TOhm from every node to ground (rshunt), and the supply deck starts its
package nodes at the board level by a nodeset. Each failing deck ran
through by hand with the change and read the same operating point where
it had one. With rshunt in the band deck as well, the next sign-off run
(revision 7b20350) failed to start the band deck at tt and 125 C in band
15 (time step too small on ringref's node g1) and at ff and 125 C in band 0
(singular matrix at the buffer's node b2), both of which run without it.
The band deck is therefore run as it was, and a run that fails to start is
run once more by benches/osc.py with rshunt in its include.

**Supply DC run not settled at ss and -40 C (.ci/run on revision
0abadc9).** After the ring starts, vddr drifts with a time constant of
about 5 ns at ss and -40 C, and from 12 ns on it still moved 0.33 mV
across the 4 ns window, against the bench's 0.3 mV. The DC and tone runs
now count from 16 ns, and the same crossing (ss_cold) then ran through.

**Pump spur not repeating at ss, 125 C, code 8, vout 0.5 V (.ci/run on
revision 0abadc9).** The ring on its regulator has more gain at 0.5 V at
ss and 125 C, so the -70 dBc floor of the repeat tolerance fell to
72.0 uV, and the third run still moved 88.5 uV from one cycle to the
next. The filter was still settling: a fourth run at the same offset moved
95.5 uV over ten cycles, and 2.9 uV over twenty. A fourth run now takes
the secant through the last two and lasts twenty cycles.

1.12 In-lock run
================

The figures before the fix are from the loop bench at ss on revision
0c925bf (``signoff sim signoff/pll.toml loop --corner ss``), and the
starts that were tried are runs of the loop bench's own deck functions
outside the tree, on the block figures of run D. All are schematic runs.

**The in-lock run read the PLL's power while vddr sat 45 mV high (ss).**
The deck held p1 at vdd and p2 low in its operating point. X1's PMOS fed
vddr from the held p1, the ring drew nothing from vddr, and the regulator's
pass device was off with its gate at 0.62 V. vddr started 45.0 mV above
its settled 0.56624 V and fell by about 0.25 mV a nanosecond on COUT alone.
The ring ran fast on it, vctrl fell 235.7 mV over the ten cycles and fb
ran 1.97 ns ahead of ref, so the run read 0.58 mW while the loop pulled in.
Nothing compared vddr or vctrl at the window with a settled value; the rows
lock_start_vddr and lock_start_drift now do.

Three other starts failed. p1 at vddr's level with p3 free left the ring
drawing nothing in the operating point, and the pass device's leak floated
vddr to 0.607 V at ss. p1 and p2 both low loaded vddr with X2's crowbar
current, and vddr then moved by about 1 mV over 200 ns as the regulator
settled. p1 high with p2 and p3 low, the osc band deck's start turned by
one stage, balances a feed through X1 against a crowbar through X3: it
started within 0.05 mV at ss, but 0.5 mV low at tt and 1.1 mV low at ff,
settling over about 50 ns. The deck now holds p1 at the settled level and
p2 low, so that no held node feeds vddr or draws from it, and bprime draws
the ring's mean current, measured on a forced vddr, from vddr in the
operating point and hands it to the ring over 20 ps. vddr then starts
within 0.01 mV of its settled level at every corner. With p3 held at the
settled level as well, the first time point failed at tt, and with p3 free
the operating point failed at tt until a nodeset put vddr and p3 at the
settled level as its first guess.
