# ----------------------------------------------------------------------------
# test_sheets.py   Leaf sheets against their device lists
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("devices", ROOT / "tools" / "devices.py")
devices = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(devices)

LEAVES = sorted(path.stem for path in (ROOT / "circuits" / "leaves").glob("*.sch"))
REFERENCE = ROOT / "tests" / "cases" / "devices"

INVERTER = """\
.subckt inv vdd vss in out
N1 out in vdd vdd pmos_rvt l=20n nfin=2
N2 out in vss vss nmos_rvt l=20n nfin=2
R1 out mid {1k * rscale}
CW1 mid 0 {cwire}
.ends
"""


def listing(text):
    cells = devices.device_lists(text)
    assert len(cells) == 1
    return next(iter(cells.values()))


def reference(cell):
    lines = [line for line in (REFERENCE / f"{cell}.txt").read_text().splitlines()
             if not line.startswith("*")]
    words = lines[0].split()
    assert words[:2] == ["subckt", cell]
    return words[2:], lines[1:]


# ------------------------------------------------------------ device list ---

def test_order_and_names_do_not_matter():
    body = INVERTER.splitlines()[1:-1]
    renamed = [f"{line[0]}unit{index} {line.split(None, 1)[1]}"
               for index, line in enumerate(reversed(body))]
    shuffled = "\n".join([INVERTER.splitlines()[0], *renamed, ".ends"])
    assert listing(INVERTER) == listing(shuffled)


def test_resistor_ends_and_spacing_do_not_matter():
    swapped = INVERTER.replace("R1 out mid {1k * rscale}", "R1 mid  out {1k*rscale}")
    assert listing(INVERTER) == listing(swapped)


@pytest.mark.parametrize("old, new", [
    ("nfin=2\nN2", "nfin=3\nN2"),
    ("N2 out in vss", "N2 out in mid"),
    ("N1 out in vdd", "N1 in out vdd"),
    ("pmos_rvt", "pmos_lvt"),
    ("l=20n nfin=2\nN2", "l=40n nfin=2\nN2"),
    ("{1k * rscale}", "{2k * rscale}"),
    ("CW1 mid 0", "CW1 out 0"),
])
def test_a_changed_device_differs(old, new):
    changed = INVERTER.replace(old, new, 1)
    assert changed != INVERTER
    assert listing(INVERTER) != listing(changed)


def test_repeated_devices_are_counted():
    doubled = INVERTER.replace("R1", "N3 out in vss vss nmos_rvt l=20n nfin=2\nR1")
    assert len(listing(doubled)[1]) == len(listing(INVERTER)[1]) + 1


@pytest.mark.parametrize("text", [
    "",
    "* comment only\n",
    ".subckt inv vdd vss in out\nN1 out in vdd vdd pmos_rvt l=20n nfin=2\n",
    ".subckt inv vdd vss\n.ends\n",
    ".ends\n",
    ".subckt inv a b\nN1 out in vdd\n.ends\n",
    ".subckt inv a b\nQ1 a b a qmodel\n.ends\n",
    ".subckt inv a b\nR1 a b {1k * rscale\n.ends\n",
    "N1 out in vdd vdd pmos_rvt l=20n nfin=2\n",
])
def test_an_unreadable_netlist_fails(text):
    with pytest.raises(devices.NetlistError):
        devices.device_lists(text)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert devices.main([str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


# ---------------------------------------------------------------- sheets ---

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    xschem = shutil.which(os.environ.get("XSCHEM", "xschem"))
    assert xschem, "xschem is not installed"
    folder = tmp_path_factory.mktemp("netlist")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    for cell in LEAVES:
        subprocess.run(
            [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
             "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", f"{cell}.spice",
             str(ROOT / "circuits" / "leaves" / f"{cell}.sch")],
            cwd=ROOT, check=True, capture_output=True, timeout=120)
    return folder


def test_every_leaf_has_a_reference():
    assert LEAVES
    assert sorted(path.stem for path in REFERENCE.glob("*.txt")) == LEAVES


@pytest.mark.parametrize("cell", LEAVES)
def test_sheet_matches_its_device_list(cell, netlists):
    path = netlists / f"{cell}.spice"
    assert path.is_file(), f"xschem wrote no netlist for {cell}"
    cells = devices.device_lists(path.read_text(), str(path))
    assert list(cells) == [cell]
    ports, found = cells[cell]
    expected_ports, expected = reference(cell)
    assert ports == expected_ports
    assert found == expected
