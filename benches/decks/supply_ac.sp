gwaith-clock ring regulator, transfer from vdd to the ring supply
* ----------------------------------------------------------------------------
* supply_ac.sp   Regulator transfer from vdd to vddr
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/supply.py. It holds the
* corner header, the netlists and the settings: ring_current, vddr_start,
* fstart and fstop.
.include supply_ac.inc

* ------------------------------------------------------------ supplies ---
Vdie   vdd    0     dc {vdd} ac 1
Vss    vss    0     0

* -------------------------------------------------------- regulator ---
* The ring stands as its average current, measured in the forced runs.
* The operating point starts from the regulated level of the ring runs,
* because a bare current load leaves vddr floating at a zero start.
Xref   vdd vss vrref ringref
Xreg   vdd vss vrref vddr ringreg
Iring  vddr   0     {ring_current}
.nodeset v(vddr)={vddr_start}

.options method=trap

* ------------------------------------------------------------ analysis ---
.control
op
print v(vddr) v(vrref)
echo supply_op_done
ac dec 20 $&fstart $&fstop
let gain_re = real(v(vddr))
let gain_im = imag(v(vddr))
set wr_vecnames
wrdata supply_ac.txt gain_re gain_im
echo supply_analysis_end
if $?batchmode
  quit
end
.endc

.end
