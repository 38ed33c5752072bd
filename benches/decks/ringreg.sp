gwaith-clock ring supply regulator, operating point, loop, rejection and start-up
* ----------------------------------------------------------------------------
* ringreg.sp   Ring regulator with a resistive ring load
* ----------------------------------------------------------------------------

* The include beside this deck holds the corner header (model card, .temp,
* vdd, rscale, cscale, wire loads), the ringref and ringreg netlists from
* build/netlist and the settings rload, tramp and tstop.
.include ringreg.inc

* ------------------------------------------------------------ supplies ---
* vdd ramps from 0 V in the transient only. The operating point and the
* .ac runs use its dc value.
Vdd   vdd  0  dc {vdd} ac 0 pwl(0 0 {tramp} {vdd})
Vss   vss  0  0
Vinj  vrin vrref dc 0 ac 0

* ------------------------------------------------------------- circuit ---
Xref  vdd vss vrref ringref
Xreg  vdd vss vrin vddr ringreg

* Stands in for the ring's supply current.
Rload vddr vss {rload}

* Both loops start from their working point, because the operating point
* of the deep-subthreshold reference pair does not always converge alone.
.nodeset v(vrref)=0.565 v(vddr)=0.565 v(xref.tap)=0.35 v(xref.tail)=0.25
+         v(xref.diode)=0.46 v(xref.drive)=0.45 v(xreg.diode)=0.45 v(xreg.gate)=0.4
+         v(xreg.tail)=0.2
.options method=trap rshunt=1e12

.csparam tramp = {tramp}
.csparam tstop = {tstop}

* ------------------------------------------------------------ analysis ---
.control
set wr_vecnames

* operating point
op
let vrref_op = v(vrref)
let vddr_op  = v(vddr)
let iload_op = v(vddr) / @rload[resistance]
let iq_op    = -i(vdd) - iload_op
print vrref_op vddr_op iq_op iload_op

* loop gain: with unity feedback the loop gain is H / (1 - H), where H is
* vddr over the amplifier's reference input
alter vinj ac = 1
ac dec 40 1 10g
let h      = v(vddr) / v(vrin)
let loop   = h / (1 - h)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac loop_dc_db find loopdb at=1
meas ac ugf        when loopdb=0
meas ac phase_ugf  find loopph when loopdb=0
let pm = phase_ugf + 180
print pm

* rejection from vdd, with the reference on the same vdd
alter vinj ac = 0
alter vdd  ac = 1
ac dec 40 1 10g
let rej = -db(v(vddr))
meas ac rej_dc    find rej at=1
meas ac rej_250m  find rej at=250e6
meas ac rej_worst min rej from=1 to=1g

* start-up from vdd = 0
alter vdd ac = 0
tran 0.2n $&tstop 0 0.5n
meas tran vddr_final find v(vddr) at=$&tstop
meas tran vddr_peak  max  v(vddr)
let band_lo = 0.99 * vddr_final
let band_hi = 1.01 * vddr_final
* A band edge that is never crossed keeps these values, so a missing
* entry reads as a failure and a missing overshoot as none.
let t_lo = tstop + 1
let t_hi = 0
meas tran t_lo when v(vddr)=$&band_lo cross=last
meas tran t_hi when v(vddr)=$&band_hi cross=last
let t_settle = t_lo - tramp
if t_hi > t_lo
  let t_settle = t_hi - tramp
end
print t_settle
echo ringreg_analysis_end
if $?batchmode
  quit
end
.endc

.end
