v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Beta multiplier and pump current trim} 0 -400 0 0 0.4 0.4 {}
T {Written by tools/draw/pump.py and edited there} 0 -350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=trim4}
C {opin.sym} -400 -90 0 0 {name=p8 lab=vbn}
C {opin.sym} -400 -60 0 0 {name=p9 lab=vbp}
C {opin.sym} -400 -30 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 0 0 0 {name=p11 lab=iunit}
T {Beta multiplier} 0 -140 0 0 0.3 0.3 {}
C {pfet.sym} 0 100 0 0 {name=NB1_1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {diode, 4 units: the DAC legs copy it} -20 145 0 0 0.2 0.2 {}
C {pfet.sym} 240 100 0 0 {name=NB1_2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 260 70 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 220 100 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 260 130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 100 0 0 {name=l8 lab=vdd}
C {pfet.sym} 480 100 0 0 {name=NB1_3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 500 70 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 460 100 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 500 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 100 0 0 {name=l12 lab=vdd}
C {pfet.sym} 720 100 0 0 {name=NB1_4 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 740 70 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 700 100 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 740 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l16 lab=vdd}
C {pfet.sym} 960 100 0 0 {name=NB2_1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 980 70 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 940 100 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 980 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l20 lab=vdd}
T {1:1 mirror} 940 145 0 0 0.2 0.2 {}
C {pfet.sym} 1200 100 0 0 {name=NB2_2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 70 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1220 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l24 lab=vdd}
C {pfet.sym} 1440 100 0 0 {name=NB2_3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1460 70 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1420 100 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1460 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 100 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1680 100 0 0 {name=NB2_4 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1700 70 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 1660 100 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1700 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 100 0 0 {name=l32 lab=vdd}
C {nfet.sym} 1920 100 0 0 {name=NB3_1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 70 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1900 100 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1940 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1940 100 0 0 {name=l36 lab=vss}
T {4 units of 1.56 uA, the ibias unit} 1900 145 0 0 0.2 0.2 {}
C {nfet.sym} 2160 100 0 0 {name=NB3_2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 70 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 2140 100 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 2180 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l40 lab=vss}
C {nfet.sym} 2400 100 0 0 {name=NB3_3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 70 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 2380 100 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 2420 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l44 lab=vss}
C {nfet.sym} 2640 100 0 0 {name=NB3_4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2660 70 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 2620 100 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 2660 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2660 100 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 300 0 0 {name=NB4_1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l51 lab=rb}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=vss}
T {16 times NB3, so I = n Vt ln 16 / R} -20 345 0 0 0.2 0.2 {}
C {nfet.sym} 240 300 0 0 {name=NB4_2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 270 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 220 300 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 260 330 0 0 {name=l55 lab=rb}
C {lab_pin.sym} 260 300 0 0 {name=l56 lab=vss}
C {nfet.sym} 480 300 0 0 {name=NB4_3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 270 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 460 300 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 500 330 0 0 {name=l59 lab=rb}
C {lab_pin.sym} 500 300 0 0 {name=l60 lab=vss}
C {nfet.sym} 720 300 0 0 {name=NB4_4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 270 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 700 300 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 740 330 0 0 {name=l63 lab=rb}
C {lab_pin.sym} 740 300 0 0 {name=l64 lab=vss}
C {nfet.sym} 960 300 0 0 {name=NB4_5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 270 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 940 300 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 980 330 0 0 {name=l67 lab=rb}
C {lab_pin.sym} 980 300 0 0 {name=l68 lab=vss}
C {nfet.sym} 1200 300 0 0 {name=NB4_6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 270 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=l71 lab=rb}
C {lab_pin.sym} 1220 300 0 0 {name=l72 lab=vss}
C {nfet.sym} 1440 300 0 0 {name=NB4_7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1460 270 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 1420 300 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 1460 330 0 0 {name=l75 lab=rb}
C {lab_pin.sym} 1460 300 0 0 {name=l76 lab=vss}
C {nfet.sym} 1680 300 0 0 {name=NB4_8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 270 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 1660 300 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 1700 330 0 0 {name=l79 lab=rb}
C {lab_pin.sym} 1700 300 0 0 {name=l80 lab=vss}
C {nfet.sym} 1920 300 0 0 {name=NB4_9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1940 270 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1900 300 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1940 330 0 0 {name=l83 lab=rb}
C {lab_pin.sym} 1940 300 0 0 {name=l84 lab=vss}
C {nfet.sym} 2160 300 0 0 {name=NB4_10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2180 270 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 2140 300 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 2180 330 0 0 {name=l87 lab=rb}
C {lab_pin.sym} 2180 300 0 0 {name=l88 lab=vss}
C {nfet.sym} 2400 300 0 0 {name=NB4_11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 270 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 2380 300 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 2420 330 0 0 {name=l91 lab=rb}
C {lab_pin.sym} 2420 300 0 0 {name=l92 lab=vss}
C {nfet.sym} 2640 300 0 0 {name=NB4_12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2660 270 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 2620 300 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 2660 330 0 0 {name=l95 lab=rb}
C {lab_pin.sym} 2660 300 0 0 {name=l96 lab=vss}
C {nfet.sym} 0 500 0 0 {name=NB4_13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 470 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} -20 500 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 530 0 0 {name=l99 lab=rb}
C {lab_pin.sym} 20 500 0 0 {name=l100 lab=vss}
C {nfet.sym} 240 500 0 0 {name=NB4_14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 470 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 220 500 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 260 530 0 0 {name=l103 lab=rb}
C {lab_pin.sym} 260 500 0 0 {name=l104 lab=vss}
C {nfet.sym} 480 500 0 0 {name=NB4_15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 470 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 460 500 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 500 530 0 0 {name=l107 lab=rb}
C {lab_pin.sym} 500 500 0 0 {name=l108 lab=vss}
C {nfet.sym} 720 500 0 0 {name=NB4_16 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 740 470 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 700 500 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 740 530 0 0 {name=l111 lab=rb}
C {lab_pin.sym} 740 500 0 0 {name=l112 lab=vss}
C {res.sym} 960 500 0 0 {name=RB value=15.2k}
C {lab_pin.sym} 960 470 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 960 530 0 0 {name=l114 lab=vss}
T {sets 6.2 uA at tt} 940 545 0 0 0.2 0.2 {}
C {cap.sym} 1200 500 0 0 {name=CBP value=0.2p}
C {lab_pin.sym} 1200 470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l116 lab=vbp}
T {quiets the PMOS gate bias} 1180 545 0 0 0.2 0.2 {}
C {cap.sym} 1440 500 0 0 {name=CBI value=0.2p}
C {lab_pin.sym} 1440 470 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1440 530 0 0 {name=l118 lab=vss}
T {quiets the NMOS gate bias} 1420 545 0 0 0.2 0.2 {}
T {Start-up} 0 660 0 0 0.3 0.3 {}
C {res.sym} 0 900 0 0 {name=RS value=1meg}
C {lab_pin.sym} 0 870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l120 lab=st}
T {weak pull-up, 0.7 uA at most} -20 945 0 0 0.2 0.2 {}
C {nfet.sym} 240 900 0 0 {name=NS1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 870 0 0 {name=l121 lab=st}
C {lab_pin.sym} 220 900 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 260 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 260 900 0 0 {name=l124 lab=vss}
T {pulls st low once the core runs} 220 945 0 0 0.2 0.2 {}
C {nfet.sym} 480 900 0 0 {name=NS2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 870 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 460 900 0 0 {name=l126 lab=st}
C {lab_pin.sym} 500 930 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 500 900 0 0 {name=l128 lab=vss}
T {start-up device, off once running} 460 945 0 0 0.2 0.2 {}
T {Unit current sink for calref} 0 1060 0 0 0.3 0.3 {}
C {nfet.sym} 0 1300 0 0 {name=NU1_1 model=nmos_lvt l=22n nfin=1}
C {lab_pin.sym} 20 1270 0 0 {name=l129 lab=iunit}
C {lab_pin.sym} -20 1300 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 20 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l132 lab=vss}
T {NB3 copy, l=22n matches it at 0.475 V} -20 1345 0 0 0.2 0.2 {}
C {nfet.sym} 240 1300 0 0 {name=NU1_2 model=nmos_lvt l=22n nfin=1}
C {lab_pin.sym} 260 1270 0 0 {name=l133 lab=iunit}
C {lab_pin.sym} 220 1300 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 260 1330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 260 1300 0 0 {name=l136 lab=vss}
C {nfet.sym} 480 1300 0 0 {name=NU1_3 model=nmos_lvt l=22n nfin=1}
C {lab_pin.sym} 500 1270 0 0 {name=l137 lab=iunit}
C {lab_pin.sym} 460 1300 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 500 1330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 500 1300 0 0 {name=l140 lab=vss}
C {nfet.sym} 720 1300 0 0 {name=NU1_4 model=nmos_lvt l=22n nfin=1}
C {lab_pin.sym} 740 1270 0 0 {name=l141 lab=iunit}
C {lab_pin.sym} 700 1300 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 740 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=l144 lab=vss}
T {Trim DAC, 3.125 uA a code into the master diode} 0 1460 0 0 0.3 0.3 {}
C {pfet.sym} 0 1700 0 0 {name=NT0_1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 1670 0 0 {name=l145 lab=leg0}
C {lab_pin.sym} -20 1700 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1730 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l148 lab=vdd}
T {bit 0: 2 fins of the NB2 type} -20 1745 0 0 0.2 0.2 {}
C {nfet.sym} 240 1700 0 0 {name=NT0S model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 1670 0 0 {name=l149 lab=leg0}
C {lab_pin.sym} 220 1700 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 260 1730 0 0 {name=l151 lab=vbn}
C {lab_pin.sym} 260 1700 0 0 {name=l152 lab=vss}
T {pass switch, half the leg fins: leg stays saturated} 220 1745 0 0 0.2 0.2 {}
C {pfet.sym} 480 1700 0 0 {name=NT1_1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 500 1670 0 0 {name=l153 lab=leg1}
C {lab_pin.sym} 460 1700 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 500 1730 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 500 1700 0 0 {name=l156 lab=vdd}
T {bit 1: 4 fins of the NB2 type} 460 1745 0 0 0.2 0.2 {}
C {nfet.sym} 720 1700 0 0 {name=NT1S model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1670 0 0 {name=l157 lab=leg1}
C {lab_pin.sym} 700 1700 0 0 {name=l158 lab=trim1}
C {lab_pin.sym} 740 1730 0 0 {name=l159 lab=vbn}
C {lab_pin.sym} 740 1700 0 0 {name=l160 lab=vss}
C {pfet.sym} 960 1700 0 0 {name=NT2_1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 980 1670 0 0 {name=l161 lab=leg2}
C {lab_pin.sym} 940 1700 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 980 1730 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 980 1700 0 0 {name=l164 lab=vdd}
T {bit 2: 8 fins of the NB2 type} 940 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1700 0 0 {name=NT2_2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 1670 0 0 {name=l165 lab=leg2}
C {lab_pin.sym} 1180 1700 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 1220 1730 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1220 1700 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1440 1700 0 0 {name=NT2S model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1460 1670 0 0 {name=l169 lab=leg2}
C {lab_pin.sym} 1420 1700 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 1460 1730 0 0 {name=l171 lab=vbn}
C {lab_pin.sym} 1460 1700 0 0 {name=l172 lab=vss}
C {pfet.sym} 1680 1700 0 0 {name=NT3_1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1700 1670 0 0 {name=l173 lab=leg3}
C {lab_pin.sym} 1660 1700 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 1700 1730 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1700 1700 0 0 {name=l176 lab=vdd}
T {bit 3: 16 fins of the NB2 type} 1660 1745 0 0 0.2 0.2 {}
C {pfet.sym} 1920 1700 0 0 {name=NT3_2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1940 1670 0 0 {name=l177 lab=leg3}
C {lab_pin.sym} 1900 1700 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 1940 1730 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1940 1700 0 0 {name=l180 lab=vdd}
C {pfet.sym} 2160 1700 0 0 {name=NT3_3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2180 1670 0 0 {name=l181 lab=leg3}
C {lab_pin.sym} 2140 1700 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 2180 1730 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2180 1700 0 0 {name=l184 lab=vdd}
C {pfet.sym} 2400 1700 0 0 {name=NT3_4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 1670 0 0 {name=l185 lab=leg3}
C {lab_pin.sym} 2380 1700 0 0 {name=l186 lab=vbp}
C {lab_pin.sym} 2420 1730 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2420 1700 0 0 {name=l188 lab=vdd}
C {nfet.sym} 2640 1700 0 0 {name=NT3S model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2660 1670 0 0 {name=l189 lab=leg3}
C {lab_pin.sym} 2620 1700 0 0 {name=l190 lab=trim3}
C {lab_pin.sym} 2660 1730 0 0 {name=l191 lab=vbn}
C {lab_pin.sym} 2660 1700 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 1900 0 0 {name=NT4_1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 1870 0 0 {name=l193 lab=leg4}
C {lab_pin.sym} -20 1900 0 0 {name=l194 lab=vbp}
C {lab_pin.sym} 20 1930 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l196 lab=vdd}
T {bit 4: 32 fins of the NB2 type} -20 1945 0 0 0.2 0.2 {}
C {pfet.sym} 240 1900 0 0 {name=NT4_2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 260 1870 0 0 {name=l197 lab=leg4}
C {lab_pin.sym} 220 1900 0 0 {name=l198 lab=vbp}
C {lab_pin.sym} 260 1930 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 260 1900 0 0 {name=l200 lab=vdd}
C {pfet.sym} 480 1900 0 0 {name=NT4_3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 500 1870 0 0 {name=l201 lab=leg4}
C {lab_pin.sym} 460 1900 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 500 1930 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l204 lab=vdd}
C {pfet.sym} 720 1900 0 0 {name=NT4_4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 740 1870 0 0 {name=l205 lab=leg4}
C {lab_pin.sym} 700 1900 0 0 {name=l206 lab=vbp}
C {lab_pin.sym} 740 1930 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 740 1900 0 0 {name=l208 lab=vdd}
C {pfet.sym} 960 1900 0 0 {name=NT4_5 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 980 1870 0 0 {name=l209 lab=leg4}
C {lab_pin.sym} 940 1900 0 0 {name=l210 lab=vbp}
C {lab_pin.sym} 980 1930 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 980 1900 0 0 {name=l212 lab=vdd}
C {pfet.sym} 1200 1900 0 0 {name=NT4_6 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 1870 0 0 {name=l213 lab=leg4}
C {lab_pin.sym} 1180 1900 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 1220 1930 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1220 1900 0 0 {name=l216 lab=vdd}
C {pfet.sym} 1440 1900 0 0 {name=NT4_7 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1460 1870 0 0 {name=l217 lab=leg4}
C {lab_pin.sym} 1420 1900 0 0 {name=l218 lab=vbp}
C {lab_pin.sym} 1460 1930 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1460 1900 0 0 {name=l220 lab=vdd}
C {pfet.sym} 1680 1900 0 0 {name=NT4_8 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1700 1870 0 0 {name=l221 lab=leg4}
C {lab_pin.sym} 1660 1900 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} 1700 1930 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1700 1900 0 0 {name=l224 lab=vdd}
C {nfet.sym} 1920 1900 0 0 {name=NT4S model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1940 1870 0 0 {name=l225 lab=leg4}
C {lab_pin.sym} 1900 1900 0 0 {name=l226 lab=trim4}
C {lab_pin.sym} 1940 1930 0 0 {name=l227 lab=vbn}
C {lab_pin.sym} 1940 1900 0 0 {name=l228 lab=vss}
T {Master diode, 24 DN units at Icp/2} 0 2060 0 0 0.3 0.3 {}
C {nfet.sym} 0 2300 0 0 {name=NM1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2270 0 0 {name=l229 lab=vbn}
C {lab_pin.sym} -20 2300 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 20 2330 0 0 {name=l231 lab=sm}
C {lab_pin.sym} 20 2300 0 0 {name=l232 lab=vss}
T {DN unit copies, so vbn tracks the pump} -20 2345 0 0 0.2 0.2 {}
C {nfet.sym} 240 2300 0 0 {name=NM2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 2270 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 220 2300 0 0 {name=l234 lab=vbn}
C {lab_pin.sym} 260 2330 0 0 {name=l235 lab=sm}
C {lab_pin.sym} 260 2300 0 0 {name=l236 lab=vss}
C {nfet.sym} 480 2300 0 0 {name=NM3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 2270 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 460 2300 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 500 2330 0 0 {name=l239 lab=sm}
C {lab_pin.sym} 500 2300 0 0 {name=l240 lab=vss}
C {nfet.sym} 720 2300 0 0 {name=NM4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 2270 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} 700 2300 0 0 {name=l242 lab=vbn}
C {lab_pin.sym} 740 2330 0 0 {name=l243 lab=sm}
C {lab_pin.sym} 740 2300 0 0 {name=l244 lab=vss}
C {nfet.sym} 960 2300 0 0 {name=NM5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 2270 0 0 {name=l245 lab=vbn}
C {lab_pin.sym} 940 2300 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 980 2330 0 0 {name=l247 lab=sm}
C {lab_pin.sym} 980 2300 0 0 {name=l248 lab=vss}
C {nfet.sym} 1200 2300 0 0 {name=NM6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 2270 0 0 {name=l249 lab=vbn}
C {lab_pin.sym} 1180 2300 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 1220 2330 0 0 {name=l251 lab=sm}
C {lab_pin.sym} 1220 2300 0 0 {name=l252 lab=vss}
C {nfet.sym} 1440 2300 0 0 {name=NM7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 2270 0 0 {name=l253 lab=vbn}
C {lab_pin.sym} 1420 2300 0 0 {name=l254 lab=vbn}
C {lab_pin.sym} 1460 2330 0 0 {name=l255 lab=sm}
C {lab_pin.sym} 1460 2300 0 0 {name=l256 lab=vss}
C {nfet.sym} 1680 2300 0 0 {name=NM8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1700 2270 0 0 {name=l257 lab=vbn}
C {lab_pin.sym} 1660 2300 0 0 {name=l258 lab=vbn}
C {lab_pin.sym} 1700 2330 0 0 {name=l259 lab=sm}
C {lab_pin.sym} 1700 2300 0 0 {name=l260 lab=vss}
C {nfet.sym} 1920 2300 0 0 {name=NM9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1940 2270 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 1900 2300 0 0 {name=l262 lab=vbn}
C {lab_pin.sym} 1940 2330 0 0 {name=l263 lab=sm}
C {lab_pin.sym} 1940 2300 0 0 {name=l264 lab=vss}
C {nfet.sym} 2160 2300 0 0 {name=NM10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2180 2270 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 2140 2300 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 2180 2330 0 0 {name=l267 lab=sm}
C {lab_pin.sym} 2180 2300 0 0 {name=l268 lab=vss}
C {nfet.sym} 2400 2300 0 0 {name=NM11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 2270 0 0 {name=l269 lab=vbn}
C {lab_pin.sym} 2380 2300 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 2420 2330 0 0 {name=l271 lab=sm}
C {lab_pin.sym} 2420 2300 0 0 {name=l272 lab=vss}
C {nfet.sym} 2640 2300 0 0 {name=NM12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2660 2270 0 0 {name=l273 lab=vbn}
C {lab_pin.sym} 2620 2300 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 2660 2330 0 0 {name=l275 lab=sm}
C {lab_pin.sym} 2660 2300 0 0 {name=l276 lab=vss}
C {nfet.sym} 0 2500 0 0 {name=NM13 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2470 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} -20 2500 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 20 2530 0 0 {name=l279 lab=sm}
C {lab_pin.sym} 20 2500 0 0 {name=l280 lab=vss}
C {nfet.sym} 240 2500 0 0 {name=NM14 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 2470 0 0 {name=l281 lab=vbn}
C {lab_pin.sym} 220 2500 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 260 2530 0 0 {name=l283 lab=sm}
C {lab_pin.sym} 260 2500 0 0 {name=l284 lab=vss}
C {nfet.sym} 480 2500 0 0 {name=NM15 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 2470 0 0 {name=l285 lab=vbn}
C {lab_pin.sym} 460 2500 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 500 2530 0 0 {name=l287 lab=sm}
C {lab_pin.sym} 500 2500 0 0 {name=l288 lab=vss}
C {nfet.sym} 720 2500 0 0 {name=NM16 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 2470 0 0 {name=l289 lab=vbn}
C {lab_pin.sym} 700 2500 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 740 2530 0 0 {name=l291 lab=sm}
C {lab_pin.sym} 740 2500 0 0 {name=l292 lab=vss}
C {nfet.sym} 960 2500 0 0 {name=NM17 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 2470 0 0 {name=l293 lab=vbn}
C {lab_pin.sym} 940 2500 0 0 {name=l294 lab=vbn}
C {lab_pin.sym} 980 2530 0 0 {name=l295 lab=sm}
C {lab_pin.sym} 980 2500 0 0 {name=l296 lab=vss}
C {nfet.sym} 1200 2500 0 0 {name=NM18 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 2470 0 0 {name=l297 lab=vbn}
C {lab_pin.sym} 1180 2500 0 0 {name=l298 lab=vbn}
C {lab_pin.sym} 1220 2530 0 0 {name=l299 lab=sm}
C {lab_pin.sym} 1220 2500 0 0 {name=l300 lab=vss}
C {nfet.sym} 1440 2500 0 0 {name=NM19 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 2470 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 1420 2500 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 1460 2530 0 0 {name=l303 lab=sm}
C {lab_pin.sym} 1460 2500 0 0 {name=l304 lab=vss}
C {nfet.sym} 1680 2500 0 0 {name=NM20 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1700 2470 0 0 {name=l305 lab=vbn}
C {lab_pin.sym} 1660 2500 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 1700 2530 0 0 {name=l307 lab=sm}
C {lab_pin.sym} 1700 2500 0 0 {name=l308 lab=vss}
C {nfet.sym} 1920 2500 0 0 {name=NM21 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1940 2470 0 0 {name=l309 lab=vbn}
C {lab_pin.sym} 1900 2500 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 1940 2530 0 0 {name=l311 lab=sm}
C {lab_pin.sym} 1940 2500 0 0 {name=l312 lab=vss}
C {nfet.sym} 2160 2500 0 0 {name=NM22 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2180 2470 0 0 {name=l313 lab=vbn}
C {lab_pin.sym} 2140 2500 0 0 {name=l314 lab=vbn}
C {lab_pin.sym} 2180 2530 0 0 {name=l315 lab=sm}
C {lab_pin.sym} 2180 2500 0 0 {name=l316 lab=vss}
C {nfet.sym} 2400 2500 0 0 {name=NM23 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2420 2470 0 0 {name=l317 lab=vbn}
C {lab_pin.sym} 2380 2500 0 0 {name=l318 lab=vbn}
C {lab_pin.sym} 2420 2530 0 0 {name=l319 lab=sm}
C {lab_pin.sym} 2420 2500 0 0 {name=l320 lab=vss}
C {nfet.sym} 2640 2500 0 0 {name=NM24 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2660 2470 0 0 {name=l321 lab=vbn}
C {lab_pin.sym} 2620 2500 0 0 {name=l322 lab=vbn}
C {lab_pin.sym} 2660 2530 0 0 {name=l323 lab=sm}
C {lab_pin.sym} 2660 2500 0 0 {name=l324 lab=vss}
C {nfet.sym} 0 2700 0 0 {name=NMS model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 2670 0 0 {name=l325 lab=sm}
C {lab_pin.sym} -20 2700 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 20 2730 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l328 lab=vss}
T {half the DN switch, same drop} -20 2745 0 0 0.2 0.2 {}
T {Wire loads} 0 2860 0 0 0.3 0.3 {}
C {wire.sym} 0 3100 0 0 {name=CW1}
C {lab_pin.sym} 0 3100 0 0 {name=l329 lab=leg0}
C {wire.sym} 240 3100 0 0 {name=CW2}
C {lab_pin.sym} 240 3100 0 0 {name=l330 lab=leg1}
C {wire.sym} 480 3100 0 0 {name=CW3}
C {lab_pin.sym} 480 3100 0 0 {name=l331 lab=leg2}
C {wire.sym} 720 3100 0 0 {name=CW4}
C {lab_pin.sym} 720 3100 0 0 {name=l332 lab=leg3}
C {wire.sym} 960 3100 0 0 {name=CW5}
C {lab_pin.sym} 960 3100 0 0 {name=l333 lab=leg4}
C {wire.sym} 1200 3100 0 0 {name=CW6}
C {lab_pin.sym} 1200 3100 0 0 {name=l334 lab=rb}
C {wire.sym} 1440 3100 0 0 {name=CW7}
C {lab_pin.sym} 1440 3100 0 0 {name=l335 lab=sm}
C {wire.sym} 1680 3100 0 0 {name=CW8}
C {lab_pin.sym} 1680 3100 0 0 {name=l336 lab=st}
