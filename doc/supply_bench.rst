.. --------------------------------------------------------------------------
.. supply_bench.rst   Ring supply pushing, tone spur and noise jitter
.. --------------------------------------------------------------------------

================
1. Supply bench
================

The ring runs from vddr, which ringreg regulates from the IP's vdd against
the reference of ringref (about 0.565 V). The output buffer and the
prescaler input stay on vdd and take the ring's phases at vddr swing, and
the band switch gates are driven at vdd. The supply bench
(``benches/supply.py``) feeds this group from a board source through a
supply network and measures how far the ring's frequency follows the IP's
vdd. It runs under sign-off at every corner and at both temperature ends,
and by hand with ``python3 benches/supply.py --corner tt`` (``--temp`` for
another temperature).

1.1 Supply network
==================

The deck ``benches/decks/supply_ring.sp`` places the network below between
the board source and the IP's vdd node. The return path is ideal, so the
series elements stand for the whole loop. The top level carries the same
on-die decoupling.

============================  ==================  ================================
Element                       Value               Note
============================  ==================  ================================
Package and grid resistance   0.3 Ohm             series, board to die
Package and grid inductance   0.5 nH              series, board to die
On-die decoupling             2 nF x cscale       ideal capacitor on vdd
============================  ==================  ================================

The network resonates near 160 MHz at tt (145 MHz at cscale 1.2 and 180 MHz
at 0.8) with a Q of about 1.7, below the reference frequency, so a tone at
250 MHz on the board reaches the die at about 0.7 of its size at tt and
near 1.0 at ff. Every tone figure is referred to the die, so that the
rows do not take credit for the network. The network's own transfer at 250 MHz is
printed as ``network_transfer``.

1.2 Lock point
==============

Every figure is taken where the loop would hold the ring at 7.0 GHz. The
band is the one whose frequency at vctrl = 0.35 V is nearest 7.0 GHz. It is
found from bands 0 and 63 and then a guess interpolated in period with its
neighbour, two short runs at a time, and the frequency must fall with every
higher band. vctrl is then found by secant in 0.2 to 0.5 V to within
0.1 %. A band that does not reach 7.0 GHz in that range fails the bench.
The short runs count edges from 1.5 ns on with a 2 ps step. Every later
run counts from 16 ns on with a 1 ps step, after the package ringing and
most of the regulator's settling. In the operating point the ring is held
by its .ic and draws almost nothing, so a current source draws the ring's
mean current from vddr there and hands it to the ring over its first
20 ps. A DC run whose vddr still moves by more than 0.3 mV across its
4 ns window fails. The three DC runs share what is left of the settling,
so it cancels in the pushing slope.

1.3 Figures
===========

The bench prints the figures in the following table as ``name = number``
lines. The rows ``supply_pushing`` (at most 5 GHz/V) and ``supply_spur``
(at most -40 dBc) read the first two at every corner and at both
temperature ends.

==========================  =======  ==============================================================
Figure                      Unit     Method
==========================  =======  ==============================================================
pushing_ghz_per_v           GHz/V    larger magnitude of the two one-sided slopes, board at 0 and
                                     +-10 mV, against the mean of the die's vdd in each DC run
spur_dbc                    dBc      20 log10(beta / 2) of a 250 MHz tone of 1 mV at the die's vdd,
                                     from the change between the 2 mV and 4 mV board tone runs
spur_single_run_db          dB       the 2 mV run's own reading less spur_dbc
network_transfer            ratio    die tone per board tone at 250 MHz
tone_gain_ghz_per_v         GHz/V    peak frequency deviation per volt of die tone at 250 MHz
ring_vddr_gain_ghz_per_v    GHz/V    ring on a forced vddr, 10 mV either side of its regulated level
noise_gain_ratio            ratio    K(250 MHz) of section 1.4 over tone_gain_ghz_per_v
supply_noise_jitter_ps      ps rms   section 1.4, printed beside the jitter row, no row of its own
lock_ghz                    GHz      frequency of the nominal DC run
vddr_v                      V        mean vddr of the nominal DC run, 0.525 to 0.605 V by design
power_mw                    mW       every block on the die's vdd, nominal DC run
ring_power_mw               mW       the ring's current times vddr
buffer_power_mw             mW       the output buffer and the prescaler's input gate
regulator_power_mw          mW       the rest, the regulator's drop and the reference included
==========================  =======  ==============================================================

The tone runs hold four whole tone periods after the settling time. The
die's vdd and vddr are each fitted by a lock-in at 250 MHz with an offset
and a slope beside it. The ring's rising edges in the same window are
fitted with t(k) = k / f0 - beta / (2 pi f0) sin(w t(k) + phase), with a
quadratic in k to take up the carrier and any slow drift. The peak
frequency deviation is beta times 250 MHz. The two tone runs differ only in
the tone's size, so the spur is taken from the change in beta (as a phasor)
per change in the die's tone. Whatever both runs carry at 250 MHz, such as
the package still ringing from the start or the regulator still settling,
drops out. spur_single_run_db shows how far a single run would have read
above that.

1.4 Supply noise jitter
=======================

The jitter estimate assumes white noise of 100 nV/rtHz on the IP's vdd.
The ring's gain against vdd at each frequency is K(f) = Kr |H(f)|, where Kr
is ring_vddr_gain_ghz_per_v and H(f) is vddr / vdd from an ac run of
ringref and ringreg (``benches/decks/supply_ac.sp``) on their operating
point, with the ring replaced by a resistor that draws its average current
from the forced runs.
noise_gain_ratio checks that product against the tone run at 250 MHz. The
phase noise S_phi(f) = K(f)^2 S_v / f^2 is shaped by the high-pass of a
type-II second-order loop and integrated over 10 kHz to 100 MHz, one-sided.

=======================  ======================================================
Assumption               Value
=======================  ======================================================
Supply noise density     100 nV/rtHz, white, on the IP's vdd
Loop                     type-II second order, open-loop crossover 7 MHz
Damping                  0.707, which gives a phase margin of 65.5 deg
Integration band         10 kHz to 100 MHz
=======================  ======================================================

The 7 MHz crossover is the lowest bandwidth that the specification
allows, so it passes the most ring noise. The ac run leaves out the ring's
own small-signal conductance and capacitance on vddr, and any path from vdd
to the ring that bypasses vddr (the band gates and the buffer), so the
estimate holds only as far as noise_gain_ratio stays near 1.

1.5 Status
==========

The bench runs in sign-off at every corner and both temperature ends,
with the rows supply_pushing, supply_spur, regulator_phase_margin,
regulator_startup, regulator_vddr_low and regulator_vddr_high. Its
figures are given in the datasheet (section 6.4) and in Ring oscillator
and output buffer, section 1.6. At the crossings it was run by
``tools/crossings.py --bench supply`` (Crossings, section 1.4). One
corner-temperature took 2.2 to 2.6 CPU-minutes of ngspice in run D of
the datasheet, 14.5 in all.

The network's values are assumed, not taken from a package model, and the
noise density is a stated figure. The pump, bias, calref and filter are
not in the bench, so their path from vdd to vctrl is not counted (pending
supply_pump_path).
