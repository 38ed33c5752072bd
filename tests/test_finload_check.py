# ----------------------------------------------------------------------------
# test_finload_check.py   Kit-cell converter and per-fin ring arithmetic
# ----------------------------------------------------------------------------

import gzip
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_cells"
sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit = load("kit_cells", ROOT / "tools" / "kit_cells.py")
bench = load("finload_bench", ROOT / "benches" / "finload.py")

EXTRACTED = (CASES / "cells.sp").read_text()
CDL = (CASES / "cells.cdl").read_text()


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(".ends", start)
    return lines[start:end + 1]


# ------------------------------------------------------------ converter ---

def test_extracted_cell_runs_under_osdi():
    text = kit.stage_file("INVt_ASAP7_75t_R", "INVt", EXTRACTED, CDL)
    top = subckt(text, "INVt_ASAP7_75t_R")
    assert top[1] == "NMM0 N_Y_5 N_A_3 VSS VSS nmos_rvt L=2e-08 nfin=3"
    assert top[2] == "NMM1 N_Y_6 N_A_4 VDD VDD pmos_rvt L=2e-08 nfin=2"
    assert "$" not in text
    assert not [line for line in text.splitlines() if line.startswith("N") and "W=" in line.upper()]


def test_stages_map_the_pins_of_each_cell_by_name():
    text = kit.stage_file("INVt_ASAP7_75t_R", "INVt", EXTRACTED, CDL)
    assert subckt(text, "stage_ext")[1] == "X1 vss vdd a y INVt_ASAP7_75t_R"
    assert subckt(text, "stage_sch")[1] == "X1 a vdd vss y INVt_ASAP7_75t_R_sch"
    assert subckt(text, "stage_fin")[1] == "X1 a vdd vss y INVt_ASAP7_75t_R_fin"


def test_only_the_loaded_schematic_carries_the_per_fin_load():
    text = kit.stage_file("INVt_ASAP7_75t_R", "INVt", EXTRACTED, CDL)
    bare = subckt(text, "INVt_ASAP7_75t_R_sch")
    fin = subckt(text, "INVt_ASAP7_75t_R_fin")
    assert not any(line.startswith("C") for line in bare)
    assert "CFIN3 a y {5*cfin_gc}" in fin
    assert "CFIN4 vdd y {2*cfin_sd}" in fin
    assert "CFIN5 vss y {3*cfin_sd}" in fin


def test_extracted_caps_are_summed_by_net():
    lines = kit.extracted_block(EXTRACTED, "INVt_ASAP7_75t_R")
    ground, coupling, owner = kit.cap_sums(lines, "INVt")
    assert ground["A"] == pytest.approx(0.13)
    assert ground["Y"] == pytest.approx(0.05)
    assert coupling == {("A", "Y"): pytest.approx(0.025)}
    assert kit.terminal_fins(lines, owner)["A"] == [0, 5]


@pytest.mark.parametrize("cell, message", [
    ("NANDt_ASAP7_75t_R", "garbled"),
    ("INVx9_ASAP7_75t_R", "no extracted netlist for INVx9"),
])
def test_garbled_or_missing_extracted_cell_fails(cell, message):
    with pytest.raises(kit.KitError, match=message):
        kit.stage_file(cell, cell, EXTRACTED, CDL)


def test_cdl_device_without_fins_fails():
    with pytest.raises(kit.KitError, match="device without nfin"):
        kit.cdl_cell(CDL, "INVu_ASAP7_75t_R")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_text(tmp_path / "asap7sc7p5t_28_R.sp")


def test_unreadable_capacitance_fails():
    assert kit.value_ff("30a") == pytest.approx(0.03)
    assert kit.value_ff("2e-17") == pytest.approx(0.02)
    with pytest.raises(kit.KitError):
        kit.value_ff("0.1p")


# -------------------------------------------------------------- liberty ---

LIBERTY = """\
  cell (INVt_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.62;
      rise_capacitance : 0.62;
      rise_capacitance_range (0.45, 0.62);
      fall_capacitance : 0.61;
      fall_capacitance_range (0.46, 0.61);
    }
  }
"""


def test_liberty_input_pin_and_its_range(tmp_path):
    path = tmp_path / "cells.lib.gz"
    with gzip.open(path, "wt") as stream:
        stream.write(LIBERTY)
    caps = kit.liberty_caps([path], ["INVt_ASAP7_75t_R"])
    assert caps == {"INVt_ASAP7_75t_R": {"A": (0.62, 0.45, 0.62)}}
    with pytest.raises(kit.KitError, match="no Liberty cell INVu"):
        kit.liberty_caps([path], ["INVu_ASAP7_75t_R"])


def test_liberty_pin_without_range_fails():
    with pytest.raises(kit.KitError, match="lacks"):
        kit.pin_caps(LIBERTY.replace("      fall_capacitance_range (0.46, 0.61);\n", ""), "INVt")


# ---------------------------------------------------------- arithmetic ---

def test_periods_give_frequencies_and_ratios():
    freq = bench.frequencies({"ext_period": 200e-12, "sch_period": 100e-12, "fin_period": 190e-12})
    assert freq["ext"] == pytest.approx(5.0)
    assert freq["sch"] == pytest.approx(10.0)
    found = bench.ratios(freq)
    assert found["ext/sch"] == pytest.approx(0.5)
    assert found["fin/ext"] == pytest.approx(200 / 190)


def test_missing_period_fails():
    with pytest.raises(bench.CheckError, match="fin ring"):
        bench.frequencies({"ext_period": 2e-10, "sch_period": 1e-10})


def test_verdict_names_the_worst_row():
    rows = [{"cell": "INVx1", "corner": "tt", "fin/ext": 1.04},
            {"cell": "INVx4", "corner": "ss", "fin/ext": 0.93}]
    assert bench.verdict(rows) == "outside at INVx4 ss (0.930)"
    assert bench.verdict(rows[:1]) == "within"


def test_input_charge_gives_capacitance_with_its_sign():
    charges = {f"{ring}_{edge}": (-0.7e-15 if edge == "rise" else 0.7e-15)
               for ring in bench.RINGS for edge in bench.EDGES}
    caps = bench.pin_caps(charges, 0.7)
    assert caps["ext_rise"] == pytest.approx(1.0)
    assert caps["fin_fall"] == pytest.approx(1.0)
    charges["sch_rise"] = 0.7e-15
    with pytest.raises(bench.CheckError, match="sch_rise"):
        bench.pin_caps(charges, 0.7)


def test_wire_values_are_read_once_in_femtofarads(tmp_path):
    path = tmp_path / "wires.spice"
    path.write_text(".param cwire=0.15f\n.param cfin_sd=0.004f\n"
                    ".param cfin_gate=0.0065f\n.param cfin_gc=0.015f\n")
    assert bench.wire_values(path) == [0.004, 0.0065, 0.015]
    path.write_text(".param cfin_sd=0.004f\n.param cfin_gate=0.0065f\n")
    with pytest.raises(bench.CheckError, match="cfin_gc"):
        bench.wire_values(path)
