# ----------------------------------------------------------------------------
# test_crossings.py   Headers of the crossing runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings                                      # noqa: E402


def test_header_sets_every_condition_of_a_crossing():
    text = crossings.header_text("FF", 0.665, 125, 0.8)
    assert "7nm_FF.pm" in text
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rscale=0.8" in text and ".param cscale=0.8" in text
    assert "wires.spice" in text


def test_passives_move_against_the_devices():
    for name, (process, _, _, scale) in crossings.CROSSINGS.items():
        if "passive" in name:
            assert (process, scale) in {("SS", 0.8), ("FF", 1.2)}


def test_figures_are_read_from_whole_lines_only():
    text = "band: 21\nfmin_ghz = 5.31\nnote fmax_ghz = 9\noverlap_pct = 10.7\n"
    assert dict(crossings.FIGURE.findall(text)) == {"fmin_ghz": "5.31", "overlap_pct": "10.7"}
