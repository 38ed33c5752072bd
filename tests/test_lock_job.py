# ----------------------------------------------------------------------------
# test_lock_job.py   Main job: corner, kit and result line
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop                                           # noqa: E402
import spicerun                                       # noqa: E402

from test_loop_steps import PS, VDD, wave            # noqa: E402

KIT_FILES = [spicerun.OSDI_FILE, *spicerun.MODEL_FILES]


def make(*arguments, **environment):
    env = {**os.environ, **environment}
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, env=env, timeout=60)


def fake_kit(folder, files):
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    return folder


# -------------------------------------------------------------- corner ---

def test_unknown_corner_stops_before_any_run_folder():
    result = make("lock", "CORNER=nokit")
    assert result.returncode != 0
    assert "CORNER=nokit" in result.stderr and "tt ss ff" in result.stderr
    assert not (ROOT / "build" / "lock_nokit").exists()


def test_every_corner_of_the_limits_is_taken():
    for corner in ("tt", "ss", "ff"):
        result = make("-n", "lock", f"CORNER={corner}")
        assert result.returncode == 0, result.stderr
        assert f"--corner {corner} --out build/lock_{corner}" in result.stdout


def test_bench_refuses_an_unknown_corner(tmp_path):
    out = tmp_path / "lock_nokit"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--settling",
                             "--corner", "nokit", "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 2 and "nokit" in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------- kit ---

@pytest.mark.parametrize("root", ["/nonexistent", "empty", "osdi only"])
def test_make_stops_on_a_kit_without_asap7(tmp_path, root):
    if root == "osdi only":
        root = str(fake_kit(tmp_path, KIT_FILES[:1]))
    elif root == "empty":
        root = str(tmp_path)
    result = make("kit", PDK_ROOT=root)
    assert result.returncode != 0
    assert f"PDK_ROOT={root} lacks the asap7 model files" in result.stdout
    assert "7nm_TT.pm" in result.stdout


def test_make_takes_a_whole_kit(tmp_path):
    result = make("kit", PDK_ROOT=str(fake_kit(tmp_path, KIT_FILES)))
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("files", [[], KIT_FILES[:1], KIT_FILES[1:]])
def test_runner_stops_on_a_kit_without_asap7(tmp_path, monkeypatch, files):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, files)))
    with pytest.raises(spicerun.SpiceError, match="lacks the asap7 model files"):
        spicerun.osdi_path()


def test_runner_stops_on_a_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spicerun.SpiceError, match="PDK_ROOT=/nonexistent lacks"):
        spicerun.model_card("TT")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spicerun.SpiceError, match="PDK_ROOT is not set"):
        spicerun.osdi_path()


def test_runner_takes_a_whole_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, KIT_FILES)))
    assert spicerun.osdi_path() == tmp_path / spicerun.OSDI_FILE


# --------------------------------------------------------- first error ---

BAD_LINE = """
Circuit: * bad
Error on line 3 or its substitute:
  r1 a 0 nosuchparam
  unknown parameter (nosuchparam)
    Simulation interrupted due to error!

Error: incomplete or empty netlist
"""


def test_first_error_joins_the_lines_that_name_the_deck_line():
    assert spicerun.first_error(BAD_LINE) == ("first error: Error on line 3 or its substitute: "
                                              "r1 a 0 nosuchparam unknown parameter (nosuchparam) "
                                              "Simulation interrupted due to error!")


def test_first_error_reads_stderr_first():
    assert spicerun.first_error("Error: second\n", "Error: first\n") == "first error: Error: second"
    assert spicerun.first_error("no fault\n", "Error: first\n") == "first error: Error: first"


def test_first_error_without_an_error_line():
    assert spicerun.first_error("", "tran simulation(s) aborted\n") == \
        "first fault: tran simulation(s) aborted"
    assert spicerun.first_error("all well\n", "") == "no error line in the log"


def test_failing_deck_prints_its_first_error(tmp_path):
    deck = "* fails on purpose\nv1 a 0 0.7\nx1 a b nosub\n.tran 1p 10p\n.end\n"
    with pytest.raises(spicerun.SpiceError) as raised:
        spicerun.run(deck, tmp_path, "bad")
    message = str(raised.value)
    assert "ngspice exit" in message
    assert "first error: Error: unknown subckt: x1 a b nosub" in message
    assert str(tmp_path / "bad.log") in message


# --------------------------------------------------- output frequency ---

FB_PERIOD = 4e-9


def edges(period, count=60, start=10e-9, offset=0.0):
    return start + offset + period * np.arange(count)


def test_output_frequency_is_n_times_fb():
    ref = edges(FB_PERIOD)
    assert loop.output_frequency(ref, edges(FB_PERIOD, offset=3e-12)) == pytest.approx(7.0e9, rel=1e-9)
    slower = edges(FB_PERIOD * (1 + 50e-6), offset=3e-12)
    assert loop.output_frequency(ref, slower) == pytest.approx(7.0e9 / (1 + 50e-6), rel=1e-9)


def test_output_frequency_uses_the_last_cycles():
    ref = edges(FB_PERIOD, count=80)
    fb = ref.copy()
    fb[:40] += np.linspace(0, 1e-9, 40)
    assert loop.output_frequency(ref, fb) == pytest.approx(7.0e9, rel=1e-9)


@pytest.mark.parametrize("ref, fb", [
    (edges(FB_PERIOD, count=39), edges(FB_PERIOD, count=39)),
    (edges(FB_PERIOD), edges(FB_PERIOD)[:-3]),
    (edges(FB_PERIOD), np.array([])),
])
def test_output_frequency_fails_on_missing_edges(ref, fb):
    with pytest.raises((loop.BenchError, loop.measure.MeasureError)):
        loop.output_frequency(ref, fb)


# --------------------------------------------------------- result line ---

LIMITS = (10.0, 100.0)


def figures(settled, error, output=7.0e9):
    return {"settled_ps": settled, "freq_error_ppm": error, "output_hz": output}


def test_result_line_names_every_figure():
    line, locked = loop.result_line("tt", figures(0.83, 0.7, 7.000005e9), 18, 12, "w.txt", LIMITS)
    assert locked
    assert line == ("loop tt: locked, N = 28, output 7.000005 GHz, band 18, code 12, "
                    "settled phase error 0.83 ps, frequency error 0.70 ppm, waveforms w.txt")


@pytest.mark.parametrize("settled, error", [(12.0, 0.7), (0.83, 150.0), (150.0, 12.0)])
def test_result_line_not_locked_on_either_figure(settled, error):
    line, locked = loop.result_line("ss", figures(settled, error), 18, 12, "w.txt", LIMITS)
    assert not locked
    assert line.startswith("loop ss: not locked, ")


@pytest.mark.parametrize("values", [figures(float("nan"), 0.7), figures(0.83, 0.7, None),
                                    {"settled_ps": 0.83, "freq_error_ppm": 0.7}])
def test_result_line_fails_on_a_missing_figure(values):
    with pytest.raises(loop.BenchError):
        loop.result_line("tt", values, 18, 12, "w.txt", LIMITS)


def test_lock_limits_from_the_locked_file():
    assert loop.lock_limits() == (10.0, 100.0)


@pytest.mark.parametrize("text", [
    "",
    "[[spec]\nname = 'lock'\n",
    "[[spec]]\nname = 'lock'\nmax = 10.0\n",
    "[[spec]]\nname = 'lock'\nmax = 10.0\n[[spec]]\nname = 'lock_frequency'\nmin = 1.0\n",
])
def test_lock_limits_fail_on_a_missing_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.lock_limits(path)


# ----------------------------------------------------------- waveforms ---

def test_waveforms_have_a_header_and_one_time_column(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    data = {name: (t, t * scale) for name, scale in (("ref", 1), ("fb", 2), ("vctrl", 3), ("pfd_en", 4))}
    loop.write_waves(data, tmp_path / "waves.txt")
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    assert lines[0] == "time_s ref_v fb_v vctrl_v pfd_en_v"
    table = np.loadtxt(tmp_path / "waves.txt", skiprows=1)
    assert table.shape == (5, 5)
    assert np.allclose(table[:, 2], 2 * t) and np.allclose(table[:, 4], 4 * t)


def test_waveforms_fail_on_unequal_time_points(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    data = {name: (t, t) for name in ("ref", "fb", "vctrl")} | {"pfd_en": (t[:4], t[:4])}
    with pytest.raises(loop.BenchError):
        loop.write_waves(data, tmp_path / "waves.txt")


# ---------------------------------------------------------- short deck ---

def short_run(cycles):
    """Edges of the settling deck with cycles of the frequency step, fb 2 ps late."""
    edges = loop.step_edges(4e-9, 150, loop.STEP_AT, loop.STEP)
    edges = loop.frequency_step_edges(edges[edges < 500e-9], cycles)
    stop = edges[-1] + loop.TREF / 2
    return {"ref": wave(edges, stop), "fb": wave(edges + 2 * PS, stop)}, edges


def test_short_deck_keeps_the_settled_window(tmp_path):
    full, edges = short_run(loop.STEP_CYCLES + 2)
    short, _ = short_run(loop.SHORT_CYCLES)
    last = edges[-loop.STEP_CYCLES - 3] + 5 * PS      # vdd/2, half the 10 ps rise
    assert loop.settled_end(short, VDD) == pytest.approx(last + loop.TREF / 2, abs=0.1 * PS)
    assert loop.settled_end(short, VDD) == pytest.approx(loop.write_steps(full, VDD, tmp_path), abs=0.1 * PS)
    short_ref, _ = loop.settled_edges(short, VDD, loop.settled_end(short, VDD))
    full_ref, _ = loop.settled_edges(full, VDD, loop.settled_end(full, VDD))
    assert np.array_equal(short_ref, full_ref) and short_ref[-1] == pytest.approx(last, abs=0.1 * PS)


def test_short_deck_without_the_frequency_step_fails():
    data, _ = short_run(0)
    with pytest.raises(loop.BenchError):
        loop.settled_end(data, VDD)
