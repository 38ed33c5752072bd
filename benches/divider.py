#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py   Prescaler and counters: count and delay for every N
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure                                        # noqa: E402
import spicerun                                       # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

# The divider level with its per-fin load, which make netlists writes.
DIVIDER = ROOT / "build" / "netlist" / "divider.spice"

F_REFERENCE     = 250e6
RATIOS          = range(24, 33)
FAST            = 1.25
FAST_RATIOS     = (24, 32)
DELAY_RATIO     = 28
STARTUP_PERIODS = 1.0
RUN_PERIODS     = 3.1
SEGMENT_PERIODS = 3.05
PARTS           = [(range(24, 29), ()), (range(29, 33), FAST_RATIOS)]
MIN_PERIODS     = 1
RAMP            = 50e-12
EDGE            = 5e-12
SETTING_EDGE    = 30e-12
SETTING_SOURCE  = 1e3
MAX_STEP        = 4e-12

# The ring's clock reaches the prescaler at the regulated ring supply, below
# vdd. The stand-in swings at the low end of that supply's window, where the
# prescaler's clocked PMOS is furthest from off.
RING_SWING      = 0.525


class BenchError(Exception):
    pass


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


def settings(ratio):
    """Levels of p_sel, s0, s1 and s2 for a ratio."""
    prescale, swallow = program(ratio)
    return [prescale == 7, swallow & 1, swallow & 2, swallow & 4]


def plan(ratios=RATIOS, fast_ratios=FAST_RATIOS):
    """Segments of the sweep deck: ratio, clock scale, start and stop time.

    The first segment holds the supply ramp and one start-up period and
    lasts as long as a deck of one ratio.
    """
    segments, start = [], 0.0
    for ratio, scale in [(ratio, 1.0) for ratio in ratios] + [(ratio, FAST) for ratio in fast_ratios]:
        fb_period = 1 / (F_REFERENCE * scale)
        length = SEGMENT_PERIODS * fb_period if segments else RAMP + RUN_PERIODS * fb_period
        segments.append((ratio, scale, start, start + length))
        start += length
    return segments


def clock_edges(segments):
    """Rising edge times of the stand-in ring, each segment at its own frequency."""
    edges = []
    for ratio, scale, start, stop in segments:
        period = 1 / (ratio * F_REFERENCE * scale)
        first = max(start, RAMP + period / 4)
        if edges:
            first = max(first, edges[-1] + period)
        edges.extend(np.arange(first, stop, period))
    return np.array(edges)


def clock_pwl(edges, stop, vdd):
    """PWL text of a square wave rising at each edge, high for half its own period."""
    periods = np.diff(np.append(edges, stop))
    points = ["0 0"]
    for edge, period in zip(edges, periods):
        high = min(period, 1 / (24 * F_REFERENCE)) / 2 - EDGE
        points.append(f"{edge:.6e} 0 {edge + EDGE:.6e} {vdd} {edge + EDGE + high:.6e} {vdd} "
                      f"{edge + 2 * EDGE + high:.6e} 0")
    return "\n+ ".join(points)


def setting_time(edges, start):
    """Start of a settings ramp that ends before the segment does.

    The ramp is centred a quarter of a clock period after a rising edge, so
    it lies between the rising and the falling clock edge and never meets a
    counter clock edge at a step of 2 ps.
    """
    before = edges[edges < start]
    for edge, period in zip(before[::-1], np.diff(before)[::-1]):
        begin = edge + period / 4 - SETTING_EDGE / 2
        if begin + SETTING_EDGE <= start:
            return begin
    raise BenchError(f"no clock edge ahead of the segment at {start:.4e} s")


def setting_pwl(segments, bit, vdd, edges):
    points, level = [], None
    for ratio, _, start, _ in segments:
        value = vdd if settings(ratio)[bit] else 0.0
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            begin = setting_time(edges, start)
            points.append(f"{begin:.6e} {level} {begin + SETTING_EDGE:.6e} {value}")
        level = value
    return " ".join(points)


def sweep_deck(name, header, netlist, segments):
    vdd = "{vdd}"
    stop = segments[-1][3]
    edges = clock_edges(segments)
    bits = "\n".join(f"V{net} {net}_source 0 pwl({setting_pwl(segments, k, vdd, edges)})\n"
                     f"R{net} {net}_source {net} {SETTING_SOURCE:.0f}"
                     for k, net in enumerate(("p_sel", "s0", "s1", "s2")))
    return f"""Divider count, every N in one run
.include "{header}"
.include "{netlist}"
.include "{DIVIDER}"
.options method=trap

* supplies
* The operating point of the latches fails to converge, so the supplies ramp
* up from zero and the transient skips it.
Vsource vsource 0 pwl(0 0 {RAMP:.3e} {RING_SWING})
Vpre    vpre    0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vdiv    vdiv    0 pwl(0 0 {RAMP:.3e} {{vdd}})

* ring stand-in: ideal edges into two inverters on the ring's supply
Vpulse  pulse 0 pwl({clock_pwl(edges, stop, vdd)})
Nsp1 drive pulse vsource vsource pmos_rvt l=20n nfin=2
Nsn1 drive pulse 0       0       nmos_rvt l=20n nfin=2
Nsp2 clk   drive vsource vsource pmos_rvt l=20n nfin=2
Nsn2 clk   drive 0       0       nmos_rvt l=20n nfin=2

* settings, changed ahead of each segment start
{bits}

* divider under test
Xpre vpre 0 clk mc pout prescaler
Xdiv vdiv 0 pout p_sel s0 s1 s2 fb mc divider
Cpfd fb 0 1f

.save v(clk) v(pout) v(fb) vpre#branch vdiv#branch
.tran {MAX_STEP:.4e} {stop:.6e} uic
.control
run
rusage traniter tranpoints trantime
set wr_vecnames
wrdata {name}.txt v(clk) v(pout) v(fb) i(Vpre) i(Vdiv)
echo {name}_done
quit
.endc
.end
"""


def deck(name, header, netlist, ratio, frequency):
    """One ratio at one clock frequency, for the loop bench's delay."""
    scale = frequency / (ratio * F_REFERENCE)
    segments = [(ratio, scale, 0.0, RAMP + RUN_PERIODS / (F_REFERENCE * scale))]
    return sweep_deck(name, header, netlist, segments), segments


VECTORS = ["v(clk)", "v(pout)", "v(fb)", "i(vpre)", "i(vdiv)"]


def run(name, text, folder, stop):
    try:
        log = spicerun.run(text, folder, name, analyses=1, marks=[f"{name}_done"])
        data = measure.read_wrdata(folder / f"{name}.txt", VECTORS)
    except (SpiceError, measure.MeasureError) as error:
        raise BenchError(str(error)) from None
    end = data["v(clk)"][0][-1]
    if end < 0.999 * stop:
        raise BenchError(f"{name} stopped at {end:.4e} s of {stop:.4e} s")
    return log, data


# ----------------------------------------------------------------- figures ---

def segment_figures(data, vdd, segment, first):
    """Counts, delay and powers of one segment.

    The first fb period after a change of settings is a transition and is
    left out, as is the period that the next change cuts.
    """
    ratio, scale, start, stop = segment
    t = data["v(clk)"][0]
    clock = measure.edge_times(*data["v(clk)"], RING_SWING / 2)
    middle = measure.edge_times(*data["v(pout)"], vdd / 2)
    fb = measure.edge_times(*data["v(fb)"], vdd / 2)
    if first:
        inside = fb[(fb > start + RAMP + STARTUP_PERIODS / (F_REFERENCE * scale)) & (fb <= stop)]
    else:
        inside = fb[(fb > start) & (fb <= stop)][1:]
    if inside.size < 2:
        raise measure.MeasureError(f"N {ratio}: {inside.size} fb edges in its segment")
    counts = measure.cycles_per_period(clock, inside)
    # A gross miscount leaves fewer periods in the segment; it is still a count.
    if counts.size < MIN_PERIODS and np.all(counts == ratio):
        raise measure.MeasureError(f"N {ratio}: {counts.size} fb periods, need {MIN_PERIODS}")
    delay = measure.clock_to_fb_delay(clock, middle, inside)
    power = [1e-3 * measure.supply_power_mw(*data[vector], vdd, inside[0], inside[-1])
             for vector in ("i(vpre)", "i(vdiv)")]
    return counts, delay, power


def measure_ratio(name, folder, header, netlist, vdd, ratio, frequency):
    """Counts, delay and powers of one ratio at one frequency."""
    text, segments = deck(name, header, netlist, ratio, frequency)
    _, data = run(name, text, Path(folder), segments[-1][3])
    try:
        return segment_figures(data, vdd, segments[0], True)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def sweep(folder, header, netlist, vdd):
    """Every segment of PARTS, one deck a part, two decks at a time."""
    def part(index, ratios, fast_ratios):
        name = f"divider_sweep{index}"
        segments = plan(ratios, fast_ratios)
        log, data = run(name, sweep_deck(name, header, netlist, segments), folder, segments[-1][3])
        try:
            return [(segment, *segment_figures(data, vdd, segment, number == 0))
                    for number, segment in enumerate(segments)], log
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        parts = list(pool.map(lambda args: part(*args), [(k, *p) for k, p in enumerate(PARTS, 1)]))
    return [row for rows, _ in parts for row in rows], "\n".join(log for _, log in parts)


# -------------------------------------------------------------------- main ---

def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = header_vdd(header)
    started = time.process_time()

    results, log = sweep(folder, header, netlist, vdd)
    worst = {1.0: 0, FAST: 0}
    delay_ps = None
    for (ratio, scale, _, _), counts, delay, power in results:
        frequency = ratio * F_REFERENCE * scale
        worst[scale] = max(worst[scale], int(np.max(np.abs(counts - ratio))))
        print(f"N {ratio} at {frequency / 1e9:.3f} GHz: cycles per fb period {' '.join(map(str, counts))}, "
              f"delay {delay * 1e12:.1f} ps, power prescaler {power[0] * 1e3:.4f} mW, counters {power[1] * 1e3:.4f} mW")
        if ratio == DELAY_RATIO and scale == 1.0:
            delay_ps = delay * 1e12

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"bench CPU time: {cpu:.0f} s, {spicerun.step_count(log)} time points")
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
