# gwaith-clock

gwaith-clock is an integer-N transmit-clock PLL for a serial-link PHY on the
ASAP7 predictive FinFET PDK at 0.7 V. It multiplies a 250 MHz reference by
N = 24 to 32 to give 6.0 to 8.0 GHz. A tri-state PFD and a source-switched
charge pump with a replica amplifier drive a series R-C filter with a shunt
capacitor, whose voltage starves a three-stage inverter ring with a 6-bit
switched-capacitor band bank. A TSPC 4/5 prescaler with program and swallow
counters divides by N = 4P + S. A beta multiplier sets every current, and
its trim sets the pump current. The controller pll_ctrl picks the ring band
and the trim code, closes the loop and watches lock, and is programmed over
an 8-bit register bus.

The pll subcircuit is designed at transistor level, and its figures come
from ngspice on the schematic netlists with estimated wire loads, because
no analog block is drawn. pll_ctrl is synthesisable SystemVerilog, which
the stock OpenROAD flow routes, and the transistor decks co-simulate it
through ngspice's d_cosim on Icarus. An edge-by-edge Python model of the
loop, with parameters measured on the same netlists, gives the lock time,
bandwidth, phase margin and jitter, which a transistor run cannot reach.

The PLL and its controller are shown below. pll_ctrl drives the control
pins of the same names.

```
 ref_in ─► inbuf ─► ┌─────┐ up  ┌────────┐ vctrl ┌──────┐   ┌────────┐
                    │ pfd │────►│ cp     │──┬───►│ osc  │──►│ outbuf │──► clk_out (20 fF)
             fb ──► │     │────►│ +cpamp │  │    │ 3 st │   └────────┘
                    └──▲──┘ dn  └───▲────┘  │    └─▲──┬─┘
           pfd_en ─────┘     vbn,vbp│  ┌────┴───┐  │  │ p2
                   trim ──► bias ───┘  │ lf     │  │  ▼
       cal_en, cal_enb ───────────────►│ +calsw │  │ prescaler 4/5 ◄─── mc ──┐
                                       └────▲───┘  │  │                      │
             sel0, sel1 ──► calref ─────────┘ vcal │  ▼                      │
                                          band ────┘ program P, swallow S ───┘
                                                     ▲              │
                                     p_sel, s0..s2 ──┘              └──► fb

                   ┌──────────────────────────────────────┐
 ref_in ──────────►│ ref_clk                         band ├──► band0..band5
 fb ──────────────►│ fb                              trim ├──► trim0..trim4
 rst_n ───────────►│ rst_n        pll_ctrl         cal_en ├──► cal_en, and cal_enb inverted
 addr, wdata ─────►│ register bus           cal_sel[1:0] ├──► sel1, sel0
 we, re ──────────►│                               pfd_en ├──► pfd_en
 rdata ◄───────────│                        p_sel, s[2:0] ├──► p_sel, s2..s0
                   └──────────────────────────────────────┘
```

## 1. Quick start

From the root of a clone, with `PDK_ROOT` naming the folder that holds
`asap7`, the tests and the main job are run by two commands:

    make test
    make lock

`make test` creates `build/venv` with NumPy, pytest, cocotb and
matplotlib from PyPI, builds every netlist from the xschem sheets, checks
the house netlist rules and the device lists of the sheets, and runs the
tests in `tests`. It ends with pytest's count of passed tests (765 passed
in the CI run of revision c7f1f6b). On a fresh clone of revision 2644586,
with 558 tests and an empty HOME, it took 1.3 CPU-minutes and 1.4 minutes
of wall time, the downloads included.

`make lock` is the main job, the closed loop at the typical corner
(`make lock CORNER=ss` or `CORNER=ff` for the others). It measures what
the loop deck needs on the schematic netlists (the ring's band and tuning
curve, the pump trim code from calref, the pump currents, the divider and
input-buffer delays) and then runs the settling deck, in which pll_core
is on transistors and the ring and divider are behavioural, fitted to the
measured tuning curve. The deck takes a 0.5 ns phase step and settles
for 600 ns. It stops two reference cycles into the 0.5 % step of the
reference frequency, which the loop bench follows for 60 cycles to compare
the model, because the result needs no step response. A line is printed
as each block run ends and as the deck starts and ends, and the last line
is the result, here from `.ci/run` on a clean clone of revision 1db3348:

    loop tt: locked, N = 28, output 6.999992 GHz, band 18, code 11, settled phase error 3.47 ps, frequency error 0.80 ppm, waveforms build/lock_tt/settle/settle_waves.txt

Locked means that the settled phase error and the frequency error are
within the limits of the rows lock and lock_frequency. The output
frequency is N times that of fb over the last 40 reference cycles before
the frequency step. The waveform file holds time, ref, fb, vctrl and
pfd_en under a header line. The job exits with status 1 when the loop is
not locked, and stops with a message naming the corners when CORNER is
not one of them. Both `make` and the runner stop at once when
`$PDK_ROOT` lacks the asap7 model files. The run above took 140
CPU-seconds, of which the settling deck took 81. On the fresh clone of
revision 2644586, before the settling deck's larger time step (Run time,
section 1.14), it took 5.9 CPU-minutes and 6.0 minutes of wall time. One
ngspice process runs at a time, so a second core does not shorten either
command.

The shortened deck gives the settled figures of the whole one. Its
waveforms were identical in every written digit up to 605 ns, past the end of the
settled window at 598 ns, in the run above against the loop bench's
deck of a standalone run (`python3 benches/loop.py --corner tt`, revision
2f9b9bc), which took 6.0 CPU-minutes for the deck alone.

The main job leaves the in-lock run on every transistor (count error,
pump correction and power), the model's agreement with the settling deck,
the other benches and the other corners to the sign-off run, and its
result line is not a sign-off (section 4). In the same standalone run the
whole loop bench took 21.8 CPU-minutes, of which the in-lock run took
13.5. `signoff sim signoff/pll.toml loop --corner tt` runs the whole loop
bench at one corner.

`make flow` runs the stock OpenROAD flow on pll_ctrl into `build/flow`,
and `python3 benches/flow.py` runs it and prints its slack and routing
figures. `make logic` runs the logic bench (pll_ctrl and the C bring-up code in
cocotb on Icarus, closed around the model, and the Icarus reset test).
`make model-params` writes the model's parameter sets for it from block
runs at tt, ss and ff. `make device-lists` renews the sheets' reference
device lists after a change of circuit.

`make wires-double` runs every row at every corner with the wire loads
doubled (Wire-load margins), `make crossings` runs each block's bench
between the sign-off corners (Crossings), and `make deadzone` the PFD and
pump charge near zero phase error (PFD datasheet, section 2.3). `make
osc-ends` runs the osc bench at every corner, each run at -40 and 125 C,
and tabulates the five osc figures in `build/osc-ends/table.txt` with the
end that binds each (Run time, section 1.16). `make finload-check` runs
rings of the kit's extracted cells against their schematics, bare and with
the per-fin device load, at every corner and compares their input
capacitance with the Liberty (Wire-load margins, section 2). None of them
is part of CI. `python3 benches/supply.py --corner tt` (or ss, ff, with
`--temp T`) runs the supply bench outside sign-off: the ring on its
regulator behind the package network, at its 7 GHz lock point, with
pushing, the 250 MHz tone spur, the supply-noise jitter estimate and the
regulator's own deck (Supply bench). It writes the includes of its
committed decks (`benches/decks/supply_ring.sp`, `supply_forced.sp`,
`supply_ac.sp` and `ringreg.sp`) into `build/supply`, where each can be
opened in ngspice. The loop bench's transistor runs use the committed deck
`benches/decks/pll_lock.sp`: each run folder holds the deck as `in_lock.sp`
(and `free_run.sp`) beside its include `in_lock.inc`, and `ngspice
in_lock.sp` opens it there. `.ci/run` times the reference deck
`benches/decks/reference_speed.sp` before any other run and prints its
milliseconds a point beside its CPU total, so that CPU figures from
different machines can be compared.

`make lock-full` runs the whole transistor loop from the phase step at the
typical corner. It is not part of CI, and its record is in the closed-loop
datasheet section (Closed loop, section 1.5).

## 2. Results

The logic's slack and routing figures come from the routed layout of
pll_ctrl, which the stock OpenROAD flow builds (Calibration and lock
logic, section 2). No analog figure comes from a layout, because no analog
block is drawn on ASAP7. The doubled wire loads stand in for the layout's
parasitics (Wire-load margins).
Rows that are not met, and every part of the specification that is not
built, are listed in `signoff/pending`, which `.ci/run` prints.

The figures below come from run D, `.ci/run` on a clean clone of revision
1db3348 (empty HOME, 8 cores), but for those of the in-lock run, which
come from run L (named below the first table). Run D's sign-off run ended
`SIGNOFF OPEN pll (not signed off)`, so the design is not signed off. Every locked row is
met, all four planted faults were caught, and the spec check is open on
the two own rows on the part under the specification's offsets that stand
in the pending list: the off pump's leak in the lock window
(cp_leak_offsets, tt and ss) and one calibration that clamps at TRIM_MAX
on an extreme seed at ff (trim_cal_fail). The ring runs from its own
regulated supply (vddr, 0.565 V), which a linear regulator makes from vdd
(Ring supply regulator), and the supply bench feeds the IP through a
package network (Supply bench).
The transistor figures come from the schematic netlists (xschem leaves
with wire loads and the per-fin device load of Wire-load margins, section
2). The model figures come from the edge-by-edge model, whose parameters
the model bench measures on the same schematic netlists at the same
corner. The first table gives the worst figure of each locked row.

| Row | Figure | Limit | Worst | Corner | Bench, source | Run |
|---|---|---|---|---|---|---|
| osc_low_edge | fmin_ghz | at most 6.0 GHz | 5.32 GHz | ff 125 C | osc, schematic | D |
| osc_high_edge | fmax_ghz | at least 8.0 GHz | 8.91 GHz | ff 125 C | osc, schematic | D |
| osc_band_overlap | overlap_pct | at least 3 % | 9.61 % | ss 125 C | osc, schematic | D |
| cp_mismatch | mismatch_pct | at most 5 % | 0.355 % | ss 125 C | pump, schematic | D |
| cp_mismatch_random | mismatch_pct | at most 15 % | 14.33 % | ss | mismatch, schematic | D |
| ref_spur | spur_dbc | at most -35 dBc | -44.94 dBc | ff 125 C | pump spur runs, schematic | D |
| ref_spur_stretch (stretch) | spur_dbc | at most -40 dBc | -44.94 dBc | ff 125 C | pump spur runs, schematic | D |
| lock | settled_ps | at most 10 ps | 3.61 ps | ff | loop settling deck, schematic | D |
| lock_frequency | freq_error_ppm | at most 100 ppm | 5.84 ppm | ss | loop settling deck, schematic | D |
| lock_count | count_error | 0 | 0 | every corner | loop in-lock run, transistors | L |
| lock_correction | correction_ratio | 0.5 to 2 | 0.72 | tt | loop in-lock run, transistors | L |
| power | power_mw | at most 12 mW | 1.42 mW | tt | loop in-lock run, transistors | L |
| model_phase_step | phase_step_pct | at most 20 % | 4.21 % | ff | loop, model against settling deck | D |
| model_frequency_step | freq_step_pct | at most 20 % | 11.52 % | ff | loop, model against settling deck | D |
| lock_time | lock_us | at most 2 us | 1.36 us | ss | model | D |
| bandwidth | bw_mhz | 7 to 13 MHz | 11.17 MHz | ss | model | D |
| phase_margin | pm_deg | at least 50 deg | 55.3 deg | ss | model | D |
| lock_control_voltage | vctrl_v | 0.2 to 0.5 V | 0.304 V | ss | model | D |
| jitter | jitter_ps | at most 5 ps | 4.51 ps | ss | model (estimate) | D |
| logic_bench | failures | 0 | 0 of 734 checks, 2 listed misses | | logic, model parameter sets | D |
| logic_slack_slow | slack_slow_ns | at least 0 ns | 0.049 ns | slow Liberty, 5 % derate | flow, routed layout | D |
| logic_slack_fast | slack_fast_ns | at least 0 ns | 0.021 ns | fast Liberty, 5 % derate | flow, routed layout | D |
| logic_route | violations | 0 | 0 | | flow, routed layout | D |
| osc_top_edge (own row) | top_edge_ghz | at least 8.8 GHz | 10.35 GHz | ss 125 C | osc, schematic | D |
| osc_bottom_edge (own row) | bottom_edge_ghz | at most 5.7 GHz | 4.30 GHz | ff -40 C | osc, schematic | D |
| cp_leak (own row) | leak_pct | at most 0.1 % | 0.0973 % | ss 125 C | pump, schematic | D |
| divider_count (own row) | count_error | 0 | 0 | every corner | divider, schematic | D |
| divider_count_fast (own row) | count_error_fast | 0 | 0 | every corner | divider, schematic | D |
| calref_settling (own row) | calref_settle_ns | at most 150 ns | 107.2 ns | ss | pump, schematic | D |
| supply_pushing (own row) | pushing_ghz_per_v | at most 5 GHz/V | 1.27 GHz/V | ss -40 C | supply, schematic | D |
| supply_spur (own row) | spur_dbc | at most -40 dBc | -61.50 dBc | ff -40 C | supply, schematic | D |
| regulator_phase_margin (own row) | regulator_phase_margin_deg | at least 60 deg | 64.6 deg | ss -40 C | supply, schematic | D |
| regulator_startup (own row) | regulator_startup_ns | at most 1000 ns | 790 ns | ss -40 C | supply, schematic | D |
| regulator_vddr_low (own row) | regulator_vddr_low_v | at least 0.525 V | 0.557 V | ff 125 C | supply, schematic | D |
| regulator_vddr_high (own row) | regulator_vddr_high_v | at most 0.605 V | 0.573 V | ss -40 C | supply, schematic | D |
| lock_start_vddr (own row) | start_vddr_mv | within 1 mV | -0.011 mV | ff | loop in-lock run, transistors | L |
| lock_start_drift (own row) | vctrl_drift_mv | within 15 mV | +7.92 mV | ss | loop in-lock run, transistors | L |

The loop rows hold at every corner. Both loop decks take band, trim and
pfd_en from pll_ctrl, co-simulated in Icarus through ngspice's d_cosim
(Closed loop, section 1.6). The next table gives each corner's figure from
the loop bench of the same run, and the in-lock figures from run L,
`.ci/run` on a clean clone of revision c7f1f6b (empty HOME, 8 cores,
`SIGNOFF OPEN` on the same two pending rows, all four planted faults
caught), whose in-lock run starts with the regulator carrying the ring;
its loop settling and model figures equal run D's.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock (settled_ps) | at most 10 ps | 3.47 | 0.47 | 3.61 |
| lock_frequency (freq_error_ppm) | at most 100 ppm | 0.81 | 5.84 | 0.06 |
| lock_count (count_error) | 0 | 0 | 0 | 0 |
| lock_correction (correction_ratio) | 0.5 to 2 | 0.72 | 1.11 | 1.49 |
| power_mw (tt row only) | at most 12 mW | 1.42 | 1.15 | 1.81 |
| lock_start_vddr (start_vddr_mv) | within 1 mV | -0.009 | +0.005 | -0.011 |
| lock_start_drift (vctrl_drift_mv) | within 15 mV | -0.58 | +7.92 | -6.35 |
| model_phase_step (phase_step_pct) | at most 20 % | 3.24 | 4.16 | 4.21 |
| model_frequency_step (freq_step_pct) | at most 20 % | 5.59 | 6.08 | 11.52 |

The settled phase error is that of the pump's switches, which couple
charge into the filter at each reset pulse (Reference Buffer, PFD,
Calibration Reference, Filter, section 2.4). The loop's power at tt fell
from 1.58 mW in run C, the ring on vdd, to 1.42 mW in run L, because the
ring draws less on its regulated supply. vctrl moves by up to 7.9 mV over
the in-lock window, because the PLL's own ring misses the tuning curve's
lock voltage by up to about 0.5 % (pending inlock_lock_point).

The model rows hold at every corner and every N from 24 to 32. The model
bench prints the worst over N (lock time, jitter), the lowest (phase
margin), or the value with least margin to either limit (bandwidth,
control voltage). The figures are from the same run.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time (lock_us) | at most 2 us | 1.29 | 1.36 | 1.20 |
| bandwidth (bw_mhz) | 7 to 13 MHz | 10.48 | 11.17 | 10.37 |
| phase_margin (pm_deg) | at least 50 deg | 57.8 | 55.3 | 55.6 |
| lock_control_voltage (vctrl_v) | 0.2 to 0.5 V | 0.368 | 0.304 | 0.392 |
| jitter (jitter_ps, estimate) | at most 5 ps | 3.42 | 4.51 | 2.80 |

The jitter is an estimate from the ring's impulse sensitivity and device
noise from `.noise`, with the BSIM-CMG flicker defaults, because ASAP7 has
no flicker parameters of its own. The ring's part holds the noise of its
regulated supply, which is the largest part at every corner and raised
the jitter from 1.49 / 3.41 / 0.70 ps in run C (pending regulator_noise).
Broadband noise of 100 nV/rtHz on the IP's vdd would add 0.28 to 0.51 ps
rms beside it (supply bench in run D, Supply bench).

The pump, spur and mismatch figures, at TRIM_MIN (8) and TRIM_MAX (16), are
given in the next table, from the same run. The spur is the worst over
vout 0.2, 0.35 and 0.5 V, from the fundamental of the locked-state ripple
on vctrl and the ring's gain measured in the same bench run (Charge pump,
section 4.8).

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct, pump, -40 C / 125 C | 0.077 / 0.315 | 0.059 / 0.355 | 0.094 / 0.338 |
| leak_pct, pump, -40 C / 125 C | 0.0015 / 0.0582 | 0.0162 / 0.0973 | 0.0002 / 0.0298 |
| spur_dbc, pump, -40 C / 125 C | -68.14 / -47.40 | -63.76 / -49.80 | -67.18 / -44.94 |
| mismatch_pct, 30 seeds | 10.80 | 14.33 | 14.00 |
| leak_lock_pct, 30 seeds (own row, at most 0.25 %) | 0.570, missed | 4.279, missed | 0.026 |
| leak_pct, 30 seeds, 0.2 to 0.5 V | 3.93 | 7.23 | 0.76 |
| trim_spread_pct, 30 seeds (aim about 5 %) | 5.09 | 3.73 | 7.12 |
| bandwidth after trim, extreme seeds (MHz, own rows 7 to 13) | 9.02 to 11.28 | 9.78 to 11.67 | 9.40 to 9.91 |
| phase margin after trim, extreme seeds (deg, own row at least 50) | 57.2 | 54.5 | 55.3 |
| trim_cal_fail, extreme seeds (own row 0) | 0 | 0 | 9, missed |
| calref_settle_ns, pump (own row at most 150 ns) | 74.3 | 107.2 | 49.5 |

With the wire loads doubled, every row that ran was met at every corner
on the ring on vdd (`make wires-double` on revision 5203237, Wire-load
margins), which has not been run again on the ring on its regulator. The
mismatch bench stopped at ss there, because the committed model parameter
set, measured at the sign-off load, was 1.31 % off its ring, so its rows
at ss were not measured at the doubled load. Between the corners two
figures miss, the pump leak at ss devices with the passives at 0.8
(Crossings, section 1.3) and the regulator's phase margin, 59.9 deg with ff
devices cold and the passives at 1.2 (Crossings, section 1.4), which the
pending list holds.

The replica amplifier's input pairs of 16 units a side and mirrors of 32
units hold the random mismatch within 15 % at every corner (Charge pump,
section 5.1), with 0.67 % of margin at ss in this draw. pll_ctrl routes in
the stock OpenROAD flow with no violation and positive slack at both
Liberty corners with the 5 % derate (Calibration and lock logic, section
2.3). In run D, `.ci/run` took 27 minutes of wall time on 8 cores and
printed 92.1 CPU-minutes, children included, against its budget of 150,
with the reference deck at 0.461 ms a point. The supply bench took 14.5 of them.
The CPU time of each bench at each corner is in the run-time datasheet
(Run time, section 1.18).

## 3. Pins

### 3.1 pll

The pll subcircuit (`circuits/pll.spice`) is the whole PLL. Its pins are
given in the following table. Every digital pin swings between vss and vdd
(0.7 V CMOS). The loads are the gate fins that each pin drives inside pll,
counted on the schematic netlists, and every local net also carries the
estimated wire load of 0.15 fF.

| Pin | Direction | Level | Function | Load or drive |
|---|---|---|---|---|
| vdd | supply | 0.7 V | supply of every block (0.665 V at ss, 0.735 V at ff) | |
| vss | supply | 0 V | ground | |
| ref_in | in | 0.7 V CMOS | 250 MHz reference, into inbuf | 4 fins |
| clk_out | out | 0.7 V CMOS | ring output through outbuf, N times the reference | drives 20 fF |
| fb | out | 0.7 V CMOS | divider output, 250 MHz in lock, into the PFD | PFD 8 fins, and pll_ctrl's fb |
| band0 to band5 | in | 0.7 V CMOS | ring band, band0 the least significant bit. A high bit switches band capacitance in, so band 0 is the fastest | 18 fins on band0, doubling to 576 on band5 |
| trim0 to trim4 | in | 0.7 V CMOS | pump current trim code, trim0 the least significant bit | 4, 4, 8, 16 and 32 fins |
| cal_en | in | 0.7 V CMOS | high closes the calibration gates, which tie vctrl and the C1 node to vcal | 64 fins (NMOS, two gates) |
| cal_enb | in | 0.7 V CMOS | complement of cal_en | 64 fins (PMOS, two gates) |
| sel0, sel1 | in | 0.7 V CMOS | calref tap, 00 vmid, 01 vlo, 10 vhi (sel1 sel0) | 2 and 4 fins |
| pfd_en | in | 0.7 V CMOS | low holds the PFD in reset | 6 fins |
| p_sel | in | 0.7 V CMOS | program counter, 0 for P = 6, 1 for P = 7 | 2 fins |
| s0 to s2 | in | 0.7 V CMOS | swallow count S, s0 the least significant bit, N = 4P + S | 4, 6 and 9 fins |

pll_core is pll without the ring, the output buffer and the divider. The
settling deck of the loop bench drives it from a behavioural ring and
divider. It has the pins vdd, vss, ref_in, trim0 to trim4, cal_en,
cal_enb, sel0, sel1 and pfd_en of pll, and the two pins in the following
table.

| Pin | Direction | Level | Function | Load or drive |
|---|---|---|---|---|
| fb | in | 0.7 V CMOS | divided ring clock into the PFD | 8 fins |
| vctrl | out | analog, 0.2 to 0.5 V in lock | ring control voltage, the filter node | 7.0 kohm in series with 10 pF, and 0.5 pF shunt (scaled by rscale and cscale) |

### 3.2 pll_ctrl

The ports of pll_ctrl (`rtl/pll_ctrl.sv`) and the pll pins they connect to
are given in the following table. The register map and the calibration
sequence are in the logic datasheet (Calibration and lock logic, sections
1.3 and 1.4). A write of N (address 0x0) starts calibration unless the
manual bit is set, and calibration lasts about 29 us with the reset
values. The reset column gives the outputs after reset with the default
parameters.

| Port | Width | Direction | Domain | Function | Reset | Connects to |
|---|---|---|---|---|---|---|
| ref_clk | 1 | in | reference | 250 MHz reference, the only functional clock | | the source of ref_in |
| rst_n | 1 | in | asynchronous | reset, active low | | system reset |
| fb | 1 | in | fb, constrained at 1 GHz | divider output, counted for calibration and lock detect | | fb |
| addr | 4 | in | ref_clk | register address | | register bus |
| wdata | 8 | in | ref_clk | write data, taken on a rising ref_clk with we | | register bus |
| we | 1 | in | ref_clk | write enable | | register bus |
| re | 1 | in | ref_clk | read enable | | register bus |
| rdata | 8 | out | ref_clk | read data, registered, valid after the edge that takes re | 0 | register bus |
| band | 6 | out | ref_clk | ring band | 63 | band[k] to bandk |
| trim | 5 | out | ref_clk | pump trim code, 8 to 16 after calibration | 16 | trim[k] to trimk |
| cal_en | 1 | out | ref_clk | calibration gate | 1 | cal_en, and through an inverter cal_enb |
| cal_sel | 2 | out | ref_clk | calref tap | 00 (vmid) | cal_sel[0] to sel0, cal_sel[1] to sel1 |
| pfd_en | 1 | out | ref_clk | PFD enable | 0 | pfd_en |
| p_sel | 1 | out | ref_clk | program counter | 1 (N = 28) | p_sel |
| s | 3 | out | ref_clk | swallow count | 0 (N = 28) | s[k] to sk |

The drive of the outputs depends on the cells that the flow picks. The
loop bench and the example deck drive each control pin from its logic
level through 1 kohm with 20 ps edges. The loop decks take band, trim and
pfd_en from pll_ctrl and hold cal_en, cal_enb, sel0, sel1, p_sel and s0 to
s2 at static levels (calibration gate open, N = 28).

The PLL datasheet is to carry the same pin tables.

### 3.3 Example deck

`examples/pll_example.sp` connects pll and pll_ctrl as in the tables at
tt, with the kit models from `$PDK_ROOT`. It applies a 250 MHz reference,
a reset that ends at 0.15 ns and a write of N = 25 that the first
reference edge takes, with re held high so that rdata shows N after each
edge. pll_ctrl runs in Icarus through d_cosim, with its ports carried in
one input and one output vector by `examples/pll_ctrl_vectors.sv`, and an
XSPICE inverter makes cal_enb. `make example` merges the leaf cells,
compiles the logic and runs the deck for 4.5 ns in `build/example`.
`tests/test_example.py` runs the same deck in `make test`.

In `make example` on revision 555287d (schematic netlists with the
parallel devices merged), the outputs of pll_ctrl held their reset
values from reset to the first reference edge. After the write p_sel and s gave N = 25,
and rdata read 28 and then 25. clk_out ran at 3.35 GHz in band 63, with
vctrl held at 0.350 V by the calibration gate. The deck shows no lock,
because calibration has not yet picked a band. ngspice used 23
CPU-seconds for the 4.5 ns in that run, and 21 to 26 in four runs of
the same deck.

### 3.4 Ring band deck

`benches/decks/osc_band.sp` is the deck of the osc bench. It runs one ring
band, with the output buffer, its 20 fF and the prescaler's input gate, at
a list of control voltages, and measures the span of the counted ring
periods with `.meas`. The corner, the netlists and the settings are in
`osc_band.inc` beside the run, which the bench writes for each run. For a
run by hand, the include is written from `$PDK_ROOT` and the corner by one
command, here for band 0 at ss:

    make deck-osc CORNER=ss BAND=0

It writes `osc_band.inc` and a `.spiceinit` that loads the BSIM-CMG OSDI
into `build/deck-osc` and prints the command that opens the deck there:

    cd build/deck-osc && ngspice ../../benches/decks/osc_band.sp

The include holds the corner's own temperature (`TEMP=-40` gives another),
merged netlists as in the bench, and three points at 0.2, 0.35 and 0.5 V,
each run for three times the bench's first stop time. ngspice prints
ring_span after each point and keeps the three transients for plotting
(`plot v(p1) v(clk_out)`). The frequency is the number of rising edges of
p1 in the span, less one, over the span.

## 4. Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model and the ngspice
model cards of the ASAP7 PDK (`$PDK_ROOT/asap7`, checked by `make` and by
the runner on every run), with XSPICE and the Icarus shim of d_cosim
(`ivlng.so`, `ivlng.vpi` and `libvvp.so` in the `lib/ngspice` folder
beside ngspice's `bin`), xschem, Icarus Verilog, gcc, Python 3 with its venv module (`make test`,
`make lock`, `make logic` and `make plots` install NumPy, pytest, cocotb and matplotlib into
`build/venv`), the OpenROAD flow scripts (ORFS, at `$FLOW_HOME`) with
openroad and yosys, KLayout's Python module for the layout picture
(`$PYTHON_EXE`), and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/pll.toml`
judges the design against the locked limits. Only a last line of
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failure is on the pending list, and is not a sign-off.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/leaves | xschem leaf cells, one block a file |
| circuits | hand-written SPICE levels (osc, divider, pll) and the wire load |
| xschem | device symbols and the xschemrc |
| benches | benches, the ngspice runner, the measurement code and the netlist merge step |
| model | the edge-by-edge loop model, calibration, linear loop and noise estimate |
| rtl | pll_ctrl, one module a file |
| fw | the C bring-up code |
| tb | the cocotb logic bench and the Icarus reset test |
| flow | the OpenROAD flow script, SDC and settings of pll_ctrl, and the layout picture |
| tests | tests, their cases, the sheets' device lists and the planted faults |
| tools | netlist rules, device lists and plots |
| examples | the example deck, its pll_ctrl wrapper and its runner |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | datasheet sections, design review, design failures |
