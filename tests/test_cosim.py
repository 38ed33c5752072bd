# ----------------------------------------------------------------------------
# test_cosim.py   pll_ctrl co-simulated through d_cosim, and the loop decks
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim                                          # noqa: E402
import loop                                           # noqa: E402
import measure                                        # noqa: E402
import spicerun                                       # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12
WRITE = 1e-9
LIGHT = 36 * PS      # reset, output delay, bridge edge and RC with 1 fF loads
CODES = [f"band{k}" for k in range(6)] + [f"trim{k}" for k in range(5)]
START = loop.Start(0.35, 0.566, 1.1e-3)


# ------------------------------------------------------- known answer ---

def logic_deck(vvp, levels):
    """The logic alone: a write pulse on ref, fb running, outputs into small loads."""
    ref = loop.clock_pwl([], VDD, loop.TREF / 2, WRITE)
    return "\n".join([
        "* pll_ctrl co-simulation, known answer",
        ".options xtrtol=7",
        f"vref ref_src 0 pwl({ref})",
        f"rref ref_src ref_in {loop.SOURCE_OHMS}",
        "cref ref_in 0 1f",
        "vfb fb 0 pulse(0 0.7 0.3n 20p 20p 0.18n 0.4n)",
        loop.logic_lines(VDD, vvp, "ref_in", "fb", levels),
        "cpfd_en pfd_en 0 1f",
        *(f"c{name} {name} 0 1f" for name in CODES),
        ".tran 1p 2n 0 1p",
        ".control",
        "run",
        f"wrdata logic.txt v(pfd_en) {' '.join(f'v({name})' for name in CODES)}",
        ".endc",
        ".end",
    ])


def run_logic(folder, band, trim, levels=None):
    vvp = cosim.build(folder, band, trim)
    levels = loop.preset_levels(band, trim) if levels is None else levels
    log = spicerun.run(logic_deck(vvp, levels), folder, "logic")
    cosim.vet(log)
    return measure.read_wrdata(folder / "logic.txt", ["pfd_en", *CODES])


def decoded(data, prefix, width, time):
    value = 0
    for k in range(width):
        t, v = data[f"{prefix}{k}"]
        value |= int(np.interp(time, t, v) > VDD / 2) << k
    return value


# Each preset is the bit reversal of the other, so a reversed vector reads
# as the other preset.
@pytest.mark.parametrize("band, trim", [(38, 11), (25, 26)])
def test_bridged_outputs_hold_the_preset_and_pfd_en_rises_after_the_write(tmp_path, band, trim):
    data = run_logic(tmp_path, band, trim)

    loop.check_preset(data, VDD, loop.preset_levels(band, trim), LIGHT)
    for time in (LIGHT, WRITE, 1.9e-9):
        assert decoded(data, "band", 6, time) == band
        assert decoded(data, "trim", 5, time) == trim

    t, v = data["pfd_en"]
    assert np.max(v[t < WRITE]) < 0.05 * VDD
    enable = loop.enable_time(t, v, VDD)
    assert enable == pytest.approx(WRITE + loop.enable_delay(), abs=5 * PS)


def test_codes_start_low_without_their_initial_conditions(tmp_path):
    # d_cosim holds its outputs low at the operating point, which is why
    # the decks hold the code nets at their preset there.
    data = run_logic(tmp_path, 63, 31, levels={"pfd_en": 0})
    for name in CODES:
        t, v = data[name]
        assert v[0] < 0.05 * VDD
        assert np.min(v[t >= LIGHT]) > 0.95 * VDD


def test_initial_conditions_hold_the_preset_at_the_operating_point(tmp_path):
    data = run_logic(tmp_path, 38, 11)
    for name, bit in loop.preset_levels(38, 11).items():
        assert data[name][1][0] == pytest.approx(VDD * bit, abs=0.01 * VDD)


# ------------------------------------------------------------- build ---

def test_compile_error_raises(tmp_path):
    with pytest.raises(cosim.CosimError, match="iverilog failed"):
        cosim.build(tmp_path, 21, 11, sources=[CASES / "pll_ctrl_cosim_broken.sv"])
    assert not (tmp_path / "pll_ctrl.vvp").exists()


def test_missing_iverilog_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError, match="iverilog is not on the PATH"):
        cosim.build(tmp_path, 21, 11)


def test_preset_out_of_range_raises(tmp_path):
    with pytest.raises(cosim.CosimError, match="out of range"):
        cosim.build(tmp_path, 64, 11)


def test_missing_shim_raises(tmp_path):
    executable = tmp_path / "bin" / "ngspice"
    executable.parent.mkdir()
    executable.write_text("")
    (tmp_path / "lib" / "ngspice").mkdir(parents=True)
    (tmp_path / "lib" / "ngspice" / "ivlng.vpi").write_text("")
    with pytest.raises(cosim.CosimError, match="ivlng.so"):
        cosim.library(str(executable))


def test_installed_shim_is_found():
    assert all(path.is_file() for path in cosim.library())


@pytest.mark.parametrize("line", [
    "Cannot open shared library /x/ivlng.so: No such file or directory",
    "Instance: alogic   Message: d_cosim failed to load simulation binary /x/ivlng.so.",
    "Warning: mismatched XSPICE/co-simulator input counts: 3/2.",
    "Instance: alogic   Message: XSPICE time is behind vtime:",
    "Instance: alogic   Message: WARNING: output scheduled with impossible delay (0) at 2e-12/1e-12.",
])
def test_log_faults_raise(line):
    with pytest.raises(cosim.CosimError):
        cosim.vet(f"Circuit: * deck\n{line}\nNo. of Data Rows : 2074\n")


def test_clean_log_passes():
    cosim.vet("Circuit: * deck\nInitial Transient Solution\nNo. of Data Rows : 2074\n")


# ------------------------------------------------------------- window ---

def edges(first, count, period=loop.TREF):
    return first + period * np.arange(count)


def test_enable_between_fb_and_paired_ref_is_accepted():
    ref = np.concatenate(([5.5e-9 + 30 * PS], edges(7.0e-9, 3)))
    fb = edges(3.0e-9 + 20 * PS, 3)
    assert loop.check_enable(5.62e-9, ref, fb) == pytest.approx(7.0e-9)


@pytest.mark.parametrize("enable, match", [
    (5.55e-9, "after the write pulse"),
    (6.99e-9, "before the first paired reference edge"),
    (7.03e-9, "after an fb edge"),
])
def test_enable_too_near_an_edge_raises(enable, match):
    ref = np.concatenate(([5.5e-9 + 30 * PS], edges(7.0e-9, 3)))
    fb = edges(3.0e-9 + 20 * PS, 3)
    with pytest.raises(loop.BenchError, match=match):
        loop.check_enable(enable, ref, fb)


def test_fb_edge_between_enable_and_paired_ref_raises():
    # The PFD would take this fb edge alone: a DN pulse of nearly a cycle.
    ref = np.concatenate(([5.5e-9 + 30 * PS], edges(9.0e-9, 3)))
    fb = edges(6.5e-9, 3)
    with pytest.raises(loop.BenchError, match="leads the first paired reference edge"):
        loop.check_enable(5.62e-9, ref, fb)


def test_enable_without_write_pulse_or_paired_edge_raises():
    with pytest.raises(loop.BenchError, match="reference edges before it"):
        loop.check_enable(5.62e-9, edges(7.0e-9, 3), edges(3.0e-9, 3))
    with pytest.raises(loop.BenchError, match="after"):
        loop.check_enable(5.62e-9, [5.53e-9], edges(3.0e-9, 3))


def test_enable_must_rise_once():
    t = np.linspace(0, 10e-9, 1001)
    one = np.where(t > 5.6e-9, VDD, 0.0)
    assert loop.enable_time(t, one, VDD) == pytest.approx(5.6e-9, abs=0.02e-9)
    with pytest.raises(loop.BenchError, match="rose 0"):
        loop.enable_time(t, np.zeros_like(t), VDD)
    with pytest.raises(loop.BenchError, match="fell 1"):
        loop.enable_time(t, np.where((t > 5.6e-9) & (t < 7e-9), VDD, 0.0), VDD)


def test_paired_fb_edge_of_pass_one():
    fb = edges(3.0e-9, 2)
    assert loop.paired_fb_edge(5.62e-9, fb) == pytest.approx(7.0e-9)
    assert loop.paired_fb_edge(7.0e-9 - loop.LATE - 10 * PS, fb) is None
    assert loop.paired_fb_edge(3.0e-9 + 10 * PS, fb) is None


def test_preset_check_finds_a_wrong_bit_and_a_missing_net():
    t = np.linspace(0, 1e-9, 11)
    data = {name: (t, np.full_like(t, VDD if bit else 0.0))
            for name, bit in loop.preset_levels(38, 11).items()}
    loop.check_preset(data, VDD, loop.preset_levels(38, 11), 0.0)
    with pytest.raises(loop.BenchError, match="band0"):
        loop.check_preset(data, VDD, loop.preset_levels(39, 11), 0.0)
    del data["trim4"]
    with pytest.raises(loop.BenchError, match="lacks trim4"):
        loop.check_preset(data, VDD, loop.preset_levels(38, 11), 0.0)


# ---------------------------------------------------------- deck text ---

NETLIST = """.subckt lf vdd vss vctrl vcal cal_en cal_enb
R1 vctrl mid 7k
C1 mid vss 100p
C2 vctrl vss 10p
.ends lf
"""
SHIM = tuple(Path("/lib/ngspice") / name for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"))


def logic_text(band=21):
    return loop.logic_lines(VDD, "/run/pll_ctrl.vvp", "ref_in", "fb", loop.preset_levels(band, 11), SHIM)


def model_blocks(deck):
    """{type: [parameter text]} of every .model, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    blocks = {}
    for found in re.finditer(r"(?im)^\.model\s+\S+\s+(\w+)\s*\((.*)\)\s*$", text):
        blocks.setdefault(found[1].lower(), []).append(found[2])
    return blocks


DELAYS = {"adc_bridge": ["rise_delay", "fall_delay"], "dac_bridge": ["t_rise", "t_fall"],
          "d_cosim": ["delay"], "d_osc": ["rise_delay", "fall_delay"],
          "d_fdiv": ["rise_delay", "fall_delay"]}


def pass_decks():
    first = loop.transistor_include("", NETLIST, VDD, logic_text(), START, loop.WRITE_AT[0], [],
                                 loop.PRELUDE[0], " ".join(loop.ENABLE_PROBES), "free_run")
    paired = 3.9e-9
    ref = paired - loop.LATE - 20 * PS + loop.TREF * np.arange(loop.CYCLES + 2)
    second = loop.transistor_include("", NETLIST, VDD, logic_text(), START, loop.WRITE_AT[0], ref,
                                  ref[loop.CYCLES] + loop.TREF / 2, "v(fb) v(pfd_en) i(vdd)", "in_lock")
    return first, second


def settling_text():
    curve = [(0.2, 6.5e9), (0.35, 7.0e9), (0.5, 7.5e9)]
    fb = 0.17e-9 + loop.TREF * np.arange(3)
    return loop.settling_deck("", NETLIST, VDD, logic_text(None), curve, 80 * PS, fb, 0.35, 22 * PS)


@pytest.mark.parametrize("deck", [*pass_decks(), settling_text()])
def test_every_xspice_model_sets_its_delays(deck):
    blocks = model_blocks(deck)
    assert {"adc_bridge", "dac_bridge", "d_cosim"} <= set(blocks)
    for kind, texts in blocks.items():
        assert kind in DELAYS, f"{kind} has no listed delays"
        for text in texts:
            for name in DELAYS[kind]:
                found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
                assert found, f"{kind} lacks {name}"
                assert float(found[1]) > 0
                if kind != "d_fdiv":
                    assert float(found[1]) <= 20e-12, f"{kind} {name}"


def test_decks_take_band_trim_and_pfd_en_from_the_logic_alone():
    for deck in [*pass_decks(), settling_text()]:
        assert not re.search(r"(?im)^v(band|trim|pfd_en)", deck)
        assert "alogic [ref_d fb_d]" in deck
    first, _ = pass_decks()
    assert "[pfd_en_d trim4_d trim3_d trim2_d trim1_d trim0_d band5_d band4_d" in first
    assert re.search(r"(?m)^adrive .*\] \[pfd_en_src trim4_src .* band0_src\] drive_bridge$", first)
    for name in cosim.OUTPUTS:
        assert re.search(rf"(?m)^r{name} {name}_src {name} 1000", first)
    assert re.search(r"(?m)^\.ic v\(trim0\)=0\.7 v\(trim1\)=0\.7 v\(trim2\)=0 v\(trim3\)=0\.7 v\(trim4\)=0 "
                     r"v\(band0\)=0\.7 v\(band1\)=0 v\(band2\)=0\.7 v\(band3\)=0 v\(band4\)=0\.7 v\(band5\)=0$", first)


def test_transistor_decks_start_the_ring_inside_vddr_with_the_regulator_loaded():
    deck = loop.LOCK_DECK.read_text()
    ic = re.search(r"(?m)^\.ic v\(xpll\.vctrl\).*$", deck)[0]
    held = dict(re.findall(r"v\((xpll\.p\d)\)=(\S+)", ic))
    assert held == {"xpll.p1": "{vddr_start}", "xpll.p2": "0"}
    assert re.search(r"(?m)^bprime xpll\.vddr 0 I = \{ring_current\} \* max\(0, 1 - time / 20p\)$", deck)
    assert re.search(r"(?m)^\.ic v\(xpll\.vctrl\)=\{vlock\} ", deck)
    assert re.search(r"(?m)^\.nodeset v\(xpll\.vddr\)=\{vddr_start\} v\(xpll\.p3\)=\{vddr_start\}$", deck)
    assert re.search(r"(?m)^\.include pll_lock\.inc$", deck)
    first, second = pass_decks()
    for include in (first, second):
        settings = dict(re.findall(r"(?m)^\.param (\w+) = (\S+)$", include))
        assert settings["vddr_start"] == "0.56600"
        assert float(settings["vddr_start"]) <= START.vddr
        assert float(settings["ring_current"]) == pytest.approx(1.1e-3)
        assert settings["vlock"] == "0.3500"
        assert re.search(r"(?m)^\.ic v\(xpll\.xcore\.xlf\.\w+\)=\{vlock\}", include)
        assert not re.search(r"(?im)^(bprime|xpll|\.tran|\.nodeset)", include)


@pytest.mark.parametrize("start", [loop.Start(0.35, 0.0, 1.1e-3), loop.Start(0.35, 0.75, 1.1e-3),
                                   loop.Start(0.35, 0.566, 0.0), loop.Start(0.35, 0.566, float("nan")),
                                   loop.Start(0.35, float("nan"), 1.1e-3)])
def test_transistor_deck_refuses_a_start_outside_the_supply(start):
    with pytest.raises(loop.BenchError, match="no start"):
        loop.transistor_include("", NETLIST, VDD, logic_text(), start, loop.WRITE_AT[0], [],
                             loop.PRELUDE[0], " ".join(loop.ENABLE_PROBES), "free_run")


def pwl_points(deck):
    found = re.search(r"(?m)^vref ref_src 0 pwl\((.*)\)$", deck)
    values = [float(word) for word in found[1].split()]
    return list(zip(values[::2], values[1::2]))


def test_free_run_and_in_lock_decks_are_one_deck_up_to_the_enable():
    first, second = pass_decks()
    one, two = first.splitlines(), second.splitlines()
    assert len(one) == len(two)
    differing = [(a, b) for a, b in zip(one, two) if a != b]
    kinds = {re.match(r"\S+", a)[0] for a, _ in differing}
    assert kinds <= {"*", "vref", ".save", ".param", "wrdata"}, kinds
    assert all(a.startswith(".param stop = ") for a, _ in differing if a.startswith(".param"))

    points_one, points_two = pwl_points(first), pwl_points(second)
    assert points_two[:len(points_one)] == points_one
    enable = loop.WRITE_AT[0] + loop.enable_delay()
    assert all(time > enable + loop.ENABLE_GUARD for time, _ in points_two[len(points_one):])


def test_write_pulse_precedes_the_reference_edges():
    with pytest.raises(loop.BenchError, match="write pulse"):
        loop.clock_pwl([5.52e-9], VDD, loop.TREF / 2, 5.5e-9)
    points = loop.clock_pwl([], VDD, loop.TREF / 2, 5.5e-9).split()
    times = [float(word) for word in points[::2]]
    assert times == pytest.approx([0, 5.5e-9, 5.5e-9 + loop.EDGE, 5.5e-9 + loop.EDGE + loop.WRITE_WIDTH,
                                   5.5e-9 + 2 * loop.EDGE + loop.WRITE_WIDTH])


# ----------------------------------------------------------- fallback ---

def fake_free_run(fb_edges):
    """A free run that writes ref, fb and pfd_en as the deck's write pulse sets them."""
    def run(deck, folder, name):
        include = (Path(folder) / f"{name}.inc").read_text()
        assert f".include {name}.inc" in deck
        write = float(re.search(r"(?m)^vref ref_src 0 pwl\(0 0 (\S+)", include)[1])
        stop = float(re.search(r"(?m)^\.param stop = (\S+)", include)[1])
        t = np.arange(0, stop, 1 * PS)
        enable = write + loop.enable_delay()
        ref = np.where((t >= write) & (t < write + 50 * PS), VDD, 0.0)
        fb = np.zeros_like(t)
        for edge in fb_edges:
            fb[(t >= edge) & (t < edge + 1e-9)] = VDD
        pfd_en = np.where(t >= enable, VDD, 0.0)
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([t, ref, t, fb, t, pfd_en]))
        return ""
    return run


def test_free_run_falls_back_when_an_fb_edge_meets_pfd_en(tmp_path, monkeypatch):
    enable = loop.WRITE_AT[0] + loop.enable_delay()
    monkeypatch.setattr(loop, "run_with_logic", fake_free_run([enable - 20 * PS, 7.9e-9]))
    write, paired = loop.free_run_edges("", NETLIST, VDD, logic_text(), START, tmp_path)
    assert write == loop.WRITE_AT[1]
    assert paired == pytest.approx(7.9e-9, abs=1 * PS)


def test_free_run_falls_back_when_the_first_clear_edge_is_late(tmp_path, monkeypatch):
    late = loop.PRELUDE[0] + 0.5e-9
    monkeypatch.setattr(loop, "run_with_logic", fake_free_run([late, late + loop.TREF]))
    write, paired = loop.free_run_edges("", NETLIST, VDD, logic_text(), START, tmp_path)
    assert write == loop.WRITE_AT[1]
    assert paired == pytest.approx(late + loop.TREF, abs=1 * PS)


def test_free_run_keeps_the_first_write_time_when_clear(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_with_logic", fake_free_run([3.9e-9, 7.9e-9]))
    write, paired = loop.free_run_edges("", NETLIST, VDD, logic_text(), START, tmp_path)
    assert write == loop.WRITE_AT[0]
    assert paired == pytest.approx(3.9e-9, abs=1 * PS)


def test_free_run_with_no_clear_edge_raises(tmp_path, monkeypatch):
    edges = [time + loop.enable_delay() + 20 * PS for time in loop.WRITE_AT]
    monkeypatch.setattr(loop, "run_with_logic", fake_free_run(sorted(edges)))
    with pytest.raises(loop.BenchError, match="no write time"):
        loop.free_run_edges("", NETLIST, VDD, logic_text(), START, tmp_path)
