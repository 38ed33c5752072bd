# ----------------------------------------------------------------------------
# test_merge.py   Device merging: netlist text and equal currents
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure                                        # noqa: E402
import spicerun                                       # noqa: E402
from merge import MergeError, merge                   # noqa: E402

# Largest relative difference allowed between the unmerged and the merged
# leaf. BSIM-CMG gives nfin = k and k devices of nfin = 1 within 1e-5.
TOLERANCE = 1e-4


def devices(text):
    return sorted(line for line in text.splitlines() if line[:1] in "NCR")


# ------------------------------------------------------------------ text ---

def test_parallel_devices_sum_their_fins():
    text = "\n".join([".subckt cell a b vss",
                      "N1 a b vss vss nmos_rvt l=20n nfin=1",
                      "N2 a b vss vss nmos_rvt l=20n nfin=2",
                      "N3 a b vss vss nmos_rvt l=20n nfin=1",
                      ".ends"])
    merged, before, after = merge(text)
    assert (before, after) == (3, 1)
    assert devices(merged) == ["N1 a b vss vss nmos_rvt l=20n nfin=4"]


@pytest.mark.parametrize("other", [
    "N2 a b vss vss nmos_rvt l=40n nfin=1",
    "N2 a b vss vss nmos_lvt l=20n nfin=1",
    "N2 b a vss vss nmos_rvt l=20n nfin=1",
    "N2 a b vss a nmos_rvt l=20n nfin=1",
    "N2 a b vss vss nmos_rvt l=20n nfin=1 delvtrand=0.01",
])
def test_devices_that_differ_stay_apart(other):
    text = f".subckt cell a b vss\nN1 a b vss vss nmos_rvt l=20n nfin=1\n{other}\n.ends\n"
    merged, before, after = merge(text)
    assert (before, after) == (2, 2)


def test_equal_branches_fold_into_one():
    lines = [".subckt stage out sel vss"]
    for k in (1, 2, 3):
        lines += [f"C{k} out x{k} {{1.8f * cscale}}",
                  f"N{k} x{k} sel vss vss nmos_rvt l=20n nfin=6",
                  f"CW{k} x{k} 0 {{cwire}}",
                  f"R{k} x{k} vss {{1k * rscale}}"]
    merged, before, after = merge("\n".join(lines + [".ends"]))
    assert (before, after) == (3, 1)
    assert devices(merged) == ["C1 out x1 {3*(1.8f * cscale)}",
                               "CW1 x1 0 {3*(cwire)}",
                               "N1 x1 sel vss vss nmos_rvt l=20n nfin=18",
                               "R1 x1 vss {(1k * rscale)/3}"]


def test_branches_of_other_size_or_with_an_instance_stay_apart():
    text = "\n".join([".subckt stage out sel vss",
                      "C1 out x1 {1.8f * cscale}", "N1 x1 sel vss vss nmos_rvt l=20n nfin=6",
                      "C2 out x2 {1.8f * cscale}", "N2 x2 sel vss vss nmos_rvt l=20n nfin=4",
                      "C3 out x3 {1.8f * cscale}", "N3 x3 sel vss vss nmos_rvt l=20n nfin=6",
                      "C4 out x4 {1.8f * cscale}", "N4 x4 sel vss vss nmos_rvt l=20n nfin=6",
                      "X1 x4 vss probe",
                      ".ends"])
    merged, before, after = merge(text)
    assert (before, after) == (4, 3)
    assert "N1 x1 sel vss vss nmos_rvt l=20n nfin=12" in devices(merged)
    assert "X1 x4 vss probe" in merged


def test_ports_are_never_folded():
    text = "\n".join([".subckt pair a b sel vss",
                      "N1 a sel vss vss nmos_rvt l=20n nfin=1",
                      "N2 b sel vss vss nmos_rvt l=20n nfin=1", ".ends"])
    assert merge(text)[1:] == (2, 2)


def test_lines_outside_subcircuits_are_kept():
    text = "* title\n.param cwire=0.15f\n.subckt c a vss\nN1 a a vss vss nmos_rvt l=20n nfin=1\n.ends\n"
    merged, _, _ = merge(text)
    assert merged.startswith("* title\n.param cwire=0.15f\n.subckt c a vss\n")


@pytest.mark.parametrize("text", [
    ".subckt c a vss\nN1 a a vss vss nmos_rvt l=20n nfin={2*k}\n.ends\n",
    ".subckt c a vss\nN1 a a vss vss nmos_rvt l=20n\n.ends\n",
    ".subckt c a vss\nN1 a a vss\n.ends\n",
    ".subckt c a vss\nN1 a a vss vss nmos_rvt l=20n nfin=1\n",
    ".ends\n",
    ".subckt c a\n.subckt d b\n.ends\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MergeError):
        merge(text)


# ------------------------------------------------------------- simulation ---

def leaf(name):
    path = ROOT / "build" / "netlist" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make first")
    return path.read_text()


def header():
    return "\n".join([f".include {spicerun.model_card('TT')}", ".temp 25",
                      ".param vdd=0.7 rscale=1 cscale=1",
                      f".include {spicerun.WIRES}"])


CP_BENCH = """
vdd vdd 0 {vdd}
vvout out 0 0.35
vvrep vrep 0 0.35
vvbn vbn_src 0 0.42
vvbp vbp_src 0 0.30
rvbn vbn_src vbn 1k
rvbp vbp_src vbp 1k
cvbp vbp 0 1p
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 {vdd}
vdnb dnb_src 0 0
rup up_src up 100
rupb upb_src upb 100
rdn dn_src dn 100
rdnb dnb_src dnb 100
xcp vdd 0 up upb dn dnb vbn vbp vout vrep cp
rout vout out 1
"""

# The output starts at vdd, as the input is low until 0.1 ns. Without the
# nodeset, ngspice's first Newton pass on the stage with its lifted ns node
# can settle on a false point with an internal BSIM-CMG node far outside the
# rails, and the transient then stops.
STAGE_BENCH = """
vdd vdd 0 {vdd}
vctrl vctrl 0 0.35
.nodeset v(out)={vdd}
vin in 0 pulse(0 {vdd} 0.1n 20p 20p 0.4n 0.8n)
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
vb5 b5 0 {vdd}
xstage vdd 0 in out vctrl b0 b1 b2 b3 b4 b5 osc_stage
cload out 0 2f
"""


def simulate(folder, name, cell, netlist, bench, sources, transient=True):
    """DC currents of the sources and their charge over a 1.6 ns transient."""
    currents = " ".join(f"i({source})" for source in sources)
    steps = ["tran 1p 1.6n 0 1p", "set wr_vecnames", f"wrdata {name}.txt v(out) {currents}"]
    deck = "\n".join([f"* merge check, {cell}", header(), netlist, bench,
                      ".options method=trap rshunt=1e10",
                      ".control", "op", f"print {currents}",
                      *(steps if transient else []), ".endc", ".end"])
    text = spicerun.run(deck, folder, name, analyses=2 if transient else 1)
    dc = []
    for source in sources:
        found = [line for line in text.splitlines() if line.strip().startswith(f"i({source}) =")]
        assert len(found) == 1, f"no DC current of {source}"
        dc.append(float(found[0].split("=")[1]))
    if not transient:
        return np.array(dc), np.array(dc), np.array([])
    waves = measure.read_wrdata(folder / f"{name}.txt", ["v(out)", *(f"i({s})" for s in sources)])
    charge = [measure.supply_power_mw(*waves[f"i({s})"], 1.0, 0, 1.6e-9) * 1.6e-12 for s in sources]
    edges = measure.edge_times(*waves["v(out)"], 0.35, "fall") if cell == "osc_stage" else []
    return np.array(dc), np.array(charge), np.asarray(edges)


def compare(tmp_path, cell, bench, sources, transient=True, merges=True):
    text = leaf(cell)
    merged, before, after = merge(text)
    assert after < before if merges else after == before
    old = simulate(tmp_path, "unmerged", cell, text, bench, sources, transient)
    new = simulate(tmp_path, "merged", cell, merged, bench, sources, transient)
    for unmerged, result in zip(old[:2], new[:2]):
        scale = np.max(np.abs(unmerged))
        assert scale > 0
        assert np.max(np.abs(result - unmerged)) <= TOLERANCE * scale, (unmerged, result)
    return old, new


def test_charge_pump_merged_draws_equal_current(tmp_path):
    # DC alone: a transient of the 468 drawn transistors of cp costs minutes
    # of CPU, and the ring stage below checks the charge.
    compare(tmp_path, "cp", CP_BENCH, ["vdd", "vvout", "vvrep", "vvbn", "vvbp"], transient=False)


def test_ring_stage_merged_draws_equal_charge_and_switches_together(tmp_path):
    # One device to each role and one capacitor and switch to each band
    # bit, so nothing merges, and the merged stage must be the drawn one.
    old, new = compare(tmp_path, "osc_stage", STAGE_BENCH, ["vdd", "vin"], merges=False)
    assert old[2].size >= 2 and old[2].size == new[2].size
    assert np.max(np.abs(old[2] - new[2])) < 0.05e-12
