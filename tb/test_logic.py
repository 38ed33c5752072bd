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
from cocotb.triggers import ClockCycles, FallingEdge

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

BAND_RESET   = 32
TRIM_RESET   = 16

STATUS_LOCK  = 0x01
STATUS_LOST  = 0x02
STATUS_DONE  = 0x04
STATUS_FAIL  = 0x08
STATUS_BUSY  = 0x10

FAIL_ZERO    = 0x01
FAIL_HIGH    = 0x02
FAIL_CLAMP   = 0x04
FAIL_END     = 0x08
FAIL_FINAL   = 0x10

LOCKED, CAL_FAIL, TIMEOUT, LOST = 0, 1, 2, 3
RESULT_NAMES = {LOCKED: "locked", CAL_FAIL: "cal_fail", TIMEOUT: "timeout", LOST: "lost"}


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


def model_reference(params, n, k=K_RESET, vctrl0=0.0, freq_offset=None):
    """The model's own calibration, with the ring offset where a case sets one."""
    key = (params.corner, n, k, vctrl0, freq_offset)
    if key not in REFERENCES:
        REFERENCES[key] = run_reference(params, n, k, vctrl0, freq_offset)
    return REFERENCES[key]


def run_reference(params, n, k, vctrl0, freq_offset):
    if freq_offset is None:
        return model_calibrate.calibrate(params, n, k, w_search=1 << SEARCH_LOG2,
                                         w_trim=1 << TRIM_LOG2, settle=SETTLE, vctrl0=vctrl0)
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
                                           w_trim=1 << TRIM_LOG2, settle=SETTLE, vctrl0=vctrl0)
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

        # Every access waits BUS_WAIT cycles first, as a processor bus
        # bridge would, which also keeps the polling cost of the bench down.
        @resume
        async def bus_read(address):
            await ClockCycles(dut.ref_clk, BUS_WAIT, rising=False)
            dut.addr.value = address
            dut.re.value = 1
            await FallingEdge(dut.ref_clk)
            dut.re.value = 0
            return int(dut.rdata.value)

        @resume
        async def bus_write(address, data):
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
            await FallingEdge(dut.ref_clk)
            observed = dut.observed.value
            if not observed.is_resolvable:
                self.unknown_cycles += 1
                edges = self.loop.cycle()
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
                edges = self.loop.cycle()
                if bits >> 19:
                    self.lock_cycles.append(self.cycles)
                    if self.vctrl_at_lock is None:
                        self.vctrl_at_lock = self.loop.vctrl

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
        check(case, "band", state.band == reference["band"], detail)
        check(case, "dC within two counts", abs(state.delta_count - max(delta, 0)) <= 2, detail)
        code = int(reference["code"])
        if state.delta_count != max(delta, 0) and state.delta_count > 0:
            own = model_calibrate.divide(k, state.delta_count)
            code = min(max(own, model_calibrate.TRIM_MIN), model_calibrate.TRIM_MAX)
        check(case, "trim code", state.trim == code, detail + f", code for the logic's dC {code}")
        check(case, "cal_fail", logic_fail == bool(reference["cal_fail"]), detail)

    def final_checks(self):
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
