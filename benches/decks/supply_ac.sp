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
* The ring stands as a resistor that draws its average current, measured
* in the forced runs, at the regulated level of the ring runs.
Xref   vdd vss vrref ringref
Xreg   vdd vss vrref vddr ringreg
Rring  vddr   0     {vddr_start / ring_current}

* The operating point met a singular matrix at ff and 125 C and at tt and
* -40 C, so every node carries 1 TOhm to ground.
.options method=trap rshunt=1e12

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
