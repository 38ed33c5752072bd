# ----------------------------------------------------------------------------
# test_plots.py   Step times and output folder of the datasheet plots
# ----------------------------------------------------------------------------
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def steps_file(folder, phase, frequency):
    steps = {"phase_step": {"size": 5e-10, "ref_s": phase, "error_s": [0.0] * len(phase)},
             "frequency_step": {"size": 0.005, "ref_s": frequency, "error_s": [0.0] * len(frequency)},
             "reference_period_s": 4e-9}
    (folder / "steps.json").write_text(json.dumps(steps))
    return folder


def test_step_marks_known_times(tmp_path):
    steps_file(tmp_path, [40.1e-9, 44.1e-9], [598.3e-9, 602.28e-9])
    phase, frequency = plots.step_marks(tmp_path)
    assert phase == pytest.approx(40.1e-9, rel=1e-12)
    assert frequency == pytest.approx(598.3e-9, rel=1e-12)


def test_step_marks_refuse_swapped_steps(tmp_path):
    steps_file(tmp_path, [598.3e-9], [40.1e-9])
    with pytest.raises(plots.PlotError):
        plots.step_marks(tmp_path)


@pytest.mark.parametrize("text", ["", "{}", '{"phase_step": {"ref_s": []}, "frequency_step": {"ref_s": [1e-7]}}',
                                  '{"phase_step": {"ref_s": ["x"]}, "frequency_step": {"ref_s": [1e-7]}}',
                                  '{"phase_step": {"ref_s": [NaN]}, "frequency_step": {"ref_s": [1e-7]}}',
                                  '{"phase_step": {"ref_s": [-4e-8]}, "frequency_step": {"ref_s": [1e-7]}}'])
def test_step_marks_fail_on_garbled_file(tmp_path, text):
    (tmp_path / "steps.json").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.step_marks(tmp_path)


def test_step_marks_fail_without_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.step_marks(tmp_path)


def test_plots_refuse_doc_without_flag():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--out", str(ROOT / "doc"),
                             "--phase-noise", "absent.json"], capture_output=True, text=True)
    assert result.returncode == 1 and "--doc" in result.stderr


def test_plots_fail_with_nothing_asked(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no plot" in result.stderr
