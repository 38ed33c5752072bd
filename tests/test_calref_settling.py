# ----------------------------------------------------------------------------
# test_calref_settling.py   Settling time of the calref tool
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from calref_settling import BAND, settling_time  # noqa: E402
from measure import MeasureError  # noqa: E402

START, STOP = 1e-9, 601e-9
T = np.linspace(0, STOP, 60001)


def wave(tau, rise=True, start=START):
    v = np.where(T < start, 0.0, -np.expm1(-(T - start) / tau)) * 0.35
    return 0.35 - v if not rise else v


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
@pytest.mark.parametrize("rise", [True, False])
def test_exponential_settles_after_its_time_constants(tau, rise):
    expected = tau * math.log(0.35 / BAND)
    assert settling_time(T, wave(tau, rise), START, STOP) == pytest.approx(expected, rel=2e-3)


def test_a_late_start_is_not_counted():
    assert settling_time(T, wave(20e-9, start=101e-9), 101e-9, STOP) == pytest.approx(
        20e-9 * math.log(0.35 / BAND), rel=2e-3)
    assert settling_time(T, wave(20e-9, start=101e-9), START, STOP) == pytest.approx(
        100e-9 + 20e-9 * math.log(0.35 / BAND), rel=2e-3)


def test_a_late_ring_inside_the_window_counts():
    v = wave(20e-9).copy()
    v[(T > 400e-9) & (T < 402e-9)] += 5e-3
    assert settling_time(T, v, START, STOP) > 399e-9


@pytest.mark.parametrize("change", ["moving", "nan", "order", "window", "short"])
def test_bad_waves_fail(change):
    t, v, start, stop = T, wave(20e-9), START, STOP
    if change == "moving":
        v = wave(200e-9)
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "order":
        t = T[::-1]
    elif change == "window":
        stop = 2 * STOP
    else:
        t, v = T[:2], v[:2]
    with pytest.raises(MeasureError):
        settling_time(t, v, start, stop)
