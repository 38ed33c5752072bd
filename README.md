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

The table gives every figure measured so far. Each names its bench, corner
and run, and whether it comes from the schematic or the model. No figure comes
from an extracted layout, because there is no layout yet. Rows that are not
met, and every part of the specification that is not built, are listed in
`signoff/pending`.

RESULTS_TABLE

## 2. Commands

The main job is the closed loop at the typical corner. It builds the
netlists and runs the loop bench through sign-off:

    make lock-tt

The tests, which `.ci/run` calls, build every netlist, check the house netlist
rules and run the measurement tests:

    make test

`make lock-full` runs the whole transistor loop from the phase step at the
typical corner. It is not part of CI (section 4.3 of `doc/loop.rst`).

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
| tools | netlist rules and schematic drawing scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | datasheet sections, design review, design failures |
