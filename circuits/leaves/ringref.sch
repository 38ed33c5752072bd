v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ringref.sch   Threshold-difference reference for the ring regulator
------------------------------------------------------------} -980 -440 0 0 0.4 0.4 {}
C {iopin.sym} -960 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -960 -290 0 0 {name=p2 lab=vss}
C {opin.sym} 800 -320 0 0 {name=p3 lab=vrref}

T {-- feeds ---------} -760 -300 0 0 0.3 0.3 {}
C {res.sym} -700 -160 0 0 {name=RA value=24k}
C {lab_pin.sym} -700 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -700 -130 0 0 {name=l2 lab=g1}
C {res.sym} -600 -160 0 0 {name=RC value=50k}
C {lab_pin.sym} -600 -190 0 0 {name=l3 lab=g1}
C {lab_pin.sym} -600 -130 0 0 {name=l4 lab=vss}
T {RA and RC feed g1 from a Thevenin source near
vdd - g2, so the two cell currents follow vdd
alike and the lower cell's density ratio holds} -760 -100 0 0 0.2 0.2 {}
C {res.sym} -400 -160 0 0 {name=RB value=24k}
C {lab_pin.sym} -400 -190 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -400 -130 0 0 {name=l6 lab=g2}
T {about 8 uA at tt} -380 -160 0 0 0.2 0.2 {}

T {-- lower cell, sram - slvt ---------} -760 20 0 0 0.3 0.3 {}
C {nfet.sym} -680 140 0 0 {name=NLOW1[64..1] model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} -700 140 0 0 {name=l7 lab=g1}
C {lab_pin.sym} -660 110 0 1 {name=l8 lab=x1}
C {lab_pin.sym} -660 170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -660 140 0 1 {name=l10 lab=vss}
T {64 units of 2 fins: carries both cell
currents at the density of NUP1} -760 190 0 0 0.2 0.2 {}
C {nfet.sym} -480 80 0 0 {name=NUP1[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -500 80 0 0 {name=l11 lab=g1}
C {lab_pin.sym} -460 50 0 1 {name=l12 lab=g1}
C {lab_pin.sym} -460 110 0 1 {name=l13 lab=x1}
C {lab_pin.sym} -460 80 0 1 {name=l14 lab=vss}
T {64 units: about 0.12 uA a fin,
x1 sits one sram - slvt step up} -500 130 0 0 0.2 0.2 {}

T {-- upper cell, rvt - slvt ---------} -160 20 0 0 0.3 0.3 {}
C {nfet.sym} -80 140 0 0 {name=NLOW2[64..1] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -100 140 0 0 {name=l15 lab=g2}
C {lab_pin.sym} -60 110 0 1 {name=l16 lab=vrref}
C {lab_pin.sym} -60 170 0 1 {name=l17 lab=x1}
C {lab_pin.sym} -60 140 0 1 {name=l18 lab=vss}
T {rvt, not sram: g2 sits at vrref plus
a slvt Vgs and must clear vdd at ss -40 C} -160 190 0 0 0.2 0.2 {}
C {nfet.sym} 120 80 0 0 {name=NUP2[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 100 80 0 0 {name=l19 lab=g2}
C {lab_pin.sym} 140 50 0 1 {name=l20 lab=g2}
C {lab_pin.sym} 140 110 0 1 {name=l21 lab=vrref}
C {lab_pin.sym} 140 80 0 1 {name=l22 lab=vss}
T {64 units in each group: the offsets
of the four groups add to vrref} 100 130 0 0 0.2 0.2 {}

T {-- wire loads ---------} 300 300 0 0 0.3 0.3 {}
C {wire.sym} 320 360 0 0 {name=CWG1}
C {lab_pin.sym} 320 360 0 0 {name=w1 lab=g1}
C {wire.sym} 420 360 0 0 {name=CWG2}
C {lab_pin.sym} 420 360 0 0 {name=w2 lab=g2}
C {wire.sym} 520 360 0 0 {name=CWX1}
C {lab_pin.sym} 520 360 0 0 {name=w3 lab=x1}
