v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lf.sch   Loop filter with calibration gate
------------------------------------------------------------} -360 -360 0 0 0.4 0.4 {}
C {iopin.sym} -340 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -210 0 0 {name=p2 lab=vss}
C {iopin.sym} 320 0 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -320 0 0 0 {name=p4 lab=vcal}
C {ipin.sym} -320 -140 0 0 {name=p5 lab=cal_en}
C {ipin.sym} -320 140 0 0 {name=p6 lab=cal_enb}
T {-- calibration gate ---------} -300 -280 0 0 0.3 0.3 {}
C {nfet.sym} -160 -100 1 0 {name=NNCAL model=nmos_lvt l=20n nfin=32}
C {pfet.sym} -160 100 1 1 {name=NPCAL model=pmos_lvt l=20n nfin=32}
N -320 -140 -160 -140 {lab=cal_en}
N -160 -140 -160 -120 {lab=cal_en}
N -320 140 -160 140 {lab=cal_enb}
N -160 140 -160 120 {lab=cal_enb}
N -320 0 -220 0 {lab=vcal}
N -220 -80 -220 0 {lab=vcal}
N -220 0 -220 80 {lab=vcal}
N -220 -80 -190 -80 {lab=vcal}
N -220 80 -190 80 {lab=vcal}
N -130 -80 -100 -80 {lab=vctrl}
N -100 -80 -100 0 {lab=vctrl}
N -100 0 -100 80 {lab=vctrl}
N -130 80 -100 80 {lab=vctrl}
N -160 -80 -160 -40 {lab=vss}
N -160 80 -160 40 {lab=vdd}
C {lab_pin.sym} -160 -40 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -160 40 0 1 {name=l2 lab=vdd}
T {32 fins lvt: low on-resistance
at mid-rail} -150 -190 0 0 0.2 0.2 {}
T {32 fins: off gate is reverse
biased, so the leak stays low} -150 160 0 0 0.2 0.2 {}
T {-- filter ---------} -40 -280 0 0 0.3 0.3 {}
N -100 0 0 0 {lab=vctrl}
N 0 0 160 0 {lab=vctrl}
N 160 0 320 0 {lab=vctrl}
C {res.sym} 0 60 0 0 {name=RZERO value=7.0k}
C {cap.sym} 0 150 0 0 {name=CZERO value=10p}
C {cap.sym} 160 60 0 0 {name=CPOLE value=0.5p}
N 0 0 0 30 {lab=vctrl}
N 0 90 0 105 {lab=zero}
N 0 105 0 120 {lab=zero}
C {lab_pin.sym} 0 105 0 1 {name=l3 lab=zero}
C {ground.sym} 0 180 0 0 {name=l4 lab=vss}
N 160 0 160 30 {lab=vctrl}
C {ground.sym} 160 90 0 0 {name=l5 lab=vss}
T {7.0 kOhm: sets the
zero with CZERO} 20 80 0 0 0.2 0.2 {}
T {10 pF: zero
at fc / 4.5} 20 170 0 0 0.2 0.2 {}
T {0.5 pF: pole
at 4.5 fc} 180 80 0 0 0.2 0.2 {}
T {-- wire loads ---------} -360 240 0 0 0.3 0.3 {}
C {wire.sym} -320 300 0 0 {name=CW1}
C {lab_pin.sym} -320 300 0 0 {name=w1 lab=zero}
T {-- C1 bypass gate ---------} 400 -280 0 0 0.3 0.3 {}
C {nfet.sym} 480 -100 0 0 {name=NNBYPASS model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 460 -100 0 0 {name=l6 lab=cal_en}
C {lab_pin.sym} 500 -130 0 1 {name=l7 lab=vcal}
C {lab_pin.sym} 500 -70 0 1 {name=l8 lab=zero}
C {lab_pin.sym} 500 -100 0 1 {name=l9 lab=vss}
C {pfet.sym} 480 60 0 0 {name=NPBYPASS model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 460 60 0 0 {name=l10 lab=cal_enb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vcal}
C {lab_pin.sym} 500 90 0 1 {name=l12 lab=zero}
C {lab_pin.sym} 500 60 0 1 {name=l13 lab=vdd}
T {32 fins as the calibration gate:
C1 charges through it, not
through RZERO} 520 -160 0 0 0.2 0.2 {}
T {off leak lands on C1 and
reaches vctrl through RZERO} 520 100 0 0 0.2 0.2 {}
