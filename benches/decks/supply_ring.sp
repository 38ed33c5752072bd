gwaith-clock ring on its regulator behind the supply network
* ----------------------------------------------------------------------------
* supply_ring.sp   Ring, regulator and buffer behind the supply network
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/supply.py. It holds the
* corner header, the netlists and the settings: band, points, step, ftone,
* prime, and vctrl_N, board_N, tone_N and tstop_N of each point.
.include supply_ring.inc

* ------------------------------------------------------------ settings ---
.param bit0 = {floor(band /  1) - 2 * floor(band /  2)}
.param bit1 = {floor(band /  2) - 2 * floor(band /  4)}
.param bit2 = {floor(band /  4) - 2 * floor(band /  8)}
.param bit3 = {floor(band /  8) - 2 * floor(band / 16)}
.param bit4 = {floor(band / 16) - 2 * floor(band / 32)}
.param bit5 = {floor(band / 32) - 2 * floor(band / 64)}

.csparam points = {points}
.csparam step   = {step}

* ------------------------------------------------------ supply network ---
* Board source, then the package and grid as one series R and L into the
* IP's vdd node. The return is ideal, so R and L stand for the whole loop.
* c_die is the on-die decoupling that the IP holds on vdd, the same value as
* the top level's. The tone is added in series with the board source, its
* amplitude set by the voltage of amp.
.param r_grid = 0.3
.param l_grid = 0.5n
.param c_die  = 2n

Vboard board  0     {vdd}
Vamp   amp    0     0
Btone  tone   board V = v(amp) * sin({2 * pi * ftone} * time)
Rgrid  tone   grid  {r_grid}
Lgrid  grid   vdd   {l_grid}
Cdie   vdd    0     {c_die * cscale}
Vss    vss    0     0

* ---------------------------------------------------------- regulator ---
* Vsip carries the current of every block on vdd, and none of the
* decoupling's, because the package still rings when the window opens.
Vsip   vdd    vip   0
Xref   vip vss vrref ringref
Xreg   vip vss vrref vddr ringreg

* ---------------------------------------------------------------- ring ---
* Zero-volt sources split the ring's current from the buffer's. The band
* gates are driven at the corner's vdd.
Vsring vddr   vring 0
Vsbuf  vip    vddb  0
Vctrl  vctrl  0     {vctrl_0}
Vband0 band0  0     {vdd * bit0}
Vband1 band1  0     {vdd * bit1}
Vband2 band2  0     {vdd * bit2}
Vband3 band3  0     {vdd * bit3}
Vband4 band4  0     {vdd * bit4}
Vband5 band5  0     {vdd * bit5}

Xosc   vring vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc

* The ring held by its .ic draws almost nothing in the operating point, and
* its mean current once it runs. Bprime draws prime amperes from vddr in the
* operating point and hands them to the ring over its first 20 ps, so that
* the regulator starts near where it settles.
Vprime primeset 0 {prime}
Bprime vddr 0 I = v(primeset) * max(0, 1 - time / 20p)
Xbuf   vddb vss p1 clk_out outbuf
Cload  clk_out 0 {20f * cscale}
Npre_p pre p2 vddb vddb pmos_rvt l=20n nfin=2
Npre_n pre p2 vss vss nmos_rvt l=20n nfin=2
Cpre   pre 0 {cwire}
CW_p1  p1  0 {cwire}
CW_p2  p2  0 {cwire}
CW_p3  p3  0 {cwire}

* Starts the ring away from its metastable point.
.ic v(p1)=0 v(p2)=0.5 v(p3)=0
* The operating point failed on the package node at tt and -40 C (band 19,
* 0.425 V) without a start near the board level.
.nodeset v(tone)={vdd} v(grid)={vdd} v(vdd)={vdd}
.options method=trap

* ------------------------------------------------------------ analysis ---
* Each point writes supply_ring_N.txt. In batch mode every point's vectors
* are dropped after writing, and ngspice quits at the end.
.control
let point = 0
while point < points
  let volt = vctrl_{$&point}
  let level = board_{$&point}
  let amplitude = tone_{$&point}
  let stop = tstop_{$&point}
  alter vctrl dc = $&volt
  alter vboard dc = $&level
  alter vamp dc = $&amplitude
  tran 1p $&stop 0 $&step
  rusage tranpoints
  set wr_vecnames
  wrdata supply_ring_{$&point}.txt v(p1) v(clk_out) v(vdd) v(vddr) i(vsip) i(vsring) i(vsbuf)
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
