* four pump and trim cells and a stranger
.subckt bias vdd vss vbn
NM1 vbn vbn vss vss nmos_slvt l=200n nfin=1
RB vbn vss {15.2k * rscale}
.ends
.subckt cp vdd vss vout
NDN1 vout vbn sdn vss nmos_slvt l=200n nfin=1
NUP1 vout vbp sup vdd pmos_slvt l=200n nfin=1
.ends
.subckt cpamp vdd vss out
NO1 out x vss vss nmos_lvt l=20n nfin=4
.ends
.subckt calref vdd vss iunit
NSINK1 tap iunit vss vss nmos_lvt l=200n nfin=1
.ends
.subckt pfd vdd vss up
NP1 up a vdd vdd pmos_lvt l=20n nfin=1
.ends
