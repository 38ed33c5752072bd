# ----------------------------------------------------------------------------
# test_logic_bench.py   Verdicts and failure count of the logic bench
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# ---------------------------------------------------------------- helpers ---

def results(path, tests):
    """A JUnit file holding the named tests, each 'pass', 'failure' or 'error'."""
    cases = []
    for name, outcome in tests:
        inner = "" if outcome == "pass" else f"<{outcome} message='x'/>"
        cases.append(f"<testcase name='{name}' classname='test_logic'>{inner}</testcase>")
    path.write_text(f"<testsuites><testsuite name='all'>{''.join(cases)}</testsuite></testsuites>")
    return path


def checks(path, outcomes):
    lines = [json.dumps({"case": f"case {index}", "check": "band", "pass": passed, "detail": ""})
             for index, passed in enumerate(outcomes)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------- reset test ---

def test_reset_pass():
    assert bench.reset_failures("reset test: 24000 half cycles checked\nreset test: PASS\n", 0) == 0


def test_reset_fail_counts_once():
    log = "reset test: unknown output at 6001 ps\nFATAL: reset test: FAIL\n"
    assert bench.reset_failures(log, 1) == 1


def test_reset_pass_with_bad_exit_is_not_a_pass():
    with pytest.raises(bench.BenchError):
        bench.reset_failures("reset test: PASS\n", 1)


@pytest.mark.parametrize("log", ["", "Segmentation fault\n", "reset test: 12 half cycles checked\n"])
def test_reset_without_verdict_cannot_be_judged(log):
    with pytest.raises(bench.BenchError):
        bench.reset_failures(log, 0)


# ---------------------------------------------------------- cocotb results ---

def test_failed_checks_and_errors_both_count(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass"), ("b", "failure"), ("c", "error")])
    lines = checks(tmp_path / "c.jsonl", [True, False, True, False, False])
    failed, errors, records, tests = bench.read_results(xml, lines)
    assert tests == 3
    assert len(records) == 5
    assert [record["case"] for record in failed] == ["case 1", "case 3", "case 4"]
    assert errors == ["b", "c"]


def test_all_passing(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass"), ("b", "pass")])
    failed, errors, _, _ = bench.read_results(xml, checks(tmp_path / "c.jsonl", [True, True]))
    assert failed == [] and errors == []


def test_missing_results_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.xml", checks(tmp_path / "c.jsonl", [True]))


def test_results_without_tests_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_results(results(tmp_path / "r.xml", []), checks(tmp_path / "c.jsonl", [True]))


def test_no_checks_and_no_errors_fail(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass")])
    with pytest.raises(bench.BenchError):
        bench.read_results(xml, tmp_path / "none.jsonl")


def test_garbled_record_fails(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass")])
    lines = tmp_path / "c.jsonl"
    lines.write_text(json.dumps({"case": "x", "check": "band", "pass": "yes", "detail": ""}) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_results(xml, lines)


def test_truncated_line_fails(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass")])
    lines = tmp_path / "c.jsonl"
    lines.write_text('{"case": "x", "check": "ba\n')
    with pytest.raises(json.JSONDecodeError):
        bench.read_results(xml, lines)


# ---------------------------------------------------------- listed misses ---

def record(case, check, passed, detail="logic band 15"):
    return {"case": case, "check": check, "pass": passed, "detail": detail}


MISSES = {("case b", "band"): ("logic band 15", "a known reason")}


def test_listed_miss_is_not_counted():
    records = [record("case a", "band", False), record("case b", "band", False), record("case c", "band", True)]
    failed, met, passed = bench.sort_misses(records, MISSES)
    assert [r["case"] for r in failed] == ["case a"]
    assert [r["case"] for r in met] == ["case b"]
    assert passed == []


def test_listed_miss_that_passes_is_reported():
    failed, met, passed = bench.sort_misses([record("case b", "band", True)], MISSES)
    assert failed == [] and met == []
    assert [r["case"] for r in passed] == ["case b"]


def test_listed_miss_failing_another_way_is_counted():
    failed, met, _ = bench.sort_misses([record("case b", "band", False, "logic band 62")], MISSES)
    assert [r["case"] for r in failed] == ["case b"] and met == []


def test_miss_needs_case_and_check_to_match():
    records = [record("case b", "lock", False), record("case a", "band", False)]
    failed, met, _ = bench.sort_misses(records, MISSES)
    assert len(failed) == 2 and met == []


def test_every_listed_miss_gives_a_reason():
    for (case, check), (detail, reason) in bench.MISSES.items():
        assert case and check and detail and len(reason) > 40
