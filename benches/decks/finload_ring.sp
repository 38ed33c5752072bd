* finload_ring.sp   Extracted, schematic and per-fin loaded rings of one kit cell
* ----------------------------------------------------------------------------
* The cells come from tools/kit_cells.py in the run folder, and
* benches/finload.py rewrites the settings group for each corner and cell.
* ----------------------------------------------------------------------------

* ------------------------------------------------------------- settings ---
.param vdd=0.70 tstop=1.5n tmax=1p
.temp 25
.include models_tt.sp
.include INVx4.sp
.include ../../circuits/wires.spice

* --------------------------------------------------------------- supply ---
Vdd vdd 0 {vdd}

* ring of the extracted
XE0 e0 e1 vdd 0 stage_ext
XE1 e1 e2 vdd 0 stage_ext
XE2 e2 e3 vdd 0 stage_ext
XE3 e3 e4 vdd 0 stage_ext
XE4 e4 e5 vdd 0 stage_ext
XE5 e5 e6 vdd 0 stage_ext
XE6 e6 e7 vdd 0 stage_ext
XE7 e7 e8 vdd 0 stage_ext
XE8 e8 e9 vdd 0 stage_ext
XE9 e9 e10 vdd 0 stage_ext
XE10 e10 e0 vdd 0 stage_ext

* ring of the schematic
XB0 b0 b1 vdd 0 stage_sch
XB1 b1 b2 vdd 0 stage_sch
XB2 b2 b3 vdd 0 stage_sch
XB3 b3 b4 vdd 0 stage_sch
XB4 b4 b5 vdd 0 stage_sch
XB5 b5 b6 vdd 0 stage_sch
XB6 b6 b7 vdd 0 stage_sch
XB7 b7 b8 vdd 0 stage_sch
XB8 b8 b9 vdd 0 stage_sch
XB9 b9 b10 vdd 0 stage_sch
XB10 b10 b0 vdd 0 stage_sch

* ring of the schematic with the per-fin load
XF0 f0 f1 vdd 0 stage_fin
XF1 f1 f2 vdd 0 stage_fin
XF2 f2 f3 vdd 0 stage_fin
XF3 f3 f4 vdd 0 stage_fin
XF4 f4 f5 vdd 0 stage_fin
XF5 f5 f6 vdd 0 stage_fin
XF6 f6 f7 vdd 0 stage_fin
XF7 f7 f8 vdd 0 stage_fin
XF8 f8 f9 vdd 0 stage_fin
XF9 f9 f10 vdd 0 stage_fin
XF10 f10 f0 vdd 0 stage_fin

* ------------------------------------------------------------- analysis ---
.ic v(e0)=0 v(e1)={vdd} v(e2)=0 v(b0)=0 v(b1)={vdd} v(b2)=0 v(f0)=0 v(f1)={vdd} v(f2)=0
.options method=trap
.tran 0.05p {tstop} 0 {tmax}

.meas tran ext_start when v(e0)='vdd/2' rise=2
.meas tran ext_end when v(e0)='vdd/2' rise=6
.meas tran ext_period param='(ext_end-ext_start)/4'
.meas tran sch_start when v(b0)='vdd/2' rise=2
.meas tran sch_end when v(b0)='vdd/2' rise=6
.meas tran sch_period param='(sch_end-sch_start)/4'
.meas tran fin_start when v(f0)='vdd/2' rise=2
.meas tran fin_end when v(f0)='vdd/2' rise=6
.meas tran fin_period param='(fin_end-fin_start)/4'

.end
