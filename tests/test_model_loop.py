# ----------------------------------------------------------------------------
# test_model_loop.py   Known-answer tests of the edge-by-edge loop model
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from model_plan import plan_params
from model.loop import Loop, Stretch
from model.params import Params

TREF = 4e-9


def integrate(params, v1, v2, current, vcal, span, steps=200000):
    """Fine RK4 of the filter node equations, with the area under vctrl."""
    r, c1, c2 = params.r, params.c1, params.c2
    g = 0.0 if vcal is None else 1 / params.cal_resistance

    def rate(x):
        a, b, _ = x
        return np.array([((b - a) / r + g * ((vcal or 0.0) - a)) / c1,
                         (current - (b - a) / r + g * ((vcal or 0.0) - b)) / c2, b])

    x, h = np.array([v1, v2, 0.0]), span / steps
    for _ in range(steps):
        k1 = rate(x)
        k2 = rate(x + h / 2 * k1)
        k3 = rate(x + h / 2 * k2)
        k4 = rate(x + h * k3)
        x = x + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return x


# ---------------------------------------------------------------- filter ---

@pytest.mark.parametrize("vcal", [None, 0.30])
@pytest.mark.parametrize("current", [80e-6, -35e-6])
def test_filter_closed_form_matches_integration(vcal, current):
    params = plan_params()
    span = 3e-9 if vcal is None else 60e-9
    exact = Stretch(params, 0.31, 0.36, current, vcal).at(span)
    fine = integrate(params, 0.31, 0.36, current, vcal, span, steps=20000)
    assert exact == pytest.approx(tuple(fine), rel=1e-6, abs=1e-12)


def test_filter_rests_where_the_pump_current_leaves_through_both_gates():
    params = plan_params()
    g, r = 1 / params.cal_resistance, params.r
    v1, v2, _ = Stretch(params, 0.2, 0.5, 20e-6, 0.35).at(5e-6)
    # both gates carry the current, and R carries C1's gate share
    assert g * (v1 - 0.35) + g * (v2 - 0.35) == pytest.approx(20e-6, rel=1e-6)
    assert (v2 - v1) / r == pytest.approx(g * (v1 - 0.35), rel=1e-6)
    assert v2 > v1 > 0.35


def test_filter_c1_charges_through_its_own_gate():
    params = plan_params()
    g, r, c1 = 1 / params.cal_resistance, params.r, params.c1
    tau = c1 / (g * (1 + 1 / (1 + g * r)))
    v1, _, _ = Stretch(params, 0.0, 0.0, 0.0, 0.35).at(r * c1)
    # C1 behind R and the gate alone would reach 1 - exp(-R / (R + Rcal))
    assert v1 == pytest.approx(0.35 * -math.expm1(-r * c1 / tau), rel=0.02)
    assert v1 > 0.35 * 1.5 * -math.expm1(-r / (r + params.cal_resistance))


def test_filter_charge_lands_on_the_capacitors():
    params = plan_params()
    v1, v2, _ = Stretch(params, 0.3, 0.3, 100e-6, None).at(1e-6)
    assert params.c1 * v1 + params.c2 * v2 == pytest.approx((params.c1 + params.c2) * 0.3 + 100e-12)


# ------------------------------------------------------------ free ring ---

def test_divider_period_is_n_ring_cycles():
    params = plan_params()
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band = 30, 21
    edges = []
    for _ in range(40):
        start = loop.time
        edges += [start + t for t in loop.cycle()]
    periods = np.diff(edges)
    assert periods == pytest.approx(30 / 7e9, rel=1e-9)


def test_fb_edges_are_relative_to_the_reference_edge():
    params = plan_params()
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band = 28, 21
    first = loop.cycle() + loop.cycle()
    assert first == pytest.approx([28 / 7e9 + params.divider_delay - TREF], rel=1e-9)


def test_freq_offset_speeds_the_ring():
    params = plan_params()
    counts = []
    for offset in (0.0, 0.05):
        loop = Loop(params, vctrl=0.35)
        loop.n, loop.band, loop.freq_offset = 28, 21, offset
        counts.append(sum(len(loop.cycle()) for _ in range(400)))
    assert counts[0] == pytest.approx(400, abs=1)
    assert counts[1] == pytest.approx(420, abs=1)


# ------------------------------------------------------------ the loop ---

def run(loop, cycles):
    errors = []
    for _ in range(cycles):
        loop.cycle()
        errors.append(loop.phase_error)
    return np.array(errors)


def test_loop_locks_at_the_lock_voltage():
    params = plan_params()
    loop = Loop(params, vctrl=0.33)
    loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
    errors = run(loop, 800)
    assert abs(errors[-1]) < 0.05e-12
    assert loop.vctrl == pytest.approx(0.35, abs=1e-4)


def test_slow_ring_is_late_and_pumps_vctrl_up():
    params = plan_params()
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
    run(loop, 300)
    loop.freq_offset = -0.002
    run(loop, 3)
    assert loop.phase_error > 0.5e-12
    run(loop, 1200)
    assert loop.vctrl == pytest.approx(0.35 + 0.002 * 7e9 / 2.5e9, abs=2e-4)
    assert abs(loop.phase_error) < 0.05e-12


def test_missing_reference_edge_leaves_dn_on():
    # fb 3 ns after the reference edge at code 4 (25 uA): UP for 3 ns with the
    # edge, DN from fb to the end of the period without it
    params = plan_params()
    charges = {}
    for ref_edge in (True, False):
        loop = Loop(params, vctrl=0.35)
        loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 4, 1
        loop.align(offset=3e-9)
        before = params.c1 * loop.v1 + params.c2 * loop.vctrl
        loop.cycle(ref_edge=ref_edge)
        charges[ref_edge] = params.c1 * loop.v1 + params.c2 * loop.vctrl - before
    assert charges[True] == pytest.approx(25e-6 * 3e-9, rel=0.03)
    assert charges[False] == pytest.approx(-25e-6 * 1e-9, rel=0.03)


@pytest.mark.parametrize("leak", [1e-6, -0.5e-6])
def test_leak_sets_the_static_phase_error(leak):
    params = plan_params(leak=leak)
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
    errors = run(loop, 1200)
    assert errors[-1] == pytest.approx(-leak * TREF / 100e-6, rel=0.03)


def test_jitter_is_seeded():
    params = plan_params(ring_jitter=50e-15, ref_jitter=100e-15)
    series = []
    for seed in (3, 3, 4):
        loop = Loop(params, seed=seed, vctrl=0.35)
        loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
        series.append(run(loop, 200))
    assert np.array_equal(series[0], series[1])
    assert not np.array_equal(series[0], series[2])


def test_codes_out_of_range_fail():
    loop = Loop(plan_params(), vctrl=0.35)
    loop.band = 64
    with pytest.raises(ValueError):
        loop.cycle()


# ---------------------------------------------------------------- files ---

def test_params_round_trip(tmp_path):
    params = plan_params(leak=3e-9)
    params.save(tmp_path / "set.json", note="test set")
    again = Params.load(tmp_path / "set.json")
    assert again.leak == 3e-9
    assert again.frequency(21, 0.35)[0] == pytest.approx(7e9)


def test_params_missing_or_garbled_fail(tmp_path):
    with pytest.raises(OSError):
        Params.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        Params.load(tmp_path / "bad.json")
    data = json.loads(json.dumps({"corner": "tt", "vdd": 0.7, "volts": [0.2, 0.5],
                                  "frequencies": [[1e9, 2e9]], "icp_up": [0] * 32, "icp_dn": [0] * 32}))
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(tmp_path / "short.json")


# ------------------------------------------------------------ mode changes ---

def test_n_change_relocks_at_the_new_frequency():
    params = plan_params()
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
    run(loop, 300)
    loop.n = 29
    errors = run(loop, 1500)
    assert np.abs(errors[:20]).max() > 100e-12
    assert abs(errors[-1]) < 0.05e-12
    assert loop.vctrl == pytest.approx(0.35 + 250e6 / 2.5e9, abs=1e-3)


def test_ring_beyond_reach_slips():
    params = plan_params()
    loop = Loop(params, vctrl=0.35)
    loop.n, loop.band, loop.trim, loop.pfd_en = 28, 21, 16, 1
    run(loop, 300)
    loop.freq_offset = -0.4
    counts = [len(loop.cycle()) for _ in range(400)]
    assert loop.vctrl == pytest.approx(params.vdd, abs=1e-3)
    assert sum(counts[-200:]) == pytest.approx(200 * 0.6 * (7e9 + 2.5e9 * 0.35) / 7e9, rel=0.02)
