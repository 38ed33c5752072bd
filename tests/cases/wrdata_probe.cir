wrdata probe, generates probe_plain.txt and probe_named.txt
* ----------------------------------------------------------------------------
* wrdata_probe.cir   Pulse with known edges written by wrdata
* ----------------------------------------------------------------------------
* Run here with ngspice -b wrdata_probe.cir. v(a) crosses 0.35 V rising at
* 55 ps and 255 ps and falling at 115 ps and 315 ps (30 % duty).

vsrc a 0 pulse(0 0.7 50p 10p 10p 50p 200p)
rload a b 1k
cload b 0 10f

.options method=trap
.control
set num_threads=1
tran 5p 400p 0 5p
wrdata probe_plain.txt v(a) v(b) i(vsrc)
set wr_vecnames
wrdata probe_named.txt v(a) v(b) i(vsrc)
.endc
.end
