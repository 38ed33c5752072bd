#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Tuning-curve and lock-transient plots for the datasheet
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop                                           # noqa: E402
import measure                                        # noqa: E402
import osc                                            # noqa: E402

BANDS = [0, 8, 16, 21, 26, 32, 40, 48, 63]
VOLTS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def tuning(folder, out):
    header, netlist, folder, _ = loop.standalone_inputs("tt", folder)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in BANDS:
        curve = osc.tuning_curve(header, netlist, band, VOLTS, folder / f"band{band}")
        axes.plot([v for v, _ in curve], [f / 1e9 for _, f in curve], marker=".", label=f"band {band}")
    axes.axhspan(6.0, 8.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, tt, schematic (make plots)", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def transient(settle, out, vdd=0.70):
    data = measure.read_wrdata(settle / "settle.txt", ["ref", "fb", "vctrl", "c1", "c2"])
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    paired_ref, paired_fb = measure.pair_edges(ref[ref < fb[-1] - loop.TREF / 2], fb)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(paired_ref * 1e9, (paired_fb - paired_ref) * 1e12, marker=".", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    top.set_title("0.5 ns phase step, settling deck at tt (loop.py --corner tt), schematic", fontsize=10)
    t, v = data["vctrl"]
    shown = t < paired_ref[-1] + loop.TREF / 2
    bottom.plot(t[shown] * 1e9, v[shown] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", action="store_true")
    parser.add_argument("--transient", type=Path, help="settle folder of a loop run")
    options = parser.parse_args()
    if options.tuning:
        tuning(ROOT / "build" / "plots", ROOT / "doc" / "osc_tuning.png")
    if options.transient:
        transient(options.transient, ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    main()
