# ----------------------------------------------------------------------------
# test_supply.py   Tone fits, spur, pushing and jitter of the supply bench
# ----------------------------------------------------------------------------

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import supply                                         # noqa: E402
from supply import BenchError                         # noqa: E402

TONE = supply.TONE_HZ
CARRIER = 7.0e9


def ragged_time(stop, step=1e-12, seed=3):
    """A time axis with a varying step, as a transient writes it."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def modulated_edges(beta, phase, periods=4, carrier=CARRIER, start=0.0):
    """Rising edges of a ring whose phase is 2 pi f0 t + beta sin(w t + phase)."""
    omega = 2 * math.pi * TONE
    count = np.arange(int(periods * carrier / TONE))
    edges = start + count / carrier
    for _ in range(30):
        error = 2 * math.pi * carrier * edges + beta * np.sin(omega * edges + phase) - 2 * math.pi * count \
            - 2 * math.pi * carrier * start
        slope = 2 * math.pi * carrier + beta * omega * np.cos(omega * edges + phase)
        edges = edges - error / slope
    return edges


# ------------------------------------------------------------ lock-in ---

@pytest.mark.parametrize("phase", [0.6, -0.6, 2.5])
def test_lock_in_gives_amplitude_and_phase(phase):
    stop = 4 / TONE
    time = ragged_time(stop)
    value = 0.7 + 2e-3 * np.cos(2 * math.pi * TONE * time + phase) + 5e4 * time * 1e-3
    amplitude, found = supply.lock_in(time, value, TONE, 0.0, time[-1] - (time[-1] % (1 / TONE)))
    assert amplitude == pytest.approx(2e-3, rel=2e-3)
    assert math.remainder(found - phase, 2 * math.pi) == pytest.approx(0, abs=5e-3)


def test_lock_in_refuses_a_part_period():
    time = ragged_time(4 / TONE)
    value = np.cos(2 * math.pi * TONE * time)
    with pytest.raises(BenchError, match="whole number"):
        supply.lock_in(time, value, TONE, 0.0, 2.5 / TONE)


def test_lock_in_refuses_nan_and_a_window_outside():
    time = ragged_time(4 / TONE)
    value = np.cos(2 * math.pi * TONE * time)
    with pytest.raises(BenchError, match="outside"):
        supply.lock_in(time, value, TONE, 1 / TONE, 5 / TONE)
    value[100] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        supply.lock_in(time, value, TONE, 0.0, 3 / TONE)


# ------------------------------------------------------ phase from edges ---

@pytest.mark.parametrize("beta, phase", [(0.02, 0.8), (0.02, -0.8), (2e-3, 3.0)])
def test_phase_modulation_from_edges(beta, phase):
    edges = modulated_edges(beta, phase, start=1.3e-9)
    found, found_phase, carrier = supply.phase_modulation(edges, TONE)
    assert found == pytest.approx(beta, rel=5e-3)
    assert math.remainder(found_phase - phase, 2 * math.pi) == pytest.approx(0, abs=0.01)
    assert carrier == pytest.approx(CARRIER, rel=1e-6)


def test_phase_modulation_of_a_clean_ring_is_zero():
    found, _, _ = supply.phase_modulation(np.arange(112) / CARRIER, TONE)
    assert found < 1e-9


def test_phase_modulation_refuses_few_or_disordered_edges():
    with pytest.raises(BenchError):
        supply.phase_modulation(np.arange(10) / CARRIER, TONE)
    edges = modulated_edges(0.02, 0.0)
    edges[40], edges[41] = edges[41], edges[40]
    with pytest.raises(BenchError, match="increasing"):
        supply.phase_modulation(edges, TONE)
    with pytest.raises(BenchError, match="modulation periods"):
        supply.phase_modulation(np.arange(20) / CARRIER, TONE)


# ----------------------------------------------------------- spur ---

def test_spur_of_a_known_beta():
    assert supply.spur_dbc(0.02, 1e-3) == pytest.approx(-40.0, abs=1e-9)
    assert supply.spur_dbc(0.02, 2e-3) == pytest.approx(-40.0 - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("beta, tone", [(0.0, 1e-3), (0.02, 0.0), (float("nan"), 1e-3), (None, 1e-3)])
def test_spur_refuses_empty_input(beta, tone):
    with pytest.raises(BenchError):
        supply.spur_dbc(beta, tone)


# -------------------------------------------------------- pushing ---

def tone_run(die, beta, vddr, common=0j, common_die=0j):
    """A tone run's fitted phasors: a part that scales with the tone plus a
    part that every run carries."""
    parts = {"die": die + common_die, "beta": beta + common, "vddr": 0.01 * vddr + common}
    return {"die_tone": abs(parts["die"]), "die_phase": cmath.phase(parts["die"]),
            "beta": abs(parts["beta"]), "beta_phase": cmath.phase(parts["beta"]),
            "vddr_tone": abs(parts["vddr"]), "vddr_phase": cmath.phase(parts["vddr"])}


def test_tone_difference_drops_what_both_runs_carry():
    gain = 0.004 * cmath.exp(0.7j)
    first = tone_run(1e-3, gain * 1e-3, 1e-3, common=3e-3 * cmath.exp(2j))
    second = tone_run(2e-3, gain * 2e-3, 2e-3, common=3e-3 * cmath.exp(2j))
    beta_per_volt, vddr_per_volt = supply.tone_difference(first, second)
    assert beta_per_volt == pytest.approx(abs(gain), rel=1e-9)
    assert vddr_per_volt == pytest.approx(0.01, rel=1e-9)
    assert supply.spur_dbc(beta_per_volt, 1.0) == pytest.approx(20 * math.log10(abs(gain) * 1e-3 / 2), abs=1e-9)


def test_tone_difference_in_either_order():
    first, second = tone_run(1e-3, 2e-6, 1e-3), tone_run(3e-3, 6e-6, 3e-3)
    assert supply.tone_difference(first, second)[0] == pytest.approx(2e-3, rel=1e-9)
    assert supply.tone_difference(second, first)[0] == pytest.approx(2e-3, rel=1e-9)


def test_tone_difference_refuses_equal_tones_and_garbage():
    with pytest.raises(BenchError):
        supply.tone_difference(tone_run(1e-3, 2e-6, 1e-3), tone_run(1e-3, 2e-6, 1e-3))
    broken = tone_run(2e-3, 4e-6, 2e-3)
    broken["beta"] = float("nan")
    with pytest.raises(BenchError):
        supply.tone_difference(tone_run(1e-3, 2e-6, 1e-3), broken)


def test_pushing_takes_the_steeper_side_with_its_sign():
    low, middle, high = (0.69, 7.0e9 - 20e6), (0.70, 7.0e9), (0.71, 7.0e9 - 30e6)
    assert supply.pushing(low, middle, high) == pytest.approx(-3e9, rel=1e-9)
    low, high = (0.69, 7.0e9 - 20e6), (0.71, 7.0e9 + 10e6)
    assert supply.pushing(low, middle, high) == pytest.approx(2e9, rel=1e-9)


def test_pushing_refuses_points_out_of_order():
    with pytest.raises(BenchError, match="apart"):
        supply.pushing((0.71, 7.0e9), (0.70, 7.0e9), (0.69, 7.0e9))
    with pytest.raises(BenchError, match="credible"):
        supply.pushing((0.69, 0.0), (0.70, 7.0e9), (0.71, 7.0e9))


# ---------------------------------------------------------- jitter ---

def test_loop_highpass_at_its_crossover():
    damping = supply.LOOP_DAMPING
    natural = supply.LOOP_BANDWIDTH_HZ / math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.atan(2 * damping * supply.LOOP_BANDWIDTH_HZ / natural)
    # |1 - H| = 1 / |1 + G| with |G| = 1 at the crossover
    assert supply.loop_highpass(supply.LOOP_BANDWIDTH_HZ) == pytest.approx(1 / (2 - 2 * math.cos(margin)))
    assert supply.loop_highpass(1e11) == pytest.approx(1, rel=1e-4)
    assert supply.loop_highpass(1e3) == pytest.approx((1e3 / natural) ** 4, rel=1e-3)


def test_jitter_of_a_flat_gain_without_the_loop():
    gain, density = 1e9, 100e-9
    frequency = np.geomspace(1e3, 1e10, 141)
    found = supply.supply_jitter(frequency, np.full(141, gain), density, CARRIER, loop=False)
    variance = gain ** 2 * density ** 2 * (1 / 1e4 - 1 / 1e8)
    assert found == pytest.approx(math.sqrt(variance) / (2 * math.pi * CARRIER), rel=2e-3)


def test_jitter_below_the_loop_rises_as_f_cubed():
    gain, density, band = 1e9, 100e-9, (1e4, 1e5)
    damping = supply.LOOP_DAMPING
    natural = supply.LOOP_BANDWIDTH_HZ / math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    frequency = np.geomspace(1e3, 1e10, 141)
    found = supply.supply_jitter(frequency, np.full(141, gain), density, CARRIER, band=band)
    variance = gain ** 2 * density ** 2 * (band[1] ** 3 - band[0] ** 3) / (3 * natural ** 4)
    assert found == pytest.approx(math.sqrt(variance) / (2 * math.pi * CARRIER), rel=1e-2)


def test_jitter_follows_the_gain_shape():
    frequency = np.geomspace(1e3, 1e10, 141)
    flat = supply.supply_jitter(frequency, np.full(141, 1e9), 1e-7, CARRIER)
    halved = supply.supply_jitter(frequency, np.full(141, 0.5e9), 1e-7, CARRIER)
    assert halved == pytest.approx(flat / 2, rel=1e-9)


def test_jitter_refuses_a_short_or_garbled_gain():
    frequency = np.geomspace(1e5, 1e10, 101)
    with pytest.raises(BenchError, match="covers"):
        supply.supply_jitter(frequency, np.ones(101), 1e-7, CARRIER)
    frequency = np.geomspace(1e3, 1e10, 101)
    gain = np.ones(101)
    gain[50] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        supply.supply_jitter(frequency, gain, 1e-7, CARRIER)
    with pytest.raises(BenchError, match="length"):
        supply.supply_jitter(frequency, np.ones(100), 1e-7, CARRIER)


# ------------------------------------------------------ ring points ---

DC_STOP = supply.SETTLE_S + supply.DC_WINDOW_S


def write_ring(path, beta=0.0, phase=0.0, die_tone=0.0, stop=None, swing=0.25, rows=None, slope=0.0):
    """wrdata of a ring on vddr 0.566 V with a tone on the die, its buffer,
    and the deck's three supply currents."""
    stop = stop or supply.SETTLE_S + supply.TONE_PERIODS / TONE
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    omega = 2 * math.pi * TONE
    angle = 2 * math.pi * CARRIER * time + beta * np.sin(omega * time + phase)
    ring = 0.283 - swing * np.cos(angle)
    out = 0.7 * np.clip(0.5 - 3 * np.cos(angle), 0, 1)
    columns = [ring, out, 0.7 + die_tone * np.cos(omega * time), 0.566 + slope * time,
               np.full_like(time, 1.0e-3), np.full_like(time, 0.7e-3), np.full_like(time, 0.2e-3)]
    header = " ".join(f"time {name}" for name in supply.RING_VECTORS)
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data[:rows], header=header, comments="")
    return path


def test_ring_point_frequency_and_powers(tmp_path):
    point = supply.ring_point(write_ring(tmp_path / "ring.txt", stop=DC_STOP), supply.SETTLE_S, False)
    assert point["frequency"] == pytest.approx(CARRIER, rel=1e-5)
    assert point["power"] == pytest.approx(0.7e-3, rel=1e-6)
    assert point["ring_power"] == pytest.approx(0.566 * 0.7e-3, rel=1e-6)
    assert point["regulator_power"] == pytest.approx(0.7 * 0.8e-3 - 0.566 * 0.7e-3, rel=1e-6)


def test_ring_point_tone_gives_the_spur(tmp_path):
    beta, die = 0.02, 3.8e-3
    point = supply.ring_point(write_ring(tmp_path / "ring.txt", beta, 0.4, die), supply.SETTLE_S, tone=True)
    assert point["die_tone"] == pytest.approx(die, rel=2e-3)
    assert point["beta"] == pytest.approx(beta, rel=1e-2)
    expected = 20 * math.log10(beta * 1e-3 / die / 2)
    assert supply.spur_dbc(point["beta"], point["die_tone"]) == pytest.approx(expected, abs=0.1)


def test_ring_point_refuses_missing_cut_or_dead_data(tmp_path):
    with pytest.raises(BenchError):
        supply.ring_point(tmp_path / "absent.txt", supply.SETTLE_S, tone=False)
    path = write_ring(tmp_path / "cut.txt", stop=DC_STOP, rows=4000)
    with pytest.raises(BenchError, match="before its window"):
        supply.ring_point(path, supply.SETTLE_S, tone=False)
    path = write_ring(tmp_path / "dead.txt", stop=DC_STOP, swing=0.01)
    with pytest.raises(BenchError, match="not oscillating"):
        supply.ring_point(path, supply.SETTLE_S, tone=False)
    text = (tmp_path / "dead.txt").read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0]
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match="columns"):
        supply.ring_point(tmp_path / "garbled.txt", supply.SETTLE_S, tone=False)


def test_ring_point_refuses_an_unsettled_vddr(tmp_path):
    # 0.2 mV over the 4 ns window, half of it between the window's halves
    path = write_ring(tmp_path / "ring.txt", stop=DC_STOP, slope=0.2e-3 / 4e-9)
    assert supply.ring_point(path, supply.SETTLE_S, False, drift_limit=0.2e-3)["vddr"] > 0.566
    with pytest.raises(BenchError, match="not settled"):
        supply.ring_point(path, supply.SETTLE_S, False, drift_limit=0.05e-3)


def test_forced_points_need_every_run(tmp_path):
    with pytest.raises(BenchError):
        supply.forced_points(tmp_path, 2)


def test_ac_columns_must_agree(tmp_path):
    path = tmp_path / "supply_ac.txt"
    frequency = np.geomspace(1e3, 1e10, 5)
    np.savetxt(path, np.column_stack([frequency, np.ones(5), frequency * 1.01, np.zeros(5)]),
               header="frequency gain_re frequency gain_im", comments="")
    with pytest.raises(BenchError, match="different"):
        supply.read_ac(path)
    np.savetxt(path, np.column_stack([frequency, 0.6 * np.ones(5), frequency, 0.8 * np.ones(5)]),
               header="frequency gain_re frequency gain_im", comments="")
    assert supply.read_ac(path)[1] == pytest.approx(np.ones(5))


# --------------------------------------------------------- report ---

def test_report_refuses_a_missing_or_nan_figure():
    values = {name: 1.0 for name in supply.PRINTED}
    assert len(supply.report(values)) == len(supply.PRINTED)
    values["spur_dbc"] = float("nan")
    with pytest.raises(BenchError, match="spur_dbc"):
        supply.report(values)
    del values["spur_dbc"]
    with pytest.raises(BenchError, match="spur_dbc"):
        supply.report(values)


# ------------------------------------------------------------- regulator ---

REGULATOR_LOG = """ringreg_vrref = 3.45e-01
ringreg_vddr = 5.672e-01
ringreg_iq = 7.89e-05
ringreg_ugf          =  1.2e+07
ringreg_ph_ugf       =  -1.144e+02
ringreg_pm = 65.6
ringreg_psrr_dc      =  3.55e+01
ringreg_psrr_250m    =  2.91e+01
ringreg_psrr_min     =  2.2e+01
ringref_psrr_dc      =  4.0e+01
ringreg_final        =  5.672e-01 from=  3.5e-06 to=  4.0e-06
ringreg_t_out        =  8.0e-07
ringreg_peak         =  5.74e-01 at=  9.0e-07
ringreg_settle = -2e-07
"""


def test_regulator_values_read_every_figure():
    values = supply.regulator_values(REGULATOR_LOG)
    assert values["ringreg_pm"] == pytest.approx(65.6)
    assert values["ringreg_psrr_min"] == pytest.approx(22.0)
    assert values["ringreg_settle"] == pytest.approx(-2e-7)
    assert values["ringreg_peak"] == pytest.approx(0.574)


@pytest.mark.parametrize("broken", [
    REGULATOR_LOG.replace("ringreg_pm = 65.6\n", ""),
    REGULATOR_LOG.replace("ringreg_pm = 65.6", "ringreg_pm = nan"),
    REGULATOR_LOG.replace("ringreg_pm = 65.6", "ringreg_pm = deg"),
    REGULATOR_LOG + "ringreg_pm = 12.0\n",
])
def test_regulator_values_refuse_a_missing_garbled_or_doubled_figure(broken):
    with pytest.raises(BenchError):
        supply.regulator_values(broken)
