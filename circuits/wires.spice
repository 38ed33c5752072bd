* ----------------------------------------------------------------------------
* wires.spice   Estimated load of every local net
* ----------------------------------------------------------------------------
.param cwire=0.15f

* Device capacitance that the model cards leave out, a fin, added to every
* netlist by tools/finload.py (Wire loads, section 1).
.param cfin_sd=0.004f
.param cfin_gate=0.0065f
.param cfin_gc=0.015f
