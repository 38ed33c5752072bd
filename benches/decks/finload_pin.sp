* finload_pin.sp   Input charge of one kit cell, extracted, bare and loaded
* ----------------------------------------------------------------------------
* benches/finload.py rewrites the settings group for each corner and cell.
* ----------------------------------------------------------------------------

* ------------------------------------------------------------- settings ---
.param vdd=0.70 tstop=1.5n tmax=1p
.temp 25
.include models_tt.sp
.include INVx1.sp
.include ../../circuits/wires.spice

* --------------------------------------------------------------- supply ---
Vdd vdd 0 {vdd}

* -------------------------------------------------------------- drivers ---
* Input edges of 10 ps into the smallest Liberty load, 0.72 fF.
.param tedge=10p cload=0.72f
VE ea 0 pwl(0 0 100p 0 '100p+tedge' {vdd} 400p {vdd} '400p+tedge' 0)
VB ba 0 pwl(0 0 100p 0 '100p+tedge' {vdd} 400p {vdd} '400p+tedge' 0)
VF fa 0 pwl(0 0 100p 0 '100p+tedge' {vdd} 400p {vdd} '400p+tedge' 0)

XE ea ey vdd 0 stage_ext
XB ba by vdd 0 stage_sch
XF fa fy vdd 0 stage_fin
CE ey 0 {cload}
CB by 0 {cload}
CF fy 0 {cload}

* ------------------------------------------------------------- analysis ---
.options method=trap
.tran 0.05p 700p 0 {tmax}

.meas tran ext_rise integ i(VE) from=90p to=390p
.meas tran ext_fall integ i(VE) from=390p to=690p
.meas tran sch_rise integ i(VB) from=90p to=390p
.meas tran sch_fall integ i(VB) from=390p to=690p
.meas tran fin_rise integ i(VF) from=90p to=390p
.meas tran fin_fall integ i(VF) from=390p to=690p

.end
