v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ringreg.sch   Linear regulator for the ring supply
------------------------------------------------------------} -980 -440 0 0 0.4 0.4 {}
C {iopin.sym} -960 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -960 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -960 -260 0 0 {name=p3 lab=vrref}
C {iopin.sym} 800 -320 0 0 {name=p4 lab=vddr}

T {-- tail bias ---------} -760 -300 0 0 0.3 0.3 {}
C {res.sym} -700 -160 0 0 {name=RBIAS value=30k}
C {lab_pin.sym} -700 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -700 -130 0 0 {name=l2 lab=nbias}
C {nfet.sym} -620 -40 0 0 {name=NBIAS model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -640 -40 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -600 -70 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} -600 -10 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -600 -40 0 1 {name=l6 lab=vss}
C {nfet.sym} -480 -40 0 0 {name=NTAIL[4..1] model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -500 -40 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} -460 -70 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -460 -10 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -460 -40 0 1 {name=l10 lab=vss}
T {1:4 of about 12 uA at tt} -500 10 0 0 0.2 0.2 {}

T {-- error amplifier ---------} -160 -300 0 0 0.3 0.3 {}
C {nfet.sym} -100 -40 0 0 {name=NINA[16..1] model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -120 -40 0 0 {name=l11 lab=vfb}
C {lab_pin.sym} -80 -70 0 1 {name=l12 lab=pd}
C {lab_pin.sym} -80 -10 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -80 -40 0 1 {name=l14 lab=vss}
C {nfet.sym} 100 -40 0 0 {name=NINB[16..1] model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 80 -40 0 0 {name=l15 lab=vrref}
C {lab_pin.sym} 120 -70 0 1 {name=l16 lab=gate}
C {lab_pin.sym} 120 -10 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 120 -40 0 1 {name=l18 lab=vss}
T {slvt pair at a vrref near 0.34 V:
the tail keeps its drain voltage} -140 10 0 0 0.2 0.2 {}
C {pfet.sym} -100 -180 0 0 {name=NLDA[8..1] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -120 -180 0 0 {name=l19 lab=pd}
C {lab_pin.sym} -80 -210 0 1 {name=l20 lab=pd}
C {lab_pin.sym} -80 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -80 -180 0 1 {name=l22 lab=vdd}
C {pfet.sym} 100 -180 0 0 {name=NLDB[8..1] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 80 -180 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 120 -210 0 1 {name=l24 lab=gate}
C {lab_pin.sym} 120 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -180 0 1 {name=l26 lab=vdd}
T {mirror load on vdd, so the pass
gate follows vdd at high frequency} -140 -260 0 0 0.2 0.2 {}

T {-- pass device ---------} 340 -300 0 0 0.3 0.3 {}
C {pfet.sym} 400 -180 0 0 {name=NPASS model=pmos_slvt l=20n nfin=1024}
C {lab_pin.sym} 380 -180 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 420 -210 0 1 {name=l28 lab=vddr}
C {lab_pin.sym} 420 -150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 -180 0 1 {name=l30 lab=vdd}
T {3 mA at 0.1 V across it at ss 125 C;
more fins lower the gate pole} 440 -180 0 0 0.2 0.2 {}

T {-- feedback and decoupling ---------} 340 -60 0 0 0.3 0.3 {}
C {res.sym} 400 40 0 0 {name=RTOP value=75k}
C {lab_pin.sym} 400 10 0 0 {name=l31 lab=vddr}
C {lab_pin.sym} 400 70 0 0 {name=l32 lab=vfb}
C {res.sym} 400 160 0 0 {name=RBOT value=120k}
C {lab_pin.sym} 400 130 0 0 {name=l33 lab=vfb}
C {lab_pin.sym} 400 190 0 0 {name=l34 lab=vss}
T {vddr is 1.625 vrref} 440 100 0 0 0.2 0.2 {}
C {cap.sym} 600 40 0 0 {name=COUT value=1n}
C {lab_pin.sym} 600 10 0 0 {name=l35 lab=vddr}
C {lab_pin.sym} 600 70 0 0 {name=l36 lab=vss}
T {sets the dominant pole and the
rejection at 250 MHz} 640 40 0 0 0.2 0.2 {}

T {-- wire loads ---------} 300 300 0 0 0.3 0.3 {}
C {wire.sym} 320 360 0 0 {name=CWNBIAS}
C {lab_pin.sym} 320 360 0 0 {name=w1 lab=nbias}
C {wire.sym} 420 360 0 0 {name=CWTAIL}
C {lab_pin.sym} 420 360 0 0 {name=w2 lab=tail}
C {wire.sym} 520 360 0 0 {name=CWPD}
C {lab_pin.sym} 520 360 0 0 {name=w3 lab=pd}
C {wire.sym} 620 360 0 0 {name=CWGATE}
C {lab_pin.sym} 620 360 0 0 {name=w4 lab=gate}
C {wire.sym} 720 360 0 0 {name=CWVFB}
C {lab_pin.sym} 720 360 0 0 {name=w5 lab=vfb}
