.. --------------------------------------------------------------------------
.. model.rst   Edge-by-edge loop model and its noise estimate
.. --------------------------------------------------------------------------

==================
1. Loop model
==================

The model in ``model/`` simulates the PLL one reference period at a time,
edge by edge. It carries the tri-state PFD with its reset delay, the pump
currents of the chosen trim code with their UP/DN mismatch and off-state
leak, the exact response of the R, C1, C2 filter, the ring phase of the
selected band from its measured tuning curve, the divider with its delay,
and seeded random jitter. Calibration runs on the model by counting fb
edges exactly as the logic does. A linear model with the sampling delay
gives bandwidth and phase margin, and the phase noise of each source is
estimated from block simulations. Every parameter comes from block runs of
the schematic netlists at the same corner, made by the model bench
(``benches/model.py``).

1.1 Time-domain model
=====================

``Loop(params, seed, vctrl)`` holds the filter voltages, the ring phase in
ring cycles since the last divider wrap, the PFD and pump states and the
pending events. The caller sets ``n``, ``band``, ``trim``, ``cal_en``,
``cal_sel``, ``pfd_en`` and ``freq_offset`` before a period, and they take
effect at the next reference edge. ``cycle()`` returns the fb rising edges
of the period in seconds after its reference edge, and ``vctrl``, ``time``
and ``phase_error`` (fb minus the nearest reference edge, positive when fb
is late) can be read.

The events of a period are handled in time order:

* The reference edge sets UP when ``pfd_en`` is high. With ``pfd_en`` low
  both flip-flops are held in reset.
* ``cycle(ref_edge=False)`` runs a period whose reference edge is
  missing, as in a reference outage, so only fb edges reach the PFD. The
  logic bench uses it for its outage cases.
* A divider wrap occurs when the ring phase reaches N cycles. Its fb edge
  follows after the divider delay and sets DN.
* When UP and DN are both set, both are cleared after the measured reset
  pulse.
* Between events the pump current is constant: Iup(code) with UP, -Idn(code)
  with DN, plus the leak at all times. A pump source has no headroom at a
  rail, so its current is dropped there and vctrl is held within 0 to vdd.

The filter is solved in closed form between events. Without the
calibration gate the charge Q = C1 v1 + C2 vctrl rises as I t, and the
difference d = vctrl - v1 relaxes to I R C1 / (C1 + C2) with the time
constant tau_p = R C1 C2 / (C1 + C2), so

    d(t)     = d_inf + (d(0) - d_inf) exp(-t / tau_p)
    vctrl(t) = (Q(0) + I t + C1 d(t)) / (C1 + C2)

With ``cal_en`` high, vctrl and the C1 node each see vcal through a
calibration gate and calref's output (together cal_resistance, taken as
the same for both; the follower's output resistance, which the circuit's
two gates share, is counted in each path, so the model settles the two
nodes a little faster than the circuit, whose worst settling is 126.5 ns
against the 1 us settle wait). The two node equations are
then solved with the matrix exponential exp(M t) = a0 I + a1 M of the
2 x 2 network, whose two roots are real, towards the rest point where the
pump current leaves through both gates. ``tests/test_model_loop.py`` checks both
forms against a fine RK4 integration to 1 ppm.

The ring frequency is f(band, vctrl) (1 + freq_offset), interpolated in the
band table. It is linearised at the start of each stretch, and a stretch
ends after 0.5 ns or 1 mV of vctrl, so the phase integral is exact in the
filter solution. The time of a divider wrap is found by Newton steps on that
integral. Jitter is drawn from a numpy Generator with a fixed seed: each fb
period gets a white period error of ring_jitter times the square root of N,
and each reference edge a white error of ref_jitter that does not
accumulate.

1.2 Calibration
===============

``calibrate(params, n, k, ...)`` runs the sequence of the architecture's
calibration section on a ``Loop`` with the loop open (``pfd_en`` low,
``cal_en`` high) and counts fb edges in whole reference periods. It waits
the settle time at every change of ``cal_sel``, runs the six-step
successive approximation at vmid (W = 256), compares the two neighbouring
bands and keeps the nearer, then counts at vlo and at vhi with W = 2048.
The code is round(K / dC), formed as a five-bit restoring division of
2K + dC by 2 dC. Finally vcal returns to vmid for one settle wait before
``cal_en`` falls and ``pfd_en`` rises.

cal_fail is set for any of the cases below.

==================================  ======================================================
Case                                Rule
==================================  ======================================================
dC = 0                              dC at most 0
code above 31                       63 dC below 2K (dC below K/31.5)
code outside the trim range         code below TRIM_MIN (8) or above TRIM_MAX (16), then clamped
end band out of reach               band 0 with the count low or band 63 with the count
                                    high, and 2 abs(C - W) W_trim above 3 dC W_search
residual count                      elsewhere, abs(C - W) above half the count step between
                                    the two compared bands
==================================  ======================================================

The end-band rule forgives a band that vctrl can still correct. The logic
has no voltage, so the reach is taken as 0.15 V on either side of vmid over
the 0.10 V tap span, which is 3/2 of dC in the trim window.

1.3 Lock and step responses
===========================

Lock time runs from the start of the close step (vcal back to vmid, one
settle wait of 256 cycles) until the phase error stays within 20 ps for
256 fb edges in a row. The window is judged at every fb edge, because
jitter moves an fb edge that sits on a reference edge into the next
period. The lock voltage is the mean vctrl over those 256 cycles. A loop
that never holds the window within 5000 cycles (20 us) is given that run
length as its lock time, which fails the row. The loop's own settling
counts from the rise of pfd_en, at the end of the settle wait, to the same
point, and the model bench prints its worst over N as settling_us.

For the comparison with the settling deck, ``step_errors`` starts the model
in lock at a given band, code and lock voltage, runs 400 cycles and returns
e[k] = t_fb[k] - t_ref[k] for the next 60 reference edges after a 0.5 ns
phase step (reference leads) or a +0.5 % reference frequency step.
``figure_pct(e_model, e_deck)`` gives 100 max|e_model - e_deck| / max|e_deck|
and refuses arrays that differ in length, are empty or hold a value that is
not finite. The deck's arrays are to come from the loop bench, which does
not print the comparison yet. One comparison made outside CI is given in
section 1.7.5.

1.4 Linear loop
===============

Bandwidth and phase margin are read from the open-loop gain at the lock
point of each N, with Kvco the local gain of the chosen band over 20 mV
around the lock voltage and Icp the mean of Iup and Idn at the chosen code:

    G(s) = Icp Kvco Z(s) exp(-s Tref / 2) / (s N)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s tau_p))

The bandwidth is the frequency where abs(G) = 1, found by bisection, and the
margin is 180 degrees plus the phase of G there. At the plan values
(Icp 100 uA, Kvco 2.5 GHz/V, N = 28) this gives 9.55 MHz and 58.4 degrees.

The same loop gives the jitter transfer G / (1 + G) from the reference to
the output. ``closed_loop`` returns its peak in dB and its -3 dB
bandwidth, the first frequency above the peak where it falls through
-3 dB. At the plan values these are 1.63 dB and 16.3 MHz, 1.71 times the
crossover. The model bench prints the range of the -3 dB bandwidth over N
(bw_3db_min_mhz, bw_3db_max_mhz) and the worst peaking (peaking_db)
beside its rows.

1.5 Noise estimate
==================

Jitter is an estimate from simulated sensitivities and device noise. ASAP7
has no flicker parameters of its own, so BSIM-CMG defaults apply
(NOIA 6.25e39, EF 1) to every device noise figure in this section.

The sources and their transfers to the output phase are listed below.

==============  ===================================================  ================================================
Source          Input                                                Transfer
==============  ===================================================  ================================================
ring            free-running phase PSD, S_ring(f)                    1 / (1 + G)
pump            output current PSD, time-averaged                    N (2 pi / Icp) G / (1 + G)
resistor        noise voltage in series with R                       2 pi Kvco / s x C1 / ((C1 + C2)(1 + s tau_p)) / (1 + G)
reference       floor of -150 dBc/Hz, phase PSD 2 x 10^-15 rad²/Hz   N G / (1 + G)
==============  ===================================================  ================================================

The ring's sensitivity comes from one transient of the transistor ring at
the band and lock voltage of N = 28, with 20 triangular kicks of 1 fC into
p1, two periods apart and a twentieth of a period further along the cycle
each time. A least-squares fit of the p1 edge train (start, period and one
step at each kick, leaving out the period after each kick) gives the phase
advance h(x) per coulomb at each point x of the cycle. The stage's device
noise comes from ``.noise`` of one ``osc_stage`` held at 12 points of an
unkicked cycle of the same transient, its output clamped through a
noiseless 1 Ohm. The run writes the output current PSD S_d(x, f) of each
of the 70 noisy elements d of the stage (transistors and the degeneration
resistor), and the bench fails unless these parts add up to the stage's
total within 1 % at every frequency. The white part W_d(x) is S_d at
10 GHz and the rest is taken as slow. For three stages,

    S_ring(f) = 3 [ mean_x(h² sum_d W_d) + sum_d (mean_x(h sqrt(S_d - W_d)))² ] / (2 pi f)²

so white noise enters through the rms of the sensitivity and slow noise
through its mean. The devices are independent sources, so the slow part
of each is weighted by the sensitivity on its own and the results are
added in power. The pull-up and the pull-down are noisy in different parts
of the cycle, where h has opposite signs, and a sum of their noise before
the weighting cancels part of the flicker. The time-domain ring jitter is
the white part alone, ring_jitter = sqrt(3 mean_x(h² W) T / 2) T / (2 pi)
for a ring period T and W the sum over devices. The reference edges carry
the floor's rms over 0 to fref/2, which is 0.32 ps.

The pump's output current noise comes from ``.noise`` of bias, cp and cpamp
at the median lock voltage and code, with both commands low and both high.
The on noise is weighted by the reset pulse over Tref. The resistor noise is
``.noise`` of the lf cell at vctrl, referred back to R through the
C1/(C1 + C2) divider and the pole of C2. The output PSDs are added, and the
rms jitter is sqrt(integral of S_phi from 10 kHz to 100 MHz) / (2 pi f_out).

1.6 Parameters
==============

The parameter sets ``tests/cases/model_tt.json``, ``model_ss.json`` and
``model_ff.json`` are written by ``make model-params``, which runs the
model bench at each corner outside sign-off from ``build/netlist``. Each
file says so in its note, and its ``source`` field names the run of every
group. The runs are listed below. Every one is a schematic netlist run.

=======================  ===================================================================
Parameter                Run
=======================  ===================================================================
band table               osc tuning runs of the bands nearest N = 24, 28 and 32 at 0.2, 0.3,
                         0.4 and 0.5 V (cubic in vctrl) and of bands 0 and 63 at vdd/2, at
                         the osc bench's largest step of 2 ps; the other bands from a fit
                         of 1/f quadratic in the band
Iup, Idn per code        pump bench DC sweeps at every code that calibration picks, read at
                         the median lock voltage; other codes on a straight line through them
leak                     operating point of bias, cp and cpamp with both commands low
pfd_reset                pfd transient with ref and fb aligned, width of up at vdd/2
R, C1, C2                values of the lf subcircuit of the netlist with rscale and cscale
vmid, vlo, vhi           operating point of bias and calref at each tap
cal_resistance           1 uA steps into calref's output and through the calibration gate
divider_delay            divider bench deck at N = 28, cut to 1.8 fb periods
noise                    section 1.5
=======================  ===================================================================

The pump turn-on is not modelled. The pump datasheet gives a charge within
1 % of Icp times the width for a 100 ps pulse with 2 to 9 ps of rise, so it
is left out.

1.7 Results
===========

All figures in this section come from the model, whose parameters come
from block runs of the schematic netlists with wire loads and the per-fin
device load. No figure comes from an extracted layout. They are from
``make model-params`` (``benches/model.py --corner C``) on revision
b38036e, the ring on its regulated supply (Ring oscillator and output
buffer, section 1.1), which wrote the parameter sets in tests/cases at
revision c195289.

1.7.1 Specification rows
------------------------

The figures of the model rows are given below. Lock time, jitter and phase
margin are the worst over N = 24 to 32. Bandwidth and lock voltage are the
value with the least margin to either of their two limits.

=================  ==========  ==============  ==========  ==================
Figure             tt          ss              ff          Limit
=================  ==========  ==============  ==========  ==================
lock_us            1.288       1.356           1.196       at most 2
bw_mhz             10.48       11.17           10.37       7 to 13
pm_deg             57.8        55.3            55.6        at least 50
jitter_ps          3.42        4.52            2.81        at most 5
vctrl_v            0.368       0.304           0.392       0.2 to 0.5
CPU time           89 s        94 s            92 s        300 s a corner
=================  ==========  ==============  ==========  ==================

The jitter figures are estimates from the ISF, device noise from ``.noise``
and the reference floor. ASAP7 has no flicker parameters of its own, so
BSIM-CMG defaults apply (NOIA 6.25e39, EF 1). The ring's part now holds
the noise of its regulated supply as well: a ``.noise`` run of ringref and
ringreg gives the density on vddr, and the ring's gain against vddr
(22.6 to 23.9 GHz/V, measured by two runs with vddr held 5 mV either side)
turns it into frequency modulation, S_phi(f) = K^2 S_v(f) / f^2. It is the
largest part of the jitter at every corner (section 1.7.2). The ring on
vdd gave 1.49, 3.41 and 0.70 ps at N = 24 (parameter sets of revision
8d99575). The CPU times are those of the three runs of ``make
model-params``, with about four other ngspice runs on the machine.

1.7.2 Block figures
-------------------

The block figures that the same runs measured are given below.

==============================  ==================  ==================  ==================
Figure                          tt                  ss                  ff
==============================  ==================  ==================  ==================
bands with measured curves      11, 16, 22          4, 7, 11            25, 32, 42
band 0 and band 63 at vdd/2     12.22, 3.05 GHz     9.80, 2.08 GHz      15.11, 4.63 GHz
bank fit error                  1.65 %              1.97 %              0.59 %
vmid, vlo, vhi                  350, 300, 400 mV    320, 266, 378 mV    377, 335, 421 mV
vcal to vctrl resistance        1.00 kOhm           1.36 kOhm           0.73 kOhm
R, C1, C2                       7.0k, 10p, 0.5p     8.4k, 12p, 0.6p     5.6k, 8p, 0.4p
PFD reset pulse                 79.2 ps             113.8 ps            56.0 ps
Iup, Idn                        72.30, 72.26 uA     61.12, 61.04 uA     89.54, 89.50 uA
at code                         11                  9                   13
leak into vctrl                 -6.8 nA             -4.8 nA             -7.2 nA
divider delay (N = 28)          165.0 ps            228.9 ps            120.1 ps
ISF peak at p1                  0.073 rad/fC        0.172 rad/fC        0.055 rad/fC
ring white jitter a cycle       196.6 fs            336.1 fs            140.9 fs
vddr, ring current              0.569 V, 1.11 mA    0.566 V, 0.87 mA    0.566 V, 1.43 mA
ring gain against vddr          23.45 GHz/V         22.64 GHz/V         23.94 GHz/V
free-running ring at 1 MHz      -67.6 dBc/Hz        -66.4 dBc/Hz        -68.8 dBc/Hz
ring devices at 1 MHz           -76.5 dBc/Hz        -72.4 dBc/Hz        -79.2 dBc/Hz
regulator noise at 1 MHz        -68.2 dBc/Hz        -67.6 dBc/Hz        -69.2 dBc/Hz
white part at 1 MHz             -78.8 dBc/Hz        -74.1 dBc/Hz        -81.6 dBc/Hz
flicker part at 1 MHz           -80.3 dBc/Hz        -77.2 dBc/Hz        -82.9 dBc/Hz
==============================  ==================  ==================  ==================

At ss the bench also measured code 10 (67.25 and 67.17 uA), which
calibration picks at N = 31 and 32. The white and flicker parts are those
of the ring's own devices, and the regulator's noise is added to them in
power. The divider delay rose at tt and ss from the previous sets, because
the prescaler now takes its clock at the vddr swing. The bank fit is a quadratic in band of 1/f through the measured
bands and both ends, whose largest error lies at bands the loop does not
use (Design failures met, section 1.4).

1.7.3 Calibration and lock at each N
------------------------------------

The tables below give, for each N, the band and code that calibration
chose, its count difference dC, the lock time, the lock voltage, the local
gain there and the bandwidth, margin and jitter estimate at that point.
cal_fail stayed low at every N and corner, and every code lies inside the
trim range of 8 to 16.

The figures at tt are given first.

=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
N      band   code   dC    lock      vctrl     Kvco        bandwidth  margin   jitter
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
24     27     12     99    1.248 us  0.355 V   2.94 GHz/V  10.21 MHz  58.0     1.49 ps
25     25     12     100   1.212 us  0.347 V   3.08 GHz/V  10.27 MHz  58.0     1.43 ps
26     23     12     100   1.232 us  0.332 V   3.22 GHz/V  10.32 MHz  57.9     1.38 ps
27     22     12     98    1.152 us  0.360 V   3.29 GHz/V  10.17 MHz  58.0     1.34 ps
28     20     12     100   1.292 us  0.334 V   3.47 GHz/V  10.32 MHz  57.9     1.30 ps
29     19     12     100   1.228 us  0.354 V   3.55 GHz/V  10.21 MHz  58.0     1.26 ps
30     18     12     98    1.068 us  0.366 V   3.65 GHz/V  10.14 MHz  58.1     1.23 ps
31     16     12     99    1.208 us  0.328 V   3.82 GHz/V  10.28 MHz  58.0     1.19 ps
32     15     12     99    1.184 us  0.337 V   3.96 GHz/V  10.30 MHz  58.0     1.16 ps
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========

The figures at ss are given next.

=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
N      band   code   dC    lock      vctrl     Kvco        bandwidth  margin   jitter
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
24     13     11     111   1.128 us  0.319 V   2.98 GHz/V  11.10 MHz  55.4     3.41 ps
25     12     11     110   1.144 us  0.337 V   3.03 GHz/V  10.87 MHz  55.8     3.30 ps
26     11     11     108   1.356 us  0.350 V   3.05 GHz/V  10.56 MHz  56.2     3.21 ps
27     9      11     108   1.376 us  0.308 V   3.28 GHz/V  10.91 MHz  55.7     3.06 ps
28     8      11     108   1.356 us  0.293 V   3.29 GHz/V  10.56 MHz  56.2     2.99 ps
29     7      11     105   1.308 us  0.292 V   3.35 GHz/V  10.41 MHz  56.4     2.90 ps
30     7      11     102   1.248 us  0.366 V   3.28 GHz/V  9.90 MHz   57.2     2.86 ps
31     6      12     100   1.392 us  0.341 V   3.47 GHz/V  10.84 MHz  55.8     2.68 ps
32     5      12     99    1.144 us  0.349 V   3.48 GHz/V  10.57 MHz  56.2     2.62 ps
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========

The figures at ff are given last.

=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
N      band   code   dC    lock      vctrl     Kvco        bandwidth  margin   jitter
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========
24     57     14     82    1.148 us  0.385 V   2.79 GHz/V  10.01 MHz  55.6     0.70 ps
25     54     14     82    1.184 us  0.389 V   2.91 GHz/V  10.00 MHz  55.6     0.68 ps
26     51     14     82    1.172 us  0.386 V   3.03 GHz/V  10.02 MHz  55.6     0.66 ps
27     48     14     82    1.180 us  0.377 V   3.17 GHz/V  10.08 MHz  55.6     0.64 ps
28     45     14     83    1.184 us  0.361 V   3.32 GHz/V  10.17 MHz  55.7     0.63 ps
29     43     14     83    1.160 us  0.373 V   3.42 GHz/V  10.11 MHz  55.6     0.61 ps
30     41     14     82    1.184 us  0.380 V   3.52 GHz/V  10.07 MHz  55.6     0.60 ps
31     39     14     81    1.188 us  0.383 V   3.63 GHz/V  10.05 MHz  55.6     0.59 ps
32     37     14     82    1.148 us  0.382 V   3.75 GHz/V  10.06 MHz  55.6     0.58 ps
=====  =====  =====  ====  ========  ========  ==========  =========  =======  ==========

1.7.4 Agreement with the transistors
------------------------------------

The loop bench compares the model with its settling deck (pll_core on
transistors, ring and divider behavioural and fitted) on the first 60
reference cycles after a 0.5 ns phase step and after a +0.5 % frequency
step. The model runs on a parameter set built from the loop bench's own
block runs at the corner. The sign-off run of revision 9f0359a gave the
figures below.

==================  ========  ========  ========  ==========
Figure              tt        ss        ff        Limit
==================  ========  ========  ========  ==========
phase_step_pct      1.76      2.10      3.22      at most 20
freq_step_pct       3.13      5.71      6.00      at most 20
==================  ========  ========  ========  ==========

In that run the model bench stopped at tt, because the UP and DN sweeps of
one trim code ran in two threads on the same deck and file names. They now
run in turn.

Every lock time includes the settle wait of 1.024 us in the close step, so
the loop itself settles to 20 ps in 0.04 to 0.33 us over the N and
corners of section 1.7.3. The worst over N, settling_us, read 0.24, 0.33
and 0.15 us at tt, ss and ff (``signoff sim signoff/pll.toml model
--corner C`` on revision 08be89b).

1.7.4 Noise budget
------------------

The jitter estimate of each source at N = 28 is given below, integrated
from 10 kHz to 100 MHz (``make model-params`` on revision b38036e,
BSIM-CMG flicker defaults). The ring's part holds the regulator's noise.

==============  ==========  ==========  ==========
Source          tt          ss          ff
==============  ==========  ==========  ==========
ring            2.932 ps    3.884 ps    2.438 ps
pump            0.353 ps    0.563 ps    0.223 ps
resistor        0.377 ps    0.490 ps    0.291 ps
reference       0.138 ps    0.140 ps    0.142 ps
total           2.981 ps    3.957 ps    2.470 ps
==============  ==========  ==========  ==========

At 1 MHz the regulator's noise lies 5 to 10 dB above the ring's own
devices at every corner (section 1.7.2), so the ring's part is mostly the
regulator's (Ring supply regulator, section 1.6).

``phase_noise.png`` shows the phase noise of each source at tt and N = 28
(7 GHz), from the model with the tt parameter set of ``make model-params``
on revision b38036e, drawn by ``tools/plots.py --phase-noise
tests/cases/model_tt.json --doc``. Its ring curve holds the regulator's
noise.

1.7.5 Agreement with the settling deck
--------------------------------------

The model's phase step was compared once, outside CI, with the settling
deck of a sign-off run of the loop bench at tt (band 21, code 11, schematic,
settled_ps 4.70 as in the closed-loop datasheet). The model started in lock
at band 21, code 11 and the lock voltage of band 21 at 7 GHz in
``model_tt.json`` (0.354 V), and the figure over the first 60 cycles after
the 0.5 ns step was 1.8 %. The first undershoot is -80.1 ps in the model,
13 cycles after the step, against -84.4 ps in the deck, 14 cycles after.
The frequency step was not compared, because that deck has no frequency
step.

1.7.6 N change and loss of lock
-------------------------------

Writing N restarts calibration, so each N in section 1.7.3 is a new
calibration and lock. The model can also take a new N in lock, as the
logic's manual mode does. The figures below come from
``relock_after_n_change`` and ``slip_rate`` in ``model/figures.py`` on
``tests/cases/model_tt.json``, started in lock at band 21, code 11 and
N = 28.

==========================================  ===============  ===============
Case                                        Result           vctrl
==========================================  ===============  ===============
N 28 to 27, time to hold 20 ps              0.21 us          0.281 V
N 28 to 29, time to hold 20 ps              0.20 us          0.427 V
N 28 to 30, time to hold 20 ps              0.28 us          0.526 V
ring forced 15 % slow, fb per ref period    0.955            0.700 V
ring forced 15 % fast, fb per ref period    1.006            0.000 V
==========================================  ===============  ===============

A step of two in N leaves the lock voltage outside 0.2 to 0.5 V, which is
why the band must be searched again. Beyond 0.2 to 0.5 V the band table
follows the end slopes of the measured curves, so the slip rates are
indicative only.

1.8 What the estimate leaves out
================================

The noise estimate leaves out the PFD, the divider, the output buffer, the
supply and the reference source's own spectrum above its floor. The
ring's sensitivity and noise are taken at the band and voltage of N = 28
and used at every N. The pump's noise is a duty-weighted average of its
off and on states, not a cyclostationary analysis, and the stage noise is
taken with its output held at each bias point. Threshold mismatch is not
in any figure.

In the time domain, calref is a linear resistance with no slew limit, the
leak is one value at the median code and lock voltage, and Icp does not
move with vctrl within a run. In the model bench the calibration of each N
runs before the pump and noise figures exist, with the jitter at zero, and
the lock then continues from that state with the full parameter set.
