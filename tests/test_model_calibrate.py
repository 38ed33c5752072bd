# ----------------------------------------------------------------------------
# test_model_calibrate.py   Band search and pump trim on the model
# ----------------------------------------------------------------------------
import pytest

from model_plan import plan_params
from model.calibrate import TRIM_MAX, TRIM_MIN, calibrate, divide

K_RESET = 1170


def test_plan_values_give_code_16():
    result = calibrate(plan_params(), 28, K_RESET)
    assert result["band"] == 21
    assert result["dC"] == pytest.approx(73.1, abs=1.5)
    assert result["code"] == 16
    assert result["cal_fail"] == 0


def test_gain_doubles_code_halves():
    result = calibrate(plan_params(kvco=5.0e9), 28, K_RESET, trim_min=1, trim_max=31)
    assert result["dC"] == pytest.approx(146.3, abs=2)
    assert result["code"] == 8


@pytest.mark.parametrize("n, band", [(24, 29), (32, 14)])
def test_search_finds_the_nearest_band(n, band):
    result = calibrate(plan_params(), n, K_RESET)
    assert result["band"] == band
    assert abs(result["counts"]["final"] - 256) <= 3


def test_search_from_the_rail():
    result = calibrate(plan_params(), 28, K_RESET, vctrl0=0.7)
    assert result["band"] == 21
    assert result["code"] == 16


def test_division_rounds():
    assert divide(1170, 73) == 16
    assert divide(1170, 75) == 16
    assert divide(1170, 76) == 15
    assert divide(100, 200) == 1
    assert divide(1170, 10) == 31


def test_zero_dc_fails():
    result = calibrate(plan_params(kvco=1e3), 28, K_RESET)
    assert result["dC"] == 0
    assert result["cal_fail"] == 1


def test_small_dc_fails():
    result = calibrate(plan_params(kvco=1.0e9), 28, K_RESET, trim_max=31)
    assert result["dC"] < K_RESET / 31.5
    assert result["cal_fail"] == 1


@pytest.mark.parametrize("kvco, code", [(1.7e9, 24), (8.0e9, 5)])
def test_code_outside_the_trim_range_fails(kvco, code):
    result = calibrate(plan_params(kvco=kvco), 28, K_RESET)
    assert result["cal_fail"] == 1
    assert result["code"] == min(max(code, TRIM_MIN), TRIM_MAX)


def test_end_band_within_reach_passes():
    # band 63 runs 2 % fast at vmid, which 0.06 V of vctrl corrects
    params = plan_params(band_at_7ghz=64, step=0.02)
    result = calibrate(params, 28, K_RESET)
    assert result["band"] == 63
    assert result["counts"]["final"] > 256
    assert result["cal_fail"] == 0


def test_end_band_out_of_reach_fails():
    # band 63 runs 8 % fast at vmid, beyond 0.15 V of vctrl at 2.5 GHz/V
    params = plan_params(band_at_7ghz=67, step=0.027)
    result = calibrate(params, 28, K_RESET)
    assert result["band"] == 63
    assert result["cal_fail"] == 1


def test_band_zero_too_slow_fails():
    params = plan_params(band_at_7ghz=-4, step=0.02)
    result = calibrate(params, 28, K_RESET)
    assert result["band"] == 0
    assert result["cal_fail"] == 1
