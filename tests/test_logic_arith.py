# ----------------------------------------------------------------------------
# test_logic_arith.py   Serial trim and search arithmetic against the formulas
# ----------------------------------------------------------------------------

import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "tb_arith.sv", ROOT / "rtl" / "pump_trim.sv", ROOT / "rtl" / "band_search.sv"]
TRIMS   = 3000
SEARCHES = 600


# -------------------------------------------------------------- formulas ---
# The single-cycle arithmetic (Calibration and lock logic, sections 1.4 and
# 1.5), in the widths of the registers.

def trim_reference(count_low, count_high, error, k, search_log2, trim_log2, fast, slow):
    delta = count_high - count_low if count_high > count_low else 0
    if delta == 0:
        code = 31
    else:
        code = min((2 * k + delta) // (2 * delta), 31)
    clamp = code < 8 or code > 16
    trim = min(max(code, 8), 16)
    end = (fast or slow) and (error << ((trim_log2 + 1) % 16)) > ((3 * delta) << search_log2)
    return (delta, code, trim, int(delta == 0), int(63 * delta < 2 * k), int(clamp), int(end))


def search_reference(window, counts):
    result, band = 0, 32
    for bit, count in zip(range(5, -1, -1), counts[:6]):
        kept = band if count >= window else result
        result = kept
        if bit == 0:
            lower = 62 if kept == 63 else kept
        else:
            band = kept | (1 << (bit - 1))
    count_lower, count_upper = counts[6], counts[7]
    error_lower = abs(count_lower - window)
    error_upper = abs(count_upper - window)
    pick_upper = error_upper < error_lower
    chosen = lower + 1 if pick_upper else lower
    chosen_count = count_upper if pick_upper else count_lower
    chosen_error = error_upper if pick_upper else error_lower
    wrong_fast = chosen == 63 and chosen_count > window
    wrong_slow = chosen == 0 and chosen_count < window
    fail = not wrong_fast and not wrong_slow and 2 * chosen_error > abs(count_lower - count_upper)
    return (chosen, int(wrong_fast), int(wrong_slow), int(fail), chosen_error)


# --------------------------------------------------------------- vectors ---
# Random values, with many placed on the boundaries of each comparison:
# 2K = 63 dC, the rounding points of K / dC, e 2^(Wtrim + 1) = 3 dC 2^Wsearch,
# equal errors and a band step of exactly twice the error.

def word(rng):
    return rng.choice([rng.randrange(65536), rng.randrange(64), 65535 - rng.randrange(8), rng.randrange(4096)])


def trim_vector(rng):
    search_log2, trim_log2 = rng.randrange(16), rng.randrange(16)
    count_low = word(rng)
    count_high = min(count_low + rng.choice([word(rng), rng.randrange(300), -rng.randrange(3)]), 65535)
    count_high = max(count_high, 0)
    delta = max(count_high - count_low, 0)
    k = word(rng)
    if delta and rng.random() < 0.3:
        k = (63 * delta + rng.randrange(-2, 3)) // 2
    elif delta and rng.random() < 0.3:
        k = ((2 * rng.randrange(32) + 1) * delta + rng.randrange(-2, 3)) // 2
    k = min(max(k, 0), 65535)
    error = word(rng)
    if rng.random() < 0.5:
        error = (((3 * delta) << search_log2) >> ((trim_log2 + 1) % 16)) + rng.randrange(-1, 2)
    error = min(max(error, 0), 65535)
    return (count_low, count_high, error, k, search_log2, trim_log2, rng.randrange(2), rng.randrange(2))


def search_vector(rng):
    window = 1 << rng.randrange(15)
    near = lambda: min(max(rng.choice([rng.randrange(65536), window + rng.randrange(-4, 5), window,
                                       window + rng.randrange(-64, 65)]), 0), 65535)
    mode = rng.randrange(4)
    if mode == 0:
        trials = [window - 1 - rng.randrange(window) for _ in range(6)]
    elif mode == 1:
        trials = [window + rng.randrange(100) for _ in range(6)]
    else:
        trials = [near() for _ in range(6)]
    count_lower = near()
    count_upper = rng.choice([near(), count_lower + rng.randrange(-3, 4), 2 * window - count_lower,
                              2 * window - count_lower + rng.randrange(-1, 2)])
    error = abs(count_lower - window)
    if rng.random() < 0.2:
        count_upper = count_lower + rng.choice([-2, 2]) * error + rng.randrange(-1, 2)
    return (window, *trials, count_lower, min(max(count_upper, 0), 65535))


# ------------------------------------------------------------------ test ---

def run(tmp_path, lines):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    (tmp_path / "vectors.txt").write_text("\n".join(lines) + "\n")
    image = tmp_path / "tb_arith.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_arith", *map(str, SOURCES)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={tmp_path / 'vectors.txt'}"],
                         capture_output=True, text=True, timeout=120, check=True)
    assert "arith: end" in run.stdout, run.stdout[-2000:]
    return [line.split() for line in run.stdout.splitlines() if line[:2] in ("P ", "B ")]


def test_serial_arithmetic_matches_formulas(tmp_path):
    rng = random.Random(7)
    trims = [trim_vector(rng) for _ in range(TRIMS)]
    searches = [search_vector(rng) for _ in range(SEARCHES)]
    lines = [f"P {' '.join(map(str, v))}" for v in trims] + [f"B {' '.join(map(str, v))}" for v in searches]
    results = run(tmp_path, lines)
    assert len(results) == TRIMS + SEARCHES

    for vector, result in zip(trims, results[:TRIMS]):
        assert tuple(map(int, result[1:])) == trim_reference(*vector), vector
    for vector, result in zip(searches, results[TRIMS:]):
        assert tuple(map(int, result[1:])) == search_reference(vector[0], vector[1:]), vector

    # every branch of both checks is reached
    expected = [trim_reference(*vector) for vector in trims]
    for index in range(3, 7):
        assert 0 < sum(row[index] for row in expected) < TRIMS
    decided = [search_reference(vector[0], vector[1:]) for vector in searches]
    for index in range(1, 4):
        assert 0 < sum(row[index] for row in decided) < SEARCHES

