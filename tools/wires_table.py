#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wires_table.py   Rows at two wire loads, side by side
# ----------------------------------------------------------------------------
# Reads the values.csv of two sign-off runs (spec folder) and the limits of
# signoff/pll.limits.toml and signoff/pll.toml, and prints an RST table of
# each row's figure and margin in both runs, corner by corner.
#
#     python3 tools/wires_table.py SINGLE/values.csv DOUBLE/values.csv [DOUBLE ...] [--row NAME ...]
#
# A later DOUBLE replaces every row that it holds, for a bench run again
# on its own.
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"]


class TableError(Exception):
    pass


def limits(paths=CONFIGS):
    """{row: (min, max, unit)} of every [[spec]] row."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


def margin(value, low, high):
    """Distance to the nearer limit; negative when a limit is missed."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise TableError("a row with no limit has no margin")
    return min(sides)


def read_values(path):
    """{(row, where): value} of a values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(str(error)) from None
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            values[row["row"], row["where"]] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}:{number}: cannot read {row}") from None
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def replaced(runs):
    """{(row, where): value} of several runs, a later run replacing every row it holds."""
    values = {}
    for run in runs:
        again = {row for row, _ in run}
        values = {key: value for key, value in values.items() if key[0] not in again} | run
    return values


def table(single, double, rows, only=()):
    keys = sorted(set(single) | set(double))
    if only:
        missing = sorted(set(only) - {row for row, _ in keys})
        if missing:
            raise TableError(f"neither run holds the rows {', '.join(missing)}")
        keys = [key for key in keys if key[0] in only]
    lines = []
    for key in keys:
        row, where = key
        if row not in rows:
            raise TableError(f"row {row} has no limit in the configuration")
        low, high, unit = rows[row]
        cells = [row, where]
        for values in (single, double):
            if key in values:
                value = values[key]
                cells += [f"{value:.4g}", f"{margin(value, low, high):.4g}"]
            else:
                cells += ["not run", ""]
        lines.append(cells)
    header = ["Row", "Where", "0.15 fF", "Margin", "0.30 fF", "Margin"]
    widths = [max(len(str(c)) for c in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip() for cells in lines]
    return "\n".join(out + [rule])


def main():
    parser = argparse.ArgumentParser(description="rows at two wire loads, side by side")
    parser.add_argument("single", type=Path)
    parser.add_argument("double", type=Path, nargs="+")
    parser.add_argument("--row", action="append", default=[], help="only this row (repeatable)")
    options = parser.parse_args()
    try:
        double = replaced([read_values(path) for path in options.double])
        print(table(read_values(options.single), double, limits(), options.row))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wires_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
