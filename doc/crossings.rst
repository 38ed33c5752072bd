.. --------------------------------------------------------------------------
.. crossings.rst   Block benches between the sign-off corners
.. --------------------------------------------------------------------------

=============
1. Crossings
=============

The sign-off corners move process, supply, temperature and the passives
together. The crossings below pull them apart. ``make crossings``
(``tools/crossings.py``) runs each block's own bench once at each crossing,
with the same environment that signoff gives a bench, on the schematic
netlists, and keeps the runs in build/crossings. The pump bench holds bias,
cp and cpamp, the osc bench osc_stage and outbuf, the divider bench the
prescaler and counters, and the model bench measures inbuf, pfd, calref
and lf with the ring and pump and runs the loop model at every N. The
mismatch and loop benches were not run at the crossings.

1.1 Conditions
==============

The following table gives the four crossings. The passive scale multiplies
every resistor (rscale) and capacitor (cscale) of the leaves.

================  =========  ==========  ================  ==============
Crossing          Devices    Supply (V)  Temperature (C)   Passives
================  =========  ==========  ================  ==============
ss_cold           ss         0.665       -40               1.2
ff_hot_low        ff         0.665       125               0.8
ss_passive_low    ss         0.665       125               0.8
ff_passive_high   ff         0.735       -40               1.2
================  =========  ==========  ================  ==============

1.2 Figures
===========

The next table gives every figure that the benches printed, from one run
of ``make crossings`` (ss_cold's divider from a second run of
``tools/crossings.py ss_cold``, after the first met a run folder that an
earlier, stopped run was still writing). Limits are those of the rows
that read each figure.

==================  ===========  ========  ==========  ===============  ===============
Figure              Limit        ss_cold   ff_hot_low  ss_passive_low   ff_passive_high
==================  ===========  ========  ==========  ===============  ===============
pump mismatch_pct   at most 5    0.059     0.346       0.412            0.111
pump leak_pct       at most 0.1  0.0150    0.0975      0.1784, missed   0.0002
osc fmin_ghz        at most 6    5.3240    5.2807      5.2477           5.4114
osc fmax_ghz        at least 8   8.9052    8.9473      9.0316           8.9282
osc overlap_pct     at least 3   9.882     10.817      11.369           8.774
divider count       0            0         0           0                0
divider count_fast  0            0         0           0                0
divider delay (ps)  none         103.31    85.00       118.90           64.37
model lock_us       at most 2    1.352     1.192       1.200            1.360
model bw_mhz        7 to 13      9.720     10.663      10.763           8.174
model pm_deg        at least 50  57.18     55.71       55.63            58.97
model jitter_ps     at most 5    1.432     1.020       1.449            0.769
model vctrl_v       0.2 to 0.5   0.307     0.309       0.311            0.386
==================  ===========  ========  ==========  ===============  ===============

Every block works at every crossing, and every figure meets its row but
one. The jitter is an estimate with the BSIM-CMG flicker defaults, because
ASAP7 has no flicker parameters of its own.

1.3 Pump leak with low passives at ss
=====================================

With ss devices, 125 C and the passives at 0.8, the off pump leaks
0.1784 % of Icp at TRIM_MAX (code 16) and vout 0.5 V, against the 0.1 % of
the row cp_leak. The beta multiplier's resistor sets the bias current, so
at 0.8 the pump runs at 130 uA at code 16 and 0.5 V (109 uA at the ss
corner), and vbp falls to 0.214 V (0.256 V at the ss corner). An off UP unit then sees about 0.29 V from its gate
to vout and passes a current that grows with every millivolt between its
return node and vout (Charge pump, section 3.2). At code 8 the same
crossing leaks at most 0.049 %. The case is not mended and stands in the
pending list.

Calibration does not pick code 16 at this crossing. The model bench there
calibrates every N from 24 to 32 to code 8 without cal_fail (Icp 81.9 uA,
dC 145 to 150), and locks at 0.311 to 0.352 V. The leak that the loop
meets at this crossing is therefore the 0.049 % of code 8. The row cp_leak
holds both ends of the trim range at every condition, so the case stays
listed.

The pump bench was run again at this crossing after the matched trim of the
bias (Charge pump, section 3.4), on revision 292a5c9 through the crossing
tool's run_bench. The other crossings and benches were not run again after
that change or after the ring's lifted starved node (Ring oscillator and
output buffer, section 1.1), so the table above holds the previous
circuits. The pump at code 16 runs at 124 uA at 0.5 V, vbp falls to 0.226
V, and the leak there is 0.1463 % of Icp, still against 0.1 %. Code 8 leaks
at most 0.0552 %, the mismatch is at most 0.330 % and the spur -49.09 dBc
(code 8, 0.5 V). The case stands in the pending list.

A second run, ``tools/crossings.py ss_passive_low`` on revision ed08a9f
(whose pump bench also runs the reference spur), repeats every figure of
that crossing in the table above and reads a spur of -50.92 dBc (code 16,
0.5 V), against the -35 dBc of ref_spur.

``tools/crossings.py ss_passive_low`` on revision 2aa2015, with the per-fin
device load on every netlist and the ring redesigned on it, read a leak of
0.1463 % at code 16 and 0.5 V and 0.0552 % at code 8, a mismatch of at most
0.330 % and a spur of -49.87 dBc. The model bench there calibrates every N
to code 13 without cal_fail (bandwidth 11.17 MHz, margin 55.7 deg at the
worst N). The pump bench measures only codes 8 and 16, so the leak at
code 13 was not measured. The case stands in the pending list.

1.4 Ring regulator
==================

The supply bench holds ringref, ringreg, the ring on vddr and the output
buffer behind the supply network (Supply bench, section 1). It ran at
every crossing by ``tools/crossings.py --bench supply`` on revision
af053e6, with the DC and tone runs counted from 12 ns. ss_cold stopped
there because vddr still moved 0.33 mV across the window, and ran through
after the count was moved to 16 ns (revision 3b0ead8). The other benches
were not run again on the ring on its regulator. The figures are given
below.

================================  ===============  ========  ==========  ===============  ===============
Figure                            Limit            ss_cold   ff_hot_low  ss_passive_low   ff_passive_high
================================  ===============  ========  ==========  ===============  ===============
pushing_ghz_per_v                 at most 5        1.27      0.72        0.51             0.69
spur_dbc                          at most -40      -68.07    -65.52      -67.87           -64.06
regulator_phase_margin_deg        at least 60      64.6      68.4        64.7             59.9, missed
regulator_startup_ns              at most 1000     790       95          123              655
regulator_vddr_low_v              at least 0.525   0.570     0.555       0.566            0.563
regulator_vddr_high_v             at most 0.605    0.573     0.564       0.576            0.566
supply_noise_jitter_ps            none             0.52      0.43        0.41             0.38
power_mw                          none             0.68      1.07        0.88             1.17
================================  ===============  ========  ==========  ===============  ===============

The regulator's phase margin reads 59.9 deg at ff_passive_high, where the
output capacitor is at 1.2 times nominal and the devices are fast and cold,
against the 60 deg of its own row. The case stands in the pending list.
