v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
inbuf.sch   Reference edge sharpener
------------------------------------------------------------} -600 -620 0 0 0.4 0.4 {}
T {Written by tools/draw/inbuf.py and edited there} -600 -530 0 0 0.2 0.2 {}
T {-- wire loads ----------------------------} -600 410 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {opin.sym} -600 -310 0 0 {name=p4 lab=out}
T {-- first inverter --------------------------} -40 -95 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the 1 kOhm source} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {2 fins: trip point near vdd/2} 530 -10 0 0 0.2 0.2 {}
T {-- second inverter -------------------------} -40 105 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=N3 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vdd}
T {3 fins: drives the pfd ref gates} 110 190 0 0 0.2 0.2 {}
C {nfet.sym} 420 200 0 0 {name=N4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 440 170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 400 200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 440 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l16 lab=vss}
T {3 fins: matches the pull-up} 530 190 0 0 0.2 0.2 {}
C {wire.sym} -600 460 0 0 {name=CW1}
C {lab_pin.sym} -600 460 0 0 {name=w1 lab=mid}
