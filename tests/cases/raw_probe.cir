raw probe, generates raw_probe.raw
* ----------------------------------------------------------------------------
* raw_probe.cir   Ramp written as an ASCII rawfile
* ----------------------------------------------------------------------------
* Run here with `ngspice -b -r raw_probe.raw raw_probe.cir` and `set
* filetype=ascii` in .spiceinit. v(a) rises from 0 to 0.7 V over 0 to 1 ns,
* so it crosses 0.35 V at 0.5 ns, and falls back over 2 to 3 ns.

vsrc a 0 pwl(0 0 1n 0.7 2n 0.7 3n 0)
rload a b 1k
cload b 0 1p

.save v(a) v(b)
.tran 0.5n 3n 0 0.5n
.end
