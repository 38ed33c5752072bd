#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deadzone.py   PFD and pump charge near zero phase error
# ----------------------------------------------------------------------------
# One reference cycle of pfd, cp, cpamp and bias into a held output, with
# fb placed a few picoseconds before and after ref. A dead zone shows as a
# gain near zero phase that falls below the gain further out.
#
#     python3 tools/deadzone.py tt ss ff
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure                                        # noqa: E402
import pump                                           # noqa: E402
import spicerun                                       # noqa: E402
from crossings import LEAVES, header_text             # noqa: E402

CORNERS = {"tt": ("TT", 0.70, 25, 1.0), "ss": ("SS", 0.665, 125, 1.2), "ff": ("FF", 0.735, -40, 0.8)}
OFFSETS = [-3e-12, -2e-12, -1e-12, -0.5e-12, 0.0, 0.5e-12, 1e-12, 2e-12, 3e-12]
CODE    = 8
VOUT    = 0.35
EDGE    = 20e-12
FIRST   = 1.0e-9
PERIOD  = 4.0e-9


class DeadZoneError(Exception):
    pass


# ------------------------------------------------------------ measurement ---

def gains(offsets, charges, icp):
    """Charge gain against Icp near zero (|offset| <= 1 ps) and beyond it.

    Each gain is the least-squares slope of charge against offset over its
    points, divided by Icp, so a pump without dead zone gives 1 for both.
    """
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 4 or not np.all(np.isfinite(charges)):
        raise DeadZoneError("offsets and charges must be finite and of one length, four at least")
    if icp <= 0:
        raise DeadZoneError("Icp must be positive")
    near = np.abs(offsets) <= 1e-12 + 1e-18
    if near.sum() < 2 or (~near).sum() < 2:
        raise DeadZoneError("needs two offsets within 1 ps and two beyond it")
    slope_near = np.polyfit(offsets[near], charges[near], 1)[0]
    slope_far = np.polyfit(offsets[~near], charges[~near], 1)[0]
    return slope_near / icp, slope_far / icp


# ------------------------------------------------------------------ decks ---

def deck(header, cells, vdd, offset, folder):
    """fb leads ref by offset (positive: fb late, so UP wins)."""
    def source(name, start):
        return (f"v{name} {name}_src 0 pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd} "
                f"{start + PERIOD / 2:.6e} {vdd} {start + PERIOD / 2 + EDGE:.6e} 0)")
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(5))
    return "\n".join([
        f"* dead zone, fb {offset * 1e12:+.1f} ps after ref",
        f".include {header}", f".include {cells}",
        # The PFD's latch nodes float at ff and -40 C until gmin stepping
        # starts, so they get rshunt as in the loop decks. Its 35 pA at
        # 0.35 V is taken out with the static current.
        ".options method=trap rshunt=1e10",
        f"vdd vdd 0 {vdd}", trims, "vunit iunit 0 0.45", "ven en 0 {vdd}",
        source("ref", FIRST), "rref ref_src ref 1k",
        source("fb", FIRST + offset), "rfb fb_src fb 1k",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        "xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias",
        "xcp vdd 0 up upb dn dnb vbn vbp vout vrep cp",
        "xamp vdd 0 vrep vout vbp ibias cpamp",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")),
        f"vvout vout 0 {VOUT}",
        f".tran 0.5p {FIRST + 1.5e-9:.6e} 0 1p",
        ".control", "run", "wrdata charge.txt i(vvout)", ".endc", ".end"])


def charge(folder):
    """Charge into the output over the pulse, less the static current."""
    t, current = measure.read_wrdata(folder / "charge.txt", ["i(vvout)"])["i(vvout)"]
    before = (t > FIRST - 0.5e-9) & (t < FIRST - 0.1e-9)
    if before.sum() < 2:
        raise DeadZoneError(f"{folder}: no quiet time before the pulse")
    static = float(np.mean(current[before]))
    window = (t >= FIRST - 0.1e-9) & (t <= FIRST + 1.0e-9)
    # ngspice gives the current into the source's positive node, which is
    # charge the pump delivers to the output.
    return float(np.trapezoid(current[window] - static, t[window]))


def corner_run(corner, out):
    process, vdd, temp, scale = CORNERS[corner]
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(process, vdd, temp, scale))
    drawn = folder / "cells.spice"
    drawn.write_text("\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in LEAVES))
    cells = pump.merged_cells(drawn, folder)
    currents = pump.run(folder, header, cells, CODE)
    icp = (np.interp(VOUT, *np.array(currents["up"])[:, :2].T)
           - np.interp(VOUT, *np.array(currents["dn"])[:, :2].T)) / 2
    charges = []
    for k, offset in enumerate(OFFSETS):
        run = folder / f"offset{k}"
        spicerun.run(deck(header, cells, vdd, offset, run), run, "deadzone")
        charges.append(charge(run))
    return icp, charges


def main():
    parser = argparse.ArgumentParser(description="PFD and pump charge near zero phase error")
    parser.add_argument("corners", nargs="*", choices=[[], *CORNERS], metavar="CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "deadzone")
    options = parser.parse_args()
    for corner in options.corners or list(CORNERS):
        try:
            icp, charges = corner_run(corner, options.out.resolve())
            near, far = gains(OFFSETS, charges, icp)
        except (DeadZoneError, spicerun.SpiceError, measure.MeasureError, pump.BenchError) as error:
            print(f"{corner}: FAILED, {error}")
            sys.exit(1)
        points = ", ".join(f"{o * 1e12:+.1f} ps {q * 1e18:+.1f} aC" for o, q in zip(OFFSETS, charges))
        print(f"{corner}: Icp {icp * 1e6:.1f} uA, gain within 1 ps {near:.3f}, beyond {far:.3f} ({points})")


if __name__ == "__main__":
    main()
