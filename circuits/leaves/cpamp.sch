v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpamp.sch   Rail-to-rail replica amplifier} 0 -400 0 0 0.4 0.4 {}
T {Written by tools/draw/pump.py and edited there} 0 -350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ibias}
T {NMOS input pair, inp to side A} 0 -140 0 0 0.3 0.3 {}
C {nfet.sym} 0 100 0 0 {name=NNT model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=tn}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {tail 1.56 uA, one NB3 unit: sets the loop crossover} -20 145 0 0 0.2 0.2 {}
C {nfet.sym} 240 100 0 0 {name=NNA1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 260 70 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 220 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 260 130 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 260 100 0 0 {name=l8 lab=vss}
T {4 units a side, offset averages} 220 145 0 0 0.2 0.2 {}
C {nfet.sym} 480 100 0 0 {name=NNA2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 500 70 0 0 {name=l9 lab=pa}
C {lab_pin.sym} 460 100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 500 130 0 0 {name=l11 lab=tn}
C {lab_pin.sym} 500 100 0 0 {name=l12 lab=vss}
C {nfet.sym} 720 100 0 0 {name=NNA3 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 700 100 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 740 130 0 0 {name=l15 lab=tn}
C {lab_pin.sym} 740 100 0 0 {name=l16 lab=vss}
C {nfet.sym} 960 100 0 0 {name=NNA4 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 980 70 0 0 {name=l17 lab=pa}
C {lab_pin.sym} 940 100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 980 130 0 0 {name=l19 lab=tn}
C {lab_pin.sym} 980 100 0 0 {name=l20 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=NNB1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1220 130 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=vss}
C {nfet.sym} 1440 100 0 0 {name=NNB2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1460 70 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1420 100 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1460 130 0 0 {name=l27 lab=tn}
C {lab_pin.sym} 1460 100 0 0 {name=l28 lab=vss}
C {nfet.sym} 1680 100 0 0 {name=NNB3 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1700 70 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 1660 100 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1700 130 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 1700 100 0 0 {name=l32 lab=vss}
C {nfet.sym} 1920 100 0 0 {name=NNB4 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1940 70 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 1900 100 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1940 130 0 0 {name=l35 lab=tn}
C {lab_pin.sym} 1940 100 0 0 {name=l36 lab=vss}
T {PMOS input pair, inp to side A} 0 260 0 0 0.3 0.3 {}
C {nfet.sym} 0 500 0 0 {name=NQB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=bp}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=vss}
T {1.56 uA into the tail diode} -20 545 0 0 0.2 0.2 {}
C {pfet.sym} 240 500 0 0 {name=NQD model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 260 470 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 220 500 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 260 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 260 500 0 0 {name=l44 lab=vdd}
C {pfet.sym} 480 500 0 0 {name=NPT model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 500 470 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 460 500 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 500 530 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 500 0 0 {name=l48 lab=vdd}
T {tail 1.56 uA} 460 545 0 0 0.2 0.2 {}
C {pfet.sym} 720 500 0 0 {name=NPA1 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l49 lab=na}
C {lab_pin.sym} 700 500 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 740 530 0 0 {name=l51 lab=tp}
C {lab_pin.sym} 740 500 0 0 {name=l52 lab=vdd}
T {4 units a side} 700 545 0 0 0.2 0.2 {}
C {pfet.sym} 960 500 0 0 {name=NPA2 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 980 470 0 0 {name=l53 lab=na}
C {lab_pin.sym} 940 500 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 980 530 0 0 {name=l55 lab=tp}
C {lab_pin.sym} 980 500 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 500 0 0 {name=NPA3 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=na}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1220 530 0 0 {name=l59 lab=tp}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1440 500 0 0 {name=NPA4 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1460 470 0 0 {name=l61 lab=na}
C {lab_pin.sym} 1420 500 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 1460 530 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 1460 500 0 0 {name=l64 lab=vdd}
C {pfet.sym} 1680 500 0 0 {name=NPB1 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1700 470 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 1660 500 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1700 530 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 1700 500 0 0 {name=l68 lab=vdd}
C {pfet.sym} 1920 500 0 0 {name=NPB2 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1940 470 0 0 {name=l69 lab=ng}
C {lab_pin.sym} 1900 500 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 1940 530 0 0 {name=l71 lab=tp}
C {lab_pin.sym} 1940 500 0 0 {name=l72 lab=vdd}
C {pfet.sym} 2160 500 0 0 {name=NPB3 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2180 470 0 0 {name=l73 lab=ng}
C {lab_pin.sym} 2140 500 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 2180 530 0 0 {name=l75 lab=tp}
C {lab_pin.sym} 2180 500 0 0 {name=l76 lab=vdd}
C {pfet.sym} 2400 500 0 0 {name=NPB4 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2420 470 0 0 {name=l77 lab=ng}
C {lab_pin.sym} 2380 500 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 2420 530 0 0 {name=l79 lab=tp}
C {lab_pin.sym} 2420 500 0 0 {name=l80 lab=vdd}
T {Summing mirrors, first stage output x} 0 660 0 0 0.3 0.3 {}
C {pfet.sym} 0 900 0 0 {name=NLA1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l81 lab=pa}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=pa}
C {lab_pin.sym} 20 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=vdd}
T {diode, N side A, l=60n for gain} -20 945 0 0 0.2 0.2 {}
C {pfet.sym} 240 900 0 0 {name=NLA2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 260 870 0 0 {name=l85 lab=pa}
C {lab_pin.sym} 220 900 0 0 {name=l86 lab=pa}
C {lab_pin.sym} 260 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 260 900 0 0 {name=l88 lab=vdd}
C {pfet.sym} 480 900 0 0 {name=NLX1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 500 870 0 0 {name=l89 lab=ng}
C {lab_pin.sym} 460 900 0 0 {name=l90 lab=pa}
C {lab_pin.sym} 500 930 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 500 900 0 0 {name=l92 lab=vdd}
T {N side A into the NMOS sum, l=60n for gain} 460 945 0 0 0.2 0.2 {}
C {pfet.sym} 720 900 0 0 {name=NLX2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 740 870 0 0 {name=l93 lab=ng}
C {lab_pin.sym} 700 900 0 0 {name=l94 lab=pa}
C {lab_pin.sym} 740 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l96 lab=vdd}
C {pfet.sym} 960 900 0 0 {name=NLG1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 980 870 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 940 900 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 980 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l100 lab=vdd}
T {PMOS sum, N side B, l=60n for gain} 940 945 0 0 0.2 0.2 {}
C {pfet.sym} 1200 900 0 0 {name=NLG2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 1220 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=vdd}
C {pfet.sym} 1440 900 0 0 {name=NLO1 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1460 870 0 0 {name=l105 lab=x}
C {lab_pin.sym} 1420 900 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1460 930 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 900 0 0 {name=l108 lab=vdd}
T {first stage source, l=60n for gain} 1420 945 0 0 0.2 0.2 {}
C {pfet.sym} 1680 900 0 0 {name=NLO2 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1700 870 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1660 900 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 1700 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 900 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1920 900 0 0 {name=NKA1 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1940 870 0 0 {name=l113 lab=na}
C {lab_pin.sym} 1900 900 0 0 {name=l114 lab=na}
C {lab_pin.sym} 1940 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1940 900 0 0 {name=l116 lab=vss}
T {diode, P side A, l=60n for gain} 1900 945 0 0 0.2 0.2 {}
C {nfet.sym} 2160 900 0 0 {name=NKA2 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 2180 870 0 0 {name=l117 lab=na}
C {lab_pin.sym} 2140 900 0 0 {name=l118 lab=na}
C {lab_pin.sym} 2180 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2180 900 0 0 {name=l120 lab=vss}
C {nfet.sym} 2400 900 0 0 {name=NKX1 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=na}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=vss}
T {P side A into the PMOS sum, l=60n for gain} 2380 945 0 0 0.2 0.2 {}
C {nfet.sym} 2640 900 0 0 {name=NKX2 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 2660 870 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 2620 900 0 0 {name=l126 lab=na}
C {lab_pin.sym} 2660 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2660 900 0 0 {name=l128 lab=vss}
C {nfet.sym} 0 1100 0 0 {name=NKG1 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=ng}
C {lab_pin.sym} -20 1100 0 0 {name=l130 lab=ng}
C {lab_pin.sym} 20 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l132 lab=vss}
T {NMOS sum, P side B, l=60n for gain} -20 1145 0 0 0.2 0.2 {}
C {nfet.sym} 240 1100 0 0 {name=NKG2 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 260 1070 0 0 {name=l133 lab=ng}
C {lab_pin.sym} 220 1100 0 0 {name=l134 lab=ng}
C {lab_pin.sym} 260 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 260 1100 0 0 {name=l136 lab=vss}
C {nfet.sym} 480 1100 0 0 {name=NKO1 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 500 1070 0 0 {name=l137 lab=x}
C {lab_pin.sym} 460 1100 0 0 {name=l138 lab=ng}
C {lab_pin.sym} 500 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l140 lab=vss}
T {first stage sink, l=60n for gain} 460 1145 0 0 0.2 0.2 {}
C {nfet.sym} 720 1100 0 0 {name=NKO2 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 740 1070 0 0 {name=l141 lab=x}
C {lab_pin.sym} 700 1100 0 0 {name=l142 lab=ng}
C {lab_pin.sym} 740 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l144 lab=vss}
C {cap.sym} 960 1100 0 0 {name=CC value=4p}
C {lab_pin.sym} 960 1070 0 0 {name=l145 lab=x}
C {lab_pin.sym} 960 1130 0 0 {name=l146 lab=vss}
T {dominant pole of the replica loop} 940 1145 0 0 0.2 0.2 {}
T {Output: UP unit diode, so vbp needs no headroom} 0 1260 0 0 0.3 0.3 {}
C {nfet.sym} 0 1500 0 0 {name=NO1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=out}
C {lab_pin.sym} -20 1500 0 0 {name=l148 lab=x}
C {lab_pin.sym} 20 1530 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l150 lab=vss}
T {16 fins: x stays near 0.3 V up to 60 uA} -20 1545 0 0 0.2 0.2 {}
C {nfet.sym} 240 1500 0 0 {name=NO2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 1470 0 0 {name=l151 lab=out}
C {lab_pin.sym} 220 1500 0 0 {name=l152 lab=x}
C {lab_pin.sym} 260 1530 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 260 1500 0 0 {name=l154 lab=vss}
C {nfet.sym} 480 1500 0 0 {name=NO3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 1470 0 0 {name=l155 lab=out}
C {lab_pin.sym} 460 1500 0 0 {name=l156 lab=x}
C {lab_pin.sym} 500 1530 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 500 1500 0 0 {name=l158 lab=vss}
C {nfet.sym} 720 1500 0 0 {name=NO4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 1470 0 0 {name=l159 lab=out}
C {lab_pin.sym} 700 1500 0 0 {name=l160 lab=x}
C {lab_pin.sym} 740 1530 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l162 lab=vss}
C {pfet.sym} 960 1500 0 0 {name=ND1 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 980 1470 0 0 {name=l163 lab=out}
C {lab_pin.sym} 940 1500 0 0 {name=l164 lab=out}
C {lab_pin.sym} 980 1530 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l166 lab=vdd}
T {12 UP units, about Icp/4} 940 1545 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1500 0 0 {name=ND2 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1220 1470 0 0 {name=l167 lab=out}
C {lab_pin.sym} 1180 1500 0 0 {name=l168 lab=out}
C {lab_pin.sym} 1220 1530 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l170 lab=vdd}
C {pfet.sym} 1440 1500 0 0 {name=ND3 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1460 1470 0 0 {name=l171 lab=out}
C {lab_pin.sym} 1420 1500 0 0 {name=l172 lab=out}
C {lab_pin.sym} 1460 1530 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1460 1500 0 0 {name=l174 lab=vdd}
C {pfet.sym} 1680 1500 0 0 {name=ND4 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1700 1470 0 0 {name=l175 lab=out}
C {lab_pin.sym} 1660 1500 0 0 {name=l176 lab=out}
C {lab_pin.sym} 1700 1530 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1700 1500 0 0 {name=l178 lab=vdd}
C {pfet.sym} 1920 1500 0 0 {name=ND5 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1940 1470 0 0 {name=l179 lab=out}
C {lab_pin.sym} 1900 1500 0 0 {name=l180 lab=out}
C {lab_pin.sym} 1940 1530 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1940 1500 0 0 {name=l182 lab=vdd}
C {pfet.sym} 2160 1500 0 0 {name=ND6 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 2180 1470 0 0 {name=l183 lab=out}
C {lab_pin.sym} 2140 1500 0 0 {name=l184 lab=out}
C {lab_pin.sym} 2180 1530 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2180 1500 0 0 {name=l186 lab=vdd}
C {pfet.sym} 2400 1500 0 0 {name=ND7 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 2420 1470 0 0 {name=l187 lab=out}
C {lab_pin.sym} 2380 1500 0 0 {name=l188 lab=out}
C {lab_pin.sym} 2420 1530 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2420 1500 0 0 {name=l190 lab=vdd}
C {pfet.sym} 2640 1500 0 0 {name=ND8 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 2660 1470 0 0 {name=l191 lab=out}
C {lab_pin.sym} 2620 1500 0 0 {name=l192 lab=out}
C {lab_pin.sym} 2660 1530 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2660 1500 0 0 {name=l194 lab=vdd}
C {pfet.sym} 0 1700 0 0 {name=ND9 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 20 1670 0 0 {name=l195 lab=out}
C {lab_pin.sym} -20 1700 0 0 {name=l196 lab=out}
C {lab_pin.sym} 20 1730 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l198 lab=vdd}
C {pfet.sym} 240 1700 0 0 {name=ND10 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 260 1670 0 0 {name=l199 lab=out}
C {lab_pin.sym} 220 1700 0 0 {name=l200 lab=out}
C {lab_pin.sym} 260 1730 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 260 1700 0 0 {name=l202 lab=vdd}
C {pfet.sym} 480 1700 0 0 {name=ND11 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 500 1670 0 0 {name=l203 lab=out}
C {lab_pin.sym} 460 1700 0 0 {name=l204 lab=out}
C {lab_pin.sym} 500 1730 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 500 1700 0 0 {name=l206 lab=vdd}
C {pfet.sym} 720 1700 0 0 {name=ND12 model=pmos_slvt l=40n nfin=3}
C {lab_pin.sym} 740 1670 0 0 {name=l207 lab=out}
C {lab_pin.sym} 700 1700 0 0 {name=l208 lab=out}
C {lab_pin.sym} 740 1730 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l210 lab=vdd}
C {cap.sym} 960 1700 0 0 {name=CO value=0.5p}
C {lab_pin.sym} 960 1670 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 960 1730 0 0 {name=l212 lab=out}
T {holds vbp against the UP source recharge} 940 1745 0 0 0.2 0.2 {}
T {Wire loads} 0 1860 0 0 0.3 0.3 {}
C {wire.sym} 0 2100 0 0 {name=CW1}
C {lab_pin.sym} 0 2100 0 0 {name=l213 lab=bp}
C {wire.sym} 240 2100 0 0 {name=CW2}
C {lab_pin.sym} 240 2100 0 0 {name=l214 lab=na}
C {wire.sym} 480 2100 0 0 {name=CW3}
C {lab_pin.sym} 480 2100 0 0 {name=l215 lab=ng}
C {wire.sym} 720 2100 0 0 {name=CW4}
C {lab_pin.sym} 720 2100 0 0 {name=l216 lab=pa}
C {wire.sym} 960 2100 0 0 {name=CW5}
C {lab_pin.sym} 960 2100 0 0 {name=l217 lab=pg}
C {wire.sym} 1200 2100 0 0 {name=CW6}
C {lab_pin.sym} 1200 2100 0 0 {name=l218 lab=tn}
C {wire.sym} 1440 2100 0 0 {name=CW7}
C {lab_pin.sym} 1440 2100 0 0 {name=l219 lab=tp}
C {wire.sym} 1680 2100 0 0 {name=CW8}
C {lab_pin.sym} 1680 2100 0 0 {name=l220 lab=x}
