# ----------------------------------------------------------------------------
# test_wires_table.py   Margins of the side-by-side wire-load table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wires_table                                    # noqa: E402


@pytest.mark.parametrize("value, low, high, expected", [
    (5.8, None, 6.0, 0.2), (8.9, 8.0, None, 0.9), (12.0, 7.0, 13.0, 1.0),
    (8.0, 7.0, 13.0, 1.0), (6.2, None, 6.0, -0.2)])
def test_margin_to_the_nearer_limit(value, low, high, expected):
    assert wires_table.margin(value, low, high) == pytest.approx(expected)


def test_table_sets_both_runs_side_by_side(tmp_path):
    single, double = tmp_path / "a.csv", tmp_path / "b.csv"
    single.write_text("row,where,value,unit,netlist\nosc_low_edge,tt temp=-40,5.3,GHz,schematic\n")
    double.write_text("row,where,value,unit,netlist\nosc_low_edge,tt temp=-40,5.5,GHz,schematic\n")
    text = wires_table.table(wires_table.read_values(single), wires_table.read_values(double),
                             {"osc_low_edge": (None, 6.0, "GHz")})
    line = [row for row in text.splitlines() if row.startswith("osc_low_edge")][0].split()
    assert line[-4:] == ["5.3", "0.7", "5.5", "0.5"]


@pytest.mark.parametrize("text", ["row,where,value\nosc_low_edge,tt,abc\n", "row,where,value\n", "a,b\n1,2\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(wires_table.TableError):
        wires_table.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wires_table.TableError):
        wires_table.read_values(tmp_path / "none.csv")


def test_table_keeps_only_the_rows_asked_for(tmp_path):
    single, double = tmp_path / "a.csv", tmp_path / "b.csv"
    single.write_text("row,where,value,unit,netlist\nref_spur,ff temp=125,-46.87,dBc,schematic\n"
                      "osc_low_edge,tt,5.3,GHz,schematic\n")
    double.write_text("row,where,value,unit,netlist\nref_spur,ff temp=125,-46.96,dBc,schematic\n")
    rows = {"osc_low_edge": (None, 6.0, "GHz"), "ref_spur": (None, -35.0, "dBc")}
    text = wires_table.table(wires_table.read_values(single), wires_table.read_values(double),
                             rows, ["ref_spur"])
    assert "osc_low_edge" not in text
    line = [row for row in text.splitlines() if row.startswith("ref_spur")][0].split()
    assert line[-4:] == ["-46.87", "11.87", "-46.96", "11.96"]


def test_a_row_in_neither_run_fails(tmp_path):
    single = tmp_path / "a.csv"
    single.write_text("row,where,value,unit,netlist\nref_spur,ff,-46.87,dBc,schematic\n")
    values = wires_table.read_values(single)
    with pytest.raises(wires_table.TableError):
        wires_table.table(values, values, {"ref_spur": (None, -35.0, "dBc")}, ["lock"])


def test_a_later_run_replaces_every_row_it_holds():
    first = {("lock", "tt"): 1.1, ("lock", "ss"): 2.9, ("bandwidth", "tt"): 9.3}
    second = {("lock", "tt"): 1.2}
    assert wires_table.replaced([first, second]) == {("lock", "tt"): 1.2, ("bandwidth", "tt"): 9.3}
    assert wires_table.replaced([second, first]) == first
