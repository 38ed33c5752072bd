* ----------------------------------------------------------------------------
* divider.spice   Program and swallow counters after the prescaler
* ----------------------------------------------------------------------------

* ------------------------------------------------------------- flip-flop ---
* Clocked-inverter master and slave with clocked keepers. The slave reads the
* master node directly, so the one-gate overlap of ck and ckb cannot race.
.subckt div_flop vdd vss d ck ckb q qb
* master, open while ck is low
N1  mp   d    vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: 400 ps cycle, light load
N2  m    ck   mp   vdd  pmos_rvt l=20n nfin=1
N3  m    ckb  mn   vss  nmos_rvt l=20n nfin=1
N4  mn   d    vss  vss  nmos_rvt l=20n nfin=1
N5  mi   m    vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: keeper loop only
N6  mi   m    vss  vss  nmos_rvt l=20n nfin=1
N7  kp   mi   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: keeper
N8  m    ckb  kp   vdd  pmos_rvt l=20n nfin=1
N9  m    ck   kn   vss  nmos_rvt l=20n nfin=1
N10 kn   mi   vss  vss  nmos_rvt l=20n nfin=1

* slave, open while ck is high
N11 sp   m    vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: drives q and the next stage
N12 q    ckb  sp   vdd  pmos_rvt l=20n nfin=1
N13 q    ck   sn   vss  nmos_rvt l=20n nfin=1
N14 sn   m    vss  vss  nmos_rvt l=20n nfin=1
N15 qb   q    vdd  vdd  pmos_rvt l=20n nfin=2   $ 2 fins: qb is the strong output
N16 qb   q    vss  vss  nmos_rvt l=20n nfin=2
N17 hp   qb   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: keeper
N18 q    ck   hp   vdd  pmos_rvt l=20n nfin=1
N19 q    ckb  hn   vss  nmos_rvt l=20n nfin=1
N20 hn   qb   vss  vss  nmos_rvt l=20n nfin=1

CW_m   m   0 {cwire}
CW_mi  mi  0 {cwire}
CW_mp  mp  0 {cwire}
CW_mn  mn  0 {cwire}
CW_kp  kp  0 {cwire}
CW_kn  kn  0 {cwire}
CW_sp  sp  0 {cwire}
CW_sn  sn  0 {cwire}
CW_hp  hp  0 {cwire}
CW_hn  hn  0 {cwire}
.ends div_flop

* -------------------------------------------------------------- inverter ---
.subckt div_inv vdd vss a y
N1  y    a    vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: static levels only
N2  y    a    vss  vss  nmos_rvt l=20n nfin=1
.ends div_inv

* --------------------------------------------------------------- divider ---
.subckt divider vdd vss clk p_sel s0 s1 s2 fb mc

* clock buffer
N1  ckb  clk  vdd  vdd  pmos_rvt l=20n nfin=2   $ 2 fins: one gate load on the prescaler
N2  ckb  clk  vss  vss  nmos_rvt l=20n nfin=2
N3  ck   ckb  vdd  vdd  pmos_rvt l=20n nfin=3   $ 3 fins: 20 clock gates, 25 ps edges
N4  ck   ckb  vss  vss  nmos_rvt l=20n nfin=3

* program counter
* A four-bit shift register fed back through d0 = nand(q2, q3 + q1 ~p_sel)
* runs through 7 states for P = 7 and 6 for P = 6, and every other state
* falls into that cycle, so no reset is needed.
X0  vdd vss d0 ck ckb q0 q0b div_flop
X1  vdd vss q0 ck ckb q1 q1b div_flop
X2  vdd vss q1 ck ckb q2 q2b div_flop
X3  vdd vss q2 ck ckb q3 q3b div_flop
XP  vdd vss p_sel p_selb div_inv

N5  d0   q2   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: 400 ps to settle
N6  d0   q3   ra   vdd  pmos_rvt l=20n nfin=1
N7  ra   q1   vdd  vdd  pmos_rvt l=20n nfin=1
N8  ra   p_selb vdd vdd pmos_rvt l=20n nfin=1
N9  d0   q2   rb   vss  nmos_rvt l=20n nfin=1
N10 rb   q3   vss  vss  nmos_rvt l=20n nfin=1
N11 rb   q1   rc   vss  nmos_rvt l=20n nfin=1
N12 rc   p_selb vss vss nmos_rvt l=20n nfin=1

* swallow thresholds
* g1 to g4 are high while S is at least 1 to 4. They change only with S.
N13 t1   s0   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: static
N14 t2   s1   t1   vdd  pmos_rvt l=20n nfin=1
N15 g1b  s2   t2   vdd  pmos_rvt l=20n nfin=1
N16 g1b  s0   vss  vss  nmos_rvt l=20n nfin=1
N17 g1b  s1   vss  vss  nmos_rvt l=20n nfin=1
N18 g1b  s2   vss  vss  nmos_rvt l=20n nfin=1
XG1 vdd vss g1b g1 div_inv

N19 t3   s1   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: static
N20 g2b  s2   t3   vdd  pmos_rvt l=20n nfin=1
N21 g2b  s1   vss  vss  nmos_rvt l=20n nfin=1
N22 g2b  s2   vss  vss  nmos_rvt l=20n nfin=1
XG2 vdd vss g2b g2 div_inv

N23 t4   s1   vdd  vdd  pmos_rvt l=20n nfin=1   $ 1 fin: static
N24 t4   s0   vdd  vdd  pmos_rvt l=20n nfin=1
N25 g3b  s2   t4   vdd  pmos_rvt l=20n nfin=1
N26 g3b  s1   t5   vss  nmos_rvt l=20n nfin=1
N27 t5   s0   vss  vss  nmos_rvt l=20n nfin=1
N28 g3b  s2   vss  vss  nmos_rvt l=20n nfin=1
XG3 vdd vss g3b g3 div_inv

* swallow counter
* The prescaler reads mc four ring cycles after the counter edge, which is
* 0.5 ns at N = 31 and 7.75 GHz. So mc is decoded one prescaler cycle early
* from the counter state and retimed by its own flip-flop: it then settles one
* flip-flop delay after the counter edge. The four terms pick the states
* before positions 0 to 3 of the period, each enabled by its threshold.
N29 mcn  q2b  u1   vss  nmos_rvt l=20n nfin=1   $ 1 fin: 400 ps to settle
N30 u1   q3   u2   vss  nmos_rvt l=20n nfin=1
N31 u2   g1   vss  vss  nmos_rvt l=20n nfin=1
N32 mcn  q0   u3   vss  nmos_rvt l=20n nfin=1
N33 u3   q1b  u4   vss  nmos_rvt l=20n nfin=1
N34 u4   g2   vss  vss  nmos_rvt l=20n nfin=1
N35 mcn  q1   u5   vss  nmos_rvt l=20n nfin=1
N36 u5   q2b  u6   vss  nmos_rvt l=20n nfin=1
N37 u6   g3   vss  vss  nmos_rvt l=20n nfin=1
N38 mcn  q2   u7   vss  nmos_rvt l=20n nfin=1
N39 u7   q3b  u8   vss  nmos_rvt l=20n nfin=1
N40 u8   s2   vss  vss  nmos_rvt l=20n nfin=1

N41 w1   q2b  vdd  vdd  pmos_rvt l=20n nfin=2   $ 2 fins: four in series
N42 w1   q3   vdd  vdd  pmos_rvt l=20n nfin=2
N43 w1   g1   vdd  vdd  pmos_rvt l=20n nfin=2
N44 w2   q0   w1   vdd  pmos_rvt l=20n nfin=2
N45 w2   q1b  w1   vdd  pmos_rvt l=20n nfin=2
N46 w2   g2   w1   vdd  pmos_rvt l=20n nfin=2
N47 w3   q1   w2   vdd  pmos_rvt l=20n nfin=2
N48 w3   q2b  w2   vdd  pmos_rvt l=20n nfin=2
N49 w3   g3   w2   vdd  pmos_rvt l=20n nfin=2
N50 mcn  q2   w3   vdd  pmos_rvt l=20n nfin=2
N51 mcn  q3b  w3   vdd  pmos_rvt l=20n nfin=2
N52 mcn  s2   w3   vdd  pmos_rvt l=20n nfin=2

XM  vdd vss mcn ck ckb mcr mc div_flop

* feedback output
N53 fb   q3b  vdd  vdd  pmos_rvt l=20n nfin=2   $ 2 fins: drives the PFD input
N54 fb   q3b  vss  vss  nmos_rvt l=20n nfin=2

CW_ckb    ckb    0 {cwire}
CW_ck     ck     0 {cwire}
CW_d0     d0     0 {cwire}
CW_q0     q0     0 {cwire}
CW_q0b    q0b    0 {cwire}
CW_q1     q1     0 {cwire}
CW_q1b    q1b    0 {cwire}
CW_q2     q2     0 {cwire}
CW_q2b    q2b    0 {cwire}
CW_q3     q3     0 {cwire}
CW_q3b    q3b    0 {cwire}
CW_p_selb p_selb 0 {cwire}
CW_ra     ra     0 {cwire}
CW_rb     rb     0 {cwire}
CW_rc     rc     0 {cwire}
CW_t1     t1     0 {cwire}
CW_t2     t2     0 {cwire}
CW_t3     t3     0 {cwire}
CW_t4     t4     0 {cwire}
CW_t5     t5     0 {cwire}
CW_g1b    g1b    0 {cwire}
CW_g2b    g2b    0 {cwire}
CW_g3b    g3b    0 {cwire}
CW_g1     g1     0 {cwire}
CW_g2     g2     0 {cwire}
CW_g3     g3     0 {cwire}
CW_mcn    mcn    0 {cwire}
CW_mcr    mcr    0 {cwire}
CW_u1     u1     0 {cwire}
CW_u2     u2     0 {cwire}
CW_u3     u3     0 {cwire}
CW_u4     u4     0 {cwire}
CW_u5     u5     0 {cwire}
CW_u6     u6     0 {cwire}
CW_u7     u7     0 {cwire}
CW_u8     u8     0 {cwire}
CW_w1     w1     0 {cwire}
CW_w2     w2     0 {cwire}
CW_w3     w3     0 {cwire}
.ends divider
