v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch   Fanout-4 clock output buffer
------------------------------------------------------------} -280 -320 0 0 0.4 0.4 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=in}
C {opin.sym} 540 0 0 0 {name=p4 lab=out}
T {-- input stage ---------} -60 -200 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 2 1 {name=NPIN model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 0 60 0 0 {name=NNIN model=nmos_lvt l=20n nfin=5}
C {supply.sym} 20 -120 0 0 {name=l1 lab=vdd}
C {ground.sym} 20 120 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
N 20 -120 20 -90 {lab=vdd}
N 20 90 20 120 {lab=vss}
N -160 0 -40 0 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=b1}
N 20 0 20 30 {lab=b1}
N 20 0 80 0 {lab=b1}
N 80 0 140 0 {lab=b1}
C {lab_wire.sym} 80 0 0 0 {name=l5 lab=b1}
T {4+5 fins: light load
on the ring node p1} -140 -110 0 0 0.2 0.2 {}
T {lvt input pair: p1 swings to vddr
only, and the buffer must follow the ring
to band 0 at ss and 125 C (10.3 GHz);
5 NMOS fins put the threshold near vddr / 2} -140 110 0 0 0.2 0.2 {}
T {-- fanout 4 ---------} 120 -200 0 0 0.3 0.3 {}
C {pfet.sym} 180 -60 2 1 {name=NPMID model=pmos_rvt l=20n nfin=16}
C {nfet.sym} 180 60 0 0 {name=NNMID model=nmos_rvt l=20n nfin=16}
C {supply.sym} 200 -120 0 0 {name=l6 lab=vdd}
C {ground.sym} 200 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 200 60 0 1 {name=l9 lab=vss}
N 200 -120 200 -90 {lab=vdd}
N 200 90 200 120 {lab=vss}
N 140 -60 140 0 {lab=b1}
N 140 0 140 60 {lab=b1}
N 140 -60 160 -60 {lab=b1}
N 140 60 160 60 {lab=b1}
N 200 -30 200 0 {lab=b2}
N 200 0 200 30 {lab=b2}
N 200 0 260 0 {lab=b2}
N 260 0 320 0 {lab=b2}
C {lab_wire.sym} 260 0 0 0 {name=l10 lab=b2}
T {16+16 fins:
fanout 4} 240 -110 0 0 0.2 0.2 {}
T {-- output stage ---------} 300 -200 0 0 0.3 0.3 {}
C {pfet.sym} 360 -60 2 1 {name=NPOUT model=pmos_rvt l=20n nfin=64}
C {nfet.sym} 360 60 0 0 {name=NNOUT model=nmos_rvt l=20n nfin=64}
C {supply.sym} 380 -120 0 0 {name=l11 lab=vdd}
C {ground.sym} 380 120 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 380 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 60 0 1 {name=l14 lab=vss}
N 380 -120 380 -90 {lab=vdd}
N 380 90 380 120 {lab=vss}
N 320 -60 320 0 {lab=b2}
N 320 0 320 60 {lab=b2}
N 320 -60 340 -60 {lab=b2}
N 320 60 340 60 {lab=b2}
N 380 -30 380 0 {lab=out}
N 380 0 380 30 {lab=out}
N 380 0 540 0 {lab=out}
T {64+64 fins: fanout 4
into 20 fF} 420 -110 0 0 0.2 0.2 {}
T {-- wire loads ---------} -280 200 0 0 0.3 0.3 {}
C {wire.sym} -240 260 0 0 {name=CW1}
C {lab_pin.sym} -240 260 0 0 {name=w1 lab=b1}
C {wire.sym} -160 260 0 0 {name=CW2}
C {lab_pin.sym} -160 260 0 0 {name=w2 lab=b2}
