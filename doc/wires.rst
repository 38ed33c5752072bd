.. --------------------------------------------------------------------------
.. wires.rst   Every row with the wire loads doubled
.. --------------------------------------------------------------------------

=====================
1. Wire-load margins
=====================

Every local net of the leaves and levels carries a wire capacitor of
cwire, 0.15 fF in the sign-off configuration (``circuits/wires.spice``),
beside the per-fin device load of section 2. ASAP7 has no analog layout
here, so a doubled wire load of 0.30 fF (``circuits/wires_double.spice``)
stands in for the extracted wiring. The per-fin load keeps its values in
both files, because it belongs to the devices. The configuration variable
wire_load chooses the file, and ``make wires-double`` runs every row of the
configuration at every corner with ``-D wire_load=wires_double`` and keeps
the report in build/wires_double. Every figure below comes from the
schematic netlists.

1.1 Runs
========

The runs below are of the ring on vdd, before its regulator. ``make
wires-double`` has not been run on the ring on its regulated supply, so
the margins of this section are those of the former circuits, and the
supply bench's rows have no doubled-load figure.

The following table names the runs.

==========  ===========================================================================
Load        Run
==========  ===========================================================================
0.15 fF     sign-off run of ``.ci/run`` on a clean clone of revision d73d330
0.30 fF     ``make wires-double`` (``signoff run -j 4 --only spec -D
            wire_load=wires_double signoff/pll.toml``) on revision 5203237,
            whose circuits and benches are those of d73d330
==========  ===========================================================================

The run at 0.30 fF ended SIGNOFF FAIL with 31 of 37 items passed. The six
others are the rows of the mismatch bench, which stopped at ss before its
trim part: the bench checks that the committed model parameter set still
describes the ring, and at 0.30 fF band 6 at ss ran 1.31 % off the set
measured at 0.15 fF, against the 1 % that it allows. At tt and ff the
mismatch bench printed every figure as at 0.15 fF, but the sign-off run keeps no value of
a row that one corner failed to give, so the table shows them as not run.
The mismatch rows at ss were not measured at 0.30 fF.

1.2 Rows
========

The next table gives each row's figure and its margin to the nearer limit
at both loads, at each corner (and temperature where the row is held at
both). It is written by ``tools/wires_table.py`` from the two runs'
values.csv and the configuration's limits.

====================  ===========  =======  =======  =======  =======
Row                   Where        0.15 fF  Margin   0.30 fF  Margin
====================  ===========  =======  =======  =======  =======
bandwidth             ff           10.17    2.833    10.61    2.386
bandwidth             ss           11.1     1.896    10.81    2.193
bandwidth             tt           10.32    2.675    10.28    2.72
calref_settling       ff           49.5     100.5    49.6     100.4
calref_settling       ss           107.2    42.8     107.2    42.8
calref_settling       tt           74.3     75.7     74.3     75.7
cp_leak               ff temp=-40  0.0002   0.0998   0.0002   0.0998
cp_leak               ff temp=125  0.0298   0.0702   0.0298   0.0702
cp_leak               ss temp=-40  0.0162   0.0838   0.0162   0.0838
cp_leak               ss temp=125  0.0973   0.0027   0.0973   0.0027
cp_leak               tt temp=-40  0.0015   0.0985   0.0015   0.0985
cp_leak               tt temp=125  0.0582   0.0418   0.0582   0.0418
cp_leak_offsets       ff           0.0255   0.2245   not run
cp_leak_offsets       ss           4.279    -4.029   not run
cp_leak_offsets       tt           0.5697   -0.3197  not run
cp_mismatch           ff temp=-40  0.094    4.906    0.094    4.906
cp_mismatch           ff temp=125  0.338    4.662    0.338    4.662
cp_mismatch           ss temp=-40  0.059    4.941    0.059    4.941
cp_mismatch           ss temp=125  0.355    4.645    0.355    4.645
cp_mismatch           tt temp=-40  0.077    4.923    0.077    4.923
cp_mismatch           tt temp=125  0.315    4.685    0.315    4.685
cp_mismatch_random    ff           14       1        not run
cp_mismatch_random    ss           14.33    0.67     not run
cp_mismatch_random    tt           10.8     4.2      not run
divider_count         ff           0        0        0        0
divider_count         ss           0        0        0        0
divider_count         tt           0        0        0        0
divider_count_fast    ff           0        0        0        0
divider_count_fast    ss           0        0        0        0
divider_count_fast    tt           0        0        0        0
jitter                ff           0.6988   4.301    0.7      4.3
jitter                ss           3.407    1.593    3.109    1.891
jitter                tt           1.487    3.513    1.494    3.506
lock                  ff           3.586    6.414    4.382    5.618
lock                  ss           3.6      6.4      1.594    8.406
lock                  tt           4.771    5.229    5.005    4.995
lock_control_voltage  ff           0.3886   0.1114   0.3923   0.1077
lock_control_voltage  ss           0.2919   0.09191  0.2823   0.08235
lock_control_voltage  tt           0.3281   0.1281   0.3247   0.1247
lock_correction       ff           0.7794   0.2794   0.7186   0.2186
lock_correction       ss           1.031    0.5313   1.078    0.5777
lock_correction       tt           0.8802   0.3802   0.8583   0.3583
lock_correction_tt    tt           0.8802   0.3802   0.8583   0.3583
lock_count            ff           0        0        0        0
lock_count            ss           0        0        0        0
lock_count            tt           0        0        0        0
lock_count_tt         tt           0        0        0        0
lock_frequency        ff           0.01251  99.99    0.00431  100
lock_frequency        ss           5.772    94.23    5.423    94.58
lock_frequency        tt           0.5582   99.44    0.8633   99.14
lock_frequency_tt     tt           0.5582   99.44    0.8633   99.14
lock_time             ff           1.188    0.812    1.188    0.812
lock_time             ss           1.392    0.608    1.38     0.62
lock_time             tt           1.292    0.708    1.296    0.704
lock_tt               tt           4.771    5.229    5.005    4.995
logic_bench           tt           0        0        0        0
logic_route           tt           0        0        0        0
logic_slack_fast      tt           0.0205   0.0205   0.0205   0.0205
logic_slack_slow      tt           0.0487   0.0487   0.0487   0.0487
model_frequency_step  ff           11.61    8.387    13.27    6.73
model_frequency_step  ss           5.593    14.41    2.587    17.41
model_frequency_step  tt           7.774    12.23    9.294    10.71
model_phase_step      ff           4.149    15.85    4.509    15.49
model_phase_step      ss           3.771    16.23    4.017    15.98
model_phase_step      tt           3.641    16.36    3.669    16.33
osc_band_overlap      ff temp=-40  10.61    7.61     10.41    7.413
osc_band_overlap      ff temp=125  9.245    6.245    8.703    5.703
osc_band_overlap      ss temp=-40  8.484    5.484    7.999    4.999
osc_band_overlap      ss temp=125  7.103    4.103    6.601    3.601
osc_band_overlap      tt temp=-40  10.04    7.039    8.761    5.761
osc_band_overlap      tt temp=125  8.259    5.259    7.662    4.662
osc_bottom_edge       ff temp=-40  5.165    0.5347   5.162    0.5383
osc_bottom_edge       ff temp=125  4.727    0.9731   4.724    0.9758
osc_bottom_edge       ss temp=-40  1.937    3.763    1.936    3.764
osc_bottom_edge       ss temp=125  1.811    3.889    1.81     3.889
osc_bottom_edge       tt temp=-40  3.161    2.539    3.159    2.541
osc_bottom_edge       tt temp=125  2.924    2.776    2.923    2.777
osc_high_edge         ff temp=-40  9.006    1.006    8.951    0.9507
osc_high_edge         ff temp=125  8.884    0.8838   8.849    0.8492
osc_high_edge         ss temp=-40  8.779    0.7792   9.038    1.038
osc_high_edge         ss temp=125  8.794    0.7944   8.642    0.6423
osc_high_edge         tt temp=-40  8.799    0.7992   9.077    1.077
osc_high_edge         tt temp=125  8.983    0.9835   8.909    0.909
osc_low_edge          ff temp=-40  5.346    0.6538   5.334    0.6657
osc_low_edge          ff temp=125  5.357    0.6429   5.344    0.6564
osc_low_edge          ss temp=-40  5.332    0.6679   5.305    0.6951
osc_low_edge          ss temp=125  5.482    0.5184   5.438    0.5624
osc_low_edge          tt temp=-40  5.32     0.6802   5.308    0.692
osc_low_edge          tt temp=125  5.426    0.5741   5.405    0.5946
osc_top_edge          ff temp=-40  19.36    10.56    19.03    10.23
osc_top_edge          ff temp=125  17.2     8.401    16.91    8.111
osc_top_edge          ss temp=-40  11.05    2.253    10.84    2.036
osc_top_edge          ss temp=125  9.997    1.197    9.8      0.9999
osc_top_edge          tt temp=-40  14.83    6.032    14.56    5.761
osc_top_edge          tt temp=125  13.28    4.477    13.03    4.234
phase_margin          ff           55.61    5.608    55.59    5.594
phase_margin          ss           55.4     5.397    55.85    5.854
phase_margin          tt           57.95    7.945    57.98    7.976
power                 tt           1.582    10.42    1.593    10.41
power_stretch         tt           1.582    6.418    1.593    6.407
ref_spur              ff temp=-40  -68.1    33.1     -68.03   33.03
ref_spur              ff temp=125  -44.89   9.89     -44.84   9.84
ref_spur              ss temp=-40  -64.99   29.99    -64.9    29.9
ref_spur              ss temp=125  -51.81   16.81    -52.12   17.12
ref_spur              tt temp=-40  -68.33   33.33    -68.52   33.52
ref_spur              tt temp=125  -48.27   13.27    -48.44   13.44
ref_spur_stretch      ff temp=-40  -68.1    28.1     -68.03   28.03
ref_spur_stretch      ff temp=125  -44.89   4.89     -44.84   4.84
ref_spur_stretch      ss temp=-40  -64.99   24.99    -64.9    24.9
ref_spur_stretch      ss temp=125  -51.81   11.81    -52.12   12.12
ref_spur_stretch      tt temp=-40  -68.33   28.33    -68.52   28.52
ref_spur_stretch      tt temp=125  -48.27   8.27     -48.44   8.44
trim_bandwidth_high   ff           9.76     3.24     not run
trim_bandwidth_high   ss           11.48    1.521    not run
trim_bandwidth_high   tt           11.09    1.907    not run
trim_bandwidth_low    ff           8.922    1.922    not run
trim_bandwidth_low    ss           9.457    2.457    not run
trim_bandwidth_low    tt           9.294    2.294    not run
trim_cal_fail         ff           9        -9       not run
trim_cal_fail         ss           0        0        not run
trim_cal_fail         tt           0        0        not run
trim_phase_margin     ff           55.04    5.045    not run
trim_phase_margin     ss           54.81    4.808    not run
trim_phase_margin     tt           57.35    7.351    not run
====================  ===========  =======  =======  =======  =======

No row that ran fails with doubled wire loads. The top edge at ss and
125 C falls from 10.00 to 9.80 GHz, 1.00 GHz above its 8.8 GHz, and the
bottom edge at ff and -40 C stays at 5.16 GHz. The least overlap falls from
7.10 to 6.60 % at ss and 125 C. The settled phase error at tt rises from
4.77 to 5.01 ps, and the model agreement on the frequency step at ff from
11.6 to 13.3 %. The least margins of the locked rows stay with the pump's
leak at ss and 125 C (0.0027 %), which the wire load does not move, the
phase margin at ff (5.6 deg) and the bottom edge at ff and -40 C
(0.54 GHz).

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
