# ----------------------------------------------------------------------------
# model_plan.py   Parameter set of the loop plan for model tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import Params                      # noqa: E402

VOLTS = [0.0, 0.2, 0.35, 0.5, 0.7]


def plan_params(kvco=2.5e9, shift=0.10, band_at_7ghz=21, step=0.02, icp_unit=6.25e-6,
                mismatch=0.0, leak=0.0, **changes):
    """Straight tuning lines of slope kvco, band_at_7ghz at 7 GHz at 0.35 V,
    each band step percent slower than the one below it."""
    centre = 7e9 * (1 + step) ** (band_at_7ghz - np.arange(64))
    table = [[f + kvco * (v - 0.35) for v in VOLTS] for f in centre]
    codes = np.arange(32)
    settings = dict(corner="tt", vdd=0.70, volts=VOLTS, frequencies=table, measured=[],
                    icp_up=list(icp_unit * codes * (1 + mismatch / 2)),
                    icp_dn=list(icp_unit * codes * (1 - mismatch / 2)),
                    leak=leak, turn_on=0.0, pfd_reset=44e-12,
                    vmid=0.35, vlo=0.35 - shift / 2, vhi=0.35 + shift / 2,
                    cal_resistance=5e3, divider_delay=80e-12)
    settings.update(changes)
    return Params(**settings).check()
