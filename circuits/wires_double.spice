* ----------------------------------------------------------------------------
* wires_double.spice   Every local net at twice its estimated load
* ----------------------------------------------------------------------------
.param cwire=0.30f

* The per-fin device load is a property of the devices, not of the wiring,
* so it stays at its value in wires.spice.
.param cfin_sd=0.0044f
.param cfin_gate=0.00715f
.param cfin_gc=0.0165f
