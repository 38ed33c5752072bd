v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ringref.sch   Flavour-difference reference for the ring supply
------------------------------------------------------------} -980 -440 0 0 0.4 0.4 {}
C {iopin.sym} -960 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -960 -290 0 0 {name=p2 lab=vss}
C {opin.sym} 800 -40 0 0 {name=p3 lab=vrref}

T {-- mixed-flavour pair ---------} -460 -300 0 0 0.3 0.3 {}
C {nfet.sym} -340 140 0 0 {name=NREFA[64..1] model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} -360 140 0 0 {name=l1 lab=vrref}
C {lab_pin.sym} -320 110 0 1 {name=l2 lab=diode}
C {lab_pin.sym} -320 170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -320 140 0 1 {name=l4 lab=vss}
T {64 units: the pair balances at the
sram - slvt threshold difference, 0.21 V,
and its offset is multiplied by 2.7} -440 190 0 0 0.2 0.2 {}
C {nfet.sym} -100 140 0 0 {name=NREFB[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -120 140 0 0 {name=l5 lab=tap}
C {lab_pin.sym} -80 110 0 1 {name=l6 lab=drive}
C {lab_pin.sym} -80 170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -80 140 0 1 {name=l8 lab=vss}
T {matches the sram side
fin for fin} -140 190 0 0 0.2 0.2 {}

T {-- degenerated mirror ---------} -460 -260 0 0 0.3 0.3 {}
C {pfet.sym} -340 -60 2 1 {name=NMIRD[16..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -360 -60 0 0 {name=l9 lab=diode}
C {lab_pin.sym} -320 -90 0 1 {name=l10 lab=srcd}
C {lab_pin.sym} -320 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -320 -30 0 1 {name=l12 lab=diode}
C {pfet.sym} -100 -60 2 1 {name=NMIRO[16..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -120 -60 0 0 {name=l13 lab=diode}
C {lab_pin.sym} -80 -90 0 1 {name=l14 lab=srco}
C {lab_pin.sym} -80 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -30 0 1 {name=l16 lab=drive}
C {res.sym} -320 -170 0 0 {name=RDEGD value=20k}
C {lab_pin.sym} -320 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -320 -140 0 1 {name=l18 lab=srcd}
C {res.sym} -80 -170 0 0 {name=RDEGO value=20k}
C {lab_pin.sym} -80 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -80 -140 0 1 {name=l20 lab=srco}
T {16 units with 20k in each source:
the mirror's offset reaches the pair
at about a third} -40 -120 0 0 0.2 0.2 {}

T {-- tail ---------} -980 -100 0 0 0.3 0.3 {}
C {res.sym} -900 -20 0 0 {name=RBIAS value=130k}
C {lab_pin.sym} -900 -50 0 0 {name=l21 lab=vrref}
C {lab_pin.sym} -900 10 0 0 {name=l22 lab=nbias}
T {fed from vrref, so the tail
does not follow vdd} -860 -40 0 0 0.2 0.2 {}
C {nfet.sym} -880 80 0 0 {name=NBIAS[2..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -900 80 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} -860 50 0 1 {name=l24 lab=nbias}
C {lab_pin.sym} -860 110 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -860 80 0 1 {name=l26 lab=vss}
C {nfet.sym} -700 80 0 0 {name=NTAIL[4..1] model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -720 80 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} -680 50 0 1 {name=l28 lab=tail}
C {lab_pin.sym} -680 110 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -680 80 0 1 {name=l30 lab=vss}
T {4 units: about 4 uA} -720 130 0 0 0.2 0.2 {}

T {-- output and divider ---------} 170 -300 0 0 0.3 0.3 {}
C {pfet.sym} 200 -100 2 1 {name=NOUT model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 180 -100 0 0 {name=l31 lab=drive}
C {lab_pin.sym} 220 -130 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l34 lab=vrref}
T {16 fins: stays saturated at
0.1 V at vdd 0.665 V} 250 -130 0 0 0.2 0.2 {}
N 220 -40 800 -40 {lab=vrref}
C {res.sym} 400 20 0 0 {name=RTOP value=100k}
C {lab_pin.sym} 400 -10 0 0 {name=l35 lab=vrref}
C {lab_pin.sym} 400 50 0 0 {name=l36 lab=tap}
C {res.sym} 400 120 0 0 {name=RBOT value=167k}
C {lab_pin.sym} 400 90 0 0 {name=l37 lab=tap}
C {lab_pin.sym} 400 150 0 0 {name=l38 lab=vss}
T {vrref = 2.67 times the pair's difference} 430 60 0 0 0.2 0.2 {}
C {cap.sym} 600 20 0 0 {name=CREF value=2p}
C {lab_pin.sym} 600 -10 0 0 {name=l39 lab=vrref}
C {lab_pin.sym} 600 50 0 0 {name=l40 lab=vss}
C {cap.sym} 600 -180 0 0 {name=CDRIVE value=0.5p}
C {lab_pin.sym} 600 -210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 600 -150 0 0 {name=l42 lab=drive}
T {to vdd: NOUT's gate follows
a supply step} 630 -200 0 0 0.2 0.2 {}

T {-- start-up ---------} -980 240 0 0 0.3 0.3 {}
C {res.sym} -900 320 0 0 {name=RKICK value=2Meg}
C {lab_pin.sym} -900 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -900 350 0 0 {name=l44 lab=kick}
C {nfet.sym} -880 440 0 0 {name=NKICKOFF model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -900 440 0 0 {name=l45 lab=vrref}
C {lab_pin.sym} -860 410 0 1 {name=l46 lab=kick}
C {lab_pin.sym} -860 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -860 440 0 1 {name=l48 lab=vss}
C {nfet.sym} -700 440 0 0 {name=NKICK model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -720 440 0 0 {name=l49 lab=kick}
C {lab_pin.sym} -680 410 0 1 {name=l50 lab=drive}
C {lab_pin.sym} -680 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -680 440 0 1 {name=l52 lab=vss}
T {With vrref low, kick pulls drive down
and NOUT lifts the loop out of its
zero-current state. Once vrref is up,
NKICKOFF holds kick near vss.} -820 500 0 0 0.2 0.2 {}

T {-- wire loads ---------} 300 300 0 0 0.3 0.3 {}
C {wire.sym} 320 360 0 0 {name=CWDIODE}
C {lab_pin.sym} 320 360 0 0 {name=w1 lab=diode}
C {wire.sym} 420 360 0 0 {name=CWDRIVE}
C {lab_pin.sym} 420 360 0 0 {name=w2 lab=drive}
C {wire.sym} 520 360 0 0 {name=CWSRCD}
C {lab_pin.sym} 520 360 0 0 {name=w3 lab=srcd}
C {wire.sym} 620 360 0 0 {name=CWSRCO}
C {lab_pin.sym} 620 360 0 0 {name=w4 lab=srco}
C {wire.sym} 320 440 0 0 {name=CWTAIL}
C {lab_pin.sym} 320 440 0 0 {name=w5 lab=tail}
C {wire.sym} 420 440 0 0 {name=CWTAP}
C {lab_pin.sym} 420 440 0 0 {name=w6 lab=tap}
C {wire.sym} 520 440 0 0 {name=CWNBIAS}
C {lab_pin.sym} 520 440 0 0 {name=w7 lab=nbias}
C {wire.sym} 620 440 0 0 {name=CWKICK}
C {lab_pin.sym} 620 440 0 0 {name=w8 lab=kick}
