#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Closed-loop bench: settling and in-lock runs
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

# The model package goes on the path ahead of benches/, whose model.py is
# the model bench.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import Params                              # noqa: E402
from model.calibrate import TRIM_MAX, TRIM_MIN        # noqa: E402
from model.figures import figure_pct                  # noqa: E402
from model.figures import step_errors as model_step_errors  # noqa: E402
from model.params import BANDS, CODES                 # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import cosim                                          # noqa: E402
import measure                                        # noqa: E402
import merge                                          # noqa: E402
import spicerun                                       # noqa: E402
import supply                                         # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

LEAVES = ["inbuf", "pfd", "cp", "cpamp", "bias", "calref", "lf",
          "osc_stage", "outbuf", "prescaler", "ringref", "ringreg"]
LEVELS = [ROOT / "circuits" / "osc.spice", ROOT / "build" / "netlist" / "divider.spice",
          ROOT / "circuits" / "pll.spice"]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
WAVES  = "settle_waves.txt"

# ------------------------------------------------------------ loop plan ---

N           = 28
P, S        = 7, 0
FREF        = 250e6
TREF        = 1 / FREF
ICP_UNIT    = 6.25e-6
R_FILTER    = 7.0e3
ICPR_TARGET = 0.70        # V, at Kvco = 2.5 GHz/V and N = 28
KVCO_PLAN   = 2.5e9
SHIFT_PLAN  = 0.10        # V, vhi - vlo of calref at the planned I x R
STEP        = 0.5e-9      # phase step
SETTLE_TIME = 600e-9      # end of the phase-step window
STEP_AT     = 40e-9
FREQ_STEP   = 0.005       # reference frequency step, relative
STEP_CYCLES = 60          # reference cycles of each step response
SOURCE_OHMS = 1e3         # reference and fb drive impedance
EDGE        = 20e-12      # source edges
MAX_STEP    = "100p"      # settling deck, where the step sits at this limit between pump pulses
CHGTOL      = "1e-18"     # 1e-16 stopped the settling deck at 36 ns
LOCK_CHGTOL = "1e-17"     # settling deck, in-lock run and its free run, 40 % fewer points


class BenchError(Exception):
    pass


# ------------------------------------------------------------ progress ---
# Lines are flushed at once, because a run takes minutes and its output
# usually goes to a pipe.

CORNER = os.environ.get("SIGNOFF_CORNER", "sign-off")


def say(text):
    print(f"loop {CORNER}: {text}", flush=True)


def deck_cpu(folder, name):
    """CPU seconds of the ngspice runs called name in a folder, from the runner's record."""
    try:
        rows = [line.split() for line in (Path(folder) / spicerun.CPU_FILE).read_text().splitlines()]
    except OSError as error:
        raise BenchError(f"no CPU record: {error}") from None
    return sum(float(row[1]) for row in rows if row and row[0] == name)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def level(bit, vdd):
    return f"{vdd if bit else 0}"


# ------------------------------------------------------------- sources ---

def clock_pwl(edges, vdd, high, write_at=None):
    """PWL text of a square wave with a rising edge at each time in edges.

    With write_at, a pulse of WRITE_WIDTH at that time comes first. It
    clocks the write that raises pfd_en in the co-simulated logic.
    """
    points = ["0 0"]
    if write_at is not None:
        end = write_at + WRITE_WIDTH + 2 * EDGE
        if write_at <= 0 or (len(edges) and end >= edges[0]):
            raise BenchError(f"the write pulse at {write_at * 1e9:.3f} ns does not lie "
                             "between time zero and the first reference edge")
        points += [f"{write_at:.6e} 0", f"{write_at + EDGE:.6e} {vdd}",
                   f"{end - EDGE:.6e} {vdd}", f"{end:.6e} 0"]
    for start in edges:
        points.append(f"{start:.6e} 0")
        points.append(f"{start + EDGE:.6e} {vdd}")
        points.append(f"{start + high:.6e} {vdd}")
        points.append(f"{start + high + EDGE:.6e} 0")
    return " ".join(points)


def step_edges(first, count, step_at, step):
    """Reference edges every TREF, advanced by step from step_at on (ref leads)."""
    edges = first + TREF * np.arange(count)
    edges[edges >= step_at] -= step
    return edges


def frequency_step_edges(edges, cycles):
    """Edges followed by cycles more at the reference frequency raised by FREQ_STEP."""
    faster = TREF / (1 + FREQ_STEP)
    return np.concatenate((edges, edges[-1] + faster * np.arange(1, cycles + 1)))


# ------------------------------------------------------- block figures ---

def band_search(header, netlist, folder, vdd):
    """Six-step search for the band nearest N x fref at vdd/2, then the neighbour compare."""
    import osc
    target = N * FREF

    # The search only ranks bands, so it runs at the osc bench's band-edge
    # step. The lock band's curve keeps the finer step.
    def frequency(band):
        value = osc.tuning_curve(header, netlist, band, [vdd / 2], folder / f"band{band}",
                                 max_step=osc.EDGE_STEP)[0][1]
        say(f"ring: band {band}, {value / 1e9:.3f} GHz")
        return value

    band, seen = 0, {}
    for k in reversed(range(6)):
        trial = band | (1 << k)
        seen[trial] = frequency(trial)
        if seen[trial] >= target:
            band = trial
    for candidate in (band, band + 1):
        if 0 <= candidate < 64 and candidate not in seen:
            seen[candidate] = frequency(candidate)
    near = [b for b in (band, band + 1) if b in seen]
    return min(near, key=lambda b: abs(seen[b] - target)), seen


def lock_point(curve):
    """vctrl at N x fref and the local gain there, from the measured curve."""
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    target = N * FREF
    if not np.all(np.diff(freqs) > 0):
        raise BenchError(f"tuning curve is not monotonic: {list(zip(volts, freqs))}")
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"{target / 1e9:.2f} GHz lies outside the band, "
                         f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    vlock = float(np.interp(target, freqs, volts))
    k = int(np.clip(np.searchsorted(volts, vlock), 1, len(volts) - 1))
    kvco = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    return vlock, float(kvco)


# --------------------------------------------------------- deck pieces ---

def deck_head(title, header, netlist, vdd, chgtol=CHGTOL):
    return "\n".join([
        f"* {title}",
        header,
        netlist,
        f".param vdd={vdd}",
        # BSIM-CMG adds no gmin and its charges are far below the default
        # chgtol, so floating stack nodes get rshunt and every wire load
        # takes part in the time-step control through a small chgtol. XSPICE
        # would lower trtol to 1 and double the run for under 0.1 % of phase.
        f".options method=trap rshunt=1e10 chgtol={chgtol} xtrtol=7",
    ])


def static_codes(vdd, cal_en=0, sel=0, p_sel=1, s=0):
    """The controls that stay static sources: calibration gate, tap, divider.

    Band, trim and pfd_en come from the co-simulated logic.
    """
    lines = []
    for k, bit in enumerate(bits(sel, 2)):
        lines.append(f"vsel{k} sel{k} 0 {level(bit, vdd)}")
    for k, bit in enumerate(bits(s, 3)):
        lines.append(f"vs{k} s{k} 0 {level(bit, vdd)}")
    lines += [f"vcal_en cal_en 0 {level(cal_en, vdd)}",
              f"vcal_enb cal_enb 0 {level(1 - cal_en, vdd)}",
              f"vp_sel p_sel 0 {level(p_sel, vdd)}"]
    return "\n".join(lines)


def filter_capacitors(netlist):
    """Names of the filter's own capacitors, read from the lf subcircuit.

    Wire and per-fin device loads are parasitics, not filter parts.
    """
    found = re.search(r"(?ims)^\.subckt\s+lf\s(.*?)^\.ends", netlist)
    if not found:
        raise BenchError("the netlist has no lf subcircuit")
    names = [line.split()[0].lower() for line in found[1].splitlines()
             if re.match(r"(?i)c\w*\s", line) and not re.search(r"(?i)cwire|cfin_", line)]
    if len(names) < 2:
        raise BenchError(f"lf has {len(names)} capacitors, expected C1 and C2")
    return names


def core_lines(prefix, vdd, logic):
    """Static codes, the logic and the pll_core instance, loop closed (calibration gate open)."""
    return "\n".join([
        static_codes(vdd),
        logic,
        f"x{prefix} vdd 0 ref_in fb vctrl trim0 trim1 trim2 trim3 trim4",
        f"+ cal_en cal_enb sel0 sel1 pfd_en pll_core",
    ])


# ------------------------------------------------------- pfd_en timing ---
# pfd_en is written in the co-simulated logic by a short reference pulse
# ahead of the paired reference edges. At the PFD it must rise after that
# pulse and after the fb edge that precedes the first paired reference
# edge, and before that reference edge. Rising earlier, it lets the PFD
# take the pulse or that fb edge alone, which gives an UP or DN pulse of
# nearly a whole cycle.

WRITE_AT     = (2.2e-9, 6.2e-9)   # write pulse of the transistor decks, then the fallback
WRITE_WIDTH  = 50e-12             # ends before pfd_en rises, so ref arms as soon as it does
ENABLE_GUARD = 50e-12             # least time from pfd_en to an edge at the PFD inputs
PRESET_VOLTS = 0.1                # largest error of a bridged code bit, relative to vdd
PRESET_BY    = 0.2e-9             # codes at their preset from here, well before any edge


# The divider gives its first fb edge about one fb period after the start
# (3.7 to 4.0 ns at the three corners), so the first write raises pfd_en
# 1.4 to 1.7 ns ahead of it and pass one stops 1 ns after it. An enabled
# PFD holds the time step down, so pfd_en rises no earlier. The fallback,
# with a pass one of 10 ns, serves where that edge falls past 5 ns or next
# to pfd_en.


def enable_delay():
    """Start of the write pulse to pfd_en crossing vdd/2, less the RC of rpfd_en."""
    return EDGE / 2 + cosim.SENSE_DELAY + cosim.ENABLE_DELAY + cosim.LOGIC_DELAY + cosim.DRIVE_EDGE / 2


def logic_lines(vdd, vvp, ref, fb, levels, shim=None):
    """Bridges and logic, each output through SOURCE_OHMS onto its net.

    d_cosim holds its outputs low at the operating point and answers only
    once the transient runs. The nets in levels are therefore held at their
    preset through the operating point by .ic, where the bias would
    otherwise start from trim code 0 and take tens of ns to recover. They
    leave it for about 30 ps, and the band bits, which load 1 kohm with
    their whole bank, need up to 0.1 ns more to return.
    """
    outputs = {name: f"{name}_src" for name in cosim.OUTPUTS}
    return "\n".join([
        cosim.deck_lines(vdd, vvp, ref, fb, outputs, shim),
        *(f"r{name} {name}_src {name} {SOURCE_OHMS}" for name in cosim.OUTPUTS),
        ".ic " + " ".join(f"v({name})={level(bit, vdd)}" for name, bit in levels.items()),
    ])


def enable_time(t, v, vdd):
    """The one rise of pfd_en at the PFD."""
    rises = measure.edge_times(t, v, vdd / 2, "rise")
    falls = measure.edge_times(t, v, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 0:
        raise BenchError(f"pfd_en rose {rises.size} and fell {falls.size} times, "
                         "where the write should raise it once")
    return float(rises[0])


def check_enable(enable, ref, fb):
    """First paired reference edge at the PFD, once pfd_en is shown clear of every edge.

    ref and fb are rising edges at the PFD inputs. The last reference edge
    before the enable is the write pulse.
    """
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    before, after = ref[ref < enable], ref[ref >= enable]
    if before.size == 0 or after.size == 0:
        raise BenchError(f"pfd_en rose at {enable * 1e9:.4f} ns with {before.size} reference "
                         f"edges before it and {after.size} after, needs the write pulse and more")
    first = float(after[0])
    faults = []
    if enable - before[-1] < ENABLE_GUARD:
        faults.append(f"{(enable - before[-1]) * 1e12:.1f} ps after the write pulse")
    if first - enable < ENABLE_GUARD:
        faults.append(f"{(first - enable) * 1e12:.1f} ps before the first paired reference edge")
    early = fb[fb < enable]
    if early.size and enable - early[-1] < ENABLE_GUARD:
        faults.append(f"{(enable - early[-1]) * 1e12:.1f} ps after an fb edge")
    unpaired = fb[(fb >= enable) & (fb < first - ENABLE_GUARD)]
    if unpaired.size:
        faults.append(f"{(unpaired[0] - enable) * 1e12:.1f} ps before an fb edge that leads "
                      "the first paired reference edge")
    if faults:
        raise BenchError(f"pfd_en rose at {enable * 1e9:.4f} ns, " + ", ".join(faults)
                         + f", where {ENABLE_GUARD * 1e12:.0f} ps of clearance is needed")
    return first


def paired_fb_edge(enable, fb):
    """The fb edge that the first paired reference edge leads by LATE, from pass one."""
    fb = np.asarray(fb, dtype=float)
    clear = fb[fb - LATE >= enable + ENABLE_GUARD]
    if clear.size == 0:
        return None
    early = fb[fb < clear[0]]
    if early.size and early[-1] > enable - ENABLE_GUARD:
        return None
    return float(clear[0])


def preset_levels(band, trim):
    """Bit of each band and trim net, band None for a deck without the ring bank."""
    levels = {f"trim{k}": bit for k, bit in enumerate(bits(trim, 5))}
    if band is not None:
        levels |= {f"band{k}": bit for k, bit in enumerate(bits(band, 6))}
    return levels


def check_preset(data, vdd, levels, start):
    """Every bridged code net of levels at its bit from start on."""
    faults = []
    for name, value in levels.items():
        if name not in data:
            raise BenchError(f"the record lacks {name}")
        t, v = data[name]
        v = np.asarray(v)[np.asarray(t) >= start]
        target = vdd if value else 0.0
        if v.size == 0 or np.max(np.abs(v - target)) > PRESET_VOLTS * vdd:
            faults.append(name)
    if faults:
        raise BenchError(f"{', '.join(faults)} left the preset after {start * 1e9:.3f} ns")


# ------------------------------------------------------- settling deck ---

def behavioural_ring(vdd, curve, divider_delay):
    """XSPICE ring fitted to the measured tuning curve, and the divider by N."""
    volts = " ".join(f"{v:.4f}" for v, _ in curve)
    freqs = " ".join(f"{f:.6e}" for _, f in curve)
    return "\n".join([
        "aring vctrl ring ring_model",
        f".model ring_model d_osc(cntl_array=[{volts}] freq_array=[{freqs}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "adiv ring fb_digital div_model",
        f".model div_model d_fdiv(div_factor={N} high_cycles={N // 2} i_count=0",
        f"+ rise_delay={divider_delay:.4e} fall_delay={divider_delay:.4e})",
        "afb [fb_digital] [fb_src] fb_bridge",
        f".model fb_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})",
    ])


def ring_prelude(vdd, curve, divider_delay, vlock, folder):
    """fb edge times of the behavioural ring and divider held at the lock voltage."""
    deck = "\n".join([
        "* behavioural ring and divider alone",
        f"vctrl vctrl 0 {vlock:.4f}",
        behavioural_ring(vdd, curve, divider_delay),
        "rload fb_src 0 1meg",
        ".tran 1p 12n 0 10p",
        ".control",
        "run",
        "wrdata prelude.txt v(fb_src)",
        ".endc",
        ".end",
    ])
    spicerun.run(deck, folder, "prelude")
    t, v = measure.read_wrdata(folder / "prelude.txt", ["fb_src"])["fb_src"]
    edges = measure.edge_times(t, v, vdd / 2, "rise")
    if len(edges) < 3:
        raise BenchError(f"the behavioural divider gave {len(edges)} fb edges in 12 ns")
    return edges


SETTLE_CODES = " ".join(f"v(trim{k})" for k in range(5))


def settling_write(fb_edges):
    """Write pulse that raises pfd_en a quarter cycle before the second fb edge."""
    return fb_edges[1] - TREF / 4 - enable_delay()


def settling_deck(header, netlist, vdd, logic, curve, divider_delay, fb_edges, vlock, inbuf_delay,
                  step_cycles=STEP_CYCLES + 2):
    """pll_core on transistors, ring and divider behavioural and fitted."""
    # Reference edges sit on the free-running fb grid less the inbuf delay,
    # so the loop starts in lock, and the phase step then advances them.
    # Once it has settled the reference frequency steps up. pfd_en rises a
    # quarter cycle before the second fb edge, because the first has no
    # reference edge to pair with. The ring is behavioural, so band drives
    # no net here.
    count = int(SETTLE_TIME / TREF) + 1
    edges = step_edges(fb_edges[1] - inbuf_delay, count, STEP_AT, STEP)
    edges = edges[edges < SETTLE_TIME - TREF / 2]
    edges = frequency_step_edges(edges, step_cycles)
    stop = edges[-1] + TREF / 2
    capacitors = filter_capacitors(netlist)
    probes = " ".join(f"@c.xcore.xlf.{name}[i]" for name in capacitors)
    return "\n".join([
        deck_head("settling deck, behavioural ring and divider", header, netlist, vdd, LOCK_CHGTOL),
        f".include {ROOT / 'circuits' / 'pll.spice'}",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pwl({clock_pwl(edges, vdd, TREF / 2, settling_write(fb_edges))})",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        core_lines("core", vdd, logic),
        "cw_vctrl vctrl 0 {cwire}",
        behavioural_ring(vdd, curve, divider_delay),
        f"rfb fb_src fb {SOURCE_OHMS}",
        f".ic v(vctrl)={vlock:.4f} "
        + " ".join(f"v(xcore.xlf.{n})={vlock:.4f}" for n in filter_nodes(netlist)),
        f".save v(xcore.ref) v(fb) v(vctrl) v(pfd_en) {SETTLE_CODES} {probes}",
        f".tran 1p {stop:.4e} 0 {MAX_STEP}",
        ".control",
        "run",
        "rusage traniter tranpoints trantime",
        f"wrdata settle.txt v(xcore.ref) v(fb) v(vctrl) v(pfd_en) {SETTLE_CODES} {probes}",
        ".endc",
        ".end",
    ])


def filter_nodes(netlist):
    """Inner nets of the filter (the C1 node), for initial conditions."""
    found = re.search(r"(?ims)^\.subckt\s+lf\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise BenchError("the netlist has no lf subcircuit")
    ports = set(found[1].lower().split())
    nets = set()
    for line in found[2].splitlines():
        if re.match(r"(?i)[rc]\w*\s", line) and "cwire" not in line:
            nets.update(word.lower() for word in line.split()[1:3])
    return sorted(nets - ports - {"0"})


# ---------------------------------------------------- transistor decks ---

class Start(NamedTuple):
    """The state the transistor decks start from: the lock voltage on the
    filter, the regulator's settled vddr and the ring's mean current."""
    vctrl: float
    vddr: float
    ring_current: float


LATE          = 20e-12    # fb behind ref at the start of the in-lock run
CYCLES        = 10
PRELUDE       = (5e-9, 10e-9)   # pass one at each write time, pump disabled until the write
ENABLE_PROBES = ["v(xpll.xcore.ref)", "v(fb)", "v(pfd_en)"]
CODE_PROBES   = [f"v(band{k})" for k in range(6)] + [f"v(trim{k})" for k in range(5)]
START_PROBES  = ["v(xpll.vddr)", "v(xpll.vctrl)"]


LOCK_DECK = ROOT / "benches" / "decks" / "pll_lock.sp"


def transistor_include(header, netlist, vdd, logic, start, write_at, ref_edges, stop, probes, name,
                       stream=False, chgtol=LOCK_CHGTOL):
    """The include of benches/decks/pll_lock.sp for one run: the whole PLL on
    transistors, with the logic co-simulated, started where the loop settles.

    The reference pulse at write_at raises pfd_en. A streamed run has no
    control block, so a batch run writes its rawfile while it runs and a
    long run can be read before it ends. The deck's comments give the start.
    """
    if not (0 < start.vddr < vdd and 0 < start.ring_current < 0.1):
        raise BenchError(f"no start from vddr {start.vddr!r} V and a ring current of {start.ring_current!r} A")
    control = [] if stream else [".control", "run", "rusage traniter tranpoints trantime",
                                 f"wrdata {name}.txt {probes}", ".endc"]
    return "\n".join([
        deck_head(f"{name}.inc   Written by benches/loop.py for {LOCK_DECK.name}", header, netlist, vdd, chgtol),
        *(f".include {path}" for path in LEVELS),
        f".param vlock = {start.vctrl:.4f}",
        f".param vddr_start = {start.vddr:.5f}",
        f".param ring_current = {start.ring_current:.6g}",
        f".param stop = {stop:.6e}",
        f".param source_ohms = {SOURCE_OHMS:g}",
        f"vref ref_src 0 pwl({clock_pwl(ref_edges, vdd, TREF / 2, write_at)})",
        static_codes(vdd),
        logic,
        ".ic " + " ".join(f"v(xpll.xcore.xlf.{n})={{vlock}}" for n in filter_nodes(netlist)),
        f".save {probes}",
        *control,
    ]) + "\n"


def run_transistor_deck(include, folder, name, **options):
    """Run pll_lock.sp as name, beside its include name.inc."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.inc").write_text(include)
    deck = LOCK_DECK.read_text()
    line = f".include {LOCK_DECK.stem}.inc"
    if deck.count(line) != 1:
        raise BenchError(f"{LOCK_DECK} does not include {LOCK_DECK.stem}.inc once")
    return run_with_logic(deck.replace(line, f".include {name}.inc"), folder, name, **options)


def run_with_logic(deck, folder, name, **options):
    """Run a deck that co-simulates the logic, and vet its log for the logic too."""
    log = spicerun.run(deck, folder, name, **options)
    cosim.vet(log)
    return log


def free_run_edges(header, netlist, vdd, logic, start, folder, chgtol=LOCK_CHGTOL):
    """Pass one: fb edges of the transistor loop, and the write pulse that suits them.

    The deck is pass two's up to the first paired reference edge. The write
    pulse at a fixed time raises pfd_en, and the first fb edge after it has
    no reference edge here, so pass one is read only up to that edge. Where
    an fb edge falls too near pfd_en, or no clear fb edge falls inside
    that pass, the fallback time is tried.
    """
    for write_at, prelude in zip(WRITE_AT, PRELUDE):
        include = transistor_include(header, netlist, vdd, logic, start, write_at, [], prelude,
                                     " ".join(ENABLE_PROBES), "free_run", chgtol=chgtol)
        run_transistor_deck(include, folder, "free_run")
        data = measure.read_wrdata(folder / "free_run.txt", ["ref", "fb", "pfd_en"])
        enable = enable_time(*data["pfd_en"], vdd)
        fb_edges = measure.edge_times(*data["fb"], vdd / 2, "rise")
        paired = paired_fb_edge(enable, fb_edges)
        if paired is not None:
            return write_at, paired
        print(f"free run: no fb edge clear of pfd_en at {enable * 1e9:.4f} ns within "
              f"{prelude * 1e9:.0f} ns, with the write at {write_at * 1e9:.2f} ns")
    raise BenchError("no write time left an fb edge clear of pfd_en: "
                     f"{', '.join(f'{t * 1e9:.2f} ns' for t in WRITE_AT)}")


def in_lock_run(header, netlist, vdd, logic, start, write_at, paired, inbuf_delay, folder):
    """Pass two: the same start, with ref placed LATE ahead of the paired fb edge on."""
    first_ref = paired - LATE - inbuf_delay
    ref_edges = first_ref + TREF * np.arange(CYCLES + 2)
    stop = ref_edges[CYCLES] + TREF / 2
    capacitors = filter_capacitors(netlist)
    probes = " ".join([*ENABLE_PROBES, "v(xpll.p2)", "i(vdd)", *CODE_PROBES,
                       *(f"@c.xpll.xcore.xlf.{name}[i]" for name in capacitors), *START_PROBES])
    include = transistor_include(header, netlist, vdd, logic, start, write_at, ref_edges, stop,
                                 probes, "in_lock")
    run_transistor_deck(include, folder, "in_lock")
    names = ["ref", "fb", "pfd_en", "ring", "supply", *(p[2:-1] for p in CODE_PROBES), *capacitors,
             "vddr", "vctrl"]
    return measure.read_wrdata(folder / "in_lock.txt", names), stop


def ring_supply(header, netlist, band, vctrl, level, folder):
    """The ring's mean current from vddr, and the level the regulator settles at with it.

    The ring runs on vddr forced at level, the lock band and vctrl, as in
    the supply bench's forced runs. The regulator's operating point with
    that current as its load, drawn by a resistor, is its settled level
    while it carries the running ring.
    """
    try:
        (point,) = supply.forced_levels(header, netlist, folder, band, vctrl, [level])
        settled = supply.loaded_regulator(header, netlist, folder, point["current"], level)
    except supply.BenchError as error:
        raise BenchError(f"ring supply: {error}") from None
    return {"current": point["current"], "settled": settled}


def calref_shift(header, netlist, vdd, folder):
    """vhi - vlo of calref, the I x R that pump trim divides by."""
    lines = [deck_head("calref taps", header, netlist, vdd), f"vdd vdd 0 {vdd}",
             "vzero zero 0 0", "vone one 0 {vdd}"]
    for name, sel0, sel1 in (("lo", "one", "zero"), ("hi", "zero", "one")):
        lines += [f"xbias_{name} vdd 0 zero zero zero zero one vbn_{name} vbp_{name} ibias_{name} iunit_{name} bias",
                  f"xcalref_{name} vdd 0 iunit_{name} {sel0} {sel1} vcal_{name} calref",
                  f"cload_{name} vcal_{name} 0 10p"]
    lines += [".op", ".end"]
    text = spicerun.run("\n".join(lines), folder, "calref")
    values = {}
    for name in ("lo", "hi"):
        found = re.search(rf"(?im)^\s*v\(vcal_{name}\)\s*=\s*(\S+)", text) or re.search(rf"(?im)^\s*vcal_{name}\s+(\S+)", text)
        if not found:
            raise BenchError(f"calref gave no vcal_{name}")
        values[name] = float(found[1])
    shift = values["hi"] - values["lo"]
    if not 0.02 < shift < 0.3:
        raise BenchError(f"calref vhi - vlo is {shift * 1e3:.1f} mV")
    return shift


def inbuf_delay(header, netlist, vdd, folder):
    """Start of a reference source edge to the PFD input crossing vdd/2.

    inbuf drives the PFD's ref input and its wire load, from the 1 kohm
    source of the loop decks. Rising edges only, because the PFD acts on them.
    """
    starts = np.array([0.2e-9, 0.7e-9])
    deck = "\n".join([
        deck_head("inbuf delay into the PFD", header, netlist, vdd),
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pwl({clock_pwl(starts, vdd, 0.25e-9)})",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        "vpfd_en pfd_en 0 0",
        "vfb fb 0 0",
        "xinbuf vdd 0 ref_in ref inbuf",
        "xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd",
        "cw_ref ref 0 {cwire}",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")),
        ".tran 0.1p 1.2n 0 0.5p",
        ".control",
        "run",
        "wrdata inbuf.txt v(ref)",
        ".endc",
        ".end",
    ])
    spicerun.run(deck, folder, "inbuf")
    t, v = measure.read_wrdata(folder / "inbuf.txt", ["ref"])["ref"]
    edges = measure.edge_times(t, v, vdd / 2, "rise")
    if len(edges) != len(starts):
        raise BenchError(f"inbuf gave {len(edges)} rising edges for {len(starts)}")
    delays = edges - starts
    if not np.all((delays > 0) & (delays < 0.2e-9)):
        raise BenchError(f"inbuf delays {delays * 1e12} ps")
    return float(np.mean(delays))


def pump_currents(folder, files, trim, vlock):
    """UP and DN currents at the lock voltage, from the pump bench's DC sweep."""
    import pump
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.spiceinit(folder)
    currents = []
    sweeps = pump.run(folder, files[0], pump.merged_cells(files[1], folder), trim)
    for state, sign in (("up", 1), ("dn", -1)):
        rows = np.array(sweeps[state])
        currents.append(sign * float(np.interp(vlock, rows[:, 0], rows[:, 1])))
    if min(currents) <= 0:
        raise BenchError(f"no pump current at {vlock:.3f} V: {currents}")
    return tuple(currents)


def pump_current(folder, files, trim, vlock):
    """Mean of the UP and DN currents at the lock voltage."""
    return sum(pump_currents(folder, files, trim, vlock)) / 2


def measure_divider_delay(folder, files, vdd):
    """Prescaler clock edge to fb edge at N, from the divider bench's transistor run."""
    import divider
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.spiceinit(folder)
    counts, delay, _ = divider.measure_ratio("delay", folder, *files, vdd, N, N * FREF)
    if any(count != N for count in counts):
        raise BenchError(f"the transistor divider counts {list(counts)} at N = {N}")
    return delay


FULL_PROBES = ["v(xpll.xcore.ref)", "v(fb)", "v(xpll.vctrl)"]


def run_full(header, netlist, vdd, band, trim, start, folder):
    """The phase step on the whole transistor loop, started in lock."""
    logic = logic_lines(vdd, cosim.build(folder, band, trim), "ref_in", "fb", preset_levels(band, trim))
    write_at, paired = free_run_edges(header, netlist, vdd, logic, start, folder, CHGTOL)
    count = int(SETTLE_TIME / TREF) + 2
    ref_edges = step_edges(paired - inbuf_delay(header, netlist, vdd, folder), count,
                           paired + STEP_AT, STEP)
    stop = paired + SETTLE_TIME
    ref_edges = ref_edges[ref_edges < stop - TREF / 2]
    include = transistor_include(header, netlist, vdd, logic, start, write_at, ref_edges, stop,
                                 " ".join(FULL_PROBES), "full", stream=True, chgtol=CHGTOL)
    (folder / "plan.txt").write_text(f"paired_fb {paired:.6e}\nstep_at {paired + STEP_AT:.6e}\nstop {stop:.6e}\n")
    run_transistor_deck(include, folder, "full", raw="full.raw")
    return full_figures(folder, vdd, partial=False)


def full_figures(folder, vdd, partial):
    """Figures of the full run so far: phase error each 100 ns after the step."""
    data = measure.read_raw_ascii(folder / "full.raw", FULL_PROBES, partial=partial)
    data = {"ref": data[FULL_PROBES[0]], "fb": data[FULL_PROBES[1]], "vctrl": data[FULL_PROBES[2]]}
    plan = dict(line.split() for line in (folder / "plan.txt").read_text().splitlines())
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    paired_ref, paired_fb = measure.pair_edges(ref[ref < fb[-1] - TREF / 2], fb)
    step_at = float(plan["step_at"])
    print(f"full run: {data['ref'][0][-1] * 1e9:.1f} ns of {float(plan['stop']) * 1e9:.1f} ns simulated")
    for mark in np.arange(0, 601e-9, 50e-9):
        near = np.searchsorted(paired_ref, step_at + mark + TREF / 4)
        if near < len(paired_ref):
            print(f"  {mark * 1e9:5.0f} ns after the step: phase error {(paired_fb[near] - paired_ref[near]) * 1e12:8.2f} ps")
    if partial:
        return {}
    return settling_figures(data, vdd)


# --------------------------------------------------------------- figures ---

def settled_edges(data, vdd, end=None, start=None):
    """Reference edges between start and end that have their fb edge, and every fb edge."""
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    last = fb[-1] - TREF / 2
    ref = ref[ref < (last if end is None else min(end, last))]
    if start is not None:
        ref = ref[ref >= start]
    return ref, fb


def settling_figures(data, vdd, end=None, start=None):
    """Settled phase and frequency error over the cycles between start and end."""
    ref, fb = settled_edges(data, vdd, end, start)
    return {"settled_ps": measure.settled_error(ref, fb, 10) * 1e12,
            "freq_error_ppm": measure.frequency_error_ppm(ref, fb, 40)}


def output_frequency(ref, fb, cycles=40):
    """Ring frequency, N times that of the fb edges paired with the last cycles reference edges."""
    ref = np.asarray(ref, dtype=float)[-cycles:]
    if ref.size < cycles:
        raise BenchError(f"{ref.size} settled reference edges, needs {cycles}")
    _, paired = measure.pair_edges(ref, fb)
    if paired.size != cycles:
        raise BenchError(f"{cycles - paired.size} of the last {cycles} reference edges have no fb edge")
    return N * (cycles - 1) / float(paired[-1] - paired[0])


# ---------------------------------------------------------- result line ---

def lock_limits(path=LIMITS):
    """Largest settled phase error (ps) and frequency error (ppm), from the lock rows."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return float(rows["lock"]["max"]), float(rows["lock_frequency"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"{path} gives no limit of the rows lock and lock_frequency: {error!r}") from None


def result_line(corner, figures, band, trim, waves, limits):
    """The closing line of the main job, and whether the loop counts as locked.

    Locked means a settled phase error and frequency error within the limits
    of the lock and lock_frequency rows.
    """
    names = ("settled_ps", "freq_error_ppm", "output_hz")
    values = [figures.get(name) for name in names]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise BenchError(f"the settling figures are incomplete: {dict(zip(names, values))}")
    settled, error, output = values
    locked = settled <= limits[0] and error <= limits[1]
    return (f"loop {corner}: {'locked' if locked else 'not locked'}, N = {N}, output {output / 1e9:.6f} GHz, "
            f"band {band}, code {trim}, settled phase error {settled:.2f} ps, "
            f"frequency error {error:.2f} ppm, waveforms {waves}"), locked


def write_waves(data, path):
    """Reference, fb, vctrl and pfd_en on one time column, under a header line."""
    names = ["ref", "fb", "vctrl", "pfd_en"]
    time_s = np.asarray(data[names[0]][0])
    for name in names:
        if not np.array_equal(np.asarray(data[name][0]), time_s):
            raise BenchError(f"{name} is not on the time points of ref")
    columns = np.column_stack([time_s, *(np.asarray(data[name][1]) for name in names)])
    np.savetxt(path, columns, fmt="%.9e", comments="",
               header="time_s " + " ".join(f"{name}_v" for name in names))


def step_errors(ref, fb, first):
    """fb - ref at STEP_CYCLES reference edges from the first one on."""
    ref = np.asarray(ref)[first:first + STEP_CYCLES]
    if ref.size < STEP_CYCLES:
        raise BenchError(f"{ref.size} reference edges after a step, needs {STEP_CYCLES}")
    paired_ref, paired_fb = measure.pair_edges(ref, fb)
    if paired_ref.size != STEP_CYCLES:
        raise BenchError(f"{STEP_CYCLES - paired_ref.size} reference edges after a step "
                         "have no fb edge within half a period")
    return paired_ref, paired_fb - paired_ref


def step_starts(data, vdd, start=None):
    """Reference edges from start on, and the index of the first edge after each step."""
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    if start is not None:
        ref = ref[ref >= start]
    spacing = np.diff(ref)
    if spacing.size == 0:
        raise BenchError(f"the settling deck shows {ref.size} reference edges")
    phase_first = int(np.argmax(spacing < TREF - STEP / 2)) + 1
    faster = np.flatnonzero(np.abs(spacing - TREF / (1 + FREQ_STEP)) < 0.2 * FREQ_STEP * TREF)
    if spacing[phase_first - 1] >= TREF - STEP / 2 or faster.size == 0:
        raise BenchError("the settling deck shows no phase step or no frequency step")
    return ref, phase_first, int(faster[0]) + 1


def settled_end(data, vdd, start=None):
    """End of the settled window, half a period after the last edge before the frequency step."""
    ref, _, frequency_first = step_starts(data, vdd, start)
    return float(ref[frequency_first - 1] + TREF / 2)


def write_steps(data, vdd, folder, start=None):
    """Phase error at each reference edge after the phase and the frequency step.

    Reference edges before start (the write pulse) are left out.
    """
    ref, phase_first, frequency_first = step_starts(data, vdd, start)
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    steps = {}
    for name, first, size in (("phase_step", phase_first, STEP), ("frequency_step", frequency_first, FREQ_STEP)):
        times, errors = step_errors(ref, fb, first)
        steps[name] = {"size": size, "ref_s": times.tolist(), "error_s": errors.tolist()}
    steps["reference_period_s"] = TREF
    (Path(folder) / "steps.json").write_text(json.dumps(steps, indent=1) + "\n")
    return float(ref[frequency_first - 1] + TREF / 2)


def step_responses(folder):
    """e[k] = t_fb[k] - t_ref[k] after the phase step and after the frequency step.

    Reads steps.json of a settling run folder. Each array holds STEP_CYCLES
    values in seconds, the first at the first reference edge after the step.
    """
    path = Path(folder) / "steps.json"
    try:
        steps = json.loads(path.read_text())
        arrays = [np.array(steps[name]["error_s"], dtype=float) for name in ("phase_step", "frequency_step")]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: {error}") from None
    for values in arrays:
        if values.shape != (STEP_CYCLES,) or not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: a step holds {values.size} values, not {STEP_CYCLES} finite ones")
    return arrays[0], arrays[1]


def in_lock_figures(data, first, stop, vdd, icp, capacitors, settled):
    """Figures of the cycles from the first paired reference edge at the PFD on.

    The window is in lock when vddr over its first cycle sits at the
    regulator's settled level and vctrl holds over its CYCLES cycles.
    """
    start_vddr = measure.window_mean(*data["vddr"], first, first + TREF)
    drift = measure.cycle_drift(*data["vctrl"], first, first + CYCLES * TREF, TREF)
    say(f"in-lock run: vddr {start_vddr:.5f} V over the first cycle against {settled:.5f} V settled, "
        f"vctrl {measure.window_mean(*data['vctrl'], first, first + TREF):.5f} V over it and "
        f"{drift * 1e3:+.2f} mV by the last of {CYCLES} cycles")
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    ring = measure.edge_times(*data["ring"], vdd / 2, "rise")
    ref, fb = ref[ref >= first], fb[fb > first - TREF / 2]
    t = data[capacitors[0]][0]
    current = sum(np.interp(t, *data[name]) for name in capacitors)
    return {"count_error": measure.count_error(ring, fb, N),
            "correction_ratio": measure.charge_ratio(t, current, ref, fb, icp),
            "power_mw": measure.supply_power_mw(*data["supply"], vdd, first - TREF / 4, min(stop, t[-1])),
            "start_vddr_mv": (start_vddr - settled) * 1e3,
            "vctrl_drift_mv": drift * 1e3}


# ------------------------------------------------------- model agreement ---

def model_params(header, netlist, vdd, band, curve, trim, currents, shift, delay, folder):
    """A model parameter set from this bench's own block runs at the corner.

    The step responses hold the band and code, so only the lock band's
    tuning curve and the chosen code's currents are filled in. The pump's
    off-state leak is left out; the pump bench holds it below 0.1 % of Icp.
    """
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    r, c1, c2 = bench.filter_values(netlist, header)
    reset = bench.pfd_reset_run(header, netlist, vdd, folder / "pfd")

    volts = [v for v, _ in curve]
    row = [f for _, f in curve]
    up, dn = [0.0] * CODES, [0.0] * CODES
    up[trim], dn[trim] = currents
    return Params(corner=os.environ.get("SIGNOFF_CORNER", "standalone"), vdd=vdd, fref=FREF,
                  volts=volts, frequencies=[row] * BANDS, measured=[band],
                  icp_up=up, icp_dn=dn, pfd_reset=reset, r=r, c1=c1, c2=c2,
                  vmid=vdd / 2, vlo=vdd / 2 - shift / 2, vhi=vdd / 2 + shift / 2,
                  divider_delay=delay).check()


def agreement_figures(params, band, trim, vlock, deck_folder):
    """Model against the settling deck on the phase and the frequency step."""
    deck_phase, deck_frequency = step_responses(deck_folder)
    model_phase = model_step_errors(params, band, trim, vlock, N, "phase", cycles=STEP_CYCLES)
    model_frequency = model_step_errors(params, band, trim, vlock, N, "frequency", cycles=STEP_CYCLES)
    for name, model_values in (("phase", model_phase), ("frequency", model_frequency)):
        if len(model_values) != STEP_CYCLES:
            raise BenchError(f"the model gave {len(model_values)} {name}-step errors, not {STEP_CYCLES}")
    return {"phase_step_pct": figure_pct(model_phase, deck_phase),
            "freq_step_pct": figure_pct(model_frequency, deck_frequency)}


# ------------------------------------------------------------------ main ---

def read_inputs():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        raise BenchError(f"the sign-off environment is incomplete: {error}") from None
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    missing = [cell for cell in LEAVES if cell not in defined]
    if missing:
        raise BenchError(f"the netlist lacks the cells {', '.join(missing)}")
    for level in LEVELS:
        if not level.is_file():
            raise BenchError(f"{level} is missing")
    return header, netlist, folder, vdd


CORNERS = spicerun.CORNERS


def standalone_inputs(corner, folder, temp=None):
    """Header and netlist for a run outside sign-off, from the kit and build/netlist."""
    try:
        header, netlist, vdd = spicerun.standalone_inputs(corner, folder, LEAVES, temp)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    return header, netlist, folder, vdd


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench of the PLL")
    parser.add_argument("--full", action="store_true", help="the whole transistor lock from the phase step")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside sign-off at this corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "loop")
    parser.add_argument("--read-full", action="store_true", help="report a full run so far, and run nothing")
    parser.add_argument("--settling", action="store_true",
                        help="the block figures and the settling deck alone, closed by a result line")
    options = parser.parse_args()
    started = time.time()
    if options.read_full:
        full_figures(options.out.resolve() / "full", CORNERS[options.corner or "tt"][1], partial=True)
        return
    if options.settling and not options.corner:
        raise BenchError("--settling runs outside sign-off and needs --corner")
    global CORNER
    if options.corner:
        CORNER = options.corner
        header, netlist, folder, vdd = standalone_inputs(options.corner, options.out.resolve())
        files = (folder / "header.spice", folder / "cells.spice")
        say(f"netlists: {len(LEAVES)} cells from {shown(ROOT / 'build' / 'netlist')}, run folder {shown(folder)}")
    else:
        header, netlist, folder, vdd = read_inputs()
        files = (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        say(f"netlists: {len(LEAVES)} cells from {files[1]}, run folder {folder}")
    # calref's operating point meets a singular matrix on its way with
    # merged devices, so its one .op runs on the netlist as drawn.
    drawn, netlist = netlist, merge.merged_netlist(netlist, folder)

    say(f"ring: band search at vctrl {vdd / 2:.3f} V for {N * FREF / 1e9:.1f} GHz")
    band, seen = band_search(header, netlist, folder / "search", vdd)
    say(f"ring: band {band} chosen ({', '.join(f'{b}: {f / 1e9:.3f} GHz' for b, f in sorted(seen.items()))})")
    import osc
    volts = [round(0.15 + 0.05 * k, 2) for k in range(9)]
    say(f"ring: tuning curve of band {band}, {volts[0]:.2f} to {volts[-1]:.2f} V")
    points = osc.measure_band(header, netlist, band, volts, folder / "curve")
    curve = [(point["vctrl"], point["frequency"]) for point in points]
    vlock, kvco = lock_point(curve)
    say(f"ring: vlock {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")

    shift = calref_shift(header, drawn, vdd, folder / "calref")
    trim = int(np.clip(round(16 * (SHIFT_PLAN / shift) * (KVCO_PLAN / kvco)), TRIM_MIN, TRIM_MAX))
    say(f"pump: calref vhi - vlo {shift * 1e3:.1f} mV, trim code {trim}")
    currents = pump_currents(folder / "pump", files, trim, vlock)
    icp = sum(currents) / 2
    say(f"pump: UP {currents[0] * 1e6:.2f} uA, DN {currents[1] * 1e6:.2f} uA at code {trim} and {vlock:.4f} V")
    delay = measure_divider_delay(folder / "divider", files, vdd)
    say(f"divider: delay {delay * 1e12:.1f} ps at N = {N}")
    buffer = inbuf_delay(header, netlist, vdd, folder / "inbuf")
    say(f"inbuf: delay {buffer * 1e12:.1f} ps")

    if options.settling:
        figures = run_settling(header, netlist, vdd, band, trim, curve, delay, buffer, vlock,
                               folder / "settle", short=True)
        line, locked = result_line(CORNER, figures, band, trim, shown(folder / "settle" / WAVES), lock_limits())
        times = os.times()
        say(f"run time {time.time() - started:.0f} s, CPU {times.user + times.system + times.children_user + times.children_system:.0f} s with ngspice")
        print(line, flush=True)
        sys.exit(0 if locked else 1)

    # The transistor decks start the regulator where it settles with the ring.
    level = float(np.interp(vlock, volts, [point["vddr"] for point in points]))
    ring_load = ring_supply(header, netlist, band, vlock, level, folder / "ring_supply")
    say(f"ring supply: {ring_load['current'] * 1e3:.4f} mA on vddr forced at {level:.5f} V, "
        f"the regulator settles at {ring_load['settled']:.5f} V with it as its load")
    start = Start(vlock, ring_load["settled"], ring_load["current"])

    if options.full:
        figures = run_full(header, netlist, vdd, band, trim, start, folder / "full")
        print(f"run time: {time.time() - started:.0f} s")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settling = pool.submit(run_settling, header, netlist, vdd, band, trim, curve, delay, buffer, vlock,
                               folder / "settle")
        in_lock = pool.submit(run_in_lock, header, netlist, vdd, band, trim, start, icp, buffer,
                              folder / "in_lock")
        figures = settling.result() | in_lock.result()

    params = model_params(header, drawn, vdd, band, curve, trim, currents, shift, delay, folder / "model")
    figures |= agreement_figures(params, band, trim, vlock, folder / "settle")

    print(f"run time: {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def shown(path):
    """A path relative to the working folder where it lies below it."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def enable_record(data, vdd, levels):
    """First paired reference edge at the PFD, after the checks of pfd_en and the codes."""
    enable = enable_time(*data["pfd_en"], vdd)
    ref = measure.edge_times(*data["ref"], vdd / 2, "rise")
    fb = measure.edge_times(*data["fb"], vdd / 2, "rise")
    first = check_enable(enable, ref, fb)
    check_preset(data, vdd, levels, PRESET_BY)
    say(f"pfd_en: rose at {enable * 1e9:.4f} ns, {(first - enable) * 1e12:.0f} ps before "
        "the first paired reference edge")
    return first


# The main job needs no step response, so its deck stops SHORT_CYCLES into
# the frequency step. The last reference edge of the settled window then
# still gets its fb edge, and the settled figures match the whole deck's.

SHORT_CYCLES = 2


def run_settling(header, netlist, vdd, band, trim, curve, delay, buffer, vlock, folder, short=False):
    fb_edges = ring_prelude(vdd, curve, delay, vlock, folder)
    logic = logic_lines(vdd, cosim.build(folder, band, trim), "ref_in", "fb", preset_levels(None, trim))
    deck = settling_deck(header, netlist, vdd, logic, curve, delay, fb_edges, vlock, buffer,
                         SHORT_CYCLES if short else STEP_CYCLES + 2)
    say(f"settling deck: started in {shown(folder)}, pll_core on transistors, ring and divider "
        f"behavioural, a {STEP * 1e9:.1f} ns phase step, then {SHORT_CYCLES if short else STEP_CYCLES + 2} "
        f"cycles of a {FREQ_STEP * 100:.1f} % reference step")
    log = run_with_logic(deck, folder, "settle")
    say(f"settling deck: finished, {spicerun.step_count(log)} time points, "
        f"{deck_cpu(folder, 'settle'):.0f} CPU-s")
    capacitors = filter_capacitors(netlist)
    codes = [f"trim{k}" for k in range(5)]
    data = measure.read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl", "pfd_en", *codes, *capacitors])
    first = enable_record(data, vdd, preset_levels(None, trim))
    if not short:
        return settling_figures(data, vdd, write_steps(data, vdd, folder, first), first)
    end = settled_end(data, vdd, first)
    write_waves(data, folder / WAVES)
    return settling_figures(data, vdd, end, first) | {
        "output_hz": output_frequency(*settled_edges(data, vdd, end, first))}


def run_in_lock(header, netlist, vdd, band, trim, start, icp, buffer, folder):
    logic = logic_lines(vdd, cosim.build(folder, band, trim), "ref_in", "fb", preset_levels(band, trim))
    write_at, paired = free_run_edges(header, netlist, vdd, logic, start, folder)
    say(f"in-lock run: started in {folder}, every block on transistors")
    data, stop = in_lock_run(header, netlist, vdd, logic, start, write_at, paired, buffer, folder)
    say(f"in-lock run: finished, {spicerun.step_count((folder / 'in_lock.log').read_text())} time points")
    first = enable_record(data, vdd, preset_levels(band, trim))
    return in_lock_figures(data, first, stop, vdd, icp, filter_capacitors(netlist), start.vddr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, cosim.CosimError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
