* ----------------------------------------------------------------------------
* wires_double.spice   Every local net at twice its estimated load
* ----------------------------------------------------------------------------
.param cwire=0.30f
