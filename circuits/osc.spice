* ----------------------------------------------------------------------------
* osc.spice   Three-stage starved ring with band banks
* ----------------------------------------------------------------------------
* The vdd port takes the ring's own supply, vddr from the ring regulator.
* band0..band5 high switches band capacitance in, so band 0 is the fastest.
* The band gates are driven at the full vdd, above the ring's swing.
* p1 feeds the output buffer and p2 the prescaler clock input. Both loads are
* under 2 % of a stage load, so p3 carries no dummy.

.subckt osc vdd vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3

* ---------------------------------------------------------------- ring ---
X1 vdd vss p3 p1 vctrl band0 band1 band2 band3 band4 band5 osc_stage
X2 vdd vss p1 p2 vctrl band0 band1 band2 band3 band4 band5 osc_stage
X3 vdd vss p2 p3 vctrl band0 band1 band2 band3 band4 band5 osc_stage

.ends osc
