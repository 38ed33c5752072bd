gwaith-clock PLL on transistors with its controller, started in lock
* ----------------------------------------------------------------------------
* pll_lock.sp   The whole PLL on transistors, started where the loop settles
* ----------------------------------------------------------------------------

* The include beside this deck is written by benches/loop.py, which runs
* this deck as the in-lock run, its free-running first pass and the full
* lock, each with an include of its own name in place of pll_lock.inc. It
* holds the corner header, the merged netlists and the PLL's levels, the
* settings (vlock, vddr_start, ring_current, stop and source_ohms), the
* reference source with its write pulse, the static codes, the
* co-simulated pll_ctrl with its bridges, the filter nodes' start at
* vlock, the saved vectors and, for a run that writes its data, the
* control block.
.include pll_lock.inc

* ------------------------------------------------------------- supply ---
vdd    vdd      0        {vdd}
rref   ref_src  ref_in   {source_ohms}

* ---------------------------------------------------------------- pll ---
xpll vdd 0 ref_in clk_out fb band0 band1 band2 band3 band4 band5
+    trim0 trim1 trim2 trim3 trim4 cal_en cal_enb sel0 sel1 pfd_en p_sel s0 s1 s2 pll
cload  clk_out  0        20f

* -------------------------------------------------------------- start ---
* The filter holds vlock. The ring starts from p1 held at vddr's settled
* level and p2 held low, and X3 takes p3 to vddr, so no held node feeds
* vddr or draws from it. bprime draws the ring's mean current from vddr in
* the operating point and hands it to the ring over its first 20 ps, so
* the regulator starts carrying the ring. ngspice names the node xpll.vddr
* once it flattens the deck, so a top-level element reaches it. The
* nodeset puts vddr and p3 at the settled level as the operating point's
* first guess.
* With p1 held at vdd, p1 fed vddr through X1's PMOS and the regulator
* started off, 45 mV high at ss. With p2 high, the prescaler and counter
* latches had no operating point at ss. With p3 held at vddr as well, the
* first time point failed at tt, and without the nodeset the operating
* point failed at tt.
bprime xpll.vddr 0 I = {ring_current} * max(0, 1 - time / 20p)
.ic v(xpll.vctrl)={vlock} v(xpll.p1)={vddr_start} v(xpll.p2)=0
.nodeset v(xpll.vddr)={vddr_start} v(xpll.p3)={vddr_start}

* ----------------------------------------------------------- analysis ---
.tran 1p {stop} 0 5p

.end
