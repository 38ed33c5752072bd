# ----------------------------------------------------------------------------
# test_pump.py   Known-answer tests of the pump and mismatch figures
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
from mismatch import SIGMA, randomize  # noqa: E402
from pump import BenchError, leak_pct, match_pct, worst  # noqa: E402

UA = 1e-6

NETLIST = (Path(__file__).parent / "cases" / "pump_cells.spice").read_text()


# ------------------------------------------------------------ match ---

def test_match_known_answer():
    up = np.array([100, 110, 90]) * UA
    dn = np.array([100, 90, 110]) * UA
    assert match_pct(up, dn) == pytest.approx([0.0, 20.0, 20.0])


def test_match_is_relative_to_the_mean_not_to_one_side():
    assert match_pct([60 * UA], [40 * UA])[0] == pytest.approx(40.0)
    assert match_pct([40 * UA], [60 * UA])[0] == pytest.approx(40.0)


@pytest.mark.parametrize("up, dn", [([0.0], [100 * UA]), ([-5 * UA], [100 * UA]),
                                    ([100 * UA], [0.0]), ([100 * UA], [-5 * UA]),
                                    ([-1 * UA], [-2 * UA]), ([0.0], [0.0])])
def test_a_dead_or_reversed_side_reads_200_percent(up, dn):
    assert match_pct(up, dn)[0] == pytest.approx(200.0)


@pytest.mark.parametrize("up, dn", [
    ([100 * UA, 100 * UA], [100 * UA]),
    ([np.nan], [100 * UA]),
    (["garbled"], [100 * UA]),
    ([], []),
])
def test_match_rejects_bad_currents(up, dn):
    with pytest.raises(MeasureError):
        match_pct(up, dn)


# ------------------------------------------------------------ leak ---

def test_leak_known_answer_and_sign():
    up = np.array([100, 100]) * UA
    dn = np.array([100, 100]) * UA
    off = np.array([0.05, -0.2]) * UA
    assert leak_pct(off, up, dn) == pytest.approx([0.05, 0.2])


def test_leak_is_a_share_of_the_mean_current():
    assert leak_pct([0.1 * UA], [50 * UA], [150 * UA])[0] == pytest.approx(0.1)


def test_leak_takes_the_magnitudes_of_a_reversed_pump():
    assert leak_pct([0.1 * UA], [-100 * UA], [100 * UA])[0] == pytest.approx(0.1)
    assert leak_pct([0.1 * UA], [-50 * UA], [-150 * UA])[0] == pytest.approx(0.1)


@pytest.mark.parametrize("off, up, dn", [
    ([0.1 * UA], [0.0], [0.0]),
    ([0.1 * UA, 0.1 * UA], [100 * UA], [100 * UA]),
    ([np.inf], [100 * UA], [100 * UA]),
    (None, [100 * UA], [100 * UA]),
])
def test_leak_rejects_bad_input(off, up, dn):
    with pytest.raises(MeasureError):
        leak_pct(off, up, dn)


# ------------------------------------------------------------ worst ---

def test_worst_picks_the_largest_in_either_order():
    assert worst({(8, 0.2): 0.3, (16, 0.5): 1.7}) == ((16, 0.5), 1.7)
    assert worst({(16, 0.5): 1.7, (8, 0.2): 0.3}) == ((16, 0.5), 1.7)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": np.nan}, {"a": "x"}])
def test_worst_rejects_empty_or_garbled_tables(figures):
    with pytest.raises(MeasureError):
        worst(figures)


# ------------------------------------------------------------ offsets ---

def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1])
            for line in text.splitlines() if "delvtrand" in line}


def test_randomize_sets_every_pump_and_calref_device_and_no_other():
    text, count = randomize(NETLIST, 1)
    assert count == 5
    assert sorted(offsets(text)) == ["NDN1", "NM1", "NO1", "NSINK1", "NUP1"]
    assert "RB vbn vss {15.2k * rscale}\n" in text
    assert "NP1 up a vdd vdd pmos_lvt l=20n nfin=1\n" in text


def test_randomize_is_fixed_by_the_seed():
    first, second = offsets(randomize(NETLIST, 7)[0]), offsets(randomize(NETLIST, 7)[0])
    other = offsets(randomize(NETLIST, 8)[0])
    assert first == second
    assert first != other
    assert all(abs(value) < 6 * SIGMA for value in first.values())


def test_randomize_draws_with_the_stated_sigma():
    devices = "\n".join(f"NU{k} d g s b nmos_slvt l=20n nfin=1" for k in range(4000))
    text = (f".subckt bias a\n.ends\n.subckt cp a\n{devices}\n.ends\n.subckt cpamp a\n.ends\n"
            ".subckt calref a\n.ends\n")
    values = np.array(list(offsets(randomize(text, 3)[0]).values()))
    assert values.std() == pytest.approx(SIGMA, rel=0.05)
    assert abs(values.mean()) < SIGMA / 10


def test_randomize_fails_on_a_missing_cell_or_a_second_offset():
    with pytest.raises(BenchError):
        randomize(NETLIST.replace(".subckt cpamp", ".subckt amp"), 1)
    with pytest.raises(BenchError):
        randomize(NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01"), 1)
