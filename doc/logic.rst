.. --------------------------------------------------------------------------
.. logic.rst   Calibration and lock logic datasheet
.. --------------------------------------------------------------------------

================================
1. Calibration and lock logic
================================

pll_ctrl picks the ring band and the pump trim code, closes the loop and
watches lock. It is synthesisable SystemVerilog in ``rtl/``, one module a
file: pll_ctrl (top), regs, sequencer, band_search, pump_trim, freq_counter
and lock_detect. Its functional clock is the 250 MHz reference. A 4-bit
count of fb edges, kept in the fb domain, crosses into the reference domain
as Gray code through a two-flop synchroniser. The reference domain turns it
back into binary and takes its difference each cycle, which gives the
number of fb edges in that cycle (0 to 4). Every count window and the lock
detector work on that per-cycle figure. A second copy of the count is
taken on the falling edge of ref for lock detect (section 1.6).

The fastest fb the logic can see is band 0 at ff with vctrl at vmid and
N = 24. The ring runs at 18.52 GHz there in the model's ff set of
revision 8d99575, which gives about 772 MHz at fb, or 3.09 edges a
reference cycle. The highest fb at any band and voltage of the model's sets
is band 0 at ff with vctrl at vdd (21.07 GHz, 878 MHz at fb), which
calibration never drives. It needs manual mode at band 0 with vctrl at the
rail. Both lie below the 1 GHz at which the fb domain is constrained. Every
register that fb clocks is in freq_counter and is listed in the following
table. All have an asynchronous reset from rst_n.

=============  =====  ======================================================
Register       Bits   Function
=============  =====  ======================================================
fb_reset_sync  2      releases reset to the fb domain on an fb edge
fb_binary      4      fb edge count
fb_gray        4      Gray code of the count, read by both synchronisers
ref_gray_meta  3      first flop of the reference count seen from fb
ref_gray_sync  3      second flop of the reference count seen from fb
ref_gray_last  3      the previous value, to see it change
gap_edges      4      fb edges since the reference count last moved, held
                      at 5
gap_toggle     1      flips once for each reference gap, read by a two-flop
                      synchroniser in the reference domain
=============  =====  ======================================================

The falling edge of ref clocks fall_meta, fall_sync, fall_last and
fall_step (4 bits each) in freq_counter. Every other register is clocked
by the rising edge of ref.

Bring-up code in C (``fw/``) drives the register bus. The logic bench
closes pll_ctrl and the C code around the edge-by-edge model of the loop
at the model's tt, ss and ff parameter sets (section 1.9).

1.1 Ports
=========

The ports of pll_ctrl are listed in the following table.

===========  =====  =========  ==============================================
Port         Width  Direction  Function
===========  =====  =========  ==============================================
ref_clk      1      in         250 MHz reference, the only functional clock
rst_n        1      in         asynchronous reset, active low
fb           1      in         divider output
addr         4      in         register address
wdata        8      in         write data, taken on a rising ref_clk with we
we           1      in         write enable
re           1      in         read enable, rdata is valid after the edge
rdata        8      out        read data, registered
band         6      out        ring band, 0 is the fastest
trim         5      out        pump trim code
cal_en       1      out        ties vctrl to vcal through the calibration gate
cal_sel      2      out        calref tap: 00 vmid, 01 vlo, 10 vhi
pfd_en       1      out        PFD enable, low holds the PFD in reset
p_sel        1      out        program counter, 0 for P = 6, 1 for P = 7
s            3      out        swallow count, N = 4P + S
===========  =====  =========  ==============================================

1.2 Parameters
==============

The parameters of pll_ctrl are listed in the following table. The manual
presets serve the co-simulation of the loop decks (closed-loop datasheet,
section 1.6), whose wrapper sets MANUAL_RESET, BAND_RESET and TRIM_RESET
so that band and trim hold from the first edge. It keeps PFD_EN_RESET at 0
and writes pfd_en over the bus at a chosen reference edge, because the PFD
must stay in reset through the free-running start.

============  =======  ==================================================
Parameter     Default  Function
============  =======  ==================================================
TRIM_MIN      8        lowest trim code that calibration may give
TRIM_MAX      16       highest trim code that calibration may give
N_RESET       28       reset value of N
MANUAL_RESET  0        reset value of the manual bit
BAND_RESET    63       reset value of the band register
TRIM_RESET    16       reset value of the trim register
PFD_EN_RESET  0        reset value of the manual pfd_en bit
============  =======  ==================================================

1.3 Registers
=============

The register map is given in the following table. Writing N starts
calibration unless the manual bit is set. The window fields are log2 of the
window length in reference cycles and stop at 14, so that a count of fewer
than four edges a cycle fits in 16 bits. K sets the trim code to
round(K / dC) with dC counted in the trim window, so K must scale with that
window.

A write whose value lies outside its field is refused whole. The register
keeps its value, no calibration starts, and the refused bit of STATUS is
set. The fields and their ranges are N 24 to 32, each WINDOW field 0 to 14,
BAND 0 to 63 and TRIM 0 to 31. Bits 7 to 3 of CONTROL are ignored.

=======  ==========  ======  ========  ========================================
Address  Name        Access  Reset     Contents
=======  ==========  ======  ========  ========================================
0x0      N           rw      28        divide ratio, 24 to 32
0x1      K_LOW       rw      0x92      K bits 7 to 0
0x2      K_HIGH      rw      0x04      K bits 15 to 8 (K = 1170)
0x3      WINDOW      rw      0xB8      bits 3 to 0 search window (2^8 = 256),
                                       bits 7 to 4 trim window (2^11 = 2048)
0x4      SETTLE_LOW  rw      0x00      settle wait bits 7 to 0
0x5      SETTLE_HI   rw      0x01      settle wait bits 15 to 8 (256 cycles)
0x6      BAND        rw      63        band in manual mode and before the
                                       first calibration
0x7      TRIM        rw      16        trim in manual mode and before the
                                       first calibration
0x8      CONTROL     rw      0x00      bit 0 start (write 1, reads 0),
                                       bit 1 manual, bit 2 pfd_en in manual
0x9      STATUS      r, w1c  0x00      bit 0 lock, bit 1 loss of lock,
                                       bit 2 cal_done, bit 3 cal_fail,
                                       bit 4 busy, bit 5 refused
0xA      BAND_OUT    r       63        band driven to the ring
0xB      TRIM_OUT    r       16        trim driven to the pump
0xC      DC_LOW      r       0         dC bits 7 to 0
0xD      DC_HIGH     r       0         dC bits 15 to 8
0xE      CODE        r       0         trim code before the clamp, 0 to 31
0xF      FAIL        r       0x00      cal_fail reasons of the last calibration
=======  ==========  ======  ========  ========================================

Loss of lock and refused are sticky (w1c in the table). A write of 1 to
either bit of STATUS clears it and a write of 0 leaves it, and the other
bits of STATUS cannot be written. Loss of lock is also cleared when
calibration starts, and a loss in the cycle of the clearing write is kept.
Refused is cleared by nothing but its own write of 1 (and reset), so a
valid write after a refused one leaves it set. The reset values of BAND, TRIM and CONTROL come
from the parameters of section 1.2.

1.4 Calibration sequence
========================

Calibration runs with the loop open (pfd_en low, cal_en high) and follows
the steps below. A write of N or of the start bit starts it from step 1 in
any state. It opens the loop and drops whatever is in flight (band search,
trim division and count window), so a calibration ends with the band and
code for the last N written.

1. vcal is set to vmid, the band to 63 (the slowest), and the settle wait
   runs (256 cycles at reset).
2. Band search at vmid. Six trials set one bit each, from bit 5 down, and
   count fb edges over the search window. A bit is kept when the count is
   at least the window, because band 0 is the fastest and a higher band
   switches more capacitance in.
3. Neighbour compare. The result b and b + 1 are counted again (62 and 63
   when b is 63), and the band whose count is nearer the window is kept. A
   tie keeps the lower band. The band is set in the cycle after the
   second count ends, and the checks of section 1.5 follow 5 cycles later.
4. vcal is set to vlo, the settle wait runs, and the trim window is counted
   (C_lo). The same is done at vhi (C_hi). dC = C_hi - C_lo, or 0 when C_hi
   is not above C_lo.
5. The code round(K / dC) is found as floor((q + 1) / 2), where q is the
   quotient of 2K by dC from a 6-bit restoring division, one quotient bit a
   cycle. The code saturates at 31 when q is 63 or more, which gives
   exactly the code of a division of 2K + dC by 2 dC. The trim output takes
   the code clamped to [TRIM_MIN, TRIM_MAX]. dC is formed while the C_hi
   window ends, and the code and the checks are ready 7 cycles after the
   step starts (2 when dC is 0).
6. The checks of section 1.5 are made. If any fails, cal_done and cal_fail
   are set and the loop stays open with vcal at vmid.
7. Close. vcal returns to vmid for one settle wait, then cal_en falls,
   pfd_en rises and cal_done is set.

Band 63 through the settle wait keeps fb at its lowest before the first
trial, at most 299 MHz (ff with vctrl at vdd, N = 24). The band output is
63 from reset as well, from the reset value of BAND, until the first
calibration starts.

Every search window starts 8 cycles after the band changes, because the
synchroniser and the step register still hold about four cycles of edges
from the previous band. A count of W reference cycles at N x fref reads W,
so one count is 0.39 % at W = 256 and 0.05 % at W = 2048. With the reset
values the sequence lasts about 7,250 reference cycles (29 us).

1.5 Calibration checks
======================

cal_fail is set when any of the checks below fails. Each has its own bit
in the FAIL register.

===  ==========  ============================================================
Bit  Name        Condition
===  ==========  ============================================================
0    zero        dC is 0
1    high        63 dC < 2K, so the code would be above 31
2    clamp       the code lies outside [TRIM_MIN, TRIM_MAX]
3    end         an end band is on the wrong side and vctrl cannot make up
                 the rest (below)
4    final       away from the end bands, the final count is more than half
                 a band step from the window
===  ==========  ============================================================

An end band is on the wrong side when band 63 still counts above the
window or band 0 still counts below it. vctrl can then move 0.15 V from
vmid, which is 3/2 of the 0.10 V between vlo and vhi, so the count it can
make up in the search window is 3/2 dC scaled from the trim window. The
check fails when ``2 |C_final - W_search| W_trim > 3 dC W_search``. Only a
band flagged on the wrong side is checked, by the divider of step 5 before
the trim division. It divides e = ``|C_final - W_search|`` by dC, one
quotient bit a cycle, and the check fails when the quotient scaled by
``2 W_trim / W_search`` is above 3. This takes ``18 + log2 W_trim - log2
W_search`` cycles, so a flagged end band with dC above 0 delays the close
by at most 32 cycles at the register limits (21 at the reset values). No
other case is delayed. Note that
vmid is vdd/2, so at ss (0.3325 V) 0.15 V below vmid is 0.18 V, and a part
forgiven at band 63 by a narrow margin can lock up to 18 mV below the
0.2 V edge of the control range. The half-band rule takes the band step from
the two counts of the neighbour compare.

The neighbour compare and the checks of the band search share one 18-bit
subtractor, which also makes the comparison of every trial. The guard
cycles before the upper window form the error of the lower band and the
mirror of C_lower about the window (2W - C_lower). The upper band is
nearer the window exactly when C_upper lies strictly between C_lower and
that mirror, which takes one comparison in the last cycle of the upper
window and one in the next, so the band is set in the same cycle as by a
single-cycle compare. The half-band rule and the end flags follow in 5
cycles after done, when the error of the upper band is formed and the
difference of the two errors is tested against twice the smaller. When
the counts lie on one side of the window the band step is the difference
of the errors, and across the window it is their sum, which never fails
the half-band rule.

The arithmetic is made over cycles to keep the logic small, because the
calibration has hundreds of reference cycles for each step. In revision
d81271e the end-band check shifted 40-bit values by a variable amount, the
division formed each trial with a 22-bit barrel shift, and the neighbour
compare held five 16-bit magnitude subtractors. The cell counts before
(revision d81271e) and after (revision 2838e1c) are given in the following
table. The generic counts come from ``yosys -q -p "read_slang rtl/*.sv
--top M; synth -flatten -top M; stat"`` for each module M. The ASAP7
counts come from the synth step of the flow in ``$FLOW_HOME`` alone
(``make synth`` with SYNTH_HDL_FRONTEND = slang, CORNER = WC, ref_clk at
4000 ps and fb at 1000 ps), read from its synth_stat report. Neither run
placed or routed the logic.

================  ==================  ==================
Module            Before, cells       After, cells
================  ==================  ==================
pump_trim         1,475               709
band_search       1,113               981
freq_counter      379                 379
regs              343                 343
lock_detect       279                 62
sequencer         186                 171
pll_ctrl          3,811               2,758
pll_ctrl, ASAP7   4,660 (570.9 um2)   2,872 (387.5 um2)
================  ==================  ==================

The ASAP7 count of pll_ctrl includes 421 flip-flops before and 416 after.
The timing of band, done and every count window is that of the
single-cycle logic, because the logic bench compares the logic with the
model to one count, and a shift of a few cycles moves the fb phase at the
start of a window. A version that took 8 cycles for the neighbour compare
and 2 more for the division came to 2,064 generic and 2,751 ASAP7 cells,
but moved dC by one count in one restart case and the phase of the loop
in one reference-gap case, so it was not kept.

The logic bench on revision 2838e1c read ``failures = 0`` with the same
listed miss in 4.50 CPU-minutes, against 4.65 on revision d81271e in a
run on the same machine. Of its 734 checks every verdict and every printed
detail but one equals that of d81271e. The exception is the lock voltage
of the end-band case (0.359 V against 0.360 V), where the end-band check
delays the close by 21 cycles. The planted search fault was applied to a
copy of 2838e1c and only the end-band test was run, which read
``failures = 5``. The whole bench was not run with the fault.
The results are bit-exact with the single-cycle logic for registers held
through the step (K and WINDOW are written before N). The test
``tests/test_logic_arith.py`` runs 3,000 trim and 600 search cases on the
RTL in Icarus, many on the boundary of each comparison, against the
formulas of this section.

1.6 Lock detect
===============

Lock detect runs while pfd_en is high. It follows the running difference of
fb and ref counts, which is never cleared while it runs, and keeps its
offset from the value at the start of the stretch in two bits, because
any offset outside -1 to 1 restarts the stretch. Lock is asserted
when the difference stays within 1 of its value at the start of a 256-cycle
stretch, and is lost (and the sticky status bit set) as soon as it moves by
2. A loop slipping at 2 % moves the difference by 2 in 100 cycles, so it
can never be claimed as locked.

The window of 1 is needed because an fb edge in lock sits at the rising
edge of ref, where the synchroniser may count it a cycle early or late. It
also hides a single lost edge, and a long reference gap can wrap the 4-bit
count back into the window. Three further checks therefore make every
outage a loss of lock, as listed in the following table. Each also
restarts the 256-cycle stretch while lock is being sought.

==================  ==========================================  ==============
Event               Seen by                                     Flagged
==================  ==========================================  ==============
a lost or extra fb  the fb count taken on the falling edge of   about 6 cycles
edge, or a missing  ref, 2 ns from the fb edges in lock, which  after the
ref edge, in lock   moves by exactly one a cycle; any other     outage began
                    step drops lock
fb stopped          two reference cycles in a row without an    as above
                    fb edge, which the synchroniser never
                    shows with fb near ref
ref stopped         fb edges counted in the fb domain while     within 5
                    the reference count seen from fb stands     cycles of the
                    still, up to 5, where a toggle flips once   return
                    for the gap; the reference domain sees the
                    toggle change when ref returns
==================  ==========================================  ==============

No gap length can alias. The count of fb edges without reference edges
stops at 5, whatever the length of the gap, and even a 1 GHz fb passes no
more than four edges between two reference edges seen from fb, so the
count never reaches 5 while ref runs. Registers of the reference domain
cannot change while ref is stopped, so lock and the status bit fall only
when ref returns. The loop itself recovers from an outage, and lock
returns after the next 256-cycle stretch (section 1.10).

1.7 Manual mode
===============

With the manual bit set, band, trim and pfd_en follow the BAND and TRIM
registers and the pfd_en bit of CONTROL, cal_en is the inverse of that bit,
vcal stays at vmid, and neither a write of N nor the start bit starts a
calibration. N still sets p_sel and s.

1.8 Bring-up code
=================

The C code in ``fw/`` is built by ``make fw`` with gcc (-O2 -fPIC -shared)
into ``build/fw/libpllfw.so``. Every bus access goes through two function
pointers in ``struct pll_bus`` (read, write), which the caller provides.
Every wait polls STATUS and gives up after a number of polls, never after a
time. The entry points are listed in the following table.

====================  ======================================================
Function              Action
====================  ======================================================
pll_configure         checks the setup, clears CONTROL, writes K, the
                      windows, the settle wait and then N, which starts
                      calibration
pll_wait_calibration  polls until cal_done, reads band, trim, dC, code and
                      the fail reasons
pll_wait_lock         polls until lock or cal_fail
pll_bring_up          pll_configure, then waits for calibration and lock
pll_recalibrate       writes the start bit, then waits for calibration and
                      lock
pll_set_ratio         checks N, writes it, then waits for calibration and
                      lock
pll_supervise         polls STATUS and recalibrates on loss of lock, up to
                      a set number of times
pll_manual            checks band and trim, writes BAND and TRIM and sets
                      manual mode
====================  ======================================================

The functions return PLL_LOCKED (0), PLL_CAL_FAIL (1), PLL_TIMEOUT (2) or
PLL_LOST (3), and pll_configure and pll_manual return 0 once they have
written. The checks come before any bus access. N outside 24 to 32 returns
PLL_BAD_RATIO (4) from pll_set_ratio, pll_bring_up and pll_configure, and a
window field above 14, a band above 63 or a trim code above 31 returns
PLL_BAD_SETUP (5). ``fw/pll_fw.h`` states the same.

1.9 Logic bench
===============

The logic bench (``python3 benches/logic.py``, or ``make logic``) runs the
Icarus reset test and then the cocotb bench on Icarus. It prints
``failures = N``, the count of failed checks with the reset test and every
test that ended in an error included, and exits non-zero when either part
cannot run. It needs cocotb, which CI installs into ``build/venv``. A check
that fails for a known reason is a listed miss (MISSES in
``benches/logic.py``, section 1.12). It is printed with its reason and not
counted, and a listed miss that passes is counted as a failure, so that the
list stays true.

The reset test (``tb/tb_reset.sv``, also ``make reset-test``) asserts reset
by an edge at time zero, drives every input (fb at an unrelated 430 MHz,
bus traffic on every address, a calibration, manual mode, out-of-range
writes of N, BAND, TRIM and WINDOW, a clearing write to STATUS, a second
reset during a calibration, ref held for 500 cycles and fb for 200) and
checks every output on both edges of ref for 12,000 cycles. Any X or Z
fails it, and so does a band other than 63 while reset is asserted. A
second instance with the manual presets set by parameter must hold band
21, trim 11 and pfd_en high on every one of those checks.

In the cocotb bench (``tb/test_logic.py`` around ``tb/tb_logic.sv``) a
free-running 250 MHz timebase is generated in the HDL, and ref is the
timebase with a hold that the bench sets while the timebase is low. At
every falling edge of the timebase the bench reads band, trim, cal_en,
cal_sel, pfd_en, p_sel and s, hands them to ``model.loop.Loop`` (N from
p_sel and s), runs one reference period of the model and schedules the fb
edges it returns after the next rising edge. For a reference outage the
bench holds ref and runs the model's periods without their reference edge
(``Loop.cycle(ref_edge=False)``, added to the model for these cases). For
an fb outage it stops the model's ring by scaling its frequency by zero
(freq_offset = -1).
The C library is loaded with ctypes and runs in a thread started with
``bridge``. Its bus pointers are Python callbacks that call functions
marked ``resume``, which drive the bus on falling edges of ref. In the
installed cocotb (2.1) both decorators are in ``cocotb.task``. Every access
waits 8 reference cycles first, as a processor's bus bridge would.

Each band, trim code and cal_fail that the logic gives is compared with
``model.calibrate.calibrate`` for the same parameter set, N, K and start
voltage. A count window holds one edge more or less with the fb phase at
its start, and the logic's windows start a few cycles later than the
model's. dC is the difference of two such counts, so it may differ by two.
The bench therefore requires dC within two counts of the model's, the band
and cal_fail exactly, and the trim code equal to the model's or, when dC
differs, to the model's own division applied to the logic's dC. The model
holds band 0 through its first settle wait where the logic holds 63. That
moves only the fb phase at the start of the first window.

The cases that calibrate only to reach lock or to test a restart use a trim
window of 2^9 with K = 292 (1170 / 4). Those that only need lock also use a
settle wait of 64 cycles. A restart keeps the 256-cycle wait, because the
model starts its filter settled and the logic's is not: with 64 cycles C1
is only 1.5 time constants from its start, and four of five restarts ended
one band from the model (section 1.11).

1.10 Cases and results
======================

The cases are listed in the following table. Every case starts the model
at vctrl = 0 V unless it says otherwise. Every case also checks that no
output is unknown, that s never exceeds 3 (P = 6) or 4 (P = 7), that the
model never gives more than four fb edges in a period or an edge outside
it, and that the band is 63 through every settle wait before a search.

===========================  ====================================================
Case                         Checks
===========================  ====================================================
every N, tt ss ff            N from 24 to 32 at each set: band, dC, trim code
                             and cal_fail against the model, lock claimed with
                             vctrl in 0.2 to 0.5 V (or, on cal_fail, never
                             claimed), p_sel and s
cannot calibrate             ss, N = 32, ring offset so that band 0 at vmid is
                             30 % slow: cal_fail with the end-band reason, band
                             0, loop left open, lock never claimed in 1,000
                             further cycles, agreement with the model at the
                             same offset
end band correctable         ss, N = 32, band 0 at vmid 1.5 % slow: band 0
                             without cal_fail, lock with vctrl in 0.2 to
                             0.5 V, agreement with the model
slip 2 %                     tt, N = 28, in lock, one fb edge in 50 dropped
                             between the model and the logic: loss of lock
                             within 150 cycles, no lock claimed for the next
                             1,000 cycles of slip, then recalibration by
                             pll_supervise once the slip ends, and lock
dC zero                      tt, N = 28, calref held at vmid: cal_fail with
                             the zero or high reason, lock never claimed
N written in lock            tt, lock at N = 26, then N = 30 written: lock
                             drops within 12 cycles of the call, calibration
                             matches the model started from the vctrl of that
                             moment, lock at 30
reset mid calibration        tt, N = 27, reset 900 cycles into calibration:
                             busy before it, every output at its reset value,
                             no cal_done after it, then a full bring-up that
                             matches the model and locks
settle from ground, rail     ss, N = 28, model started at 0 V and at vdd:
                             agreement with the model from that voltage and
                             with the model started at vmid, lock
trim clamp K 300, 2500,      tt, N = 28: code below TRIM_MIN, above TRIM_MAX,
4000                         and above 31; cal_fail with the matching reason,
                             agreement with the model, lock never claimed
manual mode                  band, trim and pfd_en follow the registers, a
                             write of N does not start calibration and sets
                             p_sel and s
restart in settle wait,      tt, N = 24 written, then N = 32 written half-way
first trial, mid-search      through the settle wait, the window of the first
trial, neighbour compare,    trial (bit 5), the window of the trial of bit 2,
trim division                the window of the upper neighbour, or at the
                             first bit of the trim division: two cycles later
                             the sequencer is in its settle wait with the
                             search and the division idle and band 63; then
                             band, dC, trim code and cal_fail against the
                             model at 32 started from the vctrl of the write,
                             and lock at 32
reference outage             tt, N = 28, in lock, ref held for 1 to 9 periods,
                             for 500 to 508 periods (2.000 to 2.032 us), and
                             until 440 to 447 fb edges have passed: for each,
                             lock falls within 8 cycles of the end of the
                             gap, loss of lock is set in STATUS, lock returns
                             with the model's phase error within 0.1 ns, and
                             a write of 1 clears loss of lock; the long gaps
                             cover every fb count modulo 8
feedback outage              tt, N = 28, in lock, ring held for 1 to 9
                             periods and for 100: the same checks
refused writes               tt, N = 26, in lock, writes of N = 23, 33, 40 and
                             255 and WINDOW = 0xF8, then in manual mode at the
                             calibrated band and trim TRIM = 40 and BAND = 64:
                             each refused and flagged, every other register
                             and band, trim, p_sel and s unchanged, no busy
                             cycle, the loop closed and locked throughout, the
                             refused bit kept by a write of 0 and cleared by a
                             write of 1, and kept through a valid write;
                             set-ratio and bring-up calls at each bad N return
                             PLL_BAD_RATIO, and a bring-up with a window of 15
                             and manual calls with band 64 or trim 40 return
                             PLL_BAD_SETUP, all without a bus access
===========================  ====================================================

The results below come from the model, not from transistors. They were
made by the logic bench (``python3 benches/logic.py``) on revision 2e0e317,
which ran 47 cocotb tests with 734 checks and the reset test, with
``failures = 0`` and one listed miss (section 1.12), in 3.44 CPU-minutes.
Run side by side on the same machine, the bench took 4.57 CPU-minutes on
2e0e317 and 3.55 on revision 8832466, before the restart, outage and
refused-write cases, so those cost about 1.0 CPU-minute a run. The machine
was shared, and one revision read up to a third more CPU time in one run
than in another. The parameter sets in ``tests/cases/model_*.json`` come
from ``make model-params`` on the mended pump.

The following table gives band, trim code and dC of the logic for every N.
Every one of the 27 cases calibrated without cal_fail and locked, and
every band and cal_fail equals the model's.

====  ====================  ====================  ====================
N     tt band, trim, dC     ss band, trim, dC     ff band, trim, dC
====  ====================  ====================  ====================
24    28, 11, 102           11, 9, 135            63, 14, 81
25    26, 12, 101           10, 9, 135            63, 15, 78
26    24, 11, 102           9, 9, 135             59, 15, 79
27    22, 11, 102           8, 9, 135             56, 15, 79
28    21, 12, 100           7, 9, 135             53, 15, 79
29    19, 11, 102           6, 9, 135             50, 15, 78
30    18, 12, 101           5, 9, 137             47, 15, 79
31    17, 12, 101           5, 9, 131             45, 15, 79
32    16, 12, 100           4, 9, 133             42, 15, 79
====  ====================  ====================  ====================

vctrl at lock lies between 0.328 and 0.375 V at tt, 0.297 and 0.361 V at ss
and 0.279 and 0.373 V at ff. The lowest is ff at N = 24, where band 63 still
counts above the window at vmid and the end-band rule lets vctrl make up
the rest. The logic's dC lies within two counts of the model's in every
case (section 1.9).

The results of the special cases from the same run are given in the
following table.

=======================  ===================================================
Case                     Result
=======================  ===================================================
cannot calibrate         ring offset -0.429, band 0, cal_fail with the end
                         reason (FAIL = 0x08), as the model, no lock claimed
end band correctable     ring offset -0.197, band 0, trim 9, no cal_fail,
                         lock at vctrl = 0.360 V
slip 2 %                 lock fell 9 cycles after the slip began, none
                         claimed in 1,008 cycles of slip, lock after one
                         recalibration
dC zero                  dC = 0, FAIL = 0x07 (zero, high, clamp), no lock
N written in lock        lock fell 10 cycles after the call, band 18, trim
                         12 at N = 30 as the model, lock at 0.348 V
reset mid calibration    outputs at reset values (band 63), no cal_done,
                         then band 22, trim 11 as the model, lock at 0.328 V
settle from ground       band 7, trim 9, the same as from vmid, lock
settle from rail         band 7, trim 9, the same as from vmid, lock
trim clamp K = 300       model code 3, trim 8, FAIL = 0x04
trim clamp K = 2500      model code 25, trim 16, FAIL = 0x04
trim clamp K = 4000      model code 31, trim 16, FAIL = 0x06 (high, clamp)
manual mode              band 21, trim 11, pfd_en high, no restart on N = 25
=======================  ===================================================

The restart cases are given in the following table. Every restart was back
in its settle wait with band 63 two cycles after the write and locked at
N = 32 (vctrl 0.317 to 0.375 V). The logic's neighbour counts are those of
bands 15 and 16 against a window of 256.

=================  ===============  ===============  ======================
Second write in    Logic band,      Model band,      Logic counts, model
                   trim, dC         trim, dC         counts
=================  ===============  ===============  ======================
settle wait        16, 12, 25       16, 12, 24       260, 253; 260, 253
first trial        16, 12, 24       16, 12, 24       261, 252; 260, 253
mid-search trial   16, 12, 24       16, 12, 24       261, 252; 260, 253
neighbour compare  15, 11, 26       16, 12, 24       260, 252; 260, 253
trim division      15, 11, 26       15, 11, 26       260, 252; 260, 252
=================  ===============  ===============  ======================

These figures are from the parameter sets of revision 13e9d3b, where the
band of the neighbour-compare restart was a listed miss. Its trim code was
the model's own division of the logic's dC, and it locked. With the present
sets that restart ends on the model's band (section 1.12).

In the outage cases every gap and every hold was a loss of lock, set loss
of lock in STATUS, relocked and was cleared by a write of 1. The figures
are given in the following table, where the phase is the model's phase
error at the cycle of relock.

=======================  ====================  ==============  ==============
Outage                   fb edges in the gap   Lock fell       Lock again
=======================  ====================  ==============  ==============
ref held 1 to 9 periods  1 to 8                4 to 5 cycles   260 to 263
                                               after the gap   cycles after,
                                                               phase within
                                                               2.4 ps
ref held 500 to 508      438 to 445, every     4 cycles after  260 cycles,
periods                  count modulo 8        the gap         within 2.1 ps
ref held for 440 to 447  440 to 447 in 502 to  4 cycles after  260 cycles,
fb edges                 510 periods           the gap         within 1.2 ps
ring held 1 to 9 and     none                  6 cycles after  260 to 262
100 periods                                    the hold began  cycles after
                                                               the hold,
                                                               within 2.3 ps
=======================  ====================  ==============  ==============

In the refused-write case every write of N = 23, 33, 40 and 255, WINDOW =
0xF8, TRIM = 40 and BAND = 64 read back the old value (N 26, WINDOW 0x98,
TRIM 12, BAND 24) with STATUS 0x25. No other register, output or status
bit moved, the loop stayed closed and locked, and every call with a bad
value returned its error with no bus access.

The planted fault ``tests/faults/search_reversed.patch`` reverses the
comparison of the band search. The whole bench on a copy of revision
2e0e317 with the patch applied read ``failures = 311``, against 0 on the
clean revision, so the fault is caught.

1.11 Failures met
=================

**Reset test reported unknown outputs while reset was asserted.** rst_n
was initialised low, so no negative edge reached the asynchronous resets
and every flip-flop stayed X until the first clock. The test now asserts
reset by an edge at time zero, as a power-on reset does.

**Trim code one away from the model at tt, N = 25.** The logic counted
dC = 101 and the model 102, and 1170 / 101.5 is 11.5, so the codes were 12
and 11. A count window holds one edge more or less with the fb phase at its
start, and the logic's windows start a few cycles after the model's because
of the synchroniser. The bench took dC within one count and checks the
code against the model's own division of the logic's dC (section 1.9).

**dC two counts away from the model at ss, N = 30.** With the parameter
sets of the mended pump the logic counted dC = 137 and the model 135, with
the same band (5) and code (9). dC is the difference of the counts at vhi
and vlo, and each can gain or lose one edge, so the bound of one count was
too tight by the same argument. The bench now takes dC within two counts.

**Clamp case did not reach above TRIM_MAX.** K = 1800 gave code 18 at tt,
because dC is 101 in the model's tt set against the 73 of the plan. The case
uses K = 2500 (code 25).

**The bench cost 4.1 CPU-minutes** when every bus access took one cycle,
because the C code polled STATUS every other cycle through a thread
switch. An 8-cycle wait before every access, and a slip case that no
longer waits out a full lock time-out, brought the bench to 3.0 to 3.5
CPU-minutes.

**ctypes functions could not be bridged.** ``bridge`` needs a function
with a qualified name, which a ctypes function pointer does not have, so
every C entry point is wrapped in a Python function first.

**Restarts with a 64-cycle settle wait ended one band from the model.**
Four of the five restart cases ended at band 16 against the model's 15
with a settle wait of 64 cycles. The model starts its filter settled at
the vctrl of the write, while the logic's C1 had 64 cycles through the
calibration gate, which is only 1.5 of its time constants (10 pF through
7 plus 10 kOhm). The restart cases keep the 256-cycle settle wait, and only
the cases that need nothing but lock use 64 cycles.

**Long reference gaps left three fb counts untried.** Gaps of 500 to 508
reference periods gave 437 to 444 fb edges in one run, with only five of
the eight counts modulo 8, because the ring slows as vctrl falls through
the gap. The case now also holds ref until 440 to 447 fb edges have passed,
and checks that the long gaps cover every count modulo 8.

**The outage case read its gap before the gap began.** The case and the
bench's model loop both woke on the same falling edge, and the order
between them is not fixed, so the gap could begin one period after the
case had taken its start. The model loop now runs the hold itself and
records the cycles where each outage begins and ends.

1.12 Open items
===============

Yosys (read_slang, synth) reads the RTL without a warning
and Verilator lint reports two unused bits and one unused register. The
bits are the top bit of the per-cycle fb step and bit 17 of the trim
divider's difference, which is 0 whenever the difference is kept. The
register is count_upper of band_search, which the logic bench reads to
print the neighbour counts and which synthesis removes.

Two checks of the logic bench are listed misses. One is a count that the
logic reads one lower than the model at a decision boundary. A window
holds one fb edge more or less with the fb phase at its start, and the
logic and the model start their windows at different phases.

- ratio 28 ff, band: the neighbour compare of bands 33 and 34 counts 258
  and 254 in the logic against the model's 259 and 254 (window 256). The
  logic's counts tie, and a tie keeps the lower band, so the logic keeps
  band 33 where the model keeps 34, with the same code (13). dC is 89
  against 88, inside the check's two counts.

The second is a check of the bench itself. In the reference outage case a
gap of one period held no fb edge. The fb edge that met the missing
reference edge came just before the period began, so DN stays on through
the period with nothing to reset it, pulls vctrl to about 0.04 V and slows
the ring, and the next fb edge falls after the period. The model of the
former ring (revision 05e95ac) at tt, N = 28, band 20 and code 12 gave no
edge in such a gap with fb 3 ps early and one edge with fb 2.7 ps late.
Every longer gap counts its edges.

With the parameter sets of revision 14907c7 the ties fell at N = 30 and ff
(bands 43 and 44) and at N = 28 and ss (dC of 123 against 124, code 10
against 9, from ground and from rail), with those of revision 292a5c9 at
N = 26 and tt and at ff, with those of revision 3b34662 no check missed,
and with those of revision 8d99575 at N = 26 and ss. Each parameter set
moves the counts by a fraction of a count, so the ties move with it. The
runs behind the list are ``make model-params`` on revision b38036e (the
ring on its regulator), which wrote the sets of revision c195289, and
``benches/logic.py`` with them: 734 checks, two failed, which are the two
above.

A reference gap during calibration is not flagged. The count window in
flight takes the edges of the gap, wrapped to at most 7, and the sequence
waits out the gap. Only lock detect reads the watchdog.

==========
2. Flow
==========

pll_ctrl is synthesised, placed and routed by the stock OpenROAD flow
(ORFS) installed at ``$FLOW_HOME``, on its asap7 platform. The script
``flow/run.sh`` runs ``make -C $FLOW_HOME`` with ``flow/config.mk`` in two
parts: ``placed`` (synthesis, floorplan and placement) and ``routed``
(clock tree, routing and the final report). ``make flow`` runs both. It reads every file of ``rtl/*.sv`` with the
slang frontend, top pll_ctrl at its default parameters, and writes every
result, report and log under ``build/flow`` of the project it is run from.
Each run starts from an empty ``build/flow``, because ORFS rebuilds on
changed files and not on changed settings. Nothing is written into
``$FLOW_HOME``.

The flow bench (``python3 benches/flow.py``, the command bench ``flow`` of
``signoff/pll.toml``) runs the placed part and reads the worst setup slack
of the placed design at each corner, with the clocks still ideal. Below
-0.1 ns at either corner the design is not routed, because only hold is
repaired after placement and routing takes about four fifths of the
flow's CPU time. The bench then prints the placed design's slack figures
and no violation count, so that logic_route fails for want of a figure.
Otherwise it runs the routed part and prints ``slack_slow_ns`` and
``slack_fast_ns``, the worst of setup and hold slack at each corner after
extraction with the derate, ``violations``, the count left after the last
detailed-route iteration, and its CPU time. A missing report, a line it
cannot read, a corner or check with no path, or a failed flow makes it
exit non-zero with no figure.

2.1 Settings
============

The settings that differ from the platform's defaults are listed in the
following table.

==================================  ======================  ==================================
Setting                             Value                   Reason
==================================  ======================  ==================================
SYNTH_HDL_FRONTEND                  slang                   the RTL is SystemVerilog
CORNER                              WC                      synthesis maps at the slow
                                                            corner, not the platform's fast
CORNERS                             slow fast               repair and reports at both
SLOW_LIB_FILES                      $(WC_NLDM_LIB_FILES)    SS Liberty, 0.63 V, 100 C
FAST_LIB_FILES                      $(BC_NLDM_LIB_FILES)    FF Liberty, 0.77 V, 0 C
HOLD_SLACK_MARGIN                   20 ps                   hold repaired to 20 ps at both
CORE_UTILIZATION                    30 %                    room for pin access on M1, M2
PLACE_DENSITY                       0.40                    cells spread over the core
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT  1                       a free site each side of a cell
CELL_PAD_IN_SITES_DETAIL_PLACEMENT  1                       the same through legalisation
NUM_CORES                           1                       CPU time (section 2.5)
SKIP_LAST_GASP                      1                       bounds setup repair
SKIP_CTS_REPAIR_TIMING              1                       one repair, after global routing
TNS_END_PERCENT                     5                       repair of the worst 5 % of
                                                            violating endpoints only
POST_DETAIL_PLACE_TCL               flow/placed_paths.tcl   placed worst paths at each corner
POST_FINAL_REPORT_TCL               flow/corner_paths.tcl   worst paths at each corner
==================================  ======================  ==================================

The kit's standard-cell Liberty has no corner at -40 or 125 C, so the flow
times the logic at 0.63 V and 100 C and at 0.77 V and 0 C, with the 5 %
derate on top.

The repairs of the clean run (setup after the floorplan, setup and hold
after global routing) found no violation, so the three settings that bound
repair effort change nothing in it. They keep a
badly constrained run short (section 2.4). The flow's own metrics give the
worst slack over both corners only, so ``flow/corner_paths.tcl`` runs
report_checks at each corner, for setup and hold, on the extracted
parasitics, into ``6_corner_paths.rpt`` headed by the time unit.

2.2 Constraints
===============

``flow/pll_ctrl.sdc`` is written in ps and fF, the units of the asap7
Liberty. Its constraints are listed in the following table.

================  ===================================================================
Item              Constraint
================  ===================================================================
ref_clk           250 MHz (4000 ps)
fb                1 GHz (1000 ps). Band 0 at ff and -40 C runs near 18.2 GHz, about
                  760 MHz over N = 24, and the rest leaves room for vctrl at the rail
Clock groups      ref_clk and fb asynchronous. Every crossing goes through a Gray code
                  and a two-flop synchroniser or a handshake
Derate            set_timing_derate -early 0.95 and -late 1.05, on cells and nets of
                  data and clock paths
Bus inputs        addr, wdata, we, re and rst_n: input delay of half the ref_clk
                  period (2000 ps), because the bus is driven on the falling edge.
                  The release of rst_n is thus timed for recovery and removal
rdata             output delay of half the ref_clk period (2000 ps)
Analog controls   band, trim, cal_en, cal_sel, pfd_en, p_sel and s: output delay 0 on
                  ref_clk, so each is timed to its pin within one period. They set
                  switches and references that are given many cycles to settle, and
                  are timed rather than left false
Hold margin       20 ps, as HOLD_SLACK_MARGIN of the flow
================  ===================================================================

2.3 Results
===========

The results below come from ``signoff sim signoff/pll.toml flow`` on the
files of revision a746606, which printed ``slack_slow_ns = 0.0487``,
``slack_fast_ns = 0.0205`` and ``violations = 0`` and met the rows
logic_slack_slow, logic_slack_fast and logic_route. The sign-off run of
``.ci/run`` on a clean clone of revision a746606 printed the same figures
in 21.1 CPU-minutes. The worst slack at each corner and check, after
extraction with the derate, is given in the following table.

======  ========  ===========  ==============================================
Corner  Check     Slack (ns)   Worst path
======  ========  ===========  ==============================================
slow    setup     0.111        recovery of rst_n at fall_step[0], a register
                               on the falling edge of ref_clk
slow    hold      0.049        synchroniser, fall_meta[2] to fall_sync[2]
fast    setup     0.054        recovery of rst_n at fall_step[0]
fast    hold      0.021        synchroniser, fall_meta[2] to fall_sync[2]
======  ========  ===========  ==============================================

The release of rst_n arrives half a reference period after the rising
edge (section 2.2), which leaves the falling-edge registers of the
watchdog the least setup slack. The worst setup slack of the fb domain is
0.588 ns at the slow corner (ref_gray_sync[1] to gap_edges[3]), and that
of the bus 1.404 ns (addr[1] to band_override[3]). The figures of the
layout are given in the following table.

=================================  =================================================
Figure                             Value
=================================  =================================================
Cells after synthesis              2,872 (387.5 um2), 416 of them flip-flops
Instances after routing            3,583 (420.1 um2), tap, tie and buffer cells
                                   included, and fill cells besides
Die                                39.9 um by 39.9 um
Detailed-route violations          685, 56, 18 and 0 after the four iterations
Antenna violations                 0 nets, 0 pins
Run time                           23.9 minutes, 23.8 CPU-minutes on one thread
Detailed routing                   about 17 CPU-minutes (pin access included)
=================================  =================================================

On revision 1b1b0a5, before the logic was made smaller (section 1.5), the
same flow gave 4,610 cells after synthesis, 5,322 instances after routing
on a die of 46.9 um, and slack of 0.054 ns (slow) and 0.023 ns (fast),
each set by hold in the synchroniser.

The routed layout is shown in ``pll_ctrl_layout.png`` (M2 to M7 and the
cell boundaries). It is made by ``$PYTHON_EXE flow/picture.py`` from
``6_final.gds`` of the run above.

2.4 Planted fault
=================

``tests/faults/sdc_period_ns.patch`` writes the reference period in ns
(4) in the ps SDC, so ref_clk is timed at 250 GHz. It is the fault
sdc_period_ns of ``signoff/pll.toml``, which must fail logic_slack_slow.
The flow bench was run by hand (``python3 benches/flow.py``) on a copy of
the files of revision a746606 with the patch applied. The placed design
missed setup by 1.47 ns at the slow corner, so the bench stopped at the
placement gate and printed ``slack_slow_ns = -1.4735`` and
``slack_fast_ns = -0.6986`` (placed, clocks ideal) and no violation
count. The row fails and the bench does not crash. The run took 3.0
CPU-minutes. In the sign-off run of ``.ci/run`` on a clean clone of
revision a746606 the fault was caught with the same figures in 2.9
CPU-minutes. Before the gate, on revision 1b1b0a5, the same fault was
routed in 30.1 CPU-minutes to 6,962 instances, most of the added ones
being buffers that timing-driven placement inserted, and read
``slack_slow_ns = -1.6332``.

2.5 Run time
============

Detailed routing takes about four fifths of the CPU time. Its first two
iterations take about 7 CPU-minutes each on the logic of revision 2838e1c
(9 on that of revision d81271e), whatever the number of violations left by
the first. In trial runs by hand before revision 1b1b0a5 (``make -C
$FLOW_HOME`` with the settings on the command line), the flow at 40 %
utilisation without padding took 38.6 CPU-minutes on two threads, and
31.5 to 32.9 on one thread at the placements tried. Detailed routing took
the same CPU time on either, while pin access and placement took more on
two, so the flow runs on one thread. The flow bench took 28.3 CPU-minutes
on the logic of revision 1b1b0a5 and 23.8 on the smaller logic of
revision a746606, and the planted fault 3.0 with the placement gate. The
run-time datasheet gives the share of CI (Run time, section 1.11).

2.6 Not run
===========

The flow's ``lvs`` target fails as installed and is never called. Its
``drc`` target (KLayout) is not called either, and signoff judges no
layout of the logic, so the only layout checks are the detailed router's
own count and check_antennas. The GDS, DEF, ODB, SPEF and logs stay in
``build/flow`` and are not committed.
