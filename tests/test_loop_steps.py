# ----------------------------------------------------------------------------
# test_loop_steps.py   Step responses of the settling deck
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop                                           # noqa: E402

VDD = 0.7
PS = 1e-12


def wave(edges, stop):
    """Clock rising at each edge in 10 ps and falling 1 ns later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 10 * PS, VDD), (edge + 1e-9, VDD), (edge + 1e-9 + 10 * PS, 0.0)]
    points.append((stop, 0.0))
    t, v = np.array(points).T
    return t, v


def settling_run(phase_error, frequency_error, frequency_step=True):
    """Reference edges with both steps, and fb edges that trail them by known errors."""
    edges = loop.step_edges(4e-9, 150, loop.STEP_AT, loop.STEP)
    edges = edges[edges < 500e-9]
    phase_first = int(np.argmax(edges >= loop.STEP_AT - loop.STEP))
    if frequency_step:
        edges = loop.frequency_step_edges(edges, loop.STEP_CYCLES + 2)
    frequency_first = edges.size - loop.STEP_CYCLES - 2
    fb = edges.copy()
    fb[phase_first:phase_first + loop.STEP_CYCLES] += phase_error
    if frequency_step:
        fb[frequency_first:frequency_first + loop.STEP_CYCLES] += frequency_error
    stop = edges[-1] + 2e-9
    return {"ref": wave(edges, stop), "fb": wave(fb, stop)}, edges, frequency_first


def responses():
    k = np.arange(loop.STEP_CYCLES)
    return 500 * PS * np.exp(-k / 10), 20 * PS * k * np.exp(-k / 8) - 3 * PS


def test_errors_after_each_step_are_written_and_read_back(tmp_path):
    phase, frequency = responses()
    data, edges, frequency_first = settling_run(phase, frequency)
    end = loop.write_steps(data, VDD, tmp_path)
    assert end == pytest.approx(edges[frequency_first - 1] + 5 * PS + loop.TREF / 2, abs=0.1 * PS)
    read_phase, read_frequency = loop.step_responses(tmp_path)
    assert read_phase == pytest.approx(phase, abs=0.01 * PS)
    assert read_frequency == pytest.approx(frequency, abs=0.01 * PS)


def test_late_fb_gives_positive_error(tmp_path):
    data, _, _ = settling_run(np.full(loop.STEP_CYCLES, 30 * PS), np.full(loop.STEP_CYCLES, -30 * PS))
    loop.write_steps(data, VDD, tmp_path)
    phase, frequency = loop.step_responses(tmp_path)
    assert np.all(phase > 29 * PS) and np.all(frequency < -29 * PS)


def test_run_without_frequency_step_fails(tmp_path):
    phase, _ = responses()
    data, _, _ = settling_run(phase, None, frequency_step=False)
    with pytest.raises(loop.BenchError):
        loop.write_steps(data, VDD, tmp_path)


@pytest.mark.parametrize("change", [
    lambda steps: steps.pop("frequency_step"),
    lambda steps: steps["phase_step"]["error_s"].pop(),
    lambda steps: steps["phase_step"]["error_s"].__setitem__(3, "late"),
    lambda steps: steps["frequency_step"]["error_s"].__setitem__(3, float("nan")),
])
def test_garbled_steps_file_fails(tmp_path, change):
    phase, frequency = responses()
    data, _, _ = settling_run(phase, frequency)
    loop.write_steps(data, VDD, tmp_path)
    path = tmp_path / "steps.json"
    steps = json.loads(path.read_text())
    change(steps)
    path.write_text(json.dumps(steps))
    with pytest.raises(loop.BenchError):
        loop.step_responses(tmp_path)


def test_missing_steps_file_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.step_responses(tmp_path)


# ------------------------------------------------------ filter capacitors ---

LF = """.subckt lf vdd vss vctrl vcal cal_en cal_enb
RZERO vctrl zero {7.0k * rscale}
CZERO zero vss {10p * cscale}
CPOLE vctrl vss {0.5p * cscale}
CW1 zero 0 {cwire}
* per-fin device load, written by tools/finload.py
CFIN1 cal_en vcal {64*cfin_gc}
CFIN11 vctrl vdd {32*cfin_sd}
.ends
"""


def test_filter_capacitors_leave_out_the_parasitics():
    assert loop.filter_capacitors(LF) == ["czero", "cpole"]


def test_filter_without_its_capacitors_fails():
    with pytest.raises(loop.BenchError):
        loop.filter_capacitors(LF.replace("CPOLE", "* CPOLE"))
