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
from mismatch import (CODES, VOUTS, alters, applied, bench, devices,  # noqa: E402
                      draws, figures, node_voltages, randomize, seed_deck)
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
    assert f"vvout vout 0 {VOUTS[0]}\n" in text


def test_seed_deck_sweeps_once_a_seed_from_the_nodeset():
    found = devices(NETLIST)
    text = seed_deck("header.spice", "cells.spice", 8, "up", {"vout": 0.2, "xcp.sup": 0.65},
                     [1, 2, 3], found, Path("out"))
    assert text.count("\ndc vvout 0.2 0.5 ") == 3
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
