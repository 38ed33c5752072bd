#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py   Charge pump UP/DN current match over output voltage
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "circuits" / "wires.spice"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

CODES = (8, 16, 31)
VOUT_START, VOUT_STOP, VOUT_STEP = 0.20, 0.50, 0.05
POINTS = 7
STATES = {
    "up": {"up": "vdd", "upb": "0", "dn": "0", "dnb": "vdd"},
    "dn": {"up": "0", "upb": "vdd", "dn": "vdd", "dnb": "0"},
}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------ deck ---

def deck(header, netlist, code, state, data):
    levels = STATES[state]
    trim = "\n".join(
        f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5))
    return f"""pump {state} current, trim code {code}
.include {header}
.include {netlist}
.include {WIRES}
.options method=trap

vvdd vdd 0 {{vdd}}
{trim}
vup up 0 {{{levels['up']}}}
vupb upb 0 {{{levels['upb']}}}
vdn dn 0 {{{levels['dn']}}}
vdnb dnb 0 {{{levels['dnb']}}}
vunit iunit 0 0.45
vvout vout 0 0.35

xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbpo ibias iunit bias
xcp vdd 0 up upb dn dnb vbn vbp vout vrep cp
xamp vdd 0 vrep vout vbp ibias cpamp

.control
dc vvout {VOUT_START} {VOUT_STOP} {VOUT_STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} i(vvout) v(vbn) v(vbp) v(vrep) i(vvdd)
echo pump_dc_done
.endc
.end
"""


def run(workdir, header, netlist, code, state):
    stem = f"pump_{state}_{code}"
    data = workdir / f"{stem}.dat"
    log = workdir / f"{stem}.log"
    data.unlink(missing_ok=True)
    (workdir / f"{stem}.cir").write_text(deck(header, netlist, code, state, data))
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", f"{stem}.cir"], cwd=workdir, stdout=stream,
                       stderr=subprocess.STDOUT, check=False)
    if "pump_dc_done" not in log.read_text() or not data.is_file():
        raise BenchError(f"{stem}: simulation did not finish, see {log}")

    rows = []
    for line in data.read_text().split("\n")[1:]:
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if len(rows) != POINTS or any(len(row) != 6 for row in rows):
        raise BenchError(f"{stem}: expected {POINTS} points of 6 values in {data}")
    if any(value != value for row in rows for value in row):
        raise BenchError(f"{stem}: a value is not a number in {data}")
    return rows


# ------------------------------------------------------------------ main ---

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")

    worst = 0.0
    for code in CODES:
        up = run(workdir, header, netlist, code, "up")
        dn = run(workdir, header, netlist, code, "dn")
        for row_up, row_dn in zip(up, dn):
            vout = row_up[0]
            current_up, current_dn = row_up[1], -row_dn[1]
            if current_up <= 0 or current_dn <= 0:
                raise BenchError(f"code {code}: no pump current at vout {vout:.2f} V")
            mean = (current_up + current_dn) / 2
            error = abs(current_up - current_dn) / mean * 100
            worst = max(worst, error)
            print(f"code {code:2d} vout {vout:.2f} V: up {current_up * 1e6:7.2f} uA, "
                  f"dn {current_dn * 1e6:7.2f} uA, error {error:5.2f} %, "
                  f"vbn {row_dn[2]:.3f} V, vbp {row_up[3]:.3f} V")

    print(f"mismatch_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
