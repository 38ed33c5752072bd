v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=vdd"
}
V {}
S {}
E {}
L 4 0 -20 0 0 {}
L 4 -10 -20 10 -20 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {@lab} -10 -35 0 0 0.2 0.2 {}
