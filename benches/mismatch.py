#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py   Pump UP/DN match under random threshold offsets
# ----------------------------------------------------------------------------

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from pump import (TRIM_MAX, TRIM_MIN, BenchError, environment, fixture,  # noqa: E402
                  match_pct, worst)

SEEDS   = range(1, 31)
SIGMA   = 0.015
CELLS   = ("bias", "cp", "cpamp")
CODES   = (TRIM_MIN, TRIM_MAX)
VOUTS   = (0.20, 0.35, 0.50)
WORKERS = 2


# ------------------------------------------------------------ offsets ---

def randomize(text, seed):
    """The netlist with delvtrand on every transistor of the pump cells.

    The draws are taken in netlist order from one generator a seed, so the
    same seed gives every device the same offset at every corner.
    """
    lines = text.splitlines()
    inside, devices = None, []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] if len(words) > 1 else None
        elif keyword == ".ends":
            inside = None
        elif inside in CELLS and words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise BenchError(f"line {number + 1} already sets delvtrand")
            devices.append(number)
    found = {match for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError(f"netlist has no subcircuit {', '.join(missing)}")
    draws = np.random.default_rng(seed).normal(0.0, SIGMA, len(devices))
    for number, offset in zip(devices, draws):
        lines[number] += f" delvtrand={offset:.6f}"
    return "\n".join(lines) + "\n", len(devices)


# ------------------------------------------------------------ decks ---

def deck(header, netlist, folder, seed):
    steps = []
    for code in CODES:
        steps += [f"alter vseltrim{bit} dc={code >> bit & 1}" for bit in range(5)]
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            steps += [f"alter vselup dc={up}", f"alter vseldn dc={dn}",
                      f"dc vvout {VOUTS[0]} {VOUTS[-1]} {VOUTS[1] - VOUTS[0]}",
                      f"wrdata {folder / f'seed{seed}_{code}_{state}.dat'} i(vvout)"]
    trims = "\n".join(f"vseltrim{bit} seltrim{bit} 0 0\n"
                      f"btrim{bit} trim{bit} 0 v = v(vdd) * v(seltrim{bit})"
                      for bit in range(5))
    analyses = "\n".join(steps)
    return (fixture(header, netlist, f"pump match, delvtrand seed {seed}", trims)
            + f"""
* ---------------------------------------------------------------- analysis
.control
{analyses}
.endc
.end
""")


def run_seed(header, text, folder, seed):
    """Mismatch in % at every (code, vout) for one seed."""
    netlist = folder / f"seed{seed}.spice"
    netlist.write_text(randomize(text, seed)[0])
    for code in CODES:
        for state in ("up", "dn"):
            (folder / f"seed{seed}_{code}_{state}.dat").unlink(missing_ok=True)
    spicerun.run(deck(header, netlist, folder, seed), folder, f"seed{seed}",
                 analyses=2 * len(CODES))
    figures = {}
    for code in CODES:
        current = {}
        for state in ("up", "dn"):
            vout, value = read_wrdata(folder / f"seed{seed}_{code}_{state}.dat",
                                      ["i(vvout)"])["i(vvout)"]
            if vout.size != len(VOUTS) or not np.allclose(vout, VOUTS, atol=1e-6):
                raise BenchError(f"seed {seed}, code {code}: the sweep is not {VOUTS} V")
            current[state] = value
        match = match_pct(current["up"], -current["dn"])
        for vout, figure in zip(VOUTS, match):
            figures[(code, vout)] = figure
    return figures


# ------------------------------------------------------------ main ---

def main():
    header = environment("SIGNOFF_HEADER")
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    count = randomize(text, SEEDS[0])[1]
    print(f"{count} transistors, delvtrand sigma {SIGMA * 1e3:.0f} mV, seeds "
          f"{SEEDS[0]} to {SEEDS[-1]}, codes {CODES}, vout {VOUTS} V")

    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {pool.submit(run_seed, header, text, folder, seed): seed for seed in SEEDS}
        for job in concurrent.futures.as_completed(jobs):
            results[jobs[job]] = job.result()

    print("seed  " + "  ".join(f"{code:2d}@{vout:.2f}" for code in CODES for vout in VOUTS))
    table = {}
    for seed in SEEDS:
        row = results[seed]
        print(f"{seed:4d}  " + "  ".join(f"{row[(code, vout)]:7.2f}"
                                         for code in CODES for vout in VOUTS))
        for key, figure in row.items():
            table[(seed, *key)] = figure
    (seed, code, vout), value = worst(table)
    print(f"worst at seed {seed}, code {code}, vout {vout:.2f} V")
    print(f"mismatch_pct = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
