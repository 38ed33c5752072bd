# ----------------------------------------------------------------------------
# test_example.py   The example deck runs and pll_ctrl drives the PLL
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "examples"))
sys.path.insert(0, str(ROOT / "benches"))
import measure                                        # noqa: E402
import run_example                                    # noqa: E402

VDD = 0.7
RAIL = 0.1 * VDD
WRITTEN_N = 25
RESET_N = 28
BAND63_GHZ = 3.20       # band 63 at 0.35 V, tt (Ring oscillator and output buffer, section 1.4)
FIELDS = {"band": 6, "trim": 5, "sel": 2, "s": 3, "rdata": 8}
SINGLE = ["cal_en", "cal_enb", "pfd_en", "p_sel"]
NAMES = ["ref_in", "clk_out", "fb", "xpll.vctrl",
         *(f"{field}{k}" for field in ("band", "trim") for k in reversed(range(FIELDS[field]))),
         "cal_en", "cal_enb", "sel1", "sel0", "pfd_en", "p_sel", "s2", "s1", "s0",
         *(f"rdata{k}" for k in reversed(range(8)))]


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    _, seconds = run_example.run(folder)
    print(f"example deck: {seconds:.1f} CPU-seconds")
    return measure.read_wrdata(folder / "pll_example.txt", NAMES)


def bit(data, name, time):
    t, v = data[name]
    level = float(np.interp(time, t, v))
    assert min(level, VDD - level) < RAIL, f"{name} at {level:.3f} V at {time * 1e9:.2f} ns"
    return int(level > VDD / 2)


def value(data, field, time):
    return sum(bit(data, f"{field}{k}", time) << k for k in range(FIELDS[field]))


def outputs(data, time):
    found = {field: value(data, field, time) for field in FIELDS}
    found |= {name: bit(data, name, time) for name in SINGLE}
    return found


# ------------------------------------------------------------- checks ---

def test_reference_and_ring_run(example):
    ref = measure.edge_times(*example["ref_in"], VDD / 2, "rise")
    assert ref.size == 2
    assert ref[1] - ref[0] == pytest.approx(4e-9, rel=1e-3)

    ring = measure.edge_times(*example["clk_out"], VDD / 2, "rise")
    assert ring.size >= 10
    assert measure.frequency(ring, skip=1) == pytest.approx(BAND63_GHZ * 1e9, rel=0.1)


def test_outputs_take_their_reset_values(example):
    # between the release of rst_n (0.17 ns) and the first reference edge (0.31 ns)
    assert outputs(example, 0.29e-9) == {"band": 63, "trim": 16, "sel": 0, "s": 0, "rdata": 0,
                                         "cal_en": 1, "cal_enb": 0, "pfd_en": 0, "p_sel": 1}


def test_write_of_n_sets_the_divider_and_reads_back(example):
    p, s = divmod(WRITTEN_N, 4)
    after_first = outputs(example, 1e-9)
    after_second = outputs(example, 4.45e-9)

    assert (after_first["p_sel"], after_first["s"]) == (p - 6, s)
    assert after_first["rdata"] == RESET_N
    assert after_second["rdata"] == WRITTEN_N
    for found in (after_first, after_second):
        assert (found["band"], found["trim"], found["cal_en"], found["pfd_en"]) == (63, 16, 1, 0)


def test_calibration_gate_holds_vctrl_at_vmid(example):
    _, v = example["xpll.vctrl"]
    assert np.all(np.abs(v - VDD / 2) < 0.01)


# ------------------------------------------------------------ failure ---

def test_missing_cells_fail(tmp_path):
    with pytest.raises(run_example.ExampleError, match="run make first"):
        run_example.run(tmp_path / "run", netlist=tmp_path / "empty")
