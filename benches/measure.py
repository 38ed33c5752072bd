# ----------------------------------------------------------------------------
# measure.py   Edge, phase, charge and power measurements
# ----------------------------------------------------------------------------
"""Every function raises MeasureError on input it cannot measure, and never
returns a default value in place of a figure. Times are in seconds."""

import math
import re
import warnings

import numpy as np


class MeasureError(ValueError):
    """Input that cannot give a trustworthy figure."""


# ------------------------------------------------------------------ checks ---

def _signal(t, v, falling=False):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"signal is not numeric: {error}") from None
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError(f"signal has {t.size} samples, needs at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("signal holds NaN or infinity")
    if falling:
        if np.any(np.diff(t) > 0) or t[-1] >= t[0]:
            raise MeasureError("sweep is not decreasing")
    elif np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("signal time is not increasing")
    return t, v


def _edges(x, name, minimum=1):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} edges are not numeric: {error}") from None
    if x.ndim != 1 or x.size < minimum:
        raise MeasureError(f"{name} edges: need at least {minimum} in a 1-D array")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} edges hold NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return x


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not value > 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


def _integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], ends interpolated."""
    if not (np.isfinite(t0) and np.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0}, {t1}] is empty or outside "
                           f"the signal [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(ts) * (ys[1:] + ys[:-1])) / 2)


# ------------------------------------------------------------ wrdata files ---

def _vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"([vi])\(([^,()]+)\)", key)
    if not match:
        return key
    return match[2] if match[1] == "v" else match[2] + "#branch"


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, falling=False):
    """Vectors of an ngspice wrdata file as {name: (t, v)}.

    The file holds one time and value column pair a vector, in the order of
    names, with or without the header line that wr_vecnames adds. The first
    column is time or a swept source; with falling set it must decrease, as
    in a DC sweep run downwards, and is kept in sweep order.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    try:
        with open(path) as file:
            first = file.readline()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    width = 2 * len(names)

    # header from wr_vecnames
    header = first.split()
    skip = 0
    if header and not _is_number(header[0]):
        skip = 1
        found = [_vector_key(token) for token in header[1::2]]
        if len(header) != width or found != [_vector_key(name) for name in names]:
            raise MeasureError(f"{path}: header {header} does not match {names}")

    # data rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=skip, ndmin=2)
    except (ValueError, OSError, UnicodeDecodeError) as error:
        changed = re.search(r"changed from \d+ to (\d+) at row (\d+)", str(error))
        if changed:
            raise MeasureError(f"{path}:{int(changed[2]) + skip}: {changed[1]} columns, "
                               f"expected {width}") from None
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} data rows, needs at least 2")
    if data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {width}")

    vectors = {}
    for k, name in enumerate(names):
        try:
            vectors[name] = _signal(data[:, 2 * k], data[:, 2 * k + 1], falling)
        except MeasureError as error:
            raise MeasureError(f"{path}: {name}: {error}") from None
    return vectors


def read_raw_ascii(path, names, partial=False):
    """Vectors of an ngspice ASCII rawfile as {name: (t, v)}.

    A batch run streams its rawfile while it runs. With partial set, a file
    cut off inside its last point gives the complete points before it.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    try:
        lines = open(path).read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile") from None
    variables = [line.split() for line in lines[start:start + count]]
    if count < 2 or any(len(words) < 3 for words in variables) or variables[0][1] != "time":
        raise MeasureError(f"{path}: garbled variable list")
    keys = [_vector_key(words[1]) for words in variables]
    wanted = [_vector_key(name) for name in names]
    missing = [name for name, key in zip(names, wanted) if key not in keys]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")

    # points
    words = " ".join(lines[values:]).split()
    points, rest = divmod(len(words), count + 1)
    if rest and not partial:
        raise MeasureError(f"{path}: the last point is cut off")
    try:
        data = np.array(words[:points * (count + 1)], dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if points < 2 or not np.array_equal(data[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: {points} points, or their indices are out of order")
    vectors = {}
    for name, key in zip(names, wanted):
        try:
            vectors[name] = _signal(data[:, 1], data[:, 1 + keys.index(key)])
        except MeasureError as error:
            raise MeasureError(f"{path}: {name}: {error}") from None
    return vectors


# ------------------------------------------------------------------- edges ---

def edge_times(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated between samples."""
    t, v = _signal(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise MeasureError(f"level is not a number: {level!r}") from None
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        hit = (before < level) & (after >= level)
    else:
        hit = (before > level) & (after <= level)
    k = np.flatnonzero(hit)
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def _pairing(ref, fb):
    ref = _edges(ref, "reference", 2)
    fb = _edges(fb, "feedback")
    period = float(np.median(np.diff(ref)))

    # nearest feedback edge to each reference edge
    upper = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    lower = np.maximum(upper - 1, 0)
    nearest = np.where(np.abs(fb[lower] - ref) <= np.abs(fb[upper] - ref), lower, upper)
    offset = fb[nearest] - ref
    paired = np.abs(offset) < period / 2

    # A feedback edge can lie within half a period of two reference edges
    # while the reference period moves. It stays with the closer one, so
    # that no feedback edge is counted twice.
    twice = np.flatnonzero(paired[:-1] & paired[1:] & (nearest[:-1] == nearest[1:]))
    drop = np.where(np.abs(offset[twice]) <= np.abs(offset[twice + 1]), twice + 1, twice)
    paired[drop] = False
    return ref, fb[nearest], paired


def pair_edges(ref, fb):
    """Reference edges and their nearest feedback edges within half a period.

    The period is the median reference spacing. Unpaired reference edges are
    left out.
    """
    ref, near, paired = _pairing(ref, fb)
    if np.count_nonzero(paired) < 2:
        raise MeasureError(f"{np.count_nonzero(paired)} edge pairs, needs at least 2")
    return ref[paired], near[paired]


def _last_cycles(ref, fb, cycles, minimum=1):
    if int(cycles) != cycles or cycles < minimum:
        raise MeasureError(f"cycles must be an integer of at least {minimum}")
    ref, near, paired = _pairing(ref, fb)
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference cycles, needs {cycles}")
    if not np.all(paired[-cycles:]):
        raise MeasureError(f"a reference edge of the last {cycles} cycles has "
                           "no feedback edge within half a period")
    return ref[-cycles:], near[-cycles:]


# ------------------------------------------------------------------- phase ---

def phase_errors(ref, fb):
    """Feedback minus reference time of each paired cycle (positive = fb late)."""
    ref, fb = pair_edges(ref, fb)
    return fb - ref


def settled_error(ref, fb, cycles=10):
    """Largest phase error magnitude over the last cycles reference edges.

    Every one of those edges must have its feedback edge, so the reference
    edges given must stop where the run can still show the feedback edge.
    """
    ref, fb = _last_cycles(ref, fb, cycles)
    return float(np.max(np.abs(fb - ref)))


def frequency_error_ppm(ref, fb, cycles=40):
    """Frequency error magnitude in ppm from the phase drift over the last cycles.

    A phase error growing by s seconds a second (fb later each cycle, so fb
    slower) is a frequency error of -s.
    """
    ref, fb = _last_cycles(ref, fb, cycles, minimum=2)
    x = ref - ref.mean()
    error = fb - ref
    slope = np.sum(x * (error - error.mean())) / np.sum(x * x)
    return 1e6 * abs(float(slope))


# ----------------------------------------------------------------- counts ---

def cycles_per_period(ring, fb, start=None):
    """Ring edges in each feedback period, counted over [fb_k, fb_k+1).

    A ring edge at exactly a feedback edge is counted once, in the period
    that feedback edge starts. With start given, only feedback edges after
    it are used. The ring edges must begin no later than the first feedback
    edge and end no earlier than the last.
    """
    ring = _edges(ring, "ring")
    fb = _edges(fb, "feedback", 1)
    if start is not None:
        fb = fb[fb > start]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges, a period needs 2")
    if ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise MeasureError(f"ring edges [{ring[0]}, {ring[-1]}] do not cover "
                           f"the feedback edges [{fb[0]}, {fb[-1]}]")
    return np.diff(np.searchsorted(ring, fb, side="left"))


def count_error(ring, fb, n, start=None):
    """Largest |ring cycles per feedback period - n|."""
    if int(n) != n or n < 1:
        raise MeasureError(f"division ratio must be a positive integer, not {n}")
    counts = cycles_per_period(ring, fb, start)
    return int(np.max(np.abs(counts - int(n))))


def clock_to_fb_delay(clock, middle, fb, start=None):
    """Mean delay from the clock edge that starts a prescaler cycle to fb.

    The prescaler output (middle) tells which clock edge is the cause. Its
    own delay is well under one clock period, and fb follows it within one
    prescaler cycle.
    """
    clock = _edges(clock, "clock")
    middle = _edges(middle, "prescaler")
    fb = _edges(fb, "feedback")
    if start is not None:
        fb = fb[fb > start]
    delays = []
    for edge in fb:
        before = middle[middle < edge]
        if before.size == 0:
            continue
        cause = clock[clock < before[-1]]
        if cause.size:
            delays.append(edge - cause[-1])
    if not delays:
        raise MeasureError("no feedback edge has a prescaler and clock edge before it")
    return float(np.mean(delays))


# -------------------------------------------------------------- frequency ---

def frequency(edges, skip=0, minimum=2):
    """Mean frequency over whole periods of rising edges, after skipping some."""
    edges = _edges(edges, "oscillator")
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number, not {skip}")
    edges = edges[int(skip):]
    if edges.size < minimum + 1:
        raise MeasureError(f"{edges.size} edges after {skip} skipped, needs {minimum + 1}")
    return (edges.size - 1) / float(edges[-1] - edges[0])


# ---------------------------------------------------------- charge, power ---

def charge_ratio(t, i, ref, fb, icp, sign_up_positive=True):
    """Net pump charge over icp times the summed offsets of the paired cycles.

    Current into the filter counts positive, so a pump that corrects a late
    feedback edge gives a positive ratio. Pass sign_up_positive=False for a
    current probed the other way round. The charge is integrated from a
    quarter period before the first paired edge to a quarter after the last.
    """
    t, i = _signal(t, i)
    icp = _positive(icp, "icp")
    ref_paired, fb_paired = pair_edges(ref, fb)
    offsets = float(np.sum(fb_paired - ref_paired))
    if abs(offsets) < 1e-12:
        raise MeasureError(f"offsets sum to {offsets:.3g} s, under 1 ps")

    quarter = float(np.median(np.diff(np.asarray(ref, dtype=float)))) / 4
    start = min(ref_paired[0], fb_paired[0]) - quarter
    stop = max(ref_paired[-1], fb_paired[-1]) + quarter
    charge = _integral(t, i, start, stop)
    if not sign_up_positive:
        charge = -charge
    return charge / (icp * offsets)


def supply_power_mw(t, i, vdd, t0, t1):
    """Average power in mW delivered by a supply source over [t0, t1].

    An ngspice voltage source that delivers power carries a negative current.
    """
    t, i = _signal(t, i)
    vdd = _positive(vdd, "vdd")
    return -1e3 * vdd * _integral(t, i, t0, t1) / (t1 - t0)


# --------------------------------------------------------- window means ---

def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1]."""
    t, v = _signal(t, v)
    return _integral(t, v, t0, t1) / (t1 - t0)


def cycle_drift(t, v, start, stop, period):
    """Mean of v over the last period before stop less its mean over the
    first period from start: how far v moved across a window of cycles."""
    period = _positive(period, "period")
    if not stop - start >= 2 * period:
        raise MeasureError(f"window [{start}, {stop}] holds fewer than two periods of {period}")
    return window_mean(t, v, stop - period, stop) - window_mean(t, v, start, start + period)


# ------------------------------------------------------- ripple and spur ---

def fundamental(t, v, period, cycles):
    """Amplitude of the component of v at 1/period, over the last whole cycles.

    The record must hold that many whole periods. The integral runs over
    the samples as they are, so a variable time step needs no resampling.
    """
    t, v = _signal(t, v)
    period = _positive(period, "period")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, not {cycles}")
    start = t[-1] - cycles * period
    if start < t[0] - 1e-6 * period:
        raise MeasureError(f"the record holds {(t[-1] - t[0]) / period:.2f} periods, "
                           f"needs {cycles}")
    start = max(start, t[0])
    inside = t > start
    ts = np.concatenate(([start], t[inside]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside]))

    # exact integral of the linear pieces against the phasor
    # A repeated time point (ngspice writes one at a breakpoint) spans nothing.
    omega = 2 * math.pi / period
    dt = np.diff(ts)
    keep = dt > 0
    slope = np.diff(vs)[keep] / dt[keep]
    phasor = np.exp(-1j * omega * ts)
    pieces = (1j / omega) * (vs[1:][keep] * phasor[1:][keep] - vs[:-1][keep] * phasor[:-1][keep]) \
        + slope / omega ** 2 * (phasor[1:][keep] - phasor[:-1][keep])
    return float(2 * abs(np.sum(pieces)) / (ts[-1] - ts[0]))


def repeat_error(t, v, period, points=400):
    """Largest change of v over the last period from the period before."""
    t, v = _signal(t, v)
    period = _positive(period, "period")
    if t[-1] - 2 * period < t[0] - 1e-6 * period:
        raise MeasureError(f"the record holds {(t[-1] - t[0]) / period:.2f} periods, needs 2")
    grid = np.linspace(t[-1] - period, t[-1], points)
    return float(np.max(np.abs(np.interp(grid, t, v) - np.interp(grid - period, t, v))))


def ring_gain(low, high):
    """Oscillator gain in Hz/V from two (vctrl, frequency) points."""
    try:
        (v1, f1), (v2, f2) = ((float(v), float(f)) for v, f in (low, high))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a tuning point is garbled: {error}") from None
    if not all(math.isfinite(x) for x in (v1, f1, v2, f2)) or min(f1, f2) <= 0:
        raise MeasureError(f"tuning points ({v1}, {f1}) and ({v2}, {f2}) are not credible")
    if v1 == v2:
        raise MeasureError(f"both tuning points are at {v1} V")
    gain = (f2 - f1) / (v2 - v1)
    if not gain > 0:
        raise MeasureError(f"the ring slows as vctrl rises ({gain / 1e9:.3f} GHz/V)")
    return gain


def spur_dbc(ripple, gain, fref):
    """Narrow-band FM sideband of a control ripple of amplitude ripple (V)."""
    ripple = _positive(ripple, "ripple amplitude")
    gain = _positive(gain, "oscillator gain")
    fref = _positive(fref, "reference frequency")
    return 20 * math.log10(gain * ripple / (2 * fref))


def cycle_charge(t, i, period, cycles):
    """Mean charge a cycle of a current over the last whole cycles of the record."""
    t, i = _signal(t, i)
    period = _positive(period, "period")
    return _integral(t, i, t[-1] - cycles * period, t[-1]) / cycles
