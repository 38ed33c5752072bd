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

sys.path.insert(0, str(ROOT))
from model import Params                              # noqa: E402
from model.figures import lock_run                    # noqa: E402
from model.noise import SOURCES, jitter_budget        # noqa: E402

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
    codes = [f"trim{k}" for k in range(5)]
    data = measure.read_wrdata(settle / "settle.txt", ["ref", "fb", "vctrl", "pfd_en", *codes, "c1", "c2"])
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")

    # the reference pulse that writes pfd_en is no loop edge
    ref = ref[ref > loop.enable_time(*data["pfd_en"], vdd)]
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


def phase_noise(params_path, out, n=28):
    params = Params.load(params_path)
    result = lock_run(params, n, 1170)
    jitter, spectra = jitter_budget(params, n, result["band"], result["code"], result["vctrl"])
    f = np.array(params.noise_freq)
    shown = (f >= 1e3) & (f <= 1e9)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in (*SOURCES, "total"):
        level = 10 * np.log10(np.maximum(spectra[name][shown] / 2, 1e-30))
        axes.semilogx(f[shown], level, linewidth=1.6 if name == "total" else 1.0,
                      label=f"{name} ({jitter[name] * 1e12:.3f} ps)")
    axes.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {params.corner}, N = {n}, model estimate\n"
                   f"(make model-params, BSIM-CMG flicker defaults NOIA 6.25e39, EF 1)", fontsize=9)
    axes.legend(fontsize=7, title="rms jitter, 10 kHz to 100 MHz", title_fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", action="store_true")
    parser.add_argument("--transient", type=Path, help="settle folder of a loop run")
    parser.add_argument("--phase-noise", type=Path, help="model parameter set, such as tests/cases/model_tt.json")
    options = parser.parse_args()
    if options.tuning:
        tuning(ROOT / "build" / "plots", ROOT / "doc" / "osc_tuning.png")
    if options.transient:
        transient(options.transient, ROOT / "doc" / "lock_transient.png")
    if options.phase_noise:
        phase_noise(options.phase_noise, ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
