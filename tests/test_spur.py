# ----------------------------------------------------------------------------
# test_spur.py   Known-answer tests of the reference spur figures
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import cycle_charge  # noqa: E402
from pump import (FREF, PERIOD, RESET_WIDTH, NoLockedState, fundamental, repeat_error,  # noqa: E402
                  repeat_tolerance, ring_gain, spur_dbc, spur_deck, static_offset, worst)

UV = 1e-6
UA = 1e-6


def ripple(amplitude, frequency=FREF, cycles=6, phase=0.7, drift=0.0):
    """A control voltage near 0.35 V on an uneven time grid."""
    rng = np.random.default_rng(5)
    steps = rng.uniform(2e-12, 20e-12, size=int(cycles * PERIOD / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles * PERIOD]
    v = 0.35 + amplitude * np.sin(2 * np.pi * frequency * t + phase) + drift * t / PERIOD
    return t, v


# ------------------------------------------------------------ fundamental ---

def test_fundamental_known_answer_within_one_percent():
    assert fundamental(*ripple(300 * UV), PERIOD, 2) == pytest.approx(300 * UV, rel=0.01)


def test_fundamental_tells_half_the_amplitude():
    full = fundamental(*ripple(300 * UV), PERIOD, 2)
    half = fundamental(*ripple(150 * UV), PERIOD, 2)
    assert half / full == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("frequency", [2 * FREF, FREF / 2])
def test_fundamental_ignores_a_ripple_at_the_wrong_frequency(frequency):
    assert fundamental(*ripple(300 * UV, frequency), PERIOD, 2) < 3 * UV


def test_fundamental_takes_a_pulse_train_at_its_first_harmonic():
    # 45 ps pulses of 1 mV: a1 = 2 A sin(pi w / T) / pi
    t = np.arange(0, 3 * PERIOD + 0.5e-12, 1e-12)
    v = np.where((t % PERIOD) < RESET_WIDTH, 1e-3, 0.0)
    expected = 2e-3 * np.sin(np.pi * RESET_WIDTH / PERIOD) / np.pi
    assert fundamental(t, v, PERIOD, 2) == pytest.approx(expected, rel=0.02)


def test_fundamental_needs_whole_cycles():
    t, v = ripple(300 * UV, cycles=1.5)
    with pytest.raises(MeasureError):
        fundamental(t, v, PERIOD, 2)


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1e-9], [0.3]), (["x", "y"], [0.3, 0.3]),
                                  ([0.0, np.nan], [0.3, 0.3]), ([1e-9, 0.0], [0.3, 0.3])])
def test_fundamental_rejects_a_missing_or_garbled_record(t, v):
    with pytest.raises(MeasureError):
        fundamental(t, v, PERIOD, 1)


@pytest.mark.parametrize("period, cycles", [(0.0, 2), (-PERIOD, 2), (PERIOD, 0), (PERIOD, 1.5)])
def test_fundamental_rejects_a_bad_window(period, cycles):
    with pytest.raises(MeasureError):
        fundamental(*ripple(300 * UV), period, cycles)


# ------------------------------------------------------------ repeat ---

def test_repeat_error_of_a_steady_ripple_is_small():
    assert repeat_error(*ripple(300 * UV), PERIOD) < 2 * UV


def test_repeat_error_reads_the_drift_of_a_cycle():
    assert repeat_error(*ripple(300 * UV, drift=40 * UV), PERIOD) == pytest.approx(40 * UV, rel=0.05)


def test_repeat_error_needs_two_cycles():
    with pytest.raises(MeasureError):
        repeat_error(*ripple(300 * UV, cycles=1.8), PERIOD)


# ------------------------------------------------------------ gain, spur ---

def test_ring_gain_known_answer_in_either_order():
    assert ring_gain((0.32, 6.8e9), (0.38, 7.2e9)) == pytest.approx(6.667e9, rel=1e-3)
    assert ring_gain((0.38, 7.2e9), (0.32, 6.8e9)) == pytest.approx(6.667e9, rel=1e-3)


@pytest.mark.parametrize("low, high", [((0.32, 7.2e9), (0.38, 6.8e9)), ((0.35, 7e9), (0.35, 7.1e9)),
                                       ((0.32, np.nan), (0.38, 7e9)), ((0.32, 0.0), (0.38, 7e9)),
                                       ((0.32, "x"), (0.38, 7e9)), (None, (0.38, 7e9))])
def test_ring_gain_rejects_bad_points(low, high):
    with pytest.raises(MeasureError):
        ring_gain(low, high)


def test_spur_known_answer():
    # 5 GHz/V and 1 mV give a deviation of 5 MHz, beta = 0.02, beta / 2 = -40 dBc
    assert spur_dbc(1e-3, 5e9, FREF) == pytest.approx(-40.0, abs=1e-6)
    assert spur_dbc(2e-3, 5e9, FREF) - spur_dbc(1e-3, 5e9, FREF) == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(1e-3, 5e9, fref=125e6) == pytest.approx(-33.98, abs=0.01)


@pytest.mark.parametrize("ripple_volts, gain", [(0.0, 5e9), (-1e-3, 5e9), (1e-3, 0.0), (np.nan, 5e9),
                                                ("x", 5e9), (None, 5e9)])
def test_spur_rejects_a_missing_or_bad_input(ripple_volts, gain):
    with pytest.raises(MeasureError):
        spur_dbc(ripple_volts, gain, FREF)


def test_worst_spur_in_either_order():
    assert worst({(8, 0.2): -52.1, (16, 0.5): -44.3}) == ((16, 0.5), -44.3)
    assert worst({(16, 0.5): -44.3, (8, 0.2): -52.1}) == ((16, 0.5), -44.3)


# ------------------------------------------------------------ offset ---

def sweep_table(off, up=57 * UA, dn=57 * UA):
    vout = np.array([0.2, 0.35, 0.5])
    return {"up": {"vout": vout, "i(vvout)": np.full(3, up)},
            "dn": {"vout": vout, "i(vvout)": np.full(3, -dn)},
            "off": {"vout": vout, "i(vvout)": np.full(3, off)}}


def test_a_leak_into_the_filter_widens_dn():
    # 57 nA for 4 ns is 0.228 fC, 4 ps of 57 uA
    assert static_offset(sweep_table(57e-9), 0.5) == pytest.approx(-4e-12, rel=1e-6)
    assert static_offset(sweep_table(-57e-9), 0.5) == pytest.approx(4e-12, rel=1e-6)


def test_offset_takes_the_remaining_charge_and_the_mismatch():
    assert static_offset(sweep_table(0.0), 0.2, charge=0.57e-15) == pytest.approx(-10e-12)
    table = sweep_table(0.0, up=60 * UA, dn=57 * UA)
    assert static_offset(table, 0.35) == pytest.approx(-3 * UA * RESET_WIDTH / (57 * UA))


def test_offset_moves_by_the_charge_a_run_left():
    # 0.57 fC left over by a run at +2 ps: DN must now be 8 ps wider
    assert static_offset(sweep_table(0.0), 0.5, 0.57e-15, 2e-12) == pytest.approx(-8e-12)
    assert static_offset(sweep_table(0.0), 0.5, -0.57e-15, 2e-12) == pytest.approx(12e-12)


def test_repeat_tolerance_is_a_share_of_the_ripple_or_a_minus_70_dbc_floor():
    assert repeat_tolerance(10e-3, 5e9) == pytest.approx(0.5e-3)
    floor = repeat_tolerance(1e-6, 5e9)
    assert spur_dbc(floor, 5e9, FREF) == pytest.approx(-70.0)
    assert repeat_tolerance(1e-6, 2.5e9) == pytest.approx(2 * floor)
    with pytest.raises(MeasureError):
        repeat_tolerance(1e-6, 0.0)


def test_offset_fails_off_the_sweep_or_on_a_dead_pump():
    with pytest.raises(pump.BenchError):
        static_offset(sweep_table(0.0), 0.3)
    with pytest.raises(NoLockedState):
        static_offset(sweep_table(0.0, dn=0.0), 0.35)


def test_deck_widens_the_side_named_by_the_offset():
    def edges(deck, name):
        words = re.search(rf"(?m)^vcmd_{name} .*pulse\(([^)]*)\)", deck)[1].split()
        return float(words[2]), float(words[2]) + float(words[3]) + float(words[5])
    deck = spur_deck("h", "n", 8, 0.35, 5e-12, Path("/tmp"), "spur")
    up, dn = edges(deck, "up"), edges(deck, "dn")
    assert up[1] == pytest.approx(dn[1])
    assert dn[0] - up[0] == pytest.approx(5e-12)
    assert dn[1] - dn[0] == pytest.approx(RESET_WIDTH)
    assert edges(deck, "upb") == pytest.approx(up)
    deck = spur_deck("h", "n", 8, 0.35, -5e-12, Path("/tmp"), "spur")
    assert edges(deck, "up")[0] - edges(deck, "dn")[0] == pytest.approx(5e-12)


# ------------------------------------------------------------ iteration ---

def fake_runs(monkeypatch, charge_of, repeat=1 * UV, ripple_volts=300 * UV):
    """Stands in for the transient runs with a net charge as a function of the
    offset, and records the offset and length of each run."""
    calls = []

    def run(folder, header, netlist, code, vout, offset, stage, cycles):
        calls.append((offset, cycles))
        return ripple_volts, repeat, charge_of(offset)

    monkeypatch.setattr(pump, "locked_ripple", run)
    return calls


def test_spur_point_settles_a_linear_charge_in_two_runs(monkeypatch):
    # 0.6 fC more than the DC sweep knows, at 57 uA a second of offset
    calls = fake_runs(monkeypatch, lambda offset: 0.6e-15 + 57 * UA * offset)
    point = pump.spur_point(Path("/tmp"), "h", "n", sweep_table(0.0), 8, 0.35, 5e9)
    assert len(calls) == 2
    assert point["offset"] == pytest.approx(-0.6e-15 / (57 * UA))
    assert point["ripple"] == pytest.approx(300 * UV)


def test_spur_point_takes_a_secant_for_a_steeper_charge(monkeypatch):
    calls = fake_runs(monkeypatch, lambda offset: 2e-15 + 100 * UA * offset)
    point = pump.spur_point(Path("/tmp"), "h", "n", sweep_table(0.0), 8, 0.35, 5e9)
    assert len(calls) == 3
    assert point["offset"] == pytest.approx(-20e-12)


def test_spur_point_fails_when_the_charge_is_not_taken_out(monkeypatch):
    fake_runs(monkeypatch, lambda offset: 1e-15)
    with pytest.raises(NoLockedState, match="aC a cycle is left"):
        pump.spur_point(Path("/tmp"), "h", "n", sweep_table(0.0), 8, 0.35, 5e9)


def test_spur_point_fails_when_the_cycles_do_not_repeat(monkeypatch):
    calls = fake_runs(monkeypatch, lambda offset: 57 * UA * offset, repeat=50 * UV)
    with pytest.raises(NoLockedState, match="the last cycle moves"):
        pump.spur_point(Path("/tmp"), "h", "n", sweep_table(0.0), 8, 0.35, 5e9)
    assert [cycles for _, cycles in calls] == [pump.CYCLES] * 3 + [pump.LAST_CYCLES]


# ------------------------------------------------------------------ main ---

def bench_main(monkeypatch, tmp_path, spurs):
    """Output of the bench's main with its runs replaced by fixed tables."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(pump, "merged_cells", lambda netlist, folder: netlist)
    table = sweep_table(1e-9)
    for state in table.values():
        state["v(vbn)"] = state["v(vbp)"] = np.full(3, 0.3)
    monkeypatch.setattr(pump, "sweep", lambda folder, header, netlist, code: table)
    monkeypatch.setattr(pump, "spur_figures", spurs)
    pump.main()


def test_main_prints_the_worst_spur(monkeypatch, tmp_path, capsys):
    bench_main(monkeypatch, tmp_path, lambda *args: {(8, 0.2): -61.5, (16, 0.5): -47.25})
    out = capsys.readouterr().out
    assert "spur_dbc = -47.25" in out
    assert re.search(r"^mismatch_pct = ", out, re.M) and re.search(r"^leak_pct = ", out, re.M)


def test_main_keeps_the_dc_figures_without_a_locked_state(monkeypatch, tmp_path, capsys):
    def unlocked(*args):
        raise NoLockedState("code 16, vout 0.50 V: the last cycle moves 900.00 uV")
    bench_main(monkeypatch, tmp_path, unlocked)
    captured = capsys.readouterr()
    assert "spur_dbc" not in captured.out
    assert re.search(r"^mismatch_pct = ", captured.out, re.M)
    assert re.search(r"^leak_pct = ", captured.out, re.M)
    assert "no locked state" in captured.err


def test_main_stops_on_a_failed_simulation(monkeypatch, tmp_path):
    def crashed(*args):
        raise pump.spicerun.SpiceError("spur_16_50_first: timestep too small")
    with pytest.raises(pump.spicerun.SpiceError):
        bench_main(monkeypatch, tmp_path, crashed)


# ---------------------------------------------------------- cycle charge ---

def test_cycle_charge_of_a_known_current():
    # 1 mA for the first quarter of each 4 ns cycle is 1 pC a cycle
    t = np.arange(0, 3 * PERIOD + 0.5e-12, 1e-12)
    i = np.where((t % PERIOD) < PERIOD / 4, 1e-3, 0.0)
    assert cycle_charge(t, i, PERIOD, 2) == pytest.approx(1e-12, rel=0.01)
    assert cycle_charge(t, -i, PERIOD, 2) == pytest.approx(-1e-12, rel=0.01)


def test_cycle_charge_needs_the_cycles():
    t = np.linspace(0, 1.5 * PERIOD, 100)
    with pytest.raises(MeasureError):
        cycle_charge(t, np.ones_like(t), PERIOD, 2)
