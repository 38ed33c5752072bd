# ----------------------------------------------------------------------------
# test_cputime.py   CPU records of the runner and their sums
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import cputime                                        # noqa: E402
import spicerun                                       # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_by_bench_and_corner(tmp_path):
    write(tmp_path / "osc" / "tt_temp_-40" / "cpu.txt", "osc_b0 60.0 0\nosc_b1 30.0 0\n")
    write(tmp_path / "osc" / "tt_temp_125" / "cpu.txt", "osc_b0 30.0 0\n")
    write(tmp_path / "osc" / "ss_temp_125" / "cpu.txt", "osc_b0 12.0 0\n")
    write(tmp_path / "loop" / "tt" / "in_lock" / "cpu.txt", "in_lock 600.0 40000\n")
    (tmp_path / "logic" / "run").mkdir(parents=True)
    table, slowest, silent = cputime.totals(tmp_path)
    assert table == {("osc", "tt"): 120.0, ("osc", "ss"): 12.0, ("loop", "tt"): 600.0}
    assert slowest == (600.0, 40000, "loop/tt/in_lock/in_lock")
    assert silent == ["logic"]


@pytest.mark.parametrize("order", [("a 5.0 1\nb 9.0 2\n"), ("b 9.0 2\na 5.0 1\n")])
def test_slowest_is_the_largest_in_either_order(tmp_path, order):
    write(tmp_path / "pump" / "ff_temp_-40" / "cpu.txt", order)
    assert cputime.totals(tmp_path)[1][:2] == (9.0, 2)


@pytest.mark.parametrize("text", ["osc_b0 60.0\n", "osc_b0 sixty 0\n", "osc_b0 -1 0\n"])
def test_garbled_record_fails(tmp_path, text):
    write(tmp_path / "osc" / "tt_temp_-40" / "cpu.txt", text)
    with pytest.raises(cputime.RecordError):
        cputime.totals(tmp_path)


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(cputime.RecordError):
        cputime.totals(tmp_path)


def test_a_bench_without_records_is_named(tmp_path):
    (tmp_path / "logic" / "run").mkdir(parents=True)
    assert cputime.totals(tmp_path) == ({}, (0.0, 0, ""), ["logic"])


def test_runner_records_its_child_cpu_time(tmp_path):
    script = tmp_path / "spin.py"
    script.write_text("import time\nstart = time.process_time()\n"
                      "while time.process_time() - start < 0.3:\n    pass\nprint('done')\n")
    out, err, code, seconds = spicerun.batch([sys.executable, str(script)], tmp_path, "spin")
    assert (out.strip(), code) == ("done", 0)
    assert 0.25 < seconds < 1.5
    assert not list(tmp_path.glob(".spin.*"))
