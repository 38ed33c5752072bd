# ----------------------------------------------------------------------------
# test_divider_count.py   Edge detection and counting of the divider bench
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "divider_bench", Path(__file__).resolve().parents[1] / "benches" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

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
    found = bench.rising_edges(time, wave, VDD / 2)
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
        bench.rising_edges(time, wave, VDD / 2)


# --------------------------------------------------------------- counting ---

def test_steady_count_from_waveforms():
    clk_edges, fb_edges = divided([28, 28, 28, 28])
    stop = clk_edges[-1] + 0.5 / CLOCK
    time, clk = square(clk_edges, stop)
    _, fb = square(fb_edges, stop)
    counts = bench.cycles_per_period(bench.rising_edges(time, clk, VDD / 2),
                                     bench.rising_edges(time, fb, VDD / 2))
    assert list(counts) == [28, 28, 28, 28]
    assert bench.count_error(counts, 28) == 0


def test_lost_swallow_counts_one():
    clk_edges, fb_edges = divided([31, 30, 31])
    counts = bench.cycles_per_period(clk_edges, fb_edges)
    assert list(counts) == [31, 30, 31]
    assert bench.count_error(counts, 31) == 1


def test_extra_cycle_counts_one():
    clk_edges, fb_edges = divided([32, 33, 32])
    assert bench.count_error(bench.cycles_per_period(clk_edges, fb_edges), 32) == 1


@pytest.mark.parametrize("periods, worst", [
    ([26, 28, 29, 28], 2),
    ([28, 29, 28, 25], 3),
])
def test_worst_period_first_or_last(periods, worst):
    clk_edges, fb_edges = divided(periods)
    assert bench.count_error(bench.cycles_per_period(clk_edges, fb_edges), 28) == worst


def test_startup_periods_are_skipped():
    clk_edges, fb_edges = divided([3, 28, 28, 28])
    counts = bench.cycles_per_period(clk_edges, fb_edges, start=fb_edges[0] + 1e-12)
    assert list(counts) == [28, 28, 28]


def test_delay_does_not_shift_the_count():
    clk_edges, fb_edges = divided([24, 24, 24], delay=3.4 / CLOCK)
    assert list(bench.cycles_per_period(clk_edges, fb_edges)) == [24, 24, 24]


def test_delay_from_clock_to_fb():
    clk_edges, fb_edges = divided([28, 28, 28], delay=300e-12)
    mid_edges = clk_edges[::4] + 40e-12
    delay = bench.clock_to_fb_delay(clk_edges, mid_edges, fb_edges)
    assert delay == pytest.approx(300e-12, abs=1e-15)


@pytest.mark.parametrize("clk_edges, fb_edges", [
    (np.array([]), np.array([1e-9, 2e-9])),
    (np.arange(10) * 1e-10, np.array([])),
    (np.arange(10) * 1e-10, np.array([0.5e-9])),
    (np.arange(10) * 1e-10, np.array([0.1e-9, math.nan])),
])
def test_counting_refuses_missing_edges(clk_edges, fb_edges):
    with pytest.raises(ValueError):
        bench.cycles_per_period(clk_edges, fb_edges)


def test_no_fb_edge_in_a_flat_waveform():
    time = np.linspace(0.0, 4e-9, 4001)
    fb = np.full_like(time, 0.1)
    with pytest.raises(ValueError):
        bench.cycles_per_period(np.arange(28) / CLOCK, bench.rising_edges(time, fb, VDD / 2))


def test_error_refuses_no_periods():
    with pytest.raises(ValueError):
        bench.count_error(np.array([]), 28)
    with pytest.raises(ValueError):
        bench.count_error(np.array([28, math.nan]), 28)
