.. --------------------------------------------------------------------------
.. loop.rst   Closed-loop bench and lock results
.. --------------------------------------------------------------------------

==================
1. Closed loop
==================

The loop is closed at N = 28 (P = 7, S = 0) from a 250 MHz reference. The
loop bench (``benches/loop.py``) first measures the blocks it needs at the
corner, then picks the band and the trim code from those measurements, and
then makes two runs. Calibration logic will take over the choice of band and
trim later. Until then the bench does the same arithmetic on transistor
figures.

1.1 Choice of band and trim
===========================

The band is found by a six-step successive approximation at vctrl = vdd/2
on the transistor ring, followed by a compare with the neighbouring band,
as the calibration will do it. The search runs at the osc bench's largest
step of 2 ps, because it only ranks bands. The tuning curve of that band is
then measured from 0.15 to 0.55 V at 1 ps, and the lock voltage and the
local gain Kvco are read from it. calref's vhi - vlo is measured on transistors, and the
trim code is

    code = round(16 x (0.10 V / (vhi - vlo)) x (2.5 GHz/V / Kvco))

which holds Icp R Kvco / N at the value the loop was designed for. The pump
current at that code and the lock voltage is read from the pump bench's DC
sweep. The divider delay (prescaler clock edge to fb edge at N = 28) comes
from the divider bench's transistor run.

The following table gives these figures, from the sign-off run of the
loop bench made by ``.ci/run`` on a clean clone of revision 9f0359a
(schematic).

============================  ============  ============  ============
Figure                        tt            ss            ff
============================  ============  ============  ============
band                          21            7             53
lock voltage                  0.360 V       0.340 V       0.371 V
Kvco at the lock voltage      3.55 GHz/V    3.68 GHz/V    3.44 GHz/V
calref vhi - vlo              99.1 mV       129.1 mV      81.3 mV
trim code                     11            8             14
Icp at the lock voltage       69.0 uA       55.6 uA       88.1 uA
divider delay                 85.7 ps       118.4 ps      63.7 ps
inbuf delay                   22.5 ps       25.1 ps       20.4 ps
============================  ============  ============  ============

1.2 Settling deck
=================

pfd, cp, cpamp, bias, calref, lf and inbuf are transistors. The ring is an
XSPICE d_osc fitted to the measured tuning curve and the divider an XSPICE
d_fdiv with the measured delay. trim and pfd_en come from the co-simulated
logic (section 1.6). pfd_en rises a quarter cycle before the second fb
edge, and the reference edges sit on the free-running fb grid less the
inbuf delay, so the loop starts in lock. At 40 ns the reference
edges advance by 0.5 ns. settled_ps is the largest magnitude of fb - ref
over the last 10 reference cycles before 600 ns, and freq_error_ppm is the
magnitude of the drift of fb against ref, fitted over the last 40 of those
cycles. The transient at tt is shown in ``lock_transient.png``, drawn by
``tools/plots.py --transient --doc`` from the tt settling deck of the
sign-off run of revision 1db3348.

After 600 ns the reference frequency steps up by 0.5 % (architecture,
section 11.4) and the deck runs 60 more cycles. The bench writes the error
e[k] = t_fb[k] - t_ref[k] at the PFD inputs for the first 60 reference
edges after each step into ``steps.json`` in the run folder, and
``loop.step_responses(folder)`` returns the two arrays (phase step first,
in seconds) for the comparison with the model.

The inbuf delay is measured at the corner before the loop runs: a short
transient of inbuf from the 1 kohm reference source, loaded by the PFD's
ref input and its wire load, timed from the start of the source edge to
the PFD input crossing vdd/2. It was 22.5 ps at tt, 25.1 ps at ss and
20.4 ps at ff (standalone runs, schematic).

1.3 In-lock run on transistors
==============================

Every block is a transistor (about 860 devices, 370 after merging), and
band, trim and pfd_en come from the co-simulated logic (section 1.6).

Both passes start where the loop settles. The filter holds the lock
voltage of the tuning curve. Before them the bench runs the ring on a
forced vddr at the curve's regulated level, at the lock band and voltage,
and takes its mean current, then the regulator's operating point with
that current as its load, which is vddr's settled level (section 1.6.2
gives both at each corner). The deck holds the
ring's p1 at that level and p2 low in its operating point, so no held
node feeds vddr or draws from it, and a current source draws the ring's
mean current from vddr there and hands it to the ring over the first
20 ps. The regulator thus starts carrying the ring. Both passes and the
full lock run the committed deck ``benches/decks/pll_lock.sp``, whose
comments give the start, beside an include that the bench writes with the
corner, the netlists, these settings, the reference source and the
co-simulated logic. Each run folder holds the deck under the run's name
(``in_lock.sp``) beside its include (``in_lock.inc``), so ngspice opens it
there.

A first pass runs the ring and divider with the PFD held in reset until the
logic enables it, and finds the fb edges. The second pass is the same deck
with the reference placed 20 ps ahead of the first fb edge after the
enable at the PFD input (the measured inbuf delay earlier at the source),
and runs ten reference cycles. count_error is the largest
magnitude of ring cycles (prescaler clock) per fb period less N.
correction_ratio is the net charge into C1 and C2 over Icp times the sum
of the measured fb - ref offsets of the same cycles. power_mw is the mean
supply power of the whole PLL over the ten cycles. start_vddr_mv is vddr's
mean over the first of the ten cycles less its settled level, and
vctrl_drift_mv is vctrl's mean over the last cycle less its mean over the
first. The own rows lock_start_vddr (within 1 mV) and lock_start_drift
(within 15 mV) hold the window to a start in lock; the sign-off
configuration gives their reasons.

1.4 Results
===========

The following table gives the loop figures, from the same sign-off run.
The settling and step figures come from the settling deck and the model,
the others from the in-lock run on transistors, all on the schematic
netlists.

====================  ========  ========  ========  ==========  ======================
Figure                tt        ss        ff        Limit       Run
====================  ========  ========  ========  ==========  ======================
settled_ps            1.15      2.84      1.14      10          settling deck
freq_error_ppm        0.55      6.13      0.02      100         settling deck
count_error           0         0         0         0           in-lock, transistors
correction_ratio      0.93      1.15      0.87      0.5 to 2    in-lock, transistors
power_mw              0.99      0.68      1.54      12 (tt)     in-lock, transistors
phase_step_pct        1.76      2.10      3.22      20          model against deck
freq_step_pct         3.13      5.71      6.00      20          model against deck
====================  ========  ========  ========  ==========  ======================

The first pump settled 83.9 ps off at ss, because the loop had to cancel
about 1.2 uA of off-state leak at 125 C (section 1.6 of the design
failures). With the mended pump the leak is below 0.1 % of Icp and ss
settles to 2.84 ps.

phase_step_pct and freq_step_pct compare the model with the settling deck
on e[k] = t_fb[k] - t_ref[k] over the first 60 reference cycles after the
0.5 ns phase step and after the +0.5 % frequency step, as
100 max|e_model - e_deck| / max|e_deck|. The model runs on a parameter set
built from the loop bench's own block runs at the corner (the lock band's
tuning curve, Icp UP and DN at the code, the filter read from the lf
subcircuit, the PFD reset delay and the divider delay); the pump's
off-state leak is left out of it.

The loop bench takes about 20 minutes at tt on two cores with merged
decks: 3.5 minutes of block runs, then the settling deck (6 minutes) and
the in-lock run (16.5 minutes) side by side, 25 CPU-minutes in all
(``signoff sim signoff/pll.toml loop --corner tt``). The run time of every
bench is given in the run-time datasheet.

1.5 Full transistor lock
========================

``make lock-full`` runs the 0.5 ns phase step on the whole transistor loop
at tt, started in lock as in section 1.3, for 600 ns after the PFD is
enabled. The run streams an ASCII rawfile, and ``loop.py --read-full``
reports the phase error of a run so far.

The run was made once at tt, from the standalone netlists of this revision.
It runs at about 27 s of CPU for each nanosecond, so the whole 606 ns take
about 4.5 hours on one core. It was stopped unfinished at 314 ns, 268 ns
after the step, after 139 minutes, so the rows were not judged on it. The
following table gives fb - ref at the first reference edge after each mark
(``loop.py --read-full`` on that run).

===================  ==================
After the step       fb - ref
===================  ==================
0 ns                 510.8 ps
50 ns                -71.6 ps
100 ns               -43.4 ps
150 ns               -18.2 ps
200 ns               -7.8 ps
250 ns               -4.7 ps
===================  ==================

The transistor loop follows the settling deck closely. Its first
undershoot is -75 ps against about -90 ps, and at 250 ns it is within
10 ps, where the settling deck ends at -4.7 ps. Before the step the
transistor loop sat 16 to 18 ps late, still drifting from its start, which
the settling deck does not show.

1.6 Co-simulated logic
======================

pll_ctrl runs in Icarus Verilog inside both loop decks through the XSPICE
d_cosim model, so band, trim and pfd_en reach the transistors from the
logic. The wrapper ``benches/pll_ctrl_cosim.sv`` instantiates pll_ctrl with
MANUAL_RESET = 1, BAND_RESET and TRIM_RESET at the bench's band and code,
and PFD_EN_RESET = 0. The bench compiles it with ``iverilog -g2012`` and
these values as ``-P`` parameters into each run folder
(``benches/cosim.py``), and a missing iverilog, a compile error or a
missing Icarus shim stops the bench. The shim (``ivlng.so``, ``ivlng.vpi``
and ``libvvp.so``) is taken from ``lib/ngspice`` beside the ``bin`` folder
of the ngspice executable on the PATH. The wrapper asserts reset at 1 ps
and releases it at 2 ps, since a reset edge at time zero races the start of
the register processes. It holds a write of A_CONTROL with the manual and
pfd bits on the bus, so the first reference edge after reset raises pfd_en
and later edges write the same value again.

d_cosim matches ports by position, so the wrapper has one input vector and
one output vector. The following table gives their bits, most significant
first, as the decks connect them.

==========  ===================================  ================================
Vector      Bits                                 Analog nets
==========  ===================================  ================================
clocks      ref, fb                              ref_in (inbuf input), fb
controls    pfd_en, trim[4:0], band[5:0]         pfd_en, trim4 to trim0,
                                                 band5 to band0
==========  ===================================  ================================

The following table gives the source of every control of the decks.

==========================  ==============  ==============================================
Control                     Source          Reason
==========================  ==============  ==============================================
band[5:0]                   pll_ctrl        the preset band (no load in the settling deck,
                                            whose ring is behavioural)
trim[4:0]                   pll_ctrl        the preset code
pfd_en                      pll_ctrl        written by the reference pulse described below
cal_en, cal_enb             static 0, vdd   in manual mode pll_ctrl drives cal_en high
                                            until pfd_en is written, which would close the
                                            calibration switch through the free run and
                                            pull vctrl from the lock voltage toward calref
cal_sel[1:0]                static 0        equal to pll_ctrl's value in manual mode
p_sel, s[2:0]               static 1, 0     equal to pll_ctrl's values at N = 28
==========================  ==============  ==============================================

Each bridge and delay is set in the decks as the following table gives.

==============================  ==============  ================================================
Element                         Value           Reason
==============================  ==============  ================================================
adc_bridge, ref and fb          vdd/2, 1 ps     one threshold, so a slow edge never reaches the
                                                logic as unknown (a second edge in Verilog)
d_cosim output delay            10 ps           short, so the preset follows reset at once
                                                (1 ps drew warnings of an impossible delay)
pfd_en delay in the wrapper     100 ps          clock to output and route to the PFD; longer
                                                than inbuf (20 to 25 ps), so pfd_en rises after
                                                the writing pulse has reached the PFD
dac_bridge                      20 ps edges     as the bench's own sources
source resistance               1 kohm          each output reaches its net as a source would
==============================  ==============  ================================================

adc_bridge places its output at the time point after a crossing, so the
logic sees an edge up to one time step late (5 ps in the transistor decks,
100 ps in the settling deck). Only the write of pfd_en depends on it.

d_cosim holds its outputs low at the operating point and until the logic
first answers. With trim at code 0 there, the bias started with vbn at
13 mV and took over 20 ns to recover once the code arrived (section 1.6 of
the design failures). The band and trim nets therefore carry ``.ic`` at
their preset, so the operating point has the preset codes. The nets
leave it for about 30 ps after time zero, and the band bits, which load
1 kohm with their whole bank, take up to 0.1 ns more to return (band 4 fell
to 0.50 V at tt). The free-running fb edges at tt then lie within 2 ps of
those of the static codes (3.995 and 7.997 ns against 3.993 and
7.996 ns).

1.6.1 Enabling the PFD
----------------------

With en low the PFD holds both flip-flops in reset. A side released while
its input is high stays disarmed until that input has fallen and risen
again, and a side released while its input is low takes the next rising
edge. pfd_en must therefore rise at the PFD after the fb edge that precedes
the first paired reference edge and before that reference edge. Rising
earlier, it lets the PFD take that fb edge alone, and DN stays on for
nearly a whole cycle until the next reference edge. It must also rise after
the reference pulse that writes it, or the PFD takes the pulse and UP stays
on until the next fb edge. The wrapper keeps PFD_EN_RESET at 0 for the same
reason. At 1 it would hold pfd_en high from time zero, and the PFD would
take the fb edges of the free-running start with no reference edge, so DN
would pull vctrl from the lock voltage before the first paired edge.

The write is clocked by a reference pulse of 50 ps at a fixed time. In the
in-lock run that is 2.2 ns in both passes, so the free-running pass is the
in-lock deck up to the first paired reference edge, and pfd_en rises about
0.13 ns later. The first fb edge at least 70 ps after pfd_en (the 50 ps
clearance and the 20 ps lead) takes the first paired reference edge. The
divider gives its first fb edge about one fb period after the start (3.7
to 4.0 ns at the three corners), so that edge is taken. pfd_en also
enables the PFD in the free-running pass, which has no reference edge for
that fb edge, so that pass is read only up to it and lasts 5 ns. Where an
fb edge lies too near pfd_en, or the first clear fb edge falls after 5 ns,
the bench runs that pass again with the pulse at 6.2 ns and a pass of
10 ns. An enabled PFD holds the time step down, which is why the pulse
comes no earlier. Until the change of Run time, section 1.14, the pulse
was at 6.2 ns and the paired edge at about 8 ns. In the settling deck the
pulse is placed so that pfd_en rises a quarter cycle before the second fb
edge, as the enable did before.

The bench finds the one rise of pfd_en at the PFD in the record of each
run. It stops with an error unless that rise is at least 50 ps after the
writing pulse and after the last fb edge at the PFD inputs, at least 50 ps
before the first reference edge that follows it, and no fb edge lies
between it and 50 ps before that reference edge. It also stops unless
every band and trim net stays within 10 % of vdd of its preset from
0.2 ns on, and on any co-simulation message in the ngspice log (a shim
that fails to load leaves the outputs low and still exits 0).

``tests/test_cosim.py`` runs the wrapper with sources alone at two presets,
each the bit reversal of the other, and checks the bridged band and trim
and the rise of pfd_en within 5 ps of the write plus its delays. It also
checks a compile error, a missing iverilog and a missing shim, the window
check with edges on either side, and the deck text: every XSPICE model
sets its delays, band, trim and pfd_en have no static source, and the
free-running and in-lock decks differ only in the reference edges after
the enable, the stop time and the probes.

1.6.2 Runs
----------

The following table gives the loop figures before and after the logic
took over band, trim and pfd_en, all from the schematic netlists. Before
is the sign-off run of ``.ci/run`` on a clean clone of revision 95e38c8,
with static codes. After is ``signoff sim signoff/pll.toml loop --corner
CORNER`` on revision c275ece of this change, after ``make all``.

====================  ========  ========  ========  ========  ========  ========  ============
Figure                tt        tt        ss        ss        ff        ff        Limit
                      before    after     before    after     before    after
====================  ========  ========  ========  ========  ========  ========  ============
settled_ps            1.151     1.148     2.851     2.850     1.143     1.147     10
freq_error_ppm        0.636     0.575     6.231     6.283     0.027     0.020     100
count_error           0         0         0         0         0         0         0
correction_ratio      0.932     0.949     1.149     1.138     0.866     0.871     0.5 to 2
power_mw              0.990     0.991     0.676     0.676     1.539     1.539     12 (tt)
phase_step_pct        1.88      1.91      2.02      2.02      3.14      3.16      20
freq_step_pct         3.10      3.10      5.70      5.69      5.98      5.93      20
====================  ========  ========  ========  ========  ========  ========  ============

Every figure is met at every corner and moves little. pfd_en rose
1.65 ns (tt), 1.39 ns (ss) and 1.62 ns (ff) ahead of the first paired
reference edge in the in-lock run, and 1.00 ns ahead of it in the settling
deck at every corner.

The following table gives the ngspice CPU time of the loop bench
(``tools/cputime.py`` on the run folders) and the time points of its three
loop decks. CPU time depends on what else shares the machine, and these
runs shared it with other ngspice runs, so the time points are the firmer
comparison. The tuning-curve deck of the lock band, which has no logic and
the same time points in both runs, took 17 % less CPU after than before at
tt, 28 % less at ss and 12 % more at ff, which is the machine's share.

==========  ============  ============  ==============================  ==============================
Corner      CPU before    CPU after     Time points before (settling,   Time points after
            (min)         (min)         free run, in-lock)
==========  ============  ============  ==============================  ==============================
tt          25.6          27.2          88,354 / 8,912 / 56,163         88,604 / 10,110 / 57,043
ss          21.2          21.1          79,205 / 7,517 / 42,710         79,196 / 8,051 / 43,145
ff          27.8          31.6          94,305 / 9,722 / 63,360         94,508 / 10,846 / 63,810
==========  ============  ============  ==============================  ==============================

The cost of the co-simulation was measured apart from the machine's load
by running decks with and without the logic side by side. The settling
deck at ss, cut at 100 ns, took 46.5 CPU-s for 9,931 time points with
static codes and 48.4 CPU-s for 10,014 with the logic (0.8 % more points,
3.3 % more CPU a point). The in-lock deck at tt, cut at 14 ns, took 222.6
CPU-s for 14,847 points and 230.9 CPU-s for 15,190 (2.3 % more points,
1.4 % more CPU a point). The CPU a point goes to d_cosim, which runs
Icarus on a thread of its own and hands over to it at every time step
(system time rose from 0.1 to 0.75 CPU-s in the settling cut). The added
points come from the free-running pass, whose PFD is now enabled by the
same write as the in-lock run's and takes the first paired fb edge alone,
and from the enable coming earlier in the in-lock run. Estimated from the
added points and these two cuts, the logic costs about 1.0 CPU-minute a
corner at tt, 0.75 at ss and 0.9 at ff. Moving the write from 5.5 to
6.2 ns saved 586 points of the free-running pass at tt and about none at
ss (runs of revisions f1e9dbc and c275ece). A free-running pass that
stops at the paired fb edge would save most of the points that the pass
gained, and was not tried, because ngspice can stop a transient on a level
but not on the first edge after a given time.

Earlier runs of this change are kept as design failures: the first tt run
started the bias from trim code 0 and the settling deck lost lock, and the
run of revision b28edf8 at tt stopped on the check of the bridged band
bits (band 4 at 0.50 V 36 ps after the start), which now begins at 0.2 ns.
The runs of revision f1e9dbc at ff and b28edf8 at ss (write at 5.5 ns)
met every figure, with correction ratios of 0.869 and 1.138 and the other
figures as in the table.

The in-lock run and its free-running pass now run at chgtol 1e-17 in
place of the settling deck's 1e-18 (Run time, section 1.9). The sign-off
run of ``.ci/run`` on a clean clone of revision 49e2cdc, with the logic
co-simulated and that chgtol, read the figures below (schematic).

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
settled_ps            1.148     2.850     1.147     10
freq_error_ppm        0.575     6.283     0.020     100
count_error           0         0         0         0
correction_ratio      0.969     1.113     0.880     0.5 to 2
power_mw              0.991     0.676     1.539     12 (tt)
phase_step_pct        1.91      2.02      3.16      20
freq_step_pct         3.10      5.69      5.93      20
====================  ========  ========  ========  ============

The settling figures equal those of the runs above, and the correction
ratio moves by 0.020, -0.025 and 0.009, within the scatter that section
1.9 of the run-time datasheet gives for the chgtol. The loop bench took
22.7, 19.2 and 26.9 CPU-minutes at tt, ss and ff in that run.

The settling deck now runs at chgtol 1e-17 as well (Run time, section
1.11). The sign-off run of ``.ci/run`` on a clean clone of revision
a746606, with the logic that restarts, watches and refuses (Calibration
and lock logic, section 1), read the figures below (schematic).

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
settled_ps            1.198     2.850     1.169     10
freq_error_ppm        0.853     5.528     0.028     100
count_error           0         0         0         0
correction_ratio      0.969     1.113     0.880     0.5 to 2
power_mw              0.991     0.676     1.539     12 (tt)
phase_step_pct        1.92      2.03      3.22      20
freq_step_pct         3.23      5.77      5.78      20
====================  ========  ========  ========  ============

The in-lock figures equal those of revision 49e2cdc, and the settling
figures moved by less than a tenth of each margin. The loop bench took
14.9, 13.2 and 16.3 CPU-minutes of ngspice at tt, ss and ff in that run.

The sign-off run of ``.ci/run`` on a clean clone of revision 1b78b67, with
the matched trim of the bias (Charge pump, section 3.4) and the ring's
lifted starved node (Ring oscillator and output buffer, section 1.1), read
the figures below (schematic).

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
settled_ps            0.832     2.396     1.242     10
freq_error_ppm        0.697     4.885     0.023     100
count_error           0         0         0         0
correction_ratio      0.947     1.082     0.877     0.5 to 2
power_mw              1.179     0.850     1.763     12 (tt)
phase_step_pct        2.26      2.30      3.21      20
freq_step_pct         2.71      6.05      5.80      20
====================  ========  ========  ========  ============

Power rose by about 0.19 mW at tt, in the larger bias and calref: with the
lifted ring and the previous bias the loop bench read 0.99 mW at tt.
The loop bench took 15.4, 14.0 and 19.5 CPU-minutes of ngspice at tt, ss
and ff in that run.

The sign-off run of ``.ci/run`` on a clean clone of revision d73d330, with
every netlist carrying the per-fin device load and the ring redesigned on
it (Ring oscillator and output buffer, section 1.1), read the figures
below (schematic).

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
settled_ps            4.771     3.600     3.586     10
freq_error_ppm        0.558     5.772     0.013     100
count_error           0         0         0         0
correction_ratio      0.880     1.031     0.779     0.5 to 2
power_mw              1.582     1.160     2.275     12 (tt)
phase_step_pct        3.64      3.77      4.15      20
freq_step_pct         7.77      5.59      11.61     20
====================  ========  ========  ========  ============

The inputs that the bench measured for its decks in the same run are
given below.

============================  ============  ============  ============
Figure                        tt            ss            ff
============================  ============  ============  ============
band                          20            8             45
lock voltage                  0.340 V       0.304 V       0.364 V
Kvco at the lock voltage      3.38 GHz/V    3.42 GHz/V    3.46 GHz/V
calref vhi - vlo              99.7 mV       111.5 mV      85.8 mV
trim code                     12            11            13
Icp at the lock voltage       78.3 uA       72.7 uA       89.2 uA
divider delay                 152.0 ps      215.6 ps      108.3 ps
inbuf delay                   28.8 ps       34.1 ps       25.0 ps
============================  ============  ============  ============

The settled phase error rose from 0.83 to 4.77 ps at tt, because the
pump's switches couple more charge into the filter at each reset pulse
with the per-fin load (Reference Buffer, PFD, Calibration Reference,
Filter, section 2.4). The power rose by 0.40 mW at tt, most of it in the
ring, which draws 1.00 mW against 0.69 mW. The loop bench took 7.9, 6.3
and 9.2 CPU-minutes of ngspice at tt, ss and ff in that run, against 15.4,
14.0 and 19.5 for revision 1b78b67, because the ring holds 42 transistors
against 207.

The sign-off run of ``.ci/run`` on a clean clone of revision 1db3348, with
the ring on its regulated supply (Ring oscillator and output buffer,
section 1.6), read the figures below (schematic).

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
settled_ps            3.467     0.467     3.611     10
freq_error_ppm        0.805     5.840     0.060     100
count_error           0         0         0         0
correction_ratio      1.142     0.840     1.111     0.5 to 2
power_mw              1.201     0.576     1.729     12 (tt)
phase_step_pct        3.24      4.16      4.21      20
freq_step_pct         5.59      6.08      11.52     20
====================  ========  ========  ========  ============

The inputs that the bench measured for its decks in the same run are
given below.

============================  ============  ============  ============
Figure                        tt            ss            ff
============================  ============  ============  ============
band                          18            10            33
lock voltage                  0.373 V       0.349 V       0.361 V
Kvco at the lock voltage      3.70 GHz/V    4.04 GHz/V    3.72 GHz/V
calref vhi - vlo              99.7 mV       111.5 mV      85.8 mV
trim code                     11            9             13
Icp at the lock voltage       72.6 uA       61.3 uA       89.2 uA
divider delay                 165.0 ps      228.9 ps      120.1 ps
inbuf delay                   28.8 ps       34.1 ps       25.0 ps
============================  ============  ============  ============

The in-lock run holds the regulator and its reference on transistors with
the ring on vddr, and the prescaler takes its clock at the vddr swing. The
power at tt fell by 0.38 mW, because the ring draws less on 0.565 V than
on vdd. The settled phase error at ss fell from 3.60 to 0.47 ps, and the
cause was not traced. The loop bench took 6.0, 4.8 and 7.4 CPU-minutes of
ngspice at tt, ss and ff.

In that run the in-lock deck held the ring's p1 at vdd, which lifted vddr
and left the regulator off, so its count, correction and power were read
while the loop pulled in (Design failures met, section 1.12). The loop
bench in ``.ci/run`` on a clean clone of revision c7f1f6b, with the
in-lock run started as in section 1.3, read the in-lock figures below
(schematic). Its settling and model figures equal those of the table
above.

====================  ========  ========  ========  ============
Figure                tt        ss        ff        Limit
====================  ========  ========  ========  ============
count_error           0         0         0         0
correction_ratio      0.718     1.105     1.488     0.5 to 2
power_mw              1.424     1.151     1.809     12 (tt)
start_vddr_mv         -0.009    +0.005    -0.011    within 1
vctrl_drift_mv        -0.58     +7.92     -6.35     within 15
ring current (mA)     1.119     0.884     1.418
settled vddr (V)      0.56921   0.56624   0.56624
====================  ========  ========  ========  ============

vctrl moves by up to 7.9 mV over the window because the PLL's own ring
misses the tuning curve's lock voltage by up to about 0.5 % (pending
inlock_lock_point), which the loop takes out.
