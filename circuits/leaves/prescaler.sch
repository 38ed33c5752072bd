v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {prescaler.sch   TSPC dual-modulus 4/5 prescaler} -400 -530 0 0 0.4 0.4 {}
T {--------------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
T {Written by tools/draw/prescaler.py and edited there} -400 -465 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=mc}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {2 fins: the load the ring sees} 60 -260 0 0 0.15 0.15 {}
C {pfet.sym} 400 -300 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {2 fins: the load the ring sees} 460 -260 0 0 0.15 0.15 {}
C {nfet.sym} 800 -300 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 -330 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 820 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vss}
T {4 fins: drives 12 clock gates} 860 -260 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -300 0 0 {name=N4 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 -330 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1180 -300 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1220 -270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l16 lab=vdd}
T {4 fins: drives 12 clock gates} 1260 -260 0 0 0.15 0.15 {}
C {pfet.sym} 1600 -300 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -330 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 lab=q2b}
C {lab_pin.sym} 1620 -270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -300 0 0 {name=l20 lab=vdd}
T {2 fins: nand pull-up} 1660 -260 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -300 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 -330 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1980 -300 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 2020 -270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 -300 0 0 {name=l24 lab=vdd}
T {2 fins: nand pull-up} 2060 -260 0 0 0.15 0.15 {}
C {pfet.sym} 0 -100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=x1}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 -70 0 0 {name=l27 lab=a1}
C {lab_pin.sym} 20 -100 0 0 {name=l28 lab=vdd}
T {2 fins: clocked, beside the node} 60 -60 0 0 0.15 0.15 {}
C {nfet.sym} 400 -100 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -130 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=q2b}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=b1}
C {lab_pin.sym} 420 -100 0 0 {name=l32 lab=vss}
T {2 fins: nand stack} 460 -60 0 0 0.15 0.15 {}
C {nfet.sym} 800 -100 0 0 {name=N9 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 -130 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 820 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l36 lab=vss}
T {2 fins: nand stack} 860 -60 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -100 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 -130 0 0 {name=l37 lab=y1}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 -70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l40 lab=vdd}
T {1 fin: precharge only} 1260 -60 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -100 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -130 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 1580 -100 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 1620 -70 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 1620 -100 0 0 {name=l44 lab=vss}
T {2 fins: fast evaluate} 1660 -60 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -100 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 -130 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 1980 -100 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 2020 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l48 lab=vss}
T {2 fins: fast evaluate} 2060 -60 0 0 0.15 0.15 {}
C {pfet.sym} 0 100 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 0 {name=l49 lab=q1b}
C {lab_pin.sym} -20 100 0 0 {name=l50 lab=y1}
C {lab_pin.sym} 20 130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l52 lab=vdd}
T {2 fins: output rise} 60 140 0 0 0.15 0.15 {}
C {nfet.sym} 400 100 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 70 0 0 {name=l53 lab=q1b}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=e1}
C {lab_pin.sym} 420 100 0 0 {name=l56 lab=vss}
T {1 fin: weaker than evaluate, limits the dip} 460 140 0 0 0.15 0.15 {}
C {nfet.sym} 800 100 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l57 lab=e1}
C {lab_pin.sym} 780 100 0 0 {name=l58 lab=y1}
C {lab_pin.sym} 820 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l60 lab=vss}
T {1 fin: weaker than evaluate, limits the dip} 860 140 0 0 0.15 0.15 {}
C {pfet.sym} 1200 100 0 0 {name=N16 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l61 lab=a2}
C {lab_pin.sym} 1180 100 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 1220 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l64 lab=vdd}
T {2 fins: input stage} 1260 140 0 0 0.15 0.15 {}
C {pfet.sym} 1600 100 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l65 lab=x2}
C {lab_pin.sym} 1580 100 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1620 130 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 1620 100 0 0 {name=l68 lab=vdd}
T {2 fins: clocked, beside the node} 1660 140 0 0 0.15 0.15 {}
C {nfet.sym} 2000 100 0 0 {name=N18 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 70 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 1980 100 0 0 {name=l70 lab=q1b}
C {lab_pin.sym} 2020 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l72 lab=vss}
T {1 fin: single pull-down} 2060 140 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=N19 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l73 lab=y2}
C {lab_pin.sym} -20 300 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 20 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l76 lab=vdd}
T {1 fin: precharge only} 60 340 0 0 0.15 0.15 {}
C {nfet.sym} 400 300 0 0 {name=N20 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 380 300 0 0 {name=l78 lab=x2}
C {lab_pin.sym} 420 330 0 0 {name=l79 lab=c2}
C {lab_pin.sym} 420 300 0 0 {name=l80 lab=vss}
T {2 fins: fast evaluate} 460 340 0 0 0.15 0.15 {}
C {nfet.sym} 800 300 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l81 lab=c2}
C {lab_pin.sym} 780 300 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 820 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l84 lab=vss}
T {2 fins: fast evaluate} 860 340 0 0 0.15 0.15 {}
C {pfet.sym} 1200 300 0 0 {name=N22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 1180 300 0 0 {name=l86 lab=y2}
C {lab_pin.sym} 1220 330 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l88 lab=vdd}
T {2 fins: output rise} 1260 340 0 0 0.15 0.15 {}
C {nfet.sym} 1600 300 0 0 {name=N23 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 270 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 1580 300 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1620 330 0 0 {name=l91 lab=e2}
C {lab_pin.sym} 1620 300 0 0 {name=l92 lab=vss}
T {1 fin: weaker than evaluate} 1660 340 0 0 0.15 0.15 {}
C {nfet.sym} 2000 300 0 0 {name=N24 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l93 lab=e2}
C {lab_pin.sym} 1980 300 0 0 {name=l94 lab=y2}
C {lab_pin.sym} 2020 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l96 lab=vss}
T {1 fin: weaker than evaluate} 2060 340 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l97 lab=q2b}
C {lab_pin.sym} -20 500 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 20 530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l100 lab=vss}
T {2 fins: feeds two flip-flops} 60 540 0 0 0.15 0.15 {}
C {pfet.sym} 400 500 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 470 0 0 {name=l101 lab=q2b}
C {lab_pin.sym} 380 500 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 420 530 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l104 lab=vdd}
T {2 fins: feeds two flip-flops} 460 540 0 0 0.15 0.15 {}
C {pfet.sym} 800 500 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 470 0 0 {name=l105 lab=a3}
C {lab_pin.sym} 780 500 0 0 {name=l106 lab=q2b}
C {lab_pin.sym} 820 530 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l108 lab=vdd}
T {2 fins: input stage} 860 540 0 0 0.15 0.15 {}
C {pfet.sym} 1200 500 0 0 {name=N28 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 470 0 0 {name=l109 lab=x3}
C {lab_pin.sym} 1180 500 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1220 530 0 0 {name=l111 lab=a3}
C {lab_pin.sym} 1220 500 0 0 {name=l112 lab=vdd}
T {2 fins: clocked, beside the node} 1260 540 0 0 0.15 0.15 {}
C {nfet.sym} 1600 500 0 0 {name=N29 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 470 0 0 {name=l113 lab=x3}
C {lab_pin.sym} 1580 500 0 0 {name=l114 lab=q2b}
C {lab_pin.sym} 1620 530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l116 lab=vss}
T {1 fin: single pull-down} 1660 540 0 0 0.15 0.15 {}
C {pfet.sym} 2000 500 0 0 {name=N30 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 470 0 0 {name=l117 lab=y3}
C {lab_pin.sym} 1980 500 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 2020 530 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l120 lab=vdd}
T {1 fin: precharge only} 2060 540 0 0 0.15 0.15 {}
C {nfet.sym} 0 700 0 0 {name=N31 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l121 lab=y3}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=x3}
C {lab_pin.sym} 20 730 0 0 {name=l123 lab=c3}
C {lab_pin.sym} 20 700 0 0 {name=l124 lab=vss}
T {2 fins: fast evaluate} 60 740 0 0 0.15 0.15 {}
C {nfet.sym} 400 700 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 670 0 0 {name=l125 lab=c3}
C {lab_pin.sym} 380 700 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 420 730 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l128 lab=vss}
T {2 fins: fast evaluate} 460 740 0 0 0.15 0.15 {}
C {pfet.sym} 800 700 0 0 {name=N33 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 670 0 0 {name=l129 lab=q3}
C {lab_pin.sym} 780 700 0 0 {name=l130 lab=y3}
C {lab_pin.sym} 820 730 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l132 lab=vdd}
T {2 fins: output rise} 860 740 0 0 0.15 0.15 {}
C {nfet.sym} 1200 700 0 0 {name=N34 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l133 lab=q3}
C {lab_pin.sym} 1180 700 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1220 730 0 0 {name=l135 lab=e3}
C {lab_pin.sym} 1220 700 0 0 {name=l136 lab=vss}
T {1 fin: weaker than evaluate} 1260 740 0 0 0.15 0.15 {}
C {nfet.sym} 1600 700 0 0 {name=N35 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 670 0 0 {name=l137 lab=e3}
C {lab_pin.sym} 1580 700 0 0 {name=l138 lab=y3}
C {lab_pin.sym} 1620 730 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l140 lab=vss}
T {1 fin: weaker than evaluate} 1660 740 0 0 0.15 0.15 {}
C {pfet.sym} 2000 700 0 0 {name=N36 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 670 0 0 {name=l141 lab=gate}
C {lab_pin.sym} 1980 700 0 0 {name=l142 lab=q3}
C {lab_pin.sym} 2020 730 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 700 0 0 {name=l144 lab=vdd}
T {1 fin: slow path, light load on q3} 2060 740 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=N37 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l145 lab=gate}
C {lab_pin.sym} -20 900 0 0 {name=l146 lab=mc}
C {lab_pin.sym} 20 930 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l148 lab=vdd}
T {1 fin: slow path} 60 940 0 0 0.15 0.15 {}
C {nfet.sym} 400 900 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 870 0 0 {name=l149 lab=gate}
C {lab_pin.sym} 380 900 0 0 {name=l150 lab=mc}
C {lab_pin.sym} 420 930 0 0 {name=l151 lab=f1}
C {lab_pin.sym} 420 900 0 0 {name=l152 lab=vss}
T {1 fin: mc on top keeps its edge off q3} 460 940 0 0 0.15 0.15 {}
C {nfet.sym} 800 900 0 0 {name=N39 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=l153 lab=f1}
C {lab_pin.sym} 780 900 0 0 {name=l154 lab=q3}
C {lab_pin.sym} 820 930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l156 lab=vss}
T {1 fin: q3 at the rail side} 860 940 0 0 0.15 0.15 {}
C {nfet.sym} 1200 900 0 0 {name=N40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l157 lab=out}
C {lab_pin.sym} 1180 900 0 0 {name=l158 lab=q1b}
C {lab_pin.sym} 1220 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l160 lab=vss}
T {2 fins: low threshold against dips on q1b} 1260 940 0 0 0.15 0.15 {}
C {pfet.sym} 1600 900 0 0 {name=N41 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 870 0 0 {name=l161 lab=out}
C {lab_pin.sym} 1580 900 0 0 {name=l162 lab=q1b}
C {lab_pin.sym} 1620 930 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l164 lab=vdd}
T {1 fin: low threshold against dips on q1b} 1660 940 0 0 0.15 0.15 {}
C {wire.sym} -400 1400 0 0 {name=CW1}
C {lab_pin.sym} -400 1400 0 0 {name=l165 lab=a1}
C {wire.sym} -340 1400 0 0 {name=CW2}
C {lab_pin.sym} -340 1400 0 0 {name=l166 lab=a2}
C {wire.sym} -280 1400 0 0 {name=CW3}
C {lab_pin.sym} -280 1400 0 0 {name=l167 lab=a3}
C {wire.sym} -220 1400 0 0 {name=CW4}
C {lab_pin.sym} -220 1400 0 0 {name=l168 lab=b1}
C {wire.sym} -160 1400 0 0 {name=CW5}
C {lab_pin.sym} -160 1400 0 0 {name=l169 lab=c1}
C {wire.sym} -100 1400 0 0 {name=CW6}
C {lab_pin.sym} -100 1400 0 0 {name=l170 lab=c2}
C {wire.sym} -400 1460 0 0 {name=CW7}
C {lab_pin.sym} -400 1460 0 0 {name=l171 lab=c3}
C {wire.sym} -340 1460 0 0 {name=CW8}
C {lab_pin.sym} -340 1460 0 0 {name=l172 lab=ck}
C {wire.sym} -280 1460 0 0 {name=CW9}
C {lab_pin.sym} -280 1460 0 0 {name=l173 lab=ckb}
C {wire.sym} -220 1460 0 0 {name=CW10}
C {lab_pin.sym} -220 1460 0 0 {name=l174 lab=e1}
C {wire.sym} -160 1460 0 0 {name=CW11}
C {lab_pin.sym} -160 1460 0 0 {name=l175 lab=e2}
C {wire.sym} -100 1460 0 0 {name=CW12}
C {lab_pin.sym} -100 1460 0 0 {name=l176 lab=e3}
C {wire.sym} -400 1520 0 0 {name=CW13}
C {lab_pin.sym} -400 1520 0 0 {name=l177 lab=f1}
C {wire.sym} -340 1520 0 0 {name=CW14}
C {lab_pin.sym} -340 1520 0 0 {name=l178 lab=gate}
C {wire.sym} -280 1520 0 0 {name=CW15}
C {lab_pin.sym} -280 1520 0 0 {name=l179 lab=q1b}
C {wire.sym} -220 1520 0 0 {name=CW16}
C {lab_pin.sym} -220 1520 0 0 {name=l180 lab=q2}
C {wire.sym} -160 1520 0 0 {name=CW17}
C {lab_pin.sym} -160 1520 0 0 {name=l181 lab=q2b}
C {wire.sym} -100 1520 0 0 {name=CW18}
C {lab_pin.sym} -100 1520 0 0 {name=l182 lab=q3}
C {wire.sym} -400 1580 0 0 {name=CW19}
C {lab_pin.sym} -400 1580 0 0 {name=l183 lab=x1}
C {wire.sym} -340 1580 0 0 {name=CW20}
C {lab_pin.sym} -340 1580 0 0 {name=l184 lab=x2}
C {wire.sym} -280 1580 0 0 {name=CW21}
C {lab_pin.sym} -280 1580 0 0 {name=l185 lab=x3}
C {wire.sym} -220 1580 0 0 {name=CW22}
C {lab_pin.sym} -220 1580 0 0 {name=l186 lab=y1}
C {wire.sym} -160 1580 0 0 {name=CW23}
C {lab_pin.sym} -160 1580 0 0 {name=l187 lab=y2}
C {wire.sym} -100 1580 0 0 {name=CW24}
C {lab_pin.sym} -100 1580 0 0 {name=l188 lab=y3}
