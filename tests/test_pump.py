# ----------------------------------------------------------------------------
# test_pump.py   Known-answer tests of the pump and mismatch figures
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
from mismatch import SIGMA, randomize  # noqa: E402
import pump  # noqa: E402
from pump import BenchError, leak_pct, match_pct, settling_time, worst  # noqa: E402

UA = 1e-6

NETLIST = (Path(__file__).parent / "cases" / "pump_cells.spice").read_text()


# ------------------------------------------------------------ match ---

def test_match_known_answer():
    up = np.array([100, 110, 90]) * UA
    dn = np.array([100, 90, 110]) * UA
    assert match_pct(up, dn) == pytest.approx([0.0, 20.0, 20.0])


def test_match_is_relative_to_the_mean_not_to_one_side():
    assert match_pct([60 * UA], [40 * UA])[0] == pytest.approx(40.0)
    assert match_pct([40 * UA], [60 * UA])[0] == pytest.approx(40.0)


@pytest.mark.parametrize("up, dn", [([0.0], [100 * UA]), ([-5 * UA], [100 * UA]),
                                    ([100 * UA], [0.0]), ([100 * UA], [-5 * UA]),
                                    ([-1 * UA], [-2 * UA]), ([0.0], [0.0])])
def test_a_dead_or_reversed_side_reads_200_percent(up, dn):
    assert match_pct(up, dn)[0] == pytest.approx(200.0)


@pytest.mark.parametrize("up, dn", [
    ([100 * UA, 100 * UA], [100 * UA]),
    ([np.nan], [100 * UA]),
    (["garbled"], [100 * UA]),
    ([], []),
])
def test_match_rejects_bad_currents(up, dn):
    with pytest.raises(MeasureError):
        match_pct(up, dn)


# ------------------------------------------------------------ leak ---

def test_leak_known_answer_and_sign():
    up = np.array([100, 100]) * UA
    dn = np.array([100, 100]) * UA
    off = np.array([0.05, -0.2]) * UA
    assert leak_pct(off, up, dn) == pytest.approx([0.05, 0.2])


def test_leak_is_a_share_of_the_mean_current():
    assert leak_pct([0.1 * UA], [50 * UA], [150 * UA])[0] == pytest.approx(0.1)


def test_leak_takes_the_magnitudes_of_a_reversed_pump():
    assert leak_pct([0.1 * UA], [-100 * UA], [100 * UA])[0] == pytest.approx(0.1)
    assert leak_pct([0.1 * UA], [-50 * UA], [-150 * UA])[0] == pytest.approx(0.1)


@pytest.mark.parametrize("off, up, dn", [
    ([0.1 * UA], [0.0], [0.0]),
    ([0.1 * UA, 0.1 * UA], [100 * UA], [100 * UA]),
    ([np.inf], [100 * UA], [100 * UA]),
    (None, [100 * UA], [100 * UA]),
])
def test_leak_rejects_bad_input(off, up, dn):
    with pytest.raises(MeasureError):
        leak_pct(off, up, dn)


# ------------------------------------------------------------ worst ---

def test_worst_picks_the_largest_in_either_order():
    assert worst({(8, 0.2): 0.3, (16, 0.5): 1.7}) == ((16, 0.5), 1.7)
    assert worst({(16, 0.5): 1.7, (8, 0.2): 0.3}) == ((16, 0.5), 1.7)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": np.nan}, {"a": "x"}])
def test_worst_rejects_empty_or_garbled_tables(figures):
    with pytest.raises(MeasureError):
        worst(figures)


# ------------------------------------------------------------ offsets ---

def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1])
            for line in text.splitlines() if "delvtrand" in line}


def test_randomize_sets_every_pump_and_calref_device_and_no_other():
    text, count = randomize(NETLIST, 1)
    assert count == 5
    assert sorted(offsets(text)) == ["NDN1", "NM1", "NO1", "NSINK1", "NUP1"]
    assert "RB vbn vss {15.2k * rscale}\n" in text
    assert "NP1 up a vdd vdd pmos_lvt l=20n nfin=1\n" in text


def test_randomize_is_fixed_by_the_seed():
    first, second = offsets(randomize(NETLIST, 7)[0]), offsets(randomize(NETLIST, 7)[0])
    other = offsets(randomize(NETLIST, 8)[0])
    assert first == second
    assert first != other
    assert all(abs(value) < 6 * SIGMA for value in first.values())


def test_randomize_draws_with_the_stated_sigma():
    devices = "\n".join(f"NU{k} d g s b nmos_slvt l=20n nfin=1" for k in range(4000))
    text = (f".subckt bias a\n.ends\n.subckt cp a\n{devices}\n.ends\n.subckt cpamp a\n.ends\n"
            ".subckt calref a\n.ends\n")
    values = np.array(list(offsets(randomize(text, 3)[0]).values()))
    assert values.std() == pytest.approx(SIGMA, rel=0.05)
    assert abs(values.mean()) < SIGMA / 10


def test_randomize_fails_on_a_missing_cell_or_a_second_offset():
    with pytest.raises(BenchError):
        randomize(NETLIST.replace(".subckt cpamp", ".subckt amp"), 1)
    with pytest.raises(BenchError):
        randomize(NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01"), 1)


# ------------------------------------------------------------ settling ---

NS  = 1e-9
TAU = 100 * NS


def exponential(start_volts, final_volts, delay=0.0, stop=3000 * NS):
    t = np.linspace(0, stop, 300001)
    v = final_volts + (start_volts - final_volts) * np.exp(-np.clip(t - delay, 0, None) / TAU)
    return t, v


def test_settling_known_answer():
    t, v = exponential(0.0, 0.4)
    assert settling_time(t, v, 0.0, t[-1]) == pytest.approx(TAU * np.log(400), rel=1e-3)


def test_settling_is_the_same_falling_and_rising():
    t, v = exponential(0.7, 0.3)
    assert settling_time(t, v, 0.0, t[-1]) == pytest.approx(TAU * np.log(400), rel=1e-3)


def test_settling_counts_from_the_start_given():
    t, v = exponential(0.0, 0.4, delay=500 * NS)
    assert settling_time(t, v, 500 * NS, t[-1]) == pytest.approx(TAU * np.log(400), rel=1e-3)


def test_settling_takes_the_last_exit_from_the_band():
    t = np.linspace(0, 3000 * NS, 300001)
    v = 0.4 - 0.4 * np.exp(-t / TAU) * np.cos(2 * np.pi * t / (400 * NS))
    first_entry = t[np.argmax(np.abs(v - 0.4) < 1e-3)]
    measured = settling_time(t, v, 0.0, t[-1])
    assert measured > 2 * first_entry
    assert np.all(np.abs(v[t > measured + 1 * NS] - 0.4) <= 1e-3)
    assert np.abs(np.interp(measured - 1 * NS, t, v) - 0.4) > 1e-3


def test_settling_band_scales_the_time():
    t, v = exponential(0.0, 0.4)
    assert settling_time(t, v, 0.0, t[-1], band=2e-3) == pytest.approx(TAU * np.log(200), rel=1e-3)


def test_settling_within_the_band_from_the_start_reads_zero():
    t = np.linspace(0, 100 * NS, 101)
    assert settling_time(t, np.full(t.size, 0.35), 0.0, t[-1]) == 0.0


def test_settling_worst_in_either_order():
    first = {"vss to vhi": 578.6 * NS, "vdd to vlo": 575.1 * NS}
    second = dict(reversed(list(first.items())))
    assert worst(first) == ("vss to vhi", 578.6 * NS)
    assert worst(second) == ("vss to vhi", 578.6 * NS)


@pytest.mark.parametrize("t, v, start, stop", [
    (np.linspace(0, 1e-6, 101), np.linspace(0, 0.4, 101), 0.0, 1e-6),
    (np.linspace(0, 1e-6, 101), np.full(101, np.nan), 0.0, 1e-6),
    (np.linspace(1e-6, 0, 101), np.full(101, 0.3), 0.0, 1e-6),
    (np.linspace(0, 1e-6, 101), np.full(100, 0.3), 0.0, 1e-6),
    (np.linspace(0, 1e-6, 101), np.full(101, 0.3), 0.0, 2e-6),
    (np.linspace(0, 1e-6, 101), np.full(101, 0.3), 5e-7, 5e-7),
    (["a", "b", "c"], [0.1, 0.2, 0.3], 0.0, 1e-6),
    ([], [], 0.0, 1e-6),
])
def test_settling_rejects_a_moving_or_garbled_wave(t, v, start, stop):
    with pytest.raises(MeasureError):
        settling_time(t, v, start, stop)


def test_settling_rejects_a_band_of_zero():
    t, v = exponential(0.0, 0.4)
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.0, t[-1], band=0.0)


def test_settle_deck_starts_at_the_rail_and_closes_onto_the_far_tap(tmp_path):
    low = pump.settle_deck("header.spice", "cells.spice", "vss", tmp_path, "low")
    high = pump.settle_deck("header.spice", "cells.spice", "vdd", tmp_path, "high")
    assert "vrail rail 0 0\n" in low and "vrail rail 0 {vdd}\n" in high
    # sel1 high is vhi, sel0 high is vlo
    assert re.search(r"vsel1 sel1 0 pwl\(0 \{1 \* vdd\}", low)
    assert re.search(r"vsel0 sel0 0 pwl\(0 \{1 \* vdd\}", high)
    assert re.search(r"vsel0 sel0 0 pwl\(0 \{0 \* vdd\}.* \{1 \* vdd\}\)", low)


def test_calref_settling_reads_each_window(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, analyses=None):
        rail = "vdd" if "from vdd" in deck else "vss"
        t = np.linspace(0, pump.SETTLE_START + 2 * pump.SETTLE_WINDOW, 20001)
        middle = pump.SETTLE_START + pump.SETTLE_WINDOW
        first, second = (0.3, 0.4) if rail == "vdd" else (0.4, 0.3)
        tau = 50 * NS if rail == "vdd" else 100 * NS
        v = np.where(t < middle,
                     first + ((0.7 if rail == "vdd" else 0.0) - first)
                     * np.exp(-np.clip(t - pump.SETTLE_START, 0, None) / tau),
                     second + (first - second) * np.exp(-np.clip(t - middle, 0, None) / (tau / 2)))
        np.savetxt(Path(folder) / f"{name}.dat", np.column_stack([t, v]))
        return ""

    monkeypatch.setattr(pump.spicerun, "run", fake_run)
    times = pump.calref_settling(tmp_path, "header.spice", "cells.spice")
    assert times["vss to vhi"] == pytest.approx(100 * NS * np.log(400), rel=2e-3)
    assert times["vdd to vlo"] == pytest.approx(50 * NS * np.log(400), rel=2e-3)
    assert times["vhi to vlo"] == pytest.approx(50 * NS * np.log(100), rel=2e-3)
    assert times["vlo to vhi"] == pytest.approx(25 * NS * np.log(100), rel=2e-3)


def test_calref_settling_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spicerun, "run", lambda *args, **kwargs: "")
    with pytest.raises(MeasureError):
        pump.calref_settling(tmp_path, "header.spice", "cells.spice")
