gwaith-clock reference deck for the speed of a machine
* ----------------------------------------------------------------------------
* reference_speed.sp   Fixed transient that times the machine
* ----------------------------------------------------------------------------

* The deck holds no part of the design, so its CPU time a point moves only
* with the machine and the simulator. tools/refspeed.py runs it and prints
* milliseconds a time point beside the CPU total of .ci/run.

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7

* ----------------------------------------------------------------- ring ---
.subckt stage vdd vss in out
Nup   out in vdd vdd pmos_rvt l=20n nfin=4
Ndown out in vss vss nmos_rvt l=20n nfin=4
Cload out vss 0.5f
.ends

vdd vdd 0 {vdd}
x1  vdd 0 n1  n2  stage
x2  vdd 0 n2  n3  stage
x3  vdd 0 n3  n4  stage
x4  vdd 0 n4  n5  stage
x5  vdd 0 n5  n6  stage
x6  vdd 0 n6  n7  stage
x7  vdd 0 n7  n8  stage
x8  vdd 0 n8  n9  stage
x9  vdd 0 n9  n10 stage
x10 vdd 0 n10 n11 stage
x11 vdd 0 n11 n1  stage

* --------------------------------------------------------------- analysis ---
.ic v(n1)=0 v(n2)={vdd} v(n3)=0
.options method=trap
.tran 0.2p 2n 0 0.2p
.meas tran period trig v(n1) val=0.35 rise=2 targ v(n1) val=0.35 rise=3

.control
run
rusage tranpoints
echo reference_speed_end
.endc
.end
