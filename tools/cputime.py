#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cputime.py   ngspice CPU time of a sign-off run, by bench and corner
# ----------------------------------------------------------------------------
# Sums the cpu.txt records that benches/spicerun.py writes beside each deck.
# A sign-off run keeps a bench's runs in build/signoff/NAME/spec/BENCH/RUN/,
# where RUN is a corner with its temperature, such as tt_temp_-40.
#
#     python3 tools/cputime.py build/signoff/pll/spec build/signoff/pll/faults/*/run/spec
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
    """CPU seconds by (bench, corner), the slowest deck as (seconds, points, path),
    and the benches with no ngspice record (the logic bench runs none)."""
    spec = Path(spec)
    runs = sorted(path for path in spec.glob("*/*") if path.is_dir())
    if not runs:
        raise RecordError(f"no bench run folders under {spec}")
    table, slowest, silent = defaultdict(float), (0.0, 0, ""), set()
    for run in runs:
        bench = run.parent.name
        records = sorted(run.glob("**/cpu.txt"))
        if not records:
            silent.add(bench)
        for path in records:
            for deck, seconds, points in read_record(path):
                table[bench, corner_of(run.name)] += seconds
                if seconds > slowest[0]:
                    slowest = (seconds, points, f"{path.parent.relative_to(spec)}/{deck}")
    silent -= {bench for bench, _ in table}
    return dict(table), slowest, sorted(silent)


def table_text(table, slowest, silent):
    corners = sorted({corner for _, corner in table})
    lines = [f"{'bench':10s}" + "".join(f"{c:>9s}" for c in corners) + f"{'all':>9s}   (CPU minutes)"]
    for bench in sorted({bench for bench, _ in table}):
        row = [table.get((bench, c), 0.0) / 60 for c in corners]
        lines.append(f"{bench:10s}" + "".join(f"{v:9.1f}" for v in row) + f"{sum(row):9.1f}")
    lines.append(f"{'all':10s}" + " " * 9 * len(corners) + f"{sum(table.values()) / 60:9.1f}")
    seconds, points, deck = slowest
    per_point = f", {seconds / points * 1e3:.1f} ms a point" if points else ""
    if deck:
        lines.append(f"slowest deck: {deck}, {seconds / 60:.1f} CPU-minutes, {points} time points{per_point}")
    if silent:
        lines.append(f"no ngspice record: {', '.join(silent)}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="ngspice CPU time of a sign-off run")
    parser.add_argument("spec", type=Path, nargs="+",
                        help="spec folders of a run, such as build/signoff/pll/spec")
    options = parser.parse_args()
    try:
        tables = [(folder, *totals(folder)) for folder in options.spec]
    except (OSError, RecordError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        sys.exit(1)
    for folder, table, slowest, silent in tables:
        print(f"{folder}\n{table_text(table, slowest, silent)}\n")


if __name__ == "__main__":
    main()
