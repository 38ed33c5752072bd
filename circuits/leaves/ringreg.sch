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
C {iopin.sym} 1000 -320 0 0 {name=p4 lab=vddr}

T {-- tail bias ---------} -960 -200 0 0 0.3 0.3 {}
C {res.sym} -900 -100 0 0 {name=RBIAS value=40k}
C {lab_pin.sym} -900 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -900 -70 0 0 {name=l2 lab=nbias}
C {nfet.sym} -880 40 0 0 {name=NBIAS model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -900 40 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -860 10 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} -860 70 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -860 40 0 1 {name=l6 lab=vss}
C {nfet.sym} -700 40 0 0 {name=NTAIL[9..1] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -720 40 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} -680 10 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -680 70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -680 40 0 1 {name=l10 lab=vss}
T {4.5 times NBIAS, about 40 uA at tt.
Less tail current costs phase margin
at 0.3 mA, more costs load regulation} -760 90 0 0 0.2 0.2 {}

T {-- reference filter ---------} -960 200 0 0 0.3 0.3 {}
C {cap.sym} -900 300 0 0 {name=CFILT value=12p}
C {lab_pin.sym} -900 270 0 0 {name=l63 lab=vrref}
C {lab_pin.sym} -900 330 0 0 {name=l64 lab=vss}
T {with the output resistance of ringref, a
low-pass on the reference's noise. More than
about 15 pF slows the start-up at ss -40 C,
because ringref charges it with a few uA} -860 280 0 0 0.2 0.2 {}

T {-- error amplifier ---------} -460 -300 0 0 0.3 0.3 {}
C {pfet.sym} -340 -220 0 0 {name=NLDAU[64..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -360 -220 0 0 {name=l11 lab=pd}
C {lab_pin.sym} -320 -250 0 1 {name=l12 lab=la}
C {lab_pin.sym} -320 -190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -320 -220 0 1 {name=l14 lab=vdd}
C {pfet.sym} -340 -140 0 0 {name=NLDAL[64..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -360 -140 0 0 {name=l15 lab=pd}
C {lab_pin.sym} -320 -170 0 1 {name=l16 lab=pd}
C {lab_pin.sym} -320 -110 0 1 {name=l17 lab=la}
C {lab_pin.sym} -320 -140 0 1 {name=l18 lab=vdd}
C {pfet.sym} -100 -220 0 0 {name=NLDBU[64..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -120 -220 0 0 {name=l19 lab=pd}
C {lab_pin.sym} -80 -250 0 1 {name=l20 lab=lb}
C {lab_pin.sym} -80 -190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -80 -220 0 1 {name=l22 lab=vdd}
C {pfet.sym} -100 -140 0 0 {name=NLDBL[64..1] model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -120 -140 0 0 {name=l23 lab=pd}
C {lab_pin.sym} -80 -170 0 1 {name=l24 lab=gate}
C {lab_pin.sym} -80 -110 0 1 {name=l25 lab=lb}
C {lab_pin.sym} -80 -140 0 1 {name=l26 lab=vdd}
T {mirror load on vdd, stacks of two for
the gain, 64 units each for the offsets} -40 -220 0 0 0.2 0.2 {}
C {nfet.sym} -340 0 0 0 {name=NINAU[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -360 0 0 0 {name=l27 lab=vfb}
C {lab_pin.sym} -320 -30 0 1 {name=l28 lab=pd}
C {lab_pin.sym} -320 30 0 1 {name=l29 lab=ma}
C {lab_pin.sym} -320 0 0 1 {name=l30 lab=vss}
C {nfet.sym} -340 80 0 0 {name=NINAL[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -360 80 0 0 {name=l31 lab=vfb}
C {lab_pin.sym} -320 50 0 1 {name=l32 lab=ma}
C {lab_pin.sym} -320 110 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -320 80 0 1 {name=l34 lab=vss}
C {nfet.sym} -100 0 0 0 {name=NINBU[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -120 0 0 0 {name=l35 lab=vrref}
C {lab_pin.sym} -80 -30 0 1 {name=l36 lab=gate}
C {lab_pin.sym} -80 30 0 1 {name=l37 lab=mb}
C {lab_pin.sym} -80 0 0 1 {name=l38 lab=vss}
C {nfet.sym} -100 80 0 0 {name=NINBL[64..1] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -120 80 0 0 {name=l39 lab=vrref}
C {lab_pin.sym} -80 50 0 1 {name=l40 lab=mb}
C {lab_pin.sym} -80 110 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -80 80 0 1 {name=l42 lab=vss}
T {slvt pair, stacks of two, 64 units each:
the tail sits near 0.19 V at ss 125 C,
well below the gate's 0.39 V at 3 mA} -40 40 0 0 0.2 0.2 {}

T {-- pass device ---------} 340 -300 0 0 0.3 0.3 {}
C {pfet.sym} 400 -180 0 0 {name=NPASS model=pmos_lvt l=20n nfin=2048}
C {lab_pin.sym} 380 -180 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 420 -210 0 1 {name=l44 lab=vddr}
C {lab_pin.sym} 420 -150 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 420 -180 0 1 {name=l46 lab=vdd}
T {lvt, 2048 fins: 3 mA with 0.1 V across
it and the gate at 0.39 V (ss 125 C), yet
at 0.3 mA (ff 125 C) the gate still sits
0.12 V below vdd} 440 -200 0 0 0.2 0.2 {}
C {cap.sym} 600 -180 0 0 {name=CGATE value=0.22p}
C {lab_pin.sym} 600 -210 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 600 -150 0 0 {name=l48 lab=gate}
T {holds the pass gate to vdd at 250 MHz} 630 -180 0 0 0.2 0.2 {}

T {-- feedback ---------} 340 -60 0 0 0.3 0.3 {}
T {low values for the divider's own noise,
12 uA at tt} 180 -30 0 0 0.2 0.2 {}
C {res.sym} 400 40 0 0 {name=RTOP value=18.75k}
C {lab_pin.sym} 400 10 0 0 {name=l49 lab=vddr}
C {lab_pin.sym} 400 70 0 0 {name=l50 lab=vfb}
C {res.sym} 400 160 0 0 {name=RBOT value=27k}
C {lab_pin.sym} 400 130 0 0 {name=l51 lab=vfb}
C {lab_pin.sym} 400 190 0 0 {name=l52 lab=vss}
C {cap.sym} 300 40 0 0 {name=CFF value=8p}
C {lab_pin.sym} 300 10 0 0 {name=l53 lab=vddr}
C {lab_pin.sym} 300 70 0 0 {name=l54 lab=vfb}
T {zero near 1 MHz, so the divider's noise is
shunted and the noise gain falls to one above
it. A larger value slows the start-up} 120 80 0 0 0.2 0.2 {}
C {res.sym} 500 40 0 0 {name=RFF value=675k}
C {lab_pin.sym} 500 10 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 500 70 0 0 {name=l56 lab=vfb}
T {RFF pulls vddr down by RTOP / RFF of a vdd
step. This cancels most of the reference's own
rise with vdd at 125 C, and the loop's residue} 530 60 0 0 0.2 0.2 {}

T {-- decoupling ---------} 700 -60 0 0 0.3 0.3 {}
C {cap.sym} 760 40 0 0 {name=COUT value=3n}
C {lab_pin.sym} 760 10 0 0 {name=l57 lab=vddr}
C {lab_pin.sym} 760 70 0 0 {name=l58 lab=cz}
C {res.sym} 760 160 0 0 {name=RZ value=3.5}
C {lab_pin.sym} 760 130 0 0 {name=l59 lab=cz}
C {lab_pin.sym} 760 190 0 0 {name=l60 lab=vss}
C {cap.sym} 880 40 0 0 {name=CDIR value=0.3n}
C {lab_pin.sym} 880 10 0 0 {name=l61 lab=vddr}
C {lab_pin.sym} 880 70 0 0 {name=l62 lab=vss}
T {on-die decoupling, 3.3 nF in all. RZ puts
a zero near 15 MHz for the phase margin at
0.3 mA. CDIR has no series resistor, so it
sets the rejection at 250 MHz} 800 110 0 0 0.2 0.2 {}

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
C {wire.sym} 320 440 0 0 {name=CWMA}
C {lab_pin.sym} 320 440 0 0 {name=w6 lab=ma}
C {wire.sym} 420 440 0 0 {name=CWMB}
C {lab_pin.sym} 420 440 0 0 {name=w7 lab=mb}
C {wire.sym} 520 440 0 0 {name=CWLA}
C {lab_pin.sym} 520 440 0 0 {name=w8 lab=la}
C {wire.sym} 620 440 0 0 {name=CWLB}
C {lab_pin.sym} 620 440 0 0 {name=w9 lab=lb}
C {wire.sym} 720 440 0 0 {name=CWCZ}
C {lab_pin.sym} 720 440 0 0 {name=w10 lab=cz}
