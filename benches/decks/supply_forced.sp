gwaith-clock ring on a forced supply
* ----------------------------------------------------------------------------
* supply_forced.sp   Ring frequency against a forced ring supply
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/supply.py. It holds the
* corner header, the netlists and the settings: band, vctrl, points, step,
* and vddr_N and tstop_N of each point.
.include supply_forced.inc

* ------------------------------------------------------------ settings ---
.param bit0 = {floor(band /  1) - 2 * floor(band /  2)}
.param bit1 = {floor(band /  2) - 2 * floor(band /  4)}
.param bit2 = {floor(band /  4) - 2 * floor(band /  8)}
.param bit3 = {floor(band /  8) - 2 * floor(band / 16)}
.param bit4 = {floor(band / 16) - 2 * floor(band / 32)}
.param bit5 = {floor(band / 32) - 2 * floor(band / 64)}

.csparam points = {points}
.csparam step   = {step}

* ------------------------------------------------------------ supplies ---
Vforce vring  0     {vddr_0}
Vbuf   vddb   0     {vdd}
Vss    vss    0     0
Vctrl  vctrl  0     {vctrl}
Vband0 band0  0     {vdd * bit0}
Vband1 band1  0     {vdd * bit1}
Vband2 band2  0     {vdd * bit2}
Vband3 band3  0     {vdd * bit3}
Vband4 band4  0     {vdd * bit4}
Vband5 band5  0     {vdd * bit5}

* ---------------------------------------------------------------- ring ---
Xosc   vring vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc
Xbuf   vddb vss p1 clk_out outbuf
Cload  clk_out 0 {20f * cscale}
Npre_p pre p2 vddb vddb pmos_rvt l=20n nfin=2
Npre_n pre p2 vss vss nmos_rvt l=20n nfin=2
Cpre   pre 0 {cwire}
CW_p1  p1  0 {cwire}
CW_p2  p2  0 {cwire}
CW_p3  p3  0 {cwire}

.ic v(p1)=0 v(p2)=0.5 v(p3)=0
.options method=trap

* ------------------------------------------------------------ analysis ---
.control
let point = 0
while point < points
  let level = vddr_{$&point}
  let stop = tstop_{$&point}
  alter vforce dc = $&level
  tran 1p $&stop 0 $&step
  rusage tranpoints
  set wr_vecnames
  wrdata supply_forced_{$&point}.txt v(p1) v(vring) i(vforce)
  echo supply_point_done $&point
  if $?batchmode
    destroy all
  end
  let point = point + 1
end
echo supply_analysis_end
if $?batchmode
  quit
end
.endc

.end
