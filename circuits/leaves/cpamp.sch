v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cpamp.sch   Rail-to-rail replica amplifier
------------------------------------------------------------} -900 -640 0 0 0.4 0.4 {}
C {iopin.sym} -880 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -880 -490 0 0 {name=p2 lab=vss}
C {ipin.sym} -880 0 0 0 {name=p3 lab=inp}
C {ipin.sym} -880 60 0 0 {name=p4 lab=inn}
C {opin.sym} 900 0 0 0 {name=p5 lab=out}
C {ipin.sym} -880 420 0 0 {name=p6 lab=ibias}

T {-- NMOS input pair and its summing mirrors ---------} -600 -600 0 0 0.3 0.3 {}
C {pfet.sym} -480 -420 2 0 {name=NLA[32..1] model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} -500 -450 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 lab=vdd}
N -460 -420 -440 -420 {lab=pa}
N -440 -420 -440 -370 {lab=pa}
N -500 -390 -500 -370 {lab=pa}
N -500 -370 -440 -370 {lab=pa}
N -500 -370 -500 -300 {lab=pa}
C {lab_pin.sym} -440 -420 0 1 {name=l3 lab=pa}
T {diode, l=60n for gain,
32 units a mirror: the offset
sets the UP error at ss, 0.5 V} -700 -360 0 0 0.2 0.2 {}
C {pfet.sym} -380 -420 2 1 {name=NLX[32..1] model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} -400 -420 0 0 {name=l4 lab=pa}
C {lab_pin.sym} -360 -450 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -360 -420 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -360 -390 0 1 {name=l7 lab=ng}
T {side A into the NMOS sum} -380 -480 0 0 0.2 0.2 {}
C {pfet.sym} 180 -420 2 0 {name=NLG[32..1] model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 160 -450 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 160 -420 0 0 {name=l9 lab=vdd}
N 200 -420 220 -420 {lab=pg}
N 220 -420 220 -370 {lab=pg}
N 160 -390 160 -370 {lab=pg}
N 160 -370 220 -370 {lab=pg}
N 160 -370 160 -300 {lab=pg}
C {lab_pin.sym} 220 -420 0 1 {name=l10 lab=pg}
T {PMOS sum, side B} 120 -480 0 0 0.2 0.2 {}
C {pfet.sym} 300 -420 2 1 {name=NLO[32..1] model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 280 -420 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 320 -450 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 320 -420 0 1 {name=l13 lab=vdd}
N 320 -390 320 0 {lab=x}
T {first stage source} 340 -400 0 0 0.2 0.2 {}
C {nfet.sym} -480 -270 0 1 {name=NNA[16..1] model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} -460 -270 0 1 {name=l14 lab=inp}
C {lab_pin.sym} -500 -270 0 0 {name=l15 lab=vss}
T {16 units a side:
offset averages} -700 -260 0 0 0.2 0.2 {}
C {nfet.sym} 180 -270 0 0 {name=NNB[16..1] model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 160 -270 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 200 -270 0 1 {name=l17 lab=vss}
N 160 -300 200 -300 {lab=pg}
N -500 -240 -500 -200 {lab=tn}
N -500 -200 -160 -200 {lab=tn}
N -160 -200 200 -200 {lab=tn}
N 200 -200 200 -240 {lab=tn}
N -160 -200 -160 -190 {lab=tn}
N -160 -190 -160 -170 {lab=tn}
C {lab_pin.sym} -160 -190 0 1 {name=l18 lab=tn}
C {nfet.sym} -180 -140 0 0 {name=NNT model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -200 -140 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -160 -110 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -160 -140 0 1 {name=l21 lab=vss}
T {tail 1.56 uA, one ibias unit:
sets the loop crossover} -140 -130 0 0 0.2 0.2 {}

T {-- PMOS input pair and its summing mirrors ---------} -600 100 0 0 0.3 0.3 {}
C {pfet.sym} -180 160 2 1 {name=NPT model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} -200 160 0 0 {name=l22 lab=bp}
C {lab_pin.sym} -160 130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -160 160 0 1 {name=l24 lab=vdd}
T {tail 1.56 uA} -140 140 0 0 0.2 0.2 {}
N -160 190 -160 210 {lab=tp}
N -160 210 -160 220 {lab=tp}
C {lab_pin.sym} -160 210 0 1 {name=l25 lab=tp}
N -500 220 -160 220 {lab=tp}
N -160 220 200 220 {lab=tp}
N -500 220 -500 240 {lab=tp}
N 200 220 200 240 {lab=tp}
C {pfet.sym} -480 270 2 0 {name=NPA[16..1] model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} -460 270 0 1 {name=l26 lab=inp}
C {lab_pin.sym} -500 270 0 0 {name=l27 lab=vdd}
C {pfet.sym} 180 270 2 1 {name=NPB[16..1] model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 160 270 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 200 270 0 1 {name=l29 lab=vdd}
T {16 units a side} 220 250 0 0 0.2 0.2 {}
N -500 300 -500 350 {lab=na}
N -500 350 -500 370 {lab=na}
N 200 300 200 350 {lab=ng}
N 200 350 200 370 {lab=ng}
C {nfet.sym} -480 400 0 1 {name=NKA[32..1] model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} -500 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -500 400 0 0 {name=l31 lab=vss}
N -460 400 -440 400 {lab=na}
N -440 400 -440 350 {lab=na}
N -500 350 -440 350 {lab=na}
C {lab_pin.sym} -440 400 0 1 {name=l32 lab=na}
T {diode, side A,
32 units a mirror} -700 380 0 0 0.2 0.2 {}
C {nfet.sym} -380 400 0 0 {name=NKX[32..1] model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} -400 400 0 0 {name=l33 lab=na}
C {lab_pin.sym} -360 370 0 1 {name=l34 lab=pg}
C {lab_pin.sym} -360 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -360 430 0 1 {name=l36 lab=vss}
T {side A into the PMOS sum} -380 450 0 0 0.2 0.2 {}
C {nfet.sym} 220 400 0 1 {name=NKG[32..1] model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 200 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 200 400 0 0 {name=l38 lab=vss}
N 240 400 260 400 {lab=ng}
N 260 400 260 350 {lab=ng}
N 200 350 260 350 {lab=ng}
C {lab_pin.sym} 260 400 0 1 {name=l39 lab=ng}
T {NMOS sum, side B} 120 450 0 0 0.2 0.2 {}
C {nfet.sym} 300 400 0 0 {name=NKO[32..1] model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 320 400 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l42 lab=vss}
N 320 370 320 0 {lab=x}
T {first stage sink} 340 420 0 0 0.2 0.2 {}
C {nfet.sym} -640 440 0 1 {name=NQB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -620 440 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} -660 470 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -660 440 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -660 410 0 0 {name=l46 lab=bp}
T {1.56 uA into the tail diode} -820 490 0 0 0.2 0.2 {}
C {pfet.sym} -640 180 2 0 {name=NQD model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} -660 150 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -660 180 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -660 210 0 0 {name=l49 lab=bp}
C {lab_pin.sym} -620 180 0 1 {name=l50 lab=bp}

T {-- output: UP unit diode, so vbp needs no headroom ---------} 420 -600 0 0 0.3 0.3 {}
C {cap.sym} 420 60 0 0 {name=CC value=8p}
C {lab_pin.sym} 420 90 0 0 {name=l51 lab=vss}
N 320 0 380 0 {lab=x}
N 380 0 420 0 {lab=x}
N 420 0 420 30 {lab=x}
N 420 0 540 0 {lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l52 lab=x}
T {dominant pole of the replica
loop, 8 pF (Charge pump, replica
amplifier and bias, section 4.5)} 440 80 0 0 0.2 0.2 {}
C {nfet.sym} 560 0 0 0 {name=NO[4..1] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 580 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l54 lab=vss}
T {16 fins: x stays near
0.3 V at TRIM_MAX} 600 20 0 0 0.2 0.2 {}
C {pfet.sym} 560 -140 2 1 {name=ND[24..1] model=pmos_slvt l=200n nfin=1}
C {lab_pin.sym} 580 -170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 -140 0 1 {name=l56 lab=vdd}
N 540 -140 520 -140 {lab=out}
N 520 -140 520 -80 {lab=out}
N 520 -80 580 -80 {lab=out}
N 580 -110 580 -80 {lab=out}
N 580 -80 580 -30 {lab=out}
N 580 -80 760 -80 {lab=out}
N 760 -80 760 0 {lab=out}
N 760 0 900 0 {lab=out}
T {24 UP units, about Icp/4} 600 -180 0 0 0.2 0.2 {}
C {cap.sym} 760 -160 0 0 {name=CO value=0.5p}
C {lab_pin.sym} 760 -190 0 0 {name=l57 lab=vdd}
N 760 -130 760 -80 {lab=out}
T {holds vbp against the
UP source recharge} 780 -150 0 0 0.2 0.2 {}

T {-- wire loads ---------} 1000 -600 0 0 0.3 0.3 {}
C {wire.sym} 1020 -520 0 0 {name=CW1}
C {lab_pin.sym} 1020 -520 0 1 {name=l58 lab=bp}
C {wire.sym} 1020 -480 0 0 {name=CW2}
C {lab_pin.sym} 1020 -480 0 1 {name=l59 lab=na}
C {wire.sym} 1020 -440 0 0 {name=CW3}
C {lab_pin.sym} 1020 -440 0 1 {name=l60 lab=ng}
C {wire.sym} 1020 -400 0 0 {name=CW4}
C {lab_pin.sym} 1020 -400 0 1 {name=l61 lab=pa}
C {wire.sym} 1020 -360 0 0 {name=CW5}
C {lab_pin.sym} 1020 -360 0 1 {name=l62 lab=pg}
C {wire.sym} 1020 -320 0 0 {name=CW6}
C {lab_pin.sym} 1020 -320 0 1 {name=l63 lab=tn}
C {wire.sym} 1020 -280 0 0 {name=CW7}
C {lab_pin.sym} 1020 -280 0 1 {name=l64 lab=tp}
C {wire.sym} 1020 -240 0 0 {name=CW8}
C {lab_pin.sym} 1020 -240 0 1 {name=l65 lab=x}
T {tail diode} -820 170 0 0 0.2 0.2 {}
