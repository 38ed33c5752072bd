v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
inbuf.sch   Reference edge sharpener
------------------------------------------------------------} -280 -320 0 0 0.4 0.4 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=in}
C {opin.sym} 360 0 0 0 {name=p4 lab=out}
T {-- sharpener ---------} -60 -200 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 2 1 {name=NPSHARP model=pmos_rvt l=20n nfin=2}
C {nfet.sym} 0 60 0 0 {name=NNSHARP model=nmos_rvt l=20n nfin=2}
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
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 80 0 {lab=mid}
N 80 0 140 0 {lab=mid}
C {lab_wire.sym} 80 0 0 0 {name=l9 lab=mid}
T {2 fins: light load on
the 1 kOhm source} -140 -110 0 0 0.2 0.2 {}
T {2 fins: trip point
near vdd/2} -140 90 0 0 0.2 0.2 {}
T {-- driver ---------} 120 -200 0 0 0.3 0.3 {}
C {pfet.sym} 180 -60 2 1 {name=NPDRIVE model=pmos_rvt l=20n nfin=3}
C {nfet.sym} 180 60 0 0 {name=NNDRIVE model=nmos_rvt l=20n nfin=3}
C {supply.sym} 200 -120 0 0 {name=l5 lab=vdd}
C {ground.sym} 200 120 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 200 60 0 1 {name=l8 lab=vss}
N 200 -120 200 -90 {lab=vdd}
N 200 90 200 120 {lab=vss}
N 140 -60 140 0 {lab=mid}
N 140 0 140 60 {lab=mid}
N 140 -60 160 -60 {lab=mid}
N 140 60 160 60 {lab=mid}
N 200 -30 200 0 {lab=out}
N 200 0 200 30 {lab=out}
N 200 0 360 0 {lab=out}
T {3 fins: drives the
pfd ref gates} 260 -110 0 0 0.2 0.2 {}
T {3 fins: matches
the pull-up} 260 90 0 0 0.2 0.2 {}
T {-- wire loads ---------} -280 200 0 0 0.3 0.3 {}
C {wire.sym} -240 260 0 0 {name=CW1}
C {lab_pin.sym} -240 260 0 0 {name=w1 lab=mid}
