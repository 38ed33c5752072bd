# ----------------------------------------------------------------------------
# test_osc_ends.py   Table of the osc figures at the temperature ends
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import osc_ends                                       # noqa: E402
from osc_ends import EndsError                        # noqa: E402

ROWS = {"fmin_ghz":        ("osc_low_edge",     "max", 6.0),
        "fmax_ghz":        ("osc_high_edge",    "min", 8.0),
        "overlap_pct":     ("osc_band_overlap", "min", 3.0),
        "top_edge_ghz":    ("osc_top_edge",     "min", 8.8),
        "bottom_edge_ghz": ("osc_bottom_edge",  "max", 5.7)}

# figure: (value at -40 C, value at 125 C)
VALUES = {"fmin_ghz": (5.27, 5.24), "fmax_ghz": (8.39, 7.24), "overlap_pct": (10.97, 11.38),
          "top_edge_ghz": (8.39, 7.24), "bottom_edge_ghz": (2.96, 2.55)}


def write_values(folder, corner, values=VALUES, skip=()):
    path = folder / corner / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", "cp_leak,tt temp=25,0.01,%,schematic"]
    for figure, ends in values.items():
        for temp, value in zip(osc_ends.ENDS, ends):
            if (figure, temp) not in skip:
                lines.append(f"{ROWS[figure][0]},{corner} temp={temp},{value},GHz,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_of_the_configuration_name_every_figure():
    assert osc_ends.spec_rows() == ROWS


def test_values_by_figure_and_end(tmp_path):
    values, absent = osc_ends.read_values(write_values(tmp_path, "ss"), "ss", ROWS)
    assert absent == []
    assert values["top_edge_ghz", 125] == 7.24
    assert values["bottom_edge_ghz", -40] == 2.96
    assert len(values) == 2 * len(osc_ends.FIGURES)


def test_binding_end_follows_the_bound():
    values = {(figure, temp): value for figure, ends in VALUES.items() for temp, value in zip(osc_ends.ENDS, ends)}
    ends = {figure: osc_ends.binding_end(values, figure, ROWS[figure][1]) for figure in osc_ends.FIGURES}
    assert ends == {"fmin_ghz": -40, "fmax_ghz": 125, "overlap_pct": -40,
                    "top_edge_ghz": 125, "bottom_edge_ghz": -40}


def test_table_has_a_line_a_figure_and_corner(tmp_path):
    for corner in ("tt", "ff"):
        write_values(tmp_path, corner)
    text, absent = osc_ends.table(["tt", "ff"], tmp_path, ROWS)
    lines = text.splitlines()
    assert absent == []
    assert len(lines) == 1 + 2 * len(osc_ends.FIGURES)
    assert lines[7].split() == ["top_edge_ghz", "min", "8.8", "tt", "8.39", "7.24", "125", "C"]


def test_missing_figure_is_shown_and_fails(tmp_path, capsys):
    write_values(tmp_path, "tt", skip={("bottom_edge_ghz", 125)})
    text, absent = osc_ends.table(["tt"], tmp_path, ROWS)
    assert absent == ["tt bottom_edge_ghz at 125 C"]
    assert text.splitlines()[-1].split() == ["bottom_edge_ghz", "max", "5.7", "tt", "2.96", "missing", "-"]
    out = tmp_path / "table.txt"
    assert osc_ends.main([str(tmp_path), "tt", "--out", str(out)]) == 1
    assert out.read_text() == text
    assert "no value of tt bottom_edge_ghz at 125 C" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(EndsError, match="cannot read"):
        osc_ends.table(["ss"], tmp_path, ROWS)


@pytest.mark.parametrize("old, new", [(",5.27,", ",n/a,"), ("tt temp=-40", "tt temp=cold")])
def test_garbled_line_fails(tmp_path, old, new):
    path = write_values(tmp_path, "tt")
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(EndsError, match="cannot read"):
        osc_ends.table(["tt"], tmp_path, ROWS)
