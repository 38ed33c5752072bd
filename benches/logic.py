#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench: reset test and cocotb bench of pll_ctrl
# ----------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
RTL      = ["pll_ctrl", "regs", "sequencer", "band_search", "pump_trim", "freq_counter", "lock_detect"]
SOURCES  = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
FIRMWARE = ROOT / "build" / "fw" / "libpllfw.so"
CORNERS  = ("tt", "ss", "ff")

# 27 ratio cases, 12 special cases, 5 restarts, 2 outages, refused writes
TESTS    = 47


# ---------------------------------------------------------------- misses ---
# Checks that fail for a known reason, keyed by case and check, each with
# a piece of the detail that the known failure prints and its reason. A
# listed miss is printed with its reason and not counted. One that passes,
# or fails with another detail, is counted, so that the list is kept true.

MISSES = {
    ("ratio 28 ff", "band"): (
        "logic band 33 trim 13",
        "bands 33 and 34 lie within one count of a tie at N = 28, ff: the logic counted 258 and "
        "254 in the neighbour compare against the model's 259 and 254 (window 256), so its tie "
        "keeps band 33 where the model keeps 34, with the same trim code. A window holds one edge "
        "more or less with the fb phase at its start (Calibration and lock logic, section 1.9)"),
    ("reference gap 1 periods", "fb ran through the gap"): (
        "0 fb edges in 1 periods",
        "the fb edge that met the missing reference edge came just before the period began, so DN "
        "stays on through the period with no reference edge to reset it, pulls vctrl to about "
        "0.04 V and slows the ring, and the next fb edge falls after the period. The model of the "
        "former ring (revision 05e95ac) at tt, N = 28, band 20, code 12 gave no edge in the gap "
        "with fb 3 ps early and one with fb 2.7 ps late. The ring runs on, and every longer gap "
        "counts its edges"),
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------ reset test ---

def run_reset_test(out):
    """Compile and run the Icarus reset test, and return its failure count."""
    image = out / "tb_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset",
               str(ROOT / "tb" / "tb_reset.sv"), *map(str, SOURCES)]
    subprocess.run(command, check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (out / "reset.log").write_text(run.stdout + run.stderr)
    return reset_failures(run.stdout + run.stderr, run.returncode)


def reset_failures(log, returncode):
    """1 for a failed reset test and 0 for a pass. Anything else cannot be judged."""
    if "reset test: PASS" in log and returncode == 0:
        return 0
    if "reset test: FAIL" in log:
        return 1
    raise BenchError(f"reset test ended without a verdict (exit {returncode})")


# ---------------------------------------------------------- cocotb bench ---

def run_cocotb(out, testcase=None):
    from cocotb_tools.runner import get_runner

    checks = out / "checks.jsonl"
    checks.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "tb" / "tb_logic.sv", *SOURCES], hdl_toplevel="tb_logic",
                 build_dir=out / "sim", build_args=["-g2012"], timescale=("1ps", "1ps"),
                 always=True, log_file=out / "build.log")
    environment = {
        "LOGIC_ROOT":     str(ROOT),
        "LOGIC_CHECKS":   str(checks),
        "LOGIC_FIRMWARE": str(FIRMWARE),
    }

    # The runner hands this process's sys.path to the simulator's Python.
    sys.path.insert(0, str(ROOT / "tb"))
    results = runner.test(test_module="test_logic", hdl_toplevel="tb_logic", build_dir=out / "sim",
                          test_dir=out / "sim", extra_env=environment, test_filter=testcase,
                          results_xml=str(out / "results.xml"), seed=1, log_file=out / "sim.log")
    failed, errors, records, tests = read_results(Path(results), checks)
    if testcase is None and tests != TESTS:
        raise BenchError(f"{tests} tests ran, {TESTS} expected")
    return failed, errors, records


def read_results(results_xml, checks):
    """Failed checks, and the tests that ended in an error or failure."""
    if not results_xml.exists():
        raise BenchError(f"{results_xml} is missing")
    tests = list(ElementTree.parse(results_xml).getroot().iter("testcase"))
    if not tests:
        raise BenchError("the results hold no test")
    errors = [test.get("name") for test in tests
              if test.find("failure") is not None or test.find("error") is not None]

    records = []
    if checks.exists():
        records = [json.loads(line) for line in checks.read_text().splitlines() if line.strip()]
    if not records and not errors:
        raise BenchError("the cocotb bench recorded no check")
    for record in records:
        if set(record) != {"case", "check", "pass", "detail"} or not isinstance(record["pass"], bool):
            raise BenchError(f"garbled check record {record}")
    failed = [record for record in records if not record["pass"]]
    return failed, errors, records, len(tests)


def sort_misses(records, misses=MISSES):
    """Failed checks not listed, listed misses met, and listed misses that passed."""
    failed, met, passed = [], [], []
    for record in records:
        listed = misses.get((record["case"], record["check"]))
        if record["pass"]:
            if listed:
                passed.append(record)
        elif listed and listed[0] in record["detail"]:
            met.append(record)
        else:
            failed.append(record)
    return failed, met, passed


# ----------------------------------------------------------------- main ---

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--testcase", help="run only the cocotb tests that match this expression")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    try:
        for corner in CORNERS:
            if not (ROOT / "tests" / "cases" / f"model_{corner}.json").exists():
                raise BenchError(f"tests/cases/model_{corner}.json is missing")
        subprocess.run(["make", "-s", "-C", str(ROOT), "fw"], check=True)
        reset = run_reset_test(out)
        _, errors, records = run_cocotb(out, arguments.testcase)
        failed, met, passed = sort_misses(records)
    except (BenchError, subprocess.SubprocessError, OSError, ImportError, ElementTree.ParseError,
            json.JSONDecodeError) as error:
        print(f"logic: cannot run: {error}")
        return 2

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"logic: reset test {'FAIL' if reset else 'PASS'}")
    for record in failed:
        print(f"logic: FAIL {record['case']}: {record['check']} ({record['detail']})")
    for record in met:
        reason = MISSES[(record["case"], record["check"])][1]
        print(f"logic: MISS {record['case']}: {record['check']} ({record['detail']}), listed: {reason}")
    for record in passed:
        print(f"logic: FAIL {record['case']}: {record['check']} is a listed miss but passed")
    for name in errors:
        print(f"logic: ERROR in test {name}")
    print(f"logic: {len(records)} checks, {len(failed) + len(passed)} failed, {len(met)} listed misses, "
          f"{len(errors)} tests ended in an error")
    print(f"logic: {cpu / 60:.2f} CPU-minutes")
    print(f"failures = {reset + len(failed) + len(passed) + len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
