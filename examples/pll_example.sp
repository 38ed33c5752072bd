gwaith-clock PLL and pll_ctrl, example deck
* ----------------------------------------------------------------------------
* pll_example.sp   The PLL with its controller at tt
* ----------------------------------------------------------------------------

* ngspice runs this deck from a folder that holds pll_ctrl_vectors.vvp and
* cells.merged.spice, with BSIM-CMG loaded by .spiceinit. make example
* prepares build/example and runs it there.

* ------------------------------------------------------------- corner ---
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1.0 cscale=1.0
.include ../circuits/wires.spice

* -------------------------------------------------------------- cells ---
* Leaf cells with their parallel identical devices merged by
* benches/merge.py, as the loop bench runs them.
.include cells.merged.spice
.include ../circuits/osc.spice
.include ../build/netlist/divider.spice
.include ../circuits/pll.spice

* BSIM-CMG adds no gmin, so floating stack nodes get rshunt. The loop bench
* also sets chgtol=1e-17 for its phase figures, which doubles the time
* points and moves the ring's edges here by 0.1 %.
.options method=trap rshunt=1e10 xtrtol=7

* ---------------------------------------------------------------- pll ---
vdd      vdd      0  {vdd}
vref     ref_src  0  pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
rref     ref_src  ref_in  1k

xpll vdd 0 ref_in clk_out fb band0 band1 band2 band3 band4 band5
+    trim0 trim1 trim2 trim3 trim4 cal_en cal_enb sel0 sel1 pfd_en p_sel s0 s1 s2 pll
cload    clk_out  0  20f

* ----------------------------------------------------------- register bus ---
* Reset ends at 0.15 ns. The first reference edge (0.3 ns) takes a write of
* N at address 0x0. re stays high, so rdata shows N after each edge.
.param n_div=25
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

vrst_n   rst_n    0  pwl(0 {vdd} 0.05n {vdd} 0.07n 0 0.15n 0 0.17n {vdd})
vwe      we       0  pwl(0 0 0.2n 0 0.22n {vdd} 0.45n {vdd} 0.47n 0)
vre      re       0  {vdd}
vaddr3   addr3    0  0
vaddr2   addr2    0  0
vaddr1   addr1    0  0
vaddr0   addr0    0  0
vwdata7  wdata7   0  {vdd * bit(n_div, 7)}
vwdata6  wdata6   0  {vdd * bit(n_div, 6)}
vwdata5  wdata5   0  {vdd * bit(n_div, 5)}
vwdata4  wdata4   0  {vdd * bit(n_div, 4)}
vwdata3  wdata3   0  {vdd * bit(n_div, 3)}
vwdata2  wdata2   0  {vdd * bit(n_div, 2)}
vwdata1  wdata1   0  {vdd * bit(n_div, 1)}
vwdata0  wdata0   0  {vdd * bit(n_div, 0)}

* ------------------------------------------------------------ pll_ctrl ---
* Bits are listed most significant first, in the order of the wrapper's
* vectors. The logic senses ref at the pin, as the loop bench does.
asense [ref_in fb rst_n we re addr3 addr2 addr1 addr0
+       wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+      [ref_d fb_d rst_n_d we_d re_d addr3_d addr2_d addr1_d addr0_d
+       wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d] sense_bridge
.model sense_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

alogic [ref_d fb_d rst_n_d we_d re_d addr3_d addr2_d addr1_d addr0_d
+       wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d]
+      [rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+       band5_d band4_d band3_d band2_d band1_d band0_d
+       trim4_d trim3_d trim2_d trim1_d trim0_d
+       cal_en_d sel1_d sel0_d pfd_en_d p_sel_d s2_d s1_d s0_d] pll_ctrl_logic
.model pll_ctrl_logic d_cosim(simulation="ivlng" sim_args=["pll_ctrl_vectors.vvp"] delay=10p)

acal_enb cal_en_d cal_enb_d complement
.model complement d_inverter(rise_delay=10p fall_delay=10p)

adrive [rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+       band5_d band4_d band3_d band2_d band1_d band0_d
+       trim4_d trim3_d trim2_d trim1_d trim0_d
+       cal_en_d cal_enb_d sel1_d sel0_d pfd_en_d p_sel_d s2_d s1_d s0_d]
+      [rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+       band5_src band4_src band3_src band2_src band1_src band0_src
+       trim4_src trim3_src trim2_src trim1_src trim0_src
+       cal_en_src cal_enb_src sel1_src sel0_src pfd_en_src p_sel_src s2_src s1_src s0_src]
+      drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)

* Every control reaches its pin through 1 kohm, the drive of the loop bench.
rband5   band5_src   band5   1k
rband4   band4_src   band4   1k
rband3   band3_src   band3   1k
rband2   band2_src   band2   1k
rband1   band1_src   band1   1k
rband0   band0_src   band0   1k
rtrim4   trim4_src   trim4   1k
rtrim3   trim3_src   trim3   1k
rtrim2   trim2_src   trim2   1k
rtrim1   trim1_src   trim1   1k
rtrim0   trim0_src   trim0   1k
rcal_en  cal_en_src  cal_en  1k
rcal_enb cal_enb_src cal_enb 1k
rsel1    sel1_src    sel1    1k
rsel0    sel0_src    sel0    1k
rpfd_en  pfd_en_src  pfd_en  1k
rp_sel   p_sel_src   p_sel   1k
rs2      s2_src      s2      1k
rs1      s1_src      s1      1k
rs0      s0_src      s0      1k

* ------------------------------------------------------- initial state ---
* d_cosim holds its outputs low through the operating point, so the pins
* are held at their reset values there, or the bias would start from trim
* code 0 and take tens of ns to recover. The ring starts as in the loop
* bench's benches/decks/pll_lock.sp: p1 held at vddr's settled level and p2
* low, and bprime draws the ring's mean current from vddr in the operating
* point and hands it to the ring, so that the regulator starts carrying the
* ring. The level (0.5692 V) and current (1.104 mA) are those of band 63 at
* 0.35 V at tt, from the loop bench's ring_supply run on the netlists of
* revision bfc2471.
bprime xpll.vddr 0 I = 1.104m * max(0, 1 - time / 20p)
.nodeset v(xpll.vddr)=0.5692 v(xpll.p3)=0.5692
.ic v(band5)={vdd} v(band4)={vdd} v(band3)={vdd} v(band2)={vdd} v(band1)={vdd} v(band0)={vdd}
+   v(trim4)={vdd} v(trim3)=0 v(trim2)=0 v(trim1)=0 v(trim0)=0
+   v(cal_en)={vdd} v(cal_enb)=0 v(sel1)=0 v(sel0)=0 v(pfd_en)=0
+   v(p_sel)={vdd} v(s2)=0 v(s1)=0 v(s0)=0
+   v(xpll.p1)=0.5692 v(xpll.p2)=0

* ----------------------------------------------------------- analysis ---
.tran 1p 4.5n 0 5p

.control
run
rusage tranpoints
wrdata pll_example.txt v(ref_in) v(clk_out) v(fb) v(xpll.vctrl)
+ v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(cal_en) v(cal_enb) v(sel1) v(sel0) v(pfd_en) v(p_sel) v(s2) v(s1) v(s0)
+ v(rdata7) v(rdata6) v(rdata5) v(rdata4) v(rdata3) v(rdata2) v(rdata1) v(rdata0)
.endc

.end
