#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lf.py   Loop filter and calibration gate sheet
# ----------------------------------------------------------------------------

from pathlib import Path

from sheet import Sheet

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()


SIZE = dict(model="lvt", fins=32)


def build(folder):
    s = SIZE
    sheet = Sheet("lf.sch", "Loop filter with calibration gate", WRITER, columns=3)
    for kind, net in (("io", "vdd"), ("io", "vss"), ("io", "vctrl"), ("i", "vcal"), ("i", "cal_en"), ("i", "cal_enb")):
        sheet.port(kind, net)
    sheet.section("filter")
    sheet.res("R1", "7.0k", "vctrl", "zero", "7.0 kOhm: sets the zero with C1")
    sheet.cap("C1", "10p", "zero", "vss", "10 pF: zero at fc / 4.5")
    sheet.cap("C2", "0.5p", "vctrl", "vss", "0.5 pF: pole at 4.5 fc")
    sheet.section("calibration gate")
    note_n = f"{s['fins']} fins {s['model']}: low on-resistance at mid-rail"
    note_p = f"{s['fins']} fins: off gate is reverse biased, so the leak stays low"
    sheet.fet("N1", f"nmos_{s['model']}", "vctrl", "cal_en", "vcal", "vss", s["fins"], note_n)
    sheet.fet("N2", f"pmos_{s['model']}", "vctrl", "cal_enb", "vcal", "vdd", s["fins"], note_p)
    sheet.write(folder)


if __name__ == "__main__":
    build(LEAVES)
