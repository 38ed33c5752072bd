#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots of tuning, lock and phase noise
# ----------------------------------------------------------------------------
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop                                           # noqa: E402
import measure                                        # noqa: E402
import merge                                          # noqa: E402
import osc                                            # noqa: E402
import spicerun                                       # noqa: E402

sys.path.insert(0, str(ROOT))
from model import Params                              # noqa: E402
from model.figures import lock_run                    # noqa: E402
from model.noise import SOURCES, jitter_budget        # noqa: E402

DOC         = ROOT / "doc"
SIZE        = (6, 4)                                  # inches at 100 dpi
SETTLED_MAX = 10e-12                                  # s, the lock rows
K_RESET     = 1170

# The bands nearest the range edges at the corners that set them (ss for
# 8 GHz, ff for 6 GHz), and the bands of N = 24, 28 and 32 at tt.
TUNING_BANDS = {"ss": [0, 5, 9], "tt": [13, 18, 25], "ff": [39, 49, 63]}
TUNING_VOLTS = [0.20, 0.30, 0.40, 0.50]
CORNER_NAMES = {"ss": "ss 125 C", "tt": "tt 25 C", "ff": "ff -40 C"}


class PlotError(Exception):
    pass


def revision():
    try:
        text = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the revision: {error}") from None
    if not text:
        raise PlotError("git gave no revision")
    return text


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------- steps ---

def step_marks(folder):
    """Time (s) of the first moved reference edge of the phase step and of
    the frequency step, from steps.json of a settling run folder."""
    path = Path(folder) / "steps.json"
    try:
        steps = json.loads(path.read_text())
        marks = {name: float(steps[name]["ref_s"][0]) for name in ("phase_step", "frequency_step")}
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise PlotError(f"{path}: {error!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in marks.values()):
        raise PlotError(f"{path}: step times {marks} are not positive")
    if marks["frequency_step"] <= marks["phase_step"]:
        raise PlotError(f"{path}: the frequency step does not follow the phase step")
    return marks["phase_step"], marks["frequency_step"]


def phase_errors(settle, vdd):
    """Paired reference edges and fb - ref (s) of a settling run, from pfd_en on."""
    codes = [f"trim{k}" for k in range(5)]
    data = measure.read_wrdata(Path(settle) / "settle.txt", ["ref", "fb", "vctrl", "pfd_en", *codes, "c1", "c2"])
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")

    # The reference pulse that writes pfd_en is no loop edge.
    ref = ref[ref > loop.enable_time(*data["pfd_en"], vdd)]
    paired_ref, paired_fb = measure.pair_edges(ref[ref < fb[-1] - loop.TREF / 2], fb)
    return paired_ref, paired_fb - paired_ref


# ----------------------------------------------------------------- plots ---

def transient(settle, out, run):
    vdd = loop.CORNERS["tt"][1]
    phase_at, frequency_at = step_marks(settle)
    ref, error = phase_errors(settle, vdd)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for axes in (top, bottom):
        axes.plot(ref * 1e9, error * 1e12, marker=".", markersize=2, linewidth=0.8)
        for at, label in ((phase_at, "0.5 ns phase step"),
                          (frequency_at, f"+{loop.FREQ_STEP * 100:.1f} % frequency step")):
            axes.axvline(at * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
            if axes is top:
                axes.annotate(label, (at * 1e9, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -10),
                              textcoords="offset points", fontsize=7, color="tab:red")
        axes.grid(alpha=0.3)
    top.set_ylabel("fb - ref (ps)")
    bottom.axhspan(-SETTLED_MAX * 1e12, SETTLED_MAX * 1e12, color="tab:green", alpha=0.12, zorder=0)
    for level in (-SETTLED_MAX, SETTLED_MAX):
        bottom.axhline(level * 1e12, color="tab:green", linewidth=0.8)
    bottom.set_ylim(-3 * SETTLED_MAX * 1e12, 3 * SETTLED_MAX * 1e12)
    bottom.set_ylabel("zoom (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.text(0.99, 0.05, "10 ps limit", transform=bottom.transAxes, ha="right", fontsize=7,
                color="tab:green")
    fout = loop.N / loop.TREF
    top.set_title(f"Lock transient, tt, N = {loop.N}, {fout / 1e9:.2f} GHz, schematic settling deck\n"
                  f"({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def tuning(folder, out, run, corners=("ss", "tt", "ff")):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    styles = {"ss": ("tab:blue", "--"), "tt": ("0.35", "-"), "ff": ("tab:red", "-.")}
    for corner in corners:
        header, netlist, work, _ = loop.standalone_inputs(corner, Path(folder) / corner)
        netlist = merge.merged_netlist(netlist, work)
        bands = TUNING_BANDS[corner]
        for k, band in enumerate(bands):
            curve = osc.tuning_curve(header, netlist, band, TUNING_VOLTS, work / f"band{band}",
                                     max_step=osc.EDGE_STEP)
            colour, line = styles[corner]
            label = f"{CORNER_NAMES[corner]}, bands {', '.join(str(b) for b in bands)}" if k == 0 else None
            axes.plot([v for v, _ in curve], [f / 1e9 for _, f in curve], marker=".", color=colour,
                      linestyle=line, label=label)
    axes.axhspan(osc.FMIN_HZ / 1e9, osc.FMAX_HZ / 1e9, color="0.92", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, schematic, 6 to 8 GHz shaded\n({run})", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_noise(params_path, out, run, n=28):
    params = Params.load(params_path)
    result = lock_run(params, n, K_RESET)
    jitter, spectra = jitter_budget(params, n, result["band"], result["code"], result["vctrl"])
    f = np.array(params.noise_freq)
    shown = (f >= 1e3) & (f <= 1e9)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for name in (*SOURCES, "total"):
        level = 10 * np.log10(np.maximum(spectra[name][shown] / 2, 1e-30))
        axes.semilogx(f[shown], level, linewidth=1.6 if name == "total" else 1.0,
                      label=f"{name} ({jitter[name] * 1e12:.3f} ps)")
    axes.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {params.corner}, N = {n}, {n * params.fref / 1e9:.2f} GHz "
                   f"carrier, model\n({run})", fontsize=9)
    axes.text(0.02, 0.03, "BSIM-CMG flicker defaults (NOIA 6.25e39, EF 1)", transform=axes.transAxes,
              fontsize=7, color="0.3")
    axes.legend(fontsize=7, title="rms jitter, 10 kHz to 100 MHz", title_fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ---------------------------------------------------------------- command ---

def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", action="store_true", help="run the ring at ss, tt and ff and plot it")
    parser.add_argument("--transient", type=Path, help="settle folder of a tt loop run")
    parser.add_argument("--phase-noise", type=Path, help="model parameter set, such as tests/cases/model_tt.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--doc", action="store_true", help="write into doc/, over the committed plots")
    parser.add_argument("--revision", help="revision of the runs, if not the one checked out")
    options = parser.parse_args()

    if not (options.tuning or options.transient or options.phase_noise):
        raise PlotError("no plot asked for")
    out = DOC if options.doc else options.out.resolve()
    if out == DOC and not options.doc:
        raise PlotError("doc/ holds the committed plots, refresh them with --doc")
    out.mkdir(parents=True, exist_ok=True)
    rev = options.revision or revision()
    written = []
    if options.tuning:
        written.append(out / "osc_tuning.png")
        tuning(ROOT / "build" / "plots" / "tuning", written[-1],
               f"tools/plots.py --tuning, revision {rev}")
    if options.transient:
        written.append(out / "lock_transient.png")
        transient(options.transient, written[-1], f"python3 benches/loop.py --corner tt, revision {rev}")
    if options.phase_noise:
        written.append(out / "phase_noise.png")
        phase_noise(options.phase_noise, written[-1],
                    f"{options.phase_noise.name} of make model-params, revision {rev}")
    for path in written:
        print(f"plots: {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, loop.BenchError, osc.BenchError, measure.MeasureError, merge.MergeError,
            spicerun.SpiceError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
