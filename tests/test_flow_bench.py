# ----------------------------------------------------------------------------
# test_flow_bench.py   Slack and violation figures of the flow bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("flow_bench", HERE.parent / "benches" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PATHS = HERE / "cases" / "flow_paths.rpt"
ROUTE = HERE / "cases" / "flow_route.json"


# ---------------------------------------------------------------- helpers ---

def path_block(corner, kind, group, slack):
    """One path of report_checks, cut to the lines that the bench reads."""
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by {group})\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by {group})\n"
            f"Path Group: {group}\n"
            f"Path Type: {kind}\n"
            f"Corner: {corner}\n\n"
            f"-----------------------------------------------------------------------\n"
            f"{slack:30.2f}   slack ({verdict})\n\n\n")


def report(path, blocks, unit="1ps"):
    path.write_text(f"time unit {unit}\n" + "".join(path_block(*block) for block in blocks))
    return path


# Four paths that every report needs, all at 500 ps.
BASE = [("slow", "max", "ref_clk", 500), ("slow", "min", "ref_clk", 500),
        ("fast", "max", "ref_clk", 500), ("fast", "min", "ref_clk", 500)]


# ----------------------------------------------------------- known answer ---
# The path report of the run recorded in the logic datasheet, section 2.

def test_run_report():
    worst = bench.read_paths(PATHS)
    assert worst[("slow", "setup")] == pytest.approx(0.61826, abs=1e-6)
    assert worst[("slow", "hold")] == pytest.approx(0.05381, abs=1e-6)
    assert worst[("fast", "setup")] == pytest.approx(0.82972, abs=1e-6)
    assert worst[("fast", "hold")] == pytest.approx(0.02290, abs=1e-6)
    slack = bench.corner_slack(worst)
    assert slack == pytest.approx({"slow": 0.05381, "fast": 0.02290}, abs=1e-6)


def test_run_violations():
    assert bench.read_violations(ROUTE) == 0


# -------------------------------------------------------------- worst of ---

@pytest.mark.parametrize("fast_first", [False, True])
def test_corners_kept_apart_in_either_order(tmp_path, fast_first):
    slow = [("slow", "max", "ref_clk", 300), ("slow", "min", "ref_clk", 40)]
    fast = [("fast", "max", "ref_clk", 900), ("fast", "min", "ref_clk", 15)]
    blocks = fast + slow if fast_first else slow + fast
    slack = bench.corner_slack(bench.read_paths(report(tmp_path / "p.rpt", blocks)))
    assert slack["slow"] == pytest.approx(0.040)
    assert slack["fast"] == pytest.approx(0.015)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_either_order(tmp_path, order):
    groups = [("slow", "max", "fb", 120), ("slow", "max", "ref_clk", 700)]
    blocks = BASE + (groups if order == 0 else groups[::-1])
    worst = bench.read_paths(report(tmp_path / "p.rpt", blocks))
    assert worst[("slow", "setup")] == pytest.approx(0.120)
    assert worst[("fast", "setup")] == pytest.approx(0.500)


@pytest.mark.parametrize("setup, hold, expected", [(80, 300, 0.080), (300, 80, 0.080),
                                                    (-250, 30, -0.250), (30, -12, -0.012)])
def test_setup_against_hold(tmp_path, setup, hold, expected):
    blocks = [("slow", "max", "ref_clk", 600), ("slow", "min", "ref_clk", 600),
              ("fast", "max", "ref_clk", setup), ("fast", "min", "ref_clk", hold)]
    slack = bench.corner_slack(bench.read_paths(report(tmp_path / "p.rpt", blocks)))
    assert slack["fast"] == pytest.approx(expected)
    assert slack["slow"] == pytest.approx(0.600)


def test_nanosecond_unit(tmp_path):
    blocks = [(corner, kind, "ref_clk", 2) for corner, kind, _, _ in BASE]
    worst = bench.read_paths(report(tmp_path / "p.rpt", blocks, unit="1ns"))
    assert worst[("fast", "hold")] == pytest.approx(2.0)


# ------------------------------------------------------- cannot be judged ---

def test_missing_report(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_paths(tmp_path / "none.rpt")


def test_empty_report(tmp_path):
    (tmp_path / "p.rpt").write_text("")
    with pytest.raises(bench.FlowError):
        bench.read_paths(tmp_path / "p.rpt")


@pytest.mark.parametrize("old, new", [
    ("time unit 1ps", "time unit 1us"),
    ("time unit 1ps\n", ""),
    ("53.81   slack (MET)", "53.8.1   slack (MET)"),
    ("53.81   slack (MET)", "53.81   slack (VIOLATED)"),
    ("Corner: fast", "Corner:"),
    ("Path Type: min", "Path Type: minimum"),
])
def test_garbled_line(tmp_path, old, new):
    text = PATHS.read_text()
    assert old in text
    (tmp_path / "p.rpt").write_text(text.replace(old, new, 1))
    with pytest.raises(bench.FlowError):
        bench.read_paths(tmp_path / "p.rpt")


def test_corner_without_paths(tmp_path):
    blocks = [block for block in BASE if block[:2] != ("fast", "min")]
    path = report(tmp_path / "p.rpt", blocks)
    path.write_text(path.read_text() + "No paths found.\n")
    with pytest.raises(bench.FlowError):
        bench.read_paths(path)


# ---------------------------------------------------------- route metrics ---

def test_violations_left(tmp_path):
    path = tmp_path / "r.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 1169,'
                    ' "detailedroute__route__drc_errors": 7}')
    assert bench.read_violations(path) == 7


def test_repeated_key_keeps_the_last(tmp_path):
    path = tmp_path / "r.json"
    path.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__route__drc_errors": 3}')
    assert bench.read_violations(path) == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:3": 0}',
                                  '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 0',
                                  ''])
def test_garbled_route_metrics(tmp_path, text):
    path = tmp_path / "r.json"
    path.write_text(text)
    with pytest.raises(bench.FlowError):
        bench.read_violations(path)


def test_missing_route_metrics(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_violations(tmp_path / "none.json")


# ------------------------------------------------------------ placed gate ---

def slacks(slow_setup, fast_setup, hold=0.5):
    return {("slow", "setup"): slow_setup, ("fast", "setup"): fast_setup,
            ("slow", "hold"): hold, ("fast", "hold"): hold}


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.5), (0.5, -0.2)])
def test_gate_stops_on_either_corner(slow, fast):
    said = []
    assert not bench.placed_gate(slacks(slow, fast), log=said.append)
    assert "not routed" in said[0]


@pytest.mark.parametrize("slow, fast", [(-0.05, 0.5), (0.5, -0.099), (0.3, 0.4)])
def test_gate_passes_small_misses(slow, fast):
    assert bench.placed_gate(slacks(slow, fast), log=pytest.fail)


def test_gate_ignores_hold():
    assert bench.placed_gate(slacks(0.3, 0.4, hold=-0.5), log=pytest.fail)
