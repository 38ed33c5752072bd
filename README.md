# gwaith-clock

gwaith-clock is a 6.0 to 8.0 GHz integer-N transmit-clock PLL for a
serial-link PHY, designed at transistor level on the ASAP7 predictive FinFET
PDK at 0.7 V. A 250 MHz reference is compared with the divided ring output in
a tri-state PFD. A source-switched charge pump with a replica amplifier drives
a series R-C filter with a shunt capacitor, whose voltage starves a
three-stage inverter ring with a 6-bit switched-capacitor band bank. A TSPC
4/5 prescaler with program and swallow counters divides by N = 4P + S
(N = 24 to 32). A beta multiplier sets every current, and its trim sets the
pump current.

```
 ref_in ─► inbuf ─► ┌─────┐ up  ┌────────┐ vctrl ┌──────┐   ┌──────────┐
                    │ pfd │────►│ cp     │──┬───►│ osc  │──►│ outbuf   │──► clk_out (20 fF)
             fb ──► │     │────►│ +cpamp │  │    │ 3 st │   └──────────┘
                    └─────┘ dn  └───▲────┘  │    └──┬───┘
                        ▲           │  ┌────┴───┐   │ band[5:0]
                        │      vbn,vbp │ lf     │   ▼
                        │  bias ◄─trim │ +calsw │ prescaler 4/5 ◄── mc
                        │      [4:0]   └────▲───┘   │
                        │           calref ─┘ vcal  │
                        └── fb ◄── program P ◄──────┤
                                   swallow S ───────┘
```

## 1. Results

No figure comes from an extracted layout, because there is no layout yet.
Rows that are not met, and every part of the specification that is not
built, are listed in `signoff/pending`.

The first table gives the figures of the locked rows. "sign-off" is the
run `signoff run signoff/pll.toml` of this revision, made by `.ci/run` on a
clean clone. Every figure comes from the schematic netlists (xschem leaves
with wire loads), none from the model.

| Row | Figure | Limit | Worst | Corner | Bench and run |
|---|---|---|---|---|---|
| osc_low_edge | fmin_ghz | at most 6.0 GHz | 5.84 GHz | ff -40 C | osc, sign-off |
| osc_high_edge | fmax_ghz | at least 8.0 GHz | 8.82 GHz | tt 125 C | osc, sign-off |
| osc_band_overlap | overlap_pct | at least 3 % | 8.2 % | ss 125 C | osc, sign-off |
| cp_mismatch | mismatch_pct | at most 5 % | 9.28 % (missed) | ss 125 C | pump, sign-off |
| lock_tt | settled_ps | at most 10 ps | 4.70 ps | tt | loop settling deck, sign-off |
| lock_frequency_tt | freq_error_ppm | at most 100 ppm | 0.64 ppm | tt | loop settling deck, sign-off |
| lock_count_tt | count_error | 0 | 0 | tt | loop in-lock run, transistors, sign-off |
| lock_correction_tt | correction_ratio | 0.5 to 2 | 1.20 | tt | loop in-lock run, transistors, sign-off |
| power | power_mw | at most 12 mW | 0.98 mW | tt | loop in-lock run, transistors, sign-off |
| divider_count (own row) | count_error | 0 | 0 | tt, ss, ff | divider, sign-off |
| divider_count_fast (own row) | count_error_fast | 0 | 0 | tt, ss, ff | divider, sign-off |

The rows lock, lock_frequency, lock_count and lock_correction apply at
every corner. The next table gives their figures at each corner, from the
same sign-off run of the loop bench.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock (settled_ps) | at most 10 ps | 4.70 | 83.9 (missed) | 2.32 |
| lock_frequency (freq_error_ppm) | at most 100 ppm | 0.64 | 6.70 | 0.01 |
| lock_count (count_error) | 0 | 0 | 0 | 0 |
| lock_correction (correction_ratio) | 0.5 to 2 | 1.20 | 4.85 (missed) | 1.02 |
| power_mw (tt row only) | at most 12 mW | 0.98 | 0.67 | 1.52 |

At ss the off pump sources leak about 1.2 uA at 125 C, so the loop settles
with fb 84 ps early and the in-lock charge is dominated by the leak. Both
misses are open rows in `signoff/pending`.

The last table gives block figures that the loop rests on, printed by the
loop bench at each corner in the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen at vdd/2 for N = 28 | 21 | 7 | 53 |
| lock voltage | 0.357 V | 0.329 V | 0.371 V |
| Kvco at the lock voltage | 3.55 GHz/V | 3.70 GHz/V | 3.44 GHz/V |
| calref vhi - vlo | 99.1 mV | 129.1 mV | 81.3 mV |
| trim code | 11 | 8 | 14 |
| Icp at the lock voltage | 72.8 uA | 58.6 uA | 93.0 uA |
| divider delay, clock to fb at N = 28 | 85.6 ps | 118.3 ps | 63.7 ps |

The reference spur, the random mismatch, every model row and every logic row
are not measured yet, because their benches, the model and the logic are not
built. `signoff/pending` lists each with its reason. The datasheet sections
in `doc/` give the block figures with the run behind each.


## 2. Commands

The main job is the closed loop at the typical corner. It builds the
netlists and runs the loop bench through sign-off:

    make lock-tt

The tests, which `.ci/run` calls, build every netlist, check the house netlist
rules and run the measurement tests:

    make test

`make lock-full` runs the whole transistor loop from the phase step at the
typical corner. It is not part of CI, and its record is in the closed-loop
datasheet section (Closed loop, section 1.5).

## 3. Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 PDK
(`$PDK_ROOT/asap7`), xschem, Python 3 with NumPy and pytest, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/pll.toml`
judges the design against the locked limits. Only a last line of
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failure is on the pending list, and is not a sign-off.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/leaves | xschem leaf cells, one block a file |
| circuits | hand-written SPICE levels (osc, divider, pll) and the wire load |
| xschem | device symbols and the xschemrc |
| benches | benches and the measurement code |
| tests | measurement tests and their cases |
| tools | netlist rules, device lists and plots |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | datasheet sections, design review, design failures |
