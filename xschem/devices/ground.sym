v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=vss"
}
V {}
S {}
E {}
L 4 0 0 0 12.5 {}
L 4 -5 12.5 5 12.5 {}
L 4 0 17.5 5 12.5 {}
L 4 -5 12.5 0 17.5 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {@lab} 7.5 5 0 0 0.2 0.2 {}
