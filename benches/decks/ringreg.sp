gwaith-clock ring regulator, operating point, loop, rejection, start-up and noise
* ----------------------------------------------------------------------------
* ringreg.sp   Ring regulator with a resistive ring load
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/supply.py, which runs
* it at the ring's lightest and heaviest load. It holds the corner header
* (model card from $PDK_ROOT, .temp, vdd, rscale, cscale, the wire-load
* file), the netlists as merged by benches/merge.py, and the load rload in
* ohms.
.include ringreg.inc

* ------------------------------------------------------------ settings ---
.param tramp  = 1u
.param tstop  = 4u
.csparam tramp = {tramp}
.csparam tstop = {tstop}
.csparam vdd   = {vdd}

* ------------------------------------------------------------ supplies ---
Vdd    vdd    0  dc {vdd} ac 0 pwl(0 0 {tramp} {vdd})
Vss    vss    0  0

* ------------------------------------------------------------ regulator ---
* Vinj sits between the reference and the amplifier input, so that the
* closed loop can be driven from vrref without changing the operating point.
Xref   vdd vss vref ringref
Vinj   vrref  vref  dc 0 ac 0
Xreg   vdd vss vrref vddr ringreg
Rring  vddr   0  {rload}

.options method=trap

* ------------------------------------------------------------ analysis ---
.control
set wr_vecnames

* operating point
op
let iq = -i(vdd) - v(vddr) / $&rload
let vrref_op = v(vrref)
let vddr_op = v(vddr)
echo ringreg_vrref = $&vrref_op
echo ringreg_vddr = $&vddr_op
echo ringreg_iq = $&iq

* loop gain
* The loop closes inside ringreg, so it is not broken. Its gain L is read
* from the closed-loop response H = vfb / vrref = L / (1 + L), which holds
* because the amplifier input is a gate. The feedback node is read inside
* ringreg, so the divider's own zero is part of L.
alter vinj ac = 1
ac dec 40 10k 10G
let closed = v(xreg.vfb) / v(vrref)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ringreg_ugf when loop_db = 0
meas ac ringreg_ph_ugf find loop_ph when loop_db = 0
meas ac ringreg_loop_dc find loop_db at = 10k
let ringreg_pm = 180 + ringreg_ph_ugf
echo ringreg_pm = $&ringreg_pm

* supply rejection
alter vinj ac = 0
alter vdd ac = 1
ac dec 40 10k 10G
let rejection = -db(v(vddr))
let ref_rejection = -db(v(vrref))
meas ac ringreg_psrr_dc find rejection at = 10k
meas ac ringreg_psrr_250m find rejection at = 250meg
meas ac ringreg_psrr_min min rejection
meas ac ringref_psrr_dc find ref_rejection at = 10k

* start-up from 0 V
* The source keeps its dc value for op and ac, and ramps in tran.
tran 0.5n $&tstop 0 1n uic
meas tran ringreg_final avg v(vddr) from = 3.5u to = 4u
let error = abs(v(vddr) / ringreg_final - 1)
meas tran ringreg_t_out when error = 0.01 cross = last
meas tran ringreg_peak max v(vddr)
let ringreg_settle = ringreg_t_out - tramp
echo ringreg_settle = $&ringreg_settle
wrdata ringreg_start.txt v(vdd) v(vddr) v(vrref)

* output noise
* One frequency a run, so that each density is read without interpolation.
noise v(vddr) vdd dec 1 100k 100k
let ringreg_noise_100k = onoise_spectrum
echo ringreg_noise_100k = $&ringreg_noise_100k
noise v(vddr) vdd dec 1 10meg 10meg
let ringreg_noise_10m = onoise_spectrum
echo ringreg_noise_10m = $&ringreg_noise_10m
noise v(vddr) vdd dec 1 30meg 30meg
let ringreg_noise_30m = onoise_spectrum
echo ringreg_noise_30m = $&ringreg_noise_30m
echo ringreg_analysis_end
if $?batchmode
  quit
end
.endc

.end
