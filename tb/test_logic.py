# ----------------------------------------------------------------------------
# test_logic.py   pll_ctrl and bring-up code closed around the model
# ----------------------------------------------------------------------------

import ctypes
import importlib
import dataclasses
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, Event, FallingEdge

ROOT = Path(os.environ["LOGIC_ROOT"])
sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402

# The package exports the function under the module's own name
model_calibrate = importlib.import_module("model.calibrate")

CHECKS   = Path(os.environ["LOGIC_CHECKS"])
FIRMWARE = ctypes.CDLL(os.environ["LOGIC_FIRMWARE"])

K_RESET      = 1170
SEARCH_LOG2  = 8
TRIM_LOG2    = 11
SETTLE       = 256
BUS_WAIT     = 8
MAX_POLLS    = 2000
LOCK_WINDOW  = (0.2, 0.5)
CORNERS      = ("tt", "ss", "ff")
RATIOS       = tuple(range(24, 33))

BAND_RESET   = 63
TRIM_RESET   = 16

# A shorter trim window, with K scaled to it (1170 / 4), for the cases that
# calibrate only to reach lock or to test a restart. Those that only need
# lock also take a shorter settle wait. A restart keeps the full one,
# because the model starts its filter settled and the logic's is not.
SHORT_SETTLE    = 64
SHORT_TRIM_LOG2 = 9
SHORT_K         = 292

PLL_N        = 0x0
PLL_WINDOW   = 0x3
PLL_BAND     = 0x6
PLL_TRIM     = 0x7
PLL_STATUS   = 0x9
REGISTERS    = range(16)

STATUS_LOCK  = 0x01
STATUS_LOST  = 0x02
STATUS_DONE  = 0x04
STATUS_FAIL  = 0x08
STATUS_BUSY  = 0x10
STATUS_REFUSED = 0x20

FAIL_ZERO    = 0x01
FAIL_HIGH    = 0x02
FAIL_CLAMP   = 0x04
FAIL_END     = 0x08
FAIL_FINAL   = 0x10

LOCKED, CAL_FAIL, TIMEOUT, LOST, BAD_RATIO, BAD_SETUP = 0, 1, 2, 3, 4, 5
RESULT_NAMES = {LOCKED: "locked", CAL_FAIL: "cal_fail", TIMEOUT: "timeout", LOST: "lost",
                BAD_RATIO: "bad_ratio", BAD_SETUP: "bad_setup"}

# Encodings of the state registers that the restart cases wait for
SEQUENCE_SETTLE_MID = 1
SEARCH_MEASURE      = 2
SEARCH_UPPER        = 4
TRIM_DIVIDE         = 1


# ------------------------------------------------------- firmware types ---

READ_FN  = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_uint8)
WRITE_FN = ctypes.CFUNCTYPE(None, ctypes.c_uint8, ctypes.c_uint8)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN)]


class Setup(ctypes.Structure):
    _fields_ = [("n", ctypes.c_uint8), ("k", ctypes.c_uint16), ("search_log2", ctypes.c_uint8),
                ("trim_log2", ctypes.c_uint8), ("settle", ctypes.c_uint16)]


class State(ctypes.Structure):
    _fields_ = [("status", ctypes.c_uint8), ("band", ctypes.c_uint8), ("trim", ctypes.c_uint8),
                ("delta_count", ctypes.c_uint16), ("code", ctypes.c_uint8),
                ("fail_reason", ctypes.c_uint8), ("polls", ctypes.c_uint32),
                ("recalibrations", ctypes.c_uint32)]


FIRMWARE.pll_bring_up.argtypes   = [ctypes.POINTER(Bus), ctypes.POINTER(Setup), ctypes.c_uint32,
                                    ctypes.POINTER(State)]
FIRMWARE.pll_recalibrate.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.POINTER(State)]
FIRMWARE.pll_set_ratio.argtypes   = [ctypes.POINTER(Bus), ctypes.c_uint8, ctypes.c_uint32,
                                    ctypes.POINTER(State)]
FIRMWARE.pll_supervise.argtypes   = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.c_uint32,
                                    ctypes.c_uint32, ctypes.POINTER(State)]
FIRMWARE.pll_wait_lock.argtypes   = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.POINTER(State)]
FIRMWARE.pll_manual.argtypes      = [ctypes.POINTER(Bus), ctypes.c_uint8, ctypes.c_uint8, ctypes.c_int]
FIRMWARE.pll_configure.argtypes   = [ctypes.POINTER(Bus), ctypes.POINTER(Setup)]
FIRMWARE.pll_wait_calibration.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.POINTER(State)]


def firmware(name):
    """A firmware entry point as a coroutine, run in its own thread."""
    entry = getattr(FIRMWARE, name)

    def call(*arguments):
        return entry(*arguments)

    call.__name__ = call.__qualname__ = name
    return bridge(call)


# --------------------------------------------------------------- checks ---

def check(case, name, passed, detail=""):
    """Record one check of the bench."""
    record = {"case": case, "check": name, "pass": bool(passed), "detail": detail}
    with CHECKS.open("a") as stream:
        stream.write(json.dumps(record) + "\n")
    cocotb.log.info("%s %s: %s %s", "PASS" if passed else "FAIL", case, name, detail)
    return passed


def params_for(corner):
    # The bench's reference is the simulator's exact 4 ns clock, so the
    # model's reference jitter is taken out; fb edges then fall inside the
    # period that the bench schedules them in.
    params = Params.load(ROOT / "tests" / "cases" / f"model_{corner}.json")
    return dataclasses.replace(params, ref_jitter=0.0)


REFERENCES = {}


def model_reference(params, n, k=K_RESET, vctrl0=0.0, freq_offset=None, settle=SETTLE,
                    trim_log2=TRIM_LOG2):
    """The model's own calibration, with the ring offset where a case sets one."""
    key = (params.corner, n, k, vctrl0, freq_offset, settle, trim_log2)
    if key not in REFERENCES:
        REFERENCES[key] = run_reference(params, n, k, vctrl0, freq_offset, settle, trim_log2)
    return REFERENCES[key]


def run_reference(params, n, k, vctrl0, freq_offset, settle=SETTLE, trim_log2=TRIM_LOG2):
    if freq_offset is None:
        return model_calibrate.calibrate(params, n, k, w_search=1 << SEARCH_LOG2,
                                         w_trim=1 << trim_log2, settle=settle, vctrl0=vctrl0)
    original = model_calibrate.Loop
    made = []

    class OffsetLoop(original):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            self.freq_offset = freq_offset
            made.append(self)

    model_calibrate.Loop = OffsetLoop
    try:
        result = model_calibrate.calibrate(params, n, k, w_search=1 << SEARCH_LOG2,
                                           w_trim=1 << trim_log2, settle=settle, vctrl0=vctrl0)
    finally:
        model_calibrate.Loop = original
    if not made:
        raise RuntimeError("model.calibrate did not build its Loop through model.calibrate.Loop")
    return result


def ratio_parts(n):
    prescale = 6 if n < 28 else 7
    return prescale, n - 4 * prescale


# ---------------------------------------------------------------- bench ---

class Bench:
    """The model loop driven by pll_ctrl, and the bus that the firmware uses."""

    def __init__(self, dut, case, corner, vctrl0=0.0, seed=1):
        self.dut = dut
        self.case = case
        self.params = params_for(corner)
        self.loop = Loop(self.params, seed=seed, vctrl=vctrl0)
        self.cycles = 0
        self.drop_period = 0
        self.calref_stuck = False
        self.lock_cycles = []
        self.unknown_cycles = 0
        self.divider_errors = 0
        self.plan_errors = 0
        self.vctrl_at_lock = None
        self.lock_rises = []
        self.open_cycles = []
        self.busy_cycles = []
        self.settle_bands = set()
        self.ref_gap = 0
        self.gap_target = 0
        self.ring_hold = 0
        self.held_offset = None
        self.outage_periods = 0
        self.outage_begun = None
        self.outage_ended = None
        self.outage_over = Event()
        self.gap_edges = 0
        self.accesses = 0
        self.locked = False

        # Every access waits BUS_WAIT cycles first, as a processor bus
        # bridge would, which also keeps the polling cost of the bench down.
        @resume
        async def bus_read(address):
            self.accesses += 1
            await ClockCycles(dut.ref_clk, BUS_WAIT, rising=False)
            dut.addr.value = address
            dut.re.value = 1
            await FallingEdge(dut.ref_clk)
            dut.re.value = 0
            return int(dut.rdata.value)

        @resume
        async def bus_write(address, data):
            self.accesses += 1
            await ClockCycles(dut.ref_clk, BUS_WAIT, rising=False)
            dut.addr.value = address
            dut.wdata.value = data
            dut.we.value = 1
            await FallingEdge(dut.ref_clk)
            dut.we.value = 0

        self.bus_read = bus_read
        self.bus_write = bus_write
        self.read_callback = READ_FN(bus_read)
        self.write_callback = WRITE_FN(bus_write)
        self.bus = Bus(self.read_callback, self.write_callback)

    # ------------------------------------------------------------ loop ---

    async def start(self):
        dut = self.dut
        dut.we.value = 0
        dut.re.value = 0
        dut.fb_plan.value = 0
        dut.rst_n.value = 0
        await ClockCycles(dut.ref_clk, 3)
        dut.rst_n.value = 1
        cocotb.start_soon(self.run_model())

    async def run_model(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.timebase)

            # A reference outage holds ref for ref_gap periods, or until
            # gap_target fb edges have passed, and the model runs those
            # periods without their reference edge. A ring hold stops the
            # model's ring for ring_hold periods.
            holding = self.ref_gap > 0 or self.gap_edges < self.gap_target
            if self.ref_gap > 0:
                self.ref_gap -= 1
            dut.ref_hold.value = int(holding)
            if self.ring_hold > 0:
                if self.held_offset is None:
                    self.held_offset = self.loop.freq_offset
                self.loop.freq_offset = -1.0
                self.ring_hold -= 1
                ring_held = True
            else:
                ring_held = False
                if self.held_offset is not None:
                    self.loop.freq_offset = self.held_offset
                    self.held_offset = None
            if holding or ring_held:
                if not self.outage_periods:
                    self.outage_begun = self.cycles
                self.outage_periods += 1
            elif self.outage_periods:
                self.outage_ended = self.cycles
                self.outage_periods = 0
                self.outage_over.set()

            observed = dut.observed.value
            if not observed.is_resolvable:
                self.unknown_cycles += 1
                edges = self.loop.cycle(ref_edge=not holding)
            else:
                bits = int(observed)
                swallow  = bits & 0x7
                prescale = 7 if bits >> 3 & 1 else 6
                if swallow > (3 if prescale == 6 else 4):
                    self.divider_errors += 1
                self.loop.n       = 4 * prescale + min(swallow, 4)
                self.loop.pfd_en  = bits >> 4 & 1
                self.loop.cal_sel = 0 if self.calref_stuck else bits >> 5 & 3
                self.loop.cal_en  = bits >> 7 & 1
                self.loop.trim    = bits >> 8 & 0x1f
                self.loop.band    = bits >> 13 & 0x3f
                edges = self.loop.cycle(ref_edge=not holding)
                locked = bool(bits >> 19 & 1)
                if locked:
                    self.lock_cycles.append(self.cycles)
                    if self.vctrl_at_lock is None:
                        self.vctrl_at_lock = self.loop.vctrl
                    if not self.locked:
                        self.lock_rises.append((self.cycles, self.loop.phase_error))
                self.locked = locked
                if bits >> 7 & 1 or not bits >> 4 & 1:
                    self.open_cycles.append(self.cycles)
                if bits >> 20 & 1:
                    self.settle_bands.add(self.loop.band)
                if bits >> 21 & 1:
                    self.busy_cycles.append(self.cycles)
            if holding:
                self.gap_edges += len(edges)

            # A slip drops one fb edge every drop_period cycles, between
            # the model's divider and the logic.
            if self.drop_period and self.cycles % self.drop_period == 0 and edges:
                edges = edges[1:]
            self.cycles += 1

            times = [int(round(edge * 1e12)) for edge in edges]
            if len(times) > 4 or any(not 0 <= time <= 4000 for time in times):
                self.plan_errors += 1
                times = [min(max(time, 0), 4000) for time in times[:4]]
            plan = len(times) << 64
            for slot, time in enumerate(times):
                plan |= time << 16 * slot
            dut.fb_plan.value = plan

    # -------------------------------------------------------- firmware ---

    def setup(self, n, k=K_RESET, settle=SETTLE):
        return Setup(n=n, k=k, search_log2=SEARCH_LOG2, trim_log2=TRIM_LOG2, settle=settle)

    async def bring_up(self, setup, state, max_polls=MAX_POLLS):
        return await firmware("pll_bring_up")(
            ctypes.byref(self.bus), ctypes.byref(setup), max_polls, ctypes.byref(state))

    async def recalibrate(self, state, max_polls=MAX_POLLS):
        return await firmware("pll_recalibrate")(
            ctypes.byref(self.bus), max_polls, ctypes.byref(state))

    async def set_ratio(self, n, state, max_polls=MAX_POLLS):
        return await firmware("pll_set_ratio")(
            ctypes.byref(self.bus), n, max_polls, ctypes.byref(state))

    async def supervise(self, state, watch_polls, max_recalibrations, max_polls=MAX_POLLS):
        return await firmware("pll_supervise")(
            ctypes.byref(self.bus), watch_polls, max_polls, max_recalibrations, ctypes.byref(state))

    async def read(self, address):
        return await bridge(self.bus_read)(address)

    async def write(self, address, data):
        await bridge(self.bus_write)(address, data)

    async def read_all(self):
        return [await self.read(address) for address in REGISTERS]

    async def write_now(self, address, data):
        """A write on the next falling edge of ref, without the bus wait."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def until(self, condition, limit):
        """Wait on falling edges of ref until condition() holds, at most limit cycles."""
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            if condition():
                return True
        return False

    async def outage(self, ref_gap=0, gap_edges=0, ring_hold=0):
        """Hold ref for a number of periods or fb edges, or the ring for a number of periods.

        Returns the cycles where the outage began and ended. A ring frequency
        scaled by zero stops the model's ring where it stands.
        """
        self.outage_over.clear()
        self.gap_edges = 0
        self.ref_gap, self.gap_target, self.ring_hold = ref_gap, gap_edges, ring_hold
        await self.outage_over.wait()
        self.gap_target = 0
        return self.outage_begun, self.outage_ended

    def short_setup(self, n, settle=SHORT_SETTLE):
        return Setup(n=n, k=SHORT_K, search_log2=SEARCH_LOG2, trim_log2=SHORT_TRIM_LOG2,
                     settle=settle)

    async def lock_short(self, n, label=""):
        """Bring-up with the short settle wait and trim window, checked for lock."""
        state = State()
        result = await self.bring_up(self.short_setup(n), state)
        check_locked(self, result, state, label)
        return state

    # ---------------------------------------------------------- checks ---

    def compare(self, state, reference, label="", k=K_RESET):
        """Band, trim code and cal_fail of the logic against the model's calibration.

        A count window holds one edge more or less with the fb phase at its
        start, and the logic's windows start a few cycles after the model's.
        dC is the difference of two such counts, so it may differ by two. The
        trim code must then be the model's own rule applied to the logic's dC.
        """
        case = self.case + label
        logic_fail = bool(state.status & STATUS_FAIL)
        detail = (f"logic band {state.band} trim {state.trim} dC {state.delta_count} "
                  f"cal_fail {int(logic_fail)} reason {state.fail_reason:#04x}, model band "
                  f"{reference['band']} trim {reference['code']} dC {reference['dC']} "
                  f"cal_fail {int(bool(reference['cal_fail']))} {reference.get('reasons', '')}")
        delta = int(reference["dC"])
        search = self.dut.dut.u_band_search
        lower = int(search.lower_band.value)
        pair = (f"logic neighbour counts {lower}: {int(search.count_lower.value)}, "
                f"{lower + 1}: {int(search.count_upper.value)}, model "
                + ", ".join(f"{band}: {found}" for band, found in reference["counts"]["neighbour"].items()))
        check(case, "band", state.band == reference["band"], f"{detail}, {pair}")
        check(case, "dC within two counts", abs(state.delta_count - max(delta, 0)) <= 2, detail)
        code = int(reference["code"])
        if state.delta_count != max(delta, 0) and state.delta_count > 0:
            own = model_calibrate.divide(k, state.delta_count)
            code = min(max(own, model_calibrate.TRIM_MIN), model_calibrate.TRIM_MAX)
        check(case, "trim code", state.trim == code, detail + f", code for the logic's dC {code}")
        check(case, "cal_fail", logic_fail == bool(reference["cal_fail"]), detail)

    def final_checks(self):
        check(self.case, "band 63 in every settle wait before a search",
              self.settle_bands <= {63}, f"bands seen {sorted(self.settle_bands)}")
        check(self.case, "no unknown output", self.unknown_cycles == 0,
              f"{self.unknown_cycles} cycles with an unknown output")
        check(self.case, "fb edges in the period", self.plan_errors == 0,
              f"{self.plan_errors} periods with more than 4 edges or an edge outside 0 to 4 ns")
        check(self.case, "divider code", self.divider_errors == 0,
              f"{self.divider_errors} cycles with s above 3 (P = 6) or 4 (P = 7)")


def locked_detail(result, state, bench):
    vctrl = "none" if bench.vctrl_at_lock is None else f"{bench.vctrl_at_lock:.3f} V"
    return f"firmware {RESULT_NAMES.get(result, result)}, status {state.status:#04x}, vctrl at lock {vctrl}"


def check_locked(bench, result, state, label=""):
    case = bench.case + label
    check(case, "lock", result == LOCKED and bool(state.status & STATUS_LOCK),
          locked_detail(result, state, bench))
    vctrl = bench.loop.vctrl
    check(case, "vctrl in lock window", LOCK_WINDOW[0] <= vctrl <= LOCK_WINDOW[1], f"vctrl {vctrl:.3f} V")


def band_zero_offset(params, n, fraction):
    """freq_offset that puts band 0 at vmid at fraction of the target frequency."""
    loop = Loop(params, seed=1, vctrl=params.vdd / 2)
    loop.n = n
    loop.band = 0
    loop.cal_en = 1
    loop.cal_sel = 0
    loop.pfd_en = 0
    for _ in range(SETTLE):
        loop.cycle()
    window = 1 << TRIM_LOG2
    count = sum(len(loop.cycle()) for _ in range(window))
    return fraction * window / count - 1.0


# ---------------------------------------------------------------- cases ---

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, n=RATIOS)
async def every_ratio(dut, corner, n):
    """Bring-up at one N and corner, against the model's own calibration."""
    bench = Bench(dut, f"ratio {n} {corner}", corner)
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    reference = model_reference(bench.params, n)
    bench.compare(state, reference)
    check(bench.case, "calibrates", result != CAL_FAIL and not state.status & STATUS_FAIL,
          f"firmware {RESULT_NAMES.get(result, result)}, reason {state.fail_reason:#04x}")
    if reference["cal_fail"]:
        check(bench.case, "lock not claimed", not bench.lock_cycles, locked_detail(result, state, bench))
    else:
        check_locked(bench, result, state)
    prescale, swallow = ratio_parts(n)
    check(bench.case, "p_sel and s", int(dut.p_sel.value) == (prescale == 7) and int(dut.s.value) == swallow,
          f"p_sel {dut.p_sel.value} s {dut.s.value}")
    bench.final_checks()


@cocotb.test()
async def cannot_calibrate(dut):
    """Ring 30 % too slow at band 0 for N = 32 at ss: cal_fail and no lock."""
    n, corner = 32, "ss"
    bench = Bench(dut, "cannot calibrate", corner)
    offset = band_zero_offset(bench.params, n, 0.70)
    bench.loop.freq_offset = offset
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    await ClockCycles(dut.ref_clk, 1000)
    check(bench.case, "cal_fail", result == CAL_FAIL and bool(state.status & STATUS_FAIL),
          f"firmware {RESULT_NAMES.get(result, result)}, reason {state.fail_reason:#04x}, offset {offset:+.3f}")
    check(bench.case, "band 0", state.band == 0, f"band {state.band}")
    check(bench.case, "lock never claimed", not bench.lock_cycles, f"{len(bench.lock_cycles)} cycles locked")
    check(bench.case, "loop left open", int(dut.pfd_en.value) == 0 and int(dut.cal_en.value) == 1,
          f"pfd_en {dut.pfd_en.value} cal_en {dut.cal_en.value}")
    bench.compare(state, model_reference(bench.params, n, freq_offset=offset), " (model)")
    bench.final_checks()


@cocotb.test()
async def end_band_correctable(dut):
    """Band 0 at vmid 1.5 % slow for N = 32 at ss: vctrl corrects it, no cal_fail."""
    n, corner = 32, "ss"
    bench = Bench(dut, "end band correctable", corner)
    offset = band_zero_offset(bench.params, n, 0.985)
    bench.loop.freq_offset = offset
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    check(bench.case, "band 0 without cal_fail", state.band == 0 and not state.status & STATUS_FAIL,
          f"band {state.band}, status {state.status:#04x}, reason {state.fail_reason:#04x}, offset {offset:+.3f}")
    check_locked(bench, result, state)
    bench.compare(state, model_reference(bench.params, n, freq_offset=offset), " (model)")
    bench.final_checks()


@cocotb.test()
async def slip(dut):
    """A 2 % slip in lock reads as loss of lock, is never claimed as lock, and recalibrates."""
    n, corner = 28, "tt"
    bench = Bench(dut, "slip 2 %", corner)
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    check_locked(bench, result, state, " before slip")

    slip_start = bench.cycles
    bench.drop_period = 50
    result = await bench.supervise(state, watch_polls=40, max_recalibrations=0)
    unlocked = [c - slip_start for c in range(slip_start, bench.cycles) if c not in bench.lock_cycles]
    check(bench.case, "loss of lock within 150 cycles",
          result == LOST and bool(unlocked) and unlocked[0] <= 150,
          f"firmware {RESULT_NAMES.get(result, result)}, lock fell "
          f"{unlocked[0] if unlocked else 'never'} cycles after the slip began")

    result = await firmware("pll_wait_lock")(ctypes.byref(bench.bus), 110, ctypes.byref(state))
    claimed = [c - slip_start for c in bench.lock_cycles if c >= slip_start + 150]
    check(bench.case, "no lock while slipping", result == TIMEOUT and not claimed,
          f"firmware {RESULT_NAMES.get(result, result)} after {bench.cycles - slip_start} cycles "
          f"of slip, lock claimed at {claimed[:3]}")

    bench.drop_period = 0
    result = await bench.supervise(state, watch_polls=20, max_recalibrations=1)
    check(bench.case, "recalibrated on loss of lock", state.recalibrations == 1,
          f"{state.recalibrations} recalibrations")
    check_locked(bench, result, state, " after slip")
    bench.final_checks()


@cocotb.test()
async def delta_zero(dut):
    """calref stuck at vmid gives dC of 0 or 1: cal_fail and no lock."""
    n, corner = 28, "tt"
    bench = Bench(dut, "dC zero", corner)
    bench.calref_stuck = True
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    await ClockCycles(dut.ref_clk, 1000)
    check(bench.case, "cal_fail", result == CAL_FAIL and bool(state.fail_reason & (FAIL_ZERO | FAIL_HIGH)),
          f"firmware {RESULT_NAMES.get(result, result)}, dC {state.delta_count}, reason {state.fail_reason:#04x}")
    check(bench.case, "lock never claimed", not bench.lock_cycles, f"{len(bench.lock_cycles)} cycles locked")
    bench.final_checks()


@cocotb.test()
async def ratio_written_while_locked(dut):
    """Writing N in lock restarts calibration, which lands on the new N."""
    corner = "tt"
    bench = Bench(dut, "N written in lock", corner)
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(26), state)
    check_locked(bench, result, state, " at 26")

    vctrl = bench.loop.vctrl
    written = bench.cycles
    result = await bench.set_ratio(30, state)
    restarted = [c for c in range(written, bench.cycles) if c not in bench.lock_cycles]
    check(bench.case, "lock dropped on the write", bool(restarted) and restarted[0] - written <= BUS_WAIT + 4,
          f"lock fell {restarted[0] - written if restarted else 'never'} cycles after the write")
    bench.compare(state, model_reference(bench.params, 30, vctrl0=vctrl), " at 30")
    check_locked(bench, result, state, " at 30")
    bench.final_checks()


@cocotb.test()
async def reset_mid_calibration(dut):
    """Reset during the band search returns every output to its reset value."""
    n, corner = 27, "tt"
    bench = Bench(dut, "reset mid calibration", corner)
    await bench.start()
    state = State()
    bring_up = cocotb.start_soon(bench.bring_up(bench.setup(n), state, max_polls=200))
    await ClockCycles(dut.ref_clk, 900)
    busy = int(dut.dut.u_sequencer.busy.value)
    dut.rst_n.value = 0
    await ClockCycles(dut.ref_clk, 2)
    await FallingEdge(dut.ref_clk)
    outputs = {name: int(getattr(dut, name).value)
               for name in ("band", "trim", "cal_en", "cal_sel", "pfd_en", "p_sel", "s")}
    expected = {"band": BAND_RESET, "trim": TRIM_RESET, "cal_en": 1, "cal_sel": 0,
                "pfd_en": 0, "p_sel": 1, "s": 0}
    dut.rst_n.value = 1
    check(bench.case, "busy before reset", busy == 1, f"busy {busy}")
    check(bench.case, "reset values", outputs == expected, f"{outputs}")
    result = await bring_up
    check(bench.case, "no done after reset", result == TIMEOUT and not state.status & STATUS_DONE,
          f"firmware {RESULT_NAMES.get(result, result)}, status {state.status:#04x}")

    vctrl = bench.loop.vctrl
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    bench.compare(state, model_reference(bench.params, n, vctrl0=vctrl), " (restart)")
    check_locked(bench, result, state)
    bench.final_checks()


@cocotb.test()
@cocotb.parametrize(start=("ground", "rail"))
async def settle_from_rail(dut, start):
    """Calibration from vctrl at 0 V or at vdd lands where a start at vmid does."""
    n, corner = 28, "ss"
    params = params_for(corner)
    vctrl0 = 0.0 if start == "ground" else params.vdd
    bench = Bench(dut, f"settle from {start}", corner, vctrl0=vctrl0)
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n), state)
    bench.compare(state, model_reference(params, n, vctrl0=vctrl0))
    middle = model_reference(params, n, vctrl0=params.vdd / 2)
    check(bench.case, "same as from vmid", state.band == middle["band"] and state.code == middle["code"],
          f"logic band {state.band} code {state.code}, model from vmid band {middle['band']} code {middle['code']}")
    check_locked(bench, result, state)
    bench.final_checks()


@cocotb.test()
@cocotb.parametrize(k=(300, 2500, 4000))
async def trim_clamp(dut, k):
    """K that puts the code below TRIM_MIN, above TRIM_MAX and above 31."""
    n, corner = 28, "tt"
    bench = Bench(dut, f"trim clamp K {k}", corner)
    await bench.start()
    state = State()
    result = await bench.bring_up(bench.setup(n, k=k), state)
    reference = model_reference(bench.params, n, k=k)
    bench.compare(state, reference, k=k)
    wanted = FAIL_HIGH if reference["code"] > 31 else FAIL_CLAMP
    check(bench.case, "fail reason", result == CAL_FAIL and bool(state.fail_reason & wanted),
          f"firmware {RESULT_NAMES.get(result, result)}, reason {state.fail_reason:#04x}")
    check(bench.case, "lock never claimed", not bench.lock_cycles, f"{len(bench.lock_cycles)} cycles locked")
    bench.final_checks()


@cocotb.test()
async def manual_mode(dut):
    """Manual mode: band, trim and pfd_en follow registers, N writes do not restart."""
    bench = Bench(dut, "manual mode", "tt")
    await bench.start()
    await firmware("pll_manual")(ctypes.byref(bench.bus), 21, 11, 1)
    await ClockCycles(dut.ref_clk, 2)
    check(bench.case, "outputs follow registers",
          (int(dut.band.value), int(dut.trim.value), int(dut.pfd_en.value), int(dut.cal_en.value)) == (21, 11, 1, 0),
          f"band {dut.band.value} trim {dut.trim.value} pfd_en {dut.pfd_en.value} cal_en {dut.cal_en.value}")
    await bridge(bench.bus_write)(0x0, 25)
    await ClockCycles(dut.ref_clk, 4)
    status = await bench.read(0x9)
    check(bench.case, "N write does not restart", not status & STATUS_BUSY and int(dut.band.value) == 21,
          f"status {status:#04x}, band {dut.band.value}")
    check(bench.case, "divider follows N", int(dut.p_sel.value) == 0 and int(dut.s.value) == 1,
          f"p_sel {dut.p_sel.value} s {dut.s.value}")
    bench.final_checks()


# ---------------------------------------------------------- restart cases ---

RESTART_POINTS = ("settle", "first_trial", "mid_search", "neighbour", "division")
RESTART_NAMES  = {"settle": "settle wait", "first_trial": "first trial", "mid_search": "mid-search trial",
                  "neighbour": "neighbour compare", "division": "trim division"}


def restart_condition(dut, point):
    """The moment of the second write: half-way through a wait or window, or the division's first bit."""
    sequencer = dut.dut.u_sequencer
    search = dut.dut.u_band_search
    trim = dut.dut.u_pump_trim
    counter = dut.dut.u_freq_counter
    half_window = 1 << (SEARCH_LOG2 - 1)

    def measuring(bit):
        return (int(search.state.value) == SEARCH_MEASURE and int(search.bit_index.value) == bit
                and int(counter.remaining.value) == half_window)

    return {
        "settle":      lambda: (int(sequencer.state.value) == SEQUENCE_SETTLE_MID
                                and int(sequencer.wait_cycles.value) == SETTLE // 2),
        "first_trial": lambda: measuring(5),
        "mid_search":  lambda: measuring(2),
        "neighbour":   lambda: (int(search.state.value) == SEARCH_UPPER
                                and int(counter.remaining.value) == half_window),
        "division":    lambda: int(trim.state.value) == TRIM_DIVIDE,
    }[point]


@cocotb.test()
@cocotb.parametrize(point=RESTART_POINTS)
async def restart(dut, point):
    """N = 24 written, then N = 32 during calibration: the run restarts and ends as the model at 32."""
    first, second, corner = 24, 32, "tt"
    bench = Bench(dut, f"restart in {RESTART_NAMES[point]}", corner)
    await bench.start()
    setup = bench.short_setup(first, settle=SETTLE)
    await firmware("pll_configure")(ctypes.byref(bench.bus), ctypes.byref(setup))
    reached = await bench.until(restart_condition(dut, point), 4000)
    check(bench.case, "second write in place", reached, f"{RESTART_NAMES[point]} reached: {reached}")

    vctrl = bench.loop.vctrl
    await bench.write_now(PLL_N, second)
    await ClockCycles(dut.ref_clk, 2, rising=False)
    core = dut.dut
    states = (int(core.u_sequencer.state.value), int(core.u_band_search.state.value),
              int(core.u_pump_trim.state.value), int(dut.band.value))
    check(bench.case, "restarted from the settle wait", states == (SEQUENCE_SETTLE_MID, 0, 0, 63),
          f"sequencer, search and trim states {states[:3]}, band {states[3]}")

    state = State()
    result = await firmware("pll_wait_calibration")(ctypes.byref(bench.bus), MAX_POLLS, ctypes.byref(state))
    if result == LOCKED:
        result = await firmware("pll_wait_lock")(ctypes.byref(bench.bus), MAX_POLLS, ctypes.byref(state))
    reference = model_reference(bench.params, second, k=SHORT_K, vctrl0=vctrl, trim_log2=SHORT_TRIM_LOG2)
    bench.compare(state, reference, f" at {second}", k=SHORT_K)
    check_locked(bench, result, state, f" at {second}")
    bench.final_checks()


# ---------------------------------------------------------- outage cases ---

REF_GAPS    = tuple(range(1, 10)) + tuple(range(500, 509))
GAP_EDGES   = tuple(range(440, 448))
RING_HOLDS  = tuple(range(1, 10)) + (100,)
LOSS_CYCLES = 8
RELOCK_POLLS = 200
PHASE_LOCKED = 0.1e-9


async def ride_out(bench, case, begun, ended):
    """Checks after one outage: loss of lock, the sticky bit, relock and its clearing."""
    dut = bench.dut
    await ClockCycles(dut.ref_clk, LOSS_CYCLES, rising=False)
    locked = set(bench.lock_cycles)
    unlocked = [c - begun for c in range(begun, bench.cycles) if c not in locked]
    check(case, "loss of lock", bool(unlocked) and unlocked[0] <= ended - begun + LOSS_CYCLES,
          f"lock fell {unlocked[0] if unlocked else 'never'} cycles after the outage began, "
          f"which lasted {ended - begun}")
    status = await bench.read(PLL_STATUS)
    check(case, "loss of lock in status", bool(status & STATUS_LOST), f"status {status:#04x}")

    state = State()
    result = await firmware("pll_wait_lock")(ctypes.byref(bench.bus), RELOCK_POLLS, ctypes.byref(state))
    rises = [(c - ended, error) for c, error in bench.lock_rises if c >= ended]
    relocked = result == LOCKED and bool(rises)
    detail = (f"firmware {RESULT_NAMES.get(result, result)}, lock again {rises[0][0]} cycles after the "
              f"outage with the model's phase error {rises[0][1] * 1e12:.1f} ps" if rises else
              f"firmware {RESULT_NAMES.get(result, result)}, no lock after the outage")
    check(case, "relock with the model in lock", relocked and abs(rises[0][1]) <= PHASE_LOCKED, detail)

    await bench.write(PLL_STATUS, STATUS_LOST)
    status = await bench.read(PLL_STATUS)
    check(case, "loss of lock cleared by writing 1", not status & STATUS_LOST and bool(status & STATUS_LOCK),
          f"status {status:#04x}")


@cocotb.test()
async def reference_outage(dut):
    """ref held in lock for 1 to 9 periods, 500 to 508, and 440 to 447 fb edges: loss of lock, then relock."""
    n, corner = 28, "tt"
    bench = Bench(dut, "reference outage", corner)
    await bench.start()
    await bench.lock_short(n)

    # The fb count of a long gap is what aliases, and fb slows through the
    # gap, so gaps are also set by their own count of fb edges.
    gaps = [(f"{gap} periods", {"ref_gap": gap}) for gap in REF_GAPS]
    gaps += [(f"{edges} fb edges", {"gap_edges": edges}) for edges in GAP_EDGES]
    residues = {}
    for label, length in gaps:
        case = f"reference gap {label}"
        begun, ended = await bench.outage(**length)
        if ended - begun >= 400:
            residues[label] = bench.gap_edges
        check(case, "fb ran through the gap", bench.gap_edges > 0,
              f"{bench.gap_edges} fb edges in {ended - begun} periods")
        await ride_out(bench, case, begun, ended)

    seen = {edges % 8 for edges in residues.values()}
    check(bench.case, "long gaps hold every fb count modulo 8", seen == set(range(8)),
          "fb edges in the gaps " + ", ".join(f"{label}: {edges}" for label, edges in residues.items()))
    bench.final_checks()


@cocotb.test()
async def feedback_outage(dut):
    """Ring held in lock for 1 to 9 periods and for 100: loss of lock, then relock."""
    n, corner = 28, "tt"
    bench = Bench(dut, "feedback outage", corner)
    await bench.start()
    await bench.lock_short(n)

    for hold in RING_HOLDS:
        case = f"ring held {hold} periods"
        begun, ended = await bench.outage(ring_hold=hold)
        await ride_out(bench, case, begun, ended)
    bench.final_checks()


# --------------------------------------------------------- refused writes ---

def changed(before, after, ignore=()):
    return {f"{address:#x}": (before[address], after[address]) for address in REGISTERS
            if address not in ignore and before[address] != after[address]}


async def refused_write(bench, case, address, data, expect_held):
    """One out-of-range write: refused, flagged, nothing else moved, flag cleared by writing 1."""
    dut = bench.dut
    before = await bench.read_all()
    outputs = (int(dut.band.value), int(dut.trim.value), int(dut.p_sel.value), int(dut.s.value))
    written = bench.cycles
    await bench.write(address, data)
    await ClockCycles(dut.ref_clk, 50)
    after = await bench.read_all()
    status = after[PLL_STATUS]

    check(case, "refused and flagged", after[address] == before[address] and bool(status & STATUS_REFUSED),
          f"wrote {data}, reads {after[address]} (was {before[address]}), status {status:#04x}")
    moved = changed(before, after, ignore=(address, PLL_STATUS))
    moved_status = (before[PLL_STATUS] ^ status) & ~STATUS_REFUSED
    now = (int(dut.band.value), int(dut.trim.value), int(dut.p_sel.value), int(dut.s.value))
    check(case, "no other register moved", not moved and not moved_status and now == outputs,
          f"registers changed {moved}, status bits changed {moved_status:#04x}, "
          f"band, trim, p_sel, s {outputs} then {now}")
    started = [c for c in bench.busy_cycles if c >= written]
    opened = [c for c in bench.open_cycles if c >= written]
    locked = set(bench.lock_cycles)
    unlocked = [c for c in range(written, bench.cycles) if c not in locked]
    check(case, "no calibration, loop closed and locked", not started and not opened and not unlocked,
          f"{len(started)} busy, {len(opened)} open and {len(unlocked)} unlocked cycles after the write")
    if not expect_held:
        return

    # Only a 1 in the refused bit clears it
    await bench.write(PLL_STATUS, 0xff & ~STATUS_REFUSED)
    kept = await bench.read(PLL_STATUS)
    await bench.write(PLL_STATUS, STATUS_REFUSED)
    cleared = await bench.read(PLL_STATUS)
    check(case, "refused bit cleared only by writing 1 to it",
          bool(kept & STATUS_REFUSED) and cleared == before[PLL_STATUS],
          f"status {kept:#04x} after writing 0 to the bit, {cleared:#04x} after writing 1, "
          f"{before[PLL_STATUS]:#04x} before")


@cocotb.test()
async def refused_writes(dut):
    """Out-of-range N, TRIM, BAND and WINDOW in lock are refused and flagged; bad calls never reach the bus."""
    n, corner = 26, "tt"
    bench = Bench(dut, "refused writes", corner)
    await bench.start()
    await bench.lock_short(n)

    for ratio in (23, 33, 40, 255):
        case = f"refused N {ratio}"
        await refused_write(bench, case, PLL_N, ratio, True)
        accesses = bench.accesses
        state = State()
        result = await bench.set_ratio(ratio, state)
        setup_result = await bench.bring_up(bench.short_setup(ratio), State())
        check(case, "bring-up code refuses before any bus access",
              result == BAD_RATIO and setup_result == BAD_RATIO and bench.accesses == accesses,
              f"set-ratio {RESULT_NAMES.get(result, result)}, bring-up {RESULT_NAMES.get(setup_result, setup_result)}, "
              f"{bench.accesses - accesses} bus accesses")

    await refused_write(bench, "refused WINDOW 0xf8", PLL_WINDOW, 0xf8, True)
    accesses = bench.accesses
    setup = bench.short_setup(n)
    setup.search_log2 = 15
    result = await bench.bring_up(setup, State())
    check("refused WINDOW 0xf8", "bring-up code refuses a window above 2^14 before any bus access",
          result == BAD_SETUP and bench.accesses == accesses,
          f"bring-up {RESULT_NAMES.get(result, result)}, {bench.accesses - accesses} bus accesses")

    # Manual mode at the calibrated band and trim keeps the loop as it was
    band, trim = int(dut.band.value), int(dut.trim.value)
    entered = await firmware("pll_manual")(ctypes.byref(bench.bus), band, trim, 1)
    check(bench.case, "manual mode at the calibrated codes", entered == 0, f"pll_manual returned {entered}")
    await refused_write(bench, "refused TRIM 40 (manual)", PLL_TRIM, 40, True)
    await refused_write(bench, "refused BAND 64 (manual)", PLL_BAND, 64, True)

    # A refused value leaves the flag set through a later valid write
    await bench.write(PLL_BAND, 64)
    await bench.write(PLL_BAND, band)
    status = await bench.read(PLL_STATUS)
    check(bench.case, "refused bit kept through a valid write", bool(status & STATUS_REFUSED),
          f"status {status:#04x}")
    await bench.write(PLL_STATUS, STATUS_REFUSED)

    accesses = bench.accesses
    codes = [await firmware("pll_manual")(ctypes.byref(bench.bus), 64, trim, 1),
             await firmware("pll_manual")(ctypes.byref(bench.bus), band, 40, 1)]
    check(bench.case, "manual call refuses BAND 64 and TRIM 40 before any bus access",
          codes == [BAD_SETUP, BAD_SETUP] and bench.accesses == accesses,
          f"returned {codes}, {bench.accesses - accesses} bus accesses")
    bench.final_checks()
