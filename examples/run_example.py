#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_example.py   Prepare a folder for the example deck and run it
# ----------------------------------------------------------------------------
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim                                          # noqa: E402
import merge                                          # noqa: E402
import spicerun                                       # noqa: E402

DECK    = ROOT / "examples" / "pll_example.sp"
WRAPPER = ROOT / "examples" / "pll_ctrl_vectors.sv"
NETLIST = ROOT / "build" / "netlist"
CELLS   = ["inbuf", "pfd", "cp", "cpamp", "bias", "calref", "lf",
           "osc_stage", "outbuf", "prescaler", "ringref", "ringreg"]
NAME    = "pll_example"


class ExampleError(Exception):
    pass


# ----------------------------------------------------------- prepare ---

def prepare(folder, netlist=NETLIST):
    """Merged leaf cells, the compiled logic and .spiceinit in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = [Path(netlist) / f"{cell}.spice" for cell in CELLS]
    absent = [str(path) for path in cells if not path.is_file()]
    if absent:
        raise ExampleError(f"run make first, missing {', '.join(absent)}")
    merged, before, after = merge.merge("\n".join(path.read_text() for path in cells))
    (folder / "cells.merged.spice").write_text(
        f"* merged by benches/merge.py: {before} transistors into {after}\n" + merged)

    compiler = shutil.which("iverilog")
    if not compiler:
        raise ExampleError("iverilog is not on the PATH")
    output = folder / "pll_ctrl_vectors.vvp"
    output.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-s", "pll_ctrl_vectors", "-o", str(output),
               str(WRAPPER), *(str(path) for path in cosim.RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ExampleError(f"iverilog failed (exit {result.returncode}): {result.stderr.strip()}")

    spicerun.spiceinit(folder)
    return folder


# --------------------------------------------------------------- run ---

def run(folder, netlist=NETLIST):
    """Run the deck in folder. Returns the log and the CPU seconds of ngspice."""
    folder = prepare(folder, netlist)
    (folder / f"{NAME}.txt").unlink(missing_ok=True)
    stdout, stderr, code, seconds = spicerun.batch(["ngspice", "-b", str(DECK)], folder, NAME)
    log = stdout + stderr
    (folder / f"{NAME}.log").write_text(log)
    with open(folder / spicerun.CPU_FILE, "a") as record:
        record.write(f"{NAME} {seconds:.2f} {spicerun.step_count(log)}\n")
    if code != 0:
        raise ExampleError(f"ngspice exit {code}, see {folder / NAME}.log")
    fault = spicerun.log_fault(stdout) or spicerun.log_fault(stderr)
    if fault:
        raise ExampleError(f"{fault}, see {folder / NAME}.log")
    cosim.vet(log)
    if "No. of Data Rows" not in log or not (folder / f"{NAME}.txt").is_file():
        raise ExampleError(f"the transient did not finish, see {folder / NAME}.log")
    return log, seconds


def main():
    parser = argparse.ArgumentParser(description="run the example deck of the PLL")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "example")
    options = parser.parse_args()
    _, seconds = run(options.out.resolve())
    print(f"example: {options.out / (NAME + '.txt')} written, {seconds:.1f} CPU-seconds")


if __name__ == "__main__":
    try:
        main()
    except (ExampleError, spicerun.SpiceError, cosim.CosimError, merge.MergeError) as error:
        print(f"example: {error}", file=sys.stderr)
        sys.exit(1)
