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
* A divider wrap occurs when the ring phase reaches N cycles. Its fb edge
  follows after the divider delay and sets DN.
* When UP and DN are both set, both are cleared after the measured reset
  pulse.
* Between events the pump current is constant: Iup(code) with UP, -Idn(code)
  with DN, plus the leak at all times.

The filter is solved in closed form between events. Without the
calibration gate the charge Q = C1 v1 + C2 vctrl rises as I t, and the
difference d = vctrl - v1 relaxes to I R C1 / (C1 + C2) with the time
constant tau_p = R C1 C2 / (C1 + C2), so

    d(t)     = d_inf + (d(0) - d_inf) exp(-t / tau_p)
    vctrl(t) = (Q(0) + I t + C1 d(t)) / (C1 + C2)

With ``cal_en`` high, vctrl also sees vcal through the calibration gate and
calref's output (together cal_resistance). The two node equations are then
solved with the matrix exponential exp(M t) = a0 I + a1 M of the 2 x 2
network, whose two roots are real. ``tests/test_model_loop.py`` checks both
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
code outside the trim range         code below TRIM_MIN (6) or above TRIM_MAX (20), then clamped
end band out of reach               band 0 with the count low or band 63 with the count
                                    high, and 2 |C - W| W_trim above 3 dC W_search
residual count                      elsewhere, |C - W| above half the count step between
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
length as its lock time, which fails the row.

For the comparison with the settling deck, ``step_errors`` starts the model
in lock at a given band, code and lock voltage, runs 400 cycles and returns
e[k] = t_fb[k] - t_ref[k] for the next 60 reference edges after a 0.5 ns
phase step (reference leads) or a +0.5 % reference frequency step.
``figure_pct(e_model, e_deck)`` gives 100 max|e_model - e_deck| / max|e_deck|
and refuses arrays that differ in length, are empty or hold a value that is
not finite. The deck's arrays come from the loop bench. Their comparison
is not made here.

1.4 Linear loop
===============

Bandwidth and phase margin are read from the open-loop gain at the lock
point of each N, with Kvco the local gain of the chosen band over 20 mV
around the lock voltage and Icp the mean of Iup and Idn at the chosen code:

    G(s) = Icp Kvco Z(s) exp(-s Tref / 2) / (s N)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s tau_p))

The bandwidth is the frequency where |G| = 1, found by bisection, and the
margin is 180 degrees plus the phase of G there. At the plan values
(Icp 100 uA, Kvco 2.5 GHz/V, N = 28) this gives 9.55 MHz and 58.4 degrees.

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
the band and lock voltage of N = 28, with 16 triangular kicks of 1 fC into
p1, two periods apart and a sixteenth of a period further along the cycle
each time. A least-squares fit of the p1 edge train (start, period and one
step at each kick, leaving out the period after each kick) gives the phase
advance h(x) per coulomb at each point x of the cycle. The stage's device
noise comes from ``.noise`` of one ``osc_stage`` held at 12 points of an
unkicked cycle of the same transient, its output clamped through a
noiseless 1 Ohm, which gives the output current PSD S(x, f). The white part
W(x) is S at 10 GHz and the rest is taken as slow. For three stages,

    S_ring(f) = 3 [ mean_x(h² W) + (mean_x(h sqrt(S - W)))² ] / (2 pi f)²

so white noise enters through the rms of the sensitivity and slow noise
through its mean. The time-domain ring jitter is the white part alone,
ring_jitter = sqrt(3 mean_x(h² W) T / 2) T / (2 pi) for a ring period T.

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
                         0.4 and 0.5 V (cubic in vctrl) and of bands 0 and 63 at vdd/2; the
                         other bands from a fit of 1/f quadratic in the band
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

RESULTS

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
