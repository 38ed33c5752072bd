#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calref_settling.py   calref settling from a rail and between taps
# ----------------------------------------------------------------------------
#
#     python3 tools/calref_settling.py --corner ss [--out build/calref_settling_ss]
import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun                                       # noqa: E402
from loop import CORNERS, BenchError, standalone_inputs  # noqa: E402
from measure import MeasureError, read_wrdata         # noqa: E402

BAND   = 1e-3          # V, settled within
START  = 1e-9          # s, gate or select change
WINDOW = 600e-9        # s, each tap step
STEP   = 0.2e-9        # s, largest time step
LIMIT  = 150e-9        # s, the plan's settling time of the follower

# tap of each step, in order: vmid from the operating point, then lo, hi, mid
STEPS  = ("lo", "hi", "mid")
SELECTS = {"mid": (0, 0), "lo": (1, 0), "hi": (0, 1)}


# ------------------------------------------------------------ measure ---

def settling_time(t, v, start, stop, band=BAND):
    """Time after start until v stays within band of its value at stop.

    The value at stop is taken as final, so the window must end settled:
    a wave still moving by more than band/2 over its last tenth fails.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.diff(t) > 0):
        raise MeasureError("the wave needs rising times and one value a time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the wave holds NaN or infinity")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is outside the wave")
    inside = (t >= start) & (t <= stop)
    tw, vw = t[inside], v[inside]
    final = float(np.interp(stop, t, v))
    tail = tw >= stop - (stop - start) / 10
    if np.ptp(vw[tail]) > band / 2:
        raise MeasureError(f"still moving {np.ptp(vw[tail]) * 1e3:.2f} mV at the end of the window")
    outside = np.nonzero(np.abs(vw - final) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= tw.size:
        raise MeasureError("never settles inside the window")
    # crossing into the band between the last point outside and the next
    edge = final + np.sign(vw[k] - final) * band
    fraction = (vw[k] - edge) / (vw[k] - vw[k + 1])
    return float(tw[k] + fraction * (tw[k + 1] - tw[k]) - start)


# ------------------------------------------------------------ decks ---

def load_lines(load):
    """The calibration gate into a lumped 10.5 pF, or the filter cell itself."""
    if load == "lumped":
        return ["ngaten vctrl cal_en vcal 0 nmos_lvt l=20n nfin=32",
                "ngatep vctrl cal_enb vcal vdd pmos_lvt l=20n nfin=32",
                "cload vctrl 0 {10.5p * cscale}"]
    return ["xlf vdd 0 vctrl vcal cal_en cal_enb lf"]


def select_source(name, bit_of, steps):
    """PWL select: the level of each step from START + k WINDOW, 20 ps edges."""
    points, level = ["0 0"], 0
    for k, tap in enumerate(steps):
        new = SELECTS[tap][bit_of]
        edge = START + k * WINDOW
        points += [f"{edge:.4g} {{{level} * vdd}}", f"{edge + 20e-12:.4g} {{{new} * vdd}}"]
        level = new
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def deck(header, netlist, load, case, path):
    """case rail0 or rail1: vctrl starts at that rail, gate turns on at START. steps: tap steps."""
    if case == "steps":
        stop = START + len(STEPS) * WINDOW
        gate = ["ven cal_en 0 {vdd}", "venb cal_enb 0 0"]
        selects = [select_source("sel0", 0, STEPS), select_source("sel1", 1, STEPS)]
        initial = ""
    else:
        stop = START + WINDOW
        edge = f"{START:.4g} 0 {START + 20e-12:.4g}"
        gate = [f"ven cal_en 0 pwl(0 0 {edge} {{vdd}})", f"venb cal_enb 0 pwl(0 {{vdd}} {edge} 0)"]
        selects = ["vsel0 sel0 0 0", "vsel1 sel1 0 0"]
        rail = "{vdd}" if case == "rail1" else "0"
        initial = f".ic v(vctrl)={rail}" + (f" v(xlf.zero)={rail}" if load == "filter" else "")
    return "\n".join([
        f"calref settling, {load} load, {case}",
        f".include {header}", f".include {netlist}",
        ".options method=trap rshunt=1e10 chgtol=1e-18",
        "vvdd vdd 0 {vdd}",
        *(f"vtrim{bit} trim{bit} 0 {{vdd}}" if bit == 4 else f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        *gate, *selects,
        "xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias",
        "xcalref vdd 0 iunit sel0 sel1 vcal calref",
        *load_lines(load),
        initial,
        ".control",
        f"tran 0.1n {stop:.4g} 0 {STEP:.3g}",
        f"wrdata {path} v(vctrl)",
        ".endc", ".end"]) + "\n"


def run_case(header, netlist, folder, load, case):
    name = f"{load}_{case}"
    path = folder / f"{name}.dat"
    path.unlink(missing_ok=True)
    spicerun.run(deck(header, netlist, load, case, path), folder, name, analyses=1)
    t, v = read_wrdata(path, ["v(vctrl)"])["v(vctrl)"]
    if case == "steps":
        return [settling_time(t, v, START + k * WINDOW, START + (k + 1) * WINDOW)
                for k in range(len(STEPS))]
    return [settling_time(t, v, START, START + WINDOW)]


# ------------------------------------------------------------ main ---

def main():
    parser = argparse.ArgumentParser(description="calref settling from a rail and between taps")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--out", type=Path)
    options = parser.parse_args()
    folder = (options.out or ROOT / "build" / f"calref_settling_{options.corner}").resolve()
    standalone_inputs(options.corner, folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"

    cases = [(load, case) for load in ("lumped", "filter") for case in ("rail0", "rail1", "steps")]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {item: pool.submit(run_case, header, netlist, folder, *item) for item in cases}
        results = {item: job.result() for item, job in jobs.items()}

    for load in ("lumped", "filter"):
        rails = results[(load, "rail0")] + results[(load, "rail1")]
        steps = results[(load, "steps")]
        print(f"{load}: from 0 V {rails[0] * 1e9:.1f} ns, from vdd {rails[1] * 1e9:.1f} ns, tap steps "
              + ", ".join(f"to {tap} {value * 1e9:.1f} ns" for tap, value in zip(STEPS, steps)))
        print(f"{load}_rail_ns = {max(rails) * 1e9:.1f}")
        print(f"{load}_step_ns = {max(steps) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError) as error:
        print(f"calref_settling: {error}", file=sys.stderr)
        sys.exit(1)
