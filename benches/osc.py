#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py   Ring oscillator tuning curves and band edges
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure                                        # noqa: E402
import merge                                          # noqa: E402
import spicerun                                       # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

OSC_DECK = ROOT / "circuits" / "osc.spice"

BANDS = 64
LOW_EDGE_V = 0.2
HIGH_EDGE_V = 0.5
MID_V = 0.35
FMIN_HZ = 6.0e9
FMAX_HZ = 8.0e9
# The switched-off band capacitors settle over tens of periods after the
# kick, and the first periods run fast by up to 1 % in the bands that meet
# 6-8 GHz. Ten skipped periods aim at 0.1 %, but at ss the points near the
# lock voltage still read 0.21 % fast against the same deck run to 30 ns
# (pending inlock_lock_point).
SKIP_RISES = 10
MIN_PERIODS = 4
# A 2 ps step gives every point within 0.05 % of a 1 ps step at half the
# CPU time. The band edges take it, and the curves of the loop and model
# benches keep 1 ps, because the in-lock run starts from their lock point.
CURVE_STEP = 1e-12
EDGE_STEP = 2e-12
# Band 63 reads 6 to 8 % slower at LOW_EDGE_V than at MID_V, so the bottom
# edge point of the coarse pass runs a quarter longer than its MID_V point.
LOW_EDGE_STRETCH = 1.25


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ deck ---
# The deck is committed in benches/decks and copied into each band's run
# folder, beside an include that holds the corner header, the netlists and
# the settings of the run.

BAND_DECK = ROOT / "benches" / "decks" / "osc_band.sp"
RUN_NAME = BAND_DECK.stem
SPAN_MEASURE = "ring_span"
POINT_VECTORS = ["v(p1)", "v(clk_out)", "v(vdd)", "v(vddr)", "i(vring)", "i(vbuf)"]


def band_settings(band, volts, tstops, max_step):
    """The deck's settings as .param names and their text."""
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} out of range")
    if not volts:
        raise BenchError("no control voltages")
    if len(tstops) != len(volts):
        raise BenchError(f"{len(tstops)} stop times for {len(volts)} control voltages")
    settings = {"band": str(band), "points": str(len(volts)), "step": f"{max_step:.4g}",
                "skip": str(SKIP_RISES)}
    for index, (volt, tstop) in enumerate(zip(volts, tstops)):
        settings[f"vctrl_{index}"] = f"{volt}"
        settings[f"tstop_{index}"] = f"{tstop:.4g}"
    return settings


def band_include(header_text, netlist_text, settings):
    width = max(len(name) for name in settings)
    lines = [
        f"* {RUN_NAME}.inc   Written by benches/osc.py for {RUN_NAME}.sp, band {settings['band']}",
        "",
        "* corner",
        header_text,
        "",
        "* netlists",
        netlist_text,
        f".include {OSC_DECK}",
        "",
        "* settings",
    ]
    lines += [f".param {name:<{width}} = {value}" for name, value in settings.items()]
    # The control loop reads each point's voltage and stop time by name.
    lines += [f".csparam {name} = {{{name}}}" for name in settings if name[:6] in ("vctrl_", "tstop_")]
    return "\n".join(lines) + "\n"


def write_band(header_text, netlist_text, band, volts, tstops, folder, max_step=CURVE_STEP, start=""):
    """The deck and its include in folder, with the data of any earlier run
    removed. start is added to the include for a second start."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(f"{RUN_NAME}_*.txt"):
        stale.unlink()
    settings = band_settings(band, volts, tstops, max_step)
    include = band_include(header_text, netlist_text, settings)
    if start:
        include += f"\n* second start\n{start}\n"
    (folder / f"{RUN_NAME}.inc").write_text(include)
    deck = BAND_DECK.read_text()
    (folder / BAND_DECK.name).write_text(deck)
    return deck


# ----------------------------------------------------------- measurement ---

def point_spans(log, count):
    """The deck's ring_span at each point, from the log; None where it failed.

    Each point's value comes before its echo osc_point_done N. ngspice writes
    a failed measure to stderr, which follows stdout in the log, so the
    failures are only counted against the points without a value.
    """
    parts = re.split(r"(?m)^osc_point_done (\d+)[ \t]*$", log)
    marks = parts[1::2]
    if marks != [str(index) for index in range(count)]:
        raise BenchError(f"log marks points {', '.join(marks) or 'none'}, expected 0 to {count - 1}")
    failures = len(re.findall(rf"(?im)^[ \t]*error:?[ \t]+measure[ \t]+{SPAN_MEASURE}\b", log))
    spans, silent = [], 0
    for index, text in enumerate(parts[0::2][:count]):
        found = re.findall(rf"(?m)^[ \t]*{SPAN_MEASURE}[ \t]*=[ \t]*(\S+)", text)
        if len(found) > 1:
            raise BenchError(f"point {index}: {len(found)} values of {SPAN_MEASURE} in the log")
        if not found:
            silent += 1
            spans.append(None)
            continue
        try:
            span = float(found[0])
        except ValueError:
            raise BenchError(f"point {index}: {SPAN_MEASURE} reads {found[0]!r}") from None
        if not (math.isfinite(span) and span >= 0):
            raise BenchError(f"point {index}: {SPAN_MEASURE} of {span} s")
        # Zero when the first counted rise is also the last one.
        spans.append(span or None)
    if failures != silent:
        raise BenchError(f"{silent} points without a value of {SPAN_MEASURE} against "
                         f"{failures} failures of it in the log")
    return spans


def measure_point(path, span):
    """Frequency and supply powers of one transient, from its written data
    and the deck's span of the counted ring periods."""
    try:
        data = measure.read_wrdata(path, POINT_VECTORS)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    time, ring = data["v(p1)"]
    out = data["v(clk_out)"][1]
    supply = float(np.mean(data["v(vdd)"][1]))

    swing = ring.max() - ring.min()
    if swing < 0.5 * supply:
        raise BenchError(f"{path.name}: ring swing {swing:.3f} V, not oscillating")
    rises = measure.edge_times(time, ring, 0.5 * supply)[SKIP_RISES:]
    periods = len(rises) - 1
    if periods < MIN_PERIODS:
        raise BenchError(f"{path.name}: only {max(periods, 0)} ring periods")

    # Counted at vdd / 2, the deck's level, so that an edge cut off at the
    # end of the run is missed by both or by neither.
    if span is None:
        raise BenchError(f"{path.name}: {SPAN_MEASURE} failed with {periods} periods counted")
    counted = rises[-1] - rises[0]
    if abs(span - counted) > 0.5 * counted / periods:
        raise BenchError(f"{path.name}: {SPAN_MEASURE} {span:.4e} s against {counted:.4e} s "
                         f"over the {periods} periods counted")
    frequency = periods / span

    if out.max() - out.min() < 0.8 * supply:
        raise BenchError(f"{path.name}: buffer output does not swing")
    edges = measure.edge_times(time, out, 0.5 * supply)
    edges = edges[(edges > rises[0]) & (edges <= rises[-1])]
    if abs(len(edges) - periods) > 1:
        raise BenchError(f"{path.name}: buffer counted {len(edges)} edges for {periods} periods")

    ring_power = 1e-3 * measure.supply_power_mw(*data["i(vring)"], supply, rises[0], rises[-1])
    buffer_power = 1e-3 * measure.supply_power_mw(*data["i(vbuf)"], supply, rises[0], rises[-1])
    regulated = float(np.mean(data["v(vddr)"][1]))
    return {"frequency": frequency, "ring_power": ring_power,
            "buffer_power": buffer_power, "periods": periods, "vddr": regulated}


def default_tstop(band):
    # Long enough for the slowest corner (about 0.59 of typical).
    return (1.9 + 0.107 * band) * 1e-9


# The operating point of the ring and its regulator, held by the deck's .ic,
# sometimes fails to start: a time step too small at the first point or a
# singular matrix, at one corner and band and not the next. Such a run is
# started once more with every node tied to ground through 1 TOhm, which
# moves the operating point's iterations. Each form has failed where the
# other ran (ss -40 C band 8 without it, tt 125 C band 15 and ff 125 C
# band 0 with it).
START_FAULT = re.compile(r"(?i)time ?step too small|singular matrix")
SECOND_START = ".options rshunt=1e12"


def run_band(header_text, netlist_text, band, volts, tstops, folder, max_step):
    """Log of the band deck's run, started a second way if the first fails to start."""
    marks = [*(f"osc_point_done {index}" for index in range(len(volts))), "osc_analysis_end"]
    for start in ("", SECOND_START):
        deck = write_band(header_text, netlist_text, band, volts, tstops, folder, max_step, start)
        try:
            return spicerun.run(deck, folder, RUN_NAME, analyses=len(volts), may_fail=[SPAN_MEASURE],
                                marks=marks)
        except SpiceError as error:
            if start or not START_FAULT.search(str(error)):
                raise
    raise SpiceError(f"band {band}: no start")


def measure_band(header_text, netlist_text, band, volts, folder, expected_hz=None, max_step=CURVE_STEP,
                 stretch=None):
    """Frequency and powers of one band at each control voltage, in one ngspice run
    in the band's own folder. stretch scales the stop time of each point."""
    folder = pathlib.Path(folder) / f"osc_b{band}"
    if not volts:
        raise BenchError("no control voltages")

    if expected_hz:
        tstop = (SKIP_RISES + MIN_PERIODS + 1.5) / expected_hz
    else:
        tstop = default_tstop(band)

    stretch = stretch or [1.0] * len(volts)
    if len(stretch) != len(volts):
        raise BenchError(f"{len(stretch)} stretches for {len(volts)} control voltages")

    for attempt in range(2):
        tstops = [tstop * factor for factor in stretch]
        try:
            log = run_band(header_text, netlist_text, band, volts, tstops, folder, max_step)
        except SpiceError as error:
            raise BenchError(f"band {band}: {error}") from None
        try:
            spans = point_spans(log, len(volts))
            points = [measure_point(folder / f"{RUN_NAME}_{index}.txt", span)
                      for index, span in enumerate(spans)]
        except BenchError as error:
            # Too short a run is retried once at twice the length.
            if "ring periods" in str(error) and attempt == 0:
                tstop *= 2
                continue
            raise BenchError(f"band {band}: {error}") from None
        for volt, point in zip(volts, points):
            point["vctrl"] = volt
        return points
    raise BenchError(f"band {band}: too few periods")


def tuning_curve(header_text: str, netlist_text: str, band: int, volts: list[float],
                 folder: pathlib.Path, expected_hz: float | None = None,
                 max_step: float = CURVE_STEP, stretch: list[float] | None = None) -> list[tuple[float, float]]:
    points = measure_band(header_text, netlist_text, band, volts, folder, expected_hz, max_step, stretch)
    return [(point["vctrl"], point["frequency"]) for point in points]


# ------------------------------------------------------------ band edges ---

def predict(coarse, band):
    """Frequency at band from the coarse pass, interpolated in period."""
    bands = sorted(coarse)
    periods = [1.0 / coarse[b] for b in bands]
    return 1.0 / float(np.interp(band, bands, periods))


def point_at(curve, volt):
    """Frequency of the one point of a tuning curve at volt."""
    found = [frequency for point, frequency in curve if abs(point - volt) < 1e-9]
    if len(found) != 1:
        raise BenchError(f"{len(found)} points at {volt} V in the tuning curve")
    return found[0]


def coarse_pass(header_text, netlist_text, folder, log=print):
    """Bands 0, 21, 42 and 63 at MID_V, with the top edge (band 0 at
    HIGH_EDGE_V) and the bottom edge (band 63 at LOW_EDGE_V) in the same runs."""
    plan = {0:         ([MID_V, HIGH_EDGE_V], [1.0, 1.0]),
            21:        ([MID_V],              [1.0]),
            42:        ([MID_V],              [1.0]),
            BANDS - 1: ([MID_V, LOW_EDGE_V],  [1.0, LOW_EDGE_STRETCH])}
    curves = {band: tuning_curve(header_text, netlist_text, band, volts, folder, max_step=EDGE_STEP,
                                 stretch=stretch)
              for band, (volts, stretch) in plan.items()}
    coarse = {band: point_at(curve, MID_V) for band, curve in curves.items()}
    top = point_at(curves[0], HIGH_EDGE_V)
    bottom = point_at(curves[BANDS - 1], LOW_EDGE_V)
    for band, frequency in coarse.items():
        log(f"osc: coarse band {band:2d} at {MID_V} V: {frequency / 1e9:.3f} GHz")
    log(f"osc: top edge {top / 1e9:.3f} GHz (band 0 at {HIGH_EDGE_V} V), bottom edge "
        f"{bottom / 1e9:.3f} GHz (band {BANDS - 1} at {LOW_EDGE_V} V)")
    return coarse, top, bottom


def band_edges(header_text, netlist_text, folder, log=print):
    """Edges of every band that meets 6-8 GHz and of one band beyond at
    each end, with the top and bottom edges of the whole range."""
    coarse, top, bottom = coarse_pass(header_text, netlist_text, folder, log)

    start = min(range(BANDS), key=lambda b: abs(predict(coarse, b) - 7.0e9))
    edges = {}

    def measure(band):
        guess = 0.9 * predict(coarse, band)
        (_, low), (_, high) = tuning_curve(header_text, netlist_text, band,
                                           [LOW_EDGE_V, HIGH_EDGE_V], folder, guess, EDGE_STEP)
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
    return edges, top, bottom


def edge_figures(edges):
    """fmin, fmax (Hz) and least adjacent overlap (%) inside 6-8 GHz, the
    overlap None when no adjacent pair reaches into 6-8 GHz."""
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
    return fmin, fmax, min(overlaps, default=None)



# ------------------------------------------------------------ local gain ---
# The local gain is a difference over GAIN_SPAN at each centre, read against
# the 0.30 to 0.40 V chord that trim measures.

GAIN_CENTRES = (0.27, 0.35, 0.43)
GAIN_SPAN = 0.04
CHORD_V = (0.30, 0.40)
TUNING_V = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)


def gain_volts():
    ends = {round(centre + sign * GAIN_SPAN / 2, 3) for centre in GAIN_CENTRES for sign in (-1, 1)}
    return sorted(ends | set(CHORD_V))


def local_gains(curve):
    """Chord (Hz/V) and (centre, local gain, ratio to chord) at each centre."""
    points = {}
    for volt, frequency in curve:
        if not (math.isfinite(volt) and math.isfinite(frequency)) or frequency <= 0:
            raise BenchError(f"bad tuning point {volt}, {frequency}")
        points[round(volt, 3)] = frequency
    absent = [v for v in gain_volts() if v not in points]
    if absent:
        raise BenchError(f"tuning curve has no point at {', '.join(f'{v:.2f}' for v in absent)} V")

    low, high = CHORD_V
    chord = (points[high] - points[low]) / (high - low)
    if chord <= 0:
        raise BenchError(f"chord of {chord / 1e9:.3f} GHz/V, frequency does not rise with vctrl")
    gains = []
    for centre in GAIN_CENTRES:
        below, above = round(centre - GAIN_SPAN / 2, 3), round(centre + GAIN_SPAN / 2, 3)
        gain = (points[above] - points[below]) / GAIN_SPAN
        gains.append((centre, gain, gain / chord))
    return chord, gains


def worst_deviation(gains):
    """Largest distance of a ratio from 1, with its centre."""
    if not gains:
        raise BenchError("no local gain")
    centre, _, ratio = max(gains, key=lambda item: abs(item[2] - 1))
    return centre, abs(ratio - 1)


# ---------------------------------------------------------------- command ---

def tuning(corner, bands, folder):
    """Tuning curves and local gains of some bands, outside sign-off."""
    import loop
    try:
        header, netlist, folder, _ = loop.standalone_inputs(corner, folder)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    netlist = merge.merged_netlist(netlist, folder)
    volts = sorted(set(TUNING_V) | set(gain_volts()))
    print(f"osc: {corner}, vctrl {', '.join(f'{v:.2f}' for v in volts)} V")
    for band in bands:
        (_, middle), = tuning_curve(header, netlist, band, [MID_V], folder / f"band{band}",
                                    max_step=EDGE_STEP)
        # Three times the edge run, so that the band capacitors have settled
        # over most of the periods that a 40 mV difference reads.
        points = measure_band(header, netlist, band, volts, folder / f"band{band}", 0.6 * middle)
        curve = [(point["vctrl"], point["frequency"]) for point in points]
        chord, gains = local_gains(curve)
        print(f"band {band}: " + " ".join(f"{v:.2f}:{f / 1e9:.4f}" for v, f in curve))
        print(f"band {band}: chord {chord / 1e9:.3f} GHz/V, " + ", ".join(
            f"{centre:.2f} V {gain / 1e9:.3f} GHz/V ({ratio:.3f})" for centre, gain, ratio in gains))
        at_mid = points[volts.index(MID_V)]
        print(f"band {band}: ring and regulator {at_mid['ring_power'] * 1e3:.3f} mW, buffer "
              f"{at_mid['buffer_power'] * 1e3:.3f} mW, vddr {at_mid['vddr']:.4f} V at {MID_V} V")


def hand_deck(corner, band, temp, folder):
    """The include and .spiceinit of the band deck in folder, for a run by hand."""
    import loop
    try:
        header, netlist, folder, _ = loop.standalone_inputs(corner, folder, temp)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    netlist = merge.merged_netlist(netlist, folder)
    volts = [LOW_EDGE_V, MID_V, HIGH_EDGE_V]
    # Three times the bench's first try, which the slow corners can outrun.
    tstops = [3 * default_tstop(band)] * len(volts)
    settings = band_settings(band, volts, tstops, EDGE_STEP)
    (folder / f"{RUN_NAME}.inc").write_text(band_include(header, netlist, settings))
    spicerun.spiceinit(folder)
    deck = os.path.relpath(BAND_DECK, folder)
    print(f"osc: {folder / RUN_NAME}.inc holds band {band} at {corner}, "
          f"{header.split('.temp ')[1].split()[0]} C; run it with\n    cd {folder} && ngspice {deck}")


def main():
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="ring tuning curves and the band deck outside sign-off")
        parser.add_argument("--corner", required=True, choices=["tt", "ss", "ff"])
        parser.add_argument("--bands", type=lambda text: [int(b) for b in text.split(",")])
        parser.add_argument("--deck", type=int, metavar="BAND", help="write the band deck's include for a run by hand")
        parser.add_argument("--temp", type=float, help="temperature of --deck, the corner's own by default")
        parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "osc_tuning")
        options = parser.parse_args()
        if (options.bands is None) == (options.deck is None):
            parser.error("give exactly one of --bands and --deck")
        try:
            if options.deck is not None:
                hand_deck(options.corner, options.deck, options.temp, options.out.resolve())
            else:
                tuning(options.corner, options.bands, options.out.resolve())
        except (BenchError, SpiceError, merge.MergeError) as error:
            print(f"osc: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        netlist = merge.merged_netlist(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), folder)
    except KeyError as error:
        print(f"osc: environment variable {error} is not set", file=sys.stderr)
        return 2
    except (OSError, merge.MergeError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 2
    for name in ("osc_stage", "outbuf", "ringref", "ringreg"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\b", netlist):
            print(f"osc: netlist has no subcircuit {name}", file=sys.stderr)
            return 2

    try:
        edges, top, bottom = band_edges(header, netlist, folder)
        fmin, fmax, overlap = edge_figures(edges)
    except BenchError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(x) for x in (fmin, fmax, top, bottom, overlap or 0)):
        print("osc: figure is not finite", file=sys.stderr)
        return 1

    # A ring that misses 6-8 GHz still has its range and edges, so those are
    # printed and the overlap is left out, which its row reads as not measured.
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    if overlap is None:
        print("osc: overlap_pct not measured, no adjacent band pair inside 6-8 GHz", file=sys.stderr)
    else:
        print(f"overlap_pct = {overlap:.3f}")
    print(f"top_edge_ghz = {top / 1e9:.4f}")
    print(f"bottom_edge_ghz = {bottom / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
