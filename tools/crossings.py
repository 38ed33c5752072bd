#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Block benches at the crossing conditions
# ----------------------------------------------------------------------------
# Runs each block's own bench once at conditions between the sign-off
# corners, with the environment that signoff gives a bench, and prints the
# figures each bench printed. It judges nothing: doc/crossings.rst sets
# the figures against the rows.
#
#     python3 tools/crossings.py [CROSSING ...]
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun                                       # noqa: E402

LEAVES = ["inbuf", "pfd", "cp", "cpamp", "bias", "calref", "lf", "osc_stage", "outbuf", "prescaler",
          "ringref", "ringreg"]

# ------------------------------------------------------------ crossings ---
# process, vdd (V), temperature (C), passive scale

CROSSINGS = {
    "ss_cold":        ("SS", 0.665, -40, 1.2),
    "ff_hot_low":     ("FF", 0.665, 125, 0.8),
    "ss_passive_low": ("SS", 0.665, 125, 0.8),
    "ff_passive_high": ("FF", 0.735, -40, 1.2),
}

# The shortest bench that holds each block: the model bench measures inbuf,
# pfd, calref and lf with the ring and pump, the supply bench the ring's
# regulator and reference, and the others their own.
BENCHES = ["pump", "osc", "divider", "model", "supply"]

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class CrossingError(Exception):
    pass


def header_text(process, vdd, temp, scale):
    return "\n".join([f"* crossing {process} {vdd} V {temp} C, passives x{scale}",
                      f".include {spicerun.model_card(process)}", ".option seed=1", f".temp {temp}",
                      f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}",
                      f".include {spicerun.WIRES}", ""])


def run_bench(bench, crossing, folder):
    """Figures a bench printed at one crossing; a failed bench raises."""
    process, vdd, temp, scale = CROSSINGS[crossing]
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text(process, vdd, temp, scale))
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in LEAVES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CrossingError(f"run make first, missing {', '.join(missing)}")
    cells.write_text("\n".join(path.read_text() for path in paths))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=crossing)
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise CrossingError(f"{bench} at {crossing} exited {done.returncode}: {last}")
    figures = dict(FIGURE.findall(done.stdout))
    if not figures:
        raise CrossingError(f"{bench} at {crossing} printed no figure")
    return figures


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossing conditions")
    parser.add_argument("crossings", nargs="*", choices=[[], *CROSSINGS], metavar="CROSSING")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only this bench (repeatable)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    options = parser.parse_args()
    failed = 0
    for crossing in options.crossings or list(CROSSINGS):
        for bench in options.bench or BENCHES:
            try:
                figures = run_bench(bench, crossing, options.out.resolve() / crossing / bench)
                print(f"{crossing} {bench}: " + ", ".join(f"{k}={v}" for k, v in figures.items()), flush=True)
            except (CrossingError, spicerun.SpiceError) as error:
                failed += 1
                print(f"{crossing} {bench}: FAILED, {error}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
