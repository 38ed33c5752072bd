# ----------------------------------------------------------------------------
# __init__.py   Edge-by-edge loop model of the PLL
# ----------------------------------------------------------------------------
from model.params import Params
from model.loop import Loop
from model.calibrate import calibrate, TRIM_MIN, TRIM_MAX

__all__ = ["Params", "Loop", "calibrate", "TRIM_MIN", "TRIM_MAX"]
