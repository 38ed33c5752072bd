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

=======================
2. Per-fin device load
=======================

The kit's BSIM-CMG model cards carry no junction or middle-of-line
capacitance, while the kit's extracted standard cells do. Every netlist with
transistors therefore gets a per-fin device load from ``tools/finload.py``.
For each fin, a drain or source terminal gets cfin_sd to the device's body
net, the gate gets cfin_gate to the body net, and the gate couples to the
drain and to the source with cfin_gc each. The values are parameters of the
wire-load files, and ``circuits/wires_double.spice`` keeps them at the
values of ``circuits/wires.spice`` because they belong to the devices, not
to the wiring.

The values in use are given in the following table.

=========  ==========  =============================================
Term       Value       Placed
=========  ==========  =============================================
cfin_sd    0.0044 fF   drain and source fin to body
cfin_gate  0.00715 fF  gate fin to body
cfin_gc    0.0165 fF   gate fin to drain and gate fin to source
=========  ==========  =============================================

The figures are a schematic-level estimate drawn from the kit's own
extracted cells. They are not taken from an extracted layout of this
design, which has no analog layout.

2.1 Method
==========

``tools/kit_cells.py`` converts each kit cell (RVT) from the extracted
netlist and the CDL under ``$PDK_ROOT/asap7/netlist`` into runnable
subcircuits in build/finload. Text after each ``$`` is dropped, the devices
are renamed N... for the OSDI model and W= is removed. Three stages are
written for each cell: the extraction, the bare CDL, and the CDL with the
per-fin load that ``tools/finload.py`` adds, the same tool that loads every
netlist of the design. Inputs other than A are tied high, so NAND2xp5 rings
through A, the lower device of its NMOS stack.

The deck ``benches/decks/finload_ring.sp`` holds an 11-stage ring of each
stage, and ``benches/finload.py`` runs it for each cell at each corner with
trap integration and a 1 ps largest step. The period is taken from rising
edges 2 to 6 at vdd/2. The corners are those of sign-off, listed in the
next table.

======  =======  =====  ======
Corner  Models   VDD    Temp
======  =======  =====  ======
tt      7nm_TT   0.700  25 C
ss      7nm_SS   0.665  125 C
ff      7nm_FF   0.735  -40 C
======  =======  =====  ======

The split between the three terms comes from the capacitance that the
extracted INVx1, INVx2, INVx4 and INVx8 carry by net, as printed by
``python3 tools/kit_cells.py --sums``. A straight-line fit of those sums
against 6 to 48 fins gives 0.0163 fF a gate fin from the input net to
ground, 0.0114 fF a gate fin of coupling from input to output, and
0.0025 fF a drain fin from the output net to ground. The coupling sets
cfin_gc, the input's remainder to ground sets cfin_gate (0.0049 fF), and
cfin_sd takes the output figure rounded up to 0.003 fF. These figures times
1.3, rounded, give the starting values (cfin_sd 0.004, cfin_gate 0.0065,
cfin_gc 0.015 fF), and the rings then set one further scale on all three.

2.2 Ring results
================

The next table gives the ring frequency ratios. ext/sch is the extracted
ring against the bare one, and fin/ext is the loaded ring against the
extracted one, at the starting values (scale 1.0) and at the scale 1.1 in
use. The column at 1.1 is from ``make
finload-check`` on revision 0e98f23, and the column at 1.0 from
``python3 benches/finload.py --scale 0.909091`` on the same revision and
cells. Every figure is from the kit's extracted cells and their schematics.

========  ======  =======  =======  ===========  ===========
Cell      Corner  ext GHz  ext/sch  fin/ext 1.0  fin/ext 1.1
========  ======  =======  =======  ===========  ===========
INVx1     tt      7.153    0.464    1.076        1.024
INVx2     tt      8.209    0.533    0.937        0.893
INVx4     tt      8.161    0.530    0.943        0.898
INVx8     tt      7.747    0.503    0.993        0.946
NAND2xp5  tt      4.843    0.520    0.972        0.926
INVx1     ss      5.062    0.439    1.076        1.022
INVx2     ss      5.869    0.509    0.928        0.881
INVx4     ss      5.882    0.510    0.926        0.880
INVx8     ss      5.707    0.495    0.954        0.906
NAND2xp5  ss      3.452    0.493    0.963        0.915
INVx1     ff      9.932    0.500    1.075        1.028
INVx2     ff      11.239   0.566    0.950        0.908
INVx4     ff      11.059   0.557    0.966        0.923
INVx8     ff      10.212   0.514    1.046        0.999
NAND2xp5  ff      6.642    0.559    0.978        0.936
========  ======  =======  =======  ===========  ===========

The bare inverters scale exactly with their fins, so every inverter size
gives the same bare and loaded ring (15.40 and 7.33 GHz at tt), while the
extracted rings spread from 0.464 to 0.533 of bare. INVx1 carries more
capacitance a fin than the larger cells (0.022 fF a gate fin to ground on
its input net against 0.017 fF for INVx8), which is a fixed part of each
cell that no per-fin term can follow. For this reason no single scale
brings every cell within 5 % of its extracted ring. At scale 1.0 the loaded
ring ran from 7.4 % slow to 7.6 % fast. The 5 % match is not met, and
``make finload-check`` prints the worst row as outside.

2.3 Liberty cross-check
=======================

The kit's NLDM Liberty (RVT, TT, 0.7 V, 25 C) is not held under
``$PDK_ROOT``, so it is read from the asap7 platform of the ORFS flow under
``$FLOW_HOME``. The deck ``benches/decks/finload_pin.sp`` drives the A input
of each stage with 10 ps edges into 0.72 fF, the smallest Liberty load, and
integrates the input charge over each edge. The following table gives the
mean of the rising and falling figures at tt, in fF, beside the Liberty
capacitance of pin A. It is from the same ``make finload-check`` run, and
the column at scale 1.0 from ``python3 benches/finload.py --pin --corner tt
--scale 0.909091``.

========  =======  ==============  ============  ============  ============  ============
Cell      Liberty  Liberty range   Extracted     Bare          Scale 1.0     Scale 1.1
========  =======  ==============  ============  ============  ============  ============
INVx1     0.620    0.453 to 0.620  0.614 (0.99)  0.326 (0.53)  0.635 (1.02)  0.665 (1.07)
INVx2     1.193    0.869 to 1.193  1.171 (0.98)  0.650 (0.55)  1.268 (1.06)  1.330 (1.12)
INVx4     2.337    1.712 to 2.337  2.290 (0.98)  1.303 (0.56)  2.534 (1.08)  2.657 (1.14)
INVx8     4.611    3.323 to 4.611  4.525 (0.98)  2.616 (0.57)  5.078 (1.10)  5.322 (1.15)
NAND2xp5  0.496    0.384 to 0.496  0.481 (0.97)  0.267 (0.54)  0.517 (1.04)  0.542 (1.09)
========  =======  ==============  ============  ============  ============  ============

The ratio to the Liberty figure is given in parentheses. The extracted
stages read 0.97 to 0.99 of the Liberty capacitance, so the method agrees
with the kit's own characterization to 3 %. The bare schematic reaches only
0.53 to 0.57 of it. With the values in use the loaded stage reads 1.07 to
1.15 of the Liberty capacitance, above it for every cell. The SS and FF
Liberty (0.63 V at 100 C, 0.77 V at 0 C) was not compared, because its
conditions are not those of the sign-off corners. Cell delays into a Liberty load were
not compared.

2.4 Chosen values
=================

The scale is the smallest in steps of 0.1 at which no loaded ring runs
more than 5 % faster than its extracted ring, so that the estimate errs
towards more load. At 1.1 the fastest loaded ring is INVx1 at ff, 2.8 %
faster than its extracted ring, and the slowest is INVx4 at ss, 12.0 %
slower. The larger cells, which resemble the wide devices of the design
best, read 0.88 to 1.00. The input capacitance sits 7 to 15 % above the
Liberty figure. Scale 1.0 was the only other value run.
