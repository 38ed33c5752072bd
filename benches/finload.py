#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finload.py   Kit-cell rings against the per-fin load
# ----------------------------------------------------------------------------
"""Rings of extracted kit cells against their schematics, bare and loaded.

Runs benches/decks/finload_ring.sp for every cell at every corner, from the
runnable cells that tools/kit_cells.py wrote into the same folder.

    python3 benches/finload.py --out build/finload INVx1 INVx4 INVx8 NAND2xp5
"""

import argparse
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decks" / "finload_ring.sp"
PIN_DECK = ROOT / "benches" / "decks" / "finload_pin.sp"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
RINGS = ("ext", "sch", "fin")
EDGES = ("rise", "fall")
TERMS = ("cfin_sd", "cfin_gate", "cfin_gc")
TOLERANCE = 0.05

# The slowest ring needs six rising edges, the last one measured.
STOP = {"tt": "1.5n", "ss": "2.2n", "ff": "1.2n"}


class CheckError(Exception):
    pass


# ------------------------------------------------------------- values ---

def corners(path=LIMITS):
    """{name: (process, vdd, temp)} of the sign-off corners."""
    table = tomllib.loads(Path(path).read_text())
    return {corner["name"]: (corner["process"], corner["vdd"], corner["temp"])
            for corner in table["corner"]}


def wire_values(path=spicerun.WIRES):
    """cfin_sd, cfin_gate and cfin_gc of the wire-load file, in fF."""
    text = Path(path).read_text()
    values = []
    for term in TERMS:
        found = re.findall(rf"(?m)^\.param\s+{term}\s*=\s*([0-9.eE+-]+)f\s*$", text)
        if len(found) != 1:
            raise CheckError(f"{path}: {term} is not set once in fF")
        values.append(float(found[0]))
    return values


# --------------------------------------------------------------- deck ---

def settings(folder, corner, cell, values):
    """The deck's settings group for one run."""
    process, vdd, temp = corners()[corner]
    folder = Path(folder).resolve()
    return [f".param vdd={vdd:.3f} tstop={STOP[corner]} tmax=1p",
            f".temp {temp}",
            f".include {folder / f'models_{process}.sp'}",
            f".include {folder / f'{cell}.sp'}",
            ".param " + " ".join(f"{term}={value:.6g}f" for term, value in zip(TERMS, values))]


def deck(folder, corner, cell, values, template=DECK):
    """The committed deck with its settings group replaced."""
    text = Path(template).read_text()
    group = re.search(r"(?m)^\* -+ settings -+\n((?:\..*\n)+)", text)
    if not group:
        raise CheckError(f"{template} has no settings group")
    body = "\n".join(settings(folder, corner, cell, values)) + "\n"
    return text[:group.start(1)] + body + text[group.end(1):]


def run_pin(folder, corner, cell, values, tag):
    """Input capacitance of the three stages in fF, rising and falling."""
    name = f"pin_{corner}_{cell}{tag}"
    text = spicerun.run(deck(folder, corner, cell, values, PIN_DECK), Path(folder) / name, name)
    charges = spicerun.measures(text, [f"{ring}_{edge}" for ring in RINGS for edge in EDGES])
    return pin_caps(charges, corners()[corner][1])


def run(folder, corner, cell, values, tag):
    """Frequencies of the three rings in GHz. Each run has its own folder,
    because ngspice reads the .spiceinit that a parallel run may be writing."""
    name = f"{corner}_{cell}{tag}"
    text = spicerun.run(deck(folder, corner, cell, values), Path(folder) / name, name)
    periods = spicerun.measures(text, [f"{ring}_period" for ring in RINGS])
    return frequencies(periods)


# ------------------------------------------------------------- ratios ---

def frequencies(periods):
    """{ring: GHz} from {ring_period: seconds}."""
    found = {}
    for ring in RINGS:
        period = periods.get(f"{ring}_period")
        if period is None or not period > 0:
            raise CheckError(f"{ring} ring has no positive period ({period})")
        found[ring] = 1e-9 / period
    return found


def pin_caps(charges, vdd):
    """{ring_edge: fF} from the driver's charge in coulombs. The source
    current is negative while it charges the input, so a rising edge must
    read a negative charge and a falling edge a positive one."""
    caps = {}
    for ring in RINGS:
        for edge, sign in zip(EDGES, (-1, 1)):
            key = f"{ring}_{edge}"
            value = sign * charges[key] / vdd * 1e15
            if not value > 0:
                raise CheckError(f"{key} charge {charges[key]:.3g} C has the wrong sign")
            caps[key] = value
    return caps


def ratios(freq):
    """ext/sch, fin/sch and fin/ext of one run's ring frequencies."""
    return {"ext/sch": freq["ext"] / freq["sch"],
            "fin/sch": freq["fin"] / freq["sch"],
            "fin/ext": freq["fin"] / freq["ext"]}


def verdict(rows, tolerance=TOLERANCE):
    """'within' if every fin/ext is inside 1 +- tolerance, else the worst one."""
    worst = max(rows, key=lambda row: abs(row["fin/ext"] - 1))
    if abs(worst["fin/ext"] - 1) <= tolerance:
        return "within"
    return f"outside at {worst['cell']} {worst['corner']} ({worst['fin/ext']:.3f})"


def table(rows):
    lines = [f"{'cell':10s} {'corner':6s} {'ext GHz':>8s} {'sch GHz':>8s} {'fin GHz':>8s} "
             f"{'ext/sch':>8s} {'fin/sch':>8s} {'fin/ext':>8s}"]
    for row in rows:
        lines.append(f"{row['cell']:10s} {row['corner']:6s} {row['ext']:8.3f} {row['sch']:8.3f} "
                     f"{row['fin']:8.3f} {row['ext/sch']:8.3f} {row['fin/sch']:8.3f} "
                     f"{row['fin/ext']:8.3f}")
    return lines


# --------------------------------------------------------------- main ---

def pins(folder, jobs, values, tag, workers):
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run_pin(folder, *job, values, tag), jobs))
    lines = [f"{'cell':10s} {'corner':6s} " + " ".join(f"{ring + ' ' + edge:>9s}" for ring in RINGS for edge in EDGES)]
    for (corner, cell), caps in zip(jobs, results):
        lines.append(f"{cell:10s} {corner:6s} " + " ".join(
            f"{caps[f'{ring}_{edge}']:9.4f}" for ring in RINGS for edge in EDGES))
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (Path(folder) / f"pins{tag}.txt").write_text(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "finload")
    parser.add_argument("--corner", action="append", help="corner names, all by default")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="factor on all three values of the wire-load file")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pin", action="store_true", help="input capacitance instead of rings")
    args = parser.parse_args(argv)

    names = args.corner or list(corners())
    unknown = [name for name in names if name not in corners()]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    missing = [cell for cell in args.cells if not (args.out / f"{cell}.sp").is_file()]
    if missing:
        parser.error(f"no runnable {', '.join(missing)} in {args.out}, run tools/kit_cells.py first")
    values = [value * args.scale for value in wire_values()]
    tag = "" if args.scale == 1.0 else f"_x{args.scale:g}"

    jobs = [(corner, cell) for corner in names for cell in args.cells]
    if args.pin:
        return pins(args.out, jobs, values, tag, args.jobs)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(args.out, *job, values, tag), jobs))
    rows = [{"cell": cell, "corner": corner, **freq, **ratios(freq)}
            for (corner, cell), freq in zip(jobs, results)]

    lines = [" ".join(f"{term}={value:.6g}f" for term, value in zip(TERMS, values))]
    lines += table(rows)
    lines.append(f"fin/ext {verdict(rows)} {TOLERANCE:.0%}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.1f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (args.out / f"ratios{tag}.txt").write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SpiceError, CheckError, OSError) as error:
        print(f"finload: {error}", file=sys.stderr)
        sys.exit(1)
