# ----------------------------------------------------------------------------
# test_deadzone.py   Charge gain of the PFD and pump near zero phase
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import deadzone                                       # noqa: E402

ICP = 60e-6
OFFSETS = np.array(deadzone.OFFSETS)


def test_a_linear_pump_has_unit_gain_everywhere():
    near, far = deadzone.gains(OFFSETS, ICP * OFFSETS + 3e-18, ICP)
    assert near == pytest.approx(1.0) and far == pytest.approx(1.0)


def test_a_dead_zone_lowers_the_gain_near_zero():
    charges = ICP * np.sign(OFFSETS) * np.clip(np.abs(OFFSETS) - 0.8e-12, 0, None)
    near, far = deadzone.gains(OFFSETS, charges, ICP)
    assert near < 0.5 * far


def test_half_the_current_reads_half_the_gain_in_any_order():
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    near, far = deadzone.gains(OFFSETS[order], (ICP / 2 * OFFSETS)[order], ICP)
    assert near == pytest.approx(0.5) and far == pytest.approx(0.5)


def test_a_reversed_sign_reads_negative():
    assert deadzone.gains(OFFSETS, -ICP * OFFSETS, ICP)[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS, ICP * OFFSETS[:-1]),
    (OFFSETS[:3], ICP * OFFSETS[:3]),
    (np.array([-3e-12, -2e-12, 2e-12, 3e-12]), ICP * np.array([-3e-12, -2e-12, 2e-12, 3e-12])),
    (OFFSETS, np.full(OFFSETS.size, np.nan)),
])
def test_short_or_garbled_records_fail(offsets, charges):
    with pytest.raises(deadzone.DeadZoneError):
        deadzone.gains(offsets, charges, ICP)
