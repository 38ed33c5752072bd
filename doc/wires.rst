.. --------------------------------------------------------------------------
.. wires.rst   Every row with the wire loads doubled
.. --------------------------------------------------------------------------

=====================
1. Wire-load margins
=====================

Every local net of the leaves and levels carries a wire capacitor of
cwire, 0.15 fF in the sign-off configuration (``circuits/wires.spice``).
ASAP7 has no analog layout here, so a doubled load of 0.30 fF
(``circuits/wires_double.spice``) stands in for the extracted layout. The
configuration variable wire_load chooses the file, and ``make
wires-double`` runs every row of the configuration at every corner with
``-D wire_load=wires_double`` and keeps the report in build/wires_double.
Every figure below comes from the schematic netlists.

1.1 Runs
========

The following table names the runs.

==========  ===========================================================================
Load        Run
==========  ===========================================================================
0.15 fF     sign-off run of ``.ci/run`` on a clean clone of revision 49e2cdc
0.30 fF     ``make wires-double`` (``signoff run -j 4 --only spec -D
            wire_load=wires_double signoff/pll.toml``) on revision 1ffae49, for
            every bench but the loop bench
0.30 fF     ``signoff sim -D wire_load=wires_double signoff/pll.toml loop --corner
            tt,ss,ff`` on revision 49e2cdc, for the loop bench with the logic
            co-simulated
==========  ===========================================================================

Revision 1ffae49 carries the spur runs of the pump bench and the in-lock
run at chgtol 1e-17, but its loop decks still take band, trim and pfd_en
from static sources, so the loop bench was run again at 0.30 fF on
revision 49e2cdc. That run holds the typical-corner rows (lock_tt and its
twins, power) at every corner as well, and the table gives them there with
no figure at 0.15 fF. The logic bench was not run at 0.30 fF, because it
ran outside the environment that ``.ci/run`` installs and could not import
cocotb. It simulates no wire load, so its figure cannot depend on cwire.
The three flow rows were not built at those revisions and failed in every
run, as the pending list then gave. The flow reads no wire load of the
analog blocks, so its figures do not depend on cwire.

1.2 Rows
========

The next table gives each row's figure and its margin to the nearer limit
at both loads, at each corner (and temperature where the row is held at
both). It is written by ``tools/wires_table.py`` from the runs'
values.csv and the configuration's limits, with the loop run given last so
that its rows replace those of revision 1ffae49.

====================  ===========  =======  =======  =======  ======
Row                   Where        0.15 fF  Margin   0.30 fF  Margin
====================  ===========  =======  =======  =======  ======
bandwidth             ff           8.283    1.283    8.373    1.373
bandwidth             ss           9.22     2.22     8.941    1.941
bandwidth             tt           9.367    2.367    9.308    2.308
cp_leak               ff temp=-40  0.0001   0.0999   0.0001   0.0999
cp_leak               ff temp=125  0.0313   0.0687   0.0313   0.0687
cp_leak               ss temp=-40  0.015    0.085    0.015    0.085
cp_leak               ss temp=125  0.0955   0.0045   0.0955   0.0045
cp_leak               tt temp=-40  0.0013   0.0987   0.0013   0.0987
cp_leak               tt temp=125  0.0578   0.0422   0.0578   0.0422
cp_mismatch           ff temp=-40  0.096    4.904    0.096    4.904
cp_mismatch           ff temp=125  0.329    4.671    0.329    4.671
cp_mismatch           ss temp=-40  0.059    4.941    0.059    4.941
cp_mismatch           ss temp=125  0.35     4.65     0.35     4.65
cp_mismatch           tt temp=-40  0.078    4.922    0.078    4.922
cp_mismatch           tt temp=125  0.315    4.685    0.315    4.685
cp_mismatch_random    ff           11.69    3.31     11.69    3.31
cp_mismatch_random    ss           11.69    3.31     11.69    3.31
cp_mismatch_random    tt           9.04     5.96     9.04     5.96
divider_count         ff           0        0        0        0
divider_count         ss           0        0        0        0
divider_count         tt           0        0        0        0
divider_count_fast    ff           0        0        0        0
divider_count_fast    ss           0        0        0        0
divider_count_fast    tt           0        0        0        0
jitter                ff           0.6405   4.359    0.645    4.355
jitter                ss           2.094    2.906    2.074    2.926
jitter                tt           1.031    3.969    1.061    3.939
lock                  ff           1.147    8.853    0.2677   9.732
lock                  ss           2.85     7.15     2.136    7.864
lock                  tt           1.148    8.852    0.3927   9.607
lock_control_voltage  ff           0.2788   0.07879  0.2813   0.0813
lock_control_voltage  ss           0.311    0.111    0.307    0.107
lock_control_voltage  tt           0.3231   0.1231   0.3712   0.1288
lock_correction       ff           0.8805   0.3805   0.7867   0.2867
lock_correction       ss           1.113    0.613    1.096    0.5965
lock_correction       tt           0.9695   0.4695   0.9184   0.4184
lock_correction_tt    ff           not run           0.7867   0.2867
lock_correction_tt    ss           not run           1.096    0.5965
lock_correction_tt    tt           0.9695   0.4695   0.9184   0.4184
lock_count            ff           0        0        0        0
lock_count            ss           0        0        0        0
lock_count            tt           0        0        0        0
lock_count_tt         ff           not run           0        0
lock_count_tt         ss           not run           0        0
lock_count_tt         tt           0        0        0        0
lock_frequency        ff           0.01957  99.98    0.01706  99.98
lock_frequency        ss           6.283    93.72    6.009    93.99
lock_frequency        tt           0.5752   99.42    0.5404   99.46
lock_frequency_tt     ff           not run           0.01706  99.98
lock_frequency_tt     ss           not run           6.009    93.99
lock_frequency_tt     tt           0.5752   99.42    0.5404   99.46
lock_time             ff           1.248    0.752    1.26     0.74
lock_time             ss           1.408    0.592    1.392    0.608
lock_time             tt           1.276    0.724    1.288    0.712
lock_tt               ff           not run           0.2677   9.732
lock_tt               ss           not run           2.136    7.864
lock_tt               tt           1.148    8.852    0.3927   9.607
logic_bench           tt           0        0        not run
model_frequency_step  ff           5.929    14.07    7.625    12.37
model_frequency_step  ss           5.692    14.31    4.29     15.71
model_frequency_step  tt           3.101    16.9     4.995    15
model_phase_step      ff           3.158    16.84    3.378    16.62
model_phase_step      ss           2.017    17.98    2.384    17.62
model_phase_step      tt           1.906    18.09    2.605    17.39
osc_band_overlap      ff temp=-40  11.12    8.125    11.23    8.234
osc_band_overlap      ff temp=125  10.61    7.607    10.68    7.682
osc_band_overlap      ss temp=-40  9.882    6.882    9.954    6.954
osc_band_overlap      ss temp=125  8.424    5.424    8.684    5.684
osc_band_overlap      tt temp=-40  10.74    7.738    10.83    7.83
osc_band_overlap      tt temp=125  9.744    6.744    9.826    6.826
osc_high_edge         ff temp=-40  9.011    1.011    8.956    0.9561
osc_high_edge         ff temp=125  8.94     0.9396   9.011    1.011
osc_high_edge         ss temp=-40  8.905    0.9052   8.893    0.8931
osc_high_edge         ss temp=125  8.896    0.8963   8.358    0.3579
osc_high_edge         tt temp=-40  8.906    0.906    8.964    0.9641
osc_high_edge         tt temp=125  9.037    1.037    8.951    0.9512
osc_low_edge          ff temp=-40  5.843    0.1574   5.836    0.1637
osc_low_edge          ff temp=125  5.324    0.6763   5.342    0.6576
osc_low_edge          ss temp=-40  5.324    0.676    5.298    0.7025
osc_low_edge          ss temp=125  5.374    0.6259   5.282    0.7183
osc_low_edge          tt temp=-40  5.314    0.6862   5.294    0.7064
osc_low_edge          tt temp=125  5.365    0.635    5.377    0.6235
phase_margin          ff           54.49    4.487    54.58    4.577
phase_margin          ss           56.88    6.879    57.09    7.092
phase_margin          tt           58.08    8.078    58.13    8.126
power                 ff           not run           1.547    10.45
power                 ss           not run           0.6904   11.31
power                 tt           0.9907   11.01    0.9957   11
power_stretch         ff           not run           1.547    6.453
power_stretch         ss           not run           0.6904   7.31
power_stretch         tt           0.9907   7.009    0.9957   7.004
ref_spur              ff temp=-40  -70.5    35.5     -70.64   35.64
ref_spur              ff temp=125  -46.87   11.87    -46.96   11.96
ref_spur              ss temp=-40  -68.53   33.53    -68.63   33.63
ref_spur              ss temp=125  -54.61   19.61    -54.79   19.79
ref_spur              tt temp=-40  -71.17   36.17    -71.33   36.33
ref_spur              tt temp=125  -50.84   15.84    -50.87   15.87
ref_spur_stretch      ff temp=-40  -70.5    30.5     -70.64   30.64
ref_spur_stretch      ff temp=125  -46.87   6.87     -46.96   6.96
ref_spur_stretch      ss temp=-40  -68.53   28.53    -68.63   28.63
ref_spur_stretch      ss temp=125  -54.61   14.61    -54.79   14.79
ref_spur_stretch      tt temp=-40  -71.17   31.17    -71.33   31.33
ref_spur_stretch      tt temp=125  -50.84   10.84    -50.87   10.87
====================  ===========  =======  =======  =======  ======


No row fails with doubled wire loads. The largest moves are fmax at ss
and 125 C (8.896 to 8.358 GHz, margin 0.90 to 0.36 GHz), the model's lock
voltage at tt (0.323 to 0.371 V), the model agreement on the frequency
step at ff (5.93 to 7.63 %), the correction ratio at ff (0.88 to 0.79,
margin 0.38 to 0.29) and the divider delay, which has no row (tt 86.2 to
104.1 ps, divider bench). Their causes were not examined in these runs.
The spur moves by at most 0.18 dB. The least margins of the locked rows
stay with the phase margin at ff (4.6 deg) and the ring's bottom edge at
ff and -40 C (0.16 GHz).
