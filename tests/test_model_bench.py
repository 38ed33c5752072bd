# ----------------------------------------------------------------------------
# test_model_bench.py   Known-answer tests of the model bench measurements
# ----------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HEADER = ".include models.pm\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n"
LF = """.subckt lf vdd vss vctrl vcal cal_en cal_enb
R1 vctrl zero {7.0k * rscale}
C1 zero vss {10p * cscale}
C2 vctrl vss {0.5p * cscale}
N1 vctrl cal_en vcal vss nmos_lvt l=20n nfin=32
CW1 zero 0 {cwire}
.ends
"""


# ---------------------------------------------------------------- filter ---

def test_filter_values_apply_the_scales():
    r, c1, c2 = bench.filter_values(LF, HEADER)
    assert r == pytest.approx(8.4e3)
    assert c1 == pytest.approx(12e-12)
    assert c2 == pytest.approx(0.6e-12)


def test_filter_values_follow_the_sheet():
    r, c1, c2 = bench.filter_values(LF.replace("{10p * cscale}", "{1p * cscale}"), HEADER)
    assert c1 == pytest.approx(1.2e-12)
    assert c2 == pytest.approx(0.6e-12)


def test_filter_values_tell_c1_from_c2():
    swapped = LF.replace("C1 zero vss", "C1 vss zero").replace("C2 vctrl vss", "C2 vss vctrl")
    assert bench.filter_values(swapped, HEADER)[1:] == pytest.approx((12e-12, 0.6e-12))


def test_filter_values_leave_out_the_parasitics():
    loaded = LF.replace(".ends", "CFIN1 vctrl vss {32*cfin_sd}\nCFIN2 cal_en zero {32*cfin_gc}\n.ends")
    assert bench.filter_values(loaded, HEADER) == pytest.approx((8.4e3, 12e-12, 0.6e-12))


def test_filter_values_fail_on_missing_input():
    with pytest.raises(bench.BenchError):
        bench.filter_values(LF.replace(".subckt lf", ".subckt other"), HEADER)
    with pytest.raises(bench.BenchError):
        bench.filter_values(LF, ".include models.pm\n")
    with pytest.raises(bench.BenchError):
        bench.filter_values(LF.replace("{7.0k * rscale}", "{7.0k * unknown}"), HEADER)


@pytest.mark.parametrize("text, value", [("10p", 1e-11), ("{2.5meg}", 2.5e6), ("{3m*2}", 6e-3), ("1e-12", 1e-12)])
def test_spice_values(text, value):
    assert bench.spice_value(text, {}) == pytest.approx(value)


# ------------------------------------------------------------------ ring ---

def test_bank_fit_returns_a_hyperbolic_bank():
    grid = len(bench.GRID)
    rows = {band: np.full(grid, 1 / (1e-10 + 2e-12 * band)) for band in (0, 20, 27, 40, 63)}
    table, error = bench.bank_fit(rows)
    assert error < 1e-9
    assert table[33, 0] == pytest.approx(1 / (1e-10 + 66e-12))


def test_curve_fit_extends_straight():
    curve = [(0.2, 6.0e9), (0.3, 6.3e9), (0.4, 6.6e9), (0.5, 6.9e9)]
    row = bench.curve_fit(curve)
    assert row[bench.GRID.index(0.35)] == pytest.approx(6.45e9)
    assert row[0] == pytest.approx(5.4e9)
    with pytest.raises(bench.BenchError):
        bench.curve_fit(curve[::-1])


# ------------------------------------------------------------------- ISF ---

def kicked_edges(shape, period=140e-12, charge=bench.KICK_CHARGE):
    """Edges of an ideal ring whose phase advances by shape(x) q at each kick."""
    kicks = [(bench.PRELUDE + 0.37 + k * (bench.SPACING + 1 / bench.KICKS)) * period for k in range(bench.KICKS)]
    edges, t, shift = [], 0.0, 0.0
    for n in range(int(kicks[-1] / period) + 4):
        edge = n * period - shift
        for start in kicks:
            if t < start < edge:
                x = (start - (edge - period)) / period % 1.0
                shift += shape(x) * charge * period / (2 * np.pi)
                edge = n * period - shift
        edges.append(edge)
        t = edge
    return kicks, np.array(edges), period


def test_isf_solve_recovers_a_known_sensitivity():
    def shape(x):
        return 1e13 * math.cos(2 * math.pi * x)

    kicks, edges, period = kicked_edges(shape)
    phases, advance, fitted = bench.isf_solve(kicks, edges, period)
    assert fitted == pytest.approx(period, rel=1e-9)
    for x, a in zip(phases, advance):
        assert a == pytest.approx(shape(x) * bench.KICK_CHARGE, abs=2e-3 * 1e13 * bench.KICK_CHARGE)


def test_isf_solve_sign():
    kicks, edges, period = kicked_edges(lambda x: 5e12)
    _, advance, _ = bench.isf_solve(kicks, edges, period)
    assert np.all(advance > 0)


def test_ring_phase_noise_of_white_sources():
    phases = np.arange(bench.KICKS) / bench.KICKS
    advance = np.full(bench.KICKS, 2e12 * bench.KICK_CHARGE)
    spectra = np.full((bench.BIAS_POINTS, 1, len(bench.NOISE_FREQ)), 1e-22)
    psd, white, _, white_psd, flicker_psd = bench.ring_phase_noise(
        phases, advance, np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS, spectra)
    assert white == pytest.approx(3 * 4e24 * 1e-22)
    assert psd[0] == pytest.approx(white / (2 * np.pi * bench.NOISE_FREQ[0]) ** 2)
    assert white_psd == pytest.approx(psd) and not flicker_psd.any()


def test_ring_phase_noise_upconverts_flicker_by_the_mean_isf():
    phases = np.arange(bench.KICKS) / bench.KICKS
    advance = np.cos(2 * np.pi * phases) * 1e12 * bench.KICK_CHARGE
    bias = np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    flicker = 1e-18 / bench.NOISE_FREQ
    spectra = np.tile(flicker, (bench.BIAS_POINTS, 1, 1))
    psd, _, _, _, _ = bench.ring_phase_noise(phases, advance, bias, spectra)
    assert psd[0] < 1e-6 * 3 * (1e12) ** 2 * flicker[0] / (2 * np.pi * bench.NOISE_FREQ[0]) ** 2
    advance = np.full(bench.KICKS, 1e12 * bench.KICK_CHARGE)
    psd, _, _, _, _ = bench.ring_phase_noise(phases, advance, bias, spectra)
    expected = 3 * 1e24 * (flicker[0] - flicker[-1]) / (2 * np.pi * bench.NOISE_FREQ[0]) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-6)


def opposed_devices(first, second):
    """Two devices of flicker density first and second squared, the first
    noisy only where the ISF (a cosine) is positive and the second only
    where it is negative."""
    phases = np.arange(bench.KICKS) / bench.KICKS
    advance = np.cos(2 * np.pi * phases) * 1e12 * bench.KICK_CHARGE
    bias = np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    positive = np.cos(2 * np.pi * bias) > 1e-9
    negative = np.cos(2 * np.pi * bias) < -1e-9
    flicker = 1e-18 / bench.NOISE_FREQ - 1e-18 / bench.NOISE_FREQ[-1]
    spectra = np.zeros((bench.BIAS_POINTS, 2, len(bench.NOISE_FREQ)))
    spectra[positive, 0] = first ** 2 * flicker
    spectra[negative, 1] = second ** 2 * flicker
    h = np.interp(bias, np.concatenate([phases - 1, phases, phases + 1]), np.tile(np.cos(2 * np.pi * phases), 3))
    mean_h = np.mean(np.where(positive, h, 0.0))
    one = 3 * (1e12 * mean_h) ** 2 * flicker / (2 * np.pi * bench.NOISE_FREQ) ** 2
    return phases, advance, bias, spectra, one


def test_ring_flicker_of_opposed_devices_adds_in_power():
    phases, advance, bias, spectra, one = opposed_devices(1.0, 1.0)
    psd, _, _, _, flicker_psd = bench.ring_phase_noise(phases, advance, bias, spectra)
    assert psd[0] == pytest.approx(2 * one[0], rel=1e-6)
    assert flicker_psd[0] == pytest.approx(2 * one[0], rel=1e-6)
    assert 10 * np.log10(psd[0] / one[0]) == pytest.approx(3.01, abs=0.01)

    # Summed as one source, the two halves would cancel.
    merged = spectra.sum(axis=1, keepdims=True)
    psd, _, _, _, _ = bench.ring_phase_noise(phases, advance, bias, merged)
    assert psd[0] < 1e-6 * one[0]


def test_ring_flicker_of_unequal_devices_in_both_orders():
    phases, advance, bias, spectra, one = opposed_devices(1.0, 3.0)
    forward, _, _, _, _ = bench.ring_phase_noise(phases, advance, bias, spectra)
    backward, _, _, _, _ = bench.ring_phase_noise(phases, advance, bias, spectra[:, ::-1])
    assert forward[0] == pytest.approx(10 * one[0], rel=1e-6)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_ring_phase_noise_refuses_spectra_without_devices():
    phases = np.arange(bench.KICKS) / bench.KICKS
    advance = np.full(bench.KICKS, bench.KICK_CHARGE)
    bias = np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    with pytest.raises(bench.BenchError):
        bench.ring_phase_noise(phases, advance, bias, np.ones((bench.BIAS_POINTS, len(bench.NOISE_FREQ))))


def test_noise_spectrum_fails_on_garbled_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.noise_spectrum(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("1e3 2e-12 5\n")
    with pytest.raises(bench.BenchError):
        bench.noise_spectrum(tmp_path / "bad.txt")


STAGE = """.subckt osc_stage vdd vss in out vctrl band0 band1 band2 band3 band4 band5
NPUP out in vdd vdd pmos_rvt l=40n nfin=96
NNFAST out in vss vss nmos_rvt l=40n nfin=56
RDEGEN nd vss {670 * rscale}
CUNIT1 out x1 {1.8f * cscale}
CWNS ns 0 {cwire}
.ends
"""


def stage_file(path, parts, names=None, total=None):
    """A wrdata file of the stage noise with density parts at every frequency."""
    names = names or [bench.device_vector(name) for name in ("npup", "nnfast", "rdegen")]
    freqs = np.logspace(3, 10, 15)
    rows = [" frequency onoise_spectrum " + " ".join(names)]
    for f in freqs:
        density = [p * (1 + 1e6 / f) for p in parts]
        whole = total if total is not None else np.sqrt(sum(d ** 2 for d in density))
        rows.append(" ".join(f"{v:.8e}" for v in (f, whole, *density)))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_stage_devices_lists_noisy_elements():
    assert bench.stage_devices(STAGE) == ["npup", "nnfast", "rdegen"]
    assert bench.device_vector("npup") == "onoise_n.xstage.npup"
    with pytest.raises(bench.BenchError):
        bench.stage_devices(STAGE.replace("osc_stage", "other"))


def test_device_spectra_known_parts(tmp_path):
    path = stage_file(tmp_path / "stage.txt", [3e-12, 4e-12, 1e-13])
    power = bench.device_spectra(path, ["npup", "nnfast", "rdegen"])
    assert power.shape == (3, len(bench.NOISE_FREQ))
    top = np.argmin(abs(bench.NOISE_FREQ - 1e10))
    assert power[0, top] == pytest.approx(9e-24, rel=1e-3)
    assert power[1, top] == pytest.approx(16e-24, rel=1e-3)
    at = np.argmin(abs(bench.NOISE_FREQ - 1e6))
    assert power[1, at] == pytest.approx(4 * 16e-24, rel=1e-3)


def test_device_spectra_fails_on_missing_or_garbled_input(tmp_path):
    devices = ["npup", "nnfast", "rdegen"]
    with pytest.raises(bench.BenchError):
        bench.device_spectra(tmp_path / "absent.txt", devices)
    short = [bench.device_vector(name) for name in devices[:2]]
    with pytest.raises(bench.BenchError):
        bench.device_spectra(stage_file(tmp_path / "short.txt", [3e-12, 4e-12], names=short), devices)
    with pytest.raises(bench.BenchError):
        bench.device_spectra(stage_file(tmp_path / "lost.txt", [3e-12, 4e-12, 1e-13], total=6e-12), devices)
    path = stage_file(tmp_path / "nan.txt", [3e-12, 4e-12, 1e-13])
    lines = path.read_text().splitlines()
    for value in ("nan", "x4"):
        fields = lines[5].split()
        fields[3] = value
        path.write_text("\n".join(lines[:5] + [" ".join(fields)] + lines[6:]) + "\n")
        with pytest.raises(bench.BenchError):
            bench.device_spectra(path, devices)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(bench.BenchError):
        bench.device_spectra(path, devices)


# ------------------------------------------------------------------ pump ---

def sweep(current):
    return [[0.2 + 0.05 * k, current, 0, 0, 0, 0] for k in range(7)]


def test_pump_table_measured_and_filled():
    sweeps = {(8, "up"): sweep(50e-6), (8, "dn"): sweep(-49e-6),
              (16, "up"): sweep(100e-6), (16, "dn"): sweep(-98e-6)}
    up, dn, measured = bench.pump_table(sweeps, 0.35)
    assert up[8] == pytest.approx(50e-6) and dn[16] == pytest.approx(98e-6)
    assert up[12] == pytest.approx(75e-6)
    assert measured[16] == pytest.approx((100e-6, 98e-6))


def test_pump_table_rejects_a_reversed_sign():
    sweeps = {(8, "up"): sweep(-50e-6), (8, "dn"): sweep(-49e-6)}
    with pytest.raises(bench.BenchError):
        bench.pump_table(sweeps, 0.35)


# ------------------------------------------------------------------ summary ---

def row(lock, bw, pm, jitter, vctrl):
    return {"lock_time": lock, "bw": bw, "pm": pm, "jitter": {"total": jitter}, "vctrl": vctrl}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_and_least_margin(order):
    rows = [row(1.2e-6, 7.6e6, 55.0, 2e-12, 0.31), row(1.5e-6, 12.1e6, 52.0, 1e-12, 0.45)]
    figures = bench.summary(dict(enumerate(rows[::order])))
    assert figures == pytest.approx({"lock_us": 1.5, "bw_mhz": 7.6, "pm_deg": 52.0,
                                     "jitter_ps": 2.0, "vctrl_v": 0.45})


def test_summary_without_lock_reads_the_run_length():
    figures = bench.summary({24: row(None, 10e6, 55, 1e-12, 0.35), 25: row(1.1e-6, 10e6, 55, 1e-12, 0.35)})
    assert figures["lock_us"] == pytest.approx(bench.LOCK_LIMIT * bench.TREF * 1e6)
    assert figures["lock_us"] > 2.0


# -------------------------------------------------------------- definitions ---

def loop_row(bw_3db, peaking, settling):
    return {"bw_3db": bw_3db, "peaking": peaking, "settling": settling}


@pytest.mark.parametrize("order", [1, -1])
def test_definitions_give_range_and_worst(order):
    rows = [loop_row(13.4e6, 1.9, 0.21e-6), loop_row(17.6e6, 1.2, 0.34e-6)]
    figures = bench.definitions(dict(enumerate(rows[::order])))
    assert figures == pytest.approx({"bw_3db_min_mhz": 13.4, "bw_3db_max_mhz": 17.6,
                                     "peaking_db": 1.9, "settling_us": 0.34})


def test_definitions_without_lock_read_the_run_length():
    figures = bench.definitions({24: loop_row(17e6, 1.5, None), 25: loop_row(17e6, 1.5, 0.2e-6)})
    assert figures["settling_us"] == pytest.approx(bench.LOCK_LIMIT * bench.TREF * 1e6)


def test_definitions_reject_a_garbled_row():
    with pytest.raises(ValueError):
        bench.definitions({24: loop_row(float("nan"), 1.5, 0.2e-6)})
    with pytest.raises(KeyError):
        bench.definitions({24: {"bw_3db": 17e6}})


# --------------------------------------------------------- regulator noise ---

def test_regulator_noise_is_frequency_modulation():
    gain, density = 2e9, np.full(len(bench.NOISE_FREQ), 1e-14)
    psd = bench.regulator_phase_noise(gain, density)
    at = np.searchsorted(bench.NOISE_FREQ, 1e6)
    assert psd[at] == pytest.approx(4e18 * 1e-14 / bench.NOISE_FREQ[at] ** 2, rel=1e-9)
    assert psd[at] / psd[at + 10] == pytest.approx(100, rel=1e-9)


def test_regulator_noise_follows_the_gain_squared():
    density = np.full(len(bench.NOISE_FREQ), 1e-14)
    ratio = bench.regulator_phase_noise(4e9, density) / bench.regulator_phase_noise(2e9, density)
    assert np.allclose(ratio, 4)


@pytest.mark.parametrize("density", [np.full(71, np.nan), np.full(71, -1e-14)])
def test_regulator_noise_refuses_a_garbled_density(density):
    with pytest.raises(bench.BenchError):
        bench.regulator_phase_noise(2e9, density)
