* Design:	INVt_ASAP7_75t_R
* Program:	"typed-in test cell in the layout of the kit's extracted netlists"

.subckt PM_INVt_ASAP7_75t_R%A vss 7 3 4
c1 3 vss 0.10f $X=0.072 $Y=0.135
c2 4 vss 30a $X=0.081
+ $Y=0.0245
r1 7 3 10.0 $w=1.3e-08 $l=4.95e-08 $layer=M1
r2 3 4 5.0 $layer=Gate_1
.ends

.subckt PM_INVt_ASAP7_75t_R%Y vss 9 5 6
c1 5 vss 0.04f $X=0.108
c2 6 vss 0.01f
r1 9 5 1.0 $layer=M1
r2 5 6 1.0 $layer=V0LISD
.ends

.subckt INVt_ASAP7_75t_R VSS VDD A Y
MM0 N_Y_5 N_A_3 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.0675
MM1 N_Y_6 N_A_4 VDD VDD pmos_rvt L=2e-08
+ W=5.4e-08 nfin=2 $X=0.0675
x_PM_INVt_ASAP7_75t_R%A vss A N_A_3 N_A_4 PM_INVt_ASAP7_75t_R%A
x_PM_INVt_ASAP7_75t_R%Y vss Y N_Y_5 N_Y_6 PM_INVt_ASAP7_75t_R%Y
cc_1 N_A_3 N_Y_5 0.02f
cc_2 N_A_4 N_Y_6 5a
.ends

* Design:	NANDt_ASAP7_75t_R
* Program:	"a cell whose top subcircuit never closes"

.subckt NANDt_ASAP7_75t_R VSS VDD A B Y
MM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
