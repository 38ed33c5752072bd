* ----------------------------------------------------------------------------
* pll.spice   Transmit-clock PLL, top level
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------- core ---
* Phase detector, pump, bias, calibration reference and filter. The settling
* decks drive this core from a behavioural ring and divider.

.subckt pll_core vdd vss ref_in fb vctrl
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_enb sel0 sel1 pfd_en

xinbuf   vdd vss ref_in ref inbuf
xpfd     vdd vss ref fb pfd_en up upb dn dnb pfd

xbias    vdd vss trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias
xcp      vdd vss up upb dn dnb vbn vbp vctrl vrep cp
xcpamp   vdd vss vrep vctrl vbp ibias cpamp

xcalref  vdd vss iunit sel0 sel1 vcal calref
xlf      vdd vss vctrl vcal cal_en cal_enb lf

CW_ref        ref        0 {cwire}
CW_up         up         0 {cwire}
CW_upb        upb        0 {cwire}
CW_dn         dn         0 {cwire}
CW_dnb        dnb        0 {cwire}
CW_vbn        vbn        0 {cwire}
CW_vbp        vbp        0 {cwire}
CW_vbp_bias   vbp_bias   0 {cwire}
CW_ibias      ibias      0 {cwire}
CW_iunit      iunit      0 {cwire}
CW_vrep       vrep       0 {cwire}
CW_vcal       vcal       0 {cwire}
.ends pll_core

* ------------------------------------------------------------------ pll ---
* fb is a port because pll_ctrl counts it.

.subckt pll vdd vss ref_in clk_out fb
+ band0 band1 band2 band3 band4 band5
+ trim0 trim1 trim2 trim3 trim4
+ cal_en cal_enb sel0 sel1 pfd_en p_sel s0 s1 s2

xcore    vdd vss ref_in fb vctrl trim0 trim1 trim2 trim3 trim4
+        cal_en cal_enb sel0 sel1 pfd_en pll_core

* The ring runs from its own regulated supply vddr. vrref is brought out
* as a node so that a tracking input can drive the regulator's reference.
xref     vdd vss vrref ringref
xreg     vdd vss vrref vddr ringreg
xosc     vddr vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc

* On-die decoupling of vdd. With a package of 0.5 nH it puts the supply's
* resonance near 160 MHz, below the reference and its tone.
CDEC     vdd vss {2n * cscale}
xoutbuf  vdd vss p1 clk_out outbuf
xpre     vdd vss p2 mc prescaled prescaler
xdiv     vdd vss prescaled p_sel s0 s1 s2 fb mc divider

CW_fb         fb         0 {cwire}
CW_vctrl      vctrl      0 {cwire}
CW_p1         p1         0 {cwire}
CW_p2         p2         0 {cwire}
CW_p3         p3         0 {cwire}
CW_mc         mc         0 {cwire}
CW_prescaled  prescaled  0 {cwire}
CW_vrref      vrref      0 {cwire}
CW_vddr       vddr       0 {cwire}
.ends pll
