# ----------------------------------------------------------------------------
# test_model_figures.py   Linear loop, lock, steps and limit margins
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model_plan import plan_params
from model.figures import (LOCK_WINDOW, figure_pct, least_margin, lock_run, settle_lock,
                           step_errors, worst_high, worst_low)
from model.linear import closed_loop, integrate_jitter, margins, open_loop, transfers

TREF = 4e-9
PLAN = dict(icp=100e-6, kvco=2.5e9, n=28, r=7e3, c1=10e-12, c2=0.5e-12, tref=TREF)


# ---------------------------------------------------------------- linear ---

def test_plan_crossover_and_margin():
    fc, pm = margins(**PLAN)
    assert fc == pytest.approx(9.55e6, rel=0.01)
    assert pm == pytest.approx(58.4, abs=0.3)


def test_crossover_follows_icp_r_kvco_over_n():
    fc, _ = margins(**PLAN)
    doubled, _ = margins(**(PLAN | {"icp": 200e-6}))
    assert doubled / fc == pytest.approx(2.0, rel=0.08)
    halved, _ = margins(**(PLAN | {"n": 56}))
    assert fc / halved == pytest.approx(2.0, rel=0.08)


def test_delay_costs_margin():
    _, with_delay = margins(**PLAN)
    _, without = margins(**(PLAN | {"tref": 0.0}))
    fc, _ = margins(**PLAN)
    assert without - with_delay == pytest.approx(math.degrees(math.pi * fc * TREF), rel=0.01)


def test_small_c1_loses_margin():
    _, pm = margins(**(PLAN | {"c1": 1e-12}))
    assert pm < 50


def test_gain_is_unity_at_crossover():
    fc, pm = margins(**PLAN)
    g = open_loop(fc, **PLAN)
    assert abs(g) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(np.angle(g)) == pytest.approx(pm, abs=1e-6)


def test_transfers_at_the_band_ends():
    h = transfers([1e3, 1e9], **PLAN)
    assert abs(h["reference"][0]) == pytest.approx(28, rel=1e-3)
    assert abs(h["reference"][1]) < 0.5
    assert abs(h["ring"][0]) < 1e-3
    assert abs(h["ring"][1]) == pytest.approx(1, rel=0.1)
    assert abs(h["pump"][0]) == pytest.approx(28 * 2 * math.pi / 100e-6, rel=1e-3)


# A filter of R and C1 alone and no delay give the textbook second-order
# loop, with wn^2 = Icp Kvco / (N C1) and zeta = R C1 wn / 2.

def second_order(zeta, wn):
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x = math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    peak = (1 + (2 * zeta * x) ** 2) / ((1 - x * x) ** 2 + (2 * zeta * x) ** 2)
    return bandwidth, 10 * math.log10(peak)


@pytest.mark.parametrize("r", [3.5e3, 7e3, 14e3])
def test_closed_loop_of_a_second_order_loop(r):
    values = PLAN | {"r": r, "c2": 0.0, "tref": 0.0}
    wn = math.sqrt(values["icp"] * values["kvco"] / (values["n"] * values["c1"]))
    bandwidth, peaking = second_order(r * values["c1"] * wn / 2, wn)
    found = closed_loop(**values)
    assert found[0] == pytest.approx(bandwidth, rel=1e-3)
    assert found[1] == pytest.approx(peaking, abs=0.005)


def test_closed_loop_at_damping_0_707():
    values = PLAN | {"c2": 0.0, "tref": 0.0}
    wn = math.sqrt(values["icp"] * values["kvco"] / (values["n"] * values["c1"]))
    values["r"] = math.sqrt(2) / (values["c1"] * wn)
    bandwidth, peaking = closed_loop(**values)
    assert bandwidth == pytest.approx(2.058 * wn / (2 * math.pi), rel=2e-3)
    assert peaking == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=0.005)


def test_closed_loop_lies_above_the_crossover():
    fc, _ = margins(**PLAN)
    bandwidth, peaking = closed_loop(**PLAN)
    assert bandwidth / fc == pytest.approx(1.71, rel=0.02)
    _, without_delay = closed_loop(**(PLAN | {"tref": 0.0}))
    assert peaking > without_delay > 0


@pytest.mark.parametrize("change", [{"r": -7e3}, {"icp": float("nan")}, {"c1": 0.0}, {"tref": -4e-9}])
def test_closed_loop_rejects_bad_values(change):
    with pytest.raises(ValueError):
        closed_loop(**(PLAN | change))


def test_closed_loop_needs_the_band():
    with pytest.raises(ValueError):
        closed_loop(**PLAN, high=5e6)


def test_jitter_of_a_flat_phase_floor():
    f = np.logspace(3, 9, 601)
    psd = np.full_like(f, 2e-15)
    expected = math.sqrt(2e-15 * (100e6 - 10e3)) / (2 * math.pi * 7e9)
    assert integrate_jitter(f, psd, 7e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_needs_the_band():
    with pytest.raises(ValueError):
        integrate_jitter(np.logspace(8.5, 9, 20), np.ones(20), 7e9)


# --------------------------------------------------------------- margins ---

@pytest.mark.parametrize("values", [[7.5, 12.0, 10.0], [10.0, 12.0, 7.5]])
def test_least_margin_takes_the_low_side(values):
    assert least_margin(values, 7, 13) == 7.5


@pytest.mark.parametrize("values", [[7.9, 12.5], [12.5, 7.9]])
def test_least_margin_takes_the_high_side(values):
    assert least_margin(values, 7, 13) == 12.5


@pytest.mark.parametrize("values", [[14.0, 6.5], [6.5, 14.0]])
def test_least_margin_takes_the_worst_outside(values):
    assert least_margin(values, 7, 13) == 14.0


@pytest.mark.parametrize("values", [[0.31, 0.47, 0.22], [0.22, 0.47, 0.31]])
def test_least_margin_of_control_voltage(values):
    assert least_margin(values, 0.2, 0.5) == 0.22


@pytest.mark.parametrize("values", [[1.2, 0.8], [0.8, 1.2]])
def test_worst_in_both_orders(values):
    assert worst_high(values) == 1.2
    assert worst_low(values) == 0.8


def test_margin_rejects_missing_values():
    with pytest.raises(ValueError):
        least_margin([], 7, 13)
    with pytest.raises(ValueError):
        worst_high([1.0, float("nan")])


# ------------------------------------------------------------------ lock ---

def test_lock_after_calibration():
    result = lock_run(plan_params(), 28, 1170)
    assert result["cal_fail"] == 0
    assert result["vctrl"] == pytest.approx(0.35, abs=0.02)
    assert 1.0e-6 < result["lock_time"] < 2.0e-6
    assert result["bw"] == pytest.approx(9.55e6, rel=0.05)


class Decay:
    """An fb error of first * exp(-t / tau), one reference period a cycle."""

    def __init__(self, first, tau, period=TREF):
        self.first, self.tau, self.period = first, tau, period
        self.time, self.vctrl, self.errors = 0.0, 0.35, []

    def cycle(self):
        self.errors = [self.first * math.exp(-self.time / self.tau)]
        self.time += self.period
        return []


@pytest.mark.parametrize("first", [0.5e-9, -0.5e-9])
def test_settling_of_a_known_exponential(first):
    tau = 100e-9
    cycles = math.ceil(tau * math.log(0.5e-9 / LOCK_WINDOW) / TREF)
    settled, vctrl = settle_lock(Decay(first, tau), 0.0)
    assert settled == pytest.approx(cycles * TREF, rel=1e-9)
    assert vctrl == pytest.approx(0.35)
    later, _ = settle_lock(Decay(first, tau), -1e-6)
    assert later == pytest.approx(cycles * TREF + 1e-6, rel=1e-9)


def test_settling_fails_on_a_garbled_error():
    assert settle_lock(Decay(float("nan"), 100e-9), 0.0)[0] is None


def test_settling_counts_from_the_loop_start():
    result = lock_run(plan_params(), 28, 1170)
    assert result["lock_time"] - result["settling"] == pytest.approx(256 * TREF, rel=1e-6)
    assert 0.05e-6 < result["settling"] < 0.5e-6
    assert result["bw_3db"] / result["bw"] == pytest.approx(1.7, rel=0.05)
    assert 0.5 < result["peaking"] < 3


# ----------------------------------------------------------------- steps ---

def test_phase_step_starts_late_and_undershoots():
    e = step_errors(plan_params(), 21, 16, 0.35, 28, "phase")
    assert len(e) == 60
    assert e[0] == pytest.approx(0.5e-9, rel=0.03)
    assert e.min() < -20e-12
    assert abs(e[-1]) < 20e-12


def test_frequency_step_lags_then_returns():
    e = step_errors(plan_params(), 21, 16, 0.35, 28, "frequency")
    assert 0 < e[0] < e[3]
    assert e.max() == pytest.approx(e[np.argmax(e)])
    assert e.max() > 30e-12
    assert abs(e[-1]) < e.max() / 3


def test_figure_pct_known_answer():
    deck = np.array([100.0, -50.0, 10.0])
    assert figure_pct(deck + [0, 20, 0], deck) == pytest.approx(20.0)
    assert figure_pct(deck, deck) == 0.0


def test_figure_pct_catches_gain_error():
    # A loop with 1.5 times the gain must read far outside 20 %
    params = plan_params()
    deck = step_errors(params, 21, 16, 0.35, 28, "phase")
    strong = step_errors(params, 21, 24, 0.35, 28, "phase")
    assert figure_pct(strong, deck) > 10


def test_figure_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        figure_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        figure_pct([], [])
    with pytest.raises(ValueError):
        figure_pct([1.0], [0.0])
    with pytest.raises(ValueError):
        figure_pct([float("nan")], [1.0])


# ----------------------------------------------------------------- noise ---

def noisy_plan(ring=0.0, pump=0.0, resistor=0.0):
    f = list(np.logspace(3, 10, 71))
    return plan_params(noise_freq=f, ring_psd=[ring / x ** 2 for x in f], pump_psd=[pump] * len(f),
                       resistor_psd=[resistor] * len(f))


def test_reference_floor_jitter():
    from model.noise import jitter_budget
    jitter, _ = jitter_budget(noisy_plan(), 28, 21, 16, 0.35)
    assert 80e-15 < jitter["reference"] < 200e-15
    assert jitter["total"] == pytest.approx(jitter["reference"], rel=1e-9)


def test_sources_add_in_power():
    from model.noise import jitter_budget
    jitter, _ = jitter_budget(noisy_plan(ring=1e3, pump=1e-22, resistor=1e-17), 28, 21, 16, 0.35)
    parts = sum(jitter[name] ** 2 for name in ("ring", "pump", "resistor", "reference"))
    assert jitter["total"] == pytest.approx(math.sqrt(parts), rel=1e-9)
    doubled, _ = jitter_budget(noisy_plan(ring=1e3, pump=4e-22, resistor=1e-17), 28, 21, 16, 0.35)
    assert doubled["pump"] == pytest.approx(2 * jitter["pump"], rel=1e-9)


def test_loop_suppresses_ring_noise():
    from model.noise import jitter_budget
    jitter, spectra = jitter_budget(noisy_plan(ring=1e3), 28, 21, 16, 0.35)
    f = np.logspace(3, 10, 71)
    free = 1e3 / f ** 2
    assert spectra["ring"][0] < 1e-4 * free[0]
    assert spectra["ring"][-1] == pytest.approx(free[-1], rel=0.05)


def test_budget_needs_spectra():
    from model.noise import jitter_budget
    with pytest.raises(ValueError):
        jitter_budget(plan_params(), 28, 21, 16, 0.35)


# ----------------------------------------------------------- mode changes ---

def test_relock_after_n_change():
    from model.figures import relock_after_n_change
    lock_time, vctrl = relock_after_n_change(plan_params(), 21, 16, 0.35, 28, 29)
    assert 0.1e-6 < lock_time < 1.5e-6
    assert vctrl == pytest.approx(0.45, abs=2e-3)


@pytest.mark.parametrize("offset", [-0.4, 0.4])
def test_slip_beyond_the_rails(offset):
    from model.figures import slip_rate
    rate, vctrl = slip_rate(plan_params(), 21, 16, 0.35, 28, offset)
    rail = 0.7 if offset < 0 else 0.0
    frequency = (7e9 + 2.5e9 * (rail - 0.35)) * (1 + offset)
    assert vctrl == pytest.approx(rail, abs=0.02)
    assert rate == pytest.approx(frequency / 7e9, rel=0.02)
