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
import mismatch  # noqa: E402
from mismatch import (CODES, LOCK_WINDOW, SWEEP, VOUTS, alters, applied, bench,  # noqa: E402
                      devices, draws, figures, leak_figures, leak_sweeps, node_voltages,
                      offset_netlist, randomize, retry_unsolved, seed_deck, seed_spur,
                      spur_gain, stepped, unsolved, worst_leak)
import spicerun  # noqa: E402
from pump import BenchError  # noqa: E402

UA = 1e-6

NETLIST = (Path(__file__).parent / "cases" / "pump_cells.spice").read_text()


# ------------------------------------------------------------ offsets ---

def test_alter_gives_the_offsets_written_on_the_line():
    written = {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line)[1])
               for line in randomize(NETLIST, 5)[0].splitlines() if "delvtrand" in line}
    altered = {re.search(r"@(\S+)\[", line)[1]: float(line.split("=")[1])
               for line in alters(devices(NETLIST), 5)}
    assert altered == {"n.xbias.nm1": written["NM1"], "n.xcp.ndn1": written["NDN1"],
                       "n.xcp.nup1": written["NUP1"], "n.xamp.no1": written["NO1"]}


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
    assert f"vvout vout 0 {SWEEP[0]}\n" in text


def test_seed_deck_sweeps_once_a_seed_from_the_nodeset():
    found = devices(NETLIST)
    text = seed_deck("header.spice", "cells.spice", 8, "up", {"vout": 0.2, "xcp.sup": 0.65},
                     [1, 2, 3], found, Path("out"))
    assert text.count(f"\ndc vstep 0 {len(SWEEP) - 1} 1\n") == 3
    assert text.count("alter @") == 3 * len(found)
    assert text.count("destroy all") == 3
    assert ".nodeset v(xcp.sup)=0.65" in text
    assert "print @n.xamp.no1[delvtrand]" in text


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
    """Sweeps over SWEEP holding the given currents at VOUTS and 1 uA elsewhere."""
    for code in CODES:
        for state, values, sign in (("up", up, 1), ("dn", dn, -1)):
            rows = [f"{index} {sign * values.get((code, vout), UA):.9e}"
                    for index, vout in enumerate(SWEEP)]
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
    path.write_text("0 1e-4\n1 1e-4\n")
    with pytest.raises(BenchError):
        figures(tmp_path, 4)
    path.write_text("0 1e-4\nbroken line\n2 1e-4\n")
    with pytest.raises(MeasureError):
        figures(tmp_path, 4)
    path.unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path, 4)


# ------------------------------------------------------------ stepped sweep ---

def test_stepped_maps_the_index_onto_the_sweep():
    text = stepped(bench("header.spice", "cells.spice", 8, "off", "title"))
    assert "vvout vout force 0\nvstep step 0 0\n" in text
    pairs = re.search(r"pwl\(v\(step\), ([^)]*)\)", text)[1].split(", ")
    assert [float(value) for value in pairs[1::2]] == list(SWEEP)
    assert [int(index) for index in pairs[0::2]] == list(range(len(SWEEP)))
    assert {*VOUTS, *LOCK_WINDOW} <= set(SWEEP)
    assert "vselup selup 0 0\n" in text and "vseldn seldn 0 0\n" in text


def test_stepped_needs_the_output_source():
    with pytest.raises(BenchError):
        stepped("title\nvvdd vdd 0 0.7\n")


def test_currents_pick_vouts_out_of_the_sweep(tmp_path):
    path = tmp_path / "seed1_8_up.dat"
    path.write_text("".join(f"{index} {vout * 1e-3:.6e}\n" for index, vout in enumerate(SWEEP)))
    assert mismatch.currents(path, 1) == pytest.approx([vout * 1e-3 for vout in VOUTS])


# ------------------------------------------------------------ unsolved seeds ---

def seed_log(seeds, failed, found):
    rows = []
    for seed in seeds:
        rows.append(f"@n.xamp.no1[delvtrand] = {draws(len(found), seed)[-1]:.6e}")
        rows.append("Doing analysis at TEMP = 125.000000")
        if seed not in failed:
            rows.append("No. of Data Rows : 12")
    return "\n".join(rows) + "\nWarning: singular matrix:  check node n.xbias.nunit1#t\n"


def test_unsolved_names_the_seeds_without_a_sweep():
    found = devices(NETLIST)
    assert unsolved(seed_log([1, 2, 3], [2], found), [1, 2, 3]) == [2]
    assert unsolved(seed_log([1, 2, 3], [3], found), [1, 2, 3]) == [3]
    assert unsolved(seed_log([1, 2, 3], [], found), [1, 2, 3]) == []
    with pytest.raises(BenchError):
        unsolved(seed_log([1, 2], [], found), [1, 2, 3])


def test_retry_solves_the_unsolved_seed_from_scratch(monkeypatch, tmp_path):
    found = devices(NETLIST)
    seeds = list(range(1, 31))
    (tmp_path / "seeds_off8.log").write_text(seed_log(seeds, [12], found))
    decks = []

    def run(deck, folder, name, analyses=None):
        decks.append((deck, name, analyses))
        return seed_log([12], [], found)

    monkeypatch.setattr(mismatch.spicerun, "run", run)
    log = retry_unsolved("header.spice", "cells.spice", tmp_path, 8, "off", found, seeds, "off8")
    (deck, name, analyses), = decks
    assert (name, analyses) == ("seeds_off8_again", 1)
    assert ".nodeset" not in deck and deck.count("alter @") == len(found)
    assert unsolved(log, seeds) == [12]


def test_retry_refuses_many_unsolved_seeds_or_none(monkeypatch, tmp_path):
    found = devices(NETLIST)
    seeds = list(range(1, 31))
    monkeypatch.setattr(mismatch.spicerun, "run", lambda *args, **kwargs: pytest.fail("ran"))
    for failed in ([3, 9, 12, 20], []):
        (tmp_path / "seeds_off8.log").write_text(seed_log(seeds, failed, found))
        with pytest.raises(BenchError):
            retry_unsolved("header.spice", "cells.spice", tmp_path, 8, "off", found, seeds, "off8")


# ------------------------------------------------------------ off-state leak ---

def leak_files(folder, seed, off, up=100 * UA, dn=100 * UA):
    """Sweeps of one seed: off current from off(code, vout), flat Icp."""
    for code in CODES:
        for state, value in (("off", None), ("up", up), ("dn", -dn)):
            rows = [f"{index} {off(code, vout) if value is None else value:.9e}"
                    for index, vout in enumerate(SWEEP)]
            (folder / f"seed{seed}_{code}_{state}.dat").write_text("\n".join(rows) + "\n")


def test_leak_known_answer_in_percent_of_the_mean_icp(tmp_path):
    leak_files(tmp_path, 3, lambda code, vout: -1 * UA if (code, vout) == (8, 0.43) else 0.1 * UA,
               up=110 * UA, dn=90 * UA)
    result = leak_figures(leak_sweeps(tmp_path, 3))
    assert result[(8, 0.43)] == pytest.approx(1.0)
    assert result[(16, 0.27)] == pytest.approx(0.1)
    assert len(result) == len(CODES) * len(SWEEP)


def test_worst_leak_picks_the_larger_in_either_order():
    for first, second in ((0.3, 0.2), (0.2, 0.3)):
        leaks = {1: {(8, 0.43): first, (16, 0.35): 0.0},
                 2: {(8, 0.43): 0.0, (16, 0.27): second}}
        key, value = worst_leak(leaks, LOCK_WINDOW)
        assert value == max(first, second)
        assert key == ((1, 8, 0.43) if first > second else (2, 16, 0.27))


def test_worst_leak_keeps_the_lock_window_apart():
    leaks = {1: {(8, 0.20): 5.0, (8, 0.27): 0.1, (16, 0.43): 0.2, (16, 0.45): 3.0},
             2: {(8, 0.50): 4.0, (16, 0.31): 0.15}}
    assert worst_leak(leaks, LOCK_WINDOW) == ((1, 16, 0.43), 0.2)
    assert worst_leak(leaks) == ((1, 8, 0.20), 5.0)
    with pytest.raises(MeasureError):
        worst_leak({1: {(8, 0.2): 1.0}}, LOCK_WINDOW)


def test_leak_rejects_a_missing_garbled_or_short_sweep(tmp_path):
    leak_files(tmp_path, 3, lambda code, vout: 0.1 * UA)
    path = tmp_path / f"seed3_{CODES[1]}_off.dat"
    path.write_text("0 1e-7\n1 1e-7\n")
    with pytest.raises(BenchError):
        leak_sweeps(tmp_path, 3)
    path.write_text("0 1e-7\n1 nonsense\n2 1e-7\n")
    with pytest.raises(MeasureError):
        leak_sweeps(tmp_path, 3)
    path.unlink()
    with pytest.raises(MeasureError):
        leak_sweeps(tmp_path, 3)


def test_leak_of_a_dead_pump_fails(tmp_path):
    leak_files(tmp_path, 3, lambda code, vout: 0.1 * UA, up=0.0, dn=0.0)
    with pytest.raises(MeasureError):
        leak_figures(leak_sweeps(tmp_path, 3))


# ------------------------------------------------------------ worst-seed spur ---

def test_offset_netlist_carries_the_seed_offsets(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    text = offset_netlist(cells, 7, tmp_path).read_text()
    assert text == randomize(NETLIST, 7)[0]
    assert offset_netlist(cells, 8, tmp_path).read_text() != text
    assert "NP1 up a vdd vdd pmos_lvt l=20n nfin=1\n" in text


def tuning(slope):
    """A stand-in for osc.tuning_curve: 5 GHz at band 63, 9 GHz at band 0."""
    def curve(header, netlist, band, volts, folder, expected_hz=None, max_step=None):
        middle = 9e9 - 4e9 * band / 63
        return [(volt, middle + slope * (volt - 0.35)) for volt in volts]
    return curve


def test_spur_gain_known_answer(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch.osc, "tuning_curve", tuning(2e9))
    band, gain = spur_gain(tmp_path, "", "", 0.43)
    assert gain == pytest.approx(2e9)
    # interpolated in period, band 22 gives 7.035 GHz and band 23 6.966 GHz
    assert band == 23


def test_spur_gain_rejects_a_ring_that_slows_with_vctrl(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch.osc, "tuning_curve", tuning(-2e9))
    with pytest.raises(MeasureError):
        spur_gain(tmp_path, "", "", 0.43)


def test_seed_spur_reads_the_worst_seed_at_its_point(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    seen = {}

    def point(folder, header, netlist, data, code, vout, gain):
        seen.update(netlist=Path(netlist).read_text(), data=data, code=code, vout=vout)
        return {"ripple": 100e-6, "charge": 0.0, "offset": 0.0, "runs": 2}

    monkeypatch.setattr(mismatch, "spur_gain", lambda folder, header, netlist, vout: (20, 2e9))
    monkeypatch.setattr(mismatch, "spur_point", point)
    sweeps = {8: "code 8 sweeps", 16: "code 16 sweeps"}
    figure = seed_spur(tmp_path / "spur", header, cells, 5, sweeps, 16, 0.43, log=lambda text: None)
    assert figure == pytest.approx(20 * np.log10(2e9 * 100e-6 / (2 * 250e6)))
    assert seen == {"netlist": randomize(NETLIST, 5)[0], "data": "code 16 sweeps",
                    "code": 16, "vout": 0.43}


# ------------------------------------------------------------ offset check ---

def test_applied_reads_the_offset_of_each_seed():
    found = devices(NETLIST)
    log = "".join(f"@n.xamp.no1[delvtrand] = {draws(len(found), seed)[-1]:.6e}\n"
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
    altered = drains(tmp_path, "alter", CELLS, "\n".join(alters(found, 9)))
    nominal = drains(tmp_path, "nominal", CELLS, "")
    assert len(written) == 2
    assert altered == pytest.approx(written, rel=1e-9)
    assert all(abs(a - b) > 1e-3 * abs(b) for a, b in zip(altered, nominal))
