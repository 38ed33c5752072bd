#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py   Ring supply pushing, tone spur and noise jitter
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure                                        # noqa: E402
import merge                                          # noqa: E402
import spicerun                                       # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

OSC_DECK = ROOT / "circuits" / "osc.spice"
DECKS = ROOT / "benches" / "decks"
RING_DECK = DECKS / "supply_ring.sp"
FORCED_DECK = DECKS / "supply_forced.sp"
AC_DECK = DECKS / "supply_ac.sp"
REGULATOR_DECK = DECKS / "ringreg.sp"
CELLS = ["osc_stage", "outbuf", "ringref", "ringreg"]

# ------------------------------------------------------------ settings ---

BANDS = 64
TARGET_HZ = 7.0e9
MID_V = 0.35
LOW_V = 0.20
HIGH_V = 0.50
LOCK_TOLERANCE = 1e-3
SECANT_LIMIT = 6

TONE_HZ = 250e6
TONE_BOARD_V = (2e-3, 4e-3)
TONE_DIE_V = 1e-3
TONE_PERIODS = 4
PUSH_STEP_V = 0.01
FORCE_STEP_V = 0.01

# The package and grid ring near 160 MHz with an envelope of 2 L / R, and
# the regulator restarts from an operating point taken with the ring held by
# its .ic. A search run whose vddr still moves by SEARCH_DRIFT_V across its
# window is run again with its settling time doubled, and the later runs
# settle four times as long as the last search run, SETTLE_S at least.
# The regulator's output capacitor and its series resistor leave a tail
# after the ring starts, with a time constant of about 5 ns at ss and -40 C. The three DC runs share it, so it cancels
# in the pushing slope, and DC_DRIFT_V only bounds what is left.
SETTLE_S = 16e-9
DC_WINDOW_S = 4e-9
SEARCH_SETTLE_S = 1.5e-9
SEARCH_WINDOW_S = 1.5e-9
SEARCH_RETRIES = 6
SEARCH_STEP = 2e-12
FINE_STEP = 1e-12
MIN_PERIODS = 8
SEARCH_DRIFT_V = 1e-3
DC_DRIFT_V = 0.3e-3

# The regulator's own deck runs with a resistor for the ring at its lightest
# and heaviest draw, sized at the nominal vddr.
REGULATOR_LOADS_A = (0.3e-3, 3e-3)
REGULATOR_NOMINAL_V = 0.565
REGULATOR_FIGURES = ["ringreg_vddr", "ringreg_iq", "ringreg_pm", "ringreg_psrr_dc", "ringreg_psrr_250m",
                     "ringreg_psrr_min", "ringreg_settle", "ringreg_peak"]

NOISE_DENSITY = 100e-9
LOOP_BANDWIDTH_HZ = 7e6
LOOP_DAMPING = 0.707
JITTER_BAND_HZ = (1e4, 1e8)
AC_BAND_HZ = (1e3, 1e10)

RING_VECTORS = ["v(p1)", "v(clk_out)", "v(vdd)", "v(vddr)", "i(vsip)", "i(vsring)", "i(vsbuf)"]
FORCED_VECTORS = ["v(p1)", "v(vring)", "i(vforce)"]
AC_VECTORS = ["gain_re", "gain_im"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------- inputs ---

def check_cells(netlist):
    absent = [name for name in CELLS
              if not re.search(rf"(?im)^\.subckt\s+{name}\b", netlist)]
    if absent:
        raise BenchError(f"netlist has no subcircuit {', '.join(absent)}")


# --------------------------------------------------------------- decks ---

def include_text(deck, header, netlist, settings, control):
    """The include of a committed deck: corner, netlists and settings, with
    the names that its control loop reads made visible to it."""
    width = max(len(name) for name in settings)
    lines = [f"* {deck.stem}.inc   Written by benches/supply.py for {deck.name}", "",
             "* corner", header, "", "* netlists", netlist, f".include {OSC_DECK}", "", "* settings"]
    lines += [f".param {name:<{width}} = {value}" for name, value in settings.items()]
    lines += [f".csparam {name} = {{{name}}}" for name in settings if name in control or
              re.sub(r"_\d+$", "_", name) in control]
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, header, netlist, settings, control, analyses, marks):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(f"{deck.stem}*.txt"):
        stale.unlink()
    (folder / f"{deck.stem}.inc").write_text(include_text(deck, header, netlist, settings, control))
    try:
        return spicerun.run(deck.read_text(), folder, deck.stem, analyses=analyses, marks=marks)
    except SpiceError as error:
        raise BenchError(str(error)) from None


def point_marks(count):
    return [*(f"supply_point_done {index}" for index in range(count)), "supply_analysis_end"]


def ring_points(header, netlist, folder, band, points, step, settle, drift, prime=0.0):
    """Run the ring deck over points of (vctrl, board volts, tone volts,
    stop time) and measure each after settle, the tone points over whole
    tone periods and the others with vddr held to drift. prime is the ring
    current that the regulator carries in the operating point."""
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} out of range")
    if not (math.isfinite(prime) and 0 <= prime < 0.1):
        raise BenchError(f"ring current of {prime!r} A to start the regulator with")
    settings = {"band": band, "points": len(points), "step": f"{step:.4g}", "ftone": f"{TONE_HZ:.6g}",
                "prime": f"{prime:.6g}"}
    for index, (vctrl, board, tone, stop) in enumerate(points):
        settings.update({f"vctrl_{index}": f"{vctrl:.6f}", f"board_{index}": f"{board:.6f}",
                         f"tone_{index}": f"{tone:.6g}", f"tstop_{index}": f"{stop:.6g}"})
    run_deck(RING_DECK, folder, header, netlist, settings,
             {"vctrl_", "board_", "tone_", "tstop_"}, len(points), point_marks(len(points)))
    results = []
    for index, (vctrl, board, tone, stop) in enumerate(points):
        path = pathlib.Path(folder) / f"supply_ring_{index}.txt"
        result = ring_point(path, settle, tone > 0, drift)
        result.update(vctrl=vctrl, board=board, tone_board=tone)
        results.append(result)
    return results


# ----------------------------------------------------------- measurement ---

def read_vectors(path, names):
    try:
        data = measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return data


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    try:
        return measure.window_mean(t, v, start, stop)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def ring_frequency(rises, minimum=MIN_PERIODS):
    """Mean frequency over the counted rising edges."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size - 1 < minimum:
        raise BenchError(f"only {max(rises.size - 1, 0)} ring periods, needs {minimum}")
    if not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise BenchError("ring edges are not finite and increasing")
    return (rises.size - 1) / (rises[-1] - rises[0])


def ring_point(path, settle, tone, drift_limit=DC_DRIFT_V):
    """Frequency, supplies and powers of one ring run, and for a tone run
    the die tone and the ring's phase modulation."""
    data = read_vectors(path, RING_VECTORS)
    t, ring = data["v(p1)"]
    end = t[-1]
    if tone:
        cycles = math.floor((end - settle) * TONE_HZ + 1e-6)
        if cycles < 1:
            raise BenchError(f"{path.name}: no whole tone period after {settle:.3g} s")
        start = end - cycles / TONE_HZ
    else:
        start = settle
    if start >= end:
        raise BenchError(f"{path.name}: run ends at {end:.4g} s, before its window")

    die = window_mean(*data["v(vdd)"], start, end)
    regulated = window_mean(*data["v(vddr)"], start, end)
    middle = 0.5 * (start + end)
    drift = window_mean(*data["v(vddr)"], middle, end) - window_mean(*data["v(vddr)"], start, middle)
    if not tone and abs(drift) > drift_limit:
        raise BenchError(f"{path.name}: vddr moves {drift * 1e3:.2f} mV across the window, not settled")

    inside = (t >= start) & (t <= end)
    swing = ring[inside].max() - ring[inside].min()
    if swing < 0.5 * regulated:
        raise BenchError(f"{path.name}: ring swing {swing:.3f} V on vddr {regulated:.3f} V, not oscillating")
    rises = measure.edge_times(t, ring, 0.5 * regulated)
    rises = rises[(rises >= start) & (rises <= end)]
    try:
        frequency = ring_frequency(rises)
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None

    out = data["v(clk_out)"][1][inside]
    if out.max() - out.min() < 0.8 * die:
        raise BenchError(f"{path.name}: buffer output swings {out.max() - out.min():.3f} V, not rail to rail")

    supply = window_mean(*data["i(vsip)"], start, end)
    ring_current = window_mean(*data["i(vsring)"], start, end)
    buffer_current = window_mean(*data["i(vsbuf)"], start, end)
    if min(supply, ring_current, buffer_current) <= 0:
        raise BenchError(f"{path.name}: supply currents {supply:.4g}, {ring_current:.4g}, "
                         f"{buffer_current:.4g} A are not all drawn")
    result = {"frequency": frequency, "vdd": die, "vddr": regulated, "drift": drift,
              "power": die * supply, "ring_power": regulated * ring_current,
              "buffer_power": die * buffer_current,
              "regulator_power": die * (supply - buffer_current) - regulated * ring_current,
              "periods": rises.size - 1}
    if tone:
        result["die_tone"], result["die_phase"] = lock_in(*data["v(vdd)"], TONE_HZ, start, end)
        result["vddr_tone"], result["vddr_phase"] = lock_in(*data["v(vddr)"], TONE_HZ, start, end)
        result["beta"], result["beta_phase"], _ = phase_modulation(rises, TONE_HZ)
    return result


def lock_in(t, v, frequency, start, stop):
    """Amplitude and phase of v = A cos(w t + phase) over [start, stop],
    which must hold whole periods, with an offset and a slope fitted beside it."""
    try:
        t, v = measure._signal(t, v)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not (frequency > 0 and math.isfinite(frequency)):
        raise BenchError(f"lock-in frequency {frequency}")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise BenchError(f"lock-in window holds {periods:.3f} periods, not a whole number")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise BenchError("lock-in window is outside the record")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    if grid.size < 8 * round(periods):
        raise BenchError(f"{grid.size} samples for {periods:.0f} periods")
    span = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += span / 2
    weights[1:] += span / 2
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(grid), grid - 0.5 * (start + stop),
                             np.cos(omega * grid), np.sin(omega * grid)])
    root = np.sqrt(weights)
    (_, _, a, b), *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a)


def phase_modulation(rises, frequency):
    """Peak phase deviation (rad) and its phase, with the carrier, of a ring
    whose phase is 2 pi f0 t + beta sin(w t + phase), from its rising edges.

    The edges must span whole periods of the modulation. A quadratic in the
    edge count takes up the carrier and any slow drift."""
    try:
        rises = measure._edges(rises, "ring", 16)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not (frequency > 0 and math.isfinite(frequency)):
        raise BenchError(f"modulation frequency {frequency}")
    span = (rises[-1] - rises[0]) * frequency
    if span < 1 - 0.05:
        raise BenchError(f"edges span {span:.2f} modulation periods, needs one")
    count = np.arange(rises.size, dtype=float)
    omega = 2 * math.pi * frequency
    middle = count - count.mean()
    basis = np.column_stack([np.ones_like(count), middle, middle ** 2,
                             np.cos(omega * rises), np.sin(omega * rises)])
    (_, slope, _, a, b), *_ = np.linalg.lstsq(basis, rises, rcond=None)
    if not slope > 0:
        raise BenchError("ring edges give no positive period")
    carrier = 1.0 / slope
    # t_k = k / f0 - beta / (2 pi f0) sin(w t_k + phase)
    return 2 * math.pi * carrier * math.hypot(a, b), math.atan2(-a, -b), carrier


def phasor(amplitude, phase):
    if not (math.isfinite(amplitude) and math.isfinite(phase) and amplitude >= 0):
        raise BenchError(f"phasor of amplitude {amplitude!r} and phase {phase!r}")
    return amplitude * complex(math.cos(phase), math.sin(phase))


def tone_difference(first, second):
    """Phase modulation and vddr tone per volt of die tone, from the change
    between two tone runs that differ only in the tone's size.

    Anything that both runs carry at the tone's frequency, such as the
    package still ringing from the start or the regulator still settling,
    drops out of the difference."""
    die = phasor(second["die_tone"], second["die_phase"]) - phasor(first["die_tone"], first["die_phase"])
    if not abs(die) > 0.1 * max(first["die_tone"], second["die_tone"]):
        raise BenchError(f"die tones of {first['die_tone']:.4g} and {second['die_tone']:.4g} V do not differ")
    beta = phasor(second["beta"], second["beta_phase"]) - phasor(first["beta"], first["beta_phase"])
    vddr = phasor(second["vddr_tone"], second["vddr_phase"]) - phasor(first["vddr_tone"], first["vddr_phase"])
    return abs(beta) / abs(die), abs(vddr) / abs(die)


def spur_dbc(beta, die_tone, scale_to=TONE_DIE_V):
    """Sideband of a narrow-band phase modulation beta, scaled from a die
    tone of die_tone to one of scale_to volts."""
    for name, value in (("beta", beta), ("die tone", die_tone), ("reference tone", scale_to)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"{name} of {value!r}")
    return 20 * math.log10(beta * scale_to / die_tone / 2)


def pushing(low, middle, high):
    """Largest magnitude of the two one-sided slopes through (volts,
    frequency) points, in Hz/V, with its sign kept."""
    slopes = []
    for (v1, f1), (v2, f2) in ((low, middle), (middle, high)):
        if not all(math.isfinite(x) for x in (v1, f1, v2, f2)) or min(f1, f2) <= 0:
            raise BenchError(f"supply points ({v1}, {f1}), ({v2}, {f2}) are not credible")
        if not v2 - v1 > 1e-4:
            raise BenchError(f"supply points {v1:.5f} and {v2:.5f} V are not apart and rising")
        slopes.append((f2 - f1) / (v2 - v1))
    return max(slopes, key=abs)


def loop_highpass(frequency, bandwidth=LOOP_BANDWIDTH_HZ, damping=LOOP_DAMPING):
    """|1 - H(f)|^2 of a type-II second-order loop whose open-loop gain
    crosses unity at bandwidth."""
    natural = bandwidth / math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    ratio = np.asarray(frequency, dtype=float) / natural
    return ratio ** 4 / ((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def supply_jitter(frequency, gain, density, carrier, band=JITTER_BAND_HZ, loop=True, points=4000):
    """Rms jitter (s) from a white supply density (V/rtHz) through the ring's
    supply gain (Hz/V, sampled at frequency), over band, one-sided.

    S_phi(f) = K(f)^2 S_v / f^2, shaped by the loop's high-pass when loop is set."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise BenchError("supply gain must be two 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain < 0):
        raise BenchError("supply gain holds NaN, infinity or a negative magnitude")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("supply gain frequencies are not positive and increasing")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BenchError(f"supply gain covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    for name, value in (("density", density), ("carrier", carrier)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} of {value!r}")
    grid = np.geomspace(low, high, points)
    floor = max(gain.max() * 1e-12, 1e-300)
    magnitude = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(gain, floor))))
    phase_noise = magnitude ** 2 * density ** 2 / grid ** 2
    if loop:
        phase_noise = phase_noise * loop_highpass(grid)
    # trapezoid in log f
    integrand = phase_noise * grid
    variance = float(np.sum(np.diff(np.log(grid)) * (integrand[1:] + integrand[:-1]) / 2))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def forced_points(folder, count, settle=SEARCH_SETTLE_S):
    """Frequency, supply and current of each of count forced runs in folder."""
    results = []
    for index in range(count):
        path = pathlib.Path(folder) / f"supply_forced_{index}.txt"
        data = read_vectors(path, FORCED_VECTORS)
        t, ring = data["v(p1)"]
        end = t[-1]
        start = settle
        if start >= end:
            raise BenchError(f"{path.name}: run ends at {end:.4g} s, before its window")
        supply = window_mean(*data["v(vring)"], start, end)
        rises = measure.edge_times(t, ring, 0.5 * supply)
        try:
            frequency = ring_frequency(rises[(rises >= start) & (rises <= end)])
        except BenchError as error:
            raise BenchError(f"{path.name}: {error}") from None
        current = -window_mean(*data["i(vforce)"], start, end)
        if current <= 0:
            raise BenchError(f"{path.name}: the ring draws {current:.4g} A")
        results.append({"vddr": supply, "frequency": frequency, "current": current})
    return results


def read_ac(path):
    """Frequency and |vddr / vdd| of the regulator's transfer."""
    data = read_vectors(path, AC_VECTORS)
    frequency, real = data["gain_re"]
    check, imaginary = data["gain_im"]
    if not np.array_equal(frequency, check):
        raise BenchError(f"{path.name}: the two columns hold different frequencies")
    return frequency, np.hypot(real, imaginary)


# ---------------------------------------------------------- lock point ---

def band_frequency(header, netlist, folder, band, vctrl, vdd):
    """One short run. A slow band that gives too few periods is run again
    with its window tripled, and an unsettled vddr with its settling doubled."""
    window, settle = SEARCH_WINDOW_S, SEARCH_SETTLE_S
    for attempt in range(SEARCH_RETRIES + 1):
        try:
            point, = ring_points(header, netlist, pathlib.Path(folder) / f"search_b{band}_{vctrl:.4f}",
                                 band, [(vctrl, vdd, 0.0, settle + window)], SEARCH_STEP,
                                 settle, SEARCH_DRIFT_V)
            point["settle"] = settle
            return point
        except BenchError as error:
            if attempt == SEARCH_RETRIES or not ("ring periods" in str(error) or "not settled" in str(error)):
                raise BenchError(f"band {band} at {vctrl:.4f} V: {error}") from None
            if "ring periods" in str(error):
                window *= 3
            else:
                settle *= 2


def find_band(header, netlist, folder, vdd, pool, log):
    """The band whose frequency at MID_V is nearest TARGET_HZ, from band 0
    and band 63 and then a period-interpolated guess and its neighbour."""
    known = {}

    def measure_bands(bands):
        bands = [band for band in dict.fromkeys(bands) if band not in known]
        jobs = [pool.submit(band_frequency, header, netlist, folder, band, MID_V, vdd) for band in bands]
        for band, job in zip(bands, jobs):
            known[band] = job.result()["frequency"]
            log(f"supply: band {band:2d} at {MID_V} V: {known[band] / 1e9:.4f} GHz")
        ordered = [known[band] for band in sorted(known)]
        if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
            raise BenchError("frequency does not fall with band: " +
                             ", ".join(f"{band} {known[band] / 1e9:.3f}" for band in sorted(known)))

    measure_bands([0, BANDS - 1])
    for _ in range(BANDS):
        fast = [band for band in known if known[band] >= TARGET_HZ]
        slow = [band for band in known if known[band] < TARGET_HZ]
        if not fast:
            return 0, known
        if not slow:
            return BANDS - 1, known
        low, high = max(fast), min(slow)
        if high == low + 1:
            return min((low, high), key=lambda band: abs(known[band] - TARGET_HZ)), known
        # band capacitance adds in period
        ends = (1 / known[low], 1 / known[high])
        guess = low + (high - low) * (1 / TARGET_HZ - ends[0]) / (ends[1] - ends[0])
        first = min(max(round(guess), low + 1), high - 1)
        second = first + 1 if guess > first else first - 1
        second = min(max(second, low + 1), high - 1)
        measure_bands([first, second])
    raise BenchError("band search did not close")


def find_vctrl(header, netlist, folder, band, start, vdd, log):
    """vctrl in LOW_V to HIGH_V where band reads TARGET_HZ, by secant."""
    points = [(MID_V, start)]
    volt = HIGH_V if start < TARGET_HZ else LOW_V
    volt = 0.5 * (MID_V + volt)
    for _ in range(SECANT_LIMIT):
        result = band_frequency(header, netlist, folder, band, volt, vdd)
        points.append((volt, result["frequency"]))
        log(f"supply: band {band} at {volt:.4f} V: {result['frequency'] / 1e9:.4f} GHz")
        if abs(result["frequency"] / TARGET_HZ - 1) < LOCK_TOLERANCE:
            return volt, result
        (v1, f1), (v2, f2) = points[-2:]
        if f2 == f1:
            raise BenchError(f"band {band} reads {f1 / 1e9:.4f} GHz at {v1:.4f} and {v2:.4f} V")
        following = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        if following < LOW_V or following > HIGH_V:
            edge = LOW_V if following < LOW_V else HIGH_V
            if any(abs(v - edge) < 1e-9 for v, _ in points):
                raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9:.1f} GHz "
                                 f"in {LOW_V} to {HIGH_V} V")
            following = edge
        volt = following
    raise BenchError(f"vctrl search in band {band} did not close in {SECANT_LIMIT} runs")


# ---------------------------------------------------------------- bench ---

def figures(header, netlist, folder, vdd, log=print):
    folder = pathlib.Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        band, known = find_band(header, netlist, folder / "search", vdd, pool, log)
        vctrl, locked = find_vctrl(header, netlist, folder / "search", band, known[band], vdd, log)
        log(f"supply: lock point band {band}, vctrl {vctrl:.4f} V, vddr {locked['vddr']:.4f} V, "
            f"settled after {locked['settle'] * 1e9:.1f} ns")

        # DC, tone and forced runs side by side
        settle = max(SETTLE_S, 4 * locked["settle"])
        dc_stop = settle + DC_WINDOW_S
        tone_stop = settle + TONE_PERIODS / TONE_HZ
        dc_points = [(vctrl, vdd + offset, 0.0, dc_stop) for offset in (0.0, -PUSH_STEP_V, PUSH_STEP_V)]
        tone_points = [(vctrl, vdd, amplitude, tone_stop) for amplitude in TONE_BOARD_V]
        prime = locked["ring_power"] / locked["vddr"]

        def dc_and_forced():
            return (ring_points(header, netlist, folder / "dc", band, dc_points, FINE_STEP, settle, DC_DRIFT_V,
                                prime),
                    forced_runs(header, netlist, folder / "forced", band, vctrl, locked["vddr"], vdd))

        first_job = pool.submit(dc_and_forced)
        tone_job = pool.submit(ring_points, header, netlist, folder / "tone", band, tone_points, FINE_STEP,
                               settle, DC_DRIFT_V, prime)
        dc, forced = first_job.result()
        tones = tone_job.result()

    middle, low, high = dc
    push = pushing(*((point["vdd"], point["frequency"]) for point in (low, middle, high)))
    line = (high["vddr"] - low["vddr"]) / (high["vdd"] - low["vdd"])
    (below, above), (frequency, magnitude) = forced
    ring_gain = (above["frequency"] - below["frequency"]) / (above["vddr"] - below["vddr"])
    current = 0.5 * (above["current"] + below["current"])

    # The spur comes from the change between the two tone runs, and each
    # run's own reading is kept beside it to show what the difference took out.
    first, second = tones
    beta_per_volt, regulator_tone = tone_difference(first, second)
    spur = spur_dbc(beta_per_volt, 1.0)
    single = spur_dbc(first["beta"], first["die_tone"])
    tone_gain = beta_per_volt * TONE_HZ
    transfer = first["die_tone"] / TONE_BOARD_V[0]
    regulator_ac = float(np.exp(np.interp(math.log(TONE_HZ), np.log(frequency), np.log(magnitude))))
    noise_gain = abs(ring_gain) * regulator_ac
    jitter = supply_jitter(frequency, abs(ring_gain) * magnitude, NOISE_DENSITY, middle["frequency"])
    unlooped = supply_jitter(frequency, abs(ring_gain) * magnitude, NOISE_DENSITY, middle["frequency"],
                             loop=False)

    for point in dc:
        log(f"supply: die vdd {point['vdd']:.5f} V: vddr {point['vddr']:.5f} V, "
            f"{point['frequency'] / 1e9:.5f} GHz")
    log(f"supply: pushing {push / 1e9:.4f} GHz/V, the larger side with its sign")
    for point in tones:
        log(f"supply: board tone {point['tone_board'] * 1e3:.1f} mV: die {point['die_tone'] * 1e3:.4f} mV, "
            f"vddr {point['vddr_tone'] * 1e6:.2f} uV, beta {point['beta']:.4e} rad, "
            f"phase against the die "
            f"{math.degrees(math.remainder(point['beta_phase'] - point['die_phase'], 2 * math.pi)):.1f} deg")
    log(f"supply: spur {spur:.2f} dBc from the difference of the tone runs, {single:.2f} dBc from the "
        f"first run alone")
    log(f"supply: vddr gain at {TONE_HZ / 1e6:.0f} MHz {regulator_tone:.4e} from the tone, "
        f"{regulator_ac:.4e} from the ac run")
    log(f"supply: noise gain at {TONE_HZ / 1e6:.0f} MHz {noise_gain / 1e9:.4f} GHz/V against "
        f"{tone_gain / 1e9:.4f} GHz/V from the tone")
    log(f"supply: ring {ring_gain / 1e9:.3f} GHz/V on forced vddr at {current * 1e3:.3f} mA, "
        f"vddr moves {line * 1e3:.2f} mV/V with vdd")
    log(f"supply: jitter with no loop {unlooped * 1e12:.4f} ps over "
        f"{JITTER_BAND_HZ[0]:.0e} to {JITTER_BAND_HZ[1]:.0e} Hz")
    return {
        "band": band,
        "vctrl_v": vctrl,
        "lock_ghz": middle["frequency"] / 1e9,
        "vddr_v": middle["vddr"],
        "pushing_ghz_per_v": abs(push) / 1e9,
        "spur_dbc": spur,
        "spur_single_run_db": single - spur,
        "network_transfer": transfer,
        "tone_gain_ghz_per_v": tone_gain / 1e9,
        "ring_vddr_gain_ghz_per_v": ring_gain / 1e9,
        "noise_gain_ratio": noise_gain / tone_gain,
        "supply_noise_jitter_ps": jitter * 1e12,
        "power_mw": middle["power"] * 1e3,
        "ring_power_mw": middle["ring_power"] * 1e3,
        "buffer_power_mw": middle["buffer_power"] * 1e3,
        "regulator_power_mw": middle["regulator_power"] * 1e3,
    }


def forced_levels(header, netlist, folder, band, vctrl, levels):
    """The ring on vddr forced at each of levels: frequency, supply and current of each."""
    settings = {"band": band, "vctrl": f"{vctrl:.6f}", "points": len(levels), "step": f"{FINE_STEP:.4g}"}
    for index, level in enumerate(levels):
        settings[f"vddr_{index}"] = f"{level:.6f}"
        settings[f"tstop_{index}"] = f"{SEARCH_SETTLE_S + DC_WINDOW_S:.6g}"
    run_deck(FORCED_DECK, folder, header, netlist, settings, {"vddr_", "tstop_"},
             len(levels), point_marks(len(levels)))
    return forced_points(folder, len(levels))


def loaded_regulator(header, netlist, folder, current, vddr):
    """The regulator with a resistor that draws current at vddr: its operating
    point's vddr, which must lie within 20 mV of vddr, then its ac transfer
    written to supply_ac.txt."""
    settings = {"ring_current": f"{current:.6g}", "vddr_start": f"{vddr:.6f}",
                "fstart": f"{AC_BAND_HZ[0]:.4g}", "fstop": f"{AC_BAND_HZ[1]:.4g}"}
    log = run_deck(AC_DECK, folder, header, netlist, settings, {"fstart", "fstop"}, 2,
                   ["supply_op_done", "supply_analysis_end"])
    found = re.findall(r"(?im)^\s*v\(vddr\)\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"ac run prints {len(found)} values of v(vddr)")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"ac run prints v(vddr) = {found[0]!r}") from None
    if not abs(level - vddr) <= 0.02:
        raise BenchError(f"ac run puts vddr at {level:.4f} V against {vddr:.4f} V in the ring runs")
    return level


def forced_runs(header, netlist, folder, band, vctrl, vddr, vdd):
    """The ring's vddr gain from two forced runs, then the regulator's ac
    transfer with the ring's average current as its load."""
    below, above = forced_levels(header, netlist, folder, band, vctrl,
                                 [vddr - FORCE_STEP_V, vddr + FORCE_STEP_V])
    current = 0.5 * (below["current"] + above["current"])
    ac_folder = pathlib.Path(folder) / "ac"
    loaded_regulator(header, netlist, ac_folder, current, vddr)
    return (below, above), read_ac(ac_folder / "supply_ac.txt")


def regulator_values(text):
    """The figures that the regulator deck prints, by name."""
    values = {}
    for name in REGULATOR_FIGURES:
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"the regulator deck prints {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the regulator deck prints {name} = {found[0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"the regulator deck prints {name} = {found[0]}")
    return values


def regulator_runs(header, netlist, folder, log=print):
    """Worst of the regulator deck's figures over the ring's lightest and heaviest load."""
    runs = []
    for index, load in enumerate(REGULATOR_LOADS_A):
        settings = {"rload": f"{REGULATOR_NOMINAL_V / load:.6g}"}
        text = run_deck(REGULATOR_DECK, pathlib.Path(folder) / f"load{index}", header, netlist, settings,
                        {"rload"}, 4, ["ringreg_analysis_end"])
        values = regulator_values(text)
        log(f"supply: regulator at {load * 1e3:.1f} mA: vddr {values['ringreg_vddr']:.4f} V, "
            f"Iq {values['ringreg_iq'] * 1e6:.1f} uA, phase margin {values['ringreg_pm']:.1f} deg, "
            f"rejection {values['ringreg_psrr_dc']:.1f} dB at DC, {values['ringreg_psrr_250m']:.1f} dB at "
            f"250 MHz, {values['ringreg_psrr_min']:.1f} dB least, start-up "
            f"{values['ringreg_settle'] * 1e9:.0f} ns after the ramp, peak {values['ringreg_peak']:.4f} V")
        runs.append(values)
    return {
        "regulator_phase_margin_deg": min(run["ringreg_pm"] for run in runs),
        "regulator_rejection_min_db": min(run["ringreg_psrr_min"] for run in runs),
        "regulator_startup_ns": max(run["ringreg_settle"] for run in runs) * 1e9,
        "regulator_peak_v": max(run["ringreg_peak"] for run in runs),
        "regulator_vddr_low_v": min(run["ringreg_vddr"] for run in runs),
        "regulator_vddr_high_v": max(run["ringreg_vddr"] for run in runs),
    }


PRINTED = ["pushing_ghz_per_v", "spur_dbc", "spur_single_run_db", "network_transfer", "tone_gain_ghz_per_v",
           "ring_vddr_gain_ghz_per_v", "noise_gain_ratio", "supply_noise_jitter_ps", "lock_ghz", "vddr_v",
           "power_mw", "ring_power_mw", "buffer_power_mw", "regulator_power_mw",
           "regulator_phase_margin_deg", "regulator_rejection_min_db", "regulator_startup_ns", "regulator_peak_v",
           "regulator_vddr_low_v", "regulator_vddr_high_v"]


def report(values):
    """The bench's figures as name = number lines; any that is not finite fails."""
    lines = []
    for name in PRINTED:
        value = values.get(name)
        if not (isinstance(value, float) and math.isfinite(value)):
            raise BenchError(f"figure {name} is {value!r}")
        lines.append(f"{name} = {value:.5g}")
    return lines


# ---------------------------------------------------------------- command ---

def cpu_seconds(folder):
    total = 0.0
    for path in pathlib.Path(folder).rglob(spicerun.CPU_FILE):
        for line in path.read_text().splitlines():
            total += float(line.split()[1])
    return total


def say(text):
    print(text, file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="ring supply bench, under sign-off or at one corner")
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="run outside sign-off at this corner")
    parser.add_argument("--temp", type=float, help="temperature of --corner, the corner's own by default")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "supply")
    options = parser.parse_args()
    started = time.time()
    try:
        if options.temp is not None and not options.corner:
            parser.error("--temp needs --corner")
        if options.corner:
            name = options.corner if options.temp is None else f"{options.corner}_{options.temp:g}"
            folder = (options.out / name).resolve()
            header, netlist, vdd = spicerun.standalone_inputs(options.corner, folder, CELLS, options.temp)
        else:
            try:
                header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
                folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
                netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError) as error:
                print(f"supply: the sign-off environment is incomplete: {error}", file=sys.stderr)
                return 2
        netlist = merge.merged_netlist(netlist, folder)
        check_cells(netlist)
        for stale in folder.rglob(spicerun.CPU_FILE):
            stale.unlink()
        values = figures(header, netlist, folder, vdd, log=say)
        values.update(regulator_runs(header, netlist, folder / "regulator", log=say))
        lines = report(values)
    except (BenchError, SpiceError, merge.MergeError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"supply: band {values['band']}, vctrl {values['vctrl_v']:.4f} V, "
          f"{cpu_seconds(folder):.0f} CPU-s of ngspice, {time.time() - started:.0f} s", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
