# ----------------------------------------------------------------------------
# test_refspeed.py   Reference deck speed from its log
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("refspeed", ROOT / "tools" / "refspeed.py")
refspeed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(refspeed)

LOG = """\
period              =  1.2e-10 targ=  3.6e-10 trig=  2.4e-10
Transient timepoints = 4000
reference_speed_end
"""


def test_known_speed():
    assert refspeed.speed(LOG, 6.0) == pytest.approx((1.5, 4000))


def test_points_and_seconds_are_not_swapped():
    milliseconds, _ = refspeed.speed(LOG.replace("4000", "8000"), 6.0)
    assert milliseconds == pytest.approx(0.75)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("reference_speed_end", ""), "lacks"),
    (LOG.replace("Transient timepoints = 4000", ""), "0 time-point counts"),
    (LOG + "Transient timepoints = 10\n", "2 time-point counts"),
    (LOG.replace("= 4000", "= 0"), "no time points"),
    (LOG.replace("1.2e-10", "2.0e-09"), "did not run"),
    (LOG.replace("period              =  1.2e-10 targ=  3.6e-10 trig=  2.4e-10\n", ""), "period"),
    (LOG.replace("1.2e-10", "garbled"), "period"),
])
def test_a_bad_log_fails(log, message):
    with pytest.raises(refspeed.SpeedError, match=message):
        refspeed.speed(log, 6.0)


def test_zero_cpu_fails():
    with pytest.raises(refspeed.SpeedError, match="CPU"):
        refspeed.speed(LOG, 0.0)


def test_deck_is_committed_without_a_machine_path():
    text = refspeed.DECK.read_text()
    assert text.splitlines()[0].strip() and not text.startswith("*")
    assert "/opt/" not in text and "/home/" not in text and "/work/" not in text
    assert refspeed.MARK in text
