#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cputime.py   ngspice CPU time of a sign-off run, by bench and corner
# ----------------------------------------------------------------------------
# Sums the cpu.txt records that benches/spicerun.py writes beside each deck.
# A sign-off run keeps a bench's runs in build/signoff/NAME/spec/BENCH/RUN/,
# where RUN is a corner with its temperature, such as tt_temp_-40.
#
#     python3 tools/cputime.py build/signoff/pll/spec
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RecordError(Exception):
    pass


def read_record(path):
    """(deck, cpu seconds, time points) of each line of one cpu.txt."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            seconds, points = float(words[1]), int(words[2])
            if seconds < 0 or points < 0:
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot read {line!r}") from None
        rows.append((words[0], seconds, points))
    return rows


def corner_of(run):
    """The corner of a run folder's name: tt_temp_-40 is tt."""
    return run.split("_", 1)[0]


def totals(spec):
    """CPU seconds by (bench, corner), and the slowest deck as (seconds, points, path)."""
    spec = Path(spec)
    records = sorted(spec.glob("*/*/**/cpu.txt"))
    if not records:
        raise RecordError(f"no cpu.txt under {spec}")
    table, slowest = defaultdict(float), (0.0, 0, "")
    for path in records:
        bench, run = path.relative_to(spec).parts[:2]
        for deck, seconds, points in read_record(path):
            table[bench, corner_of(run)] += seconds
            if seconds > slowest[0]:
                slowest = (seconds, points, f"{path.parent.relative_to(spec)}/{deck}")
    return dict(table), slowest


def main():
    parser = argparse.ArgumentParser(description="ngspice CPU time of a sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/pll/spec")
    options = parser.parse_args()
    try:
        table, slowest = totals(options.spec)
    except (OSError, RecordError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        sys.exit(1)
    corners = sorted({corner for _, corner in table})
    print(f"{'bench':10s}" + "".join(f"{c:>9s}" for c in corners) + f"{'all':>9s}   (CPU minutes)")
    for bench in sorted({bench for bench, _ in table}):
        row = [table.get((bench, c), 0.0) / 60 for c in corners]
        print(f"{bench:10s}" + "".join(f"{v:9.1f}" for v in row) + f"{sum(row):9.1f}")
    print(f"{'all':10s}" + " " * 9 * len(corners) + f"{sum(table.values()) / 60:9.1f}")
    seconds, points, deck = slowest
    per_point = f", {seconds / points * 1e3:.1f} ms a point" if points else ""
    print(f"slowest deck: {deck}, {seconds / 60:.1f} CPU-minutes, {points} time points{per_point}")


if __name__ == "__main__":
    main()
