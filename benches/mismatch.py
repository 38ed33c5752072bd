#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py   Pump match and trim ratio under threshold offsets
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

# The model package goes on the path ahead of benches/, whose model.py is
# the model bench.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import Params  # noqa: E402
from model.calibrate import calibrate  # noqa: E402
from model.linear import margins  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import merge  # noqa: E402
import osc  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from pump import (STATES, TRIM_MAX, TRIM_MIN, BenchError, environment,  # noqa: E402
                  fixture, leak_pct, match_pct, trim_sources, worst)

SEEDS   = range(1, 31)
SIGMA   = 0.015
CELLS   = ("bias", "cp", "cpamp", "calref")
PUMP    = ("bias", "cp", "cpamp")
CODES   = (TRIM_MIN, TRIM_MAX)
VOUTS   = (0.20, 0.35, 0.50)
WORKERS = 2

# off-state sweeps out from LEAK_START, over the lock window where
# calibration puts vctrl and to the two ends of the output range
LOCK_WINDOW = (0.27, 0.43)
LEAK_START  = 0.35
LEAK_SWEEPS = ((0.35, 0.43, 0.04), (0.35, 0.27, -0.04), (0.35, 0.50, 0.15), (0.35, 0.20, -0.15))

# instance of each cell in the deck
INSTANCES = {"bias": "xbias", "cp": "xcp", "cpamp": "xamp", "calref": "xcalref"}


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


def alters(found, seed, cells=PUMP):
    """Control lines that give every device of cells the offsets of one seed.

    The values are rounded as randomize writes them, so a seed gives the
    same circuit whether its offsets are set on the line or by alter.
    """
    return [f"alter @{instance(cell, name)}[delvtrand]={offset:.6f}"
            for (cell, name, _), offset in zip(found, draws(len(found), seed)) if cell in cells]


def last(found, cells=PUMP):
    """Index and entry of the last device of cells, which the offset check reads."""
    index = max(k for k, (cell, _, _) in enumerate(found) if cell in cells)
    return index, found[index]


# ------------------------------------------------------------ decks ---

def bench(header, netlist, code, state, title):
    """The pump fixture held at one trim code and one command state."""
    up, dn = STATES[state]
    start = LEAK_START if state == "off" else VOUTS[0]
    trims = "\n".join(f"vseltrim{bit} seltrim{bit} 0 {code >> bit & 1}\n"
                      f"btrim{bit} trim{bit} 0 v = v(vdd) * v(seltrim{bit})"
                      for bit in range(5))
    text = fixture(header, netlist, title, trims)
    for source, level in (("vselup selup", up), ("vseldn seldn", dn),
                          ("vvout vout", start)):
        text, count = re.subn(rf"(?m)^{source} 0 \S+$", f"{source} 0 {level}", text)
        if count != 1:
            raise BenchError(f"the pump fixture has no source {source.split()[0]}")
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


def seed_deck(header, netlist, code, state, nodes, seeds, found, folder, sweeps=None):
    """Every seed in one process, each started from the nominal solution.

    Without the nodeset every seed needs gmin stepping. Reltol is tightened
    to 1e-5 because at the default a seed found from the nodeset can land
    0.02 % of Icp away from the same seed solved from scratch. The plots are
    destroyed after each wrdata because alter slows down as they pile up.

    In the off state the return buffers hold the off units' sources in a
    loop of high gain and no load, and a seed solved from the previous
    seed's last point, or from vout = 0.2 V, can spend minutes in gmin
    stepping. Each off-state seed therefore starts afresh (reset) from the
    nominal solution at LEAK_START, where both buffers follow vout, and is
    swept outwards.
    """
    sweeps = sweeps or [(VOUTS[0], VOUTS[-1], VOUTS[1] - VOUTS[0])]
    lines = []
    for seed in seeds:
        lines += alters(found, seed)
        lines.append(f"print @{instance(*last(found)[1][:2])}[delvtrand]")
        for number, (start, stop, step) in enumerate(sweeps):
            name = f"seed{seed}_{code}_{state}" + (f"_{number}" if len(sweeps) > 1 else "")
            lines += [f"dc vvout {start} {stop} {step}",
                      f"wrdata {folder / f'{name}.dat'} i(vvout)"]
        lines.append("destroy all")
        if state == "off":
            lines.append("reset")
    return from_nodeset(bench(header, netlist, code, state,
                              f"pump match, code {code} {state}, seeds {seeds[0]} to {seeds[-1]}"),
                        nodes, lines)


def from_nodeset(text, nodes, lines):
    """A fixture deck started from the nominal solution, with lines as its control block."""
    analyses = "\n".join(lines)
    start = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items())
    return text + f"""
* ---------------------------------------------------------------- start
.options reltol=1e-5
{start}

* ---------------------------------------------------------------- analysis
.control
{analyses}
.endc
.end
"""


# ------------------------------------------------------------ results ---

def node_voltages(path, node="vout"):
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
    if node not in nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def applied(log, found, seeds, cells=PUMP):
    """Check that the last device holds each seed's offset after the alters."""
    index, entry = last(found, cells)
    name = instance(*entry[:2])
    printed = re.findall(rf"(?im)^\s*@{re.escape(name)}\[delvtrand\]\s*=\s*(\S+)", log)
    if len(printed) != len(seeds):
        raise BenchError(f"{len(printed)} of {len(seeds)} offset checks in the log")
    for seed, value in zip(seeds, printed):
        expected = float(f"{draws(len(found), seed)[index]:.6f}")
        if abs(float(value) - expected) > 6e-7:
            raise BenchError(f"seed {seed}: {name} holds delvtrand {value}, "
                             f"not {expected}")


def currents(path, seed):
    """Pump current magnitudes at VOUTS from one seed's sweep."""
    vout, value = read_wrdata(path, ["i(vvout)"])["i(vvout)"]
    if vout.size != len(VOUTS) or not np.allclose(vout, VOUTS, atol=1e-6):
        raise BenchError(f"seed {seed}: the sweep in {path} is not {VOUTS} V")
    return value


def figures(folder, seed):
    """Mismatch in % at every (code, vout) for one seed."""
    result = {}
    for code in CODES:
        up = currents(folder / f"seed{seed}_{code}_up.dat", seed)
        dn = currents(folder / f"seed{seed}_{code}_dn.dat", seed)
        for vout, figure in zip(VOUTS, match_pct(up, -dn)):
            result[(code, vout)] = figure
    return result


# ------------------------------------------------------------ leak ---
# The leak of a seed rises towards either end of the output range, where
# its off units start to conduct from their drain, so the off state is
# solved at both ends of the lock window and of the range. Icp at each
# point is interpolated from the seed's own UP and DN sweeps at VOUTS,
# which moves a leak figure by under 1 % of itself.

def sweep_points(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


def leak_grid():
    return np.unique(np.concatenate([sweep_points(*sweep) for sweep in LEAK_SWEEPS]))


def off_currents(folder, seed, code):
    """Off-state current into vout at every point of the leak grid."""
    points = {}
    for number, sweep in enumerate(LEAK_SWEEPS):
        path = Path(folder) / f"seed{seed}_{code}_off_{number}.dat"
        expected = sweep_points(*sweep)
        vout, current = read_wrdata(path, ["i(vvout)"], falling=sweep[2] < 0)["i(vvout)"]
        if vout.size != expected.size or not np.allclose(vout, expected, atol=1e-6):
            raise BenchError(f"seed {seed}: the off-state sweep in {path} is not "
                             f"{expected[0]:.2f} to {expected[-1]:.2f} V in {expected.size} points")
        points |= {round(float(v), 6): i for v, i in zip(vout, current)}
    return np.array([points[round(float(vout), 6)] for vout in leak_grid()])


def seed_leaks(off, up, dn):
    """Leak in % of Icp at every leak point, Icp interpolated from VOUTS."""
    up, dn = np.abs(np.asarray(up, dtype=float)), np.abs(np.asarray(dn, dtype=float))
    if up.size != len(VOUTS) or dn.size != len(VOUTS):
        raise BenchError(f"Icp needs {len(VOUTS)} points a side")
    grid = leak_grid()
    return leak_pct(off, np.interp(grid, VOUTS, up), np.interp(grid, VOUTS, dn))


def leak_figures(folder, seeds=SEEDS):
    """Leak in % of Icp at every (seed, code, vout) of the leak sweep."""
    result = {}
    for seed in seeds:
        for code in CODES:
            off = off_currents(folder, seed, code)
            up = currents(folder / f"seed{seed}_{code}_up.dat", seed)
            dn = currents(folder / f"seed{seed}_{code}_dn.dat", seed)
            for vout, figure in zip(leak_grid(), seed_leaks(off, up, dn)):
                result[(seed, code, float(vout))] = figure
    return result


def worst_leaks(leaks):
    """Worst leak over the lock window and over the whole sweep, with where each lies."""
    low, high = LOCK_WINDOW
    window = {key: value for key, value in leaks.items() if low - 1e-9 <= key[2] <= high + 1e-9}
    if not window:
        raise BenchError("no leak point inside the lock window")
    return worst(window), worst(leaks)


# ------------------------------------------------------------ runs ---

def run_state(header, netlist, folder, code, state, found, sweeps=None):
    """Solve one code and state for every seed from the nominal solution."""
    name = f"{state}{code}"
    nominal = folder / f"nominal_{name}.txt"
    nominal.unlink(missing_ok=True)
    spicerun.run(nominal_deck(header, netlist, code, state, nominal), folder,
                 f"nominal_{name}", analyses=1)
    nodes = node_voltages(nominal)

    seeds = list(SEEDS)
    for path in folder.glob(f"seed*_{code}_{state}*.dat"):
        path.unlink()
    log = spicerun.run(seed_deck(header, netlist, code, state, nodes, seeds, found, folder,
                                 sweeps),
                       folder, f"seeds_{name}", analyses=len(seeds))
    applied(log, found, seeds)


# ------------------------------------------------------------ trim ---
# Calibration divides by calref's vhi - vlo, so trim holds the loop only
# while Icp(code) R / (vhi - vlo) holds. R has no offset and cancels, so
# the figure is the deviation of Icp(code) / (vhi - vlo) from the same
# circuit without offsets, at both ends of the trim range. The seeds' pump
# currents are the 0.35 V points of the match sweeps above.

TRIM        = ("bias", "calref")
TRIM_CODES  = (TRIM_MIN, TRIM_MAX)
TRIM_VOUT   = VOUTS[1]
TAPS        = {"mid": (0, 0), "lo": (1, 0), "hi": (0, 1)}
RATIOS      = range(24, 33)
K_RESET     = 1170          # the K register after reset
RING_VOLT   = 0.30          # V, a point of the measured tuning curves
RING_SHARE  = 0.01
MODEL_SETS  = Path(__file__).resolve().parent.parent / "tests" / "cases"


def calref_fixture(header, netlist, tap, title):
    """bias and calref held at one tap."""
    sel0, sel1 = TAPS[tap]
    return f"""{title}
.include {header}
.include {netlist}
.options reltol=1e-5 rshunt=1e10

* ---------------------------------------------------------------- sources
vvdd vdd 0 {{vdd}}
{trim_sources(TRIM_MAX)}
vsel0 sel0 0 {"{vdd}" if sel0 else 0}
vsel1 sel1 0 {"{vdd}" if sel1 else 0}
vhold hold 0 0

* ---------------------------------------------------------------- cells
xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbp_bias ibias iunit bias
xcalref vdd 0 iunit sel0 sel1 vcal calref
"""


def calref_deck(header, netlist, tap, seeds, found, path, nodes):
    """One tap without offsets and then for each seed, each solved from nodes.

    A tap change solved from the last tap's solution needed gmin stepping
    at every seed, so each tap has its own deck. The one-point sweep of
    vhold starts from the nodeset, which op did not.
    """
    def point(label):
        return ["dc vhold 0 0 1", "let value = v(vcal)", f"echo {label} $&value >> {path}",
                "destroy all"]

    lines = [f"echo calref {tap} > {path}", *point("nominal")]
    for seed in seeds:
        lines += alters(found, seed, TRIM)
        lines += [f"print @{instance(*last(found, TRIM)[1][:2])}[delvtrand]", *point(f"seed{seed}")]
    analyses = "\n".join(lines)
    start = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items())
    return (calref_fixture(header, netlist, tap, f"calref {tap}, seeds {seeds[0]} to {seeds[-1]}")
            + f"""
* ---------------------------------------------------------------- start
{start}

* ---------------------------------------------------------------- analysis
.control
{analyses}
.endc
.end
""")


def calref_run(header, netlist, folder, tap, seeds, found):
    """Solve one tap without offsets, then every seed from that solution."""
    nominal = folder / f"calref_nominal_{tap}.txt"
    nominal.unlink(missing_ok=True)
    spicerun.run(calref_fixture(header, netlist, tap, f"calref {tap}, no offsets") + f"""
* ---------------------------------------------------------------- analysis
.control
op
set width=400
print all > {nominal}
.endc
.end
""", folder, f"calref_nominal_{tap}", analyses=0)
    nodes = node_voltages(nominal, "vcal")
    path = folder / f"calref_{tap}.txt"
    path.unlink(missing_ok=True)
    log = spicerun.run(calref_deck(header, netlist, tap, seeds, found, path, nodes), folder,
                       f"calref_{tap}", analyses=len(seeds) + 1)
    applied(log, found, seeds, TRIM)
    return path


def pump_points_deck(header, netlist, state, points, found, path, nodes):
    """Current at TRIM_VOUT in one command state for each (label, seed, code), a sweep each.

    Seed 0 is the circuit without offsets. Each sweep starts from nodes, the
    solution without offsets at VOUTS[0] in this state, because a first
    point at TRIM_VOUT, or in the other state, needed gmin stepping.
    """
    lines = [f"echo pump {state} > {path}"]
    for label, seed, code in points:
        if seed:
            lines += alters(found, seed)
        lines += [f"alter vseltrim{bit} dc={code >> bit & 1}" for bit in range(5)]
        lines += [f"dc vvout {VOUTS[0]} {TRIM_VOUT} {TRIM_VOUT - VOUTS[0]}",
                  "let value = i(vvout)[1]", f"echo {label} {code} {state} $&value >> {path}",
                  "destroy all"]
    return from_nodeset(bench(header, netlist, TRIM_MIN, state,
                              f"pump current at the trim codes, {state}"), nodes, lines)


def pump_points(header, netlist, folder, points, found, name, pool):
    """{(label, code, state): current} for each point, in a process for each state and trim end.

    Each process starts from the match bench's own solution without
    offsets at the trim end nearer to its codes.
    """
    groups = {}
    for label, seed, code in points:
        end = min(TRIM_CODES, key=lambda item: abs(item - code))
        for state in ("up", "dn"):
            groups.setdefault((state, end), []).append((label, seed, code))
    jobs = {}
    for (state, end), items in groups.items():
        path = folder / f"{name}_{state}{end}.txt"
        path.unlink(missing_ok=True)
        nodes = node_voltages(folder / f"nominal_{state}{end}.txt")
        deck = pump_points_deck(header, netlist, state, items, found, path, nodes)
        jobs[path] = (len(items), pool.submit(spicerun.run, deck, folder, f"{name}_{state}{end}",
                                              len(items)))
    values = {}
    for path, (count, job) in jobs.items():
        job.result()
        values.update(echoed(path, count))
    return values


def echoed(path, count):
    """{(label, key...): value} from the echo lines of a run, each checked."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [line.split() for line in text.splitlines()[1:] if line.strip()]
    values = {}
    for words in lines:
        try:
            value = float(words[-1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable line {' '.join(words)!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {' '.join(words)}")
        values[tuple(words[:-1])] = value
    if len(values) != count or len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} values, expected {count}")
    return values


def tap_readings(paths, labels):
    """{label: {vmid, vlo, vhi}} from the echoes of each tap's run, {tap: path}."""
    readings = {label: {} for label in labels}
    for tap, path in paths.items():
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        seen = set()
        for line in text.splitlines()[1:]:
            words = line.split()
            try:
                value = float(words[1]) if len(words) == 2 else float("nan")
            except ValueError:
                value = float("nan")
            if not np.isfinite(value) or words[0] not in readings or words[0] in seen:
                raise MeasureError(f"{path}: unreadable line {line!r}")
            readings[words[0]][f"v{tap}"] = value
            seen.add(words[0])
        if seen != set(labels):
            raise MeasureError(f"{path}: {tap} of {len(seen)} runs, expected {len(labels)}")
    return readings


def trim_ratio(taps, up, dn):
    """Icp / (vhi - vlo) in A/V, from UP and DN magnitudes."""
    span = taps["vhi"] - taps["vlo"]
    if not span > 0:
        raise BenchError(f"vhi {taps['vhi']:.4f} V is not above vlo {taps['vlo']:.4f} V")
    if not (np.isfinite(up) and np.isfinite(dn)):
        raise BenchError("a pump current is not finite")
    if up <= 0 or dn <= 0:
        raise BenchError("a pump side drives no current or the wrong way")
    return (up + dn) / 2 / span


def trim_deviations(taps, pumps, nominal_taps, nominal_pump):
    """{seed: {code: deviation in %}} of Icp / (vhi - vlo) from the circuit without offsets."""
    result = {}
    for seed in taps:
        result[seed] = {}
        for code in TRIM_CODES:
            reference = trim_ratio(nominal_taps, *nominal_pump[code])
            result[seed][code] = (trim_ratio(taps[seed], *pumps[seed][code]) / reference - 1) * 100
    return result


def trim_spread(deviations):
    """(rms in % at the worse code, that code, the seed furthest off there, its deviation)."""
    if len(deviations) < 2:
        raise BenchError("the spread needs at least two seeds")
    seeds = list(deviations)
    best = None
    for code in TRIM_CODES:
        column = np.array([deviations[seed][code] for seed in seeds])
        rms = float(np.sqrt(np.mean(column ** 2)))
        row = int(np.argmax(np.abs(column)))
        if best is None or rms > best[0]:
            best = (rms, code, seeds[row], float(column[row]))
    return best


def extreme_seeds(deviations):
    """Seeds of the highest and the lowest mean deviation over the trim codes."""
    means = {seed: float(np.mean(list(values.values()))) for seed, values in deviations.items()}
    if not means:
        raise BenchError("no seeds to pick from")
    return max(means, key=means.get), min(means, key=means.get)


# ------------------------------------------------------------ trim, loop ---

def model_set(corner):
    """The committed parameter set of this corner, for its ring table and filter."""
    path = MODEL_SETS / f"model_{corner}.json"
    if not path.is_file():
        raise BenchError(f"no parameter set {path.name} for corner {corner!r}")
    return Params.load(path)


def ring_check(base, header, netlist, folder, log=print):
    """Run the middle band that the parameter set measured, and hold its table to it.

    The end bands are not checked, because the table holds them only
    within its bank fit.
    """
    if not base.measured:
        raise BenchError(f"model_{base.corner}.json names no measured band")
    band = sorted(base.measured)[len(base.measured) // 2]
    table, _ = base.frequency(band, RING_VOLT)
    merged = merge.merged_netlist(netlist, folder)
    (_, measured), = osc.tuning_curve(header, merged, band, [RING_VOLT], folder / f"band{band}", table)
    share = abs(table / measured - 1)
    log(f"ring: band {band} runs at {measured / 1e9:.4f} GHz at {RING_VOLT} V, "
        f"the parameter set gives {table / 1e9:.4f} GHz")
    if share > RING_SHARE:
        raise BenchError(f"the ring table of model_{base.corner}.json is {share * 100:.2f} % off "
                         f"band {band}; renew it with make model-params")


def seed_params(base, taps, icp):
    """The parameter set with one seed's calref taps and its pump current {code: (up, dn)}.

    Codes not given take a straight line through those that are; the loop
    reads only codes that calibration picked and that were then measured.
    """
    codes = sorted(icp)
    every = np.arange(len(base.icp_up))
    sides = []
    for side in range(2):
        values = [icp[code][side] for code in codes]
        line = np.polyval(np.polyfit(codes, values, 1), every) if len(codes) > 1 else \
            every * values[0] / codes[0]
        for code in codes:
            line[code] = icp[code][side]
        sides.append(np.maximum(line, 0.0).tolist())
    data = {item: getattr(base, item) for item in base.__dataclass_fields__}
    data.update(vmid=taps["vmid"], vlo=taps["vlo"], vhi=taps["vhi"], icp_up=sides[0], icp_dn=sides[1])
    return Params(**data).check()


def trim_calibrations(params, ratios=RATIOS):
    """{N: (band, code, cal_fail, lock voltage or None)}; calibration runs with the loop open."""
    rows = {}
    for ratio in ratios:
        result = calibrate(params, ratio, K_RESET)
        vlock = params.lock_voltage(result["band"], ratio * params.fref)
        rows[ratio] = (result["band"], result["code"], result["cal_fail"], vlock)
    return rows


def after_trim(params, calibrations):
    """{N: (band, code, cal_fail, bandwidth in Hz, margin in degrees)} at the static lock point.

    A calibration that fails still leaves its clamped code in the loop, so
    its bandwidth is given and the failure is counted on its own. With no
    lock voltage in its band the row counts as failed and has no figure.
    """
    rows = {}
    for ratio, (band, code, failed, vlock) in calibrations.items():
        if vlock is None:
            rows[ratio] = (band, code, 1, float("nan"), float("nan"))
            continue
        kvco = params.kvco(band, vlock)
        bandwidth, margin = margins(params.icp(code), kvco, ratio, params.r, params.c1,
                                    params.c2, 1 / params.fref)
        rows[ratio] = (band, code, failed, bandwidth, margin)
    return rows


def loop_extremes(tables):
    """(lowest bandwidth, highest bandwidth, least margin, calibrations failed) over every seed and N."""
    rows = [row for table in tables for row in table.values()]
    if not rows:
        raise BenchError("no calibrations to judge")
    failed = sum(1 for row in rows if row[2])
    usable = [row for row in rows if np.isfinite(row[3]) and np.isfinite(row[4])]
    if not usable:
        raise BenchError("no calibration reached a lock point")
    return (min(row[3] for row in usable), max(row[3] for row in usable),
            min(row[4] for row in usable), failed)


def trim_figures(header, netlist, folder, found, log=print):
    """Taps, ratio spread and the loop after trim on the extreme seeds; the printed figures."""
    folder = Path(folder)
    seeds = list(SEEDS)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {tap: pool.submit(calref_run, header, netlist, folder, tap, seeds, found) for tap in TAPS}
        nominal = pump_points(header, netlist, folder, [("nominal", 0, code) for code in TRIM_CODES],
                              found, "trim_nominal", pool)
        paths = {tap: job.result() for tap, job in jobs.items()}
    taps = tap_readings(paths, ["nominal", *(f"seed{seed}" for seed in seeds)])
    nominal_pump = {code: (nominal[("nominal", str(code), "up")], -nominal[("nominal", str(code), "dn")])
                    for code in TRIM_CODES}
    column = VOUTS.index(TRIM_VOUT)
    pumps = {seed: {code: (currents(folder / f"seed{seed}_{code}_up.dat", seed)[column],
                           -currents(folder / f"seed{seed}_{code}_dn.dat", seed)[column])
                    for code in TRIM_CODES} for seed in seeds}
    seed_taps = {seed: taps[f"seed{seed}"] for seed in seeds}
    deviations = trim_deviations(seed_taps, pumps, taps["nominal"], nominal_pump)

    log(f"trim: Icp / (vhi - vlo) against no offsets at {TRIM_VOUT} V; nominal vmid "
        f"{taps['nominal']['vmid']:.4f} V, vlo {taps['nominal']['vlo']:.4f} V, "
        f"vhi {taps['nominal']['vhi']:.4f} V, Icp " + ", ".join(
            f"{sum(nominal_pump[code]) / 2 * 1e6:.2f} uA at code {code}" for code in TRIM_CODES))
    log("seed   vmid    vlo     vhi   span (mV)  " + "  ".join(f"code {code:2d} (%)" for code in TRIM_CODES))
    for seed in seeds:
        tap = seed_taps[seed]
        log(f"{seed:4d}  {tap['vmid']:.4f}  {tap['vlo']:.4f}  {tap['vhi']:.4f}  "
            f"{(tap['vhi'] - tap['vlo']) * 1e3:9.2f}  "
            + "  ".join(f"{deviations[seed][code]:12.2f}" for code in TRIM_CODES))
    spread, code, seed, deviation = trim_spread(deviations)
    log(f"trim: rms {spread:.2f} % at code {code}, furthest seed {seed} at {deviation:+.2f} %")

    base = model_set(os.environ.get("SIGNOFF_CORNER", ""))
    ring_check(base, Path(header).read_text(), Path(netlist).read_text(), folder / "ring", log)

    # Calibration does not read Icp, so it runs on the line through the
    # two trim ends, and the codes it picks are then measured.
    high, low = extreme_seeds(deviations)
    picks = {extreme: trim_calibrations(seed_params(base, seed_taps[extreme], pumps[extreme]))
             for extreme in (high, low)}
    points = sorted({(f"seed{extreme}", extreme, row[1]) for extreme, rows in picks.items()
                     for row in rows.values()})
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        picked = pump_points(header, netlist, folder, points, found, "trim_picked", pool)
    tables = []
    for label, extreme in (("highest", high), ("lowest", low)):
        icp = {code: (picked[(f"seed{extreme}", str(code), "up")],
                      -picked[(f"seed{extreme}", str(code), "dn")])
               for name, _, code in points if name == f"seed{extreme}"}
        table = after_trim(seed_params(base, seed_taps[extreme], icp), picks[extreme])
        tables.append(table)
        for ratio, (band, code, failed, bandwidth, margin) in table.items():
            log(f"seed {extreme} ({label}), N {ratio}: band {band}, code {code}, cal_fail {failed}, "
                f"Icp {sum(icp[code]) / 2 * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.2f} MHz, "
                f"margin {margin:.1f} deg")
    lowest, highest, margin, failed = loop_extremes(tables)
    return {"trim_spread_pct": spread, "trim_worst_pct": deviation,
            "bandwidth_min_mhz": lowest / 1e6, "bandwidth_max_mhz": highest / 1e6,
            "phase_margin_deg": margin, "trim_cal_fail": failed}


# ------------------------------------------------------------ main ---

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = devices(netlist.read_text())
    print(f"{len(found)} transistors, delvtrand sigma {SIGMA * 1e3:.0f} mV, seeds "
          f"{SEEDS[0]} to {SEEDS[-1]}, codes {CODES}, vout {VOUTS} V")

    states = [(code, state, None) for code in CODES for state in ("up", "dn")]
    states += [(code, "off", LEAK_SWEEPS) for code in CODES]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for job in [pool.submit(run_state, header, netlist, folder, code, state, found, sweeps)
                    for code, state, sweeps in states]:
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

    (lock_at, lock_leak), (range_at, range_leak) = worst_leaks(leak_figures(folder))
    for name, (seed, code, vout), value in (("lock window", lock_at, lock_leak),
                                            ("0.2 to 0.5 V", range_at, range_leak)):
        print(f"leak over {name}: {value:.3f} % of Icp at seed {seed}, code {code}, "
              f"vout {vout:.2f} V")
    print(f"leak_lock_pct = {lock_leak:.4f}")
    print(f"leak_pct = {range_leak:.4f}")

    trim = trim_figures(header, netlist, folder, found)
    for name, figure in trim.items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, spicerun.SpiceError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
