#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Model bench: block runs, calibration, lock and noise
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

# The model package is imported before the benches, because loop.py puts
# benches/ first on the path and this file is also called model.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model import Params                              # noqa: E402
from model.calibrate import calibrate                 # noqa: E402
from model.figures import LOCK_LIMIT, least_margin, lock_run, worst_high, worst_low  # noqa: E402
from model.noise import jitter_budget                 # noqa: E402

sys.path.insert(0, str(HERE))
import divider                                        # noqa: E402
import loop as loopbench                              # noqa: E402
import measure                                        # noqa: E402
import merge                                          # noqa: E402
import osc                                            # noqa: E402
import pump                                           # noqa: E402
import spicerun                                       # noqa: E402
from spicerun import ROOT, SpiceError                 # noqa: E402

K_RESET     = 1170
RATIOS      = range(24, 33)
FREF        = 250e6
TREF        = 1 / FREF
CURVE_VOLTS = [0.20, 0.30, 0.40, 0.50]
GRID        = [round(0.025 * k, 3) for k in range(29)]       # 0 to 0.7 V
END_BANDS   = [0, 63]
REF_FLOOR   = -150.0                                          # dBc/Hz
NOISE_FREQ  = np.logspace(3, 10, 71)
CPU_BUDGET  = 300.0                                           # s a corner

# ISF run: kicks of KICK_CHARGE into p1, KICKS of them, SPACING ring periods
# apart, each a further 1/KICKS of a period along the cycle.
KICKS       = 20
# Ring supply gain: vddr held 5 mV either side, 30 periods counted after 10
SUPPLY_STEP    = 5e-3
SUPPLY_SKIP    = 10
SUPPLY_PERIODS = 30
SPACING     = 2
PRELUDE     = 7
KICK_CHARGE = 1e-15
KICK_WIDTH  = 2e-12
BIAS_POINTS = 12


class BenchError(Exception):
    pass


def spice_value(text, params):
    """A netlist value such as {7.0k * rscale} or 10p, in SI units."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}
    expression = text.strip().strip("{}'").lower()

    def number(found):
        value, suffix = float(found[1]), found[2] or ""
        for name in sorted(suffixes, key=len, reverse=True):
            if suffix.startswith(name):
                return repr(value * suffixes[name])
        return repr(value)

    expression = re.sub(r"(?<![a-z_])(\d+\.?\d*(?:e[+-]?\d+)?)([a-z]*)", number, expression)
    for name, value in params.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    if not re.fullmatch(r"[0-9.e+\-*/() ]+", expression):
        raise BenchError(f"cannot evaluate the netlist value {text!r}")
    return float(eval(expression, {"__builtins__": {}}))


def header_params(header):
    values = {}
    for name, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", header):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    for name in ("rscale", "cscale"):
        if name not in values:
            raise BenchError(f"the header sets no {name}")
    return values


# ------------------------------------------------------------------ filter ---

def filter_values(netlist, header):
    """R, C1 and C2 of the lf subcircuit, with the corner's scales applied.

    Wire and per-fin device loads are parasitics, not filter parts.
    """
    found = re.search(r"(?ims)^\.subckt\s+lf\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise BenchError("the netlist has no lf subcircuit")
    params = header_params(header)
    resistors, capacitors = [], []
    for line in found[2].splitlines():
        words = line.split()
        if len(words) < 4 or re.search(r"cwire|cfin_", line.lower()):
            continue
        kind = words[0][0].lower()
        if kind not in "rc":
            continue
        braced = re.search(r"\{[^}]*\}", line)
        value = spice_value(braced[0] if braced else words[3], params)
        (resistors if kind == "r" else capacitors).append((words[1].lower(), words[2].lower(), value))
    if len(resistors) != 1:
        raise BenchError(f"lf has {len(resistors)} resistors, expected R alone")
    a, b, r = resistors[0]
    inner = b if a == "vctrl" else a
    if "vctrl" not in (a, b):
        raise BenchError("the filter resistor does not reach vctrl")
    c1 = sum(value for p, q, value in capacitors if inner in (p, q))
    c2 = sum(value for p, q, value in capacitors if "vctrl" in (p, q))
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"lf gives R {r}, C1 {c1}, C2 {c2}")
    return r, c1, c2


# -------------------------------------------------------------------- ring ---

def curve_fit(curve):
    """Cubic through the measured points, straight beyond them, on GRID."""
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"tuning curve is not monotonic: {freqs}")
    fit = np.polyfit(volts, freqs, min(3, len(volts) - 1))
    slope = np.polyder(fit)
    grid = np.array(GRID)
    inside = np.clip(grid, volts[0], volts[-1])
    return np.polyval(fit, inside) + np.polyval(slope, inside) * (grid - inside)


def bank_fit(rows):
    """Table of every band from fitted rows of a few, 1/f quadratic in band."""
    bands = sorted(rows)
    table = np.zeros((64, len(GRID)))
    for k in range(len(GRID)):
        fit = np.polyfit(bands, [1 / rows[b][k] for b in bands], 2)
        table[:, k] = 1 / np.polyval(fit, np.arange(64))
    error = max(abs(table[b] / rows[b] - 1).max() for b in bands)
    return table, float(error)


def ring_table(header, netlist, vdd, folder, pool):
    """Tuning table of the bank from the end bands and the bands of N = 24, 28, 32."""
    vmid = vdd / 2
    ends = {band: pool.submit(osc.tuning_curve, header, netlist, band, [vmid], folder / f"end{band}",
                              max_step=osc.EDGE_STEP)
            for band in END_BANDS}
    coarse = {band: job.result()[0][1] for band, job in ends.items()}

    chosen = set()
    for ratio in (24, 28, 32):
        chosen.add(min(range(64), key=lambda b: abs(osc.predict(coarse, b) - ratio * FREF)))
    jobs = {band: pool.submit(osc.tuning_curve, header, netlist, band, CURVE_VOLTS, folder / f"band{band}",
                              osc.predict(coarse, band), osc.EDGE_STEP) for band in sorted(chosen)}
    curves = {band: job.result() for band, job in jobs.items()}

    rows = {band: curve_fit(curve) for band, curve in curves.items()}
    nearest = {band: min(rows, key=lambda b: abs(b - band)) for band in coarse}
    for band, value in coarse.items():
        if band not in rows:
            shape = rows[nearest[band]] / np.interp(vmid, GRID, rows[nearest[band]])
            rows[band] = value * shape
    table, error = bank_fit(rows)
    for band in curves:
        table[band] = rows[band]
    return table, sorted(curves), curves, coarse, error


# ------------------------------------------------------------ block decks ---

def deck_head(title, header, netlist, vdd):
    # rshunt gives the floating stack nodes of the calref and bias copies a
    # path, without which the ff operating point failed to converge.
    return "\n".join([f"* {title}", header, netlist, f".param vdd={vdd}",
                      ".options method=trap rshunt=1e10"])


def level(bit, vdd):
    return f"{vdd if bit else 0}"


def band_sources(band, vdd):
    return "\n".join(f"vband{k} band{k} 0 {level(band >> k & 1, vdd)}" for k in range(6))


def op_value(text, name):
    found = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"the run printed no {name}")
    try:
        return float(found[1])
    except ValueError:
        raise BenchError(f"{name} reads {found[1]!r}") from None


def calref_run(header, netlist, vdd, folder):
    """vmid, vlo, vhi of calref, and the resistance from vcal to vctrl."""
    test = 1e-6
    lines = [deck_head("calref taps and the calibration gate", header, netlist, vdd),
             f"vdd vdd 0 {vdd}", "vzero zero 0 0", f"vone one 0 {vdd}"]
    for name, sel0, sel1 in (("mid", "zero", "zero"), ("lo", "one", "zero"), ("hi", "zero", "one"),
                             ("load", "zero", "zero")):
        lines += [f"xbias_{name} vdd 0 zero zero zero zero one vbn_{name} vbp_{name} ibias_{name} iunit_{name} bias",
                  f"xcalref_{name} vdd 0 iunit_{name} {sel0} {sel1} vcal_{name} calref",
                  f"cload_{name} vcal_{name} 0 10p"]
    lines += [f"iload vcal_load 0 {test}",
              f"vgate vcal_gate 0 {vdd / 2}",
              "xlf vdd 0 vctrl_gate vcal_gate one zero lf",
              f"igate 0 vctrl_gate {test}",
              ".control", "op",
              *(f"print v(vcal_{name})" for name in ("mid", "lo", "hi", "load")),
              "print v(vctrl_gate)", ".endc", ".end"]
    text = spicerun.run("\n".join(lines), folder, "calref", analyses=0)
    if "v(vctrl_gate)" not in text.lower():
        raise BenchError("the calref run did not finish")
    values = {name: op_value(text, f"v(vcal_{name})") for name in ("mid", "lo", "hi", "load")}
    gate = op_value(text, "v(vctrl_gate)")
    output = (values["mid"] - values["load"]) / test
    switch = (gate - vdd / 2) / test
    if not values["lo"] < values["mid"] < values["hi"]:
        raise BenchError(f"calref taps out of order: {values}")
    if not (0 < output < 1e6 and 0 < switch < 1e6):
        raise BenchError(f"calref output {output:.0f} Ohm or gate {switch:.0f} Ohm is not credible")
    return values["mid"], values["lo"], values["hi"], output + switch


def pfd_reset_run(header, netlist, vdd, folder):
    """Width of up with ref and fb aligned, which is the reset delay."""
    edge = 20e-12
    pulse = f"pulse(0 {vdd} 100p {edge} {edge} 1.98n 4n)"
    deck = "\n".join([
        deck_head("pfd reset pulse, ref and fb aligned", header, netlist, vdd),
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        f"vref ref_src 0 {pulse}", "rref ref_src ref 1k",
        f"vfb fb_src 0 {pulse}", "rfb fb_src fb 1k",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        *(f"c{name} {name} 0 3f" for name in ("up", "upb", "dn", "dnb")),
        ".tran 1p 4.5n 0 1p",
        f".meas tran width_up trig v(up) val={vdd / 2} rise=1 targ v(up) val={vdd / 2} fall=1",
        f".meas tran width_dn trig v(dn) val={vdd / 2} rise=1 targ v(dn) val={vdd / 2} fall=1",
        ".end"])
    text = spicerun.run(deck, folder, "pfd")
    widths = spicerun.measures(text, ["width_up", "width_dn"])
    reset = max(widths.values())
    if not 5e-12 < reset < 500e-12:
        raise BenchError(f"pfd reset pulse {reset * 1e12:.1f} ps is not credible")
    return reset


def divider_delay_run(files, vdd, folder):
    """Clock to fb delay at N = 28, from the divider bench's own transistor run."""
    return loopbench.measure_divider_delay(folder, files, vdd)


# -------------------------------------------------------------------- pump ---

def pump_sweeps(folder, files, code):
    """UP and DN sweeps of one code, from the code's one deck."""
    return pump.run(folder, *files, code)


PUMP_STATES = {
    "off":  {"up": 0, "upb": 1, "dn": 0, "dnb": 1},
    "up":   {"up": 1, "upb": 0, "dn": 0, "dnb": 1},
    "both": {"up": 1, "upb": 0, "dn": 1, "dnb": 0},
}


def pump_noise_run(header, netlist, vdd, code, vout, folder):
    """Leak and output current noise of the pump, off and with both sides on.

    vout is held through a noiseless 1 Ohm, so the noise voltage across it is
    the output current noise in A/sqrt(Hz).
    """
    trim = "\n".join(f"vtrim{k} trim{k} 0 {level(code >> k & 1, vdd)}" for k in range(5))
    lines = [deck_head(f"pump leak and noise, code {code}", header, netlist, vdd),
             f"vvdd vdd 0 {vdd}", trim,
             *(f"v{name} {name} 0 0" for name in ("up", "upb", "dn", "dnb")),
             "vunit iunit 0 dc 0.45 ac 1",
             f"vo vo 0 {vout}", "rsense vout vo 1 noisy=0",
             "xbias vdd 0 trim0 trim1 trim2 trim3 trim4 vbn vbpo ibias iunit bias",
             "xcp vdd 0 up upb dn dnb vbn vbp vout vrep cp",
             "xamp vdd 0 vrep vout vbp ibias cpamp",
             ".control"]
    for state, levels in PUMP_STATES.items():
        lines += [f"alter v{name} dc = {level(bit, vdd)}" for name, bit in levels.items()]
        lines += ["op", "let current = i(vo)", f"echo pump_current_{state} $&current"]
        if state != "up":
            lines += ["destroy all", f"noise v(vout,vo) vunit dec 10 {NOISE_FREQ[0]:.3g} {NOISE_FREQ[-1]:.3g}",
                      "setplot noise1", f"wrdata pump_{state}.txt onoise_spectrum", "destroy all",
                      f"echo pump_noise_{state}"]
    lines += [".endc", ".end"]
    text = spicerun.run("\n".join(lines), folder, "pump_noise", analyses=0)
    currents = {name: float(value) for name, value in re.findall(r"(?m)^pump_current_(\w+)\s+(\S+)", text)}
    for state in PUMP_STATES:
        if state not in currents or (state != "up" and f"pump_noise_{state}" not in text):
            raise BenchError(f"the pump run did not finish the {state} state")
    if not currents["up"] > 10 * abs(currents["off"]):
        raise BenchError(f"the UP current {currents['up']:.3e} A does not flow into vout")
    spectra = {state: noise_spectrum(folder / f"pump_{state}.txt") for state in ("off", "both")}
    return currents["off"], spectra


def noise_spectrum(path):
    """Density squared at NOISE_FREQ from a wrdata file of onoise_spectrum."""
    if not Path(path).is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")
    return np.interp(np.log(NOISE_FREQ), np.log(data[:, 0]), data[:, 1] ** 2)


def pump_table(sweeps, vlock):
    """UP and DN current of every code at the lock voltage, from the pump bench sweeps."""
    measured = {}
    for code in sorted({code for code, _ in sweeps}):
        up, dn = np.array(sweeps[code, "up"]), np.array(sweeps[code, "dn"])
        measured[code] = (float(np.interp(vlock, up[:, 0], up[:, 1])),
                          -float(np.interp(vlock, dn[:, 0], dn[:, 1])))
        if min(measured[code]) <= 0:
            raise BenchError(f"no pump current at code {code}: {measured[code]}")

    # Codes not run take a straight line through those that were.
    known = sorted(measured)
    every = np.arange(32)
    table = []
    for side in range(2):
        values = [measured[code][side] for code in known]
        if len(known) == 1:
            line = every * values[0] / known[0]
        else:
            line = np.polyval(np.polyfit(known, values, 1), every)
        line = np.maximum(line, 0.0)
        for code in known:
            line[code] = measured[code][side]
        table.append(line.tolist())
    return table[0], table[1], measured


# -------------------------------------------------------------- ring noise ---

def isf_run(header, netlist, vdd, band, vlock, frequency, folder):
    """Phase shift per kick charge at KICKS points of the cycle, and the waveforms."""
    period = 1 / frequency
    kicks = [(PRELUDE + k * (SPACING + 1 / KICKS)) * period for k in range(KICKS)]
    stop = kicks[-1] + (SPACING + 2) * period
    peak = KICK_CHARGE / (KICK_WIDTH / 2)
    points = ["0 0"]
    for start in kicks:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    deck = "\n".join([
        deck_head(f"ring impulse sensitivity, band {band}, vctrl {vlock:.3f} V", header, netlist, vdd),
        f".include {osc.OSC_DECK}",
        f"vring vdd 0 {vdd}", f"vctrl vctrl 0 {vlock:.4f}", band_sources(band, vdd),
        "xref vdd 0 vrref ringref", "xreg vdd 0 vrref vddr ringreg", "vmeter vddr ring 0",
        "xosc ring 0 vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc",
        "cw_vrref vrref 0 {cwire}", "cw_vddr vddr 0 {cwire}",
        "xbuf vdd 0 p1 clk_out outbuf", "cload clk_out 0 {20f * cscale}",
        "npre_p pre p2 vdd vdd pmos_rvt l=20n nfin=2", "npre_n pre p2 0 0 nmos_rvt l=20n nfin=2",
        "cpre pre 0 {cwire}", "cw_p1 p1 0 {cwire}", "cw_p2 p2 0 {cwire}", "cw_p3 p3 0 {cwire}",
        f"ikick 0 p1 pwl({' '.join(points)})",
        f".ic v(p1)=0 v(p2)={vdd} v(p3)=0",
        f".tran 0.5p {stop:.6e} 0 1p",
        ".control", "run", "wrdata isf.txt v(p1) v(p3) v(vddr) i(vmeter)", ".endc", ".end"])
    spicerun.run(deck, folder, "isf")
    data = measure.read_wrdata(folder / "isf.txt", ["p1", "p3", "vddr", "i(vmeter)"])
    t, p1 = data["p1"]
    edges = measure.edge_times(t, p1, vdd / 2, "rise")
    edges = edges[edges > (PRELUDE - 4) * period]
    return kicks, edges, data, period


def isf_solve(kicks, edges, period):
    """Least-squares fit of the edge train: start, period and a shift at each kick.

    Returns the phase of each kick along the cycle (0 to 1, from a p1 rising
    edge) and the phase advance (rad) that it caused.
    """
    every = edges = np.asarray(edges)
    count = np.round((edges - edges[0]) / period).astype(int)

    # The edge in the period after a kick still carries the amplitude
    # disturbance, so it is left out of the fit.
    settled = np.ones(len(edges), dtype=bool)
    for start in kicks:
        settled &= ~((edges > start) & (edges <= start + period))
    edges, count = edges[settled], count[settled]
    columns = [np.ones_like(edges), count.astype(float)]
    for start in kicks:
        columns.append((edges > start).astype(float))
    matrix = np.array(columns).T
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the kicked ring gave too few edges between kicks")
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    fitted_period, shifts = solution[1], solution[2:]
    phases = []
    for start in kicks:
        before = every[every <= start]
        if len(before) == 0:
            raise BenchError("a kick came before the first measured edge")
        phases.append(((start - before[-1]) / fitted_period) % 1.0)
    advance = -2 * np.pi * shifts / fitted_period
    return np.array(phases), advance, fitted_period


def bias_points(data, edges, kicks, period, vdd):
    """Input (p3) and output (p1) of stage one at BIAS_POINTS phases of an unkicked cycle."""
    quiet = edges[(edges < kicks[0] - period) & (edges > kicks[0] - 4 * period)]
    if len(quiet) < 1:
        raise BenchError("no quiet ring cycle before the first kick")
    start = quiet[0]
    t, p1 = data["p1"]
    _, p3 = data["p3"]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + phases * period
    return phases, np.interp(times, t, p3), np.interp(times, t, p1)


def stage_devices(netlist):
    """Names of the noisy elements of osc_stage, as drawn."""
    found = re.search(r"(?ims)^\.subckt\s+osc_stage\b[^\n]*\n(.*?)^\.ends", netlist)
    if not found:
        raise BenchError("the netlist has no osc_stage subcircuit")
    names = [line.split()[0].lower() for line in found[1].splitlines()
             if line.strip() and line.strip()[0].lower() in "nmr"]
    if not names:
        raise BenchError("osc_stage holds no noisy element")
    return names


def device_vector(name):
    return f"onoise_{name[0]}.xstage.{name}"


def device_spectra(path, devices):
    """Density squared of each device (rows) at NOISE_FREQ, from a wrdata
    file of onoise_spectrum and every device's own part."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    expected = ["frequency", "onoise_spectrum", *(device_vector(name) for name in devices)]
    if not lines or lines[0].split() != expected:
        raise BenchError(f"{path} does not hold the total and every device of the stage")
    if len(lines) < 11:
        raise BenchError(f"{path} holds fewer than 10 frequencies")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise BenchError(f"{path} is garbled") from None
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")

    # The device parts must make up the total, or a source was missed.
    power = data[:, 2:] ** 2
    if np.any(abs(power.sum(axis=1) / data[:, 1] ** 2 - 1) > 0.01):
        raise BenchError(f"the device parts in {path} do not add up to the total")
    return np.array([np.interp(np.log(NOISE_FREQ), np.log(data[:, 0]), column) for column in power.T])


def stage_noise_run(header, netlist, vdd, vring, band, vlock, inputs, outputs, folder):
    """Output current noise of each device of one stage held at each bias point,
    on the ring supply vring that the regulator gave the kicked ring."""
    devices = stage_devices(netlist)
    vectors = " ".join(device_vector(name) for name in devices)
    lines = [deck_head("ring stage noise at points of the cycle", header, netlist, vdd),
             f"vdd vdd 0 {vdd}", f"vddr vddr 0 {vring:.5f}", f"vctrl vctrl 0 {vlock:.4f}", band_sources(band, vdd),
             "vin in 0 dc 0 ac 1", "vo vo 0 0", "rsense out vo 1 noisy=0",
             "xstage vddr 0 in out vctrl band0 band1 band2 band3 band4 band5 osc_stage",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, (vin, vout) in enumerate(zip(inputs, outputs)):
        lines += [f"alter vin dc = {vin:.5f}", f"alter vo dc = {vout:.5f}",
                  f"noise v(out,vo) vin dec 10 {NOISE_FREQ[0]:.3g} {NOISE_FREQ[-1]:.3g} 1",
                  "setplot noise1", f"wrdata stage_{k}.txt onoise_spectrum {vectors}", "destroy all",
                  f"echo stage_point_{k}"]
    lines += [".endc", ".end"]
    text = spicerun.run("\n".join(lines), folder, "stage_noise", analyses=0)
    for k in range(len(inputs)):
        if f"stage_point_{k}" not in text:
            raise BenchError(f"the stage noise run did not reach point {k}")
    return np.array([device_spectra(folder / f"stage_{k}.txt", devices) for k in range(len(inputs))])


def ring_phase_noise(kick_phases, advance, bias_phases, spectra):
    """Free-running phase PSD (rad^2/Hz) of the three-stage ring, and its
    white and flicker parts.

    spectra holds the noise of each device at each bias point (points x
    devices x frequencies). The white part (the value at the top of the
    grid) is weighted by the ISF squared. The rest, taken as slow, is
    weighted by the ISF itself, which is how flicker upconverts. The devices
    are independent sources, so their slow parts are weighted one device
    at a time and then added in power.
    """
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 3 or spectra.shape[0] != len(bias_phases):
        raise BenchError(f"stage noise of shape {spectra.shape} is not points x devices x frequencies")
    order = np.argsort(kick_phases)
    x, h = np.asarray(kick_phases)[order], (np.asarray(advance) / KICK_CHARGE)[order]
    h_at = np.interp(bias_phases, np.concatenate([x - 1, x, x + 1]), np.tile(h, 3))
    white = spectra[:, :, -1]
    slow = np.clip(spectra - white[:, :, None], 0.0, None)
    white_rate = np.mean(h_at ** 2 * white.sum(axis=1))
    slow_rate = (np.mean(h_at[:, None, None] * np.sqrt(slow), axis=0) ** 2).sum(axis=0)
    scale = 3 / (2 * np.pi * NOISE_FREQ) ** 2
    return scale * (white_rate + slow_rate), 3 * white_rate, h, scale * white_rate, scale * slow_rate


def supply_gain_run(header, netlist, vdd, vring, band, vlock, frequency, folder):
    """Ring frequency against its own supply (Hz/V) at the lock point, from
    two runs with vddr held SUPPLY_STEP either side of the regulator's level."""
    period = 1 / frequency
    stop = (SUPPLY_SKIP + SUPPLY_PERIODS + 2) * period
    lines = [deck_head(f"ring supply gain, band {band}, vctrl {vlock:.3f} V", header, netlist, vdd),
             f".include {osc.OSC_DECK}",
             f"vsupply vdd 0 {vdd}", f"vddr vddr 0 {vring:.5f}", f"vctrl vctrl 0 {vlock:.4f}",
             band_sources(band, vdd),
             "xosc vddr 0 vctrl band0 band1 band2 band3 band4 band5 p1 p2 p3 osc",
             "xbuf vdd 0 p1 clk_out outbuf", "cload clk_out 0 {20f * cscale}",
             "npre_p pre p2 vdd vdd pmos_rvt l=20n nfin=2", "npre_n pre p2 0 0 nmos_rvt l=20n nfin=2",
             "cpre pre 0 {cwire}", "cw_p1 p1 0 {cwire}", "cw_p2 p2 0 {cwire}", "cw_p3 p3 0 {cwire}",
             f".ic v(p1)=0 v(p2)={vring:.4f} v(p3)=0",
             ".control", "set wr_vecnames"]
    for k, level in enumerate((vring - SUPPLY_STEP, vring + SUPPLY_STEP)):
        lines += [f"alter vddr dc = {level:.5f}", f"tran 1p {stop:.6e} 0 1p",
                  f"wrdata supply_{k}.txt v(p1)", f"echo supply_point_{k}", "destroy all"]
    lines += [".endc", ".end"]
    text = spicerun.run("\n".join(lines), folder, "supply_gain", analyses=0)
    frequencies = []
    for k in range(2):
        if f"supply_point_{k}" not in text:
            raise BenchError(f"the ring supply run stopped before point {k}")
        t, p1 = measure.read_wrdata(folder / f"supply_{k}.txt", ["p1"])["p1"]
        rises = measure.edge_times(t, p1, vring / 2, "rise")[SUPPLY_SKIP:]
        if len(rises) < SUPPLY_PERIODS:
            raise BenchError(f"the ring supply run gave {len(rises)} periods at point {k}")
        frequencies.append((len(rises) - 1) / (rises[-1] - rises[0]))
    return (frequencies[1] - frequencies[0]) / (2 * SUPPLY_STEP)


def noise_run(name, title, header, netlist, vdd, elements, output, source, folder):
    """Output noise density squared at NOISE_FREQ of a .noise run of elements."""
    deck = "\n".join([
        deck_head(title, header, netlist, vdd), *elements,
        ".control",
        f"noise {output} {source} dec 10 {NOISE_FREQ[0]:.3g} {NOISE_FREQ[-1]:.3g}",
        "setplot noise1", f"wrdata {name}.txt onoise_spectrum", f"echo {name}_done",
        ".endc", ".end"])
    text = spicerun.run(deck, folder, name, analyses=0)
    if f"{name}_done" not in text:
        raise BenchError(f"the {title} run did not finish")
    return noise_spectrum(Path(folder) / f"{name}.txt")


def regulator_noise_run(header, netlist, vdd, vring, load, folder):
    """Noise density squared of vddr (V^2/Hz at NOISE_FREQ), from .noise of
    the reference and regulator loaded by a noiseless resistor that draws
    the ring's mean current at vring."""
    elements = [f"vdd vdd 0 dc {vdd} ac 1",
                "xref vdd 0 vrref ringref", "xreg vdd 0 vrref vddr ringreg",
                "cw_vrref vrref 0 {cwire}", "cw_vddr vddr 0 {cwire}",
                f"rring vddr 0 {vring / load:.6g} noisy=0"]
    return noise_run("reg_noise", "ring regulator noise", header, netlist, vdd, elements, "v(vddr)", "vdd",
                     folder)


def regulator_phase_noise(gain, density):
    """Free-running phase PSD (rad^2/Hz) that vddr noise of density (V^2/Hz)
    gives a ring of supply gain (Hz/V), as frequency modulation."""
    if not np.all(np.isfinite(density)) or np.any(np.asarray(density) < 0):
        raise BenchError("the regulator noise is not a density")
    return gain ** 2 * np.asarray(density) / NOISE_FREQ ** 2


def resistor_noise_run(header, netlist, vdd, vlock, r, c1, c2, folder):
    """Noise voltage in series with R, from .noise of the lf cell at vctrl."""
    elements = [f"vdd vdd 0 {vdd}", f"vcal vcal 0 {vlock:.4f}", "ven cal_en 0 0", f"venb cal_enb 0 {vdd}",
                "xlf vdd 0 vctrl vcal cal_en cal_enb lf",
                f"vhold hold 0 dc {vlock:.4f} ac 1", "rhold hold vctrl 1e12 noisy=0"]
    at_vctrl = noise_run("lf_noise", "filter resistor noise", header, netlist, vdd, elements, "v(vctrl)",
                         "vhold", folder)
    s = 2j * np.pi * NOISE_FREQ
    divider_gain = c1 / ((c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return at_vctrl / abs(divider_gain) ** 2


# -------------------------------------------------------------------- bench ---

def dbc(psd, offset=1e6):
    """L(offset) in dBc/Hz of a phase PSD on NOISE_FREQ, as text."""
    value = np.interp(offset, NOISE_FREQ, psd) / 2
    return f"{10 * math.log10(value):.1f}" if value > 0 else "none"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_blocks(corner, header, netlist, folder, vdd, files, log=print):
    """Every block figure that the model needs, at this corner, as a Params.

    Every simulation goes through one pool of two workers, so no more than
    two ngspice processes run at once.
    """
    r, c1, c2 = filter_values(netlist, header)

    # The ring decks run on merged devices, as in the loop and osc benches.
    # The stage noise run keeps one stage as drawn, because it is cheap.
    merged = merge.merged_netlist(netlist, folder)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        side = {"calref": pool.submit(calref_run, header, netlist, vdd, folder / "calref"),
                "pfd": pool.submit(pfd_reset_run, header, netlist, vdd, folder / "pfd")}
        table, curve_bands, curves, coarse, bank_error = ring_table(header, merged, vdd, folder / "ring", pool)
        side["divider"] = pool.submit(divider_delay_run, files, vdd, folder / "divider")
        vmid, vlo, vhi, cal_resistance = side["calref"].result()
        reset = side["pfd"].result()
        log(f"ring: bands {', '.join(str(b) for b in curve_bands)} measured at "
            f"{', '.join(f'{v:.2f}' for v in CURVE_VOLTS)} V, ends "
            f"{', '.join(f'{b}: {f / 1e9:.3f} GHz' for b, f in sorted(coarse.items()))}, "
            f"bank fit within {bank_error * 100:.2f} %")
        log(f"calref: vmid {vmid:.4f} V, vlo {vlo:.4f} V, vhi {vhi:.4f} V, "
            f"vcal to vctrl {cal_resistance / 1e3:.2f} kOhm; pfd reset {reset * 1e12:.1f} ps; "
            f"filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

        # Calibration needs no pump figure, so it picks the codes to measure.
        draft = Params(corner=corner, vdd=vdd, fref=FREF, volts=GRID, frequencies=table.tolist(),
                       measured=curve_bands, icp_up=[0.0] * 32, icp_dn=[0.0] * 32,
                       pfd_reset=reset, r=r, c1=c1, c2=c2, vmid=vmid, vlo=vlo, vhi=vhi,
                       cal_resistance=cal_resistance).check()
        picks, calibrations = {}, {}
        for ratio in RATIOS:
            result = calibrations[ratio] = calibrate(draft, ratio, K_RESET)
            vlock = draft.lock_voltage(result["band"], ratio * FREF)
            picks[ratio] = (result["band"], result["code"], vlock if vlock is not None else vmid)
        codes = sorted({code for _, code, _ in picks.values()})
        vlock = float(np.median([v for _, _, v in picks.values()]))
        band28, _, vlock28 = picks[28]
        code_mid = int(np.median([code for _, code, _ in picks.values()]))

        frequency = draft.frequency(band28, vlock28)[0]
        isf_job = pool.submit(isf_run, header, merged, vdd, band28, vlock28, frequency, folder / "isf")
        folder.joinpath("pump").mkdir(parents=True, exist_ok=True)
        spicerun.spiceinit(folder / "pump")
        pump_files = (files[0], pump.merged_cells(files[1], folder / "pump"))
        sweeps = {code: pool.submit(pump_sweeps, folder / "pump", pump_files, code) for code in codes}
        noise_job = pool.submit(pump_noise_run, header, netlist, vdd, code_mid, vlock, folder / "pump_noise")
        resistor_job = pool.submit(resistor_noise_run, header, netlist, vdd, vlock, r, c1, c2, folder / "lf_noise")

        kicks, edges, waves, period = isf_job.result()
        kick_phases, advance, fitted = isf_solve(kicks, edges, period)
        phases, inputs, outputs = bias_points(waves, edges, kicks, fitted, vdd)
        vring = float(np.mean(waves["vddr"][1]))
        load = float(np.mean(waves["i(vmeter)"][1]))
        if not load > 0:
            raise BenchError(f"the ring draws {load:.3e} A from its regulator")
        supply_job = pool.submit(supply_gain_run, header, merged, vdd, vring, band28, vlock28, frequency,
                                 folder / "supply")
        regulator_job = pool.submit(regulator_noise_run, header, netlist, vdd, vring, load, folder / "reg_noise")
        spectra = pool.submit(stage_noise_run, header, netlist, vdd, vring, band28, vlock28, inputs, outputs,
                              folder / "stage").result()
        supply_gain = supply_job.result()
        regulator_psd = regulator_phase_noise(supply_gain, regulator_job.result())
        rows = {(code, state): values for code, job in sweeps.items() for state, values in job.result().items()}
        icp_up, icp_dn, measured = pump_table(rows, vlock)
        leak, pump_spectra = noise_job.result()
        resistor = resistor_job.result()
        delay = side["divider"].result()

    device_psd, white_rate, isf, ring_white, ring_flicker = ring_phase_noise(kick_phases, advance, phases, spectra)
    ring_psd = device_psd + regulator_psd
    duty = reset / TREF
    pump_psd = pump_spectra["off"] + duty * np.clip(pump_spectra["both"] - pump_spectra["off"], 0, None)
    ring_jitter = math.sqrt(white_rate * fitted / 2) * fitted / (2 * math.pi) if white_rate > 0 else 0.0
    ref_jitter = math.sqrt(2 * 10 ** (REF_FLOOR / 10) * FREF / 2) / (2 * math.pi * FREF)
    log(f"pump: {', '.join(f'code {c}: UP {u * 1e6:.2f} uA, DN {d * 1e6:.2f} uA' for c, (u, d) in measured.items())} "
        f"at {vlock:.3f} V; leak {leak * 1e9:.1f} nA at code {code_mid}; divider delay {delay * 1e12:.1f} ps")
    log(f"ring noise: band {band28} at {vlock28:.3f} V, ISF peak {np.abs(isf).max() * 1e-15:.3f} rad/fC "
        f"over {KICKS} kicks, white period jitter {ring_jitter * 1e15:.1f} fs a ring cycle, "
        f"free-running L(1 MHz) {dbc(ring_psd)} dBc/Hz, white part {dbc(ring_white)}, flicker part "
        f"{dbc(ring_flicker)}, {spectra.shape[1]} devices a stage added in power "
        f"(BSIM-CMG flicker defaults, NOIA 6.25e39, EF 1)")
    log(f"ring supply: vddr {vring:.4f} V, ring current {load * 1e3:.3f} mA, supply gain "
        f"{supply_gain / 1e9:.2f} GHz/V; regulator noise L(1 MHz) {dbc(regulator_psd)} dBc/Hz, "
        f"added to the ring's (devices {dbc(device_psd)}, total {dbc(ring_psd)})")

    params = Params(
        corner=corner, vdd=vdd, fref=FREF, volts=GRID, frequencies=table.tolist(), measured=curve_bands,
        icp_up=icp_up, icp_dn=icp_dn, leak=leak, turn_on=0.0, pfd_reset=reset,
        r=r, c1=c1, c2=c2, vmid=vmid, vlo=vlo, vhi=vhi, cal_resistance=cal_resistance,
        divider_delay=delay, ring_jitter=ring_jitter, ref_jitter=ref_jitter,
        noise_freq=NOISE_FREQ.tolist(), ring_psd=ring_psd.tolist(), pump_psd=pump_psd.tolist(),
        resistor_psd=resistor.tolist(), ref_floor_dbc=REF_FLOOR,
        source={"ring": f"osc tuning runs of bands {curve_bands} at {CURVE_VOLTS} V and of bands "
                        f"{END_BANDS} at vdd/2, 1/f quadratic bank fit within {bank_error * 100:.2f} %",
                "pump": f"pump bench DC sweeps at codes {codes}, read at {vlock:.3f} V; leak and noise "
                        f"at code {code_mid}",
                "calref": "operating point of bias and calref at each tap, 1 uA load steps",
                "filter": "lf subcircuit values with rscale and cscale",
                "pfd": "reset pulse with ref and fb aligned",
                "divider": "clock to fb at N = 28, divider bench deck cut to 1.8 fb periods",
                "noise": f"ISF from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC at band {band28}, "
                         f"stage .noise of each device at {BIAS_POINTS} points of the cycle, added in power, "
                         "pump and lf .noise; ringref and ringreg .noise on vddr times the ring's "
                         f"supply gain of {supply_gain / 1e9:.2f} GHz/V, in the ring's part; "
                         "BSIM-CMG flicker defaults (NOIA 6.25e39, EF 1)",
                "turn_on": "not modelled; the pump bench charge per 100 ps pulse is within 1 % of Icp x width"},
    ).check()
    return params, calibrations


def loop_figures(params, calibrations=None, log=print):
    """Calibration, lock and noise at every N."""
    rows = {}
    for ratio in RATIOS:
        result = lock_run(params, ratio, K_RESET, (calibrations or {}).get(ratio))
        jitter, _ = jitter_budget(params, ratio, result["band"], result["code"], result["vctrl"])
        rows[ratio] = result | {"jitter": jitter}
        lock = "not locked" if result["lock_time"] is None else f"{result['lock_time'] * 1e6:.3f} us"
        log(f"N {ratio}: band {result['band']}, code {result['code']}, cal_fail {result['cal_fail']}"
            f"{' (' + '; '.join(result['reasons']) + ')' if result['reasons'] else ''}, dC {result['dC']}, "
            f"lock {lock}, vctrl {result['vctrl']:.4f} V, Kvco {result['kvco'] / 1e9:.3f} GHz/V, "
            f"Icp {params.icp(result['code']) * 1e6:.1f} uA, bandwidth {result['bw'] / 1e6:.2f} MHz, "
            f"margin {result['pm']:.1f} deg, static error {result['static_error'] * 1e12:.2f} ps, "
            f"jitter {jitter['total'] * 1e12:.3f} ps rms (estimate; ring "
            f"{jitter['ring'] * 1e12:.3f}, pump {jitter['pump'] * 1e12:.3f}, "
            f"resistor {jitter['resistor'] * 1e12:.3f}, reference {jitter['reference'] * 1e12:.3f})")
    return rows


def summary(rows):
    """The printed figures: worst over N, or least margin to a two-sided limit."""
    # A loop that never holds the window is given the whole run as its lock
    # time, which is a lower bound and fails the row.
    limit = LOCK_LIMIT * TREF
    failed = [n for n, row in rows.items() if row["lock_time"] is None]
    if failed:
        print(f"model: the phase error never stayed within 20 ps at N = {failed}, so lock_us "
              f"is printed as the run length after calibration, {limit * 1e6:.0f} us")
    return {
        "lock_us": worst_high([(row["lock_time"] if row["lock_time"] is not None else limit) * 1e6
                               for row in rows.values()]),
        "bw_mhz": least_margin([row["bw"] / 1e6 for row in rows.values()], 7.0, 13.0),
        "pm_deg": worst_low([row["pm"] for row in rows.values()]),
        "jitter_ps": worst_high([row["jitter"]["total"] * 1e12 for row in rows.values()]),
        "vctrl_v": least_margin([row["vctrl"] for row in rows.values()], 0.2, 0.5),
    }


def definitions(rows):
    """Printed beside the rows: the closed-loop -3 dB range, the worst
    jitter-transfer peaking and the loop's own settling to 20 ps."""
    limit = LOCK_LIMIT * TREF
    return {
        "bw_3db_min_mhz": worst_low([row["bw_3db"] / 1e6 for row in rows.values()]),
        "bw_3db_max_mhz": worst_high([row["bw_3db"] / 1e6 for row in rows.values()]),
        "peaking_db": worst_high([row["peaking"] for row in rows.values()]),
        "settling_us": worst_high([(row["settling"] if row["settling"] is not None else limit) * 1e6
                                   for row in rows.values()]),
    }


def main():
    parser = argparse.ArgumentParser(description="model bench of the PLL")
    parser.add_argument("--corner", choices=sorted(loopbench.CORNERS), help="run outside sign-off at this corner")
    parser.add_argument("--out", type=Path, help="work folder of a standalone run")
    parser.add_argument("--params", type=Path, help="write the measured parameter set here")
    options = parser.parse_args()
    started = time.time()
    sys.stdout.reconfigure(line_buffering=True)

    if options.corner:
        out = (options.out or ROOT / "build" / f"model_{options.corner}").resolve()
        header, netlist, folder, vdd = loopbench.standalone_inputs(options.corner, out)
        files = (folder / "header.spice", folder / "cells.spice")
        corner = options.corner
    else:
        header, netlist, folder, vdd = loopbench.read_inputs()
        files = (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    params, calibrations = measure_blocks(corner, header, netlist, folder, vdd, files)
    if options.params:
        params.save(options.params, note=f"Generated by make model-params (benches/model.py --corner {corner}) "
                                         "from block runs of the schematic netlists.")
    rows = loop_figures(params, calibrations)
    failures = [n for n, row in rows.items() if row["cal_fail"]]
    if failures:
        print(f"model: cal_fail at N = {failures}")
    cpu = cpu_seconds()
    print(f"model: CPU time {cpu:.0f} s (budget {CPU_BUDGET:.0f} s), wall time {time.time() - started:.0f} s")
    figures = summary(rows) | definitions(rows)

    print("model: jitter is an estimate from the ISF, .noise and the reference floor; ASAP7 has no "
          "flicker parameters of its own, so BSIM-CMG defaults apply (NOIA 6.25e39, EF 1)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, measure.MeasureError, osc.BenchError, pump.BenchError,
            divider.BenchError, loopbench.BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
