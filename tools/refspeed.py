#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refspeed.py   Speed of this machine on the reference deck
# ----------------------------------------------------------------------------
# The same CI decks have taken 101 to 160 CPU-minutes on different machines,
# so .ci/run prints the reference deck's milliseconds a time point beside
# its CPU total.
#
#     python3 tools/refspeed.py --out build/refspeed

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun                                       # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

DECK = ROOT / "benches" / "decks" / "reference_speed.sp"
MARK = "reference_speed_end"
RESULT = "speed.txt"

# An 11-stage ring of 4-fin inverters at tt: about 120 ps. Outside this
# window the deck did not run as written.
PERIOD_RANGE = (50e-12, 500e-12)


class SpeedError(Exception):
    pass


def speed(log, seconds):
    """(ms a point, points) from the log of the reference deck and its CPU seconds."""
    if not re.search(rf"(?m)^{MARK}\s*$", log):
        raise SpeedError(f"the log lacks '{MARK}'")
    found = re.findall(r"(?im)^\s*Transient time ?points\s*=\s*(\d+)\s*$", log)
    if len(found) != 1:
        raise SpeedError(f"{len(found)} time-point counts in the log, one expected")
    points = int(found[0])
    if points == 0:
        raise SpeedError("no time points")
    try:
        period = spicerun.measures(log, ["period"])["period"]
    except SpiceError as error:
        raise SpeedError(str(error)) from None
    if not PERIOD_RANGE[0] < period < PERIOD_RANGE[1]:
        raise SpeedError(f"ring period {period * 1e12:.1f} ps, the deck did not run as written")
    if not seconds > 0:
        raise SpeedError(f"CPU time of {seconds} s")
    return 1e3 * seconds / points, points


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    spicerun.spiceinit(folder)
    stdout, stderr, code, seconds = spicerun.batch(["ngspice", "-b", str(DECK)], folder, "reference_speed")
    log = stdout + stderr
    (folder / "reference_speed.log").write_text(log)
    if code != 0:
        raise SpeedError(f"ngspice exit {code}, {spicerun.first_error(stderr, stdout)}")
    fault = spicerun.log_fault(log)
    if fault:
        raise SpeedError(fault)
    milliseconds, points = speed(log, seconds)
    line = (f"reference deck {milliseconds:.3f} ms a point "
            f"({points} points, {seconds:.1f} CPU-seconds, {DECK.relative_to(ROOT)})")
    (folder / RESULT).write_text(line + "\n")
    return line


def main():
    parser = argparse.ArgumentParser(description="time the reference deck on this machine")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "refspeed")
    options = parser.parse_args()
    try:
        print(f"refspeed: {run(options.out)}")
    except (SpeedError, SpiceError, OSError) as error:
        print(f"refspeed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
