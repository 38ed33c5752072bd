gwaith-clock ring oscillator, one band at a list of control voltages
* ----------------------------------------------------------------------------
* osc_band.sp   One ring band at a list of control voltages
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/osc.py, or by make
* deck-osc for a run by hand. It holds the corner header, the netlists and
* the settings: band, points, vctrl_N and tstop_N of each point, step and skip.
.include osc_band.inc

* ------------------------------------------------------------ settings ---
.param bit0 = {floor(band /  1) - 2 * floor(band /  2)}
.param bit1 = {floor(band /  2) - 2 * floor(band /  4)}
.param bit2 = {floor(band /  4) - 2 * floor(band /  8)}
.param bit3 = {floor(band /  8) - 2 * floor(band / 16)}
.param bit4 = {floor(band / 16) - 2 * floor(band / 32)}
.param bit5 = {floor(band / 32) - 2 * floor(band / 64)}
.param level = {vdd / 2}

.csparam points = {points}
.csparam step   = {step}

* ------------------------------------------------------------ supplies ---
Vring  vdd    0  {vdd}
Vbuf   vddb   0  {vdd}
Vss    vss    0  0
Vctrl  vctrl  0  {vctrl_0}
Vband0 band0  0  {vdd * bit0}
Vband1 band1  0  {vdd * bit1}
Vband2 band2  0  {vdd * bit2}
Vband3 band3  0  {vdd * bit3}
Vband4 band4  0  {vdd * bit4}
Vband5 band5  0  {vdd * bit5}

* ---------------------------------------------------------------- ring ---
* The ring runs from its regulator, as in the PLL. p1 drives the output
* buffer into 20 fF and p2 the prescaler's input gate, both on vdd.
Xref   vdd vss vrref ringref
Xreg   vdd vss vrref vddr ringreg
Xosc   vddr vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc
Xbuf   vddb vss p1 clk_out outbuf
Cload  clk_out 0 {20f * cscale}
Npre_p pre p2 vddb vddb pmos_rvt l=20n nfin=2
Npre_n pre p2 vss vss nmos_rvt l=20n nfin=2
Cpre   pre 0 {cwire}
CW_p1  p1  0 {cwire}
CW_p2  p2  0 {cwire}
CW_p3  p3  0 {cwire}
CW_rr  vrref 0 {cwire}
CW_dr  vddr 0 {cwire}

* Starts the ring away from its metastable point. A run that fails to
* start is run once more by benches/osc.py with rshunt in the include.
.ic v(p1)=0 v(p2)={vdd} v(p3)=0
.options method=trap

* ------------------------------------------------------------- measure ---
* Span from the first counted rising edge of p1 to its last. The driver
* divides it by the periods it counts in the written data.
.meas tran ring_span trig v(p1) val={level} rise={skip + 1}
+                    targ v(p1) val={level} rise=last

* ------------------------------------------------------------ analysis ---
* Each point writes osc_band_N.txt. In batch mode every point's vectors
* are dropped after writing, and ngspice quits at the end. Run by hand,
* the plots stay for viewing.
.control
let point = 0
while point < points
  let volt = vctrl_{$&point}
  let stop = tstop_{$&point}
  alter vctrl dc = $&volt
  tran 1p $&stop 0 $&step
  rusage tranpoints
  set wr_vecnames
  wrdata osc_band_{$&point}.txt v(p1) v(clk_out) v(vdd) v(vddr) i(vring) i(vbuf)
  echo osc_point_done $&point
  if $?batchmode
    destroy all
  end
  let point = point + 1
end
echo osc_analysis_end
if $?batchmode
  quit
end
.endc

.end
