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
C {ipin.sym} -960 -250 0 0 {name=p3 lab=vrref}
C {iopin.sym} 800 -40 0 0 {name=p4 lab=vddr}

T {-- error amplifier ---------} -460 -300 0 0 0.3 0.3 {}
C {nfet.sym} -340 140 0 0 {name=NERRF[32..1] model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} -360 140 0 0 {name=l1 lab=vddr}
C {lab_pin.sym} -320 110 0 1 {name=l2 lab=diode}
C {lab_pin.sym} -320 170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -320 140 0 1 {name=l4 lab=vss}
T {32 units a side for the offsets.
sram: the tail sits low enough
for gate to reach 0.3 V at 3 mA} -440 190 0 0 0.2 0.2 {}
C {nfet.sym} -100 140 0 0 {name=NERRR[32..1] model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} -120 140 0 0 {name=l5 lab=vrref}
C {lab_pin.sym} -80 110 0 1 {name=l6 lab=gate}
C {lab_pin.sym} -80 170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -80 140 0 1 {name=l8 lab=vss}
C {pfet.sym} -340 -60 2 1 {name=NLOADD[16..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -360 -60 0 0 {name=l9 lab=diode}
C {lab_pin.sym} -320 -90 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -320 -30 0 1 {name=l12 lab=diode}
C {pfet.sym} -100 -60 2 1 {name=NLOADO[16..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -120 -60 0 0 {name=l13 lab=diode}
C {lab_pin.sym} -80 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -80 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -30 0 1 {name=l16 lab=gate}
T {mirror on vdd: gate follows
a supply step} -40 -120 0 0 0.2 0.2 {}

T {-- tail ---------} -980 -100 0 0 0.3 0.3 {}
C {res.sym} -900 -20 0 0 {name=RBIAS value=130k}
C {lab_pin.sym} -900 -50 0 0 {name=l17 lab=vrref}
C {lab_pin.sym} -900 10 0 0 {name=l18 lab=nbias}
C {nfet.sym} -880 80 0 0 {name=NBIAS[2..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -900 80 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} -860 50 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} -860 110 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -860 80 0 1 {name=l22 lab=vss}
C {nfet.sym} -700 80 0 0 {name=NTAIL[8..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -720 80 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} -680 50 0 1 {name=l24 lab=tail}
C {lab_pin.sym} -680 110 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -680 80 0 1 {name=l26 lab=vss}
T {8 units: about 8 uA} -720 130 0 0 0.2 0.2 {}

T {-- pass device and output ---------} 170 -300 0 0 0.3 0.3 {}
C {pfet.sym} 200 -100 2 1 {name=NPASS model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 180 -100 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 220 -130 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l30 lab=vddr}
T {768 fins: 3 mA at 0.1 V
across it, ss 125 C} 250 -130 0 0 0.2 0.2 {}
N 220 -40 800 -40 {lab=vddr}
C {cap.sym} 400 20 0 0 {name=CCOMP value=2p}
C {lab_pin.sym} 400 -10 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 400 50 0 0 {name=l32 lab=gate}
T {dominant pole at gate, to vdd
to keep the pass device's Vsg} 430 20 0 0 0.2 0.2 {}
C {cap.sym} 600 20 0 0 {name=COUT value=300p}
C {lab_pin.sym} 600 -10 0 0 {name=l33 lab=vddr}
C {lab_pin.sym} 600 50 0 0 {name=l34 lab=vss}
T {decoupling: sets the rejection
at the ring's reference tone} 630 20 0 0 0.2 0.2 {}

T {-- wire loads ---------} 300 300 0 0 0.3 0.3 {}
C {wire.sym} 320 360 0 0 {name=CWDIODE}
C {lab_pin.sym} 320 360 0 0 {name=w1 lab=diode}
C {wire.sym} 420 360 0 0 {name=CWGATE}
C {lab_pin.sym} 420 360 0 0 {name=w2 lab=gate}
C {wire.sym} 520 360 0 0 {name=CWTAIL}
C {lab_pin.sym} 520 360 0 0 {name=w3 lab=tail}
C {wire.sym} 620 360 0 0 {name=CWNBIAS}
C {lab_pin.sym} 620 360 0 0 {name=w4 lab=nbias}
