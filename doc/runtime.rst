.. --------------------------------------------------------------------------
.. runtime.rst   CPU time of the benches and of CI
.. --------------------------------------------------------------------------

==============
1. Run time
==============

Every bench runs ngspice on one thread a process, through one runner
(``benches/spicerun.py``) that writes the run folder's ``.spiceinit`` from
``$PDK_ROOT`` and fails on any fault in the log or on a missing end of an
analysis. ``.ci/run`` must finish under 150 CPU-minutes, children included,
and prints its own CPU time as its last line. The times below are CPU time
(user and system, children included) from ``/usr/bin/time -v`` on the whole
command, measured while other benches shared the machine. The loop bench
took 56.8 CPU-minutes at tt here, where the last CI run of revision 0001b1e
gave it about 40.

1.1 CPU time by bench
=====================

The following table gives the CPU time of each bench before and after the
changes of this section. Before is revision 0001b1e, after is the revision
that carries this document.

==========  ========  =============  ============  ==================================================
Bench       Corner    Before (min)   After (min)   Run
==========  ========  =============  ============  ==================================================
loop        tt        56.8           25.2          ``signoff sim signoff/pll.toml loop --corner tt``
loop        ss        not measured   21.6          the same with ``--corner ss``
loop        ff        not measured   26.2          the same with ``--corner ff``
osc         tt        12.8           5.3           ``signoff sim signoff/pll.toml osc --corner tt
                                                   -j 1``, both temperatures
osc         ss        not measured   3.8           the same with ``--corner ss``
osc         ff        not measured   6.8           the same with ``--corner ff``
divider     tt        21             9.1           before from the last CI run of revision
                                                   0001b1e (nine decks of 3.5 minutes), after
                                                   ``signoff sim signoff/pll.toml divider
                                                   --corner tt -j 1``, two decks side by side
divider     ss        not measured   9.2           the same with ``--corner ss``
divider     ff        not measured   7.9           the same with ``--corner ff``
==========  ========  =============  ============  ==================================================

The loop bench takes 73.0 minutes at the three corners together, the osc
bench 15.9 and the divider 26.2 (section 1.5). These runs were made while
other benches shared the machine. The CPU time of the whole of CI, and of
each bench in it, is in section 1.6.

1.2 Device merging
==================

The loop and osc benches merge the netlist they read from
``$SIGNOFF_NETLIST`` (``benches/merge.py``) and keep the result as
``netlist.merged.spice`` in their run folder. Parallel transistors with the
same model, nets, length and every other parameter become one transistor
with the summed nfin. Local nets whose devices are identical apart from
that net become one net, with nfin and capacitance multiplied and
resistance divided. This folds the band banks of osc_stage (a capacitor,
a switch and a wire load each). Merging takes the settling deck from 463 to
141 transistors, the in-lock run from about 860 to 370 and osc_stage from
68 to 11. calref's operating point meets a singular matrix during gmin
stepping with merged devices, so calref_shift runs on the drawn netlist.
The free-running pass of the in-lock run at ss met one as well, and source
stepping then found the operating point. The runner takes a singular
matrix as a fault unless gmin or source stepping completes after it.

A merged unit has no mismatch of its own, so a mismatch bench must run the
drawn netlist. The pump decks merge since the changes of section 1.7. The
divider bench does not merge, because no two devices of the prescaler are
parallel.

BSIM-CMG gives nfin = k and k devices of nfin = 1 within a few parts per
million. The following table gives the differences found (tt, 0.70 V,
25 C, ``tests/test_merge.py`` and its decks by hand).

===============================  ==================================  ===========================
Circuit                          Quantity                            Largest difference
===============================  ==================================  ===========================
nmos_rvt, nfin = 8 against 8     drain current, vgs 0.7 V            8e-7 relative
nmos_rvt, nfin = 8 against 8     drain current, vgs 0.2 V            9e-6 relative
cp, 200 into 12 transistors      DC currents of five sources         1.6e-5 of the largest
cp, 200 into 12 transistors      charge of five sources, 1.6 ns      1.4e-5 of the largest
osc_stage, 68 into 11            DC current and charge, 1.6 ns       4.5e-6 of the largest
osc_stage, 68 into 11            output edges                        below 0.001 ps
===============================  ==================================  ===========================

The one larger relative change is the off-state leak of cp into its
output at DC, 145.0 nA against 148.3 nA. The difference of 3.3 nA is under
0.01 % of the pump current (72.8 uA at tt). The test passes when every
current and charge is within 1e-4 of the largest of its circuit.

1.3 Accuracy of the changes
===========================

Each change of a tolerance, a step or a run length was checked against the
figures of the bench before it. The following table gives the figures at
tt before and after, and a tenth of the margin to the limit, which no
change may exceed.

==================  ===========  ==========  ==========  ==========  ======================
Figure              Limit        Before      After       Tenth of    Run
                                                         margin
==================  ===========  ==========  ==========  ==========  ======================
settled_ps          at most 10   4.696       4.873       0.53        loop, settling deck
freq_error_ppm      at most 100  0.642       0.655       9.9         loop, settling deck
count_error         0            0           0           0           loop, in-lock run
correction_ratio    0.5 to 2     1.2017      1.2104      0.070       loop, in-lock run
power_mw            at most 8    0.9797      0.9797      0.70        loop, in-lock run
count_error         0            0           0           0           divider
count_error_fast    0            0           0           0           divider
divider_delay_ps    none         85.60       85.60       none        divider
fmin_ghz, -40 C     at most 6    5.3195      5.3150      0.068       osc
fmin_ghz, 125 C     at most 6    5.3758      5.3664      0.062       osc
fmax_ghz, -40 C     at least 8   8.9336      8.9115      0.093       osc
fmax_ghz, 125 C     at least 8   8.8195      9.0441      0.082       osc
overlap_pct, -40 C  at least 3   10.675      10.750      0.77        osc
overlap_pct, 125 C  at least 3   9.755       9.758       0.68        osc
==================  ===========  ==========  ==========  ==========  ======================

The loop figures after are from ``loop.py --corner tt`` with merged decks,
the inbuf delay measured at the corner (22.5 ps, where 22 ps was used
before) and the frequency step added after 600 ns, with the osc points
still measured as before, and before from the sign-off run of revision
0001b1e. The in-lock run merges 860 transistors into 370 and the settling
deck 463 into 141. The divider figures are from the sweep deck against the
divider datasheet's tt column, and the osc figures from the two
``signoff sim`` runs of section 1.1. Every figure moved by less than a
tenth of its margin except fmax at 125 C, explained below.

With the osc points measured after ten skipped periods as well
(``signoff sim signoff/pll.toml loop --corner tt`` of this revision), the
lock voltage of band 21 moved from 0.3570 to 0.3596 V and the loop figures
became settled_ps 4.856, freq_error_ppm 0.624, count_error 0,
correction_ratio 1.605 and power_mw 0.980. correction_ratio moved by 0.40,
more than a tenth of its margin. The in-lock run starts at the lock voltage
with the ring and filter at rest, and the net pump charge of its ten cycles
follows the small frequency offset at which the loop starts. The move
comes from the corrected tuning curve and not from a tolerance or step,
and it leaves a margin of 0.39 to the limit of 2.

At ss the same run gave settled_ps 82.7, freq_error_ppm 6.82,
count_error 0, correction_ratio -0.92 and power_mw 0.670, against 83.9,
6.70, 0, 4.85 and 0.67 in the loop datasheet. The lock voltage moved from
0.329 to 0.340 V there. settled_ps and correction_ratio missed their limits
at ss before and still miss them. correction_ratio changed sign, because
at ss the filter also takes about 1.2 uA of off-state leak, so the net
charge of ten cycles depends on the frequency offset at which the run
starts more than at tt.

At ff the same run gave settled_ps 2.45, freq_error_ppm 0.016,
count_error 0, correction_ratio 1.04 and power_mw 1.52, against 2.32,
0.01, 0, 1.02 and 1.52, each within a tenth of its margin.

Two more levers were tried on the loop at tt and dropped, each in one
standalone run (``loop.py --corner tt``) of this revision with the one
change:

* chgtol raised from 1e-18 to 1e-16. The settling deck stopped at 36 ns
  with "timestep too small", so chgtol stays at 1e-18.
* The free-running prelude of the in-lock run cut from 10 ns to 6 ns,
  together with the osc points after ten skipped periods. Against the
  sign-off run above, correction_ratio was 1.592 against 1.605 and the
  other figures moved by less than 0.002, within a tenth of the margin.
  The in-lock run took 7 % fewer time points, and its first free fb edge
  at 4.0 ns is then the only one before the pump starts. This was checked
  at tt alone, so the prelude stays at 10 ns.

The osc points skip ten ring periods in place of one. The band capacitors
whose switch is off settle over tens of periods after the start-up kick,
so the first periods run fast. The following table gives the period
against the mean of the last ten periods of a 30-period run (tt, at
-40 C and 125 C, 0.2 to 0.5 V, bands 0 to 63).

========  ===========  ==============  ==============  ==============
Band      Frequency    Period 2        Period 5        Period 11
========  ===========  ==============  ==============  ==============
0         11.6-15.4    -2.2 %          -0.9 %          -0.3 %
10        8.2-10.9     -1.2 %          -0.4 %          -0.12 %
14        7.3-9.7      -0.9 %          -0.3 %          -0.09 %
21        6.1-8.1      -0.6 %          -0.2 %          -0.05 %
42        4.1-5.4      -0.14 %         -0.04 %         -0.01 %
63        3.1-4.0      0.00 %          0.00 %          0.00 %
========  ===========  ==============  ==============  ==============

Periods 2 to 5, which the bench measured before, ran 0.3 to 0.6 % fast in
the bands that meet 6-8 GHz. Periods 11 to 14 are within 0.1 % in every
band that meets 6-8 GHz. At 125 C band 11 then starts at 7.967 GHz, below
8 GHz, where it started at 8.007 GHz before, so it now meets 6-8 GHz and
fmax rises from 8.82 to 9.04 GHz. That step comes from the band set and
not from the measurement of any one point, which moved by 0.5 % at most.

At ss and ff the osc figures moved as the following table gives, before
from the osc datasheet's band-edge table and after from the two
``signoff sim`` runs of section 1.1.

==============  ==============  ==============  ==============
Corner          fmin (GHz)      fmax (GHz)      Overlap (%)
==============  ==============  ==============  ==============
ss, 125 C       5.40 to 5.375   8.97 to 8.903   8.2 to 8.43
ss, -40 C       5.34 to 5.325   8.96 to 8.910   9.7 to 9.89
ff, 125 C       5.33 to 5.325   8.96 to 8.947   10.6 to 10.62
ff, -40 C       5.84 to 5.844   9.02 to 9.017   11.1 to 11.14
==============  ==============  ==============  ==============

1.4 Slowest run
===============

The slowest run is the in-lock run of the loop bench. Before merging it
took 39,399 time points for its 50 ns in 32 minutes, 49 ms of CPU a point
(sign-off run of revision 0001b1e, points counted in its written data).
Merged, it took 56,380 time points in 866 s of analysis, 15.4 ms a point
(``signoff sim signoff/pll.toml loop --corner tt`` of this revision,
ngspice's own count). The merged settling deck took 88,295 time points for
845 ns in 364 s, 4.1 ms a point, where the 600 ns deck before took 15.7
minutes. In that run the block runs took 3.5 minutes, the settling deck 6
and the in-lock run with its free-running pass 16.5, the last two side by
side.

1.5 Divider
===========

The divider bench steps through the ratios in two decks run side by side
(24 to 28, then 29 to 32 with the fast pair), because one deck of every N
ran 25.7 minutes on one core, close to the bench's time-out of 30. In its
first form each segment lasted five fb periods and the settings changed in
20 ps from an ideal source at the segment start. With a 2 ps step that run
stopped with "timestep too small" at a change of s2, so it was held at
1 ps and took 232,842 time points for 216 ns, 6.2 ms of CPU each.

Three changes bring it to 9.1 CPU-minutes at tt. Every segment after the
first lasts 3.05 fb periods, one that the counters need to pass from the
old settings and at least one whole period to count, with a margin for the
phase of fb. The settings are driven through 1 kOhm by ramps of 30 ps that
end before the segment and lie between a rising and a falling clock edge.
With these ramps the step can be 2 ps. Only the five vectors that the
counting and the power need are saved. The following table gives the cost
of the tt run before and after (``signoff sim signoff/pll.toml divider
--corner tt -j 1``, CPU time from ``/usr/bin/time -v``, time points as
ngspice counts them in both decks).

=====================  ============  ============  ==============
Run                    CPU (min)     Time points   CPU a point
=====================  ============  ============  ==============
five periods, 1 ps     24.6          232,842       6.2 ms
three periods, 1 ps    15.7          141,467       6.7 ms
three periods, 2 ps    9.1           75,906        7.2 ms
=====================  ============  ============  ==============

The five-period figures are those recorded for the earlier revision, the
CPU time from its two-deck run and the time points from its one-deck run
of the same segments. The three-period run at 1 ps is the same decks with
the step alone changed, run through the bench functions outside
``signoff`` on the netlist and header of the tt run. The following table
gives the figures before and after. Before is the five-period run at 1 ps
(the divider datasheet as it stood), after is ``signoff sim
signoff/pll.toml divider --corner CORNER -j 1`` of this revision at each
corner.

============================  ===========  ===========  ===========  ===========
Figure                        Corner       Before       After, 1 ps  After, 2 ps
============================  ===========  ===========  ===========  ===========
count_error                   tt, ss, ff   0            0 (tt)       0
count_error_fast              tt, ss, ff   0            0 (tt)       0
divider_delay_ps              tt           85.60        85.60        85.71
divider_delay_ps              ss           118.4        not run      118.38
divider_delay_ps              ff           63.7         not run      63.74
prescaler power, 8 GHz (mW)   tt           0.0138       0.0138       0.0138
counter power, 8 GHz (mW)     tt           0.0040       0.0040       0.0040
============================  ===========  ===========  ===========  ===========

Every N now counts one period where it counted three. At 1 ps the
three-period decks give every printed figure of the five-period run, so
the delay of 85.71 ps at 2 ps (0.11 ps more) comes from the step alone.
The prescaler and counter powers at every N agree to the printed 0.1 uW
at both steps. The CPU time at ss is 9.2 minutes and at ff 7.9, so the
three corners take 26.2 CPU-minutes against the 8 aimed at, and the aim of
3 a corner is still missed. The cost a point rose from 6.2 to 7.2 ms, with
3.2 to 3.4 Newton iterations a point at 2 ps against 2.9 to 3.0 at 1 ps
(ngspice's own counts of the tt runs). The remaining time is spent in 11
segments of about three periods each at about 1.7 ps a point. Fewer
periods a segment would need the settings to change at a known phase of
fb, and a step above 2 ps has not been tried.

1.6 CI
======

``.ci/run`` builds every netlist, runs the tests and then ``signoff run -j 4
signoff/pll.toml``, which runs four items at a time. The loop, model and
divider benches run two ngspice processes each, so about eight processes
share the machine. The following table gives the runs of ``.ci/run`` on a
clean clone with an empty HOME, on an 8-core machine.

============  ============  ============  ============  ==================================
Revision      spec, wall    faults, wall  CPU (min)     Note
============  ============  ============  ============  ==================================
867574c       1583 s        847 s         171.4         the model bench stopped at every
                                                        corner on the divider's new deck
                                                        interface, and so did its fault
9f0359a       1570 s        848 s         173.5         the model bench ran at ss and ff
                                                        and stopped at tt on two pump
                                                        sweeps racing on one deck, which
                                                        the next revision mends
2dd3f77       1749 s        269 s         139.6         every bench and fault ran, with
                                                        the changes of section 1.7;
                                                        SIGNOFF OPEN, 34.7 minutes wall
95e38c8       1432 s        255 s         129.3         the wire load from the sign-off
                                                        header alone; every figure equal
                                                        to that of 2dd3f77, SIGNOFF OPEN,
                                                        29.2 minutes wall
49e2cdc       1636 s        632 s         144.4         the spur in the pump bench, the
                                                        logic co-simulated in the loop
                                                        decks, the in-lock run at chgtol
                                                        1e-17 (section 1.10); SIGNOFF OPEN
6e6f2d9       1310 s        553 s         128.4         docs and the wire-load table
                                                        only; every figure and time point
                                                        equal to that of 49e2cdc,
                                                        SIGNOFF OPEN
a746606       2086 s        567 s         133.4         the flow and its planted fault,
                                                        the new logic cases, the settling
                                                        deck at chgtol 1e-17 (sections
                                                        1.11 and 1.12); SIGNOFF PASS,
                                                        45.2 minutes wall
950077c       2139 s        499 s         153.9         docs only after a746606; every
                                                        figure equal, SIGNOFF PASS, 45.0
                                                        minutes wall, over the budget
============  ============  ============  ============  ==================================

The transient analysis time that ngspice reports in the logs of the first
run gives the loop bench 20.9, 16.8 and 25.0 CPU-minutes at tt, ss and ff
(62.7 in all) and the divider 9.7, 9.2 and 8.5 (27.4 in all). The osc,
pump and mismatch decks print no analysis time, and their share is taken
from section 1.1 and the pump datasheet: about 16, 2 and 2.5
CPU-minutes. The model bench takes 4 to 7.5 CPU-minutes a corner, and its
planted fault (C1 a decade low) reruns it at every corner. The logic bench
takes about 4.5 CPU-minutes and runs again under its planted fault.

The first two runs were over the budget of 150 CPU-minutes, the largest
shares being the loop bench and the divider. Of the levers then left, the
shorter in-lock prelude was tried at ss and dropped (section 1.7), and the
divider sweep with two fb periods a ratio and a loop bench that reuses the
model bench's block runs were not tried. The run of revision 2dd3f77
(section 1.8) is under the budget.

1.7 Second round of cuts
========================

The runner now keeps a record of every ngspice run beside its deck
(``cpu.txt``: deck, CPU seconds of that process from ``wait4``, time
points), and ``tools/cputime.py`` sums the records of a sign-off run by
bench and corner. ``.ci/run`` prints that table for the run and for each
planted fault. The changes below were made against the run before them,
and each figure they touch is compared in the tables that follow.

The model bench ran its ring decks (the tuning curves of five bands and
the impulse-sensitivity run) on the drawn netlist. They now run merged,
as in the loop and osc benches, and the stage noise run keeps one drawn
stage. The bench also ran each trim code's pump deck twice, once for UP
and once for DN, and so did the loop bench. Both now take UP and DN from
one deck. The following table gives the model figures before (sign-off
run of revision 9f0359a for ss and ff, ``signoff sim`` at tt) and after
(``signoff sim signoff/pll.toml model --corner CORNER`` with the merged
ring decks).

==============  ===========  =====================  =====================  =====================
Figure          Limit        tt before / after      ss before / after      ff before / after
==============  ===========  =====================  =====================  =====================
lock_us         at most 2    1.280 / 1.276          1.408 / 1.408          1.248 / 1.248
bw_mhz          7 to 13      9.3664 / 9.3664        9.2204 / 9.2205        8.2831 / 8.2831
pm_deg          at least 50  58.078 / 58.078        56.878 / 56.878        54.487 / 54.486
jitter_ps       at most 5    1.0219 / 1.0219        2.0808 / 2.081         0.63767 / 0.63768
vctrl_v         0.2 to 0.5   0.3231 / 0.3231        0.31096 / 0.31096      0.27880 / 0.27879
==============  ===========  =====================  =====================  =====================

The model bench took 7.5 CPU-minutes at tt before and 4.1 after, with the
pump decks still run twice. The lock time at tt moved by 0.004 us, the
resolution of the model's lock detector.

The divider sweep runs at a maximum step of 4 ps in place of 2 ps. The
counts are unchanged and the delay rises by 0.2 to 0.5 ps, as the next
table gives (``signoff sim signoff/pll.toml divider --corner CORNER``).
The delay has no limit of its own. The loop and model benches measure it
with the same deck and carry it into the settling deck and the model, where
0.5 ps of a 4 ns reference period moves no printed figure.

==============  =============  =============  ==================  =============
Corner          count_error    count_error    divider_delay_ps    CPU (min)
                               _fast          2 ps / 4 ps         2 ps / 4 ps
==============  =============  =============  ==================  =============
tt              0              0              85.71 / 86.18       9.1 / 5.7
ss              0              0              118.38 / 118.9      9.2 / 6.3
ff              0              0              63.74 / 64.37       7.9 / 6.5
==============  =============  =============  ==================  =============

The osc bench's band edges run at a maximum step of 2 ps in place of 1 ps.
The nine points of band 21 at tt (0.15 to 0.55 V) came out 0.034 to
0.047 % lower than at 1 ps, within the 0.1 % that each point must hold.
The loop and model benches keep 1 ps for their tuning curves, because the
in-lock run starts at the lock voltage read from its curve. The following
table gives the osc figures before (sign-off run of revision 9f0359a) and
after (``signoff sim signoff/pll.toml osc --corner CORNER``).

==============  ===================  ===================  ===================  =============
Corner, temp    fmin_ghz             fmax_ghz             overlap_pct          CPU (min)
==============  ===================  ===================  ===================  =============
tt, -40 C       5.3150 / 5.3138      8.9115 / 8.9060      10.750 / 10.738      5.3 / 3.4
tt, 125 C       5.3664 / 5.3650      9.0441 / 9.0373      9.758 / 9.744
ss, -40 C       5.3251 / 5.3240      8.9103 / 8.9052      9.890 / 9.882        3.8 / 2.3
ss, 125 C       5.3754 / 5.3741      8.9027 / 8.8963      8.433 / 8.424
ff, -40 C       5.8442 / 5.8426      9.0170 / 9.0109      11.138 / 11.125      6.8 / 5.0
ff, 125 C       5.3251 / 5.3237      8.9465 / 8.9396      10.622 / 10.607
==============  ===================  ===================  ===================  =============

The largest move, 0.0016 GHz of fmin at ff and -40 C, is a tenth of the
0.0156 GHz that a tenth of its margin allows. The CPU time is that of both
temperatures of a corner.

The pump decks of the pump, loop and model benches now run merged units
as well (``pump.merged_cells``), and the mismatch bench keeps every unit.
The next table gives the pump bench's figures drawn and merged, each the
worst over codes 8 and 16 and vout 0.2 to 0.5 V (``signoff sim
signoff/pll.toml pump --corner CORNER`` on the revision with the resized
replica amplifier, drawn before the change and merged after).

==============  ===================  ===================  =============
Corner, temp    mismatch_pct         leak_pct             CPU (min)
                drawn / merged       drawn / merged       drawn / merged
==============  ===================  ===================  =============
tt, -40 C       0.078 / 0.078        0.0011 / 0.0013      3.2 / 0.1
tt, 125 C       0.317 / 0.315        0.0581 / 0.0578
ss, -40 C       0.060 / 0.059        0.0151 / 0.0150      3.6 / 0.1
ss, 125 C       0.349 / 0.350        0.0957 / 0.0955
ff, -40 C       0.096 / 0.096        0.0000 / 0.0001      2.6 / 0.1
ff, 125 C       0.328 / 0.329        0.0313 / 0.0313
==============  ===================  ===================  =============

The largest move of the leak, 0.0003 % of Icp at tt and 125 C, is within a
tenth of the row's least margin (0.0043 % at ss and 125 C, a tenth of
which is 0.00043 %).

Three more levers were tried and dropped:

* A free-running prelude of 6 ns in the in-lock run. At ss the transistor
  divider gives one fb edge in 6 ns, and the bench needs two to place the
  reference (standalone run of the in-lock part at ss with the sign-off
  netlist of revision 9f0359a).
* One XSPICE oscillator at the fb frequency (f/N, with the divider's delay)
  in place of the ring oscillator and divider of the settling deck. The
  deck took 88,817 time points against 88,565, and the model agreement
  moved from 1.79 to 9.30 % on the phase step and from 3.09 to 12.82 % on
  the frequency step (standalone runs of the settling part at tt). The
  oscillator samples its control once a cycle, so at 250 MHz it adds a
  delay that the ring does not have.
* A settling window of 500 ns in place of 600 ns. From the settling data of
  the sign-off run at ss, freq_error_ppm would read 20.7 in place of 6.1,
  more than a tenth of its margin.

1.8 CI of revision 2dd3f77
==========================

``.ci/run`` on a clean clone of revision 2dd3f77 (empty HOME, 8 cores,
``signoff run -j 4``) ended SIGNOFF OPEN and printed a CPU time of 139.6
minutes, children included, under the budget of 150. Every planted fault
was caught. The table below gives the ngspice CPU time of each bench at
each corner, from the runner's records as ``tools/cputime.py`` sums them
in that run. A corner of the osc and pump benches holds both temperatures.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        27.5      23.0      31.2      81.7
divider     6.6       6.3       6.4       19.3
osc         3.2       2.2       4.5       9.9
model       2.2       2.0       2.3       6.4
mismatch    0.9       0.9       1.1       2.9
pump        0.1       0.1       0.1       0.2
==========  ========  ========  ========  ========

The planted faults took 0.3 CPU-minutes (amp_swapped, pump bench at every
corner), 6.5 (c1_low, model bench at every corner) and the logic bench's
own time (search_reversed). The logic bench runs no ngspice, and its time
and the rest of the 139.6 minutes (about 19) go to the logic bench and its
fault, Python, xschem, the tests and the installs.

The slowest run is the in-lock run of the loop bench at ff, 16.5
CPU-minutes for 63,360 time points (15.7 ms a point). At tt it took 15.3
CPU-minutes for 56,163 points. The loop bench is 59 % of the ngspice time,
and its in-lock runs alone about 45 minutes.

1.9 Third round: the spur and the in-lock run
=============================================

The pump bench now runs the reference spur (Charge pump, section 4.8),
about 3.2 CPU-minutes a corner with its largest step at 50 ps, and the
same again under the planted fault of the swapped amplifier, which runs
the pump bench at every corner (3.7 at tt, 3.5 at ff and about 1 at ss,
where no locked state is found). Together they add about 18 CPU-minutes
to the run of revision 95e38c8.

The in-lock run of the loop bench and its free-running pass shared the
settling deck's chgtol of 1e-18. They now run at 1e-17, and the settling
deck keeps 1e-18. The in-lock decks of the CI run of revision 95e38c8
were run again by hand with only chgtol changed (ngspice on one thread,
the figures computed by the loop bench's own in_lock_figures from the
written data). The following table gives the result.

==============  ==================  ==================  ====================  ==================
Corner          chgtol              correction_ratio    CPU of the run (s)    Time points
==============  ==================  ==================  ====================  ==================
tt              1e-18 / 1e-17       0.9322 / 0.9616     964 / 591             63,360 / 38,852
tt              1e-16               0.9750              364                   22,470
ss              1e-18 / 1e-17       1.1493 / 1.1174     679 / 500             42,710 / 30,112
ff              1e-18 / 1e-17       0.8658 / 0.8734     858 / 715             56,163 / 44,520
==============  ==================  ==================  ====================  ==================

count_error stays 0 and power_mw moves by at most 0.03 %. The correction
ratio moves by 0.029, -0.032 and 0.008, each within a tenth of its margin
to the 0.5 to 2 window (0.043, 0.065 and 0.037). The moves change sign
from corner to corner, so they are numerical scatter rather than a bias.
At 1e-16 the ratio at tt moved by 0.043, a whole tenth of its margin, so
1e-17 was chosen. The three runs at 1e-17 save about 11.6 CPU-minutes,
and the free-running passes a little more.

1.10 CI of revision 49e2cdc
===========================

``.ci/run`` on a clean clone of revision 49e2cdc (empty HOME, 8 cores,
``signoff run -j 4``) ended SIGNOFF OPEN, with every planted fault caught,
and printed a CPU time of 144.4 minutes, children included, under the
budget of 150. The pump bench runs the reference spur and both loop decks
co-simulate pll_ctrl (Closed loop, section 1.6). The table below gives the
ngspice CPU time of each bench at each corner from the runner's records,
as ``tools/cputime.py`` sums them in that run. A corner of the osc and
pump benches holds both temperatures.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        22.7      19.2      26.9      68.8
divider     6.3       6.3       6.3       18.9
osc         3.2       2.2       4.7       10.0
pump        3.1       2.9       2.9       8.9
model       1.9       2.0       2.3       6.2
mismatch    0.8       0.8       0.9       2.6
==========  ========  ========  ========  ========

The benches took 115.3 CPU-minutes of ngspice. The planted faults took
10.0 (amp_swapped, the pump bench with its spur runs at every corner, 4.2
at tt, 1.5 at ss and 4.2 at ff), 6.7 (c1_low, model bench at every
corner) and the logic bench's own time (search_reversed). The rest, about
12 minutes, goes to the logic bench and its fault, Python, Icarus, xschem,
the tests and the installs. Against revision 95e38c8 the pump bench and
its fault add about 18 CPU-minutes, and the loop bench takes 5.8 fewer with
the co-simulation in it.

The slowest run is the in-lock run of the loop bench at ff, 12.6
CPU-minutes for 44,493 time points (17.0 ms a point), where revision
95e38c8 took 16.5 CPU-minutes for 63,360 points.

A second run of ``.ci/run``, on a clean clone of revision 6e6f2d9 whose
changes after 49e2cdc are docs and the wire-load table, gave the same
values.csv and the same time points in 128.4 CPU-minutes: 101.5 for the
benches (loop 61.7), 8.8 and 6.5 for the faults, and 11.0 ms a point in
the slowest run. The same work thus took 11 % less CPU time from one run
to the next on the same machine, so the budget is judged on the higher
figure. The budget is now held
with about 6 CPU-minutes to spare. The next levers are the free-running
pass, which could stop at the paired fb edge, and the planted fault of the
amplifier, whose spur runs cost as much as the clean bench's.

1.11 Fourth round: the flow, the logic cases and the settling deck
==================================================================

The flow bench runs the stock OpenROAD flow on pll_ctrl (Calibration and
lock logic, section 2) on one thread. Detailed routing takes about four
fifths of it, and its first iterations cost about 7 CPU-minutes each
whatever the count of violations they leave, so the routed flow costs
about 23 CPU-minutes. The logic was cut from 4,660 to 2,872 cells before
the flow went into CI (Calibration and lock logic, section 1.5), which
took the flow from 28.3 CPU-minutes to 22.7 (``flow/run.sh`` by hand on
revision 4199c51 with the settings of revision 1b1b0a5). The planted fault
of the SDC in ns stops at the placement gate of the flow bench, after 3.0
CPU-minutes, where it took 30.1 routed. The new cases of the logic bench
add about one CPU-minute to each of its two runs (the clean bench and its
planted fault).

The settling deck of the loop bench now runs at chgtol 1e-17, as the
in-lock run does, in place of 1e-18. The following table gives the loop
figures before, from the sign-off run of revision 49e2cdc (Closed loop,
section 1.6.2), and after, from ``signoff sim signoff/pll.toml loop
--corner CORNER`` on revision 4199c51 with the one change, and a tenth of
each figure's margin to its limit.

================  ===========  =================  =================  =================  ================
Figure            Limit        tt                 ss                 ff                 Tenth of margin
================  ===========  =================  =================  =================  ================
settled_ps        at most 10   1.148 / 1.198      2.850 / 2.850      1.147 / 1.169      0.72 to 0.89
freq_error_ppm    at most 100  0.575 / 0.853      6.283 / 5.528      0.020 / 0.028      9.4 to 10.0
correction_ratio  0.5 to 2     0.969 / 0.969      1.113 / 1.113      0.880 / 0.880      0.038 to 0.047
phase_step_pct    at most 20   1.91 / 1.92        2.02 / 2.03        3.16 / 3.22        1.68 to 1.81
freq_step_pct     at most 20   3.10 / 3.23        5.69 / 5.77        5.93 / 5.78        1.41 to 1.69
loop CPU (min)    none         22.7 / 17.5        19.2 / 15.0        26.9 / 21.7        none
================  ===========  =================  =================  =================  ================

Every figure moved by less than a tenth of its margin. The in-lock run is
unchanged, so count_error, correction_ratio and power_mw are equal. The
settling deck took 268 CPU-seconds and 59,619 time points at tt, where it
took 428 and 88,604 at 1e-18 on revision 8832466 (``signoff sim signoff/pll.toml loop --corner tt``), and the
loop bench saves about 14 CPU-minutes over the three corners. At ff the
frequency error of 0.028 ppm reads like a figure printed without its
prefix, so the loop bench lists ``freq_error_ppm`` in its ``as_printed``.

Two more levers were tried and dropped, each in ``signoff sim`` at the
three corners on revision 4199c51 with the one change:

* The spur runs of the pump bench at a largest step of 100 ps in place of
  50 ps. Every spur moved by 0.03 dB at most, but the bench took 3.1
  CPU-minutes a corner as before, because the pump's edges and not the
  largest step set the time points.
* The osc bench's band edges at a largest step of 4 ps in place of 2 ps.
  The bench took 6.1 CPU-minutes at the three corners in place of about
  10, but the band-edge points moved by up to 0.28 % (fmax at ss and
  -40 C, 8.9052 to 8.8849 GHz), over the 0.1 % that each point must hold,
  and fmax at tt and -40 C stepped from 8.906 to 9.118 GHz where a band's
  edge crossed 8 GHz.

1.12 CI of revision a746606
===========================

``.ci/run`` on a clean clone of revision a746606 (empty HOME, 8 cores,
``signoff run -j 4``) ended SIGNOFF PASS, with all four planted faults
caught, and printed a CPU time of 133.4 minutes, children included, under
the budget of 150. It took 45.2 minutes of wall time. The table below
gives the ngspice CPU time of each bench at each corner from the runner's
records, as ``tools/cputime.py`` sums them in that run.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        14.9      13.2      16.3      44.4
divider     3.8       3.5       3.7       11.0
osc         2.9       2.1       4.7       9.6
pump        3.2       3.0       3.2       9.4
model       1.8       2.0       1.8       5.6
mismatch    0.8       0.9       1.0       2.7
==========  ========  ========  ========  ========

The benches took 82.7 CPU-minutes of ngspice. The flow bench took 21.1
CPU-minutes and the logic bench 4.2, by their own counts. The planted
faults took 9.3 (amp_swapped), 5.3 (c1_low), 4.6 (search_reversed, the
logic bench) and 2.9 (sdc_period_ns, the flow bench up to its placement
gate). The rest, about 7 minutes, goes to Python, Icarus, xschem, the
tests and the installs.

The same decks ran faster a point than in the run of revision 49e2cdc
(the slowest, the in-lock run at ff, 10.8 ms a point for 44,493 points
against 17.0 ms), and the divider took 11.0 CPU-minutes with its decks
unchanged against 18.9. The CPU time of equal work thus moves by up to a
third from run to run on this machine. Added to the runs of revisions
6e6f2d9 and 49e2cdc (128.4 and 144.4 CPU-minutes), the changes of section
1.11 (about 14 CPU-minutes saved in the loop bench, about 25 added by the
flow bench, its fault and the logic cases) give about 139 to 155, so a
slow run can pass the budget of 150. The next levers are the free-running
pass of the in-lock run, which could stop at the paired fb edge (about 1
CPU-minute a corner), and the planted fault of the amplifier, whose spur
runs cost as much as the clean bench's (9.3 CPU-minutes).

The flow bench ran as the last of the spec items to start and was the
last to end, 21 minutes on one thread. Listed first in the configuration
it would start with the loop benches and shorten the wall time on 8
cores. That was not tried.

A second run of ``.ci/run``, on a clean clone of revision 950077c whose
changes after a746606 are docs only, ended SIGNOFF PASS with the same
figures and printed a CPU time of 153.9 minutes, over the budget of 150,
in 45.0 minutes of wall time. The ngspice benches took 103.0 CPU-minutes
(loop 57.3, divider 16.8, osc 9.8, pump 9.7, model 6.3, mismatch 3.0),
the flow bench 20.0 and the logic bench 5.5, and the faults 8.2
(amp_swapped), 6.1 (c1_low), 4.5 (search_reversed) and 3.0
(sdc_period_ns). The slowest deck, the in-lock run at ff, took 14.9 ms a
point against 10.8 in the first run. The budget is therefore not held in
every run, and ``signoff/pending`` lists it (ci_cpu_budget) until a
lever named above is taken.


1.13 CI of revision 1b78b67
===========================

Revision 1b78b67 adds the matched trim of the bias and calref, the ring's
lifted starved node and the mismatch bench's off-state leak and trim
figures. ``.ci/run`` on a clean clone (empty HOME, 8 cores, ``signoff run
-j 4``) ended SIGNOFF OPEN, with all four planted faults caught and only
the two rows of the pending list failing, and printed a CPU time of 144.6
minutes, children included, under the budget of 150. It took 46 minutes
of wall time. The table below gives the ngspice CPU time of each bench at
each corner, as ``tools/cputime.py`` sums them in that run.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        15.4      14.0      19.5      48.9
divider     3.7       4.0       4.6       12.4
osc         3.0       2.4       4.7       10.0
mismatch    3.1       2.7       2.7       8.5
pump        3.1       2.5       2.2       7.8
model       1.5       1.9       2.6       6.0
==========  ========  ========  ========  ========

The benches took 93.6 CPU-minutes of ngspice, the flow bench 20.0 and the
logic bench 4.9 by their own counts, and the planted faults 8.8
(amp_swapped) and 6.0 (c1_low) of ngspice. The slowest deck, the in-lock
run at ff, took 12.7 ms a point. A run of the same circuits that was
stopped in its faults (the logic bench's listed misses were not yet
updated) read 74.9 CPU-minutes for the same benches, with the in-lock run
at ff at 9.7 ms a point, so the spread of the same work between runs
stands. The row ci_cpu_budget has left the pending list, because this run
is under the budget, but a run as slow as that of revision 950077c would
pass it.

The mismatch bench grew from about 0.9 to about 2.8 CPU-minutes a corner.
In that run the two off-state decks took 74 to 91 CPU-seconds a corner
with their nominal solutions, the calref taps about 11 and the pump points
at the codes that calibration picked 1 to 15. Each
off-state seed is reset and solved afresh from the nominal solution at
0.35 V, because a seed solved from the previous seed's point could stay
in gmin stepping for minutes (Design failures met, section 1.2), and the
reset costs about a second a seed. A finer off-state sweep, 0.2 to 0.5 V
in steps of 10 mV without the reset, took 110 and 46 CPU-seconds at ss
and stalled on one seed at tt. The model's calibrations on the two extreme seeds add about 40
Python CPU-seconds a corner, which ``tools/cputime.py`` does not count.
The spur deck on the worst seed, at about 2 CPU-minutes a run unmerged,
is left out (signoff/pending, mismatch_spur_offsets).

One lever was tried and dropped. The global router's layer adjustment in
the flow, which the asap7 platform sets at 0.25, was raised to 0.5 and to
0.7 by a flow script, to leave the detailed router less to repair. The
first detailed-routing iteration took 7.1 and 7.5 CPU-minutes with 773
and 814 violations, against 6.0 and 685 in the sign-off run of revision
950077c (``flow/run.sh`` by hand on revision 13e9d3b, with two other runs
on the machine), and both runs were stopped there.


1.14 Fifth round: the in-lock start, the band search and the settling step
===========================================================================

The levers of this round were measured against the run folders of a
``.ci/run`` on a clean clone of revision 2f9b9bc, which was stopped during
the flow bench after every ngspice bench had ended. Its ngspice benches
took 113.5 CPU-minutes by ``tools/cputime.py`` (loop 58.4, divider 17.1,
mismatch 11.9, osc 10.8, pump 8.5, model 6.9), against 93.6 for the same
circuits in the run of section 1.13, which is the spread between runs
noted there. Each lever was run at each corner with the one change, on
the header, merged netlist and block figures (band, trim code, lock
voltage, Icp, inbuf and divider delays) of that run's loop folder. The
loop decks were run by hand through the loop bench's own functions
(``free_run_edges``, ``in_lock_run``, ``run_with_logic`` and the figure
functions of ``benches/loop.py``) of the revision that carries the change,
and their figures were read by the same functions from the baseline's
records. A second run of the baseline's settling deck at ff gave the same
63,490 time points and Newton iterations, and figures within 0.0007 of
the first.

Because the CPU time of a deck moved by up to a third with the load in
these runs as well, the saving below is taken from the time points (or
the Newton iterations, where those fell less) at the baseline's CPU time
a point. The measured CPU time is given after the table.

1.14.1 Levers kept
------------------

The following table gives the levers kept and the CPU time they save over
the three corners.

=====================================  ==========  =================================  ============
Lever                                  Bench       Time points, tt / ss / ff          Saving
                                                   before and after                   (CPU-min)
=====================================  ==========  =================================  ============
Write at 2.2 ns and a pass one of      loop        free run 7,263 / 5,721 / 7,802     4.3
5 ns (6.2 ns and 10 ns as fallback)                to 4,667 / 3,558 / 4,385;
                                                   in-lock 39,945 / 30,259 / 44,394
                                                   to 37,469 / 28,099 / 41,903
Band search at a largest step of       loop        25,251 / 19,045 / 42,157           1.0
2 ps in place of 1 ps                              to 12,656 / 9,553 / 21,109
Settling deck at a largest step of     loop        59,376 / 54,157 / 63,490           2.4
100 ps in place of 40 ps                           to 47,822 / 42,798 / 52,367
Ring decks at a largest step of 2 ps   model       78,737 / 77,967 / 77,907           1.4, and 1.4
in place of 1 ps                                   to 39,279 / 39,179 / 39,139        more under
                                                                                      c1_low
=====================================  ==========  =================================  ============

The free-running passes at tt and ss were run with a pass one of 6 ns and
the one at ff with the 5 ns that the bench now uses, so the saving at tt
and ss is somewhat larger than their points show. Measured, the free runs
took 84.4, 79.8 and 78.5 CPU-s against 126.6, 103.4 and 135.1, and the
in-lock runs 629.8, 485.0 and 631.4 against 609.4, 487.6 and 692.4, so the
measured saving of the first lever is 2.8 CPU-minutes. The band search
took 14.3, 10.7 and 29.5 CPU-s against 29.8, 31.0 and 59.2. The settling
deck at ff was run at both steps side by side and took 268.0 CPU-s at
100 ps against 325.7 at 40 ps (17.7 % less, with 11.4 % fewer Newton
iterations). At tt and ss it took 13.2 and 14.6 % fewer iterations
(290.1 and 185.3 CPU-s against 306.7 and 280.7).

The write at 2.2 ns takes the divider's first fb edge, about one fb period
after the start (3.996, 3.737 and 3.970 ns), where the write at 6.2 ns took
the second (8.001, 7.745 and 7.975 ns). pfd_en rises 1.4 to 1.7 ns ahead
of it in both, and the in-lock run keeps its ten reference cycles on
transistors. A shorter prelude was tried and dropped twice (sections 1.3
and 1.7), once because it was checked at tt alone, and once because the
divider gave one fb edge in 6 ns at ss, where the bench then needed two.
Since the co-simulated write the bench needs one, and the 5 ns pass one
holds it at every corner.

The band search only ranks bands, and at 2 ps it chose the same band and
tried the same bands at every corner (18, 5 and 49), with frequencies
0.03 to 0.07 % below those at 1 ps. Every comparison of the search had
24 MHz or more to spare, against a move of at most 6 MHz. The lock band's
tuning curve, from which the lock voltage and the ring of the settling
deck are read, stays at 1 ps.

Between pump pulses the settling deck's step sat at its limit for nine
tenths of the run time (tt, baseline). The ring there is the XSPICE d_osc,
which integrates its phase at the analog time points, and the logic sees
an edge up to one step late, which only the write of pfd_en reads. At
100 ps pfd_en rose 998 ps ahead of the first paired reference edge at
every corner, against 998 to 999 ps at 40 ps.

The model bench's ring decks (the tuning curves of three bands and the
two end bands at vdd/2) took 27.4, 32.1 and 28.2 CPU-s against 53.4, 60.0
and 60.7, and the whole bench 1.9, 1.9 and 1.8 ngspice CPU-minutes against
2.3, 2.3 and 2.4 (``signoff sim signoff/pll.toml model --corner CORNER`` on
revision 629613c). The planted fault c1_low runs the model bench at every
corner, so it saves as much again. The loop bench keeps 1 ps for its own
curve, which sets the lock voltage that the in-lock run starts from.

1.14.2 Figures before and after
-------------------------------

The following table gives the loop figures before (baseline) and after
each kept lever, with a tenth of each figure's margin to its limit. The
in-lock figures are from the write at 2.2 ns, and the settling figures
from the step of 100 ps. The search changes no figure, since it chose the
same band. The model agreement before was recomputed by the same
functions from the baseline's settling records, with the divider delay
as the deck carries it (four digits), so it differs from the baseline's
printed figure by up to 0.0004.

================  =========  ===================  ===================  ===================  ==================
Figure            Limit      tt                   ss                   ff                   Tenth of margin,
                             before / after       before / after       before / after       tt / ss / ff
================  =========  ===================  ===================  ===================  ==================
count_error       0          0 / 0                0 / 0                0 / 0                none
correction_ratio  0.5 to 2   0.9474 / 0.9452      1.0821 / 1.0864      0.8773 / 0.8786      0.045 / 0.058 /
                                                                                            0.038
power_mw          12 (tt)    1.1788 / 1.1787      0.8503 / 0.8502      1.7628 / 1.7628      1.08 (tt)
settled_ps        10         0.832 / 0.774        2.396 / 2.365        1.242 / 1.199        0.92 / 0.76 / 0.88
freq_error_ppm    100        0.697 / 0.747        4.885 / 4.719        0.023 / 0.001        9.9 / 9.5 / 10.0
phase_step_pct    20         2.263 / 2.108        2.301 / 2.379        3.211 / 2.877        1.77 / 1.77 / 1.68
freq_step_pct     20         2.707 / 2.478        6.047 / 5.928        5.802 / 5.025        1.73 / 1.40 / 1.42
================  =========  ===================  ===================  ===================  ==================

Every figure moved by less than a tenth of its margin. The largest moves
are those of the model agreement at ff, 0.33 on the phase step and 0.78
on the frequency step, and both now read lower.

The whole loop bench with every kept lever (``signoff sim
signoff/pll.toml loop --corner tt`` on revision 629613c) chose band 18
and trim code 12 as before and read settled_ps 0.774, freq_error_ppm
0.747, count_error 0, correction_ratio 0.9469, power_mw 1.1787,
phase_step_pct 2.109 and freq_step_pct 2.478. It took 16.7 ngspice
CPU-minutes against 19.7 in the baseline, with 4,000 time points in
pass one, 36,840 in the in-lock run and 47,822 in the settling deck.
The in-lock run's correction_ratio differs by 0.0017 from the run by hand
above, whose pass one lasted 6 ns and whose inbuf delay was taken from
the baseline's deck. The same run at ss chose band 5 and code 10 as before
and gave every figure of the runs by hand to the digits printed above
(correction_ratio 1.0864, settled_ps 2.365), in 15.3 ngspice CPU-minutes
against 16.1, with 3,048 time points in pass one. Its in-lock run took
18.8 ms a point against 16.1 in the baseline, so the machine was busier.
At ff it chose band 49 and code 14 as before and read settled_ps 1.198,
freq_error_ppm 0.002, count_error 0, correction_ratio 0.8786, power_mw
1.7628, phase_step_pct 2.877 and freq_step_pct 5.025, in 20.1 ngspice
CPU-minutes against 22.6. Every row of the loop bench was met at the
three corners. The three runs took 52.1 CPU-minutes against 58.4.

The following table gives the model figures before (baseline) and after
(``signoff sim signoff/pll.toml model --corner CORNER`` on revision
629613c), with a tenth of each figure's margin.

==============  ===========  ===================  ===================  ===================  ====================
Figure          Limit        tt                   ss                   ff                   Tenth of margin,
                             before / after       before / after       before / after       tt / ss / ff
==============  ===========  ===================  ===================  ===================  ====================
lock_us         at most 2    1.264 / 1.28         1.356 / 1.356        1.176 / 1.18         0.074 / 0.064 / 0.082
bw_mhz          7 to 13      10.471 / 10.467      11.292 / 11.283      10.103 / 10.088      0.25 / 0.17 / 0.29
pm_deg          at least 50  57.841 / 57.843      55.103 / 55.118      55.614 / 55.612      0.78 / 0.51 / 0.56
jitter_ps       at most 5    1.143 / 1.093        2.337 / 2.301        0.619 / 0.621        0.39 / 0.27 / 0.44
vctrl_v         0.2 to 0.5   0.3274 / 0.3282      0.2888 / 0.2898      0.3884 / 0.3887      0.013 / 0.009 /
                                                                                            0.011
==============  ===========  ===================  ===================  ===================  ====================

Every figure moved by less than a tenth of its margin. At tt band 0 read
12.161 GHz at vdd/2 in place of 12.176, and the band that the end bands
predict nearest N = 24 became 12 in place of 13, so a different band was
measured. The lock time at tt moved by four steps of the model's lock
detector (0.004 us) and the jitter estimate by 4 %.

1.14.3 Levers dropped and not tried
-----------------------------------

Four more levers were tried and dropped:

* Pass one of the in-lock run at chgtol 1e-16, the in-lock run itself
  unchanged (the baseline's free-run deck at tt with the one change, by
  hand). It took 4,132 time points and 85.9 CPU-s against 7,263 and 126.6,
  but the paired fb edge moved from 8.0010 to 8.0097 ns, so the reference
  would lead fb by 11 ps in place of the 20 ps that the in-lock run is
  built on.
* The divider sweep at a largest step of 8 ps. It stopped at 0.97 ns with
  "timestep too small" at the ring stand-in's inverter (``signoff sim
  signoff/pll.toml divider --corner tt`` on revision 2f9b9bc with the one
  change). At 6 ps the counts held (0 and 0) and the sweep took 136,620
  Newton iterations against 164,984 (17 % fewer) and 320 CPU-s against
  354, but divider_delay_ps rose from 86.18 to 86.69 ps. Kept at 4 ps,
  because the delay would move a further 0.5 ps, the margin of 6 ps against
  the failure at 8 ps was not shown at ss and ff, and a delay deck of the
  loop and model benches kept at 4 ps would no longer match the divider
  bench's figure.
* The end of the in-lock run. The charge of the last paired cycle is read
  up to a quarter period after its fb edge, and the run ends half a period
  after the last reference edge. Cut at a quarter period and 0.25 ns after
  it, the baseline's records give the same count_error and
  correction_ratio, power_mw 0.01 to 0.02 % higher and 1.3 to 1.5 % fewer
  time points, about 0.4 CPU-minutes at the three corners. Not kept, because a
  lag of fb beyond 0.25 ns at the last edge would then stop the bench on
  the charge window.
* The operating point of pass one handed to pass two. The operating point
  of the in-lock deck took 4.1 CPU-s at tt (the baseline's free-run deck
  run to 2 ps), so there is little to save.

The following were looked at and not tried:

* The tests. The 521 tests took 47.5 CPU-s (``pytest --durations`` on
  revision 2f9b9bc), the longest 2.1 s, and none runs a bench deck.
* Flow stages that the flow bench does not read. Density fill and the GDS
  merge took 14 CPU-s in the flow of the run of revision 950077c, where
  detailed routing took 14.5 CPU-minutes in two iterations of about 6.
* The planted faults. The runner runs the bench of the row that a fault
  breaks at every corner of that row, and cp_mismatch and phase_margin hold
  at every corner, so amp_swapped runs the whole pump bench with its spur
  runs and c1_low the whole model bench. No cheaper bench reads a row that
  either fault breaks, so only the cost of those benches can be cut, which
  the ring decks above do for c1_low.
* A shorter first spur run of the pump bench, which would count in the
  clean bench and under amp_swapped. The pump datasheet records a net
  charge a cycle that swings with a period of about 30 ns within the ten
  cycles of a run, so a shorter first run would set the offset of the
  second from another point of that swing.

1.14.4 Outcome
--------------

The kept levers save about 10.5 CPU-minutes of a run of ``.ci/run``: 4.3
on the in-lock start, 1.0 on the band search, 2.4 on the settling step and
1.4 on the model's ring decks, and 1.4 more under c1_low. That falls short
of the 15 aimed at. Against the 144.6 CPU-minutes of revision 1b78b67 it
gives about 134, before the main job's settling deck (5 to 15
CPU-minutes) is added, so a slow run can still exceed the budget of 150.
``.ci/run`` was not run on this revision.

1.15 Release run of revision 14907c7
====================================

The release run, ``signoff run -j 4 signoff/pll.toml --release`` on a
clean clone of revision 14907c7 (8 cores, nothing else heavy on the
machine), took 41.2 minutes of wall time and 133.7 CPU-minutes, children
included (``/usr/bin/time``). The spec check took 33 minutes. The table
below gives the ngspice CPU time of each bench at each corner, as
``tools/cputime.py`` sums them in that run.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        12.3      10.2      14.1      36.6
pump        4.1       4.0       4.1       12.2
mismatch    4.5       3.9       3.4       11.8
divider     3.5       3.7       3.5       10.7
osc         2.9       2.2       4.8       9.9
model       1.5       1.4       1.5       4.4
==========  ========  ========  ========  ========

The benches took 85.5 CPU-minutes of ngspice, against 93.6 in the run of
revision 1b78b67 (section 1.13). The loop bench fell from 48.9 to 36.6
with the levers of section 1.14, and the slowest deck, the in-lock run at
ff, took 10.6 ms a point. The pump bench rose from 7.8 to 12.2 and the
mismatch bench from 8.5 to 11.8. The pump bench now holds calref and its
settling decks, which took about 20 CPU-seconds in a run of their own
(Calibration reference, section 3.2); the rest of the rise was not traced.
The planted faults took 8.0 (amp_swapped) and 6.0 (c1_low) of ngspice.
``.ci/run`` adds to this the two commands of the README's quick start,
``make test`` (about 1.3 CPU-minutes with the example deck) and
``make lock`` (about 5 to 6 CPU-minutes at tt).

``.ci/run`` on a clean clone of revision 87b178c, which adds the spur
deck's rshunt to revision 14907c7, ended SIGNOFF OPEN with all four
planted faults caught and only the two rows of the pending list failing.
It took 46 minutes of wall time on 8 cores and printed a CPU time of
143.8 minutes, children included, under the budget of 150. ``make lock``
took 268 CPU-seconds, of which the settling deck took 171. Its ngspice
CPU time by bench is given below.

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        13.0      11.6      16.8      41.3
divider     5.0       5.1       4.9       15.0
pump        4.3       3.8       4.1       12.2
mismatch    4.3       3.8       3.4       11.5
osc         2.8       2.0       4.5       9.3
model       1.4       1.4       1.5       4.4
==========  ========  ========  ========  ========

The same benches took 93.7 CPU-minutes here against 85.5 in the release
run, with the divider at 15.0 against 10.7 and the loop at 41.3 against
36.6 on the same decks, and amp_swapped took 6.5 against 8.0. The margin
to the budget is 6.2 CPU-minutes, inside the spread between runs of the
same work, so a slow run can still exceed it.

A second ``.ci/run``, on a clean clone of revision 58238c3, which changes
only documents, also ended SIGNOFF OPEN with all four planted faults
caught, but printed 160.3 CPU-minutes, over the budget of 150. Its
benches took 103.2 CPU-minutes of ngspice against 93.7, and the in-lock
run at ff took 13.5 ms a point against 10.6 for the same 42643 points.
The budget is therefore not held on every run, and stands as
ci_cpu_budget in the pending list.

1.16 Osc bench decks and temperature ends
=========================================

The osc bench runs the committed deck ``benches/decks/osc_band.sp``, one
ring band at a list of control voltages. For each run ``benches/osc.py``
writes ``osc_band.inc`` beside a copy of the deck in the band's own folder
(``osc_bN``). The include holds the corner header, the merged netlists and
the settings as ``.param`` lines: the band, the control voltage and stop
time of each point, the time step and the number of skipped periods. The
deck measures ring_span with ``.meas``, from the eleventh rising edge of p1
at vdd / 2 to the last one. The bench divides the periods it counts in the
written data by that span, and a span that differs from the counted
periods by more than half a period fails the point. The deck holds no path
of the machine, and ``make deck-osc`` writes its include for a run by hand
(README, section 3.4).

The coarse pass adds band 0 at 0.5 V and band 63 at 0.2 V as second points
of its band 0 and band 63 runs, and the bench prints them as top_edge_ghz
and bottom_edge_ghz (rows osc_top_edge and osc_bottom_edge). The point at
0.2 V runs 1.25 times as long as the point at 0.35 V, because band 63 is 6
to 8 % slower there. The pass keeps its four runs, so the edges add two
points at each temperature and no run.

The following table gives the figures of ``signoff sim signoff/pll.toml osc
--corner tt`` on the schematic before (revision efef51c) and after
(revision 93ef948) the change.

========================  ==============  ==========  ==========
Figure                    Limit           Before      After
========================  ==============  ==========  ==========
fmin_ghz, -40 C           at most 6       5.2714      5.2714
fmin_ghz, 125 C           at most 6       5.2367      5.2367
fmax_ghz, -40 C           at least 8      8.3853      8.3853
fmax_ghz, 125 C           at least 8      7.2412      7.2412
overlap_pct, -40 C        at least 3      10.970      10.970
overlap_pct, 125 C        at least 3      11.385      11.384
top_edge_ghz, -40 C       at least 8.8    none        8.3863
top_edge_ghz, 125 C       at least 8.8    none        7.2394
bottom_edge_ghz, -40 C    at most 5.7     none        2.9614
bottom_edge_ghz, 125 C    at most 5.7     none        2.5474
========================  ==============  ==========  ==========

Only overlap_pct at 125 C moved, by one in the last printed digit. The
deck reads ring_span at vdd / 2 (0.35 V), where the previous bench read
the edges of p1 at the middle of its swing (0.336 to 0.346 V in the
points at 125 C). Read both ways from the same written data of the after
run, each band edge differs by at most 5.4 ppm, and the overlap is
11.3853 % at the middle of the swing against 11.3843 % at vdd / 2. The top
edge at -40 C reads 8.3863 GHz in the coarse run against 8.3853 GHz for
band 0 at 0.5 V in the band walk, because the two runs stop at different
times and so average different periods.

The after run took 48.6 s of wall time and 82.8 CPU-seconds (user and
system, children included, ``/usr/bin/time``), against 41.4 s and 69.0
CPU-seconds before. Both ran the two temperatures in parallel while other
benches shared the machine. Summed from the runs' ``cpu.txt``, ngspice
took 80.6 CPU-seconds in 39 runs against 67.0 in the same 39 runs. Of the
difference, the point at 0.2 V in band 63 took 2.7 to 3.6 CPU-seconds at
each temperature, and the point at 0.5 V in band 0 took 0.8 at -40 C and
3.1 at 125 C, where band 0's first run is too short at both revisions and
is run again at twice the length with both points. The remaining 3.4
CPU-seconds are spread over runs that are the same at both revisions, and
were not traced.

``make osc-ends`` runs the osc bench at tt, ss and ff, each run at -40 and
125 C, and tabulates the figures from each run's ``values.csv`` in
``build/osc-ends/table.txt``. A figure that no run gave is shown as
missing, and the target then fails. On revision 93ef948 it took 155 s of
wall time and 276 CPU-seconds. The following table gives its figures on
the schematic, with the temperature end that binds each.

================  ============  ======  ==========  ==========  ========
Figure            Limit         Corner  -40 C       125 C       Binds
================  ============  ======  ==========  ==========  ========
fmin_ghz          at most 6     tt      5.2714      5.2367      -40 C
fmin_ghz          at most 6     ss      5.3653      4.7009      -40 C
fmin_ghz          at most 6     ff      5.3238      5.2893      -40 C
fmax_ghz          at least 8    tt      8.3853      7.2412      125 C
fmax_ghz          at least 8    ss      6.1718      5.4277      125 C
fmax_ghz          at least 8    ff      9.0160      8.9988      125 C
overlap_pct       at least 3    tt      10.970      11.384      -40 C
overlap_pct       at least 3    ss      missing     missing     none
overlap_pct       at least 3    ff      11.360      11.483      -40 C
top_edge_ghz      at least 8.8  tt      8.3863      7.2394      125 C
top_edge_ghz      at least 8.8  ss      6.1706      5.4271      125 C
top_edge_ghz      at least 8.8  ff      11.0669     9.4310      125 C
bottom_edge_ghz   at most 5.7   tt      2.9614      2.5474      -40 C
bottom_edge_ghz   at most 5.7   ss      1.8279      1.6025      -40 C
bottom_edge_ghz   at most 5.7   ff      4.7538      4.0287      -40 C
================  ============  ======  ==========  ==========  ========

The top edge binds at ss and 125 C, where it reads 5.4271 GHz against 8.8,
and it is missed at tt and ss at both ends. The bottom edge binds at ff and
-40 C at 4.7538 GHz and is met at every corner. At ss no adjacent band pair
reaches into 6-8 GHz at either end, so the bench leaves overlap_pct out and
its row reads as not measured. The bench of revision efef51c stops with an
error in that case and prints no figure, and it was not run at ss here.
fmax_ghz is missed at tt and 125 C and at ss,
as before the change. The misses follow from the ring with the per-fin device
load (6-8 GHz Transmit-Clock PLL: Architecture, section 14.5), whose
circuit this change leaves as it was.

The ring redesigned on the per-fin device load meets every one of these
figures. Its ``make osc-ends`` table, on revision 9d46f6e, is in Ring
oscillator and output buffer, section 1.4. From that revision the driver
counts the rises at vdd / 2, as the deck reads its span, because a run
that stopped on a rise between the two levels had failed the point
(Design failures met, section 1.1).

1.17 CI on the ring of the per-fin load
=======================================

``.ci/run`` on a clean clone of revision d73d330 (empty HOME, 8 cores,
``signoff run -j 4``) ended SIGNOFF OPEN with every planted fault caught.
Before any other run it timed the reference deck
(``benches/decks/reference_speed.sp``) at 0.560 ms a point, 10,008 points
in 5.6 CPU-seconds, and at its end it printed a CPU time of 83.7 minutes,
children included, in 31 minutes of wall time. The table below gives the
ngspice CPU time of each bench at each corner, as ``tools/cputime.py``
sums them in that run. A corner of the osc and pump benches holds both
temperatures.

==========  ========  ========  ========  ========  ================
Bench       tt (min)  ss (min)  ff (min)  All       Revision 49e2cdc
==========  ========  ========  ========  ========  ================
loop        7.9       6.3       9.2       23.4      68.8
divider     2.7       2.4       2.6       7.7       18.9
osc         1.5       1.1       2.9       5.5       10.0
pump        2.4       2.6       2.7       7.7       8.9
mismatch    2.7       2.2       2.3       7.2       2.6
model       1.2       1.0       1.5       3.7       6.2
==========  ========  ========  ========  ========  ================

The benches took 55.1 CPU-minutes of ngspice, against 115.3 in the run of
revision 49e2cdc (section 1.10). The planted faults took 4.6 (amp_swapped)
and 2.5 (c1_low) CPU-minutes of ngspice, and the logic and flow benches
and their faults, Python, Icarus, xschem, the tests and the installs took
the rest. The slowest deck is the in-lock run at ff, 4.5 CPU-minutes for
36,448 time points (7.4 ms a point), where revision 49e2cdc took 12.6
CPU-minutes for 44,493 points (17.0 ms a point).

Most of the saving is in the ring. Its three stages now hold 42
transistors, where the 63 band units of each former stage held 207, and a
transistor's evaluation sets the cost of a time step (Notes on the kit,
the simulator and sign-off, section 3). The loop bench's in-lock run holds every block on
transistors, so it gained most. The mismatch bench rose because its trim
part, which stopped early on the stale ring table before the parameter
sets were renewed, ran in full. The divider bench fell from 18.9 to 7.7
CPU-minutes over the revisions since 49e2cdc, and the cause was not
traced.

The earlier runs of 143.8 and 160.3 CPU-minutes (section 1.15) printed no
reference speed, so the two machines cannot be compared figure for
figure. At the 115 CPU-minutes that ran in 60 minutes on 2 cores (Notes on
the kit, the simulator and sign-off, section 4), 83.7 CPU-minutes would take about 45 minutes there,
an estimate that was not run.

A second run of ``.ci/run``, on a clean clone of revision 3611264, whose
changes after d73d330 are documents and the pending list, gave the same
values.csv and ended SIGNOFF OPEN with every planted fault caught. It
timed the reference deck at 0.461 ms a point and printed 73.4
CPU-minutes, in 23 minutes of wall time. The two runs' CPU times stand
in about the ratio of their reference speeds (83.7 / 0.560 against
73.4 / 0.461 CPU-minutes a millisecond a point, 149 and 159).

1.18 CI with the ring on its regulator
======================================

``.ci/run`` on a clean clone of revision 1db3348 (empty HOME, 8 cores),
with the ring on its regulated supply and the supply bench added, ended
SIGNOFF OPEN with every planted fault caught. It printed 92.1 CPU-minutes,
children included, with the reference deck at 0.461 ms a point, and took
27 minutes of wall time. The ngspice CPU time of each bench is given
below (CPU-minutes; a corner of the osc, pump and supply benches holds
both temperatures).

==========  ========  ========  ========  ========
Bench       tt (min)  ss (min)  ff (min)  All
==========  ========  ========  ========  ========
loop        6.0       4.8       7.4       18.3
supply      5.1       4.9       4.5       14.5
pump        2.4       2.7       2.2       7.3
divider     2.3       2.3       2.5       7.1
mismatch    2.3       2.0       2.2       6.5
osc         2.0       1.6       2.7       6.3
model       1.1       1.0       1.1       3.2
==========  ========  ========  ========  ========

The benches took 63.2 CPU-minutes of ngspice. The supply bench is the
new part, at 14.5. The loop bench fell from 23.4 to 18.3 CPU-minutes, and
the cause was not traced. The two sign-off runs before it on this ring stopped on benches
that failed to start (Design failures met, section 1.11) and printed 88.8
and 91.4 CPU-minutes. At the 115 CPU-minutes that ran in 60 minutes on 2
cores (Notes on the kit, the simulator and sign-off, section 4), 92.1
would take about 48 minutes there, an estimate that was not run.

A second run of ``.ci/run``, on a clean clone of revision 49c687b, whose
changes after 1db3348 are documents, plots and the pending list, gave the
same values.csv and ended SIGNOFF OPEN with every planted fault caught. It
timed the reference deck at 0.528 ms a point and printed 99.4
CPU-minutes, in 27 minutes of wall time.

A third run, on a clean clone of revision eed06f2 (the corner header
moved into spicerun and the supply bench's stand-in option removed), gave
the same values.csv and ended SIGNOFF OPEN with every planted fault
caught, in 99.6 CPU-minutes at 0.501 ms a point and 34 minutes of wall
time.

1.19 CI with the in-lock run's new start
========================================

``.ci/run`` on a clean clone of revision 642f321 (empty HOME, 8 cores),
whose in-lock run starts with the regulator carrying the ring and adds
the ring-supply runs (a forced-vddr ring run and the regulator's operating
point, a few CPU-seconds a corner), ended SIGNOFF OPEN with every planted
fault caught and only cp_leak_offsets and trim_cal_fail failing, both
pending. It printed 93.4 CPU-minutes, children included, at 0.472 ms a
point of the reference deck, in 29 minutes of wall time. The benches took
64.8 CPU-minutes of ngspice, the loop bench 19.4 (8.4 at ff, 4.9 at ss and
6.2 at tt) against 18.3 in run D, and the slowest deck is the in-lock run
at ff, 4.5 CPU-minutes for 34,569 time points (7.8 ms a point). The
loop figures in values.csv equal those of run L (Closed loop, section 1.6.2).

1.20 CI with the in-lock run on its committed deck
==================================================

``.ci/run`` on a clean clone of revision c7f1f6b (empty HOME, 8 cores),
whose loop bench runs its transistor runs on ``benches/decks/pll_lock.sp``
and its ring-supply runs on the supply bench's decks, ended SIGNOFF OPEN
with every planted fault caught and only cp_leak_offsets and
trim_cal_fail failing, both pending. It printed 83.3 CPU-minutes,
children included, at 0.480 ms a point of the reference deck, in 27
minutes of wall time. The benches took 57.4 CPU-minutes of ngspice, the
loop bench 17.0 (6.8 at ff, 4.6 at ss and 5.6 at tt), and the slowest deck
is the in-lock run at ff, 3.4 CPU-minutes for 34,536 time points (5.8 ms a
point). The deck's elements now stand in another order, and the in-lock
figures moved within the solver's tolerance against section 1.19
(correction ratio 0.718 against 0.730 at tt, power unchanged); the
datasheet's run L is this run.
