v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch   Fanout-4 clock output buffer} 0 -500 0 0 0.4 0.4 {}
T {Written by tools/draw/osc.py and edited there} 0 -465 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -250 0 0 {name=N1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=b1}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=vdd}
T {4+4 fins: light load on the ring node p1} 60 -260 0 0 0.2 0.2 {}
C {nfet.sym} 0 -150 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=b1}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vss}
C {pfet.sym} 300 -250 0 0 {name=N3 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 320 -280 0 0 {name=l9 lab=b2}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 320 -220 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -250 0 0 {name=l12 lab=vdd}
T {16+16 fins: fanout 4} 360 -260 0 0 0.2 0.2 {}
C {nfet.sym} 300 -150 0 0 {name=N4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 320 -180 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 320 -120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l16 lab=vss}
C {pfet.sym} 600 -250 0 0 {name=N5 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 620 -280 0 0 {name=l17 lab=out}
C {lab_pin.sym} 580 -250 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 620 -220 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -250 0 0 {name=l20 lab=vdd}
T {64+64 fins: fanout 4 into 20 fF} 660 -260 0 0 0.2 0.2 {}
C {nfet.sym} 600 -150 0 0 {name=N6 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=out}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=vss}
C {wire.sym} 0 -50 0 0 {name=CW1}
C {lab_pin.sym} 0 -50 0 0 {name=l25 lab=b1}
C {wire.sym} 300 -50 0 0 {name=CW2}
C {lab_pin.sym} 300 -50 0 0 {name=l26 lab=b2}
