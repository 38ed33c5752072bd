# ----------------------------------------------------------------------------
# test_mismatch.py   Offsets, schedule and figures of the mismatch bench
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
from mismatch import (CODES, TAPS, TRIM, TRIM_CODES, VOUTS, after_trim,  # noqa: E402
                      alters, applied, bench, calref_deck, calref_fixture, devices, draws,
                      echoed, extreme_seeds, figures, last, loop_extremes, node_voltages,
                      pump_points_deck, randomize, ring_check, seed_deck, seed_params,
                      tap_readings, trim_calibrations, trim_deviations, trim_ratio, trim_spread)
import mismatch  # noqa: E402
from model import Params  # noqa: E402
import spicerun  # noqa: E402
from pump import BenchError  # noqa: E402

UA = 1e-6

NETLIST = (Path(__file__).parent / "cases" / "pump_cells.spice").read_text()


# ------------------------------------------------------------ offsets ---

def test_alter_gives_the_offsets_written_on_the_line():
    written = {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1])
               for line in randomize(NETLIST, 5)[0].splitlines() if "delvtrand" in line}
    altered = {re.search(r"@(\S+)\[", line)[1]: float(line.split("=")[1])
               for line in alters(devices(NETLIST), 5, ("bias", "cp", "cpamp", "calref"))}
    assert altered == {"n.xbias.nm1": written["NM1"], "n.xcp.ndn1": written["NDN1"],
                       "n.xcp.nup1": written["NUP1"], "n.xamp.no1": written["NO1"],
                       "n.xcalref.nsink1": written["NSINK1"]}


def test_alters_change_with_the_seed():
    found = devices(NETLIST)
    assert alters(found, 5) == alters(found, 5)
    assert alters(found, 5) != alters(found, 6)


# ------------------------------------------------------------ decks ---

def test_bench_sets_the_code_and_state():
    text = bench("header.spice", "cells.spice", 16, "dn", "title")
    assert "vseltrim4 seltrim4 0 1\n" in text
    assert "vseltrim3 seltrim3 0 0\n" in text
    assert "vselup selup 0 0\n" in text and "vseldn seldn 0 1\n" in text
    assert f"vvout vout 0 {VOUTS[0]}\n" in text


def test_seed_deck_sweeps_once_a_seed_from_the_nodeset():
    found = devices(NETLIST)
    text = seed_deck("header.spice", "cells.spice", 8, "up", {"vout": 0.2, "xcp.sup": 0.65},
                     [1, 2, 3], found, Path("out"))
    assert text.count("\ndc vvout 0.2 0.5 ") == 3
    assert text.count("alter @") == 3 * (len(found) - 1)
    assert text.count("destroy all") == 3
    assert ".nodeset v(xcp.sup)=0.65" in text
    assert "print @n.xamp.no1[delvtrand]" in text
    assert "xcalref" not in text


# ------------------------------------------------------------ results ---

def test_node_voltages_keep_circuit_nodes_only(tmp_path):
    path = tmp_path / "nominal.txt"
    path.write_text("vout = 2.0e-01\nxcp.sup = 6.5e-01\nn.xcp.ndn1#d = 1e-3\n"
                    "vvout#branch = -6.1e-05\n")
    assert node_voltages(path) == {"vout": 0.2, "xcp.sup": 0.65}


@pytest.mark.parametrize("text", ["vout = 0.2\ngarbled\n", "vout = nan\n",
                                  "xcp.sup = 0.65\n", ""])
def test_node_voltages_reject_bad_files(tmp_path, text):
    path = tmp_path / "nominal.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        node_voltages(path)
    with pytest.raises(MeasureError):
        node_voltages(tmp_path / "missing.txt")


def sweep_files(folder, seed, up, dn):
    for code in CODES:
        for state, values, sign in (("up", up, 1), ("dn", dn, -1)):
            rows = [f"{vout} {sign * values[(code, vout)]:.9e}" for vout in VOUTS]
            (folder / f"seed{seed}_{code}_{state}.dat").write_text("\n".join(rows) + "\n")


def test_figures_known_answer(tmp_path):
    up = {(code, vout): 100 * UA for code in CODES for vout in VOUTS}
    dn = dict(up)
    dn[(CODES[1], VOUTS[2])] = 90 * UA
    up[(CODES[0], VOUTS[0])] = 110 * UA
    sweep_files(tmp_path, 4, up, dn)
    result = figures(tmp_path, 4)
    assert result[(CODES[1], VOUTS[2])] == pytest.approx(10 / 95 * 100)
    assert result[(CODES[0], VOUTS[0])] == pytest.approx(10 / 105 * 100)
    assert result[(CODES[0], VOUTS[1])] == pytest.approx(0.0)


def test_a_swapped_sign_reads_as_the_worst_match(tmp_path):
    up = {(code, vout): 100 * UA for code in CODES for vout in VOUTS}
    sweep_files(tmp_path, 4, up, {key: -value for key, value in up.items()})
    assert set(figures(tmp_path, 4).values()) == {200.0}


def test_figures_reject_a_short_garbled_or_missing_sweep(tmp_path):
    up = {(code, vout): 100 * UA for code in CODES for vout in VOUTS}
    sweep_files(tmp_path, 4, up, up)
    path = tmp_path / f"seed4_{CODES[0]}_up.dat"
    path.write_text("0.2 1e-4\n0.35 1e-4\n")
    with pytest.raises(BenchError):
        figures(tmp_path, 4)
    path.write_text("0.2 1e-4\nbroken line\n0.5 1e-4\n")
    with pytest.raises(MeasureError):
        figures(tmp_path, 4)
    path.unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path, 4)


# ------------------------------------------------------------ offset check ---

def test_applied_reads_the_offset_of_each_seed():
    found = devices(NETLIST)
    log = "".join(f"@n.xamp.no1[delvtrand] = {draws(len(found), seed)[3]:.6e}\n"
                  for seed in (1, 2))
    applied(log, found, [1, 2])
    with pytest.raises(BenchError):
        applied(log, found, [2, 1])
    with pytest.raises(BenchError):
        applied(log.splitlines()[0], found, [1, 2])
    with pytest.raises(BenchError):
        applied("", found, [1])


# ------------------------------------------------------------ alter on the kit ---

CELLS = """.subckt bias d g s
NB d g s s nmos_lvt l=40n nfin=2
.ends
.subckt cp d g s
NC d g s s pmos_lvt l=40n nfin=2
.ends
.subckt cpamp d g s
NA d g s s nmos_slvt l=20n nfin=4
.ends
.subckt calref d g s
NR d g s s nmos_lvt l=200n nfin=1
.ends
"""


def drains(tmp_path, name, cells, control):
    path = tmp_path / f"{name}.spice"
    path.write_text(cells)
    deck = f"""alter against the line, {name}
.include {spicerun.model_card("TT")}
.include {path}
vdn dn 0 0.7
vdp dp 0 -0.7
vg g 0 0.4
vgp gp 0 -0.4
xbias dn g 0 bias
xcp dp gp 0 cp
xamp dn g 0 cpamp
xcalref dn g 0 calref
.control
{control}
op
print i(vdn) i(vdp)
.endc
.end
"""
    log = spicerun.run(deck, tmp_path, name, analyses=1)
    return [float(value) for value in
            re.findall(r"(?im)^\s*i\(vd[np]\)\s*=\s*(\S+)", log)]


def test_alter_of_delvtrand_matches_the_line_on_the_kit(tmp_path):
    found = devices(CELLS)
    written = drains(tmp_path, "line", randomize(CELLS, 9)[0], "")
    altered = drains(tmp_path, "alter", CELLS, "\n".join(alters(found, 9, mismatch.CELLS)))
    nominal = drains(tmp_path, "nominal", CELLS, "")
    assert len(written) == 2
    assert altered == pytest.approx(written, rel=1e-9)
    assert all(abs(a - b) > 1e-3 * abs(b) for a, b in zip(altered, nominal))



def test_alters_keep_each_device_on_its_own_draw_whatever_the_cells():
    found = devices(NETLIST)
    every = dict(line.split("=") for line in alters(found, 5, ("bias", "cp", "cpamp", "calref")))
    pump = dict(line.split("=") for line in alters(found, 5))
    trim = dict(line.split("=") for line in alters(found, 5, TRIM))
    assert set(pump) == {name for name in every if "xcalref" not in name}
    assert set(trim) == {"alter @n.xbias.nm1[delvtrand]", "alter @n.xcalref.nsink1[delvtrand]"}
    assert all(every[name] == value for name, value in {**pump, **trim}.items())
    assert last(found, TRIM)[1][1] == "NSINK1" and last(found)[1][1] == "NO1"


def test_applied_reads_the_last_device_of_the_cells_asked_for():
    found = devices(NETLIST)
    log = f"@n.xcalref.nsink1[delvtrand] = {draws(len(found), 2)[-1]:.6e}\n"
    applied(log, found, [2], TRIM)
    with pytest.raises(BenchError):
        applied(log, found, [2])


# ------------------------------------------------------------ trim decks ---

def test_calref_fixture_sets_the_selects_of_each_tap():
    for tap, (sel0, sel1) in TAPS.items():
        text = calref_fixture("header.spice", "cells.spice", tap, "title")
        assert f"vsel0 sel0 0 {'{vdd}' if sel0 else 0}\n" in text
        assert f"vsel1 sel1 0 {'{vdd}' if sel1 else 0}\n" in text
        assert "xcalref vdd 0 iunit sel0 sel1 vcal calref" in text and "xcp" not in text


def test_calref_deck_alters_bias_and_calref_once_a_seed():
    found = devices(NETLIST)
    text = calref_deck("header.spice", "cells.spice", "lo", [1, 2], found, Path("taps.txt"),
                       {"vcal": 0.3})
    assert text.count("alter @") == 2 * 2 and "n.xcp" not in text
    assert text.count("dc vhold 0 0 1") == 3
    assert ".nodeset v(vcal)=0.3" in text
    assert "echo seed2 $&value >> taps.txt" in text


def test_pump_points_deck_runs_each_code_in_its_state():
    found = devices(NETLIST)
    text = pump_points_deck("header.spice", "cells.spice", "dn", [("nominal", 0, 8), ("seed4", 4, 11)],
                            found, Path("points.txt"), {"vout": 0.2})
    assert text.count("alter @") == 4 and "xcalref" not in text
    assert "vselup selup 0 0\n" in text and "vseldn seldn 0 1\n" in text
    assert text.count(f"dc vvout {VOUTS[0]} {VOUTS[1]} ") == 2
    assert text.count("let value = i(vvout)[1]") == 2
    assert "alter vseltrim0 dc=1" in text and "alter vseltrim3 dc=1" in text
    assert "echo seed4 11 dn $&value >> points.txt" in text


# ------------------------------------------------------------ trim figures ---

def test_echoed_reads_each_value_once(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("pump points\nnominal 8 up 5.0e-05\nnominal 8 dn -5.1e-05\n")
    assert echoed(path, 2) == {("nominal", "8", "up"): 5.0e-05, ("nominal", "8", "dn"): -5.1e-05}
    with pytest.raises(MeasureError):
        echoed(path, 3)
    path.write_text("pump points\nnominal 8 up 5.0e-05\nnominal 8 dn garbled\n")
    with pytest.raises(MeasureError):
        echoed(path, 2)
    with pytest.raises(MeasureError):
        echoed(tmp_path / "missing.txt", 2)


def tap_files(folder, rows):
    paths = {}
    for index, tap in enumerate(TAPS):
        paths[tap] = folder / f"calref_{tap}.txt"
        paths[tap].write_text(f"calref {tap}\n" + "".join(f"{label} {values[index]}\n"
                                                          for label, values in rows.items()))
    return paths


def test_tap_readings_known_answer_and_bad_files(tmp_path):
    rows = {"nominal": (0.35, 0.30, 0.40), "seed1": (0.351, 0.29, 0.42)}
    paths = tap_files(tmp_path, rows)
    assert tap_readings(paths, list(rows))["seed1"] == {"vmid": 0.351, "vlo": 0.29, "vhi": 0.42}
    with pytest.raises(MeasureError):
        tap_readings(paths, ["nominal", "seed1", "seed2"])
    paths["hi"].write_text("calref hi\nnominal 0.40\nseed1\n")
    with pytest.raises(MeasureError):
        tap_readings(paths, list(rows))
    paths["hi"].write_text("calref hi\nnominal 0.40\nnominal 0.40\n")
    with pytest.raises(MeasureError):
        tap_readings(paths, list(rows))
    paths["hi"].unlink()
    with pytest.raises(MeasureError):
        tap_readings(paths, list(rows))


NOMINAL = {"vmid": 0.35, "vlo": 0.30, "vhi": 0.40}


def test_trim_ratio_known_answer():
    assert trim_ratio(NOMINAL, 50 * UA, 50 * UA) == pytest.approx(500 * UA)
    assert trim_ratio({"vlo": 0.25, "vhi": 0.45}, 50 * UA, 50 * UA) == pytest.approx(250 * UA)
    assert trim_ratio(NOMINAL, 40 * UA, 60 * UA) == pytest.approx(500 * UA)


@pytest.mark.parametrize("taps, up, dn", [({"vlo": 0.40, "vhi": 0.30}, 5e-5, 5e-5),
                                          ({"vlo": 0.30, "vhi": 0.30}, 5e-5, 5e-5),
                                          (NOMINAL, 5e-5, -5e-5), (NOMINAL, -5e-5, 5e-5),
                                          (NOMINAL, float("nan"), 5e-5)])
def test_trim_ratio_rejects_swapped_taps_or_a_dead_side(taps, up, dn):
    with pytest.raises(BenchError):
        trim_ratio(taps, up, dn)


def test_trim_deviations_follow_icp_up_and_the_span_down():
    pump = {code: (50 * UA, 50 * UA) for code in TRIM_CODES}
    taps = {1: NOMINAL, 2: {"vmid": 0.35, "vlo": 0.295, "vhi": 0.405}}
    pumps = {1: {code: (55 * UA, 55 * UA) for code in TRIM_CODES}, 2: pump}
    result = trim_deviations(taps, pumps, NOMINAL, pump)
    assert result[1][TRIM_CODES[0]] == pytest.approx(10.0)
    assert result[2][TRIM_CODES[1]] == pytest.approx((1 / 1.1 - 1) * 100)


def column(values):
    return {code: value for code, value in zip(TRIM_CODES, values)}


def test_trim_spread_known_answer_in_both_orders():
    high, low, zero = column([6.0, 1.0]), column([-8.0, 0.0]), column([0.0, 0.0])
    for table in ({1: high, 2: low, 3: zero, 4: zero}, {4: zero, 2: low, 3: zero, 1: high}):
        assert trim_spread(table) == pytest.approx((5.0, TRIM_CODES[0], 2, -8.0))
    for table in ({1: column([1.0, 6.0]), 2: column([0.0, -8.0]), 3: zero, 4: zero},
                  {2: column([0.0, -8.0]), 1: column([1.0, 6.0]), 4: zero, 3: zero}):
        assert trim_spread(table) == pytest.approx((5.0, TRIM_CODES[1], 2, -8.0))
    with pytest.raises(BenchError):
        trim_spread({1: high})


def test_extreme_seeds_in_both_orders():
    table = {4: column([3.0, 3.0]), 7: column([-2.0, -2.0]), 9: column([1.0, 1.0])}
    assert extreme_seeds(table) == (4, 7)
    assert extreme_seeds(dict(reversed(table.items()))) == (4, 7)
    with pytest.raises(BenchError):
        extreme_seeds({})


# ------------------------------------------------------------ trim, loop ---

BASE = Params.load(Path(__file__).parent / "cases" / "model_tt.json")
TAPS_BASE = {"vmid": BASE.vmid, "vlo": BASE.vlo, "vhi": BASE.vhi}


def test_seed_params_carries_the_taps_and_currents():
    icp = {8: (50 * UA, 60 * UA), 16: (100 * UA, 120 * UA)}
    params = seed_params(BASE, {"vmid": 0.351, "vlo": 0.29, "vhi": 0.41}, icp)
    assert (params.vmid, params.vlo, params.vhi) == (0.351, 0.29, 0.41)
    assert params.icp(8) == pytest.approx(55 * UA) and params.icp(16) == pytest.approx(110 * UA)
    assert params.icp(12) == pytest.approx(82.5 * UA)
    assert params.r == BASE.r and params.frequencies == BASE.frequencies


def test_after_trim_follows_icp_and_the_span():
    icp = {code: (BASE.icp(code), BASE.icp(code)) for code in TRIM_CODES}
    picks = trim_calibrations(seed_params(BASE, TAPS_BASE, icp), (28,))
    band, code, failed, vlock = picks[28]
    assert not failed and TRIM_CODES[0] < code < TRIM_CODES[1] and 0.27 < vlock < 0.43
    _, _, _, bandwidth, margin = after_trim(seed_params(BASE, TAPS_BASE, icp), picks)[28]
    assert 8e6 < bandwidth < 12e6 and 50 < margin < 65

    doubled = {code: (2 * up, 2 * dn) for code, (up, dn) in icp.items()}
    _, _, _, bandwidth2, _ = after_trim(seed_params(BASE, TAPS_BASE, doubled), picks)[28]
    assert bandwidth2 > 1.8 * bandwidth

    wide = {"vmid": BASE.vmid, "vlo": BASE.vlo - 0.05, "vhi": BASE.vhi + 0.05}
    _, code3, failed3, _ = trim_calibrations(seed_params(BASE, wide, icp), (28,))[28]
    assert code3 == TRIM_CODES[0] and failed3 == 1


def test_after_trim_counts_a_band_with_no_lock_point_as_failed():
    icp = {code: (BASE.icp(code), BASE.icp(code)) for code in TRIM_CODES}
    row = after_trim(seed_params(BASE, TAPS_BASE, icp), {28: (21, 12, 0, None)})[28]
    assert row[2] == 1 and np.isnan(row[3])


def test_loop_extremes_in_both_orders_and_failures():
    first = {24: (10, 12, 0, 8e6, 55.0), 25: (11, 12, 0, 12e6, 60.0)}
    second = {24: (10, 8, 1, 6e6, 62.0), 25: (11, 8, 1, float("nan"), float("nan"))}
    for tables in ([first, second], [second, first]):
        assert loop_extremes(tables) == (6e6, 12e6, 55.0, 2)
    with pytest.raises(BenchError):
        loop_extremes([])
    with pytest.raises(BenchError):
        loop_extremes([{24: (10, 8, 1, float("nan"), float("nan"))}])


def test_ring_check_holds_the_table_to_a_measured_band(tmp_path, monkeypatch):
    seen = []

    def tuning(scale):
        def run(header, netlist, band, volts, folder, expected):
            seen.append((band, volts[0]))
            return [(volts[0], scale * BASE.frequency(band, volts[0])[0])]
        return run

    monkeypatch.setattr(mismatch.merge, "merged_netlist", lambda text, folder: text)
    monkeypatch.setattr(mismatch.osc, "tuning_curve", tuning(1.006))
    ring_check(BASE, "header", "cells", tmp_path, log=lambda line: None)
    assert seen == [(sorted(BASE.measured)[1], mismatch.RING_VOLT)]
    for scale in (1.02, 0.98):
        monkeypatch.setattr(mismatch.osc, "tuning_curve", tuning(scale))
        with pytest.raises(BenchError):
            ring_check(BASE, "header", "cells", tmp_path, log=lambda line: None)


# ------------------------------------------------------------ leak ---

def off_files(folder, seed, leak):
    """Off-state sweeps whose current at each point is leak(code, vout)."""
    for code in CODES:
        for number, sweep in enumerate(mismatch.LEAK_SWEEPS):
            rows = [f"{vout:.2f} {leak(code, vout):.9e}" for vout in mismatch.sweep_points(*sweep)]
            (folder / f"seed{seed}_{code}_off_{number}.dat").write_text("\n".join(rows) + "\n")


def flat_pump(folder, seed, current=100 * UA):
    values = {(code, vout): current for code in CODES for vout in VOUTS}
    sweep_files(folder, seed, values, values)


def test_leak_grid_holds_the_ends_of_the_window_and_of_the_range():
    grid = mismatch.leak_grid()
    assert list(grid) == pytest.approx([0.20, 0.27, 0.31, 0.35, 0.39, 0.43, 0.50])


def test_leak_known_answer_in_percent_of_icp(tmp_path):
    flat_pump(tmp_path, 3)
    off_files(tmp_path, 3, lambda code, vout: -0.5 * UA if np.isclose(vout, 0.35) else 0.0)
    leaks = mismatch.leak_figures(tmp_path, seeds=[3])
    assert leaks[(3, CODES[0], 0.35)] == pytest.approx(0.5)
    assert leaks[(3, CODES[1], 0.31)] == pytest.approx(0.0)


def test_leak_uses_icp_interpolated_at_the_point(tmp_path):
    up = {(code, vout): 100 * UA for code in CODES for vout in VOUTS}
    up |= {(code, VOUTS[2]): 200 * UA for code in CODES}
    sweep_files(tmp_path, 3, up, up)
    off_files(tmp_path, 3, lambda code, vout: 1.5 * UA)
    leaks = mismatch.leak_figures(tmp_path, seeds=[3])
    assert leaks[(3, CODES[0], 0.50)] == pytest.approx(0.75)
    assert leaks[(3, CODES[0], 0.35)] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_leaks_in_the_window_and_over_the_range(tmp_path, order):
    for seed in order:
        flat_pump(tmp_path, seed)
    high = {1: 0.27, 2: 0.50}
    off_files(tmp_path, 1, lambda code, vout: 0.8 * UA if np.isclose(vout, high[1]) else 0.1 * UA)
    off_files(tmp_path, 2, lambda code, vout: 2.0 * UA if np.isclose(vout, high[2]) else 0.1 * UA)
    leaks = mismatch.leak_figures(tmp_path, seeds=list(order))
    (lock_at, lock_value), (range_at, range_value) = mismatch.worst_leaks(leaks)
    assert lock_at[0] == 1 and lock_at[2] == pytest.approx(0.27)
    assert lock_value == pytest.approx(0.8)
    assert range_at[0] == 2 and range_at[2] == pytest.approx(0.50)
    assert range_value == pytest.approx(2.0)


def test_leak_of_either_sign_counts(tmp_path):
    flat_pump(tmp_path, 5)
    off_files(tmp_path, 5, lambda code, vout: 0.3 * UA if vout < 0.35 else -0.6 * UA)
    (_, lock_value), _ = mismatch.worst_leaks(mismatch.leak_figures(tmp_path, seeds=[5]))
    assert lock_value == pytest.approx(0.6)


def test_leak_rejects_a_short_garbled_or_missing_sweep(tmp_path):
    flat_pump(tmp_path, 6)
    off_files(tmp_path, 6, lambda code, vout: 0.1 * UA)
    path = tmp_path / f"seed6_{CODES[1]}_off_0.dat"
    path.write_text("0.35 1e-7\n0.39 1e-7\n")
    with pytest.raises(BenchError):
        mismatch.leak_figures(tmp_path, seeds=[6])
    path.write_text("0.20 1e-7\nbroken\n")
    with pytest.raises(MeasureError):
        mismatch.leak_figures(tmp_path, seeds=[6])
    path.unlink()
    with pytest.raises(MeasureError):
        mismatch.leak_figures(tmp_path, seeds=[6])


def test_worst_leaks_needs_a_point_in_the_window():
    with pytest.raises(BenchError):
        mismatch.worst_leaks({(1, CODES[0], 0.20): 1.0, (1, CODES[0], 0.50): 2.0})


def test_off_state_deck_holds_both_commands_low():
    text = mismatch.bench("header.spice", "cells.spice", CODES[0], "off", "title")
    assert re.search(r"(?m)^vselup selup 0 0$", text)
    assert re.search(r"(?m)^vseldn seldn 0 0$", text)


def test_seed_deck_writes_each_off_sweep_to_its_own_file(tmp_path):
    found = mismatch.devices(NETLIST)
    text = mismatch.seed_deck("header.spice", "cells.spice", CODES[0], "off", {"vout": 0.2},
                              [7], found, tmp_path, mismatch.LEAK_SWEEPS)
    assert "dc vvout 0.35 0.43 0.04" in text and "dc vvout 0.35 0.2 -0.15" in text
    assert f"seed7_{CODES[0]}_off_0.dat" in text and f"seed7_{CODES[0]}_off_3.dat" in text
    assert "vvout vout 0 0.35\n" in text
    assert text.count("\nreset\n") == 1
