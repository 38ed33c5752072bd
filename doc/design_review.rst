.. --------------------------------------------------------------------------
.. design_review.rst   Review findings and what covers them
.. --------------------------------------------------------------------------

====================
1. Design review
====================

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete
cases by reading and arithmetic and ran no circuit. A second review of the
same kind followed (section 1.2). The first loop's leaves and the plan's
changes were reviewed next (section 1.3), and then the whole loop with its
logic and model (section 1.4). Every finding was fixed in the plan. The
last column names the test or run that covers it, and says plainly where a
finding is not mended or its test does not exist. Open items are also rows
of signoff/pending. "Run S" below is the sign-off run of ``.ci/run`` on a
clean clone of revision 1b78b67 (schematic netlists).

1.1 First review
================

The first review found nine faults, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vmid was a bias current through a resistor, so it moved from 0.27 V
       (ff) to 0.46 V (ss). A coarse search then locked at 0.55 V (ss) or
       0.18 V (ff), outside the pump's headroom, and no row read the lock
       voltage.
     - high
     - vmid is vdd/2 through a transistor follower and only vhi - vlo
       comes from I x R. The search uses W = 256, six steps and a
       neighbour compare. Row lock_control_voltage reads the lock point.
     - Model bench at every corner and N (row lock_control_voltage,
       0.289 to 0.388 V over every N and corner in ``make model-params``
       on the leaves of revision 1b78b67). Logic bench search cases at
       every N and parameter set.
   * - 2
     - A resistor string fed by 6.25 uA put 56 kOhm behind vmid, so the
       filter settled with a time constant of 0.66 to 1.02 us against a
       256 ns window. The search ended 1 to 5 bands fast and trim read dC
       about 20 % low.
     - high
     - calref drives the filter through a transistor follower that
       settles in under 0.15 us, and a settle-wait register (256 cycles)
       follows every tap change.
     - Pump bench at every corner (own row calref_settling, at most
       150 ns): vctrl within 1 mV of the tap from either rail and at both
       far-tap switches. A second calibration gate ties the C1 node to
       vcal, so C1 no longer charges through R: 73.2, 105.9 and 48.7 ns at
       tt, ss and ff, 126.5 ns at ss and -40 C (revision d06fba8,
       schematic; 319.9, 472.4 and 200.2 ns with the one gate). The
       256-cycle settle wait follows every tap change. The model carries
       both gates behind calref's output resistance, and the logic bench
       cases "settle from ground" and "settle from rail" calibrate to the
       model's band and code.
   * - 3
     - delvtrand draws 15 mV for each instance whatever its fins. Pump
       bits drawn as single devices gave a mismatch sigma of 24 to 42 %
       against the 15 % row.
     - high
     - UP, DN and both replica groups are at least 32 unit instances of
       at most 4 fins. Trim moves the master current, so every unit stays
       active. The amplifier pair is built from units.
     - Mismatch bench, 30 seeds at every corner at TRIM_MIN and
       TRIM_MAX (section 1.3, finding 11).
   * - 4
     - Once vout passes the off source's gate bias the drain acts as the
       source and the pump leaks. At ss, 0.5 V leaked 1.2 % of Icp, about
       -38.7 dBc of spur and 47 ps of static offset.
     - high
     - vbp is kept above 0.45 V and vbn below 0.25 V, and calibration
       holds the lock point in 0.27 to 0.43 V.
     - The pump datasheet section records vbn, vbp and the off leak at
       0.2 and 0.5 V. Own row cp_leak holds the leak within 0.1 % at every
       corner (0.0973 % at ss 125 C), the loop bench's settling deck ends
       2.40 ps from lock at ss (row lock), and the pump bench's spur runs
       at 0.2, 0.35 and 0.5 V read -44.89 dBc at worst (row ref_spur, ff
       125 C), all in run S.
   * - 5
     - Each bank bit's switch net carried a fixed 0.15 fF, so the LSB
       switched 46 % of its weight and the overlap at one step fell to
       0.9 % against 3 %.
     - medium
     - Bit k of the bank is 2^k repeated unit cells, each with its own
       capacitor, switch and nets.
     - osc_stage is built this way. The osc bench prints overlap_pct at
       every corner and both temperatures.
   * - 6
     - The ring spread over corners was underestimated. With caps at 0.8
       the fast corner runs at 1.74 times typical, so N = 24 and 25 had no
       band.
     - high
     - A 6-bit bank spanning 1:4 at the typical corner.
     - osc bench rows osc_low_edge and osc_high_edge.
   * - 7
     - Trim measures the 0.30 to 0.40 V chord but the loop locks wherever
       the band lands. A square-law starving device gives a local slope of
       0.33 to 1.67 times the chord, so fc spans 3.7 to 14.6 MHz.
     - high
     - A degenerated starving device keeps the local gain within 10 % of
       the chord over 0.27 to 0.43 V. Bandwidth and margin are computed
       at the lock point.
     - The osc datasheet section records the local gain against the
       chord (``python3 benches/osc.py --corner tt --bands 21``). A PMOS
       on the starved node lifts the low end, and band 21 at tt keeps
       0.94 to 1.01 of the chord. At ss the gain at 0.43 V is 0.84 of
       the chord, which stands as the own row osc_gain_flatness in the
       pending list. The model bench computes
       bandwidth and margin at the lock point of every N (rows bandwidth
       and phase_margin), so the loop rows read the local gain.
   * - 8
     - A 250 ns transistor run cannot show lock. At ss a 0.5 ns step
       enters 10 ps only at 257 ns, and a cycle count over 250 ns resolves
       570 ppm.
     - high
     - Two runs at each corner: a 600 ns settling deck with behavioural
       ring and dividers fitted at that corner, and ten reference cycles
       on transistors started in lock. Frequency comes from the drift of
       fb edge times. The full transistor lock is a recorded make target.
     - Loop bench rows lock, lock_frequency, lock_count, lock_correction
       and their typical twins. ``make lock-full`` is recorded in the loop
       datasheet section.
   * - 9
     - The logic could report success on failure. A lock window of one
       count in 32 read a 2 % slip as locked, the division saturated at
       31, and a search ending at the bank edge was not flagged.
     - high
     - A running count difference never cleared while locked, cal_fail
       for dC = 0, dC below K/31.5, a search ending at an edge on the
       wrong side or a final count over half a band off. Writing N
       restarts calibration.
     - Logic bench cases "slip 2 %", "dC = 0", "end band correctable",
       "cannot calibrate" and "N written in lock".

1.2 Second review
=================

A second review worked five further cases through the plan and the
specification, again by reading alone. Each case was then run as the
shortest simulation that shows it, or, for a part that is not built yet,
written into that part's description and the pending list. The following
table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The transistor divider was counted at one N (28, so S = 0 and mc
       never rises). At ss and N = 31 a late mc loses a swallow, the loop
       locks at 7.50 GHz instead of 7.75 GHz, and lock detect still
       reports lock.
     - high
     - mc is decoded from the state before each swallow position and
       retimed by its own flip-flop, so it settles one flip-flop delay
       after the counter edge.
     - Divider bench at every corner: every N from 24 to 32 at its own
       output frequency, on transistors. Own sign-off row divider_count
       (largest magnitude, at most 0). Every N counted right at tt, ss
       and ff.
   * - 2
     - The divider was specified for 8 GHz, but band search trials and
       acquisition with vctrl at the rail drive it faster. Dropped counts
       would push the search towards fast bands or latch the loop with UP
       on.
     - high
     - Division is required up to 1.25 times the in-lock clock, which
       covers the fastest search trial and vctrl at vdd in the selected
       band.
     - Divider bench at every corner: N = 24 and 32 at 1.25 times their
       clock. Own sign-off row divider_count_fast. The highest clock that
       still divides right is 31 GHz at tt, 22 GHz at ss and 42 GHz at ff
       (divider datasheet section).
   * - 3
     - Signed error figures passed one-sided limits. A lost swallow gives
       a count error of -1, and a settled error of -300 ps passes a
       maximum of 10 ps.
     - high
     - Every error figure is the largest magnitude over its cycles and
       runs. A figure with a minimum and a maximum must print the value
       with least margin.
     - The measurement tests check magnitudes with the worst value first
       and last. The model bench prints bandwidth and control voltage as
       the value with least margin to either limit, tested with unequal
       values in both orders.
   * - 4
     - The pump rows named no trim code. A corner that calibrates to a
       high code has less headroom and more off-state leak than code 16.
     - medium
     - The pump bench runs at codes 8, 16 and 31. The mismatch bench must
       run at the lowest and highest codes that calibration gives.
     - Pump bench. At ss, code 31 and vout 0.5 V the first pump read
       9.3 % against 5 %, so the case held. Calibration now clamps the code
       to [8, 16], and the pump and mismatch benches run at both ends
       (section 1.3, finding 12).
   * - 5
     - cal_fail was set on a working part at the end of the band range.
       At ss and N = 32 the end band reaches 8 GHz only at 0.34 V, but the
       count at vdd/2 reads slow.
     - medium
     - At band 0 or 63, cal_fail is set only when the remaining error is
       more than vctrl can correct within 0.2 to 0.5 V.
     - Built in the logic and the model. Logic bench case "end band
       correctable" keeps cal_fail low. With the matched trim and the
       ring's lifted starved node, N = 24 at ff ends at band 63 and locks
       at 0.379 V without cal_fail, and no other N at tt, ss or ff ends at
       an end band (``make model-params`` on the leaves of revision
       1b78b67, Loop model, section 1.7.3).

1.3 Review of the first loop
============================

The first loop's leaves were simulated at ss, ff and the crossings, and the
plan's changes were then read by a reviewer with no part in them. The
following table gives their seven faults and what covers each. Figures
are from run S unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss, 125 C, code 8 and vout 0.35 V the off pump leaked 1.11 uA
       net, because an UP unit at 0.149 V of gate drive still passes 2.8 %
       of its current at Vgs = 0. The loop settled 84 ps off.
     - high
     - Off sources return about 0.15 V beyond their gate bias through
       tracking followers and buffers.
     - Pump bench leak_pct (own row cp_leak, at most 0.1 %): 0.0973 % worst
       at ss 125 C. Rows lock and lock_correction at ss in the loop bench
       (2.40 ps, 1.08).
   * - 11
     - 30 seeds at tt and code 16 gave 22.9 % worst against 15 %.
     - high
     - 96 long units a group (l = 200n). Replica amplifier input pairs
       of 16 units a side and mirrors of 32 units, with CC of 8 pF.
     - Mismatch bench, row cp_mismatch_random: 10.80 % tt, 14.33 % ss,
       14.00 % ff, so 0.67 % of margin at ss in this draw.
   * - 12
     - Code 31 at ss put vbp 0.11 V below vout = 0.5 V (9.28 %).
     - high
     - Trim clamped to [TRIM_MIN, TRIM_MAX] = [8, 16], cal_fail outside.
     - Pump bench at 8 and 16, logic bench clamp cases, model codes 10 to
       14 over every N and corner (``make model-params`` on the leaves of
       revision 1b78b67).
   * - 13
     - A fixed reverse offset fails once vout passes the off source.
     - high
     - The off UP source returns to the higher of vbp - 0.15 V and vout,
       the off DN source to the lower of vbn + 0.15 V and vout.
     - Pump bench leak_pct over 0.2 to 0.5 V at -40 and 125 C, and its
       spur runs at 0.2, 0.35 and 0.5 V (row ref_spur, -44.89 dBc worst at
       ff 125 C).
   * - 14
     - An off unit's leak is fixed by the device, so leak in percent
       grows as the code falls.
     - high
     - Leak budgeted at TRIM_MIN with the final unit count.
     - Pump bench leak_pct at TRIM_MIN and TRIM_MAX (0.0973 % at ss
       125 C, at code 8 in run P9 of the pump datasheet, which read the
       same figure).
   * - 15
     - Fixed seeds draw the same offsets at every corner, and gm/I is
       highest at ff, -40 C and low codes.
     - high
     - Units sized with long channels to lower gm/I at ff and TRIM_MIN.
     - Mismatch bench at ff and TRIM_MIN (14.00 % worst, row
       cp_mismatch_random).
   * - 16
     - The in-lock run lasts ten cycles, but calibration waits 1 us
       before pfd_en rises, so the PFD would stay in reset.
     - high
     - Manual mode with band, trim and pfd_en presets set by parameter.
     - Reset test holds a preset instance from the first edge. Both loop
       decks take band, trim and pfd_en from pll_ctrl co-simulated through
       d_cosim, with the preset from the first edge and pfd_en written by
       one reference pulse, at tt, ss and ff (Closed loop, section 1.6).
       Rows lock_count (0) and lock_correction (0.95, 1.08 and 0.88).

1.4 Review of the whole loop
============================

The loop as built, with its logic and model, was read as a design review
and its cases were run on copies. The findings on the logic are given in
the following table. The logic bench figures are from ``python3
benches/logic.py`` on revision 2e0e317 (Calibration and lock logic,
section 1.10).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A write of N while calibration ran (276 to 1,878 reference cycles
       after the first) was lost. band_search took its start only when
       idle, so the old search ran on at the new N and its result was
       taken as the new one. Two of four timings ended in cal_fail (final
       count) on the wrong band with the loop open.
     - high
     - A new start aborts the band search, the trim division and the count
       window in flight, and calibration restarts from its settle wait.
     - Logic bench cases "restart in settle wait", "first trial",
       "mid-search trial", "neighbour compare" and "trim division" (N = 24,
       then 32, tt). Every one restarts from the settle wait and locks at
       32. With the parameter sets of revision 13e9d3b four ended with the
       model's band and code, and the neighbour-compare restart at band 15
       against the model's 16 on a tie within one count, a listed miss.
       With the present sets all five end on the model's band, and the
       same tie is met at N = 26 (Calibration and lock logic, section
       1.12). Before the fix the mid-search restart ended in cal_fail at
       band 24.
   * - 20
     - A reference outage while locked raised loss of lock for only 5 of 8
       gap lengths. The fb count crosses as a 3-bit step, so a gap of 7, 0
       or 1 fb edges modulo 8 reads as steady, and lock stayed set while
       the phase error reached 2 ns.
     - high
     - fb edges are counted in the fb domain while the reference count
       seen from fb stands still, up to 5, and two reference cycles without
       an fb edge are a missing edge. In lock, any step other than one in
       an fb count taken on the falling edge of ref drops lock.
     - Logic bench cases "reference outage" (ref held 1 to 9 and 500 to 508
       periods, and for 440 to 447 fb edges, every count modulo 8) and
       "feedback outage" (ring held 1 to 9 and 100 periods). Every outage
       is a loss of lock within 5 cycles of the return of ref or 6 cycles
       of the ring stopping, and lock returns once the model's loop has.
       Before the fix gaps of 2, 9, 503 and 505 periods and of 440 to 442
       fb edges kept lock.
   * - 21
     - Out-of-range writes were not reported. TRIM 40 read back 8, BAND 64
       read 0, N 23 and 33 became 24 and 32 with a silent recalibration, and
       the bring-up code's set-ratio call returned 'locked' for N = 40 at
       8.00 GHz.
     - high
     - Out-of-range writes of N, WINDOW, BAND and TRIM are refused whole
       and set the sticky refused bit of STATUS, which only a write of 1
       clears. The bring-up code returns PLL_BAD_RATIO for N outside 24 to
       32, and PLL_BAD_SETUP for a band, trim or window out of range,
       before any bus access.
     - Logic bench case "refused writes": N 23, 33, 40 and 255 and WINDOW
       0xF8 in lock, TRIM 40 and BAND 64 in manual mode, each refused and
       flagged with nothing else moved and no calibration, the bit cleared
       by a write of 1 only, and every bad call refused with no bus access.
   * - 22
     - After reset the band output was 0, the fastest band, during the
       first settle wait. The ring ran at 18.2 GHz at ff and fb at about
       760 MHz at N = 24, above the 600 MHz that freq_counter assumed.
     - medium
     - Band 63 from reset and through every settle wait before a search.
       The fastest fb the logic can see is about 760 MHz (band 0 at ff,
       vctrl at vmid, N = 24), which freq_counter counts at up to four
       edges a cycle, and the fb domain is constrained at 1 GHz.
     - Reset test (band 63 while reset is asserted, no X or Z with ref and
       fb outages). Every logic bench case checks band 63 through every
       settle wait before a search. Before the fix ratio 24 ff saw band 0.
       The divider divides right up to 22 GHz at ss, 31 GHz at tt and
       42 GHz at ff (second review, finding 2). The flow's SDC times fb at
       1 GHz, and rows logic_slack_slow and logic_slack_fast are met in the
       flow bench (Calibration and lock logic, section 2.3).

The findings of the same review on the pump and the trim under the
specification's 15 mV offsets are given in the following table. The
figures are from the mismatch bench in run S.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With offsets (30 seeds) the off pump leaked 0.92 / 2.63 % of Icp
       (rms / worst) at 0.2 V, 0.37 / 0.84 % at 0.4 V and 2.79 / 5.89 % at
       0.5 V at ss, 125 C and code 8 (6.61 % at code 16). The return
       buffers' offset lies across off UP units that conduct from their
       drain where vbp sits below vout. No bench gave them offsets.
     - high
     - Not mended. Three fixes were run (Design failures met, section
       1.2). Return buffers of 32-unit groups read 1.30 % in the lock
       window at ss, and with 192 UP units of two fins 0.215 %, but the
       two-fin units missed cp_mismatch_random at tt (17.24 %), so none
       is kept.
     - Mismatch bench figures leak_lock_pct (own row cp_leak_offsets,
       0.25 %) and leak_pct: 0.570 and 3.927 % at tt, 4.279 and 7.225 % at
       ss, 0.026 and 0.765 % at ff (Charge pump, section 4.3.2). The row
       stands in signoff/pending, and the spur deck on the worst seed is
       not run (mismatch_spur_offsets).
   * - 18
     - With offsets calref's vhi - vlo spread 0.51 to 2.62 times nominal
       at tt and 0.62 to 1.77 at ss, 9 of 30 seeds read cal_fail at ss,
       and those that calibrated landed at 6.8 to 13.5 MHz. calref's path
       and the trim legs were single weak-inversion devices copying
       different diodes.
     - high
     - The trim legs and iunit copy one PMOS reference diode through
       groups of l = 200n units, and calref makes its shift with two
       16-unit sink groups on a 32-unit diode, so offsets ahead of the
       reference move Icp per code and vhi - vlo alike (Charge pump,
       section 3.4). Open: the ratio spreads 6.57, 5.26 and 8.77 % rms
       at tt, ss and ff against about 5 %, and at ff the seed of the
       highest ratio clamps at TRIM_MAX.
     - Mismatch bench trim_spread_pct and the model's calibration on the
       seeds of the highest and lowest ratio over N = 24 to 32: bandwidth
       8.48 to 11.27, 9.57 to 12.03 and 8.35 to 9.32 MHz, margin at least
       57.2, 53.9 and 54.6 degrees, trim_cal_fail 0, 0 and 9 at tt, ss and
       ff (own rows trim_bandwidth_low, trim_bandwidth_high,
       trim_phase_margin and trim_cal_fail; Charge pump, section 4.3.1).
       trim_cal_fail and trim_ratio_spread stand in signoff/pending.

The findings of the same review on the spur, the noise estimate, the
loop's definitions and the set-up are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The worst spur, -46.87 dBc at ff, 125 C, code 16 and 0.5 V, lay
       16.6 dB above what the DC leak and mismatch give (-63.5 dBc). When
       UP turns off, source_up (about 40 fF at vdd) is returned onto
       ret_up (0.8 pF), which jumps about 11 mV and recovers over 1 to
       1.5 ns, and the off unit in triode carries that into vout.
     - medium
     - Not mended. A faster ret_up buffer, or a source node that is
       smaller or precharged to the return level, would recover ret_up
       sooner. The row holds without it, and the step sets the margin to
       the stretch row.
     - Pump bench spur runs at vout 0.2, 0.35 and 0.5 V, -40 and 125 C
       and both trim ends (rows ref_spur and ref_spur_stretch): -44.89 dBc
       worst at ff 125 C in run S, 9.89 dB inside -35 dBc and 4.89 dB
       inside the stretch row's -40 dBc.
   * - 24
     - The ring's flicker was summed coherently over its devices in the
       noise estimate, so the PMOS and NMOS parts cancelled and flicker
       read 4 to 5 dB low at 1 MHz (about 0.03 ps of jitter). An
       independent estimate gave white ring noise 1.5 to 2.4 dB below the
       model's, so the jitter of 1.03 ps at tt was about 10 %
       pessimistic overall.
     - low
     - The stage's noise run writes each noisy device apart, each
       device's flicker is weighted by the ISF on its own, and the devices
       are added in power (benches/model.py, which makes the ring's
       spectrum that model/noise.py reads). The flicker at 1 MHz rose by
       2.25 dB at tt, 0.76 at ss and 7.88 at ff, and the jitter row reads
       1.16, 2.35 and 0.63 ps (model bench at tt, ss and ff on revision
       17edd54, model). The white part's difference from the independent
       estimate was not traced; it leaves the model on the pessimistic
       side.
     - Model bench jitter by source (row jitter, estimate) and the tests
       of opposed and unequal devices summed in power in
       tests/test_model_bench.py.
   * - 25
     - Bandwidth is the open-loop crossover, 10.05 MHz at tt and N = 28,
       while the closed-loop -3 dB bandwidth is 17.4 MHz at tt, 17.6 at
       ss and 13.4 at ff (N = 24). A reader who takes the bandwidth row as
       the -3 dB figure would see every corner outside 7 to 13 MHz.
     - medium
     - The datasheet states that the row reads the crossover, where the
       phase margin is read, and gives the closed-loop -3 dB bandwidth and
       the jitter-transfer peaking beside it. It also states that lock
       time counts from the end of trim with the settle wait, and gives
       the loop's own settling to 20 ps. The model computes all three
       (model/linear.py, model/figures.py).
     - Datasheet, section 7. The model bench prints bw_3db_min_mhz,
       bw_3db_max_mhz, peaking_db and settling_us beside its rows:
       16.57 to 18.30, 19.58 to 20.58 and 16.75 to 16.92 MHz, 1.62,
       1.20 and 2.23 dB, and 0.24, 0.33 and 0.15 us at tt, ss and ff
       (``signoff sim signoff/pll.toml model --corner C`` on revision
       08be89b). The model's -3 dB figures lie above the review's at ss
       and ff, and every corner is outside 7 to 13 MHz either way.
       tests/test_model_figures.py checks the -3 dB bandwidth and peaking
       against the textbook second-order loop and the settling against a
       known exponential.
   * - 26
     - On a fresh clone the README's test command failed (no module named
       pytest, because the environment was built only in .ci/run), the two
       set-up commands stood five screens down, the main job printed
       nothing for 9.5 minutes and ended without a plain result line,
       there was no pin table or instantiation example, and a broken
       PDK_ROOT was checked only when build/.spiceinit was missing.
     - high
     - make test makes its own environment. The README gives a quick
       start under the diagram, pin tables for pll and pll_ctrl and an
       example deck. The main job prints its progress and ends with one
       result line, and the kit is checked on every run.
     - .ci/run calls the README's two commands, make test and make lock,
       as written and in their order. tests/test_lock_job.py holds the
       corner check (make lock CORNER=nokit stops before any run folder is
       touched), the result line, the kit check and the first ngspice
       error line; tests/test_example.py runs the example deck for 4.5 ns.
       make test passed on fresh clones with an empty HOME (revisions
       2644586 and e596985, 558 tests), and make lock on the first of them
       printed the result line that the README quotes.

1.5 Review of the spread-spectrum plan
======================================

The findings of the review of the spread-spectrum plan (27 on) are taken
up with the spread-spectrum mode, which is not built.

1.6 Review of the design as built
=================================

The design as built was reviewed over the part's whole range, with the
kit's extracted cells and design rules beside the schematics. The findings
that the ring on the per-fin load and the ring's regulator take up are
listed in the following table. The others (32, 33, 36 to 41, 43, 44 and
46) are not mended yet and stand in signoff/pending, either as their own
rows or as the parts temperature_tracking, trim_temperature_ends,
replica_phase_margin, recalibration_time, model_sampled_loop and
bench_decks. "Run R" below is the sign-off run of ``.ci/run`` on a clean
clone of revision d73d330 (schematic netlists with the per-fin load), and
"run D" the one on revision 1db3348, with the ring on its regulator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The ring's pull-up ran straight from vdd, and every bench drove vdd
       from an ideal source. The ring moved 25 GHz/V with its supply
       against a Kvco of 4.4 GHz/V, so a 1 mV tone at 250 MHz gave about
       -26 dBc.
     - high
     - The ring runs from vddr, which a linear regulator (ringreg) makes
       from vdd against a flavour-difference reference (ringref), at
       0.565 V with a window of 0.525 to 0.605 V. Its dropout is paid below
       the lowest vdd, and the ring's inverter devices moved to LVT so that
       the top edge holds on 0.525 V. The supply bench feeds the IP
       through a package network (0.3 Ohm, 0.5 nH, 2 nF on-die).
     - Own rows supply_pushing, supply_spur, regulator_phase_margin,
       regulator_startup and regulator_vddr_low and _high at every corner
       and both temperature ends in run D: pushing at most 1.27 GHz/V (ss, -40 C) against 5, the
       spur at most -61.5 dBc (ff, -40 C) against -40, the regulator's
       phase margin at least 64.6 deg and vddr within 0.557 to 0.573 V. The start-up from 0 V
       settles within 790 ns of the end of a 1 us ramp at every corner and
       both temperature ends, against 1 us. osc_top_edge and osc_bottom_edge hold with the
       regulator in place: 10.35 GHz at ss and 125 C and 4.30 GHz at ff
       and -40 C in run D. The pump's own path from vdd is not
       simulated (pending supply_pump_path).
   * - 35
     - The kit's model cards carry no junction or middle-of-line
       capacitance, which the kit's extracted cells hold. With it the
       former ring's top edge fell from 9.44 to 5.20 GHz at ss and 125 C.
     - high
     - A per-fin drain, gate and coupling load, estimated from the kit's
       extracted inverters and a NAND2 against their CDL at tt, ss and ff
       and cross-checked with the Liberty input capacitance (Wire-load
       margins, section 2), is added to every netlist by
       ``tools/finload.py``, and the netlist rules refuse a subcircuit
       with transistors but no per-fin load. The ring was redesigned on
       it.
     - ``make finload-check``. Osc bench rows osc_high_edge and own row
       osc_top_edge at every corner and both temperature ends in run R:
       10.00 GHz at ss and 125 C, 14 % above 8.8 GHz and 25 % above the
       8.0 GHz of osc_high_edge.
   * - 42
     - The CI's CPU time depends on the machine.
     - low
     - ``.ci/run`` times a fixed ring transient (``benches/decks/
       reference_speed.sp``) before any other run and prints its
       milliseconds a point beside the CPU total.
     - Run R printed 83.7 CPU-minutes at 0.560 ms a point, against the
       budget of 150 (Run time, section 1.17, gives both).
   * - 45
     - The per-fin load shrinks the band bank's on/off ratio as well as
       the top edge.
     - high
     - The band bank is one capacitor and one switch a bit, so that an
       off bit loads the stage through one plate net, and the switches
       scale with their capacitors (3 fins a 2.7 fF step).
     - Own rows osc_top_edge (band 0 at 0.5 V, at least 8.8 GHz) and
       osc_bottom_edge (band 63 at 0.2 V, at most 5.7 GHz) at every
       corner and both temperature ends in run R, binding at ss and 125 C
       (10.00 GHz) and ff and -40 C (5.17 GHz). With the ring on its
       regulator in run D they read 10.35 and 4.30 GHz, and 9.29 and
       4.88 GHz with vddr held at the ends of its window (Ring oscillator
       and output buffer, section 1.1).
   * - 47
     - The planned additions would take CI past its budget.
     - medium
     - The two new edges come from the osc bench's existing coarse runs,
       as second points of the runs of bands 0 and 63, so they add no
       run. ``make osc-ends`` runs every corner at both temperature ends
       and names the end that binds each figure (Ring oscillator and
       output buffer, section 1.4).
     - Run R's CPU time by bench (Run time, section 1.17).
   * - 48
     - Gates of 40 to 400 nm cannot be drawn in the kit.
     - high
     - The ring is at 20 nm throughout, with its starved pull-down a stack
       of two 20 nm devices, each with its own per-fin load.
     - The osc_stage netlist in run R. The pump, calref, bias and replica
       amplifier keep their long gates, and the netlist rules do not yet
       refuse them (pending gate_length_blocks).
   * - 49
     - The in-lock run held p1 at vdd, which lifted vddr 45 mV.
     - medium
     - The regulator starts loaded by the ring's current.
     - Own rows lock_start_vddr and lock_start_drift at every corner in
       the datasheet's run L.
   * - 50
     - Three datasheet claims outran the circuit: a 1.2 divider margin, 40
       degrees of replica loop margin, a bandwidth held over temperature.
     - low
     - Each claim is withdrawn or bounded where it stands.
     - No run; pending replica_phase_margin and temperature_tracking.
