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

**Off pump leaked 3.51 % of Icp with offsets, in the lock window (ss,
125 C, code 16, 0.43 V, worst of 30 seeds).** The return buffers had
input groups of four units and mirrors of two, so their random offset
lay between ret_up (or ret_dn) and vout. At ss and code 16 vbp sat at
0.30 V, below most of the lock window, and the off UP units, on from
their drain, passed that offset as current. The pump bench gave no
offsets and read 0.096 %. The UP units now have two fins (vbp 0.44 V at
the same point), the buffers' input groups and mirrors are 32 units, and
the mismatch bench reads 0.215 % there (Charge pump, section 4.9).

**Random mismatch 17.24 % at tt after the two-fin UP units (seed 21,
code 8), against 15 %.** The two-fin units run at a higher gm/Id, so a
threshold offset costs more current, and one seed's unit currents set
the figure at every vout. Not mended. 384 UP units of one fin (0.37 %
leak at ss, run D15) would cut the groups' error by about the square
root of two at a similar vbp, and were not run through the mismatch
bench.

**Return buffers of 32 units: 1.30 % leak with offsets (ss, 125 C, code
16, 0.43 V).** Larger input groups and mirrors alone cut the offset but
left vbp at 0.30 V. Dropped for the two-fin UP units of the next note
(Charge pump, section 5.3).

**UP units of 192 and 384 single fins: 0.54 and 0.37 % leak with
offsets.** More units raise vbp and lower the random mismatch, but 384
units double the mismatch bench's devices. Dropped for 192 units of two
fins, which gave 0.22 % with fewer devices.

**ret_up swung 10 to 25 mV from cycle to cycle at ff, -40 C.** The
two-fin UP units give a source node four times as large, and its charge
at turn-off kicked ret_up further than NSINKUP could restore within a
reference cycle, so the spur run at ss, 125 C, code 8 and 0.5 V repeated
no cycle. Larger Miller capacitors (200 and 400 fF) slowed the buffer
further. Return-buffer devices of l = 20n settled, but with the sweep
then started at 0.2 V (next note) one seed at code 16 found no operating
point, and they were not tried further. CRU and CRD are now
4 pF, with the Miller capacitors at 50 fF, and ret_up repeats to 0.3 mV.

**A seed found no operating point in the off state (ss, 125 C, code
8).** The mismatch bench solved each seed from the nominal solution at
0.2 V, where the UP return buffer holds its level, and seed 29 failed
there after gmin stepping, source stepping and the transient operating
point. The same seed solved from scratch, or from a nominal solution at
0.35 V, converges. Each sweep now starts at 0.35 V. At tt, seed 12 then
found no operating point in the off state at code 8 from the nominal
solution at 0.35 V. A seed whose sweep ends without a solution is now
solved again from scratch in a deck of its own.

**Loop at tt settled 5.06 ps off after the two-fin UP units.** The
loop bench still met every row, but the settled error rose from 1.2 to
5.06 ps, the in-lock correction ratio fell from 0.97 to 0.56 and the
model's frequency-step agreement from 3.2 to 17.6 % (against 20 %). The
gate charge of the larger UP units bounced vbp by 12.6 mV at every UP
pulse (tt, 125 C, code 16, 0.35 V), so each pulse delivered less charge
and the loop held a larger static offset. CO on vbp is now 2 pF, which
cuts the bounce to 3.7 mV and the charge left at a fixed 2 ps offset
from -511 to -43 aC a cycle. The loop at tt then settles to 1.65 ps,
with a correction ratio of 0.781 and frequency-step agreement of 4.88 %
(Charge pump, section 5.3).

**Replica loop margin of 20.6 degrees at ff, -40 C.** The larger
amplifier's pairs and mirrors loaded vrep and the mirror nodes. CC is now
8 pF, which gives at least 40 degrees at every corner.

1.3 Phase detector and calibration reference
============================================

**Slow upb and dnb edges at ss (27 to 33 ps).** The latch output gate was too
weak for the pass gate and output inverter. The gate is 5 fins and the first
inverter 6, and the edges are now 22 ps.

**calref follower offset at ss vlo (+9.8 mV).** The input pair ran out of
headroom. A 6-unit NMOS load fixed it.

**calref settled in 190 to 236 ns at ss.** Input transconductance was too low.
The input pair is 12 units with a 62 uA tail.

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


1.8 Planted faults
==================

**The swapped-amplifier fault crashed the pump deck at -40 C.** With the
replica loop turned positive the pump latches, and the pump deck found no
operating point at tt and ss, -40 C, so the fault caught nothing there.
The deck's transient operating point is now 1 ns in 10 ps steps, which
settles the latch, and a side that drives backwards reads as no current,
so the faulted pump reads 200 % at tt, -40 C. The clean figures are
unchanged (Charge pump, section 4.7).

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
