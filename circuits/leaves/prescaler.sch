v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
prescaler.sch   TSPC dual-modulus 4/5 prescaler
------------------------------------------------------------} -500 -520 0 0 0.4 0.4 {}
C {iopin.sym} -480 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -480 -40 0 0 {name=p3 lab=clk}
C {ipin.sym} -480 200 0 0 {name=p4 lab=mc}
C {opin.sym} 2680 -40 0 0 {name=p5 lab=out}

T {-- clock buffer ---------} -480 -300 0 0 0.3 0.3 {}
T {2 fins: the load
the ring sees} -420 -200 0 0 0.2 0.2 {}
C {pfet.sym} -320 -100 2 1 {name=NCKB_P model=pmos_rvt l=20n nfin=2}
C {supply.sym} -300 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -100 0 1 {name=l2 lab=vdd}
C {nfet.sym} -320 20 0 0 {name=NCKB_N model=nmos_rvt l=20n nfin=2}
C {ground.sym} -300 50 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -300 20 0 1 {name=l4 lab=vss}
N -480 -40 -360 -40 {lab=clk}
N -360 -100 -360 -40 {lab=clk}
N -360 -40 -360 20 {lab=clk}
N -360 -100 -340 -100 {lab=clk}
N -360 20 -340 20 {lab=clk}
N -300 -70 -300 -40 {lab=ckb}
N -300 -40 -300 -10 {lab=ckb}
N -300 -40 -250 -40 {lab=ckb}
N -250 -40 -200 -40 {lab=ckb}
C {lab_wire.sym} -250 -40 0 0 {name=l5 lab=ckb}
T {4 fins: drives
12 clock gates} -160 -200 0 0 0.2 0.2 {}
C {pfet.sym} -160 -100 2 1 {name=NCK_P model=pmos_rvt l=20n nfin=4}
C {supply.sym} -140 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -140 -100 0 1 {name=l7 lab=vdd}
C {nfet.sym} -160 20 0 0 {name=NCK_N model=nmos_rvt l=20n nfin=4}
C {ground.sym} -140 50 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -140 20 0 1 {name=l9 lab=vss}
N -200 -100 -200 -40 {lab=ckb}
N -200 -40 -200 20 {lab=ckb}
N -200 -100 -180 -100 {lab=ckb}
N -200 20 -180 20 {lab=ckb}
N -140 -70 -140 -40 {lab=ck}
N -140 -40 -140 -10 {lab=ck}
N -140 -40 -80 -40 {lab=ck}
C {lab_pin.sym} -80 -40 0 1 {name=l10 lab=ck}
N -480 200 -400 200 {lab=mc}
C {lab_pin.sym} -400 200 0 1 {name=l11 lab=mc}

T {-- flip-flop 1, gated by the mode nand ---------} 0 -340 0 0 0.3 0.3 {}
T {2 fins each: nand pull-up} 0 -290 0 0 0.2 0.2 {}
C {pfet.sym} 20 -200 2 1 {name=N1A_PQ model=pmos_rvt l=20n nfin=2}
C {supply.sym} 40 -230 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 40 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -200 0 0 {name=l14 lab=q2b}
C {pfet.sym} 180 -200 2 1 {name=N1A_PGATE model=pmos_rvt l=20n nfin=2}
C {supply.sym} 200 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 200 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l17 lab=gate}
N 40 -170 40 -150 {lab=a1}
N 200 -170 200 -150 {lab=a1}
N 40 -150 100 -150 {lab=a1}
N 100 -150 200 -150 {lab=a1}
N 100 -150 100 -130 {lab=a1}
C {lab_pin.sym} 40 -150 0 0 {name=l18 lab=a1}
C {pfet.sym} 80 -100 2 1 {name=N1X_PCK model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 100 -100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 60 -100 0 0 {name=l20 lab=ck}
T {2 fins: clocked,
beside the node} -40 -80 0 0 0.2 0.2 {}
N 100 -70 100 -40 {lab=x1}
N 100 -40 100 -10 {lab=x1}
C {nfet.sym} 80 20 0 0 {name=N1X_NQ model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 100 20 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 60 20 0 0 {name=l22 lab=q2b}
N 100 50 100 65 {lab=b1}
N 100 65 100 80 {lab=b1}
C {lab_pin.sym} 100 65 0 1 {name=l23 lab=b1}
C {nfet.sym} 80 110 0 0 {name=N1X_NGATE model=nmos_rvt l=20n nfin=2}
C {ground.sym} 100 140 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 100 110 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 60 110 0 0 {name=l26 lab=gate}
T {2 fins each:
nand stack} -10 160 0 0 0.2 0.2 {}
N 100 -40 180 -40 {lab=x1}
N 180 -40 260 -40 {lab=x1}
C {lab_wire.sym} 180 -40 0 0 {name=l27 lab=x1}
N 260 -40 260 20 {lab=x1}
N 260 20 300 20 {lab=x1}

C {pfet.sym} 320 -100 2 1 {name=N1Y_PCK model=pmos_rvt l=20n nfin=1}
C {supply.sym} 340 -130 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 340 -100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l30 lab=ck}
T {1 fin: precharge only} 300 -180 0 0 0.2 0.2 {}
N 340 -70 340 -40 {lab=y1}
N 340 -40 340 -10 {lab=y1}
C {nfet.sym} 320 20 0 0 {name=N1Y_NX model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 20 0 1 {name=l31 lab=vss}
N 340 50 340 65 {lab=c1}
N 340 65 340 80 {lab=c1}
C {lab_pin.sym} 340 65 0 1 {name=l32 lab=c1}
C {nfet.sym} 320 110 0 0 {name=N1Y_NCK model=nmos_rvt l=20n nfin=2}
C {ground.sym} 340 140 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 340 110 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 300 110 0 0 {name=l35 lab=ck}
T {2 fins each:
fast evaluate} 260 160 0 0 0.2 0.2 {}
N 340 -40 420 -40 {lab=y1}
N 420 -40 480 -40 {lab=y1}
C {lab_wire.sym} 420 -40 0 0 {name=l36 lab=y1}
N 480 -40 480 -100 {lab=y1}
N 480 -100 520 -100 {lab=y1}

C {pfet.sym} 540 -100 2 1 {name=N1Q_PY model=pmos_rvt l=20n nfin=2}
C {supply.sym} 560 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 560 -100 0 1 {name=l38 lab=vdd}
T {2 fins: output rise} 520 -180 0 0 0.2 0.2 {}
N 560 -70 560 -40 {lab=q1b}
N 560 -40 560 -10 {lab=q1b}
C {nfet.sym} 540 20 0 0 {name=N1Q_NCK model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 560 20 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 20 0 0 {name=l40 lab=ck}
N 560 50 560 65 {lab=e1}
N 560 65 560 80 {lab=e1}
C {lab_pin.sym} 560 65 0 1 {name=l41 lab=e1}
C {nfet.sym} 540 110 0 0 {name=N1Q_NY model=nmos_rvt l=20n nfin=1}
C {ground.sym} 560 140 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 560 110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 110 0 0 {name=l44 lab=y1}
T {1 fin each: weaker than
evaluate, limits the dip} 480 160 0 0 0.2 0.2 {}
N 560 -40 630 -40 {lab=q1b}
N 630 -40 700 -40 {lab=q1b}
C {lab_wire.sym} 630 -40 0 0 {name=l45 lab=q1b}

T {-- flip-flop 2 ---------} 700 -340 0 0 0.3 0.3 {}
N 700 -200 700 -40 {lab=q1b}
N 700 -40 700 20 {lab=q1b}
N 700 -200 740 -200 {lab=q1b}
N 700 20 740 20 {lab=q1b}
C {pfet.sym} 760 -200 2 1 {name=N2A_PQ model=pmos_rvt l=20n nfin=2}
C {supply.sym} 780 -230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 780 -200 0 1 {name=l47 lab=vdd}
T {2 fins: input stage} 720 -290 0 0 0.2 0.2 {}
N 780 -170 780 -150 {lab=a2}
N 780 -150 780 -130 {lab=a2}
C {lab_pin.sym} 780 -150 0 1 {name=l48 lab=a2}
C {pfet.sym} 760 -100 2 1 {name=N2X_PCK model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 780 -100 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 -100 0 0 {name=l50 lab=ck}
T {2 fins: clocked,
beside the node} 850 -110 0 0 0.2 0.2 {}
N 780 -70 780 -40 {lab=x2}
N 780 -40 780 -10 {lab=x2}
C {nfet.sym} 760 20 0 0 {name=N2X_NQ model=nmos_rvt l=20n nfin=1}
C {ground.sym} 780 50 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 780 20 0 1 {name=l52 lab=vss}
T {1 fin: single
pull-down} 720 80 0 0 0.2 0.2 {}
N 780 -40 860 -40 {lab=x2}
N 860 -40 940 -40 {lab=x2}
C {lab_wire.sym} 860 -40 0 0 {name=l53 lab=x2}
N 940 -40 940 20 {lab=x2}
N 940 20 980 20 {lab=x2}

C {pfet.sym} 1000 -100 2 1 {name=N2Y_PCK model=pmos_rvt l=20n nfin=1}
C {supply.sym} 1020 -130 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l56 lab=ck}
T {1 fin: precharge only} 980 -180 0 0 0.2 0.2 {}
N 1020 -70 1020 -40 {lab=y2}
N 1020 -40 1020 -10 {lab=y2}
C {nfet.sym} 1000 20 0 0 {name=N2Y_NX model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 20 0 1 {name=l57 lab=vss}
N 1020 50 1020 65 {lab=c2}
N 1020 65 1020 80 {lab=c2}
C {lab_pin.sym} 1020 65 0 1 {name=l58 lab=c2}
C {nfet.sym} 1000 110 0 0 {name=N2Y_NCK model=nmos_rvt l=20n nfin=2}
C {ground.sym} 1020 140 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 110 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 980 110 0 0 {name=l61 lab=ck}
T {2 fins each:
fast evaluate} 940 160 0 0 0.2 0.2 {}
N 1020 -40 1100 -40 {lab=y2}
N 1100 -40 1160 -40 {lab=y2}
C {lab_wire.sym} 1100 -40 0 0 {name=l62 lab=y2}
N 1160 -40 1160 -100 {lab=y2}
N 1160 -100 1200 -100 {lab=y2}

C {pfet.sym} 1220 -100 2 1 {name=N2Q_PY model=pmos_rvt l=20n nfin=2}
C {supply.sym} 1240 -130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1240 -100 0 1 {name=l64 lab=vdd}
T {2 fins: output rise} 1200 -180 0 0 0.2 0.2 {}
N 1240 -70 1240 -40 {lab=q2}
N 1240 -40 1240 -10 {lab=q2}
C {nfet.sym} 1220 20 0 0 {name=N2Q_NCK model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 20 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1200 20 0 0 {name=l66 lab=ck}
N 1240 50 1240 65 {lab=e2}
N 1240 65 1240 80 {lab=e2}
C {lab_pin.sym} 1240 65 0 1 {name=l67 lab=e2}
C {nfet.sym} 1220 110 0 0 {name=N2Q_NY model=nmos_rvt l=20n nfin=1}
C {ground.sym} 1240 140 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1240 110 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1200 110 0 0 {name=l70 lab=y2}
T {1 fin each: weaker
than evaluate} 1160 160 0 0 0.2 0.2 {}
N 1240 -40 1300 -40 {lab=q2}
N 1300 -40 1360 -40 {lab=q2}
C {lab_wire.sym} 1300 -40 0 0 {name=l71 lab=q2}

T {2 fins: feeds
two flip-flops} 1380 -200 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -100 2 1 {name=NQ2B_P model=pmos_rvt l=20n nfin=2}
C {supply.sym} 1420 -130 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l73 lab=vdd}
C {nfet.sym} 1400 20 0 0 {name=NQ2B_N model=nmos_rvt l=20n nfin=2}
C {ground.sym} 1420 50 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1420 20 0 1 {name=l75 lab=vss}
N 1360 -100 1360 -40 {lab=q2}
N 1360 -40 1360 20 {lab=q2}
N 1360 -100 1380 -100 {lab=q2}
N 1360 20 1380 20 {lab=q2}
N 1420 -70 1420 -40 {lab=q2b}
N 1420 -40 1420 -10 {lab=q2b}
N 1420 -40 1480 -40 {lab=q2b}
N 1480 -40 1540 -40 {lab=q2b}
C {lab_wire.sym} 1480 -40 0 0 {name=l76 lab=q2b}

T {-- flip-flop 3 ---------} 1540 -340 0 0 0.3 0.3 {}
N 1540 -200 1540 -40 {lab=q2b}
N 1540 -40 1540 20 {lab=q2b}
N 1540 -200 1580 -200 {lab=q2b}
N 1540 20 1580 20 {lab=q2b}
C {pfet.sym} 1600 -200 2 1 {name=N3A_PQ model=pmos_rvt l=20n nfin=2}
C {supply.sym} 1620 -230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l78 lab=vdd}
T {2 fins: input stage} 1560 -290 0 0 0.2 0.2 {}
N 1620 -170 1620 -150 {lab=a3}
N 1620 -150 1620 -130 {lab=a3}
C {lab_pin.sym} 1620 -150 0 1 {name=l79 lab=a3}
C {pfet.sym} 1600 -100 2 1 {name=N3X_PCK model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -100 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l81 lab=ck}
T {2 fins: clocked,
beside the node} 1690 -110 0 0 0.2 0.2 {}
N 1620 -70 1620 -40 {lab=x3}
N 1620 -40 1620 -10 {lab=x3}
C {nfet.sym} 1600 20 0 0 {name=N3X_NQ model=nmos_rvt l=20n nfin=1}
C {ground.sym} 1620 50 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 20 0 1 {name=l83 lab=vss}
T {1 fin: single
pull-down} 1560 80 0 0 0.2 0.2 {}
N 1620 -40 1700 -40 {lab=x3}
N 1700 -40 1780 -40 {lab=x3}
C {lab_wire.sym} 1700 -40 0 0 {name=l84 lab=x3}
N 1780 -40 1780 20 {lab=x3}
N 1780 20 1820 20 {lab=x3}

C {pfet.sym} 1840 -100 2 1 {name=N3Y_PCK model=pmos_rvt l=20n nfin=1}
C {supply.sym} 1860 -130 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1860 -100 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l87 lab=ck}
T {1 fin: precharge only} 1820 -180 0 0 0.2 0.2 {}
N 1860 -70 1860 -40 {lab=y3}
N 1860 -40 1860 -10 {lab=y3}
C {nfet.sym} 1840 20 0 0 {name=N3Y_NX model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1860 20 0 1 {name=l88 lab=vss}
N 1860 50 1860 65 {lab=c3}
N 1860 65 1860 80 {lab=c3}
C {lab_pin.sym} 1860 65 0 1 {name=l89 lab=c3}
C {nfet.sym} 1840 110 0 0 {name=N3Y_NCK model=nmos_rvt l=20n nfin=2}
C {ground.sym} 1860 140 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1860 110 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 110 0 0 {name=l92 lab=ck}
T {2 fins each:
fast evaluate} 1780 160 0 0 0.2 0.2 {}
N 1860 -40 1940 -40 {lab=y3}
N 1940 -40 2000 -40 {lab=y3}
C {lab_wire.sym} 1940 -40 0 0 {name=l93 lab=y3}
N 2000 -40 2000 -100 {lab=y3}
N 2000 -100 2040 -100 {lab=y3}

C {pfet.sym} 2060 -100 2 1 {name=N3Q_PY model=pmos_rvt l=20n nfin=2}
C {supply.sym} 2080 -130 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2080 -100 0 1 {name=l95 lab=vdd}
T {2 fins: output rise} 2040 -180 0 0 0.2 0.2 {}
N 2080 -70 2080 -40 {lab=q3}
N 2080 -40 2080 -10 {lab=q3}
C {nfet.sym} 2060 20 0 0 {name=N3Q_NCK model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2080 20 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2040 20 0 0 {name=l97 lab=ck}
N 2080 50 2080 65 {lab=e3}
N 2080 65 2080 80 {lab=e3}
C {lab_pin.sym} 2080 65 0 1 {name=l98 lab=e3}
C {nfet.sym} 2060 110 0 0 {name=N3Q_NY model=nmos_rvt l=20n nfin=1}
C {ground.sym} 2080 140 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2080 110 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2040 110 0 0 {name=l101 lab=y3}
T {1 fin each: weaker
than evaluate} 2000 160 0 0 0.2 0.2 {}
N 2080 -40 2140 -40 {lab=q3}
N 2140 -40 2200 -40 {lab=q3}
C {lab_wire.sym} 2140 -40 0 0 {name=l102 lab=q3}
N 2200 -40 2200 -100 {lab=q3}
N 2200 -100 2240 -100 {lab=q3}

T {-- mode nand ---------} 2200 -340 0 0 0.3 0.3 {}
C {pfet.sym} 2260 -100 2 1 {name=NGATE_PQ3 model=pmos_rvt l=20n nfin=1}
C {supply.sym} 2280 -130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2280 -100 0 1 {name=l104 lab=vdd}
T {1 fin: slow path,
light load on q3} 2200 -220 0 0 0.2 0.2 {}
C {pfet.sym} 2420 -100 2 1 {name=NGATE_PMC model=pmos_rvt l=20n nfin=1}
C {supply.sym} 2440 -130 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2440 -100 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2400 -100 0 0 {name=l107 lab=mc}
T {1 fin: slow path} 2380 -180 0 0 0.2 0.2 {}
N 2280 -70 2280 -40 {lab=gate}
N 2440 -70 2440 -40 {lab=gate}
N 2280 -40 2360 -40 {lab=gate}
N 2360 -40 2440 -40 {lab=gate}
C {lab_wire.sym} 2360 -40 0 0 {name=l108 lab=gate}
N 2280 -40 2280 -10 {lab=gate}
C {nfet.sym} 2260 20 0 0 {name=NGATE_NMC model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2280 20 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2240 20 0 0 {name=l110 lab=mc}
T {1 fin: mc on top keeps
its edge off q3} 2350 30 0 0 0.2 0.2 {}
N 2280 50 2280 65 {lab=f1}
N 2280 65 2280 80 {lab=f1}
C {lab_pin.sym} 2280 65 0 1 {name=l111 lab=f1}
C {nfet.sym} 2260 110 0 0 {name=NGATE_NQ3 model=nmos_rvt l=20n nfin=1}
C {ground.sym} 2280 140 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2280 110 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2240 110 0 0 {name=l114 lab=q3}
T {1 fin: q3 at
the rail side} 2350 120 0 0 0.2 0.2 {}

T {-- output inverter ---------} 2500 -340 0 0 0.3 0.3 {}
T {2 fins down, 1 fin up: low
threshold against dips on q1b} 2520 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -40 0 0 {name=l115 lab=q1b}
N 2500 -40 2520 -40 {lab=q1b}
C {pfet.sym} 2560 -100 2 1 {name=NOUT_P model=pmos_rvt l=20n nfin=1}
C {supply.sym} 2580 -130 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2580 -100 0 1 {name=l117 lab=vdd}
C {nfet.sym} 2560 20 0 0 {name=NOUT_N model=nmos_rvt l=20n nfin=2}
C {ground.sym} 2580 50 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2580 20 0 1 {name=l119 lab=vss}
N 2520 -100 2520 -40 {lab=q1b}
N 2520 -40 2520 20 {lab=q1b}
N 2520 -100 2540 -100 {lab=q1b}
N 2520 20 2540 20 {lab=q1b}
N 2580 -70 2580 -40 {lab=out}
N 2580 -40 2580 -10 {lab=out}
N 2580 -40 2680 -40 {lab=out}

T {-- wire loads ---------} -480 300 0 0 0.3 0.3 {}
C {wire.sym} -460 360 0 0 {name=CWA1}
C {lab_pin.sym} -460 360 0 0 {name=w1 lab=a1}
C {wire.sym} -380 360 0 0 {name=CWA2}
C {lab_pin.sym} -380 360 0 0 {name=w2 lab=a2}
C {wire.sym} -300 360 0 0 {name=CWA3}
C {lab_pin.sym} -300 360 0 0 {name=w3 lab=a3}
C {wire.sym} -220 360 0 0 {name=CWB1}
C {lab_pin.sym} -220 360 0 0 {name=w4 lab=b1}
C {wire.sym} -140 360 0 0 {name=CWC1}
C {lab_pin.sym} -140 360 0 0 {name=w5 lab=c1}
C {wire.sym} -60 360 0 0 {name=CWC2}
C {lab_pin.sym} -60 360 0 0 {name=w6 lab=c2}
C {wire.sym} -460 420 0 0 {name=CWC3}
C {lab_pin.sym} -460 420 0 0 {name=w7 lab=c3}
C {wire.sym} -380 420 0 0 {name=CWCK}
C {lab_pin.sym} -380 420 0 0 {name=w8 lab=ck}
C {wire.sym} -300 420 0 0 {name=CWCKB}
C {lab_pin.sym} -300 420 0 0 {name=w9 lab=ckb}
C {wire.sym} -220 420 0 0 {name=CWE1}
C {lab_pin.sym} -220 420 0 0 {name=w10 lab=e1}
C {wire.sym} -140 420 0 0 {name=CWE2}
C {lab_pin.sym} -140 420 0 0 {name=w11 lab=e2}
C {wire.sym} -60 420 0 0 {name=CWE3}
C {lab_pin.sym} -60 420 0 0 {name=w12 lab=e3}
C {wire.sym} -460 480 0 0 {name=CWF1}
C {lab_pin.sym} -460 480 0 0 {name=w13 lab=f1}
C {wire.sym} -380 480 0 0 {name=CWGATE}
C {lab_pin.sym} -380 480 0 0 {name=w14 lab=gate}
C {wire.sym} -300 480 0 0 {name=CWQ1B}
C {lab_pin.sym} -300 480 0 0 {name=w15 lab=q1b}
C {wire.sym} -220 480 0 0 {name=CWQ2}
C {lab_pin.sym} -220 480 0 0 {name=w16 lab=q2}
C {wire.sym} -140 480 0 0 {name=CWQ2B}
C {lab_pin.sym} -140 480 0 0 {name=w17 lab=q2b}
C {wire.sym} -60 480 0 0 {name=CWQ3}
C {lab_pin.sym} -60 480 0 0 {name=w18 lab=q3}
C {wire.sym} -460 540 0 0 {name=CWX1}
C {lab_pin.sym} -460 540 0 0 {name=w19 lab=x1}
C {wire.sym} -380 540 0 0 {name=CWX2}
C {lab_pin.sym} -380 540 0 0 {name=w20 lab=x2}
C {wire.sym} -300 540 0 0 {name=CWX3}
C {lab_pin.sym} -300 540 0 0 {name=w21 lab=x3}
C {wire.sym} -220 540 0 0 {name=CWY1}
C {lab_pin.sym} -220 540 0 0 {name=w22 lab=y1}
C {wire.sym} -140 540 0 0 {name=CWY2}
C {lab_pin.sym} -140 540 0 0 {name=w23 lab=y2}
C {wire.sym} -60 540 0 0 {name=CWY3}
C {lab_pin.sym} -60 540 0 0 {name=w24 lab=y3}
