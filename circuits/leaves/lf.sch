v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lf.sch   Loop filter with calibration gate
------------------------------------------------------------} -600 -620 0 0 0.4 0.4 {}
T {Written by tools/draw/lf.py and edited there} -600 -530 0 0 0.2 0.2 {}
T {-- wire loads ----------------------------} -600 410 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vcal}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=cal_en}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=cal_enb}
T {-- filter ----------------------------------} -40 -95 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=R1 value=7.0k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
T {7.0 kOhm: sets the zero with C1} 110 -10 0 0 0.2 0.2 {}
C {cap.sym} 420 0 0 0 {name=C1 value=10p}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=vss}
T {10 pF: zero at fc / 4.5} 530 -10 0 0 0.2 0.2 {}
C {cap.sym} 840 0 0 0 {name=C2 value=0.5p}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=vss}
T {0.5 pF: pole at 4.5 fc} 950 -10 0 0 0.2 0.2 {}
T {-- calibration gate ------------------------} -40 105 0 0 0.3 0.3 {}
C {nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=cal_en}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=vcal}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
T {32 fins lvt: low on-resistance at mid-rail} 110 190 0 0 0.2 0.2 {}
C {pfet.sym} 420 200 0 0 {name=N2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 170 0 1 {name=l11 lab=vctrl}
C {lab_pin.sym} 400 200 0 0 {name=l12 lab=cal_enb}
C {lab_pin.sym} 440 230 0 1 {name=l13 lab=vcal}
C {lab_pin.sym} 440 200 0 1 {name=l14 lab=vdd}
T {32 fins: off gate is reverse biased, so the leak stays low} 530 190 0 0 0.2 0.2 {}
C {wire.sym} -600 460 0 0 {name=CW1}
C {lab_pin.sym} -600 460 0 0 {name=w1 lab=zero}
