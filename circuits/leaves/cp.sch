v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch   Source-switched charge pump with replica
------------------------------------------------------------} -1400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1380 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1380 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} -1380 -500 0 0 {name=p3 lab=up}
C {ipin.sym} -1380 -470 0 0 {name=p4 lab=upb}
C {ipin.sym} -1380 380 0 0 {name=p5 lab=dn}
C {ipin.sym} -1380 410 0 0 {name=p6 lab=dnb}
C {ipin.sym} -1380 160 0 0 {name=p7 lab=vbn}
C {ipin.sym} -1380 -160 0 0 {name=p8 lab=vbp}
C {iopin.sym} -560 0 0 0 {name=p9 lab=vout}
C {iopin.sym} 60 0 0 1 {name=p10 lab=vrep}

T {-- UP group and its replica ---------} -1000 -700 0 0 0.3 0.3 {}
C {pfet.sym} -760 -440 2 1 {name=NUPS model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} -780 -440 0 0 {name=l1 lab=upb}
C {lab_pin.sym} -740 -470 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -740 -440 0 1 {name=l3 lab=vdd}
T {rail switch, 8 mV at 150 uA} -1000 -400 0 0 0.2 0.2 {}
C {pfet.sym} -900 -340 2 1 {name=NUPB model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} -920 -340 0 0 {name=l4 lab=up}
C {lab_pin.sym} -880 -370 0 0 {name=l5 lab=ret_up}
C {lab_pin.sym} -880 -340 0 1 {name=l6 lab=vdd}
T {return switch: low drop
for the rail switch leak} -1120 -300 0 0 0.2 0.2 {}
N -880 -310 -880 -290 {lab=source_up}
N -880 -290 -740 -290 {lab=source_up}
N -740 -410 -740 -290 {lab=source_up}
N -740 -290 -740 -250 {lab=source_up}
N -740 -250 -740 -190 {lab=source_up}
C {lab_pin.sym} -740 -250 0 1 {name=l7 lab=source_up}
C {pfet.sym} -760 -160 2 1 {name=NUP[192..1] model=pmos_slvt l=200n nfin=2}
C {lab_pin.sym} -780 -160 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} -740 -160 0 1 {name=l9 lab=vdd}
T {192 units of two fins: vbp sits
high, so an off unit conducts little} -1000 -110 0 0 0.2 0.2 {}
N -740 -130 -740 0 {lab=vout}
N -740 0 -560 0 {lab=vout}
N -740 0 -740 130 {lab=vout}

C {pfet.sym} -120 -160 2 0 {name=NRUP[192..1] model=pmos_slvt l=200n nfin=2}
C {lab_pin.sym} -100 -160 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} -140 -160 0 0 {name=l11 lab=vdd}
T {replica of NUP} -100 -110 0 0 0.2 0.2 {}
N -140 -130 -140 0 {lab=vrep}
N -140 0 60 0 {lab=vrep}
N -140 0 -140 130 {lab=vrep}
N -140 -190 -140 -250 {lab=source_rup}
N -140 -250 -140 -290 {lab=source_rup}
N -140 -290 -140 -410 {lab=source_rup}
N -140 -290 0 -290 {lab=source_rup}
N 0 -290 0 -310 {lab=source_rup}
C {lab_pin.sym} -140 -250 0 0 {name=l12 lab=source_rup}
C {pfet.sym} -120 -440 2 0 {name=NRUPS model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} -100 -440 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -140 -470 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -140 -440 0 0 {name=l15 lab=vdd}
T {always on: same drop
as NUPS} -100 -490 0 0 0.2 0.2 {}
C {pfet.sym} 20 -340 2 0 {name=NRUPB model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 40 -340 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l17 lab=ret_up}
C {lab_pin.sym} 0 -340 0 0 {name=l18 lab=vdd}
T {always off: loads the
node like NUPB} 60 -300 0 0 0.2 0.2 {}

T {-- DN group and its replica ---------} -1000 500 0 0 0.3 0.3 {}
C {nfet.sym} -760 160 0 0 {name=NDN[96..1] model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} -780 160 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} -740 160 0 1 {name=l20 lab=vss}
T {96 units, l=200n: lower gm/I
against threshold offsets} -1000 200 0 0 0.2 0.2 {}
N -740 190 -740 250 {lab=source_dn}
N -740 250 -740 290 {lab=source_dn}
N -740 290 -740 350 {lab=source_dn}
N -740 290 -880 290 {lab=source_dn}
N -880 290 -880 310 {lab=source_dn}
C {lab_pin.sym} -740 250 0 1 {name=l21 lab=source_dn}
C {nfet.sym} -760 380 0 0 {name=NDNS model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} -780 380 0 0 {name=l22 lab=dn}
C {lab_pin.sym} -740 410 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -740 380 0 1 {name=l24 lab=vss}
T {rail switch, 11 mV at 100 uA} -700 420 0 0 0.2 0.2 {}
C {nfet.sym} -900 340 0 0 {name=NDNB model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} -920 340 0 0 {name=l25 lab=dnb}
C {lab_pin.sym} -880 370 0 0 {name=l26 lab=ret_dn}
C {lab_pin.sym} -880 340 0 1 {name=l27 lab=vss}
T {return switch} -1060 300 0 0 0.2 0.2 {}

C {nfet.sym} -120 160 0 1 {name=NRDN[96..1] model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} -100 160 0 1 {name=l28 lab=vbn}
C {lab_pin.sym} -140 160 0 0 {name=l29 lab=vss}
T {replica of NDN} -100 200 0 0 0.2 0.2 {}
N -140 190 -140 250 {lab=source_rdn}
N -140 250 -140 290 {lab=source_rdn}
N -140 290 -140 350 {lab=source_rdn}
N -140 290 0 290 {lab=source_rdn}
N 0 290 0 310 {lab=source_rdn}
C {lab_pin.sym} -140 250 0 0 {name=l30 lab=source_rdn}
C {nfet.sym} -120 380 0 1 {name=NRDNS model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} -100 380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -140 410 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -140 380 0 0 {name=l33 lab=vss}
T {always on} -100 420 0 0 0.2 0.2 {}
C {nfet.sym} 20 340 0 1 {name=NRDNB model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 40 340 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 0 370 0 1 {name=l35 lab=ret_dn}
C {lab_pin.sym} 0 340 0 0 {name=l36 lab=vss}
T {always off} 60 300 0 0 0.2 0.2 {}
C {cap.sym} -1200 220 0 0 {name=CBN value=2p}
C {lab_pin.sym} -1200 190 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} -1200 250 0 0 {name=l38 lab=vss}
T {holds vbn while the
DN sources recharge} -1180 260 0 0 0.2 0.2 {}

T {-- UP return: higher of vbp - 0.15 V and vout ---------} 400 -700 0 0 0.3 0.3 {}
C {nfet.sym} 440 -560 0 0 {name=NLEVELUP model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -560 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 460 -590 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 460 -560 0 1 {name=l41 lab=vss}
T {follower of vbp: its Vgs
is the reverse offset} 300 -640 0 0 0.2 0.2 {}
N 460 -530 460 -500 {lab=level_up}
N 460 -500 460 -470 {lab=level_up}
C {lab_pin.sym} 460 -500 0 1 {name=l42 lab=level_up}
C {nfet.sym} 440 -440 0 0 {name=NLEVELUPSINK model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} 420 -440 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 460 -410 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 460 -440 0 1 {name=l45 lab=vss}
T {one DN unit} 480 -420 0 0 0.2 0.2 {}

C {pfet.sym} 760 -600 2 0 {name=NLOADUP[32..1] model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 740 -630 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 740 -600 0 0 {name=l47 lab=vdd}
C {pfet.sym} 860 -600 2 1 {name=NMIRRORUP[32..1] model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 880 -630 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 880 -600 0 1 {name=l49 lab=vdd}
N 780 -600 810 -600 {lab=mirror_up}
N 810 -600 840 -600 {lab=mirror_up}
N 810 -600 810 -560 {lab=mirror_up}
N 810 -560 740 -560 {lab=mirror_up}
N 740 -570 740 -560 {lab=mirror_up}
N 740 -560 740 -530 {lab=mirror_up}
N 740 -530 740 -500 {lab=mirror_up}
T {mirror, same density
as NDRIVEUP} 620 -680 0 0 0.2 0.2 {}
N 880 -570 880 -530 {lab=out_up}
N 880 -530 880 -500 {lab=out_up}
C {lab_pin.sym} 880 -530 0 1 {name=l50 lab=out_up}
C {nfet.sym} 760 -470 0 1 {name=NFBUP[32..1] model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 780 -470 0 1 {name=l51 lab=ret_up}
C {lab_pin.sym} 740 -470 0 0 {name=l52 lab=vss}
C {nfet.sym} 860 -470 0 0 {name=NINUP[32..1] model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 840 -470 0 0 {name=l53 lab=vout}
C {lab_pin.sym} 880 -470 0 1 {name=l54 lab=vss}
C {nfet.sym} 980 -470 0 0 {name=NINLEVELUP[32..1] model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 960 -470 0 0 {name=l55 lab=level_up}
C {lab_pin.sym} 1000 -470 0 1 {name=l56 lab=vss}
N 880 -500 1000 -500 {lab=out_up}
T {the two inputs on one side
pass the higher gate} 960 -560 0 0 0.2 0.2 {}
N 740 -440 740 -400 {lab=tail_up}
N 740 -400 810 -400 {lab=tail_up}
N 810 -400 880 -400 {lab=tail_up}
N 880 -400 1000 -400 {lab=tail_up}
N 880 -440 880 -400 {lab=tail_up}
N 1000 -440 1000 -400 {lab=tail_up}
N 810 -400 810 -390 {lab=tail_up}
N 810 -390 810 -370 {lab=tail_up}
C {lab_pin.sym} 810 -390 0 1 {name=l57 lab=tail_up}
C {nfet.sym} 790 -340 0 0 {name=NTAILUP[16..1] model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} 770 -340 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 810 -310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 810 -340 0 1 {name=l60 lab=vss}
T {16 DN units: the buffer
scales with Icp} 830 -330 0 0 0.2 0.2 {}

C {pfet.sym} 1180 -600 2 1 {name=NDRIVEUP[32..1] model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1160 -600 0 0 {name=l61 lab=out_up}
C {lab_pin.sym} 1200 -630 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1200 -600 0 1 {name=l63 lab=vdd}
T {32 NMIRRORUP copies:
no systematic offset} 1220 -660 0 0 0.2 0.2 {}
N 1200 -570 1200 -560 {lab=ret_up}
N 1200 -560 1200 -520 {lab=ret_up}
N 1200 -520 1200 -470 {lab=ret_up}
N 1200 -520 1300 -520 {lab=ret_up}
N 1300 -520 1340 -520 {lab=ret_up}
C {lab_pin.sym} 1340 -520 0 1 {name=l64 lab=ret_up}
C {nfet.sym} 1180 -440 0 0 {name=NSINKUP[8..1] model=nmos_slvt l=200n nfin=1}
C {lab_pin.sym} 1160 -440 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1200 -410 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1200 -440 0 1 {name=l67 lab=vss}
C {cap.sym} 1300 -440 0 0 {name=CRU value=4p}
C {lab_pin.sym} 1300 -410 0 0 {name=l68 lab=vss}
N 1300 -520 1300 -470 {lab=ret_up}
T {takes the source charge at turn-off,
4 pF because the two-fin units give
four times the source node} 1320 -460 0 0 0.2 0.2 {}
C {cap.sym} 1080 -560 1 0 {name=CMU value=50f}
N 1050 -560 1020 -560 {lab=out_up}
C {lab_pin.sym} 1020 -560 0 0 {name=l69 lab=out_up}
N 1110 -560 1200 -560 {lab=ret_up}
T {Miller cap} 1040 -620 0 0 0.2 0.2 {}
T {32 units a group: their offset
lies across the off UP units} 860 -420 0 0 0.2 0.2 {}

T {-- DN return: lower of vbn + 0.15 V and vout ---------} 400 100 0 0 0.3 0.3 {}
C {pfet.sym} 440 280 2 1 {name=NLEVELDN model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 280 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 460 310 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 460 280 0 1 {name=l72 lab=vdd}
T {follower of vbn} 480 300 0 0 0.2 0.2 {}
N 460 250 460 220 {lab=level_dn}
N 460 220 460 190 {lab=level_dn}
C {lab_pin.sym} 460 220 0 1 {name=l73 lab=level_dn}
C {pfet.sym} 440 160 2 1 {name=NLEVELDNSOURCE[2..1] model=pmos_slvt l=200n nfin=2}
C {lab_pin.sym} 420 160 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 460 130 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 460 160 0 1 {name=l76 lab=vdd}
T {two UP units} 480 140 0 0 0.2 0.2 {}

C {pfet.sym} 790 180 2 1 {name=NTAILDN[32..1] model=pmos_slvt l=200n nfin=2}
C {lab_pin.sym} 770 180 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 810 150 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 810 180 0 1 {name=l79 lab=vdd}
T {32 UP units} 830 160 0 0 0.2 0.2 {}
N 810 210 810 230 {lab=tail_dn}
N 810 230 810 240 {lab=tail_dn}
N 740 240 810 240 {lab=tail_dn}
N 810 240 880 240 {lab=tail_dn}
N 880 240 1000 240 {lab=tail_dn}
C {lab_pin.sym} 810 230 0 1 {name=l80 lab=tail_dn}
N 740 240 740 280 {lab=tail_dn}
N 880 240 880 280 {lab=tail_dn}
N 1000 240 1000 280 {lab=tail_dn}
C {pfet.sym} 760 310 2 0 {name=NFBDN[32..1] model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 780 310 0 1 {name=l81 lab=ret_dn}
C {lab_pin.sym} 740 310 0 0 {name=l82 lab=vdd}
C {pfet.sym} 860 310 2 1 {name=NINDN[32..1] model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 840 310 0 0 {name=l83 lab=vout}
C {lab_pin.sym} 880 310 0 1 {name=l84 lab=vdd}
C {pfet.sym} 980 310 2 1 {name=NINLEVELDN[32..1] model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 960 310 0 0 {name=l85 lab=level_dn}
C {lab_pin.sym} 1000 310 0 1 {name=l86 lab=vdd}
T {passes the lower gate} 960 360 0 0 0.2 0.2 {}
N 880 340 1000 340 {lab=out_dn}
N 880 340 880 380 {lab=out_dn}
N 880 380 880 410 {lab=out_dn}
C {lab_pin.sym} 880 380 0 1 {name=l87 lab=out_dn}
N 740 340 740 370 {lab=mirror_dn}
N 740 370 740 400 {lab=mirror_dn}
N 740 400 740 410 {lab=mirror_dn}
C {nfet.sym} 760 440 0 1 {name=NLOADDN[32..1] model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l89 lab=vss}
C {nfet.sym} 860 440 0 0 {name=NMIRRORDN[32..1] model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 880 470 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 880 440 0 1 {name=l91 lab=vss}
N 780 440 810 440 {lab=mirror_dn}
N 810 440 840 440 {lab=mirror_dn}
N 810 440 810 400 {lab=mirror_dn}
N 810 400 740 400 {lab=mirror_dn}

C {pfet.sym} 1180 280 2 1 {name=NSOURCEDN[16..1] model=pmos_slvt l=200n nfin=2}
C {lab_pin.sym} 1160 280 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 1200 250 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1200 280 0 1 {name=l94 lab=vdd}
N 1200 310 1200 360 {lab=ret_dn}
N 1200 360 1200 400 {lab=ret_dn}
N 1200 400 1200 410 {lab=ret_dn}
N 1200 360 1300 360 {lab=ret_dn}
N 1300 360 1340 360 {lab=ret_dn}
C {lab_pin.sym} 1340 360 0 1 {name=l95 lab=ret_dn}
C {nfet.sym} 1180 440 0 0 {name=NDRIVEDN[32..1] model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1160 440 0 0 {name=l96 lab=out_dn}
C {lab_pin.sym} 1200 470 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1200 440 0 1 {name=l98 lab=vss}
T {32 NMIRRORDN copies} 1220 460 0 0 0.2 0.2 {}
C {cap.sym} 1300 440 0 0 {name=CRD value=4p}
C {lab_pin.sym} 1300 470 0 0 {name=l99 lab=vss}
N 1300 360 1300 410 {lab=ret_dn}
C {cap.sym} 1080 400 1 0 {name=CMD value=50f}
N 1050 400 1020 400 {lab=out_dn}
C {lab_pin.sym} 1020 400 0 0 {name=l100 lab=out_dn}
N 1110 400 1200 400 {lab=ret_dn}

T {-- wire loads ---------} 1500 -700 0 0 0.3 0.3 {}
C {wire.sym} 1520 -620 0 0 {name=CW1}
C {lab_pin.sym} 1520 -620 0 1 {name=l101 lab=source_up}
C {wire.sym} 1520 -580 0 0 {name=CW2}
C {lab_pin.sym} 1520 -580 0 1 {name=l102 lab=source_rup}
C {wire.sym} 1520 -540 0 0 {name=CW3}
C {lab_pin.sym} 1520 -540 0 1 {name=l103 lab=source_dn}
C {wire.sym} 1520 -500 0 0 {name=CW4}
C {lab_pin.sym} 1520 -500 0 1 {name=l104 lab=source_rdn}
C {wire.sym} 1520 -460 0 0 {name=CW5}
C {lab_pin.sym} 1520 -460 0 1 {name=l105 lab=ret_up}
C {wire.sym} 1520 -420 0 0 {name=CW6}
C {lab_pin.sym} 1520 -420 0 1 {name=l106 lab=ret_dn}
C {wire.sym} 1520 -380 0 0 {name=CW7}
C {lab_pin.sym} 1520 -380 0 1 {name=l107 lab=level_up}
C {wire.sym} 1520 -340 0 0 {name=CW8}
C {lab_pin.sym} 1520 -340 0 1 {name=l108 lab=level_dn}
C {wire.sym} 1520 -300 0 0 {name=CW9}
C {lab_pin.sym} 1520 -300 0 1 {name=l109 lab=tail_up}
C {wire.sym} 1520 -260 0 0 {name=CW10}
C {lab_pin.sym} 1520 -260 0 1 {name=l110 lab=tail_dn}
C {wire.sym} 1520 -220 0 0 {name=CW11}
C {lab_pin.sym} 1520 -220 0 1 {name=l111 lab=mirror_up}
C {wire.sym} 1520 -180 0 0 {name=CW12}
C {lab_pin.sym} 1520 -180 0 1 {name=l112 lab=mirror_dn}
C {wire.sym} 1520 -140 0 0 {name=CW13}
C {lab_pin.sym} 1520 -140 0 1 {name=l113 lab=out_up}
C {wire.sym} 1520 -100 0 0 {name=CW14}
C {lab_pin.sym} 1520 -100 0 1 {name=l114 lab=out_dn}
C {lab_pin.sym} 740 -530 0 0 {name=l115 lab=mirror_up}
C {lab_pin.sym} 740 370 0 0 {name=l116 lab=mirror_dn}
T {feedback side} 620 -450 0 0 0.2 0.2 {}
T {8 DN units: output sink} 1220 -400 0 0 0.2 0.2 {}
T {feedback side} 620 290 0 0 0.2 0.2 {}
T {mirror, same density
as NDRIVEDN} 600 480 0 0 0.2 0.2 {}
T {16 UP units: output source} 1220 200 0 0 0.2 0.2 {}
T {takes the source charge at turn-off,
as CRU} 1320 480 0 0 0.2 0.2 {}
T {Miller cap} 1040 340 0 0 0.2 0.2 {}
T {32 units a group: their offset
lies across the off DN units} 860 260 0 0 0.2 0.2 {}
