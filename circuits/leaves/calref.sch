v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
calref.sch   Calibration reference for the loop filter
------------------------------------------------------------} -980 -440 0 0 0.4 0.4 {}
C {iopin.sym} -960 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -960 -290 0 0 {name=p2 lab=vss}
C {iopin.sym} -460 -80 0 1 {name=p3 lab=iunit}
C {ipin.sym} -960 360 0 0 {name=p4 lab=sel0}
C {ipin.sym} -960 600 0 0 {name=p5 lab=sel1}
C {opin.sym} 800 40 0 0 {name=p6 lab=vcal}

T {-- unit current sinks ---------} -460 -300 0 0 0.3 0.3 {}
C {nfet.sym} -340 140 0 1 {name=NNDIODE[64..1] model=nmos_lvt l=400n nfin=1}
C {lab_pin.sym} -320 140 0 1 {name=l1 lab=iunit}
C {lab_pin.sym} -360 110 0 0 {name=l2 lab=iunit}
C {lab_pin.sym} -360 170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -360 140 0 0 {name=l4 lab=vss}
N -460 -80 -360 -80 {lab=iunit}
N -360 -80 -360 110 {lab=iunit}
T {64 units of l=400n take the 47 uA from bias:
offsets averaged at the Vgs of 32 l=200n units,
so the follower feed keeps its current} -560 190 0 0 0.2 0.2 {}
C {nfet.sym} -170 140 0 0 {name=NSINKA[32..1] model=nmos_lvt l=400n nfin=1}
C {lab_pin.sym} -190 140 0 0 {name=l5 lab=iunit}
C {lab_pin.sym} -150 110 0 1 {name=l6 lab=snka}
C {lab_pin.sym} -150 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -150 140 0 1 {name=l8 lab=vss}
T {32 units: iunit / 2
out of the tap for vmid and vlo} -230 190 0 0 0.2 0.2 {}
C {nfet.sym} -170 50 0 0 {name=NSTEERA model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -190 50 0 0 {name=l9 lab=hib}
C {lab_pin.sym} -150 20 0 1 {name=l10 lab=tap}
C {lab_pin.sym} -150 80 0 1 {name=l11 lab=snka}
C {lab_pin.sym} -150 50 0 1 {name=l12 lab=vss}
C {nfet.sym} 20 140 0 0 {name=NSINKB[32..1] model=nmos_lvt l=400n nfin=1}
C {lab_pin.sym} 0 140 0 0 {name=l13 lab=iunit}
C {lab_pin.sym} 40 110 0 1 {name=l15 lab=snkb}
C {lab_pin.sym} 40 170 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 40 140 0 1 {name=l17 lab=vss}
T {32 units: the other half,
added for vlo} -40 190 0 0 0.2 0.2 {}
C {nfet.sym} 20 50 0 0 {name=NSTEERB model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 0 50 0 0 {name=l18 lab=lo}
C {lab_pin.sym} 40 20 0 1 {name=l19 lab=tap}
C {lab_pin.sym} 40 80 0 1 {name=l90 lab=snkb}
C {lab_pin.sym} 40 50 0 1 {name=l91 lab=vss}
T {4 fins: a few mV at 25 uA,
the sinks stay saturated} -60 -20 0 0 0.2 0.2 {}

T {-- follower bias ---------} -460 -260 0 0 0.3 0.3 {}
C {nfet.sym} -340 -30 0 0 {name=NFEED[4..1] model=nmos_lvt l=200n nfin=1}
C {lab_pin.sym} -360 -30 0 0 {name=l92 lab=iunit}
C {lab_pin.sym} -320 -60 0 1 {name=l93 lab=pdiode}
C {lab_pin.sym} -320 0 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -320 -30 0 1 {name=l95 lab=vss}
T {4 units: 6.25 uA for the tail} -300 -40 0 0 0.2 0.2 {}
C {pfet.sym} -340 -140 2 1 {name=NDIODE[8..1] model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} -360 -140 0 0 {name=l96 lab=pdiode}
C {lab_pin.sym} -320 -170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -320 -140 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -320 -110 0 1 {name=l99 lab=pdiode}
T {8 units of 4 fins, l=40n:
the tail copies it} -300 -200 0 0 0.2 0.2 {}

T {-- divider ---------} 170 -300 0 0 0.3 0.3 {}
C {res.sym} 200 -140 0 0 {name=RTOP value=3.9k}
C {supply.sym} 200 -170 0 0 {name=l20 lab=vdd}
N 200 -110 200 0 {lab=tap}
C {res.sym} 200 140 0 0 {name=RBOT value=5.3k}
C {ground.sym} 200 170 0 0 {name=l21 lab=vss}
N 200 0 200 110 {lab=tap}
C {lab_pin.sym} 200 0 0 0 {name=l100 lab=tap}
T {RTOP || RBOT near 2k: each half
of iunit sets 50 mV at vcal} 150 -250 0 0 0.2 0.2 {}
T {vhi with no sink,
vmid with half of iunit} 220 180 0 0 0.2 0.2 {}

T {-- follower ---------} 340 -300 0 0 0.3 0.3 {}
C {pfet.sym} 480 -140 2 1 {name=NTAIL model=pmos_lvt l=40n nfin=640}
C {supply.sym} 500 -170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 500 -140 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 460 -140 0 0 {name=l24 lab=pdiode}
T {640 fins, 109 uA at tt: the follower's
1/gm sets the filter's settling} 560 -220 0 0 0.2 0.2 {}
N 500 -110 500 -80 {lab=tail}
N 380 -80 500 -80 {lab=tail}
N 500 -80 620 -80 {lab=tail}
C {lab_wire.sym} 440 -80 0 0 {name=l25 lab=tail}
N 380 -80 380 -50 {lab=tail}
N 620 -80 620 -50 {lab=tail}
N 200 0 300 0 {lab=tap}
N 300 0 300 -20 {lab=tap}
N 300 -20 340 -20 {lab=tap}
C {pfet.sym} 360 -20 2 1 {name=NIN[24..1] model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 380 -20 0 1 {name=l26 lab=vdd}
T {24 units of 4 fins slvt:
headroom under the tail} 220 30 0 0 0.2 0.2 {}
C {pfet.sym} 640 -20 2 0 {name=NOUT[24..1] model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 620 -20 0 0 {name=l27 lab=vdd}
T {matches the
tap side} 720 -80 0 0 0.2 0.2 {}
N 380 10 380 40 {lab=fold}
N 380 40 380 60 {lab=fold}
N 380 40 440 40 {lab=fold}
N 440 40 440 90 {lab=fold}
C {lab_pin.sym} 380 40 0 0 {name=l28 lab=fold}
N 420 90 440 90 {lab=fold}
N 440 90 580 90 {lab=fold}
C {nfet.sym} 400 90 0 1 {name=NLOAD[12..1] model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 380 90 0 0 {name=l29 lab=vss}
C {ground.sym} 380 120 0 0 {name=l30 lab=vss}
T {12 units: mirror load} 310 150 0 0 0.2 0.2 {}
C {nfet.sym} 600 90 0 0 {name=NMIRROR[12..1] model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=vss}
C {ground.sym} 620 120 0 0 {name=l32 lab=vss}
T {matches the
diode side} 640 140 0 0 0.2 0.2 {}
N 620 10 620 40 {lab=vcal}
N 620 40 620 60 {lab=vcal}
N 620 40 700 40 {lab=vcal}
N 700 40 700 -20 {lab=vcal}
N 700 -20 660 -20 {lab=vcal}
N 700 40 800 40 {lab=vcal}

T {-- select decoder ---------} -980 140 0 0 0.3 0.3 {}
C {pfet.sym} -800 300 2 1 {name=NINVP model=pmos_rvt l=20n nfin=1}
C {supply.sym} -780 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -780 300 0 1 {name=l34 lab=vdd}
C {nfet.sym} -800 420 0 0 {name=NINVN model=nmos_rvt l=20n nfin=1}
C {ground.sym} -780 450 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -780 420 0 1 {name=l36 lab=vss}
N -960 360 -840 360 {lab=sel0}
N -840 300 -840 360 {lab=sel0}
N -840 360 -840 420 {lab=sel0}
N -840 300 -820 300 {lab=sel0}
N -840 420 -820 420 {lab=sel0}
N -780 330 -780 360 {lab=sel0b}
N -780 360 -780 390 {lab=sel0b}
N -780 360 -700 360 {lab=sel0b}
C {lab_pin.sym} -700 360 0 1 {name=l37 lab=sel0b}
N -960 600 -880 600 {lab=sel1}
C {lab_pin.sym} -880 600 0 1 {name=l38 lab=sel1}
T {minimum size:
the selects are static} -960 240 0 0 0.2 0.2 {}
T {lo is sel0 and not sel1} -700 160 0 0 0.2 0.2 {}
C {pfet.sym} -620 240 2 1 {name=NLOPULL1 model=pmos_rvt l=20n nfin=1}
C {supply.sym} -600 210 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -600 240 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -640 240 0 0 {name=l41 lab=sel0b}
N -600 270 -600 285 {lab=lo_y}
N -600 285 -600 300 {lab=lo_y}
C {lab_pin.sym} -600 285 0 1 {name=l42 lab=lo_y}
C {pfet.sym} -620 330 2 1 {name=NLOPULL2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -600 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -640 330 0 0 {name=l44 lab=sel1}
N -600 360 -600 380 {lab=lo}
N -600 380 -600 410 {lab=lo}
N -600 380 -440 380 {lab=lo}
N -440 380 -440 410 {lab=lo}
N -440 380 -400 380 {lab=lo}
C {lab_pin.sym} -400 380 0 1 {name=l45 lab=lo}
C {nfet.sym} -620 440 0 0 {name=NLODOWN1 model=nmos_rvt l=20n nfin=1}
C {ground.sym} -600 470 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -600 440 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -640 440 0 0 {name=l48 lab=sel0b}
C {nfet.sym} -460 440 0 0 {name=NLODOWN2 model=nmos_rvt l=20n nfin=1}
C {ground.sym} -440 470 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -440 440 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -480 440 0 0 {name=l51 lab=sel1}
T {hib is low for sel1 and not sel0} -340 190 0 0 0.2 0.2 {}
C {pfet.sym} -260 270 2 1 {name=NHIPULL1 model=pmos_rvt l=20n nfin=1}
C {supply.sym} -240 240 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -240 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -280 270 0 0 {name=l54 lab=sel1}
C {pfet.sym} -100 270 2 1 {name=NHIPULL2 model=pmos_rvt l=20n nfin=1}
C {supply.sym} -80 240 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -80 270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -120 270 0 0 {name=l57 lab=sel0b}
N -240 300 -240 320 {lab=hib}
N -80 300 -80 320 {lab=hib}
N -240 320 -80 320 {lab=hib}
N -240 320 -240 350 {lab=hib}
N -80 320 -20 320 {lab=hib}
C {lab_pin.sym} -20 320 0 1 {name=l58 lab=hib}
C {nfet.sym} -260 380 0 0 {name=NHIDOWN1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -240 380 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -280 380 0 0 {name=l60 lab=sel1}
N -240 410 -240 425 {lab=hib_x}
N -240 425 -240 440 {lab=hib_x}
C {lab_pin.sym} -240 425 0 1 {name=l61 lab=hib_x}
C {nfet.sym} -260 470 0 0 {name=NHIDOWN2 model=nmos_rvt l=20n nfin=1}
C {ground.sym} -240 500 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -240 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -280 470 0 0 {name=l64 lab=sel0b}

T {-- wire loads ---------} 300 300 0 0 0.3 0.3 {}
C {wire.sym} 320 360 0 0 {name=CWSNKA}
C {lab_pin.sym} 320 360 0 0 {name=w1 lab=snka}
C {wire.sym} 420 360 0 0 {name=CWPDIODE}
C {lab_pin.sym} 420 360 0 0 {name=w2 lab=pdiode}
C {wire.sym} 520 360 0 0 {name=CWSNKB}
C {lab_pin.sym} 520 360 0 0 {name=w3 lab=snkb}
C {wire.sym} 620 360 0 0 {name=CWTAP}
C {lab_pin.sym} 620 360 0 0 {name=w4 lab=tap}
C {wire.sym} 720 360 0 0 {name=CWHIB}
C {lab_pin.sym} 720 360 0 0 {name=w5 lab=hib}
C {wire.sym} 820 360 0 0 {name=CWLO}
C {lab_pin.sym} 820 360 0 0 {name=w6 lab=lo}
C {wire.sym} 320 440 0 0 {name=CWSEL0B}
C {lab_pin.sym} 320 440 0 0 {name=w7 lab=sel0b}
C {wire.sym} 420 440 0 0 {name=CWLOY}
C {lab_pin.sym} 420 440 0 0 {name=w8 lab=lo_y}
C {wire.sym} 520 440 0 0 {name=CWHIBX}
C {lab_pin.sym} 520 440 0 0 {name=w9 lab=hib_x}
C {wire.sym} 620 440 0 0 {name=CWTAIL}
C {lab_pin.sym} 620 440 0 0 {name=w10 lab=tail}
C {wire.sym} 720 440 0 0 {name=CWFOLD}
C {lab_pin.sym} 720 440 0 0 {name=w11 lab=fold}
