v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   Beta multiplier and pump current trim
------------------------------------------------------------} -900 -640 0 0 0.4 0.4 {}
C {iopin.sym} -880 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -880 -490 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 -460 0 0 {name=p3 lab=trim0}
C {ipin.sym} 300 -430 0 0 {name=p4 lab=trim1}
C {ipin.sym} 300 -400 0 0 {name=p5 lab=trim2}
C {ipin.sym} 300 -370 0 0 {name=p6 lab=trim3}
C {ipin.sym} 300 -340 0 0 {name=p7 lab=trim4}
C {opin.sym} 1300 100 0 0 {name=p8 lab=vbn}
C {opin.sym} -200 -300 0 0 {name=p9 lab=vbp}
C {opin.sym} -200 100 0 0 {name=p10 lab=ibias}
C {iopin.sym} 120 300 0 0 {name=p11 lab=iunit}

T {-- beta multiplier ---------} -700 -600 0 0 0.3 0.3 {}
C {pfet.sym} -620 -300 2 0 {name=NPDIODE[16..1] model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} -640 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -640 -300 0 0 {name=l2 lab=vdd}
N -600 -300 -580 -300 {lab=vbp}
N -580 -300 -580 -250 {lab=vbp}
N -640 -270 -640 -250 {lab=vbp}
N -640 -250 -580 -250 {lab=vbp}
N -580 -250 -420 -250 {lab=vbp}
N -640 -250 -640 -130 {lab=vbp}
N -420 -300 -420 -250 {lab=vbp}
N -420 -300 -200 -300 {lab=vbp}
T {diode, 16 units: a unit count
that averages the offsets} -840 -300 0 0 0.2 0.2 {}
C {pfet.sym} -420 -150 2 1 {name=NPMIRROR[16..1] model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} -440 -150 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -400 -180 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -400 -150 0 1 {name=l5 lab=vdd}
T {1:1 mirror} -380 -130 0 0 0.2 0.2 {}
C {nfet.sym} -620 -100 0 1 {name=NNBETA[64..1] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -600 -100 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} -640 -100 0 0 {name=l7 lab=vss}
N -640 -70 -640 -55 {lab=rb}
N -640 -55 -640 -40 {lab=rb}
C {lab_pin.sym} -640 -55 0 0 {name=l8 lab=rb}
T {16 times NNDIODE,
so I = n Vt ln 16 / R} -840 -90 0 0 0.2 0.2 {}
C {res.sym} -640 -10 0 0 {name=RB value=3.8k}
C {lab_pin.sym} -640 20 0 0 {name=l9 lab=vss}
T {sets 25 uA at tt} -840 0 0 0 0.2 0.2 {}
N -400 -120 -400 100 {lab=ibias}
N -400 100 -200 100 {lab=ibias}
N -400 100 -400 130 {lab=ibias}
N -440 130 -400 130 {lab=ibias}
C {nfet.sym} -420 160 0 1 {name=NNDIODE[16..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -440 160 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -440 190 0 0 {name=l11 lab=vss}
N -400 130 -400 160 {lab=ibias}
T {16 units of 1.56 uA:
the ibias unit} -380 180 0 0 0.2 0.2 {}
C {cap.sym} -300 160 0 0 {name=CBI value=0.2p}
C {lab_pin.sym} -300 130 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -300 190 0 0 {name=l13 lab=vss}
C {cap.sym} -300 -380 0 0 {name=CBP value=0.2p}
C {lab_pin.sym} -300 -410 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -300 -350 0 0 {name=l15 lab=vbp}
T {quiet the gate biases} -280 -400 0 0 0.2 0.2 {}

T {-- start-up ---------} -700 260 0 0 0.3 0.3 {}
C {res.sym} -620 340 0 0 {name=RS value=1meg}
C {lab_pin.sym} -620 310 0 0 {name=l16 lab=vdd}
N -620 370 -620 385 {lab=st}
N -620 385 -620 400 {lab=st}
C {lab_pin.sym} -620 385 0 0 {name=l17 lab=st}
T {weak pull-up,
0.7 uA at most} -840 330 0 0 0.2 0.2 {}
C {nfet.sym} -640 430 0 0 {name=NSTARTSENSE model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -660 430 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} -620 460 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -620 430 0 1 {name=l20 lab=vss}
T {pulls st low once
the core runs} -600 450 0 0 0.2 0.2 {}
C {nfet.sym} -460 340 0 0 {name=NSTART model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -480 340 0 0 {name=l21 lab=st}
C {lab_pin.sym} -440 310 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} -440 370 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} -440 340 0 1 {name=l24 lab=vss}
T {off once running} -420 340 0 0 0.2 0.2 {}

T {-- reference diode and calref current ---------} 0 260 0 0 0.3 0.3 {}
C {nfet.sym} 40 470 0 0 {name=NREFFEED[34..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 60 440 0 1 {name=l76 lab=vbref}
C {lab_pin.sym} 60 500 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 60 470 0 1 {name=l27 lab=vss}
T {34 NNDIODE copies: 53 uA, which sets
Icp at TRIM_MIN for the leak at ss, 125 C} 80 490 0 0 0.2 0.2 {}
C {pfet.sym} 40 370 2 1 {name=NREF[32..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l77 lab=vbref}
C {lab_pin.sym} 60 340 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 60 400 0 1 {name=l80 lab=vbref}
T {diode of the DAC legs and of iunit, so its
offset moves Icp and vhi - vlo alike} 80 350 0 0 0.2 0.2 {}
C {cap.sym} -60 370 0 0 {name=CBR value=0.5p}
C {lab_pin.sym} -60 340 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -60 400 0 0 {name=l82 lab=vbref}
C {pfet.sym} 240 370 2 1 {name=NUNIT[30..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l83 lab=vbref}
C {lab_pin.sym} 260 340 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 260 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 260 400 0 1 {name=l86 lab=iunit}
T {30 leg units: 47 uA into calref,
so vhi - vlo stays at 0.1 V} 280 390 0 0 0.2 0.2 {}

T {-- trim DAC, 6.25 uA a code into the master diode ---------} 300 -600 0 0 0.3 0.3 {}
C {pfet.sym} 500 -220 2 1 {name=NLEG0[4..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 480 -220 0 0 {name=l28 lab=vbref}
C {lab_pin.sym} 520 -250 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 -220 0 1 {name=l30 lab=vdd}
N 520 -190 520 -160 {lab=leg0}
N 520 -160 520 -130 {lab=leg0}
C {lab_pin.sym} 520 -160 0 1 {name=l31 lab=leg0}
C {nfet.sym} 500 -100 0 0 {name=NLEG0S model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 480 -100 0 0 {name=l32 lab=trim0}
C {lab_pin.sym} 520 -70 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 520 -100 0 1 {name=l34 lab=vss}
T {bit 0: 4 units} 540 -260 0 0 0.2 0.2 {}
T {legs of l=200n units at 1.56 uA: lower gm/Id,
so each offset costs less current; switches
keep the legs saturated} 440 -40 0 0 0.2 0.2 {}
C {pfet.sym} 680 -220 2 1 {name=NLEG1[8..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 660 -220 0 0 {name=l35 lab=vbref}
C {lab_pin.sym} 700 -250 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 700 -220 0 1 {name=l37 lab=vdd}
N 700 -190 700 -160 {lab=leg1}
N 700 -160 700 -130 {lab=leg1}
C {lab_pin.sym} 700 -160 0 1 {name=l38 lab=leg1}
C {nfet.sym} 680 -100 0 0 {name=NLEG1S model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 -100 0 0 {name=l39 lab=trim1}
C {lab_pin.sym} 700 -70 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} 700 -100 0 1 {name=l41 lab=vss}
T {bit 1: 8 units} 720 -260 0 0 0.2 0.2 {}
C {pfet.sym} 860 -220 2 1 {name=NLEG2[16..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 840 -220 0 0 {name=l42 lab=vbref}
C {lab_pin.sym} 880 -250 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 880 -220 0 1 {name=l44 lab=vdd}
N 880 -190 880 -160 {lab=leg2}
N 880 -160 880 -130 {lab=leg2}
C {lab_pin.sym} 880 -160 0 1 {name=l45 lab=leg2}
C {nfet.sym} 860 -100 0 0 {name=NLEG2S model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 840 -100 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 880 -70 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 880 -100 0 1 {name=l48 lab=vss}
T {bit 2: 16 units} 900 -260 0 0 0.2 0.2 {}
C {pfet.sym} 1040 -220 2 1 {name=NLEG3[32..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 1020 -220 0 0 {name=l49 lab=vbref}
C {lab_pin.sym} 1060 -250 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1060 -220 0 1 {name=l51 lab=vdd}
N 1060 -190 1060 -160 {lab=leg3}
N 1060 -160 1060 -130 {lab=leg3}
C {lab_pin.sym} 1060 -160 0 1 {name=l52 lab=leg3}
C {nfet.sym} 1040 -100 0 0 {name=NLEG3S model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 -100 0 0 {name=l53 lab=trim3}
C {lab_pin.sym} 1060 -70 0 1 {name=l54 lab=vbn}
C {lab_pin.sym} 1060 -100 0 1 {name=l55 lab=vss}
T {bit 3: 32 units} 1080 -260 0 0 0.2 0.2 {}
C {pfet.sym} 1220 -220 2 1 {name=NLEG4[64..1] model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 1200 -220 0 0 {name=l56 lab=vbref}
C {lab_pin.sym} 1240 -250 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1240 -220 0 1 {name=l58 lab=vdd}
N 1240 -190 1240 -160 {lab=leg4}
N 1240 -160 1240 -130 {lab=leg4}
C {lab_pin.sym} 1240 -160 0 1 {name=l59 lab=leg4}
C {nfet.sym} 1220 -100 0 0 {name=NLEG4S model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1200 -100 0 0 {name=l60 lab=trim4}
C {lab_pin.sym} 1240 -70 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 1240 -100 0 1 {name=l62 lab=vss}
T {bit 4: 64 units} 1260 -260 0 0 0.2 0.2 {}

T {-- master diode, 96 DN units at Icp ---------} 700 60 0 0 0.3 0.3 {}
C {nfet.sym} 1000 160 0 0 {name=NMASTER[96..1] model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} 1020 160 0 1 {name=l63 lab=vss}
N 980 160 960 160 {lab=vbn}
N 960 160 960 100 {lab=vbn}
N 960 100 1020 100 {lab=vbn}
N 1020 100 1020 130 {lab=vbn}
N 1020 100 1300 100 {lab=vbn}
T {DN unit copies, as many
as the DN group: its offset
is averaged like the pump's} 760 170 0 0 0.2 0.2 {}
N 1020 190 1020 210 {lab=sm}
N 1020 210 1020 230 {lab=sm}
C {lab_pin.sym} 1020 210 0 1 {name=l64 lab=sm}
C {nfet.sym} 1000 260 0 0 {name=NMASTERS model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 980 260 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 290 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l67 lab=vss}
T {the DN switch:
same drop as the pump} 1040 250 0 0 0.2 0.2 {}

T {-- wire loads ---------} 1400 -600 0 0 0.3 0.3 {}
C {wire.sym} 1420 -520 0 0 {name=CW1}
C {lab_pin.sym} 1420 -520 0 1 {name=l68 lab=leg0}
C {wire.sym} 1420 -480 0 0 {name=CW2}
C {lab_pin.sym} 1420 -480 0 1 {name=l69 lab=leg1}
C {wire.sym} 1420 -440 0 0 {name=CW3}
C {lab_pin.sym} 1420 -440 0 1 {name=l70 lab=leg2}
C {wire.sym} 1420 -400 0 0 {name=CW4}
C {lab_pin.sym} 1420 -400 0 1 {name=l71 lab=leg3}
C {wire.sym} 1420 -360 0 0 {name=CW5}
C {lab_pin.sym} 1420 -360 0 1 {name=l72 lab=leg4}
C {wire.sym} 1420 -320 0 0 {name=CW6}
C {lab_pin.sym} 1420 -320 0 1 {name=l73 lab=rb}
C {wire.sym} 1420 -280 0 0 {name=CW7}
C {lab_pin.sym} 1420 -280 0 1 {name=l74 lab=sm}
C {wire.sym} 1420 -240 0 0 {name=CW8}
C {lab_pin.sym} 1420 -240 0 1 {name=l75 lab=st}
C {wire.sym} 1420 -200 0 0 {name=CW9}
C {lab_pin.sym} 1420 -200 0 1 {name=l87 lab=vbref}
