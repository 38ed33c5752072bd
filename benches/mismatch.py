#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py   Pump UP/DN match under random threshold offsets
# ----------------------------------------------------------------------------

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, read_wrdata, ring_gain, spur_dbc  # noqa: E402
from pump import (COARSE_BANDS, FREF, KVCO_MID, KVCO_STEP, KVCO_TARGET,  # noqa: E402
                  STATES, TRIM_MAX, TRIM_MIN, BenchError, NoLockedState, environment,
                  fixture, leak_pct, match_pct, spur_point, worst)

SEEDS   = range(1, 31)
SIGMA   = 0.015
CELLS   = ("bias", "cp", "cpamp")
CODES   = (TRIM_MIN, TRIM_MAX)
VOUTS   = (0.20, 0.35, 0.50)
SWEEP   = (0.35, 0.31, 0.27, 0.24, 0.22, 0.20, 0.39, 0.43, 0.45, 0.47, 0.49, 0.50)
WORKERS = 2

# instance of each cell in the deck
INSTANCES = {"bias": "xbias", "cp": "xcp", "cpamp": "xamp"}


# ------------------------------------------------------------ offsets ---

def devices(text):
    """(cell, name, line index) of every transistor of the pump cells."""
    inside, found = None, []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] if len(words) > 1 else None
        elif keyword == ".ends":
            inside = None
        elif inside in CELLS and words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise BenchError(f"line {number + 1} already sets delvtrand")
            found.append((inside, words[0], number))
    cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise BenchError(f"netlist has no subcircuit {', '.join(missing)}")
    return found


def draws(count, seed):
    """Offsets in V, one generator a seed, in netlist order."""
    return np.random.default_rng(seed).normal(0.0, SIGMA, count)


def randomize(text, seed):
    """The netlist with delvtrand written on every transistor of the pump cells."""
    lines = text.splitlines()
    found = devices(text)
    for (_, _, number), offset in zip(found, draws(len(found), seed)):
        lines[number] += f" delvtrand={offset:.6f}"
    return "\n".join(lines) + "\n", len(found)


def instance(cell, name):
    """Flat ngspice name of a device inside one of the deck's cells."""
    return f"{name[0]}.{INSTANCES[cell]}.{name}".lower()


def alters(found, seed):
    """Control lines that give every device the offsets of one seed.

    The values are rounded as randomize writes them, so a seed gives the
    same circuit whether its offsets are set on the line or by alter.
    """
    return [f"alter @{instance(cell, name)}[delvtrand]={offset:.6f}"
            for (cell, name, _), offset in zip(found, draws(len(found), seed))]


# ------------------------------------------------------------ decks ---

def bench(header, netlist, code, state, title):
    """The pump fixture held at one trim code and one command state."""
    up, dn = STATES[state]
    trims = "\n".join(f"vseltrim{bit} seltrim{bit} 0 {code >> bit & 1}\n"
                      f"btrim{bit} trim{bit} 0 v = v(vdd) * v(seltrim{bit})"
                      for bit in range(5))
    text = fixture(header, netlist, title, trims)
    for source, level in (("vselup selup", up), ("vseldn seldn", dn),
                          ("vvout vout", SWEEP[0])):
        text, count = re.subn(rf"(?m)^{source} 0 \S+$", f"{source} 0 {level}", text)
        if count != 1:
            raise BenchError(f"the pump fixture has no source {source.split()[0]}")
    return text


def stepped(text):
    """The fixture with vout set by a piecewise-linear map of a swept index.

    A DC sweep takes one step, and SWEEP is closer outside the lock
    window, so vout follows the index and each point is still solved from
    the one before. The sweep starts at 0.35 V, where both return buffers
    follow vout. Started at 0.2 V, where the UP buffer holds its level,
    one seed at ss and code 8 found no operating point from the nodeset.
    """
    points = ", ".join(f"{index}, {vout}" for index, vout in enumerate(SWEEP))
    text, count = re.subn(r"(?m)^vvout vout 0 \S+$",
                          "vvout vout force 0\nvstep step 0 0\n"
                          f"bforce force 0 v = pwl(v(step), {points})", text)
    if count != 1:
        raise BenchError("the pump fixture has no source vvout")
    return text


def nominal_deck(header, netlist, code, state, path):
    return (bench(header, netlist, code, state, f"pump, no offsets, code {code} {state}")
            + f"""
* ---------------------------------------------------------------- analysis
.control
op
set width=400
print all > {path}
.endc
.end
""")


def seed_deck(header, netlist, code, state, nodes, seeds, found, folder):
    """Every seed in one process, each started from the nominal solution.

    Without the nodeset every seed needs gmin stepping. Reltol is tightened
    to 1e-5 because at the default a seed found from the nodeset can land
    0.02 % of Icp away from the same seed solved from scratch. The plots are
    destroyed after each wrdata because alter slows down as they pile up.
    """
    lines = []
    for seed in seeds:
        lines += alters(found, seed)
        lines += [f"print @{instance(*found[-1][:2])}[delvtrand]",
                  f"dc vstep 0 {len(SWEEP) - 1} 1",
                  f"wrdata {folder / f'seed{seed}_{code}_{state}.dat'} i(vvout)",
                  "destroy all"]
    analyses = "\n".join(lines)
    start = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items())
    return (stepped(bench(header, netlist, code, state,
                          f"pump match, code {code} {state}, seeds {seeds[0]} to {seeds[-1]}"))
            + f"""
* ---------------------------------------------------------------- start
.options reltol=1e-5
{start}

* ---------------------------------------------------------------- analysis
.control
{analyses}
.endc
.end
""")


# ------------------------------------------------------------ results ---

def node_voltages(path):
    """Circuit node voltages of an operating point printed by print all.

    Branch currents and the internal nodes of devices (names with #) are
    left out, because .nodeset takes circuit nodes only.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    nodes = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            value = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}: {found[1]} is {found[2]!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {found[1]} is {found[2]}")
        if "#" not in found[1]:
            nodes[found[1]] = value
    if "vout" not in nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def applied(log, found, seeds):
    """Check that the last device holds each seed's offset after the alters."""
    name = instance(*found[-1][:2])
    printed = re.findall(rf"(?im)^\s*@{re.escape(name)}\[delvtrand\]\s*=\s*(\S+)", log)
    if len(printed) != len(seeds):
        raise BenchError(f"{len(printed)} of {len(seeds)} offset checks in the log")
    for seed, value in zip(seeds, printed):
        expected = float(f"{draws(len(found), seed)[-1]:.6f}")
        if abs(float(value) - expected) > 6e-7:
            raise BenchError(f"seed {seed}: {name} holds delvtrand {value}, "
                             f"not {expected}")


def sweep_currents(path, seed):
    """Output current at every point of SWEEP from one seed's sweep."""
    index, value = read_wrdata(path, ["i(vvout)"])["i(vvout)"]
    if index.size != len(SWEEP) or not np.allclose(index, np.arange(len(SWEEP)), atol=1e-6):
        raise BenchError(f"seed {seed}: {path} does not hold the {len(SWEEP)} points of the sweep")
    return value


def currents(path, seed):
    """Pump current at VOUTS from one seed's sweep."""
    return sweep_currents(path, seed)[[SWEEP.index(vout) for vout in VOUTS]]


def figures(folder, seed):
    """Mismatch in % at every (code, vout) for one seed."""
    result = {}
    for code in CODES:
        up = currents(folder / f"seed{seed}_{code}_up.dat", seed)
        dn = currents(folder / f"seed{seed}_{code}_dn.dat", seed)
        for vout, figure in zip(VOUTS, match_pct(up, -dn)):
            result[(code, vout)] = figure
    return result


# ------------------------------------------------------------ runs ---

def run_state(header, netlist, folder, code, state, found):
    """Solve one code and state for every seed from the nominal solution."""
    name = f"{state}{code}"
    nominal = folder / f"nominal_{name}.txt"
    nominal.unlink(missing_ok=True)
    spicerun.run(nominal_deck(header, netlist, code, state, nominal), folder,
                 f"nominal_{name}", analyses=1)
    nodes = node_voltages(nominal)

    seeds = list(SEEDS)
    for seed in seeds:
        (folder / f"seed{seed}_{code}_{state}.dat").unlink(missing_ok=True)
    try:
        log = spicerun.run(seed_deck(header, netlist, code, state, nodes, seeds, found, folder),
                           folder, f"seeds_{name}", analyses=len(seeds))
    except spicerun.SpiceError:
        log = retry_unsolved(header, netlist, folder, code, state, found, seeds, name)
    applied(log, found, seeds)


def unsolved(log, seeds):
    """Seeds whose sweep did not finish, from the stdout part of a seed deck's log."""
    parts = re.split(r"(?im)^\s*@\S+\[delvtrand\]\s*=.*$", log)[1:]
    if len(parts) != len(seeds):
        raise BenchError(f"{len(parts)} of {len(seeds)} seeds started in the log")
    return [seed for seed, part in zip(seeds, parts) if "No. of Data Rows" not in part]


def retry_unsolved(header, netlist, folder, code, state, found, seeds, name):
    """Solve again from scratch the seeds that found no solution from the nodeset.

    A few seeds find no operating point from the nominal solution, though
    gmin stepping from scratch solves them. Their sweeps are run again in
    a deck of their own without the nodeset, and every other seed keeps
    its sweep. More than a tenth of the seeds unsolved fails the bench.
    """
    log = (folder / f"seeds_{name}.log").read_text()
    failed = unsolved(log, seeds)
    if not failed or len(failed) > len(seeds) // 10:
        raise BenchError(f"seeds_{name}: {len(failed)} seeds unsolved, see "
                         f"{folder / f'seeds_{name}.log'}")
    for seed in failed:
        (folder / f"seed{seed}_{code}_{state}.dat").unlink(missing_ok=True)
    again = spicerun.run(seed_deck(header, netlist, code, state, {}, failed, found, folder),
                         folder, f"seeds_{name}_again", analyses=len(failed))
    applied(again, found, failed)
    return log


# ------------------------------------------------------------ off-state leak ---
# The off state is swept like the up and down states, so each seed's leak
# is read against its own Icp at the same code and vout.

LOCK_WINDOW = (0.27, 0.43)
LEAK_STATES = ("off", "up", "dn")


def leak_sweeps(folder, seed):
    """{code: {state: {"vout": SWEEP, "i(vvout)": current}}} of one seed."""
    return {code: {state: {"vout": np.asarray(SWEEP),
                           "i(vvout)": sweep_currents(folder / f"seed{seed}_{code}_{state}.dat",
                                                      seed)}
                   for state in LEAK_STATES}
            for code in CODES}


def leak_figures(sweeps):
    """Off-state leak in % of Icp at every (code, vout) of one seed's sweeps."""
    result = {}
    for code, data in sweeps.items():
        figures = leak_pct(data["off"]["i(vvout)"], data["up"]["i(vvout)"],
                           data["dn"]["i(vvout)"])
        for vout, figure in zip(SWEEP, figures):
            result[(code, vout)] = figure
    return result


def worst_leak(leaks, window=None):
    """((seed, code, vout), value) of the largest leak, inside window if given."""
    low, high = window if window else (min(SWEEP), max(SWEEP))
    inside = {(seed, *key): value for seed, row in leaks.items()
              for key, value in row.items() if low - 1e-9 <= key[1] <= high + 1e-9}
    return worst(inside)


def offset_netlist(netlist, seed, folder):
    """The cells file with one seed's offsets written on every device line."""
    text, _ = randomize(Path(netlist).read_text(), seed)
    path = Path(folder) / f"netlist.seed{seed}.spice"
    path.write_text(text)
    return path


def seed_spur(folder, header, netlist, seed, sweeps, code, vout, log=print):
    """Spur in dBc of one seed at one code and vout, by the pump bench's spur deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = offset_netlist(netlist, seed, folder)
    band, gain = spur_gain(folder / "ring", Path(header).read_text(), cells.read_text(), vout)
    point = spur_point(folder, header, cells, sweeps[code], code, vout, gain)
    figure = spur_dbc(point["ripple"], gain, FREF)
    log(f"spur: seed {seed}, code {code}, vout {vout:.2f} V, band {band} at "
        f"{gain / 1e9:.3f} GHz/V, {point['runs']} runs, offset {point['offset'] * 1e12:.3f} ps, "
        f"charge {point['charge'] * 1e18:.2f} aC, a1 {point['ripple'] * 1e6:.2f} uV")
    return figure


def spur_gain(folder, header, netlist, vout):
    """Band nearest the pump bench's target and the ring gain at vout, as kvco_run."""
    coarse = {}
    for band in COARSE_BANDS:
        (_, frequency), = osc.tuning_curve(header, netlist, band, [KVCO_MID], folder,
                                           max_step=osc.EDGE_STEP)
        coarse[band] = frequency
    band = min(range(osc.BANDS), key=lambda b: abs(osc.predict(coarse, b) - KVCO_TARGET))
    low, high = osc.tuning_curve(header, netlist, band, [vout - KVCO_STEP, vout + KVCO_STEP],
                                 folder, osc.predict(coarse, band), osc.EDGE_STEP)
    return band, ring_gain(low, high)


def leak_report(header, netlist, folder, found, log=print):
    """Print leak_lock_pct, leak_pct and spur_dbc of the 30 seeds."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for job in [pool.submit(run_state, header, netlist, folder, code, "off", found)
                    for code in CODES]:
            job.result()
    sweeps = {seed: leak_sweeps(folder, seed) for seed in SEEDS}
    leaks = {seed: leak_figures(sweeps[seed]) for seed in SEEDS}

    log("seed  " + "  ".join(f"{code:2d}@lock {code:2d}@all" for code in CODES)
        + "   (worst leak, % of Icp)")
    for seed in SEEDS:
        row = []
        for code in CODES:
            mine = {seed: {key: value for key, value in leaks[seed].items() if key[0] == code}}
            row += [worst_leak(mine, LOCK_WINDOW)[1], worst_leak(mine)[1]]
        log(f"{seed:4d}  " + "  ".join(f"{value:7.4f}" for value in row))

    (seed, code, vout), lock = worst_leak(leaks, LOCK_WINDOW)
    log(f"worst lock-window leak at seed {seed}, code {code}, vout {vout:.2f} V")
    (wide_seed, wide_code, wide_vout), wide = worst_leak(leaks)
    log(f"worst leak at seed {wide_seed}, code {wide_code}, vout {wide_vout:.2f} V")
    log(f"leak_lock_pct = {lock:.4f}")
    log(f"leak_pct = {wide:.4f}")

    # A seed that holds no locked state, or whose spur deck finds no
    # operating point, prints no spur. The missing spur_dbc fails its row,
    # and the match and leak figures above still stand.
    try:
        spur = seed_spur(folder / "spur", header, netlist, seed, sweeps[seed], code, vout, log)
    except (NoLockedState, spicerun.SpiceError) as error:
        log(f"spur: no figure, {error}")
        print(f"mismatch: no spur on seed {seed}, {error}", file=sys.stderr)
        return
    log(f"spur_dbc = {spur:.2f}")


# ------------------------------------------------------------ main ---

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = devices(netlist.read_text())
    print(f"{len(found)} transistors, delvtrand sigma {SIGMA * 1e3:.0f} mV, seeds "
          f"{SEEDS[0]} to {SEEDS[-1]}, codes {CODES}, vout {VOUTS} V")

    states = [(code, state) for code in CODES for state in ("up", "dn")]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for job in [pool.submit(run_state, header, netlist, folder, code, state, found)
                    for code, state in states]:
            job.result()
    results = {seed: figures(folder, seed) for seed in SEEDS}

    print("seed  " + "  ".join(f"{code:2d}@{vout:.2f}" for code in CODES for vout in VOUTS))
    everything = {}
    for seed in SEEDS:
        row = results[seed]
        print(f"{seed:4d}  " + "  ".join(f"{row[(code, vout)]:7.4f}"
                                         for code in CODES for vout in VOUTS))
        for key, figure in row.items():
            everything[(seed, *key)] = figure
    (seed, code, vout), value = worst(everything)
    print(f"worst at seed {seed}, code {code}, vout {vout:.2f} V")
    print(f"mismatch_pct = {value:.2f}")

    leak_report(header, netlist, folder, found)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError, osc.BenchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
