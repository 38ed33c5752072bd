#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_ends.py   osc figures at each corner and temperature end
# ----------------------------------------------------------------------------
# Reads the values.csv that make osc-ends keeps from each corner's run of
# signoff sim, in FOLDER/CORNER/values.csv.
#
#     python3 tools/osc_ends.py --out build/osc-ends/table.txt build/osc-ends tt ss ff
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pll.toml"
FIGURES = ["fmin_ghz", "fmax_ghz", "overlap_pct", "top_edge_ghz", "bottom_edge_ghz"]
ENDS = [-40, 125]


class EndsError(Exception):
    pass


def spec_rows(config=CONFIG):
    """{figure: (row, bound, limit)} of the osc figures, bound being min or max."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    rows = {}
    for spec in specs:
        figure = spec.get("figure", "").removeprefix("osc.")
        if figure in FIGURES:
            bound = "min" if "min" in spec else "max"
            rows[figure] = (spec["name"], bound, float(spec[bound]))
    absent = [figure for figure in FIGURES if figure not in rows]
    if absent:
        raise EndsError(f"{config} has no row for osc.{', osc.'.join(absent)}")
    return rows


def read_values(path, corner, rows):
    """{(figure, temp): value} of one corner's values.csv, with the figures it lacks."""
    figure_of = {row: figure for figure, (row, _, _) in rows.items()}
    values = {}
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except OSError as error:
        raise EndsError(f"cannot read {path}: {error.strerror}") from None
    for number, record in enumerate(records, 2):
        figure = figure_of.get(record.get("row"))
        if figure is None:
            continue
        where = re.fullmatch(rf"{corner} temp=(-?\d+)", record.get("where") or "")
        try:
            if not where:
                raise ValueError
            values[figure, int(where[1])] = float(record["value"])
        except (TypeError, ValueError):
            raise EndsError(f"{path}:{number}: cannot read {record}") from None
    absent = [f"{corner} {figure} at {temp} C" for figure in FIGURES for temp in ENDS
              if (figure, temp) not in values]
    return values, absent


def binding_end(values, figure, bound):
    """The temperature end nearest the limit: the lower value for a min row."""
    pick = min if bound == "min" else max
    return pick(ENDS, key=lambda temp: values[figure, temp])


def table(corners, folder, rows):
    """The table text, and the figures that no run gave."""
    values, absent = {}, []
    for corner in corners:
        values[corner], missing = read_values(Path(folder) / corner / "values.csv", corner, rows)
        absent += missing

    lines = [f"{'Figure':<17}{'Limit':<10}{'Corner':<8}{'-40 C':>10}{'125 C':>10}   Binds"]
    for figure in FIGURES:
        _, bound, limit = rows[figure]
        for corner in corners:
            found = values[corner]
            cells = [f"{found[figure, temp]:>10g}" if (figure, temp) in found else f"{'missing':>10}"
                     for temp in ENDS]
            end = f"{binding_end(found, figure, bound)} C" if not any("missing" in c for c in cells) else "-"
            lines.append(f"{figure:<17}{bound + ' ' + f'{limit:g}':<10}{corner:<8}{''.join(cells)}   {end}")
    return "\n".join(lines) + "\n", absent


def main(arguments=None):
    parser = argparse.ArgumentParser(description="osc figures at each corner and temperature end")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        text, absent = table(options.corners, options.folder, spec_rows())
    except EndsError as error:
        print(f"osc_ends: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(text, end="")
    if absent:
        print(f"osc_ends: no value of {', '.join(absent)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
