#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py   Charge pump match and off-state leak over output voltage
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

TRIM_MIN = 8
TRIM_MAX = 16
CODES    = sorted({TRIM_MIN, 16, TRIM_MAX})

VOUT_START = 0.20
VOUT_STOP  = 0.50
VOUT_STEP  = 0.05
POINTS     = 7

# select levels of (up, dn) for each state
STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}
PROBES = ["i(vvout)", "v(vbn)", "v(vbp)"]


class BenchError(Exception):
    pass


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

    mismatch, leak = {}, {}
    print("code  vout   up (uA)   dn (uA)  mismatch (%)  leak (%)  vbn (V)  vbp (V)")
    for code in CODES:
        data = sweep(folder, header, netlist, code)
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
