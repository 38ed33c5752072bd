* ----------------------------------------------------------------------------
* wires.spice   Estimated load of every local net
* ----------------------------------------------------------------------------
.param cwire=0.15f

* Device capacitance that the model cards leave out, a fin, added to every
* netlist by tools/finload.py (Wire-load margins, section 2).
.param cfin_sd=0.0044f
.param cfin_gate=0.00715f
.param cfin_gc=0.0165f
