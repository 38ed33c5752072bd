# ----------------------------------------------------------------------------
# test_osc_gain.py   Known-answer tests of the ring's local gain
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc import BenchError, gain_volts, local_gains, worst_deviation  # noqa: E402

GHZ = 1e9


def quadratic(a, b, c, volts=None):
    """f = a + b v + c v^2, whose central difference is exactly b + 2 c v."""
    return [(v, a + b * v + c * v * v) for v in (volts or gain_volts())]


# ------------------------------------------------------------ known answer ---

def test_straight_curve_has_ratio_one_everywhere():
    chord, gains = local_gains(quadratic(6 * GHZ, 3.5 * GHZ, 0))
    assert chord == pytest.approx(3.5 * GHZ, rel=1e-9)
    for _, gain, ratio in gains:
        assert gain == pytest.approx(3.5 * GHZ, rel=1e-9)
        assert ratio == pytest.approx(1.0, rel=1e-9)


def test_bent_curve_gives_the_slope_at_each_centre():
    # slope 6 - 10 v GHz/V: 3.3 at 0.27 V, 2.5 at 0.35 V and 1.7 at 0.43 V, chord 2.5
    b, c = 6 * GHZ, -5 * GHZ
    chord, gains = local_gains(quadratic(5 * GHZ, b, c))
    assert chord == pytest.approx(b + c * 0.70, rel=1e-9)
    for centre, gain, ratio in gains:
        assert gain == pytest.approx(b + 2 * c * centre, rel=1e-9)
        assert ratio == pytest.approx(gain / chord, rel=1e-12)
    assert [round(centre, 2) for centre, _, _ in gains] == [0.27, 0.35, 0.43]
    low, middle, high = (ratio for _, _, ratio in gains)
    assert low > middle > high


def test_half_the_slope_at_one_end_is_seen():
    # a kink at the chord's lower end halves the slope below it
    def frequency(v):
        return 6 * GHZ + 3 * GHZ * (v - 0.30) * (0.5 if v < 0.30 else 1.0)
    _, gains = local_gains([(v, frequency(v)) for v in gain_volts()])
    assert gains[0][2] == pytest.approx(0.5, rel=1e-9)
    assert gains[2][2] == pytest.approx(1.0, rel=1e-9)


def test_order_of_points_does_not_matter():
    points = quadratic(6 * GHZ, 3 * GHZ, 1 * GHZ)
    assert local_gains(points) == local_gains(list(reversed(points)))


# ------------------------------------------------------------------ worst ---

@pytest.mark.parametrize("low, high, centre", [(0.87, 0.95, 0.27), (0.95, 0.87, 0.43)])
def test_worst_deviation_in_both_orders(low, high, centre):
    gains = [(0.27, low, low), (0.35, 1.01, 1.01), (0.43, high, high)]
    assert worst_deviation(gains) == (centre, pytest.approx(0.13, abs=1e-12))


def test_worst_deviation_counts_a_ratio_above_one():
    gains = [(0.27, 0.95, 0.95), (0.35, 1.12, 1.12), (0.43, 0.93, 0.93)]
    assert worst_deviation(gains) == (0.35, pytest.approx(0.12, abs=1e-12))


# ------------------------------------------------------------- bad input ---

def test_falling_curve_fails():
    with pytest.raises(BenchError, match="does not rise"):
        local_gains(quadratic(8 * GHZ, -3 * GHZ, 0))


def test_missing_point_fails():
    points = [point for point in quadratic(6 * GHZ, 3 * GHZ, 0) if point[0] != 0.41]
    with pytest.raises(BenchError, match="0.41"):
        local_gains(points)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -6 * GHZ])
def test_garbled_frequency_fails(bad):
    points = quadratic(6 * GHZ, 3 * GHZ, 0)
    points[3] = (points[3][0], bad)
    with pytest.raises(BenchError, match="bad tuning point"):
        local_gains(points)


def test_no_gains_fails():
    with pytest.raises(BenchError):
        worst_deviation([])
