# ----------------------------------------------------------------------------
# test_divider_count.py   Edge detection and counting of the divider bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider                                        # noqa: E402
import measure                                        # noqa: E402

VDD = 0.7
CLOCK = 7e9
POINTS = 40


# ---------------------------------------------------------------- helpers ---

def square(edges, stop, high=VDD):
    """Sampled square wave with a 5 ps rise at each edge and a 5 ps fall after it."""
    time = np.linspace(0.0, stop, int(stop * CLOCK * POINTS) + 1)
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 5e-12, 0.0, 1.0)
        fall = np.clip((time - edge - 30e-12) / 5e-12, 0.0, 1.0)
        wave = np.maximum(wave, rise - fall)
    return time, high * wave


def divided(periods, delay=60e-12, offset=20e-12):
    """Clock edges and fb edges for a list of clock counts per fb period."""
    total = sum(periods) + 8
    clk_edges = offset + np.arange(total) / CLOCK
    boundaries = np.concatenate(([0], np.cumsum(periods)))
    fb_edges = clk_edges[boundaries] + delay
    return clk_edges, fb_edges


# ------------------------------------------------------------------ edges ---

def test_edges_of_a_square_wave():
    edges = 10e-12 + np.arange(5) / CLOCK
    time, wave = square(edges, 5.5 / CLOCK)
    found = measure.edge_times(time, wave, VDD / 2)
    assert found.size == 5
    assert np.allclose(found, edges + 2.5e-12, atol=0.3e-12)


@pytest.mark.parametrize("time, wave", [
    (np.array([]), np.array([])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, math.nan, 0.7])),
    (np.array([0.0, math.nan, 2.0]), np.array([0.0, 0.7, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 0.7, 0.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 0.7, 0.0])),
])
def test_edges_refuse_garbled_input(time, wave):
    with pytest.raises(ValueError):
        measure.edge_times(time, wave, VDD / 2)


# --------------------------------------------------------------- counting ---

def test_steady_count_from_waveforms():
    clk_edges, fb_edges = divided([28, 28, 28, 28])
    stop = clk_edges[-1] + 0.5 / CLOCK
    time, clk = square(clk_edges, stop)
    _, fb = square(fb_edges, stop)
    counts = measure.cycles_per_period(measure.edge_times(time, clk, VDD / 2),
                                     measure.edge_times(time, fb, VDD / 2))
    assert list(counts) == [28, 28, 28, 28]
    assert measure.count_error(clk_edges, fb_edges, 28) == 0


def test_lost_swallow_counts_one():
    clk_edges, fb_edges = divided([31, 30, 31])
    counts = measure.cycles_per_period(clk_edges, fb_edges)
    assert list(counts) == [31, 30, 31]
    assert measure.count_error(clk_edges, fb_edges, 31) == 1


def test_extra_cycle_counts_one():
    clk_edges, fb_edges = divided([32, 33, 32])
    assert measure.count_error(clk_edges, fb_edges, 32) == 1


@pytest.mark.parametrize("periods, worst", [
    ([26, 28, 29, 28], 2),
    ([28, 29, 28, 25], 3),
])
def test_worst_period_first_or_last(periods, worst):
    clk_edges, fb_edges = divided(periods)
    assert measure.count_error(clk_edges, fb_edges, 28) == worst


def test_startup_periods_are_skipped():
    clk_edges, fb_edges = divided([3, 28, 28, 28])
    counts = measure.cycles_per_period(clk_edges, fb_edges, start=fb_edges[0] + 1e-12)
    assert list(counts) == [28, 28, 28]


def test_delay_does_not_shift_the_count():
    clk_edges, fb_edges = divided([24, 24, 24], delay=3.4 / CLOCK)
    assert list(measure.cycles_per_period(clk_edges, fb_edges)) == [24, 24, 24]


def test_delay_from_clock_to_fb():
    clk_edges, fb_edges = divided([28, 28, 28], delay=300e-12)
    mid_edges = clk_edges[::4] + 40e-12
    delay = measure.clock_to_fb_delay(clk_edges, mid_edges, fb_edges)
    assert delay == pytest.approx(300e-12, abs=1e-15)


@pytest.mark.parametrize("clk_edges, fb_edges", [
    (np.array([]), np.array([1e-9, 2e-9])),
    (np.arange(10) * 1e-10, np.array([])),
    (np.arange(10) * 1e-10, np.array([0.5e-9])),
    (np.arange(10) * 1e-10, np.array([0.1e-9, math.nan])),
])
def test_counting_refuses_missing_edges(clk_edges, fb_edges):
    with pytest.raises(ValueError):
        measure.cycles_per_period(clk_edges, fb_edges)


def test_no_fb_edge_in_a_flat_waveform():
    time = np.linspace(0.0, 4e-9, 4001)
    fb = np.full_like(time, 0.1)
    with pytest.raises(ValueError):
        measure.cycles_per_period(np.arange(28) / CLOCK, measure.edge_times(time, fb, VDD / 2))


def test_error_refuses_no_periods():
    with pytest.raises(ValueError):
        measure.count_error(np.arange(40) / CLOCK, np.array([1e-9]), 28)
    with pytest.raises(ValueError):
        measure.count_error(np.arange(40) / CLOCK, np.array([1e-9, math.nan]), 28)


# ------------------------------------------------------------- sweep deck ---

def test_sweep_sets_every_ratio_in_turn():
    segments = divider.plan()
    assert [(ratio, scale) for ratio, scale, _, _ in segments] == \
        [(ratio, 1.0) for ratio in range(24, 33)] + [(24, 1.25), (32, 1.25)]
    for (_, _, _, stop), (_, _, start, _) in zip(segments, segments[1:]):
        assert start == stop
    for ratio in range(24, 33):
        p_sel, *swallow = divider.settings(ratio)
        prescale = 7 if p_sel else 6
        assert 4 * prescale + sum(1 << k for k, bit in enumerate(swallow) if bit) == ratio


def test_sweep_clock_runs_at_each_segment_frequency():
    segments = divider.plan()
    edges = divider.clock_edges(segments)
    for ratio, scale, start, stop in segments[1:]:
        inside = edges[(edges > start + 1e-12) & (edges < stop)]
        period = np.median(np.diff(inside))
        assert period == pytest.approx(1 / (ratio * divider.F_REFERENCE * scale), rel=1e-9)


def segment_waves(periods):
    clk_edges, fb_edges = divided(periods)
    stop = clk_edges[-1] + 0.5 / CLOCK
    time, clk = square(clk_edges, stop, high=divider.RING_SWING)
    _, middle = square(fb_edges - 20e-12, stop)
    _, fb = square(fb_edges, stop)
    supply = np.full_like(time, -1e-6)
    data = {"v(clk)": (time, clk), "v(pout)": (time, middle), "v(fb)": (time, fb),
            "i(vpre)": (time, supply), "i(vdiv)": (time, 2 * supply)}
    return data, (28, 1.0, fb_edges[0] - 10e-12, stop)


def test_segment_leaves_out_the_period_after_a_change():
    data, segment = segment_waves([25, 28, 28, 28])
    counts, delay, power = divider.segment_figures(data, VDD, segment, first=False)
    assert list(counts) == [28, 28, 28]
    assert delay == pytest.approx(60e-12, abs=0.5e-12)
    assert power == pytest.approx([0.7e-6, 1.4e-6], rel=1e-6)


@pytest.mark.parametrize("periods, counts", [
    ([28, 27, 28, 28], [27, 28, 28]),
    ([28, 28, 28, 29], [28, 28, 29]),
])
def test_segment_keeps_a_miscount_first_or_last(periods, counts):
    data, segment = segment_waves(periods)
    assert list(divider.segment_figures(data, VDD, segment, first=False)[0]) == counts


def test_segment_with_too_few_periods_fails():
    data, segment = segment_waves([28] * divider.MIN_PERIODS)
    with pytest.raises(measure.MeasureError):
        divider.segment_figures(data, VDD, segment, first=False)


def test_parts_hold_every_ratio_once():
    ratios = [ratio for part, _ in divider.PARTS for ratio in part]
    fast = [ratio for _, part in divider.PARTS for ratio in part]
    assert sorted(ratios) == list(range(24, 33))
    assert sorted(fast) == sorted(divider.FAST_RATIOS)


# -------------------------------------------------------- settings ramps ---

def test_settings_ramp_ends_before_each_segment():
    segments = divider.plan()
    edges = divider.clock_edges(segments)
    for ratio, scale, start, _ in segments[1:]:
        begin = divider.setting_time(edges, start)
        end = begin + divider.SETTING_EDGE
        assert end <= start
        rise = edges[edges <= begin][-1]
        period = 1 / (ratio * divider.F_REFERENCE * scale)
        assert rise < begin and end < rise + period / 2
        assert start - end < 2 * period


def test_settings_ramp_sits_between_the_clock_edges():
    edges = np.arange(10) * 100e-12
    begin = divider.setting_time(edges, 905e-12)
    assert begin == pytest.approx(800e-12 + 25e-12 - divider.SETTING_EDGE / 2)


def test_settings_ramp_without_a_clock_edge_fails():
    with pytest.raises(divider.BenchError):
        divider.setting_time(np.array([1e-9]), 1e-9)


def test_settings_source_changes_only_where_the_level_does():
    segments = divider.plan()
    edges = divider.clock_edges(segments)
    text = divider.setting_pwl(segments, 0, "{vdd}", edges)
    changes = [ratio for (previous, *_), (ratio, *_) in zip(segments, segments[1:])
               if divider.settings(previous)[0] != divider.settings(ratio)[0]]
    assert changes == [28, 24, 32]
    assert len(text.split()) == 2 * (1 + 2 * len(changes))
