v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
calref.sch   Calibration reference for the loop filter
------------------------------------------------------------} -600 -620 0 0 0.4 0.4 {}
T {Written by tools/draw/calref.py and edited there} -600 -530 0 0 0.2 0.2 {}
T {-- wire loads ----------------------------} -600 3410 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=iunit}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=sel0}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=sel1}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vcal}
T {-- unit current mirrors --------------------} -40 -95 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Nd1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iunit}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iunit}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {8 units of 4 fins, l=40n: iunit near 0.47 V} 110 -10 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nd2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=iunit}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=iunit}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {unit} 530 -10 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Nd3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=iunit}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=iunit}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {unit} 950 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Nd4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=iunit}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=iunit}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {unit} 1370 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nd5 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=iunit}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=iunit}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {unit} 110 190 0 0 0.2 0.2 {}
C {pfet.sym} 420 200 0 0 {name=Nd6 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=iunit}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=iunit}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=vdd}
T {unit} 530 190 0 0 0.2 0.2 {}
C {pfet.sym} 840 200 0 0 {name=Nd7 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=iunit}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=iunit}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=vdd}
T {unit} 950 190 0 0 0.2 0.2 {}
C {pfet.sym} 1260 200 0 0 {name=Nd8 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=iunit}
C {lab_pin.sym} 1240 200 0 0 {name=l30 lab=iunit}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=vdd}
T {unit} 1370 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nsrc1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=srcp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=iunit}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {1 unit: iunit / 8 into the tap} 110 390 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=Nfeed1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 370 0 1 {name=l37 lab=ndiode}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=iunit}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=vdd}
T {1 unit: feeds the sink mirror} 530 390 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=Nnd1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=ndiode}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=ndiode}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vss}
T {1 unit: sink mirror diode} 950 390 0 0 0.2 0.2 {}
C {nfet.sym} 1260 400 0 0 {name=Nsnk1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 370 0 1 {name=l45 lab=snkn}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=ndiode}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=vss}
T {1 unit: iunit / 8 out of the tap} 1370 390 0 0 0.2 0.2 {}
T {-- divider and tap switches ----------------} -40 505 0 0 0.3 0.3 {}
C {res.sym} 0 600 0 0 {name=Rtop value=124k}
C {lab_pin.sym} 0 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l50 lab=tap}
T {124k: iunit / 8 times R / 2 sets 50 mV at vcal} 110 590 0 0 0.2 0.2 {}
C {res.sym} 420 600 0 0 {name=Rbot value=124k}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=tap}
C {lab_pin.sym} 420 630 0 1 {name=l52 lab=vss}
T {equal halves give vdd/2} 530 590 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=Nswp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 570 0 1 {name=l53 lab=tap}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=hib}
C {lab_pin.sym} 860 630 0 1 {name=l55 lab=srcp}
C {lab_pin.sym} 860 600 0 1 {name=l56 lab=vdd}
T {2 fins: steers the source for vhi} 950 590 0 0 0.2 0.2 {}
C {nfet.sym} 1260 600 0 0 {name=Nswn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 570 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 1240 600 0 0 {name=l58 lab=lo}
C {lab_pin.sym} 1280 630 0 1 {name=l59 lab=snkn}
C {lab_pin.sym} 1280 600 0 1 {name=l60 lab=vss}
T {2 fins: steers the sink for vlo} 1370 590 0 0 0.2 0.2 {}
T {-- select decoder --------------------------} -40 705 0 0 0.3 0.3 {}
C {pfet.sym} 0 800 0 0 {name=Ni0p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=sel0b}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=sel0}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vdd}
T {minimum: static select} 110 790 0 0 0.2 0.2 {}
C {nfet.sym} 420 800 0 0 {name=Ni0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 770 0 1 {name=l65 lab=sel0b}
C {lab_pin.sym} 400 800 0 0 {name=l66 lab=sel0}
C {lab_pin.sym} 440 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l68 lab=vss}
T {minimum} 530 790 0 0 0.2 0.2 {}
C {pfet.sym} 840 800 0 0 {name=Nlop1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 1 {name=l69 lab=lo_y}
C {lab_pin.sym} 820 800 0 0 {name=l70 lab=sel0b}
C {lab_pin.sym} 860 830 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l72 lab=vdd}
T {lo is sel0 and not sel1} 950 790 0 0 0.2 0.2 {}
C {pfet.sym} 1260 800 0 0 {name=Nlop2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1280 770 0 1 {name=l73 lab=lo}
C {lab_pin.sym} 1240 800 0 0 {name=l74 lab=sel1}
C {lab_pin.sym} 1280 830 0 1 {name=l75 lab=lo_y}
C {lab_pin.sym} 1280 800 0 1 {name=l76 lab=vdd}
T {series pull-up} 1370 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Nlon1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=lo}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=sel0b}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
T {parallel pull-down} 110 990 0 0 0.2 0.2 {}
C {nfet.sym} 420 1000 0 0 {name=Nlon2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 970 0 1 {name=l81 lab=lo}
C {lab_pin.sym} 400 1000 0 0 {name=l82 lab=sel1}
C {lab_pin.sym} 440 1030 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l84 lab=vss}
T {parallel pull-down} 530 990 0 0 0.2 0.2 {}
C {pfet.sym} 840 1000 0 0 {name=Nhip1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 970 0 1 {name=l85 lab=hib}
C {lab_pin.sym} 820 1000 0 0 {name=l86 lab=sel1}
C {lab_pin.sym} 860 1030 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l88 lab=vdd}
T {hib is low for sel1 and not sel0} 950 990 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1000 0 0 {name=Nhip2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1280 970 0 1 {name=l89 lab=hib}
C {lab_pin.sym} 1240 1000 0 0 {name=l90 lab=sel0b}
C {lab_pin.sym} 1280 1030 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 1000 0 1 {name=l92 lab=vdd}
T {parallel pull-up} 1370 990 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nhin1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=hib}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=sel1}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=hib_x}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
T {series pull-down} 110 1190 0 0 0.2 0.2 {}
C {nfet.sym} 420 1200 0 0 {name=Nhin2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 1170 0 1 {name=l97 lab=hib_x}
C {lab_pin.sym} 400 1200 0 0 {name=l98 lab=sel0b}
C {lab_pin.sym} 440 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l100 lab=vss}
T {series pull-down} 530 1190 0 0 0.2 0.2 {}
T {-- follower --------------------------------} -40 1305 0 0 0.3 0.3 {}
C {pfet.sym} 0 1400 0 0 {name=Ntail model=pmos_lvt l=40n nfin=320}
C {lab_pin.sym} 20 1370 0 1 {name=l101 lab=tail}
C {lab_pin.sym} -20 1400 0 0 {name=l102 lab=iunit}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l104 lab=vdd}
T {320 fins, unmatched: tail sets slew and gm into 10.5 pF} 110 1390 0 0 0.2 0.2 {}
C {pfet.sym} 420 1400 0 0 {name=Nin1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 1370 0 1 {name=l105 lab=fold}
C {lab_pin.sym} 400 1400 0 0 {name=l106 lab=tap}
C {lab_pin.sym} 440 1430 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 440 1400 0 1 {name=l108 lab=vdd}
T {12 units of 4 fins slvt: headroom under the tail} 530 1390 0 0 0.2 0.2 {}
C {pfet.sym} 840 1400 0 0 {name=Nin2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 1370 0 1 {name=l109 lab=fold}
C {lab_pin.sym} 820 1400 0 0 {name=l110 lab=tap}
C {lab_pin.sym} 860 1430 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 860 1400 0 1 {name=l112 lab=vdd}
T {unit} 950 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1400 0 0 {name=Nin3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 1370 0 1 {name=l113 lab=fold}
C {lab_pin.sym} 1240 1400 0 0 {name=l114 lab=tap}
C {lab_pin.sym} 1280 1430 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 1280 1400 0 1 {name=l116 lab=vdd}
T {unit} 1370 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Nin4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 1570 0 1 {name=l117 lab=fold}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=tap}
C {lab_pin.sym} 20 1630 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 20 1600 0 1 {name=l120 lab=vdd}
T {unit} 110 1590 0 0 0.2 0.2 {}
C {pfet.sym} 420 1600 0 0 {name=Nin5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 1570 0 1 {name=l121 lab=fold}
C {lab_pin.sym} 400 1600 0 0 {name=l122 lab=tap}
C {lab_pin.sym} 440 1630 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 440 1600 0 1 {name=l124 lab=vdd}
T {unit} 530 1590 0 0 0.2 0.2 {}
C {pfet.sym} 840 1600 0 0 {name=Nin6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 1570 0 1 {name=l125 lab=fold}
C {lab_pin.sym} 820 1600 0 0 {name=l126 lab=tap}
C {lab_pin.sym} 860 1630 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 860 1600 0 1 {name=l128 lab=vdd}
T {unit} 950 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1600 0 0 {name=Nin7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 1570 0 1 {name=l129 lab=fold}
C {lab_pin.sym} 1240 1600 0 0 {name=l130 lab=tap}
C {lab_pin.sym} 1280 1630 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 1280 1600 0 1 {name=l132 lab=vdd}
T {unit} 1370 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=Nin8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 1770 0 1 {name=l133 lab=fold}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=tap}
C {lab_pin.sym} 20 1830 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=vdd}
T {unit} 110 1790 0 0 0.2 0.2 {}
C {pfet.sym} 420 1800 0 0 {name=Nin9 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 1770 0 1 {name=l137 lab=fold}
C {lab_pin.sym} 400 1800 0 0 {name=l138 lab=tap}
C {lab_pin.sym} 440 1830 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 440 1800 0 1 {name=l140 lab=vdd}
T {unit} 530 1790 0 0 0.2 0.2 {}
C {pfet.sym} 840 1800 0 0 {name=Nin10 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 1770 0 1 {name=l141 lab=fold}
C {lab_pin.sym} 820 1800 0 0 {name=l142 lab=tap}
C {lab_pin.sym} 860 1830 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 860 1800 0 1 {name=l144 lab=vdd}
T {unit} 950 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1800 0 0 {name=Nin11 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 1770 0 1 {name=l145 lab=fold}
C {lab_pin.sym} 1240 1800 0 0 {name=l146 lab=tap}
C {lab_pin.sym} 1280 1830 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 1280 1800 0 1 {name=l148 lab=vdd}
T {unit} 1370 1790 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Nin12 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 1970 0 1 {name=l149 lab=fold}
C {lab_pin.sym} -20 2000 0 0 {name=l150 lab=tap}
C {lab_pin.sym} 20 2030 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 20 2000 0 1 {name=l152 lab=vdd}
T {unit} 110 1990 0 0 0.2 0.2 {}
C {pfet.sym} 420 2000 0 0 {name=Nfb1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 1970 0 1 {name=l153 lab=vcal}
C {lab_pin.sym} 400 2000 0 0 {name=l154 lab=vcal}
C {lab_pin.sym} 440 2030 0 1 {name=l155 lab=tail}
C {lab_pin.sym} 440 2000 0 1 {name=l156 lab=vdd}
T {matches the tap side} 530 1990 0 0 0.2 0.2 {}
C {pfet.sym} 840 2000 0 0 {name=Nfb2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 1970 0 1 {name=l157 lab=vcal}
C {lab_pin.sym} 820 2000 0 0 {name=l158 lab=vcal}
C {lab_pin.sym} 860 2030 0 1 {name=l159 lab=tail}
C {lab_pin.sym} 860 2000 0 1 {name=l160 lab=vdd}
T {unit} 950 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2000 0 0 {name=Nfb3 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 1970 0 1 {name=l161 lab=vcal}
C {lab_pin.sym} 1240 2000 0 0 {name=l162 lab=vcal}
C {lab_pin.sym} 1280 2030 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 1280 2000 0 1 {name=l164 lab=vdd}
T {unit} 1370 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=Nfb4 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 2170 0 1 {name=l165 lab=vcal}
C {lab_pin.sym} -20 2200 0 0 {name=l166 lab=vcal}
C {lab_pin.sym} 20 2230 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 20 2200 0 1 {name=l168 lab=vdd}
T {unit} 110 2190 0 0 0.2 0.2 {}
C {pfet.sym} 420 2200 0 0 {name=Nfb5 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 2170 0 1 {name=l169 lab=vcal}
C {lab_pin.sym} 400 2200 0 0 {name=l170 lab=vcal}
C {lab_pin.sym} 440 2230 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 440 2200 0 1 {name=l172 lab=vdd}
T {unit} 530 2190 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=Nfb6 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 2170 0 1 {name=l173 lab=vcal}
C {lab_pin.sym} 820 2200 0 0 {name=l174 lab=vcal}
C {lab_pin.sym} 860 2230 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 860 2200 0 1 {name=l176 lab=vdd}
T {unit} 950 2190 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2200 0 0 {name=Nfb7 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 2170 0 1 {name=l177 lab=vcal}
C {lab_pin.sym} 1240 2200 0 0 {name=l178 lab=vcal}
C {lab_pin.sym} 1280 2230 0 1 {name=l179 lab=tail}
C {lab_pin.sym} 1280 2200 0 1 {name=l180 lab=vdd}
T {unit} 1370 2190 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=Nfb8 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=vcal}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=vcal}
C {lab_pin.sym} 20 2430 0 1 {name=l183 lab=tail}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=vdd}
T {unit} 110 2390 0 0 0.2 0.2 {}
C {pfet.sym} 420 2400 0 0 {name=Nfb9 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 440 2370 0 1 {name=l185 lab=vcal}
C {lab_pin.sym} 400 2400 0 0 {name=l186 lab=vcal}
C {lab_pin.sym} 440 2430 0 1 {name=l187 lab=tail}
C {lab_pin.sym} 440 2400 0 1 {name=l188 lab=vdd}
T {unit} 530 2390 0 0 0.2 0.2 {}
C {pfet.sym} 840 2400 0 0 {name=Nfb10 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 860 2370 0 1 {name=l189 lab=vcal}
C {lab_pin.sym} 820 2400 0 0 {name=l190 lab=vcal}
C {lab_pin.sym} 860 2430 0 1 {name=l191 lab=tail}
C {lab_pin.sym} 860 2400 0 1 {name=l192 lab=vdd}
T {unit} 950 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2400 0 0 {name=Nfb11 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1280 2370 0 1 {name=l193 lab=vcal}
C {lab_pin.sym} 1240 2400 0 0 {name=l194 lab=vcal}
C {lab_pin.sym} 1280 2430 0 1 {name=l195 lab=tail}
C {lab_pin.sym} 1280 2400 0 1 {name=l196 lab=vdd}
T {unit} 1370 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2600 0 0 {name=Nfb12 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 2570 0 1 {name=l197 lab=vcal}
C {lab_pin.sym} -20 2600 0 0 {name=l198 lab=vcal}
C {lab_pin.sym} 20 2630 0 1 {name=l199 lab=tail}
C {lab_pin.sym} 20 2600 0 1 {name=l200 lab=vdd}
T {unit} 110 2590 0 0 0.2 0.2 {}
C {nfet.sym} 420 2600 0 0 {name=Nld1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 2570 0 1 {name=l201 lab=fold}
C {lab_pin.sym} 400 2600 0 0 {name=l202 lab=fold}
C {lab_pin.sym} 440 2630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l204 lab=vss}
T {6 units: mirror load} 530 2590 0 0 0.2 0.2 {}
C {nfet.sym} 840 2600 0 0 {name=Nld2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 2570 0 1 {name=l205 lab=fold}
C {lab_pin.sym} 820 2600 0 0 {name=l206 lab=fold}
C {lab_pin.sym} 860 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 860 2600 0 1 {name=l208 lab=vss}
T {unit} 950 2590 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2600 0 0 {name=Nld3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 2570 0 1 {name=l209 lab=fold}
C {lab_pin.sym} 1240 2600 0 0 {name=l210 lab=fold}
C {lab_pin.sym} 1280 2630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1280 2600 0 1 {name=l212 lab=vss}
T {unit} 1370 2590 0 0 0.2 0.2 {}
C {nfet.sym} 0 2800 0 0 {name=Nld4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 2770 0 1 {name=l213 lab=fold}
C {lab_pin.sym} -20 2800 0 0 {name=l214 lab=fold}
C {lab_pin.sym} 20 2830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l216 lab=vss}
T {unit} 110 2790 0 0 0.2 0.2 {}
C {nfet.sym} 420 2800 0 0 {name=Nld5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 2770 0 1 {name=l217 lab=fold}
C {lab_pin.sym} 400 2800 0 0 {name=l218 lab=fold}
C {lab_pin.sym} 440 2830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 440 2800 0 1 {name=l220 lab=vss}
T {unit} 530 2790 0 0 0.2 0.2 {}
C {nfet.sym} 840 2800 0 0 {name=Nld6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 2770 0 1 {name=l221 lab=fold}
C {lab_pin.sym} 820 2800 0 0 {name=l222 lab=fold}
C {lab_pin.sym} 860 2830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 860 2800 0 1 {name=l224 lab=vss}
T {unit} 950 2790 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2800 0 0 {name=Nlo1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 2770 0 1 {name=l225 lab=vcal}
C {lab_pin.sym} 1240 2800 0 0 {name=l226 lab=fold}
C {lab_pin.sym} 1280 2830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1280 2800 0 1 {name=l228 lab=vss}
T {matches the diode side} 1370 2790 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Nlo2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 2970 0 1 {name=l229 lab=vcal}
C {lab_pin.sym} -20 3000 0 0 {name=l230 lab=fold}
C {lab_pin.sym} 20 3030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l232 lab=vss}
T {unit} 110 2990 0 0 0.2 0.2 {}
C {nfet.sym} 420 3000 0 0 {name=Nlo3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 440 2970 0 1 {name=l233 lab=vcal}
C {lab_pin.sym} 400 3000 0 0 {name=l234 lab=fold}
C {lab_pin.sym} 440 3030 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 440 3000 0 1 {name=l236 lab=vss}
T {unit} 530 2990 0 0 0.2 0.2 {}
C {nfet.sym} 840 3000 0 0 {name=Nlo4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 860 2970 0 1 {name=l237 lab=vcal}
C {lab_pin.sym} 820 3000 0 0 {name=l238 lab=fold}
C {lab_pin.sym} 860 3030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 860 3000 0 1 {name=l240 lab=vss}
T {unit} 950 2990 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3000 0 0 {name=Nlo5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1280 2970 0 1 {name=l241 lab=vcal}
C {lab_pin.sym} 1240 3000 0 0 {name=l242 lab=fold}
C {lab_pin.sym} 1280 3030 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1280 3000 0 1 {name=l244 lab=vss}
T {unit} 1370 2990 0 0 0.2 0.2 {}
C {nfet.sym} 0 3200 0 0 {name=Nlo6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 3170 0 1 {name=l245 lab=vcal}
C {lab_pin.sym} -20 3200 0 0 {name=l246 lab=fold}
C {lab_pin.sym} 20 3230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l248 lab=vss}
T {unit} 110 3190 0 0 0.2 0.2 {}
C {wire.sym} -600 3460 0 0 {name=CW1}
C {lab_pin.sym} -600 3460 0 0 {name=w1 lab=srcp}
C {wire.sym} -480 3460 0 0 {name=CW2}
C {lab_pin.sym} -480 3460 0 0 {name=w2 lab=ndiode}
C {wire.sym} -360 3460 0 0 {name=CW3}
C {lab_pin.sym} -360 3460 0 0 {name=w3 lab=snkn}
C {wire.sym} -240 3460 0 0 {name=CW4}
C {lab_pin.sym} -240 3460 0 0 {name=w4 lab=tap}
C {wire.sym} -120 3460 0 0 {name=CW5}
C {lab_pin.sym} -120 3460 0 0 {name=w5 lab=hib}
C {wire.sym} 0 3460 0 0 {name=CW6}
C {lab_pin.sym} 0 3460 0 0 {name=w6 lab=lo}
C {wire.sym} 120 3460 0 0 {name=CW7}
C {lab_pin.sym} 120 3460 0 0 {name=w7 lab=sel0b}
C {wire.sym} 240 3460 0 0 {name=CW8}
C {lab_pin.sym} 240 3460 0 0 {name=w8 lab=lo_y}
C {wire.sym} -600 3520 0 0 {name=CW9}
C {lab_pin.sym} -600 3520 0 0 {name=w9 lab=hib_x}
C {wire.sym} -480 3520 0 0 {name=CW10}
C {lab_pin.sym} -480 3520 0 0 {name=w10 lab=tail}
C {wire.sym} -360 3520 0 0 {name=CW11}
C {lab_pin.sym} -360 3520 0 0 {name=w11 lab=fold}
