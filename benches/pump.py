#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py   Charge pump match, off-state leak and reference spur
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402
import osc  # noqa: E402
import spicerun  # noqa: E402
from measure import (MeasureError, cycle_charge, fundamental, read_wrdata,  # noqa: E402
                     repeat_error, ring_gain, spur_dbc)

TRIM_MIN = 8
TRIM_MAX = 16
CODES    = sorted({TRIM_MIN, 16, TRIM_MAX})

VOUT_START = 0.20
VOUT_STOP  = 0.50
VOUT_STEP  = 0.05
POINTS     = 7

# ---------------------------------------------------------------- spur ---
FREF         = 250e6
PERIOD       = 1 / FREF
SPUR_VOUTS   = (0.20, 0.35, 0.50)
SPUR_CODES   = (TRIM_MIN, TRIM_MAX)
RESET_WIDTH  = 45e-12
EDGE         = 20e-12
FIRST_EDGE   = 1e-9
CYCLES       = 10
# The last run lasts twice as long. At code 8, 0.5 V, ss and 125 C the
# filter was still settling after ten cycles (88.5 uV from one cycle to the
# next), and after twenty it moves 2.9 uV.
LAST_CYCLES  = 20
FOURIER      = 2          # cycles in the fundamental
SPUR_STEP    = 50e-12     # largest time step
# A cycle repeats when no point of it moves from the cycle before by more
# than 5 % of the ripple fundamental, or by more than a ripple that alone
# gives -70 dBc, which is far too small to move a figure past its limit.
REPEAT_SHARE = 0.05
REPEAT_DBC   = -70.0
# The net charge a cycle left after the offset must be small enough that
# its pulse, through the filter's C2 at its lowest corner (0.4 pF), would
# move the ripple fundamental by less than the same tolerance.
SHUNT        = 0.4e-12
STAGES       = ("first", "second", "third", "fourth")
KVCO_STEP    = 0.03
KVCO_MID     = 0.35
KVCO_TARGET  = 7.0e9
COARSE_BANDS = (0, 63)

# select levels of (up, dn) for each state
STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}
PROBES = ["i(vvout)", "v(vbn)", "v(vbp)"]

# ------------------------------------------------------- calref settling ---
# 1 mV on vctrl is 0.7 count in a trim window (W = 2048, dC near 70 for
# vhi - vlo = 0.1 V) even if it stood for the whole window.
SETTLE_BAND   = 1e-3
SETTLE_START  = 1e-9
SETTLE_WINDOW = 1e-6      # the settle wait at its reset value
SETTLE_STEP   = 2e-9      # largest step, within 0.1 ns of the figures at 0.2 ns
SETTLE_CODE   = 16
SELECTS       = {"lo": (1, 0), "hi": (0, 1)}    # (sel0, sel1)
# rail, then the tap the gate closes onto, then the tap switched to
SETTLE_RUNS   = {"vss": ("0", "hi", "lo"), "vdd": ("{vdd}", "lo", "hi")}


class BenchError(Exception):
    pass


class NoLockedState(BenchError):
    """The pump in lock repeats no cycle, so it has no spur to measure."""


# ------------------------------------------------------------ measurements ---

def _currents(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a 1-D array with at least one value")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return values


def _pair(up, dn):
    up, dn = _currents(up, "UP current"), _currents(dn, "DN current")
    if up.shape != dn.shape:
        raise MeasureError(f"UP has {up.size} points and DN {dn.size}")
    return up, dn


def match_pct(up, dn):
    """|Iup - Idn| in % of their mean at each point.

    A side of the wrong sign counts as no current, so a dead or reversed
    side, or a pump with neither side working, reads 200 %. A pump whose
    replica loop has latched can drive backwards, and must read as the
    worst match and not as no figure.
    """
    up, dn = (np.clip(side, 0, None) for side in _pair(up, dn))
    total = up + dn
    dead = total <= 0
    return np.where(dead, 200.0, np.abs(up - dn) / np.where(dead, 1.0, total / 2) * 100)


def leak_pct(off, up, dn):
    """Off-state output current in % of the mean magnitude of Iup and Idn."""
    off = _currents(off, "off-state current")
    up, dn = _pair(up, dn)
    if off.shape != up.shape:
        raise MeasureError(f"off state has {off.size} points and the pump {up.size}")
    mean = (np.abs(up) + np.abs(dn)) / 2
    if np.any(mean <= 0):
        raise MeasureError("the pump drives no current at all")
    return np.abs(off) / mean * 100


def worst(figures):
    """(key, value) of the largest figure in a {key: value} table."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    try:
        values = {key: float(value) for key, value in figures.items()}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a figure is not a number: {error}") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a figure is NaN or infinite")
    key = max(values, key=values.get)
    return key, values[key]


def settling_time(t, v, start, stop, band=SETTLE_BAND):
    """Time from start until v stays within band of its value at stop.

    The value at stop stands for the final one, so a wave that still moves
    by more than band / 2 over the last tenth of the window fails.
    """
    try:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the wave is not numeric: {error}") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("the wave needs one value for each of at least three times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the wave holds NaN or infinity")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("the times do not rise")
    if not band > 0:
        raise MeasureError(f"the band must be positive, not {band}")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the wave")

    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    final = float(np.interp(stop, t, v))
    tail = values[times >= stop - (stop - start) / 10]
    if np.ptp(tail) > band / 2:
        raise MeasureError(f"still moving by {np.ptp(tail) * 1e3:.3f} mV at the end of the window")

    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = final + np.sign(values[k] - final) * band
    fraction = (values[k] - edge) / (values[k] - values[k + 1])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - start)


# ------------------------------------------------------------------ decks ---

def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}"
                     for bit in range(5))


def fixture(header, netlist, title, trims):
    return f"""{title}
.include {header}
.include {netlist}
.options method=trap

* ---------------------------------------------------------------- sources
vvdd vdd 0 {{vdd}}
{trims}
vselup selup 0 0
vseldn seldn 0 0
bup up 0 v = v(vdd) * v(selup)
bupb upb 0 v = v(vdd) * (1 - v(selup))
bdn dn 0 v = v(vdd) * v(seldn)
bdnb dnb 0 v = v(vdd) * (1 - v(seldn))
vunit iunit 0 0.45
vvout vout 0 0.35

* ---------------------------------------------------------------- cells
xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias
xcp vdd 0 up upb dn dnb vbn vbp vout vrep cp
xamp vdd 0 vrep vout vbp ibias cpamp
"""


def deck(header, netlist, code, folder):
    steps = []
    for state, (up, dn) in STATES.items():
        steps += [f"alter vselup dc={up}", f"alter vseldn dc={dn}",
                  f"dc vvout {VOUT_START} {VOUT_STOP} {VOUT_STEP}",
                  f"wrdata {folder / f'pump_{code}_{state}.dat'} {' '.join(PROBES)}"]
    analyses = "\n".join(steps)
    return (fixture(header, netlist, f"pump currents and leak, trim code {code}",
                    trim_sources(code))
            + f"""
* ---------------------------------------------------------------- analysis
* A pump whose replica loop has turned positive latches, and gmin and source
* stepping then find no operating point. The transient operating point that
* follows them is cut to 1 ns in 10 ps steps, which settles the latch, where
* the default of 10 us in 100 ns steps ran four CPU-minutes and failed.
.control
optran 1 1 1 10p 1n 0
{analyses}
.endc
.end
""")


def sweep(folder, header, netlist, code):
    """{state: {probe: values}} over the vout sweep at one code."""
    for state in STATES:
        (folder / f"pump_{code}_{state}.dat").unlink(missing_ok=True)
    spicerun.run(deck(header, netlist, code, folder), folder, f"pump_{code}",
                 analyses=len(STATES))
    result = {}
    for state in STATES:
        vectors = read_wrdata(folder / f"pump_{code}_{state}.dat", PROBES)
        vout = vectors["i(vvout)"][0]
        if vout.size != POINTS or not np.allclose(
                vout, np.linspace(VOUT_START, VOUT_STOP, POINTS), atol=1e-6):
            raise BenchError(f"code {code}, {state}: the sweep is not {POINTS} points "
                             f"from {VOUT_START} to {VOUT_STOP} V")
        result[state] = {probe: vectors[probe][1] for probe in PROBES}
        result[state]["vout"] = vout
    return result


def merged_cells(netlist, folder):
    """The cells file with parallel units merged into one device, kept in folder.

    The systematic figures need no unit of its own, and the merged pump
    decks run about thirty times faster. The mismatch bench keeps every unit.
    """
    try:
        merge.merged_netlist(Path(netlist).read_text(), folder)
    except (OSError, merge.MergeError) as error:
        raise BenchError(f"cannot merge {netlist}: {error}") from None
    return Path(folder) / "netlist.merged.spice"


def run(folder, header, netlist, code, states=("up", "dn")):
    """{state: rows of (vout, output current, vbn, vbp)} at one code, from one sweep.

    The loop and model benches take Icp from here.
    """
    data = sweep(Path(folder).resolve(), header, netlist, code)
    return {state: [list(row) for row in zip(data[state]["vout"], data[state]["i(vvout)"],
                                             data[state]["v(vbn)"], data[state]["v(vbp)"])]
            for state in states}


# ------------------------------------------------------------------ spur ---
# The pump commands come from inverters of the PFD's output size, driven
# by ideal 20 ps edges. UP and DN rise together and fall RESET_WIDTH later,
# as the PFD's reset gives them in lock. The side that must make up the
# off-state leak rises early by the static offset.

def command_source(name, rise, fall, inverted):
    """An inverter of the PFD's output size, and the pulse at its input."""
    high, low = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    width = fall - rise - EDGE
    return (f"vcmd_{name} cmd_{name} 0 pulse({low} {high} {rise:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{width:.6g} {PERIOD:.6g})\n"
            f"ndrive_{name}_p {name} cmd_{name} vdd vdd pmos_rvt l=20n nfin=8\n"
            f"ndrive_{name}_n {name} cmd_{name} 0 0 nmos_rvt l=20n nfin=8")


def spur_deck(header, netlist, code, vout, offset, folder, name, cycles=CYCLES):
    """Locked-state transient of the pump into the filter, started at vout.

    A positive offset widens UP, a negative one DN.
    """
    fall = FIRST_EDGE + RESET_WIDTH
    rise_up = FIRST_EDGE - max(offset, 0.0)
    rise_dn = FIRST_EDGE - max(-offset, 0.0)
    commands = "\n".join([command_source("up", rise_up, fall, False),
                          command_source("upb", rise_up, fall, True),
                          command_source("dn", rise_dn, fall, False),
                          command_source("dnb", rise_dn, fall, True)])
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in
                      ("up", "upb", "dn", "dnb", "vbn", "vbp", "vbp_bias", "ibias", "iunit",
                       "vrep", "vcal", "vctrl"))
    stop = FIRST_EDGE + cycles * PERIOD

    # BSIM-CMG adds no gmin. Without rshunt a pump whose replica loop sits
    # at a rail, with both calibration gates off, finds no operating point
    # at ff -40 C; 1e10 Ohm adds 20 pA at vctrl against tens of nA of leak.
    return f"""pump locked-state ripple, trim code {code}, vout {vout:.2f} V
.include {header}
.include {netlist}
.options method=trap reltol=1e-5 rshunt=1e10

* ---------------------------------------------------------------- sources
vvdd vdd 0 {{vdd}}
{trim_sources(code)}
vunit iunit 0 0.45
vcal vcal 0 {{vdd / 2}}
vcal_en cal_en 0 0
vcal_enb cal_enb 0 {{vdd}}
{commands}

* ---------------------------------------------------------------- cells
xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias
xcp vdd 0 up upb dn dnb vbn vbp vctrl vrep cp
xamp vdd 0 vrep vctrl vbp ibias cpamp
vfilter vctrl filter 0
xlf vdd 0 filter vcal cal_en cal_enb lf
{wires}

* ---------------------------------------------------------------- analysis
.ic v(vctrl)={vout} v(filter)={vout} v(xlf.zero)={vout}
.control
tran 1p {stop:.6g} 0 {SPUR_STEP:.3g}
rusage tranpoints
wrdata {folder / f'{name}.dat'} v(vctrl) i(vfilter)
.endc
.end
"""


def locked_ripple(folder, header, netlist, code, vout, offset, stage, cycles=CYCLES):
    """(ripple fundamental, repeat error, mean net charge a cycle) of one run."""
    name = f"spur_{code}_{round(vout * 100)}_{stage}"
    (folder / f"{name}.dat").unlink(missing_ok=True)
    spicerun.run(spur_deck(header, netlist, code, vout, offset, folder, name, cycles), folder, name,
                 analyses=1)
    vectors = read_wrdata(folder / f"{name}.dat", ["v(vctrl)", "i(vfilter)"])
    t, v = vectors["v(vctrl)"]
    ripple = fundamental(t, v, PERIOD, FOURIER)
    repeat = repeat_error(t, v, PERIOD)
    t, i = vectors["i(vfilter)"]
    charge = cycle_charge(t, i, PERIOD, FOURIER)
    return ripple, repeat, charge


def static_offset(data, vout, charge=0.0, offset=None):
    """UP minus DN width that cancels the net charge per cycle.

    Without an offset, the charge comes from the DC sweep: the off-state
    current flows the whole cycle and the UP-DN difference for the reset
    width. Given the offset of a run and the net charge a cycle that it
    left, the offset is moved to take that charge out.
    """
    k = int(np.argmin(np.abs(data["up"]["vout"] - vout)))
    if abs(data["up"]["vout"][k] - vout) > 1e-6:
        raise BenchError(f"the DC sweep has no point at {vout} V")
    up, dn = data["up"]["i(vvout)"][k], -data["dn"]["i(vvout)"][k]
    off = data["off"]["i(vvout)"][k]
    if min(up, dn) <= 0:
        raise NoLockedState(f"the pump drives no current at {vout} V")
    if offset is None:
        net = off * PERIOD + (up - dn) * RESET_WIDTH + charge
        return -net / (up if net < 0 else dn)
    return offset - charge / (up if charge < 0 else dn)


def repeat_tolerance(ripple, gain):
    """Largest change from one cycle to the next that a ripple may show."""
    if not gain > 0:
        raise MeasureError(f"oscillator gain must be positive, not {gain}")
    floor = 2 * FREF * 10 ** (REPEAT_DBC / 20) / gain
    return max(REPEAT_SHARE * ripple, floor)


def next_offset(data, vout, offsets, charges):
    """Offset for the next run from the (offset, net charge) pairs of the runs so far.

    After one run the charge is taken out at the DC current. After two,
    the secant through both is used, because near 0.5 V hot the charge
    also moves with vout, which drifts in a run far from zero charge.
    """
    if len(offsets) > 1 and offsets[-1] != offsets[-2]:
        slope = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
        if slope > 0:
            return offsets[-1] - charges[-1] / slope
    return static_offset(data, vout, charges[-1], offsets[-1])


def spur_point(folder, header, netlist, data, code, vout, gain):
    """Ripple at one code and vout, with the offset that holds the charge at zero.

    The first run takes its offset from the DC sweep. Charge injection is
    not in that sweep, so each later run takes out the net charge that the
    runs before it measured. The second, third or fourth run gives the figure.
    """
    where = f"code {code}, vout {vout:.2f} V"
    offsets, charges = [static_offset(data, vout)], []
    for stage in STAGES:
        cycles = LAST_CYCLES if stage == STAGES[-1] else CYCLES
        ripple, repeat, charge = locked_ripple(folder, header, netlist, code, vout,
                                               offsets[-1], stage, cycles)
        charges.append(charge)
        tolerance = repeat_tolerance(ripple, gain)
        allowed = math.pi * SHUNT * tolerance
        if stage != STAGES[0] and repeat <= tolerance and abs(charge) <= allowed:
            return {"ripple": ripple, "repeat": repeat, "tolerance": tolerance,
                    "charge": charge, "offset": offsets[-1], "runs": len(charges)}
        if stage != STAGES[-1]:
            offsets.append(next_offset(data, vout, offsets, charges))
    if repeat > tolerance:
        raise NoLockedState(f"{where}: the last cycle moves {repeat * 1e6:.2f} uV from the one "
                         f"before, against {tolerance * 1e6:.2f} uV allowed for a ripple of "
                         f"{ripple * 1e6:.2f} uV")
    raise NoLockedState(f"{where}: {charge * 1e18:.1f} aC a cycle is left after "
                     f"{len(STAGES)} runs, against {allowed * 1e18:.1f} aC allowed")


def kvco_run(folder, header, netlist):
    """Band nearest KVCO_TARGET at KVCO_MID, its frequency there, and {vout: gain}."""
    coarse = {}
    for band in COARSE_BANDS:
        (_, frequency), = osc.tuning_curve(header, netlist, band, [KVCO_MID], folder,
                                           max_step=osc.EDGE_STEP)
        coarse[band] = frequency
    band = min(range(osc.BANDS), key=lambda b: abs(osc.predict(coarse, b) - KVCO_TARGET))
    volts = [KVCO_MID] + [vout + side * KVCO_STEP for vout in SPUR_VOUTS for side in (-1, 1)]
    points = osc.tuning_curve(header, netlist, band, volts, folder, osc.predict(coarse, band),
                              osc.EDGE_STEP)
    gains = {vout: ring_gain(points[1 + 2 * k], points[2 + 2 * k])
             for k, vout in enumerate(SPUR_VOUTS)}
    return band, points[0][1], gains


def spur_figures(folder, header, netlist, sweeps, log=print):
    """{(code, vout): spur in dBc} with the runs behind it.

    The runs go one at a time, because sign-off runs both temperatures of
    a corner at once.
    """
    band, middle, gains = kvco_run(folder / "ring", Path(header).read_text(),
                                   Path(netlist).read_text())
    points = {(code, vout): spur_point(folder, header, netlist, sweeps[code], code, vout, gains[vout])
              for code in SPUR_CODES for vout in SPUR_VOUTS}

    log(f"ring: band {band} runs at {middle / 1e9:.3f} GHz at {KVCO_MID} V; gain "
        + ", ".join(f"{gains[v] / 1e9:.3f} GHz/V at {v:.2f} V" for v in SPUR_VOUTS))
    log("code  vout  runs  offset (ps)  charge (aC)  a1 (uV)  repeat (uV)  allowed (uV)  spur (dBc)")
    spurs = {}
    for (code, vout), point in sorted(points.items()):
        spurs[(code, vout)] = spur_dbc(point["ripple"], gains[vout], FREF)
        log(f"{code:4d}  {vout:4.2f}  {point['runs']:4d}  {point['offset'] * 1e12:11.3f}  "
            f"{point['charge'] * 1e18:11.2f}  {point['ripple'] * 1e6:7.2f}  {point['repeat'] * 1e6:11.3f}  "
            f"{point['tolerance'] * 1e6:12.3f}  {spurs[(code, vout)]:10.2f}")
    return spurs


# ------------------------------------------------------- calref settling ---
# The filter starts at a rail with the calibration gate off. The gate then
# ties it to the far tap, and one settle wait later calref switches to the
# other far tap.

def select_source(bit, taps):
    """sel0 or sel1: the level of the first tap, then of the second from one window on."""
    first, second = (SELECTS[tap][bit] for tap in taps)
    edge = SETTLE_START + SETTLE_WINDOW
    return (f"vsel{bit} sel{bit} 0 pwl(0 {{{first} * vdd}} {edge:.6g} {{{first} * vdd}} "
            f"{edge + EDGE:.6g} {{{second} * vdd}})")


def settle_deck(header, netlist, rail, folder, name):
    level, *taps = SETTLE_RUNS[rail]
    on, off = (f"pwl(0 {a} {SETTLE_START:.6g} {a} {SETTLE_START + EDGE:.6g} {b})"
               for a, b in (("0", "{vdd}"), ("{vdd}", "0")))
    release = f"pwl(0 {{vdd}} {SETTLE_START - 2 * EDGE:.6g} {{vdd}} {SETTLE_START - EDGE:.6g} 0)"
    stop = SETTLE_START + 2 * SETTLE_WINDOW
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}"
                      for net in ("vbn", "vbp", "ibias", "iunit", "sel0", "sel1", "vcal", "vctrl"))
    return f"""calref settling into the filter from {rail}
.include {header}
.include {netlist}
* As in the loop bench's decks. At the default chgtol the time step
* collapses at ff as the gate closes onto the filter.
.options method=trap rshunt=1e10 chgtol=1e-18

* ---------------------------------------------------------------- sources
vvdd vdd 0 {{vdd}}
{trim_sources(SETTLE_CODE)}
vcal_en cal_en 0 {on}
vcal_enb cal_enb 0 {off}
{select_source(0, taps)}
{select_source(1, taps)}

* ---------------------------------------------------------------- rail
* A switch holds vctrl at the rail through the operating point, and C1
* with it, because .ic is lost when the transient operating point runs.
vrail rail 0 {level}
vhold hold 0 {release}
shold rail vctrl hold 0 hold
.model hold sw vt={{vdd / 2}} vh=0 ron=1 roff=1e12

* ---------------------------------------------------------------- cells
xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp ibias iunit bias
xcalref vdd 0 iunit sel0 sel1 vcal calref
xlf vdd 0 vctrl vcal cal_en cal_enb lf
{wires}

* ---------------------------------------------------------------- analysis
* The merged bias and calref find no operating point at ff from the vdd
* rail by gmin or source stepping, so a 1 ns transient settles them as in
* the DC decks above.
.control
optran 1 1 1 10p 1n 0
tran 0.1n {stop:.6g} 0 {SETTLE_STEP:.3g}
rusage tranpoints
wrdata {folder / f'{name}.dat'} v(vctrl)
.endc
.end
"""


def calref_settling(folder, header, netlist):
    """{start: settling time} from each rail and for each far-tap switch after it."""
    folder = Path(folder)
    times = {}
    for rail, (_, first, second) in SETTLE_RUNS.items():
        name = f"settle_{rail}"
        (folder / f"{name}.dat").unlink(missing_ok=True)
        spicerun.run(settle_deck(header, netlist, rail, folder, name), folder, name, analyses=1)
        t, v = read_wrdata(folder / f"{name}.dat", ["v(vctrl)"])["v(vctrl)"]
        middle = SETTLE_START + SETTLE_WINDOW
        times[f"{rail} to v{first}"] = settling_time(t, v, SETTLE_START, middle)
        times[f"v{first} to v{second}"] = settling_time(t, v, middle, middle + SETTLE_WINDOW)
    return times


# ------------------------------------------------------------------ main ---

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = merged_cells(environment("SIGNOFF_NETLIST"), folder)

    mismatch, leak, sweeps = {}, {}, {}
    print("code  vout   up (uA)   dn (uA)  mismatch (%)  leak (%)  vbn (V)  vbp (V)")
    for code in CODES:
        data = sweeps[code] = sweep(folder, header, netlist, code)
        up = data["up"]["i(vvout)"]
        dn = -data["dn"]["i(vvout)"]
        off = data["off"]["i(vvout)"]
        match = match_pct(up, dn)
        leaks = leak_pct(off, up, dn)
        for k, vout in enumerate(data["up"]["vout"]):
            mismatch[(code, round(vout, 3))] = match[k]
            leak[(code, round(vout, 3))] = leaks[k]
            print(f"{code:4d}  {vout:4.2f}  {up[k] * 1e6:8.2f}  {dn[k] * 1e6:8.2f}  "
                  f"{match[k]:12.3f}  {leaks[k]:8.4f}  {data['dn']['v(vbn)'][k]:7.3f}  "
                  f"{data['up']['v(vbp)'][k]:7.3f}")

    (code, vout), worst_match = worst(mismatch)
    print(f"worst mismatch at code {code}, vout {vout:.2f} V")
    (code, vout), worst_leak = worst(leak)
    print(f"worst leak at code {code}, vout {vout:.2f} V")

    print(f"mismatch_pct = {worst_match:.3f}")
    print(f"leak_pct = {worst_leak:.4f}")

    # A deck that fails leaves calref_settle_ns out, which fails its row,
    # and the other figures stand.
    try:
        settling = calref_settling(folder / "settle", header, netlist)
    except (MeasureError, spicerun.SpiceError) as error:
        print(f"calref settling: no figure, {error}")
        print(f"pump: calref settling, {error}", file=sys.stderr)
    else:
        for start, seconds in settling.items():
            print(f"calref settling {start}: {seconds * 1e9:.1f} ns")
        start, slowest = worst(settling)
        print(f"slowest calref settling {start}")
        print(f"calref_settle_ns = {slowest * 1e9:.1f}")

    # A pump that holds no locked state has no spur. The DC figures above
    # still stand, and the missing spur_dbc fails its rows.
    try:
        spurs = spur_figures(folder / "spur", header, netlist, sweeps)
    except NoLockedState as error:
        print(f"spur: no figure, {error}")
        print(f"pump: no locked state, {error}", file=sys.stderr)
        return
    (code, vout), worst_spur = worst(spurs)
    print(f"worst spur at code {code}, vout {vout:.2f} V")
    print(f"spur_dbc = {worst_spur:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError, osc.BenchError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
