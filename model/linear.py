# ----------------------------------------------------------------------------
# linear.py   Linear loop: bandwidth, margin and noise transfers
# ----------------------------------------------------------------------------
import math

import numpy as np


def impedance(s, r, c1, c2):
    """Filter impedance at vctrl: C2 beside the series R and C1."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2, tref):
    """Loop gain with the half-period sampling delay. kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * impedance(s, r, c1, c2) / (s * n) * np.exp(-s * tref / 2)


def margins(icp, kvco, n, r, c1, c2, tref):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    def gain(f):
        return abs(open_loop(f, icp, kvco, n, r, c1, c2, tref))

    low, high = 1e3, 1e10
    if not gain(low) > 1 > gain(high):
        raise ValueError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    w = 2 * math.pi * fc
    tau = r * c1 * c2 / (c1 + c2)
    phase = -180 + math.degrees(math.atan(w * r * c1) - math.atan(w * tau) - w * tref / 2)
    return fc, 180 + phase


def closed_loop(icp, kvco, n, r, c1, c2, tref, low=1e3, high=1e10, points=1401):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the jitter transfer.

    The jitter transfer is G / (1 + G), output over reference phase divided
    by N. The -3 dB frequency is the first one above the peak where the
    transfer falls through -3 dB.
    """
    values = (icp, kvco, n, r, c1, tref)
    if not all(math.isfinite(v) for v in values + (c2,)) or min(values[:5]) <= 0 or c2 < 0 or tref < 0:
        raise ValueError(f"loop values must be finite and positive: {values + (c2,)}")

    def magnitude(f):
        g = open_loop(f, icp, kvco, n, r, c1, c2, tref)
        return np.abs(g / (1 + g))

    grid = np.logspace(math.log10(low), math.log10(high), points)
    response = magnitude(grid)
    if abs(response[0] - 1) > 0.01:
        raise ValueError(f"the jitter transfer is {response[0]:.3f} at {low:.3g} Hz, not 1")
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError(f"the jitter transfer stays above -3 dB up to {high:.3g} Hz")

    # bisection on the grid step that crosses -3 dB
    f_low, f_high = grid[peak + below[0] - 1], grid[peak + below[0]]
    for _ in range(60):
        middle = math.sqrt(f_low * f_high)
        if magnitude(middle) >= 1 / math.sqrt(2):
            f_low = middle
        else:
            f_high = middle
    return math.sqrt(f_low * f_high), 20 * math.log10(max(response[peak], 1.0))


# ------------------------------------------------------------ transfers ---

def transfers(f, icp, kvco, n, r, c1, c2, tref):
    """Output phase per unit of each source at offset f.

    reference: output rad per reference rad; pump: output rad per ampere;
    resistor: output rad per volt in series with R; ring: output rad per
    free-running ring rad.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    g = open_loop(f, icp, kvco, n, r, c1, c2, tref)
    closed = g / (1 + g)
    tau = r * c1 * c2 / (c1 + c2)
    return {
        "reference": n * closed,
        "pump": n * closed * 2 * np.pi / icp,
        "resistor": 2 * np.pi * kvco / s * c1 / ((c1 + c2) * (1 + s * tau)) / (1 + g),
        "ring": 1 / (1 + g),
    }


def integrate_jitter(f, phase_psd, fout, low=10e3, high=100e6):
    """rms jitter (s) of a one-sided phase PSD (rad^2/Hz) over low to high."""
    f = np.asarray(f, dtype=float)
    inside = (f >= low) & (f <= high)
    if inside.sum() < 10:
        raise ValueError("too few frequency points inside the integration band")
    x, y = f[inside], np.asarray(phase_psd, dtype=float)[inside]
    # Trapezoids in log f keep the sum accurate on a log grid.
    area = np.sum(np.diff(np.log(x)) * (x[1:] * y[1:] + x[:-1] * y[:-1]) / 2)
    return math.sqrt(area) / (2 * math.pi * fout)
