#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py   Ring oscillator tuning curves and band edges
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSC_DECK = ROOT / "circuits" / "osc.spice"
WIRES_DECK = ROOT / "circuits" / "wires.spice"

BANDS = 64
LOW_EDGE_V = 0.2
HIGH_EDGE_V = 0.5
MID_V = 0.35
FMIN_HZ = 6.0e9
FMAX_HZ = 8.0e9
SKIP_RISES = 1
MIN_PERIODS = 4
SPICEINIT = "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ deck ---

def band_deck(header_text, netlist_text, band, volts, tstop, folder):
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} out of range")
    bits = [(band >> k) & 1 for k in range(6)]
    lines = [
        f"* osc tuning curve, band {band}",
        header_text,
        f".include {WIRES_DECK}",
        netlist_text,
        f".include {OSC_DECK}",
        "",
        "* supplies and controls",
        "Vring  vdd   0 {vdd}",
        "Vbuf   vddb  0 {vdd}",
        "Vss    vss   0 0",
        f"Vctrl  vctrl 0 {volts[0]}",
    ]
    lines += [f"Vband{k} band{k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(bits)]
    lines += [
        "",
        "* ring, output buffer with its 20 fF, prescaler input gate",
        "Xosc   vdd vss vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc",
        "Xbuf   vddb vss p1 clk_out outbuf",
        "Cload  clk_out 0 {20f * cscale}",
        "Npre_p pre p2 vddb vddb pmos_rvt l=20n nfin=2",
        "Npre_n pre p2 vss vss nmos_rvt l=20n nfin=2",
        "Cpre   pre 0 {cwire}",
        "CW_p1  p1 0 {cwire}",
        "CW_p2  p2 0 {cwire}",
        "CW_p3  p3 0 {cwire}",
        "",
        "* kick the ring out of its metastable point",
        ".ic v(p1)=0 v(p2)={vdd} v(p3)=0",
        ".options method=trap",
        "",
        ".control",
    ]
    for index, volt in enumerate(volts):
        data = folder / f"osc_b{band}_{index}.txt"
        lines += [
            f"alter vctrl dc = {volt}",
            f"tran 1p {tstop:.4g} 0 1p",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data} v(p1) v(clk_out) v(vdd) i(vring) i(vbuf)",
            f"echo osc_point_done {index}",
            "destroy all",
        ]
    lines += ["echo osc_analysis_end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------- measurement ---

def rising_crossings(time, wave, level):
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_point(path):
    """Frequency and supply powers of one transient, from its written data."""
    if not path.is_file():
        raise BenchError(f"{path.name}: no waveform written")
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 6 or len(table) < 100:
        raise BenchError(f"{path.name}: garbled waveform")
    time, ring, out, vdd, iring, ibuf = table.T

    swing = ring.max() - ring.min()
    if swing < 0.5 * vdd.mean():
        raise BenchError(f"{path.name}: ring swing {swing:.3f} V, not oscillating")
    rises = rising_crossings(time, ring, 0.5 * (ring.max() + ring.min()))
    if len(rises) < SKIP_RISES + MIN_PERIODS + 1:
        raise BenchError(f"{path.name}: only {len(rises)} ring periods")
    rises = rises[SKIP_RISES:]
    periods = len(rises) - 1
    span = rises[-1] - rises[0]
    frequency = periods / span

    if out.max() - out.min() < 0.8 * vdd.mean():
        raise BenchError(f"{path.name}: buffer output does not swing")
    edges = rising_crossings(time, out, 0.5 * vdd.mean())
    edges = edges[(edges > rises[0]) & (edges <= rises[-1])]
    if abs(len(edges) - periods) > 1:
        raise BenchError(f"{path.name}: buffer counted {len(edges)} edges for {periods} periods")

    window = (time >= rises[0]) & (time <= rises[-1])
    supply = vdd[window].mean()
    ring_power = -np.trapezoid(iring[window], time[window]) / span * supply
    buffer_power = -np.trapezoid(ibuf[window], time[window]) / span * supply
    return {"frequency": frequency, "ring_power": ring_power,
            "buffer_power": buffer_power, "periods": periods}


def check_log(log, count):
    for pattern in ("error", "aborted", "timestep too small", "singular matrix"):
        if re.search(pattern, log, re.I):
            line = next(l for l in log.splitlines() if re.search(pattern, l, re.I))
            raise BenchError(f"ngspice reported: {line.strip()}")
    for index in range(count):
        if f"osc_point_done {index}" not in log:
            raise BenchError(f"ngspice log lacks the end of point {index}")
    if "osc_analysis_end" not in log:
        raise BenchError("ngspice log lacks the analysis end")


def default_tstop(band):
    # Long enough for the slowest corner (about 0.59 of typical).
    return (0.8 + 0.045 * band) * 1e-9


def measure_band(header_text, netlist_text, band, volts, folder, expected_hz=None):
    """Frequency and powers of one band at each control voltage, in one ngspice run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    elif "bsimcmg.osdi" not in init.read_text():
        raise BenchError(f"{init} does not load the BSIM-CMG model")
    if not volts:
        raise BenchError("no control voltages")

    if expected_hz:
        tstop = (SKIP_RISES + MIN_PERIODS + 1.5) / expected_hz
    else:
        tstop = default_tstop(band)

    for attempt in range(2):
        deck = folder / f"osc_b{band}.cir"
        deck.write_text(band_deck(header_text, netlist_text, band, volts, tstop, folder))
        for index in range(len(volts)):
            (folder / f"osc_b{band}_{index}.txt").unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"osc_b{band}.log").write_text(log)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode} on band {band}")
        check_log(log, len(volts))
        try:
            points = [measure_point(folder / f"osc_b{band}_{index}.txt")
                      for index in range(len(volts))]
        except BenchError as error:
            # Too short a run is retried once at twice the length.
            if "ring periods" in str(error) and attempt == 0:
                tstop *= 2
                continue
            raise
        for volt, point in zip(volts, points):
            point["vctrl"] = volt
        return points
    raise BenchError(f"band {band}: too few periods")


def tuning_curve(header_text: str, netlist_text: str, band: int, volts: list[float],
                 folder: pathlib.Path, expected_hz: float | None = None) -> list[tuple[float, float]]:
    points = measure_band(header_text, netlist_text, band, volts, folder, expected_hz)
    return [(point["vctrl"], point["frequency"]) for point in points]


# ------------------------------------------------------------ band edges ---

def predict(coarse, band):
    """Frequency at band from the coarse pass, interpolated in period."""
    bands = sorted(coarse)
    periods = [1.0 / coarse[b] for b in bands]
    return 1.0 / float(np.interp(band, bands, periods))


def band_edges(header_text, netlist_text, folder, log=print):
    coarse = {}
    for band in (0, 21, 42, 63):
        (_, frequency), = tuning_curve(header_text, netlist_text, band, [MID_V], folder)
        coarse[band] = frequency
        log(f"osc: coarse band {band:2d} at {MID_V} V: {frequency / 1e9:.3f} GHz")

    start = min(range(BANDS), key=lambda b: abs(predict(coarse, b) - 7.0e9))
    edges = {}

    def measure(band):
        guess = 0.9 * predict(coarse, band)
        (_, low), (_, high) = tuning_curve(header_text, netlist_text, band,
                                           [LOW_EDGE_V, HIGH_EDGE_V], folder, guess)
        edges[band] = (low, high)
        log(f"osc: band {band:2d}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
        return low, high

    # Higher bands are slower: walk each way until a band misses 6-8 GHz.
    band = start
    while True:
        low, high = measure(band)
        if high < FMIN_HZ or band == BANDS - 1:
            break
        band += 1
    band = start - 1
    while band >= 0:
        low, high = measure(band)
        if low > FMAX_HZ:
            break
        band -= 1
    return edges


def edge_figures(edges):
    """fmin, fmax (Hz) and least adjacent overlap (%) inside 6-8 GHz."""
    if not edges:
        raise BenchError("no band measured")
    meeting = {b: e for b, e in edges.items() if e[0] <= FMAX_HZ and e[1] >= FMIN_HZ}
    chosen = meeting or edges
    fmin = min(low for low, _ in chosen.values())
    fmax = max(high for _, high in chosen.values())

    overlaps = []
    for band in sorted(edges):
        if band + 1 not in edges:
            continue
        # Band + 1 is the slower neighbour, so its top edge meets this band's bottom edge.
        low = edges[band][0]
        high = edges[band + 1][1]
        if max(low, high) < FMIN_HZ or min(low, high) > FMAX_HZ:
            continue
        overlaps.append(100.0 * (high - low) / (0.5 * (high + low)))
    if not overlaps:
        raise BenchError("no adjacent band pair inside 6-8 GHz")
    return fmin, fmax, min(overlaps)


# ---------------------------------------------------------------- command ---

def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"osc: environment variable {error} is not set", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 2
    for name in ("osc_stage", "outbuf"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\b", netlist):
            print(f"osc: netlist has no subcircuit {name}", file=sys.stderr)
            return 2

    try:
        edges = band_edges(header, netlist, folder)
        fmin, fmax, overlap = edge_figures(edges)
    except BenchError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(x) for x in (fmin, fmax, overlap)):
        print("osc: figure is not finite", file=sys.stderr)
        return 1

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
