#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py   Prescaler and counters: count and delay for every N
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[1]
DIVIDER = ROOT / "circuits" / "divider.spice"
WIRES   = ROOT / "circuits" / "wires.spice"
OSDI    = "asap7/models/osdi/bsimcmg.osdi"

F_REFERENCE     = 250e6
RATIOS          = range(24, 33)
FAST            = 1.25
FAST_RATIOS     = (24, 32)
DELAY_RATIO     = 28
STARTUP_PERIODS = 1.0
RUN_PERIODS     = 5.1
MIN_PERIODS     = 3
STEPS_PER_CYCLE = 50
RAMP            = 50e-12

# A 2 ps step ended a 10 GHz run with 'timestep too small', so the step
# is held at 1 ps or less.
MAX_STEP = 1e-12

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|no such (command|vector)|unknown subckt|"
                    r"too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- counting ---

def rising_edges(time, wave, threshold):
    """Interpolated times where wave rises through threshold."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError("time and wave must be one-dimensional and of one length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return time[index] + (threshold - wave[index]) / slope


def cycles_per_period(clk_edges, fb_edges, start=0.0):
    """Clock edges in each fb period whose first edge is after start.

    Each fb edge is tagged with the number of clock edges before it, so a
    constant clock-to-fb delay drops out of the difference.
    """
    clk_edges = np.asarray(clk_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, edges in (("clk", clk_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise ValueError(f"{name} edges must be a finite one-dimensional array")
    fb_edges = fb_edges[fb_edges > start]
    if clk_edges.size == 0:
        raise ValueError("no clk edges")
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb edges after {start:.3e} s, a period needs two")
    if fb_edges[-1] > clk_edges[-1]:
        fb_edges = fb_edges[fb_edges <= clk_edges[-1]]
    return np.diff(np.searchsorted(clk_edges, fb_edges))


def count_error(counts, ratio):
    """Largest |cycles per fb period - N|."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0 or not np.all(np.isfinite(counts)):
        raise ValueError("no periods to judge")
    return int(np.max(np.abs(counts - ratio)))


def clock_to_fb_delay(clk_edges, mid_edges, fb_edges, start=0.0):
    """Mean delay from the clock edge that starts a prescaler cycle to fb.

    The prescaler output (mid) resolves which clock edge is the cause: its own
    delay is well under one clock period, and fb follows mid within one
    prescaler cycle.
    """
    clk_edges, mid_edges, fb_edges = (np.asarray(edges, dtype=float) for edges in (clk_edges, mid_edges, fb_edges))
    fb_edges = fb_edges[fb_edges > start]
    if fb_edges.size == 0 or mid_edges.size == 0 or clk_edges.size == 0:
        raise ValueError("no edges to time")
    delays = []
    for edge in fb_edges:
        mid = mid_edges[mid_edges < edge]
        if mid.size == 0:
            continue
        clk = clk_edges[clk_edges < mid[-1]]
        if clk.size == 0:
            continue
        delays.append(edge - clk[-1])
    if not delays:
        raise ValueError("no fb edge has a clock edge before it")
    return float(np.mean(delays))


# ------------------------------------------------------------------- decks ---

def header_vdd(header):
    found = re.findall(r"(?im)^\s*\.param\s+.*?\bvdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if found:
        return float(found[-1])
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    raise BenchError(f"no vdd in {header}")


def program(ratio):
    prescale = 6 if ratio < 28 else 7
    swallow = ratio - 4 * prescale
    return prescale, swallow


def deck(name, header, netlist, ratio, frequency):
    prescale, swallow = program(ratio)
    period = 1 / frequency
    stop = RUN_PERIODS * ratio / frequency
    step = min(MAX_STEP, period / STEPS_PER_CYCLE)
    level = lambda bit: "{vdd}" if bit else "0"
    return f"""Divider count, N {ratio}, clock {frequency / 1e9:.4f} GHz
.include "{header}"
.include "{netlist}"
.include "{WIRES}"
.include "{DIVIDER}"
.options method=trap

* supplies
* The operating point of the latches fails to converge, so the supplies ramp
* up from zero and the transient skips it.
Vsource vsource 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vpre    vpre    0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vdiv    vdiv    0 pwl(0 0 {RAMP:.3e} {{vdd}})

* ring stand-in: ideal pulse into two inverters
Vpulse  pulse 0 pulse(0 {{vdd}} {RAMP + period / 4:.6e} 5p 5p {period / 2 - 5e-12:.6e} {period:.6e})
Nsp1 drive pulse vsource vsource pmos_rvt l=20n nfin=2
Nsn1 drive pulse 0       0       nmos_rvt l=20n nfin=2
Nsp2 clk   drive vsource vsource pmos_rvt l=20n nfin=2
Nsn2 clk   drive 0       0       nmos_rvt l=20n nfin=2

* settings
Vpsel p_sel 0 {level(prescale == 7)}
Vs0   s0    0 {level(swallow & 1)}
Vs1   s1    0 {level(swallow & 2)}
Vs2   s2    0 {level(swallow & 4)}

* divider under test
Xpre vpre 0 clk mc pout prescaler
Xdiv vdiv 0 pout p_sel s0 s1 s2 fb mc divider
Cpfd fb 0 1f

.tran {step:.4e} {stop:.6e} uic
.control
run
wrdata {name}.txt v(clk) v(pout) v(fb) i(Vpre) i(Vdiv)
let tend = time[length(time) - 1]
echo "analysis end at $&tend"
quit
.endc
.end
"""


def run(name, text, folder):
    (folder / f"{name}.cir").write_text(text)
    log = folder / f"{name}.log"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or found:
        reason = found[0][:160] if found else "no message"
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {reason}, see {log}")
    end = re.search(r"analysis end at\s+([0-9.eE+-]+)", text)
    if not end:
        raise BenchError(f"{log} has no analysis end")
    if not data.is_file() or data.stat().st_size == 0:
        raise BenchError(f"{name} wrote no waveform")
    values = np.loadtxt(data, ndmin=2)
    if values.shape[1] != 10:
        raise BenchError(f"{data} has {values.shape[1]} columns, expected 10")
    return float(end[1]), values


def measure(name, folder, header, netlist, vdd, ratio, frequency):
    text = deck(name, header, netlist, ratio, frequency)
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
    end, values = run(name, text, folder)
    if end < 0.999 * stop:
        raise BenchError(f"{name} stopped at {end:.4e} s of {stop:.4e} s")
    time_axis = values[:, 0]
    clk, mid, fb = values[:, 1], values[:, 3], values[:, 5]
    start = STARTUP_PERIODS * ratio / frequency
    try:
        clk_edges = rising_edges(time_axis, clk, vdd / 2)
        mid_edges = rising_edges(time_axis, mid, vdd / 2)
        fb_edges = rising_edges(time_axis, fb, vdd / 2)
        counts = cycles_per_period(clk_edges, fb_edges, start)
        delay = clock_to_fb_delay(clk_edges, mid_edges, fb_edges, start)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    # A gross miscount leaves fewer periods in the run; it is still a count.
    if counts.size < MIN_PERIODS and count_error(counts, ratio) == 0:
        raise BenchError(f"{name}: {counts.size} fb periods after start-up, need {MIN_PERIODS}")
    fb_after = fb_edges[fb_edges > start]
    span = (time_axis >= fb_after[0]) & (time_axis <= fb_after[-1])
    power = [-vdd * np.trapezoid(values[span, column], time_axis[span]) / (fb_after[-1] - fb_after[0])
             for column in (7, 9)]
    return counts, delay, power


# -------------------------------------------------------------------- main ---

def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"osdi {pdk}/{OSDI}\nset num_threads=1\n")
    vdd = header_vdd(header)
    started = time.process_time()

    plan = [(ratio, 1.0) for ratio in RATIOS] + [(ratio, FAST) for ratio in FAST_RATIOS]
    worst = {1.0: 0, FAST: 0}
    delay_ps = None
    # two ngspice runs at a time
    def one(step):
        ratio, scale = step
        name = f"div_n{ratio}" + ("_fast" if scale != 1.0 else "")
        return measure(name, folder, header, netlist, vdd, ratio, ratio * F_REFERENCE * scale)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, plan))

    for (ratio, scale), (counts, delay, power) in zip(plan, results):
        frequency = ratio * F_REFERENCE * scale
        error = count_error(counts, ratio)
        worst[scale] = max(worst[scale], error)
        print(f"N {ratio} at {frequency / 1e9:.3f} GHz: cycles per fb period {' '.join(map(str, counts))}, "
              f"delay {delay * 1e12:.1f} ps, power prescaler {power[0] * 1e3:.4f} mW, counters {power[1] * 1e3:.4f} mW")
        if ratio == DELAY_RATIO and scale == 1.0:
            delay_ps = delay * 1e12

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"bench CPU time: {cpu:.0f} s")
    print(f"count_error = {worst[1.0]}")
    print(f"count_error_fast = {worst[FAST]}")
    print(f"divider_delay_ps = {delay_ps:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
