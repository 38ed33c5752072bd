v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch   Tri-state phase-frequency detector
------------------------------------------------------------} -600 -620 0 0 0.4 0.4 {}
T {Written by tools/draw/pfd.py and edited there} -600 -530 0 0 0.2 0.2 {}
T {-- wire loads ----------------------------} -600 3410 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=en}
C {opin.sym} -600 -250 0 0 {name=p6 lab=up}
C {opin.sym} -600 -220 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -190 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -160 0 0 {name=p9 lab=dnb}
T {-- ref flip-flop, arming latch -------------} -40 -95 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nu1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=armu_y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: arms while ref is low} 110 -10 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nu1pc model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=armu_y}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=armub}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {parallel pull-up} 530 -10 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Nu1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=armu}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=armu_y}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {reset cuts the pull-up} 950 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1260 0 0 0 {name=Nu1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=armu}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {reset pull-down} 1370 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nu1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=armu}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=armu_x}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {series stack} 110 190 0 0 0.2 0.2 {}
C {nfet.sym} 420 200 0 0 {name=Nu1nc model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=armu_x}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=armub}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vss}
T {series stack} 530 190 0 0 0.2 0.2 {}
C {pfet.sym} 840 200 0 0 {name=Nu2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=armub}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=armu}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vdd}
T {minimum latch feedback} 950 190 0 0 0.2 0.2 {}
C {nfet.sym} 1260 200 0 0 {name=Nu2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=armub}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=armu}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vss}
T {minimum latch feedback} 1370 190 0 0 0.2 0.2 {}
T {-- ref flip-flop, output latch -------------} -40 305 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=Nu3pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=setub}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {2 fins: sets on the rising ref edge} 110 390 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=Nu3pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=setub}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=armu}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=vdd}
T {parallel pull-up} 530 390 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=Nu3na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=setub}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=setub_x}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vss}
T {series stack} 950 390 0 0 0.2 0.2 {}
C {nfet.sym} 1260 400 0 0 {name=Nu3nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=setub_x}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=armu}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=vss}
T {series stack} 1370 390 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nu4pb model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=qu_y}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=setub}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {5 fins: drives both output paths} 110 590 0 0 0.2 0.2 {}
C {pfet.sym} 420 600 0 0 {name=Nu4pc model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 440 570 0 1 {name=l53 lab=qu_y}
C {lab_pin.sym} 400 600 0 0 {name=l54 lab=qub}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vdd}
T {parallel pull-up} 530 590 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=Nu4pa model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=qu}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=qu_y}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vdd}
T {reset cuts the pull-up} 950 590 0 0 0.2 0.2 {}
C {nfet.sym} 1260 600 0 0 {name=Nu4na model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1280 570 0 1 {name=l61 lab=qu}
C {lab_pin.sym} 1240 600 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=vss}
T {reset pull-down} 1370 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nu4nb model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=qu}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=setub}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=qu_x}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {series stack} 110 790 0 0 0.2 0.2 {}
C {nfet.sym} 420 800 0 0 {name=Nu4nc model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 440 770 0 1 {name=l69 lab=qu_x}
C {lab_pin.sym} 400 800 0 0 {name=l70 lab=qub}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=vss}
T {series stack} 530 790 0 0 0.2 0.2 {}
C {pfet.sym} 840 800 0 0 {name=Nu5p model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 860 770 0 1 {name=l73 lab=qub}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=qu}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=vdd}
T {6 fins: latch feedback and true path} 950 790 0 0 0.2 0.2 {}
C {nfet.sym} 1260 800 0 0 {name=Nu5n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1280 770 0 1 {name=l77 lab=qub}
C {lab_pin.sym} 1240 800 0 0 {name=l78 lab=qu}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=vss}
T {matches the pull-up} 1370 790 0 0 0.2 0.2 {}
T {-- ref flip-flop, matched outputs ----------} -40 905 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=Nu6n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=qu_t}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=qu}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
T {3 fins: pass gate delay equals one inverter} 110 990 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=Nu6p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 440 970 0 1 {name=l85 lab=qu_t}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=qu}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=vdd}
T {always on} 530 990 0 0 0.2 0.2 {}
C {pfet.sym} 840 1000 0 0 {name=Nu7p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 860 970 0 1 {name=l89 lab=up}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=qub}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=vdd}
T {8 fins: 3 fF of pump switch gate} 950 990 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1000 0 0 {name=Nu7n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1280 970 0 1 {name=l93 lab=up}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=qub}
C {lab_pin.sym} 1280 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=vss}
T {matches the pull-up} 1370 990 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=Nu8p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=upb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=qu_t}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {8 fins: same as the true output} 110 1190 0 0 0.2 0.2 {}
C {nfet.sym} 420 1200 0 0 {name=Nu8n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 440 1170 0 1 {name=l101 lab=upb}
C {lab_pin.sym} 400 1200 0 0 {name=l102 lab=qu_t}
C {lab_pin.sym} 440 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l104 lab=vss}
T {matches the pull-up} 530 1190 0 0 0.2 0.2 {}
T {-- fb flip-flop, arming latch --------------} -40 1305 0 0 0.3 0.3 {}
C {pfet.sym} 0 1400 0 0 {name=Nd1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l105 lab=armd_y}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=fb}
C {lab_pin.sym} 20 1430 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l108 lab=vdd}
T {2 fins: arms while fb is low} 110 1390 0 0 0.2 0.2 {}
C {pfet.sym} 420 1400 0 0 {name=Nd1pc model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 1370 0 1 {name=l109 lab=armd_y}
C {lab_pin.sym} 400 1400 0 0 {name=l110 lab=armdb}
C {lab_pin.sym} 440 1430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 440 1400 0 1 {name=l112 lab=vdd}
T {parallel pull-up} 530 1390 0 0 0.2 0.2 {}
C {pfet.sym} 840 1400 0 0 {name=Nd1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1370 0 1 {name=l113 lab=armd}
C {lab_pin.sym} 820 1400 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 860 1430 0 1 {name=l115 lab=armd_y}
C {lab_pin.sym} 860 1400 0 1 {name=l116 lab=vdd}
T {reset cuts the pull-up} 950 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1400 0 0 {name=Nd1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 1370 0 1 {name=l117 lab=armd}
C {lab_pin.sym} 1240 1400 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 1280 1430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1280 1400 0 1 {name=l120 lab=vss}
T {reset pull-down} 1370 1390 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=Nd1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=armd}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=fb}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=armd_x}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=vss}
T {series stack} 110 1590 0 0 0.2 0.2 {}
C {nfet.sym} 420 1600 0 0 {name=Nd1nc model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 1570 0 1 {name=l125 lab=armd_x}
C {lab_pin.sym} 400 1600 0 0 {name=l126 lab=armdb}
C {lab_pin.sym} 440 1630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l128 lab=vss}
T {series stack} 530 1590 0 0 0.2 0.2 {}
C {pfet.sym} 840 1600 0 0 {name=Nd2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1570 0 1 {name=l129 lab=armdb}
C {lab_pin.sym} 820 1600 0 0 {name=l130 lab=armd}
C {lab_pin.sym} 860 1630 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1600 0 1 {name=l132 lab=vdd}
T {minimum latch feedback} 950 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1600 0 0 {name=Nd2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 1570 0 1 {name=l133 lab=armdb}
C {lab_pin.sym} 1240 1600 0 0 {name=l134 lab=armd}
C {lab_pin.sym} 1280 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l136 lab=vss}
T {minimum latch feedback} 1370 1590 0 0 0.2 0.2 {}
T {-- fb flip-flop, output latch --------------} -40 1705 0 0 0.3 0.3 {}
C {pfet.sym} 0 1800 0 0 {name=Nd3pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 1 {name=l137 lab=setdb}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=fb}
C {lab_pin.sym} 20 1830 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l140 lab=vdd}
T {2 fins: sets on the rising fb edge} 110 1790 0 0 0.2 0.2 {}
C {pfet.sym} 420 1800 0 0 {name=Nd3pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 1770 0 1 {name=l141 lab=setdb}
C {lab_pin.sym} 400 1800 0 0 {name=l142 lab=armd}
C {lab_pin.sym} 440 1830 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 440 1800 0 1 {name=l144 lab=vdd}
T {parallel pull-up} 530 1790 0 0 0.2 0.2 {}
C {nfet.sym} 840 1800 0 0 {name=Nd3na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1770 0 1 {name=l145 lab=setdb}
C {lab_pin.sym} 820 1800 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 860 1830 0 1 {name=l147 lab=setdb_x}
C {lab_pin.sym} 860 1800 0 1 {name=l148 lab=vss}
T {series stack} 950 1790 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1800 0 0 {name=Nd3nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 1770 0 1 {name=l149 lab=setdb_x}
C {lab_pin.sym} 1240 1800 0 0 {name=l150 lab=armd}
C {lab_pin.sym} 1280 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1280 1800 0 1 {name=l152 lab=vss}
T {series stack} 1370 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Nd4pb model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 1970 0 1 {name=l153 lab=qd_y}
C {lab_pin.sym} -20 2000 0 0 {name=l154 lab=setdb}
C {lab_pin.sym} 20 2030 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l156 lab=vdd}
T {5 fins: drives both output paths} 110 1990 0 0 0.2 0.2 {}
C {pfet.sym} 420 2000 0 0 {name=Nd4pc model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 440 1970 0 1 {name=l157 lab=qd_y}
C {lab_pin.sym} 400 2000 0 0 {name=l158 lab=qdb}
C {lab_pin.sym} 440 2030 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 440 2000 0 1 {name=l160 lab=vdd}
T {parallel pull-up} 530 1990 0 0 0.2 0.2 {}
C {pfet.sym} 840 2000 0 0 {name=Nd4pa model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 860 1970 0 1 {name=l161 lab=qd}
C {lab_pin.sym} 820 2000 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 860 2030 0 1 {name=l163 lab=qd_y}
C {lab_pin.sym} 860 2000 0 1 {name=l164 lab=vdd}
T {reset cuts the pull-up} 950 1990 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2000 0 0 {name=Nd4na model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 1280 1970 0 1 {name=l165 lab=qd}
C {lab_pin.sym} 1240 2000 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 1280 2030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1280 2000 0 1 {name=l168 lab=vss}
T {reset pull-down} 1370 1990 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=Nd4nb model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 2170 0 1 {name=l169 lab=qd}
C {lab_pin.sym} -20 2200 0 0 {name=l170 lab=setdb}
C {lab_pin.sym} 20 2230 0 1 {name=l171 lab=qd_x}
C {lab_pin.sym} 20 2200 0 1 {name=l172 lab=vss}
T {series stack} 110 2190 0 0 0.2 0.2 {}
C {nfet.sym} 420 2200 0 0 {name=Nd4nc model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 440 2170 0 1 {name=l173 lab=qd_x}
C {lab_pin.sym} 400 2200 0 0 {name=l174 lab=qdb}
C {lab_pin.sym} 440 2230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 2200 0 1 {name=l176 lab=vss}
T {series stack} 530 2190 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=Nd5p model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 860 2170 0 1 {name=l177 lab=qdb}
C {lab_pin.sym} 820 2200 0 0 {name=l178 lab=qd}
C {lab_pin.sym} 860 2230 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 860 2200 0 1 {name=l180 lab=vdd}
T {6 fins: latch feedback and true path} 950 2190 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2200 0 0 {name=Nd5n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1280 2170 0 1 {name=l181 lab=qdb}
C {lab_pin.sym} 1240 2200 0 0 {name=l182 lab=qd}
C {lab_pin.sym} 1280 2230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1280 2200 0 1 {name=l184 lab=vss}
T {matches the pull-up} 1370 2190 0 0 0.2 0.2 {}
T {-- fb flip-flop, matched outputs -----------} -40 2305 0 0 0.3 0.3 {}
C {nfet.sym} 0 2400 0 0 {name=Nd6n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2370 0 1 {name=l185 lab=qd_t}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l187 lab=qd}
C {lab_pin.sym} 20 2400 0 1 {name=l188 lab=vss}
T {3 fins: pass gate delay equals one inverter} 110 2390 0 0 0.2 0.2 {}
C {pfet.sym} 420 2400 0 0 {name=Nd6p model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 440 2370 0 1 {name=l189 lab=qd_t}
C {lab_pin.sym} 400 2400 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 440 2430 0 1 {name=l191 lab=qd}
C {lab_pin.sym} 440 2400 0 1 {name=l192 lab=vdd}
T {always on} 530 2390 0 0 0.2 0.2 {}
C {pfet.sym} 840 2400 0 0 {name=Nd7p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 860 2370 0 1 {name=l193 lab=dn}
C {lab_pin.sym} 820 2400 0 0 {name=l194 lab=qdb}
C {lab_pin.sym} 860 2430 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 860 2400 0 1 {name=l196 lab=vdd}
T {8 fins: 3 fF of pump switch gate} 950 2390 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2400 0 0 {name=Nd7n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1280 2370 0 1 {name=l197 lab=dn}
C {lab_pin.sym} 1240 2400 0 0 {name=l198 lab=qdb}
C {lab_pin.sym} 1280 2430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1280 2400 0 1 {name=l200 lab=vss}
T {matches the pull-up} 1370 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=Nd8p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 2570 0 1 {name=l201 lab=dnb}
C {lab_pin.sym} -20 2600 0 0 {name=l202 lab=qd_t}
C {lab_pin.sym} 20 2630 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l204 lab=vdd}
T {8 fins: same as the true output} 110 2590 0 0 0.2 0.2 {}
C {nfet.sym} 420 2600 0 0 {name=Nd8n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 440 2570 0 1 {name=l205 lab=dnb}
C {lab_pin.sym} 400 2600 0 0 {name=l206 lab=qd_t}
C {lab_pin.sym} 440 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l208 lab=vss}
T {matches the pull-up} 530 2590 0 0 0.2 0.2 {}
T {-- reset with delay ------------------------} -40 2705 0 0 0.3 0.3 {}
C {pfet.sym} 0 2800 0 0 {name=Nr1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2770 0 1 {name=l209 lab=bothb}
C {lab_pin.sym} -20 2800 0 0 {name=l210 lab=qu}
C {lab_pin.sym} 20 2830 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l212 lab=vdd}
T {2 fins: both outputs high} 110 2790 0 0 0.2 0.2 {}
C {pfet.sym} 420 2800 0 0 {name=Nr1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 2770 0 1 {name=l213 lab=bothb}
C {lab_pin.sym} 400 2800 0 0 {name=l214 lab=qd}
C {lab_pin.sym} 440 2830 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 440 2800 0 1 {name=l216 lab=vdd}
T {parallel pull-up} 530 2790 0 0 0.2 0.2 {}
C {nfet.sym} 840 2800 0 0 {name=Nr1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 2770 0 1 {name=l217 lab=bothb}
C {lab_pin.sym} 820 2800 0 0 {name=l218 lab=qu}
C {lab_pin.sym} 860 2830 0 1 {name=l219 lab=bothb_x}
C {lab_pin.sym} 860 2800 0 1 {name=l220 lab=vss}
T {series stack} 950 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2800 0 0 {name=Nr1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 2770 0 1 {name=l221 lab=bothb_x}
C {lab_pin.sym} 1240 2800 0 0 {name=l222 lab=qd}
C {lab_pin.sym} 1280 2830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1280 2800 0 1 {name=l224 lab=vss}
T {series stack} 1370 2790 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=Nr2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l225 lab=late}
C {lab_pin.sym} -20 3000 0 0 {name=l226 lab=bothb}
C {lab_pin.sym} 20 3030 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l228 lab=vdd}
T {1 fin, l=20n: reset delay} 110 2990 0 0 0.2 0.2 {}
C {nfet.sym} 420 3000 0 0 {name=Nr2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 2970 0 1 {name=l229 lab=late}
C {lab_pin.sym} 400 3000 0 0 {name=l230 lab=bothb}
C {lab_pin.sym} 440 3030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 440 3000 0 1 {name=l232 lab=vss}
T {reset delay} 530 2990 0 0 0.2 0.2 {}
C {pfet.sym} 840 3000 0 0 {name=Nr3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 2970 0 1 {name=l233 lab=lateb}
C {lab_pin.sym} 820 3000 0 0 {name=l234 lab=late}
C {lab_pin.sym} 860 3030 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 860 3000 0 1 {name=l236 lab=vdd}
T {1 fin, l=20n: reset delay} 950 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3000 0 0 {name=Nr3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1280 2970 0 1 {name=l237 lab=lateb}
C {lab_pin.sym} 1240 3000 0 0 {name=l238 lab=late}
C {lab_pin.sym} 1280 3030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1280 3000 0 1 {name=l240 lab=vss}
T {reset delay} 1370 2990 0 0 0.2 0.2 {}
C {pfet.sym} 0 3200 0 0 {name=Nr4pa model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 3170 0 1 {name=l241 lab=rst}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=en}
C {lab_pin.sym} 20 3230 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l244 lab=vdd}
T {3 fins: drives both flip-flops} 110 3190 0 0 0.2 0.2 {}
C {pfet.sym} 420 3200 0 0 {name=Nr4pb model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 440 3170 0 1 {name=l245 lab=rst}
C {lab_pin.sym} 400 3200 0 0 {name=l246 lab=lateb}
C {lab_pin.sym} 440 3230 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 440 3200 0 1 {name=l248 lab=vdd}
T {parallel pull-up} 530 3190 0 0 0.2 0.2 {}
C {nfet.sym} 840 3200 0 0 {name=Nr4na model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 860 3170 0 1 {name=l249 lab=rst}
C {lab_pin.sym} 820 3200 0 0 {name=l250 lab=en}
C {lab_pin.sym} 860 3230 0 1 {name=l251 lab=rst_x}
C {lab_pin.sym} 860 3200 0 1 {name=l252 lab=vss}
T {series stack} 950 3190 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3200 0 0 {name=Nr4nb model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1280 3170 0 1 {name=l253 lab=rst_x}
C {lab_pin.sym} 1240 3200 0 0 {name=l254 lab=lateb}
C {lab_pin.sym} 1280 3230 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1280 3200 0 1 {name=l256 lab=vss}
T {series stack} 1370 3190 0 0 0.2 0.2 {}
C {wire.sym} -600 3460 0 0 {name=CW1}
C {lab_pin.sym} -600 3460 0 0 {name=w1 lab=armu_y}
C {wire.sym} -480 3460 0 0 {name=CW2}
C {lab_pin.sym} -480 3460 0 0 {name=w2 lab=armub}
C {wire.sym} -360 3460 0 0 {name=CW3}
C {lab_pin.sym} -360 3460 0 0 {name=w3 lab=armu}
C {wire.sym} -240 3460 0 0 {name=CW4}
C {lab_pin.sym} -240 3460 0 0 {name=w4 lab=rst}
C {wire.sym} -120 3460 0 0 {name=CW5}
C {lab_pin.sym} -120 3460 0 0 {name=w5 lab=armu_x}
C {wire.sym} 0 3460 0 0 {name=CW6}
C {lab_pin.sym} 0 3460 0 0 {name=w6 lab=setub}
C {wire.sym} 120 3460 0 0 {name=CW7}
C {lab_pin.sym} 120 3460 0 0 {name=w7 lab=setub_x}
C {wire.sym} 240 3460 0 0 {name=CW8}
C {lab_pin.sym} 240 3460 0 0 {name=w8 lab=qu_y}
C {wire.sym} -600 3520 0 0 {name=CW9}
C {lab_pin.sym} -600 3520 0 0 {name=w9 lab=qub}
C {wire.sym} -480 3520 0 0 {name=CW10}
C {lab_pin.sym} -480 3520 0 0 {name=w10 lab=qu}
C {wire.sym} -360 3520 0 0 {name=CW11}
C {lab_pin.sym} -360 3520 0 0 {name=w11 lab=qu_x}
C {wire.sym} -240 3520 0 0 {name=CW12}
C {lab_pin.sym} -240 3520 0 0 {name=w12 lab=qu_t}
C {wire.sym} -120 3520 0 0 {name=CW13}
C {lab_pin.sym} -120 3520 0 0 {name=w13 lab=armd_y}
C {wire.sym} 0 3520 0 0 {name=CW14}
C {lab_pin.sym} 0 3520 0 0 {name=w14 lab=armdb}
C {wire.sym} 120 3520 0 0 {name=CW15}
C {lab_pin.sym} 120 3520 0 0 {name=w15 lab=armd}
C {wire.sym} 240 3520 0 0 {name=CW16}
C {lab_pin.sym} 240 3520 0 0 {name=w16 lab=armd_x}
C {wire.sym} -600 3580 0 0 {name=CW17}
C {lab_pin.sym} -600 3580 0 0 {name=w17 lab=setdb}
C {wire.sym} -480 3580 0 0 {name=CW18}
C {lab_pin.sym} -480 3580 0 0 {name=w18 lab=setdb_x}
C {wire.sym} -360 3580 0 0 {name=CW19}
C {lab_pin.sym} -360 3580 0 0 {name=w19 lab=qd_y}
C {wire.sym} -240 3580 0 0 {name=CW20}
C {lab_pin.sym} -240 3580 0 0 {name=w20 lab=qdb}
C {wire.sym} -120 3580 0 0 {name=CW21}
C {lab_pin.sym} -120 3580 0 0 {name=w21 lab=qd}
C {wire.sym} 0 3580 0 0 {name=CW22}
C {lab_pin.sym} 0 3580 0 0 {name=w22 lab=qd_x}
C {wire.sym} 120 3580 0 0 {name=CW23}
C {lab_pin.sym} 120 3580 0 0 {name=w23 lab=qd_t}
C {wire.sym} 240 3580 0 0 {name=CW24}
C {lab_pin.sym} 240 3580 0 0 {name=w24 lab=bothb}
C {wire.sym} -600 3640 0 0 {name=CW25}
C {lab_pin.sym} -600 3640 0 0 {name=w25 lab=bothb_x}
C {wire.sym} -480 3640 0 0 {name=CW26}
C {lab_pin.sym} -480 3640 0 0 {name=w26 lab=late}
C {wire.sym} -360 3640 0 0 {name=CW27}
C {lab_pin.sym} -360 3640 0 0 {name=w27 lab=lateb}
C {wire.sym} -240 3640 0 0 {name=CW28}
C {lab_pin.sym} -240 3640 0 0 {name=w28 lab=rst_x}
