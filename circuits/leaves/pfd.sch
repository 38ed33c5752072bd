v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch   Tri-state phase-frequency detector
------------------------------------------------------------} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -180 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 720 0 0 {name=p4 lab=fb}
C {ipin.sym} -200 1700 0 0 {name=p5 lab=en}
C {opin.sym} 1360 -40 0 0 {name=p6 lab=up}
C {opin.sym} 1360 300 0 0 {name=p7 lab=upb}
C {opin.sym} 1360 720 0 0 {name=p8 lab=dn}
C {opin.sym} 1360 1060 0 0 {name=p9 lab=dnb}

T {-- ref flip-flop ---------} -200 -320 0 0 0.3 0.3 {}
N -200 -40 -120 -40 {lab=ref}
C {lab_pin.sym} -120 -40 0 1 {name=lu1 lab=ref}

T {arming latch, 2 fins each:
arms while ref is low} -80 -290 0 0 0.2 0.2 {}
C {pfet.sym} -60 -200 2 1 {name=NUARM_PIN model=pmos_rvt l=20n nfin=2}
C {supply.sym} -40 -230 0 0 {name=lu2 lab=vdd}
C {lab_pin.sym} -40 -200 0 1 {name=lu3 lab=vdd}
C {lab_pin.sym} -80 -200 0 0 {name=lu4 lab=ref}
C {pfet.sym} 100 -200 2 1 {name=NUARM_PFB model=pmos_rvt l=20n nfin=2}
C {supply.sym} 120 -230 0 0 {name=lu5 lab=vdd}
C {lab_pin.sym} 120 -200 0 1 {name=lu6 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=lu7 lab=armub}
N -40 -170 -40 -150 {lab=armu_y}
N 120 -170 120 -150 {lab=armu_y}
N -40 -150 20 -150 {lab=armu_y}
N 20 -150 120 -150 {lab=armu_y}
N 20 -150 20 -130 {lab=armu_y}
C {lab_pin.sym} -40 -150 0 0 {name=lu8 lab=armu_y}
C {pfet.sym} 0 -100 2 1 {name=NUARM_PRST model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -100 0 1 {name=lu9 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=lu10 lab=rst}
T {reset cuts
the pull-up} -130 -90 0 0 0.2 0.2 {}
N 20 -70 20 -40 {lab=armu}
N 20 -40 20 -10 {lab=armu}
N 20 -40 80 -40 {lab=armu}
N 80 -40 160 -40 {lab=armu}
N 160 -40 160 -10 {lab=armu}
C {lab_wire.sym} 80 -40 0 0 {name=lu20 lab=armu}
C {nfet.sym} 0 20 0 0 {name=NUARM_NIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 20 0 1 {name=lu11 lab=vss}
C {lab_pin.sym} -20 20 0 0 {name=lu12 lab=ref}
N 20 50 20 65 {lab=armu_x}
N 20 65 20 80 {lab=armu_x}
C {lab_pin.sym} 20 65 0 1 {name=lu13 lab=armu_x}
C {nfet.sym} 0 110 0 0 {name=NUARM_NFB model=nmos_rvt l=20n nfin=2}
C {ground.sym} 20 140 0 0 {name=lu14 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=lu15 lab=vss}
C {lab_pin.sym} -20 110 0 0 {name=lu16 lab=armub}
C {nfet.sym} 140 20 0 0 {name=NUARM_NRST model=nmos_rvt l=20n nfin=2}
C {ground.sym} 160 50 0 0 {name=lu17 lab=vss}
C {lab_pin.sym} 160 20 0 1 {name=lu18 lab=vss}
C {lab_pin.sym} 120 20 0 0 {name=lu19 lab=rst}
T {minimum latch
feedback} 40 150 0 0 0.2 0.2 {}

N 160 -40 200 -40 {lab=armu}
C {pfet.sym} 240 -100 2 1 {name=NUARMB_P model=pmos_rvt l=20n nfin=2}
C {supply.sym} 260 -130 0 0 {name=lu21 lab=vdd}
C {lab_pin.sym} 260 -100 0 1 {name=lu22 lab=vdd}
C {nfet.sym} 240 20 0 0 {name=NUARMB_N model=nmos_rvt l=20n nfin=2}
C {ground.sym} 260 50 0 0 {name=lu23 lab=vss}
C {lab_pin.sym} 260 20 0 1 {name=lu24 lab=vss}
N 200 -100 200 -40 {lab=armu}
N 200 -40 200 20 {lab=armu}
N 200 -100 220 -100 {lab=armu}
N 200 20 220 20 {lab=armu}
N 260 -70 260 -40 {lab=armub}
N 260 -40 260 -10 {lab=armub}
N 260 -40 320 -40 {lab=armub}
C {lab_pin.sym} 320 -40 0 1 {name=lu25 lab=armub}

T {set nand, 2 fins each:
sets on the rising ref edge} 360 -290 0 0 0.2 0.2 {}
C {pfet.sym} 400 -100 2 1 {name=NUSET_PIN model=pmos_rvt l=20n nfin=2}
C {supply.sym} 420 -130 0 0 {name=lu26 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=lu27 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=lu28 lab=ref}
C {pfet.sym} 560 -100 2 1 {name=NUSET_PARM model=pmos_rvt l=20n nfin=2}
C {supply.sym} 580 -130 0 0 {name=lu29 lab=vdd}
C {lab_pin.sym} 580 -100 0 1 {name=lu30 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=lu31 lab=armu}
N 420 -70 420 -40 {lab=setub}
N 580 -70 580 -40 {lab=setub}
N 420 -40 500 -40 {lab=setub}
N 500 -40 580 -40 {lab=setub}
C {lab_wire.sym} 500 -40 0 0 {name=lu38 lab=setub}
N 420 -40 420 -10 {lab=setub}
C {nfet.sym} 400 20 0 0 {name=NUSET_NIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 20 0 1 {name=lu32 lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=lu33 lab=ref}
N 420 50 420 65 {lab=setub_x}
N 420 65 420 80 {lab=setub_x}
C {lab_pin.sym} 420 65 0 1 {name=lu34 lab=setub_x}
C {nfet.sym} 400 110 0 0 {name=NUSET_NARM model=nmos_rvt l=20n nfin=2}
C {ground.sym} 420 140 0 0 {name=lu35 lab=vss}
C {lab_pin.sym} 420 110 0 1 {name=lu36 lab=vss}
C {lab_pin.sym} 380 110 0 0 {name=lu37 lab=armu}
N 580 -40 600 -40 {lab=setub}

T {output latch, 5 fins each:
drives both output paths} 620 -290 0 0 0.2 0.2 {}
C {pfet.sym} 640 -200 2 1 {name=NUQ_PSET model=pmos_rvt l=20n nfin=5}
C {supply.sym} 660 -230 0 0 {name=lu39 lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=lu40 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=lu41 lab=setub}
C {pfet.sym} 800 -200 2 1 {name=NUQ_PFB model=pmos_rvt l=20n nfin=5}
C {supply.sym} 820 -230 0 0 {name=lu42 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=lu43 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=lu44 lab=qub}
N 660 -170 660 -150 {lab=qu_y}
N 820 -170 820 -150 {lab=qu_y}
N 660 -150 720 -150 {lab=qu_y}
N 720 -150 820 -150 {lab=qu_y}
N 720 -150 720 -130 {lab=qu_y}
C {lab_pin.sym} 660 -150 0 0 {name=lu45 lab=qu_y}
C {pfet.sym} 700 -100 2 1 {name=NUQ_PRST model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 720 -100 0 1 {name=lu46 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=lu47 lab=rst}
N 600 -40 600 20 {lab=setub}
N 600 20 680 20 {lab=setub}
N 720 -70 720 -40 {lab=qu}
N 720 -40 720 -10 {lab=qu}
N 720 -40 840 -40 {lab=qu}
N 840 -40 840 -10 {lab=qu}
C {nfet.sym} 700 20 0 0 {name=NUQ_NSET model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 720 20 0 1 {name=lu48 lab=vss}
N 720 50 720 65 {lab=qu_x}
N 720 65 720 80 {lab=qu_x}
C {lab_pin.sym} 720 65 0 1 {name=lu49 lab=qu_x}
C {nfet.sym} 700 110 0 0 {name=NUQ_NFB model=nmos_rvt l=20n nfin=5}
C {ground.sym} 720 140 0 0 {name=lu50 lab=vss}
C {lab_pin.sym} 720 110 0 1 {name=lu51 lab=vss}
C {lab_pin.sym} 680 110 0 0 {name=lu52 lab=qub}
C {nfet.sym} 820 20 0 0 {name=NUQ_NRST model=nmos_rvt l=20n nfin=5}
C {ground.sym} 840 50 0 0 {name=lu53 lab=vss}
C {lab_pin.sym} 840 20 0 1 {name=lu54 lab=vss}
C {lab_pin.sym} 800 20 0 0 {name=lu55 lab=rst}

N 840 -40 870 -40 {lab=qu}
N 870 -40 900 -40 {lab=qu}
C {lab_wire.sym} 870 -40 0 0 {name=lu56 lab=qu}
C {pfet.sym} 940 -100 2 1 {name=NUQB_P model=pmos_rvt l=20n nfin=6}
C {supply.sym} 960 -130 0 0 {name=lu57 lab=vdd}
C {lab_pin.sym} 960 -100 0 1 {name=lu58 lab=vdd}
C {nfet.sym} 940 20 0 0 {name=NUQB_N model=nmos_rvt l=20n nfin=6}
C {ground.sym} 960 50 0 0 {name=lu59 lab=vss}
C {lab_pin.sym} 960 20 0 1 {name=lu60 lab=vss}
T {6 fins: latch feedback
and true path} 900 80 0 0 0.2 0.2 {}
N 900 -100 900 -40 {lab=qu}
N 900 -40 900 20 {lab=qu}
N 900 -100 920 -100 {lab=qu}
N 900 20 920 20 {lab=qu}
N 960 -70 960 -40 {lab=qub}
N 960 -40 960 -10 {lab=qub}
N 960 -40 1000 -40 {lab=qub}
N 1000 -40 1040 -40 {lab=qub}
C {lab_wire.sym} 1000 -40 0 0 {name=lu61 lab=qub}

T {8 fins: 3 fF of
pump switch gate} 1140 -200 0 0 0.2 0.2 {}
C {pfet.sym} 1080 -100 2 1 {name=NUOUT_P model=pmos_rvt l=20n nfin=8}
C {supply.sym} 1100 -130 0 0 {name=lu62 lab=vdd}
C {lab_pin.sym} 1100 -100 0 1 {name=lu63 lab=vdd}
C {nfet.sym} 1080 20 0 0 {name=NUOUT_N model=nmos_rvt l=20n nfin=8}
C {ground.sym} 1100 50 0 0 {name=lu64 lab=vss}
C {lab_pin.sym} 1100 20 0 1 {name=lu65 lab=vss}
N 1040 -100 1040 -40 {lab=qub}
N 1040 -40 1040 20 {lab=qub}
N 1040 -100 1060 -100 {lab=qub}
N 1040 20 1060 20 {lab=qub}
N 1100 -70 1100 -40 {lab=up}
N 1100 -40 1100 -10 {lab=up}
N 1100 -40 1360 -40 {lab=up}

T {3 fins, always on: pass gate
delay equals one inverter} 900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 300 0 0 {name=lu66 lab=qu}
N 1000 300 1040 300 {lab=qu}
N 1040 240 1040 300 {lab=qu}
N 1040 300 1040 360 {lab=qu}
N 1040 240 1070 240 {lab=qu}
N 1040 360 1070 360 {lab=qu}
C {nfet.sym} 1100 220 1 0 {name=NUPASS_N model=nmos_rvt l=20n nfin=3}
N 1100 200 1100 180 {lab=vdd}
C {lab_pin.sym} 1100 180 0 1 {name=lu67 lab=vdd}
N 1100 240 1100 280 {lab=vss}
C {lab_pin.sym} 1100 280 0 1 {name=lu68 lab=vss}
C {pfet.sym} 1100 380 1 1 {name=NUPASS_P model=pmos_rvt l=20n nfin=3}
N 1100 400 1100 420 {lab=vss}
C {lab_pin.sym} 1100 420 0 1 {name=lu69 lab=vss}
N 1100 360 1100 320 {lab=vdd}
C {lab_pin.sym} 1100 320 0 1 {name=lu70 lab=vdd}
N 1130 240 1160 240 {lab=qu_t}
N 1160 240 1160 300 {lab=qu_t}
N 1160 300 1160 360 {lab=qu_t}
N 1130 360 1160 360 {lab=qu_t}
N 1160 300 1190 300 {lab=qu_t}
N 1190 300 1220 300 {lab=qu_t}
C {lab_wire.sym} 1190 300 0 0 {name=lu71 lab=qu_t}
C {pfet.sym} 1260 240 2 1 {name=NUOUTB_P model=pmos_rvt l=20n nfin=8}
C {supply.sym} 1280 210 0 0 {name=lu72 lab=vdd}
C {lab_pin.sym} 1280 240 0 1 {name=lu73 lab=vdd}
C {nfet.sym} 1260 360 0 0 {name=NUOUTB_N model=nmos_rvt l=20n nfin=8}
C {ground.sym} 1280 390 0 0 {name=lu74 lab=vss}
C {lab_pin.sym} 1280 360 0 1 {name=lu75 lab=vss}
T {8 fins: same as
the true output} 1320 170 0 0 0.2 0.2 {}
N 1220 240 1220 300 {lab=qu_t}
N 1220 300 1220 360 {lab=qu_t}
N 1220 240 1240 240 {lab=qu_t}
N 1220 360 1240 360 {lab=qu_t}
N 1280 270 1280 300 {lab=upb}
N 1280 300 1280 330 {lab=upb}
N 1280 300 1360 300 {lab=upb}

T {-- fb flip-flop ---------} -200 440 0 0 0.3 0.3 {}
N -200 720 -120 720 {lab=fb}
C {lab_pin.sym} -120 720 0 1 {name=ld1 lab=fb}

T {arming latch, 2 fins each:
arms while fb is low} -80 470 0 0 0.2 0.2 {}
C {pfet.sym} -60 560 2 1 {name=NDARM_PIN model=pmos_rvt l=20n nfin=2}
C {supply.sym} -40 530 0 0 {name=ld2 lab=vdd}
C {lab_pin.sym} -40 560 0 1 {name=ld3 lab=vdd}
C {lab_pin.sym} -80 560 0 0 {name=ld4 lab=fb}
C {pfet.sym} 100 560 2 1 {name=NDARM_PFB model=pmos_rvt l=20n nfin=2}
C {supply.sym} 120 530 0 0 {name=ld5 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=ld6 lab=vdd}
C {lab_pin.sym} 80 560 0 0 {name=ld7 lab=armdb}
N -40 590 -40 610 {lab=armd_y}
N 120 590 120 610 {lab=armd_y}
N -40 610 20 610 {lab=armd_y}
N 20 610 120 610 {lab=armd_y}
N 20 610 20 630 {lab=armd_y}
C {lab_pin.sym} -40 610 0 0 {name=ld8 lab=armd_y}
C {pfet.sym} 0 660 2 1 {name=NDARM_PRST model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 660 0 1 {name=ld9 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=ld10 lab=rst}
T {reset cuts
the pull-up} -130 670 0 0 0.2 0.2 {}
N 20 690 20 720 {lab=armd}
N 20 720 20 750 {lab=armd}
N 20 720 80 720 {lab=armd}
N 80 720 160 720 {lab=armd}
N 160 720 160 750 {lab=armd}
C {lab_wire.sym} 80 720 0 0 {name=ld20 lab=armd}
C {nfet.sym} 0 780 0 0 {name=NDARM_NIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 780 0 1 {name=ld11 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=ld12 lab=fb}
N 20 810 20 825 {lab=armd_x}
N 20 825 20 840 {lab=armd_x}
C {lab_pin.sym} 20 825 0 1 {name=ld13 lab=armd_x}
C {nfet.sym} 0 870 0 0 {name=NDARM_NFB model=nmos_rvt l=20n nfin=2}
C {ground.sym} 20 900 0 0 {name=ld14 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=ld15 lab=vss}
C {lab_pin.sym} -20 870 0 0 {name=ld16 lab=armdb}
C {nfet.sym} 140 780 0 0 {name=NDARM_NRST model=nmos_rvt l=20n nfin=2}
C {ground.sym} 160 810 0 0 {name=ld17 lab=vss}
C {lab_pin.sym} 160 780 0 1 {name=ld18 lab=vss}
C {lab_pin.sym} 120 780 0 0 {name=ld19 lab=rst}
T {minimum latch
feedback} 40 910 0 0 0.2 0.2 {}

N 160 720 200 720 {lab=armd}
C {pfet.sym} 240 660 2 1 {name=NDARMB_P model=pmos_rvt l=20n nfin=2}
C {supply.sym} 260 630 0 0 {name=ld21 lab=vdd}
C {lab_pin.sym} 260 660 0 1 {name=ld22 lab=vdd}
C {nfet.sym} 240 780 0 0 {name=NDARMB_N model=nmos_rvt l=20n nfin=2}
C {ground.sym} 260 810 0 0 {name=ld23 lab=vss}
C {lab_pin.sym} 260 780 0 1 {name=ld24 lab=vss}
N 200 660 200 720 {lab=armd}
N 200 720 200 780 {lab=armd}
N 200 660 220 660 {lab=armd}
N 200 780 220 780 {lab=armd}
N 260 690 260 720 {lab=armdb}
N 260 720 260 750 {lab=armdb}
N 260 720 320 720 {lab=armdb}
C {lab_pin.sym} 320 720 0 1 {name=ld25 lab=armdb}

T {set nand, 2 fins each:
sets on the rising fb edge} 360 470 0 0 0.2 0.2 {}
C {pfet.sym} 400 660 2 1 {name=NDSET_PIN model=pmos_rvt l=20n nfin=2}
C {supply.sym} 420 630 0 0 {name=ld26 lab=vdd}
C {lab_pin.sym} 420 660 0 1 {name=ld27 lab=vdd}
C {lab_pin.sym} 380 660 0 0 {name=ld28 lab=fb}
C {pfet.sym} 560 660 2 1 {name=NDSET_PARM model=pmos_rvt l=20n nfin=2}
C {supply.sym} 580 630 0 0 {name=ld29 lab=vdd}
C {lab_pin.sym} 580 660 0 1 {name=ld30 lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=ld31 lab=armd}
N 420 690 420 720 {lab=setdb}
N 580 690 580 720 {lab=setdb}
N 420 720 500 720 {lab=setdb}
N 500 720 580 720 {lab=setdb}
C {lab_wire.sym} 500 720 0 0 {name=ld38 lab=setdb}
N 420 720 420 750 {lab=setdb}
C {nfet.sym} 400 780 0 0 {name=NDSET_NIN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 780 0 1 {name=ld32 lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=ld33 lab=fb}
N 420 810 420 825 {lab=setdb_x}
N 420 825 420 840 {lab=setdb_x}
C {lab_pin.sym} 420 825 0 1 {name=ld34 lab=setdb_x}
C {nfet.sym} 400 870 0 0 {name=NDSET_NARM model=nmos_rvt l=20n nfin=2}
C {ground.sym} 420 900 0 0 {name=ld35 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=ld36 lab=vss}
C {lab_pin.sym} 380 870 0 0 {name=ld37 lab=armd}
N 580 720 600 720 {lab=setdb}

T {output latch, 5 fins each:
drives both output paths} 620 470 0 0 0.2 0.2 {}
C {pfet.sym} 640 560 2 1 {name=NDQ_PSET model=pmos_rvt l=20n nfin=5}
C {supply.sym} 660 530 0 0 {name=ld39 lab=vdd}
C {lab_pin.sym} 660 560 0 1 {name=ld40 lab=vdd}
C {lab_pin.sym} 620 560 0 0 {name=ld41 lab=setdb}
C {pfet.sym} 800 560 2 1 {name=NDQ_PFB model=pmos_rvt l=20n nfin=5}
C {supply.sym} 820 530 0 0 {name=ld42 lab=vdd}
C {lab_pin.sym} 820 560 0 1 {name=ld43 lab=vdd}
C {lab_pin.sym} 780 560 0 0 {name=ld44 lab=qdb}
N 660 590 660 610 {lab=qd_y}
N 820 590 820 610 {lab=qd_y}
N 660 610 720 610 {lab=qd_y}
N 720 610 820 610 {lab=qd_y}
N 720 610 720 630 {lab=qd_y}
C {lab_pin.sym} 660 610 0 0 {name=ld45 lab=qd_y}
C {pfet.sym} 700 660 2 1 {name=NDQ_PRST model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 720 660 0 1 {name=ld46 lab=vdd}
C {lab_pin.sym} 680 660 0 0 {name=ld47 lab=rst}
N 600 720 600 780 {lab=setdb}
N 600 780 680 780 {lab=setdb}
N 720 690 720 720 {lab=qd}
N 720 720 720 750 {lab=qd}
N 720 720 840 720 {lab=qd}
N 840 720 840 750 {lab=qd}
C {nfet.sym} 700 780 0 0 {name=NDQ_NSET model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 720 780 0 1 {name=ld48 lab=vss}
N 720 810 720 825 {lab=qd_x}
N 720 825 720 840 {lab=qd_x}
C {lab_pin.sym} 720 825 0 1 {name=ld49 lab=qd_x}
C {nfet.sym} 700 870 0 0 {name=NDQ_NFB model=nmos_rvt l=20n nfin=5}
C {ground.sym} 720 900 0 0 {name=ld50 lab=vss}
C {lab_pin.sym} 720 870 0 1 {name=ld51 lab=vss}
C {lab_pin.sym} 680 870 0 0 {name=ld52 lab=qdb}
C {nfet.sym} 820 780 0 0 {name=NDQ_NRST model=nmos_rvt l=20n nfin=5}
C {ground.sym} 840 810 0 0 {name=ld53 lab=vss}
C {lab_pin.sym} 840 780 0 1 {name=ld54 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=ld55 lab=rst}

N 840 720 870 720 {lab=qd}
N 870 720 900 720 {lab=qd}
C {lab_wire.sym} 870 720 0 0 {name=ld56 lab=qd}
C {pfet.sym} 940 660 2 1 {name=NDQB_P model=pmos_rvt l=20n nfin=6}
C {supply.sym} 960 630 0 0 {name=ld57 lab=vdd}
C {lab_pin.sym} 960 660 0 1 {name=ld58 lab=vdd}
C {nfet.sym} 940 780 0 0 {name=NDQB_N model=nmos_rvt l=20n nfin=6}
C {ground.sym} 960 810 0 0 {name=ld59 lab=vss}
C {lab_pin.sym} 960 780 0 1 {name=ld60 lab=vss}
T {6 fins: latch feedback
and true path} 900 840 0 0 0.2 0.2 {}
N 900 660 900 720 {lab=qd}
N 900 720 900 780 {lab=qd}
N 900 660 920 660 {lab=qd}
N 900 780 920 780 {lab=qd}
N 960 690 960 720 {lab=qdb}
N 960 720 960 750 {lab=qdb}
N 960 720 1000 720 {lab=qdb}
N 1000 720 1040 720 {lab=qdb}
C {lab_wire.sym} 1000 720 0 0 {name=ld61 lab=qdb}

T {8 fins: 3 fF of
pump switch gate} 1140 560 0 0 0.2 0.2 {}
C {pfet.sym} 1080 660 2 1 {name=NDOUT_P model=pmos_rvt l=20n nfin=8}
C {supply.sym} 1100 630 0 0 {name=ld62 lab=vdd}
C {lab_pin.sym} 1100 660 0 1 {name=ld63 lab=vdd}
C {nfet.sym} 1080 780 0 0 {name=NDOUT_N model=nmos_rvt l=20n nfin=8}
C {ground.sym} 1100 810 0 0 {name=ld64 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=ld65 lab=vss}
N 1040 660 1040 720 {lab=qdb}
N 1040 720 1040 780 {lab=qdb}
N 1040 660 1060 660 {lab=qdb}
N 1040 780 1060 780 {lab=qdb}
N 1100 690 1100 720 {lab=dn}
N 1100 720 1100 750 {lab=dn}
N 1100 720 1360 720 {lab=dn}

T {3 fins, always on: pass gate
delay equals one inverter} 900 910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1060 0 0 {name=ld66 lab=qd}
N 1000 1060 1040 1060 {lab=qd}
N 1040 1000 1040 1060 {lab=qd}
N 1040 1060 1040 1120 {lab=qd}
N 1040 1000 1070 1000 {lab=qd}
N 1040 1120 1070 1120 {lab=qd}
C {nfet.sym} 1100 980 1 0 {name=NDPASS_N model=nmos_rvt l=20n nfin=3}
N 1100 960 1100 940 {lab=vdd}
C {lab_pin.sym} 1100 940 0 1 {name=ld67 lab=vdd}
N 1100 1000 1100 1040 {lab=vss}
C {lab_pin.sym} 1100 1040 0 1 {name=ld68 lab=vss}
C {pfet.sym} 1100 1140 1 1 {name=NDPASS_P model=pmos_rvt l=20n nfin=3}
N 1100 1160 1100 1180 {lab=vss}
C {lab_pin.sym} 1100 1180 0 1 {name=ld69 lab=vss}
N 1100 1120 1100 1080 {lab=vdd}
C {lab_pin.sym} 1100 1080 0 1 {name=ld70 lab=vdd}
N 1130 1000 1160 1000 {lab=qd_t}
N 1160 1000 1160 1060 {lab=qd_t}
N 1160 1060 1160 1120 {lab=qd_t}
N 1130 1120 1160 1120 {lab=qd_t}
N 1160 1060 1190 1060 {lab=qd_t}
N 1190 1060 1220 1060 {lab=qd_t}
C {lab_wire.sym} 1190 1060 0 0 {name=ld71 lab=qd_t}
C {pfet.sym} 1260 1000 2 1 {name=NDOUTB_P model=pmos_rvt l=20n nfin=8}
C {supply.sym} 1280 970 0 0 {name=ld72 lab=vdd}
C {lab_pin.sym} 1280 1000 0 1 {name=ld73 lab=vdd}
C {nfet.sym} 1260 1120 0 0 {name=NDOUTB_N model=nmos_rvt l=20n nfin=8}
C {ground.sym} 1280 1150 0 0 {name=ld74 lab=vss}
C {lab_pin.sym} 1280 1120 0 1 {name=ld75 lab=vss}
T {8 fins: same as
the true output} 1320 930 0 0 0.2 0.2 {}
N 1220 1000 1220 1060 {lab=qd_t}
N 1220 1060 1220 1120 {lab=qd_t}
N 1220 1000 1240 1000 {lab=qd_t}
N 1220 1120 1240 1120 {lab=qd_t}
N 1280 1030 1280 1060 {lab=dnb}
N 1280 1060 1280 1090 {lab=dnb}
N 1280 1060 1360 1060 {lab=dnb}

T {-- reset with delay ---------} -200 1340 0 0 0.3 0.3 {}
N -200 1700 -120 1700 {lab=en}
C {lab_pin.sym} -120 1700 0 1 {name=lr1 lab=en}

T {2 fins each:
both outputs high} -40 1370 0 0 0.2 0.2 {}
C {pfet.sym} 0 1460 2 1 {name=NRBOTH_PU model=pmos_rvt l=20n nfin=2}
C {supply.sym} 20 1430 0 0 {name=lr2 lab=vdd}
C {lab_pin.sym} 20 1460 0 1 {name=lr3 lab=vdd}
C {lab_pin.sym} -20 1460 0 0 {name=lr4 lab=qu}
C {pfet.sym} 160 1460 2 1 {name=NRBOTH_PD model=pmos_rvt l=20n nfin=2}
C {supply.sym} 180 1430 0 0 {name=lr5 lab=vdd}
C {lab_pin.sym} 180 1460 0 1 {name=lr6 lab=vdd}
C {lab_pin.sym} 140 1460 0 0 {name=lr7 lab=qd}
N 20 1490 20 1520 {lab=bothb}
N 180 1490 180 1520 {lab=bothb}
N 20 1520 100 1520 {lab=bothb}
N 100 1520 180 1520 {lab=bothb}
C {lab_wire.sym} 100 1520 0 0 {name=lr14 lab=bothb}
N 20 1520 20 1550 {lab=bothb}
C {nfet.sym} 0 1580 0 0 {name=NRBOTH_NU model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1580 0 1 {name=lr8 lab=vss}
C {lab_pin.sym} -20 1580 0 0 {name=lr9 lab=qu}
N 20 1610 20 1625 {lab=bothb_x}
N 20 1625 20 1640 {lab=bothb_x}
C {lab_pin.sym} 20 1625 0 1 {name=lr10 lab=bothb_x}
C {nfet.sym} 0 1670 0 0 {name=NRBOTH_ND model=nmos_rvt l=20n nfin=2}
C {ground.sym} 20 1700 0 0 {name=lr11 lab=vss}
C {lab_pin.sym} 20 1670 0 1 {name=lr12 lab=vss}
C {lab_pin.sym} -20 1670 0 0 {name=lr13 lab=qd}
N 180 1520 280 1520 {lab=bothb}

T {1 fin each, l=20n:
reset delay} 300 1370 0 0 0.2 0.2 {}
C {pfet.sym} 320 1460 2 1 {name=NRLATE_P model=pmos_rvt l=20n nfin=1}
C {supply.sym} 340 1430 0 0 {name=lr15 lab=vdd}
C {lab_pin.sym} 340 1460 0 1 {name=lr16 lab=vdd}
C {nfet.sym} 320 1580 0 0 {name=NRLATE_N model=nmos_rvt l=20n nfin=1}
C {ground.sym} 340 1610 0 0 {name=lr17 lab=vss}
C {lab_pin.sym} 340 1580 0 1 {name=lr18 lab=vss}
N 280 1460 280 1520 {lab=bothb}
N 280 1520 280 1580 {lab=bothb}
N 280 1460 300 1460 {lab=bothb}
N 280 1580 300 1580 {lab=bothb}
N 340 1490 340 1520 {lab=late}
N 340 1520 340 1550 {lab=late}
N 340 1520 390 1520 {lab=late}
N 390 1520 440 1520 {lab=late}
C {lab_wire.sym} 390 1520 0 0 {name=lr19 lab=late}
C {pfet.sym} 480 1460 2 1 {name=NRLATEB_P model=pmos_rvt l=20n nfin=1}
C {supply.sym} 500 1430 0 0 {name=lr20 lab=vdd}
C {lab_pin.sym} 500 1460 0 1 {name=lr21 lab=vdd}
C {nfet.sym} 480 1580 0 0 {name=NRLATEB_N model=nmos_rvt l=20n nfin=1}
C {ground.sym} 500 1610 0 0 {name=lr22 lab=vss}
C {lab_pin.sym} 500 1580 0 1 {name=lr23 lab=vss}
N 440 1460 440 1520 {lab=late}
N 440 1520 440 1580 {lab=late}
N 440 1460 460 1460 {lab=late}
N 440 1580 460 1580 {lab=late}
N 500 1490 500 1520 {lab=lateb}
N 500 1520 500 1550 {lab=lateb}
N 500 1520 560 1520 {lab=lateb}
C {lab_pin.sym} 560 1520 0 1 {name=lr24 lab=lateb}

T {3 fins each:
drives both flip-flops} 620 1370 0 0 0.2 0.2 {}
C {pfet.sym} 640 1460 2 1 {name=NRST_PEN model=pmos_rvt l=20n nfin=3}
C {supply.sym} 660 1430 0 0 {name=lr25 lab=vdd}
C {lab_pin.sym} 660 1460 0 1 {name=lr26 lab=vdd}
C {lab_pin.sym} 620 1460 0 0 {name=lr27 lab=en}
C {pfet.sym} 800 1460 2 1 {name=NRST_PLATE model=pmos_rvt l=20n nfin=3}
C {supply.sym} 820 1430 0 0 {name=lr28 lab=vdd}
C {lab_pin.sym} 820 1460 0 1 {name=lr29 lab=vdd}
C {lab_pin.sym} 780 1460 0 0 {name=lr30 lab=lateb}
N 660 1490 660 1520 {lab=rst}
N 820 1490 820 1520 {lab=rst}
N 660 1520 820 1520 {lab=rst}
N 660 1520 660 1550 {lab=rst}
C {nfet.sym} 640 1580 0 0 {name=NRST_NEN model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 660 1580 0 1 {name=lr31 lab=vss}
C {lab_pin.sym} 620 1580 0 0 {name=lr32 lab=en}
N 660 1610 660 1625 {lab=rst_x}
N 660 1625 660 1640 {lab=rst_x}
C {lab_pin.sym} 660 1625 0 1 {name=lr33 lab=rst_x}
C {nfet.sym} 640 1670 0 0 {name=NRST_NLATE model=nmos_rvt l=20n nfin=3}
C {ground.sym} 660 1700 0 0 {name=lr34 lab=vss}
C {lab_pin.sym} 660 1670 0 1 {name=lr35 lab=vss}
C {lab_pin.sym} 620 1670 0 0 {name=lr36 lab=lateb}
N 820 1520 900 1520 {lab=rst}
C {lab_pin.sym} 900 1520 0 1 {name=lr37 lab=rst}

T {-- wire loads ---------} 1000 1400 0 0 0.3 0.3 {}
C {wire.sym} 1020 1460 0 0 {name=CWARMU_Y}
C {lab_pin.sym} 1020 1460 0 0 {name=w1 lab=armu_y}
C {wire.sym} 1120 1460 0 0 {name=CWARMUB}
C {lab_pin.sym} 1120 1460 0 0 {name=w2 lab=armub}
C {wire.sym} 1220 1460 0 0 {name=CWARMU}
C {lab_pin.sym} 1220 1460 0 0 {name=w3 lab=armu}
C {wire.sym} 1320 1460 0 0 {name=CWARMU_X}
C {lab_pin.sym} 1320 1460 0 0 {name=w4 lab=armu_x}
C {wire.sym} 1420 1460 0 0 {name=CWSETUB}
C {lab_pin.sym} 1420 1460 0 0 {name=w5 lab=setub}
C {wire.sym} 1520 1460 0 0 {name=CWSETUB_X}
C {lab_pin.sym} 1520 1460 0 0 {name=w6 lab=setub_x}
C {wire.sym} 1020 1520 0 0 {name=CWQU_Y}
C {lab_pin.sym} 1020 1520 0 0 {name=w7 lab=qu_y}
C {wire.sym} 1120 1520 0 0 {name=CWQUB}
C {lab_pin.sym} 1120 1520 0 0 {name=w8 lab=qub}
C {wire.sym} 1220 1520 0 0 {name=CWQU}
C {lab_pin.sym} 1220 1520 0 0 {name=w9 lab=qu}
C {wire.sym} 1320 1520 0 0 {name=CWQU_X}
C {lab_pin.sym} 1320 1520 0 0 {name=w10 lab=qu_x}
C {wire.sym} 1420 1520 0 0 {name=CWQU_T}
C {lab_pin.sym} 1420 1520 0 0 {name=w11 lab=qu_t}
C {wire.sym} 1020 1580 0 0 {name=CWARMD_Y}
C {lab_pin.sym} 1020 1580 0 0 {name=w12 lab=armd_y}
C {wire.sym} 1120 1580 0 0 {name=CWARMDB}
C {lab_pin.sym} 1120 1580 0 0 {name=w13 lab=armdb}
C {wire.sym} 1220 1580 0 0 {name=CWARMD}
C {lab_pin.sym} 1220 1580 0 0 {name=w14 lab=armd}
C {wire.sym} 1320 1580 0 0 {name=CWARMD_X}
C {lab_pin.sym} 1320 1580 0 0 {name=w15 lab=armd_x}
C {wire.sym} 1420 1580 0 0 {name=CWSETDB}
C {lab_pin.sym} 1420 1580 0 0 {name=w16 lab=setdb}
C {wire.sym} 1520 1580 0 0 {name=CWSETDB_X}
C {lab_pin.sym} 1520 1580 0 0 {name=w17 lab=setdb_x}
C {wire.sym} 1020 1640 0 0 {name=CWQD_Y}
C {lab_pin.sym} 1020 1640 0 0 {name=w18 lab=qd_y}
C {wire.sym} 1120 1640 0 0 {name=CWQDB}
C {lab_pin.sym} 1120 1640 0 0 {name=w19 lab=qdb}
C {wire.sym} 1220 1640 0 0 {name=CWQD}
C {lab_pin.sym} 1220 1640 0 0 {name=w20 lab=qd}
C {wire.sym} 1320 1640 0 0 {name=CWQD_X}
C {lab_pin.sym} 1320 1640 0 0 {name=w21 lab=qd_x}
C {wire.sym} 1420 1640 0 0 {name=CWQD_T}
C {lab_pin.sym} 1420 1640 0 0 {name=w22 lab=qd_t}
C {wire.sym} 1020 1700 0 0 {name=CWBOTHB}
C {lab_pin.sym} 1020 1700 0 0 {name=w23 lab=bothb}
C {wire.sym} 1120 1700 0 0 {name=CWBOTHB_X}
C {lab_pin.sym} 1120 1700 0 0 {name=w24 lab=bothb_x}
C {wire.sym} 1220 1700 0 0 {name=CWLATE}
C {lab_pin.sym} 1220 1700 0 0 {name=w25 lab=late}
C {wire.sym} 1320 1700 0 0 {name=CWLATEB}
C {lab_pin.sym} 1320 1700 0 0 {name=w26 lab=lateb}
C {wire.sym} 1420 1700 0 0 {name=CWRST}
C {lab_pin.sym} 1420 1700 0 0 {name=w27 lab=rst}
C {wire.sym} 1520 1700 0 0 {name=CWRST_X}
C {lab_pin.sym} 1520 1700 0 0 {name=w28 lab=rst_x}
