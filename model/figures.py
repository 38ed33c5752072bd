# ----------------------------------------------------------------------------
# figures.py   Lock, step responses and limit margins on the model
# ----------------------------------------------------------------------------
import math

import numpy as np

from model.calibrate import calibrate
from model.linear import closed_loop, margins
from model.loop import Loop

LOCK_WINDOW = 20e-12
LOCK_HOLD   = 256          # reference cycles inside the window
LOCK_LIMIT  = 5000         # reference cycles allowed after calibration
STEP        = 0.5e-9
FREQ_STEP   = 0.005


# --------------------------------------------------------------- margins ---

def least_margin(values, low, high):
    """The value nearest to either limit, or furthest outside them."""
    values = [float(v) for v in values]
    if not values or any(math.isnan(v) for v in values):
        raise ValueError(f"no usable values: {values}")
    return min(values, key=lambda v: min(v - low, high - v))


def worst_high(values):
    values = [float(v) for v in values]
    if not values or any(math.isnan(v) for v in values):
        raise ValueError(f"no usable values: {values}")
    return max(values)


def worst_low(values):
    return -worst_high([-v for v in values])


# ------------------------------------------------------------------ lock ---

def settle_lock(loop, start):
    """Run until the phase error stays inside the window; time from start.

    The window is judged on every fb edge, not on every reference period,
    because jitter moves an fb edge that sits on a reference edge from one
    period into the next.
    """
    inside, first, vctrl = 0, None, []
    for _ in range(LOCK_LIMIT):
        edge = loop.time
        loop.cycle()
        for error in loop.errors:
            if abs(error) <= LOCK_WINDOW:
                if inside == 0:
                    first = edge
                inside += 1
            else:
                inside, vctrl = 0, []
        if inside:
            vctrl.append(loop.vctrl)
        if inside >= LOCK_HOLD:
            return first - start, float(np.mean(vctrl))
    return None, loop.vctrl


def lock_run(params, n, k, calibration=None, **options):
    """Calibration, then lock. Figures of one N.

    lock_time counts from the end of trim and holds the closing settle wait.
    settling counts from the loop's start, when pfd_en rises.

    A calibration already run on a set that differs only in pump and noise
    figures can be given, because the loop is open while it runs. Its loop
    then continues on params.
    """
    result = dict(calibration) if calibration is not None else calibrate(params, n, k, **options)
    loop = result.pop("loop")
    loop.params = params
    lock_time, vctrl = settle_lock(loop, result["close_at"])
    settling = None if lock_time is None else lock_time - (result["start_at"] - result["close_at"])
    kvco = params.kvco(result["band"], vctrl)
    loop_values = (params.icp(result["code"]), kvco, n, params.r, params.c1, params.c2, 1 / params.fref)
    fc, pm = margins(*loop_values)
    bw_3db, peaking = closed_loop(*loop_values)
    return result | {"lock_time": lock_time, "settling": settling, "vctrl": vctrl, "kvco": kvco,
                     "bw": fc, "pm": pm, "bw_3db": bw_3db, "peaking": peaking,
                     "static_error": loop.phase_error}


# ---------------------------------------------------------- step response ---

def locked_loop(params, band, code, vlock, n, seed=1):
    loop = Loop(params, seed=seed, vctrl=vlock)
    loop.n, loop.band, loop.trim, loop.pfd_en = n, band, code, 1
    loop.align()
    return loop


def pair(ref, fb):
    """fb - ref at each reference edge, fb taken as the nearest edge."""
    fb = np.asarray(fb)
    if len(fb) == 0:
        raise ValueError("no fb edges")
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(abs(fb - edge))]
        errors.append(nearest - edge)
    return np.array(errors)


def step_errors(params, band, code, vlock, n, kind, cycles=60, before=400):
    """e[k] = t_fb[k] - t_ref[k] for cycles reference edges after a step.

    kind "phase" advances the reference by 0.5 ns (ref leads), kind
    "frequency" raises the reference frequency by 0.5 %. The loop starts in
    lock and runs before cycles first, so the leak offset has settled.
    """
    if kind not in ("phase", "frequency"):
        raise ValueError(f"unknown step {kind!r}")
    loop = locked_loop(params, band, code, vlock, n)
    period = loop.ref_period
    for _ in range(before):
        loop.cycle()

    if kind == "phase":
        loop.ref_period = period - STEP
    else:
        loop.ref_period = period / (1 + FREQ_STEP)
    ref, fb = [], []
    for index in range(cycles + 2):
        start = loop.time
        fb += [start + t for t in loop.cycle()]
        if index == 0 and kind == "phase":
            loop.ref_period = period
        ref.append(loop.time)
    return pair(ref[:cycles], fb)


def figure_pct(e_model, e_deck):
    """100 max|e_model - e_deck| / max|e_deck|."""
    model, deck = np.asarray(e_model, dtype=float), np.asarray(e_deck, dtype=float)
    if model.shape != deck.shape or model.ndim != 1 or len(model) == 0:
        raise ValueError(f"step arrays differ or are empty: {model.shape} and {deck.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(deck))):
        raise ValueError("a step array holds a value that is not finite")
    scale = np.max(np.abs(deck))
    if scale == 0:
        raise ValueError("the deck's step response is zero")
    return float(100 * np.max(np.abs(model - deck)) / scale)


# ----------------------------------------------------------- mode changes ---

def relock_after_n_change(params, band, code, vlock, n_from, n_to):
    """Lock time and voltage after N is written in lock, with no recalibration."""
    loop = locked_loop(params, band, code, vlock, n_from)
    for _ in range(400):
        loop.cycle()
    start = loop.time
    loop.n = n_to
    return settle_lock(loop, start)


def slip_rate(params, band, code, vlock, n, offset, cycles=1000):
    """fb edges per reference period and vctrl with the ring forced off frequency."""
    loop = locked_loop(params, band, code, vlock, n)
    for _ in range(400):
        loop.cycle()
    loop.freq_offset = offset
    for _ in range(200):
        loop.cycle()
    edges = sum(len(loop.cycle()) for _ in range(cycles))
    return edges / cycles, loop.vctrl
