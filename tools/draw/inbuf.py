#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# inbuf.py   Reference input buffer sheet
# ----------------------------------------------------------------------------

from pathlib import Path

from sheet import Sheet

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()


def build(folder, first=2, second=3):
    sheet = Sheet("inbuf.sch", "Reference edge sharpener", WRITER, columns=2)
    for kind, net in (("io", "vdd"), ("io", "vss"), ("i", "in"), ("o", "out")):
        sheet.port(kind, net)
    sheet.section("first inverter")
    sheet.fet("N1", "pmos_rvt", "mid", "in", "vdd", "vdd", first, f"{first} fins: light load on the 1 kOhm source")
    sheet.fet("N2", "nmos_rvt", "mid", "in", "vss", "vss", first, f"{first} fins: trip point near vdd/2")
    sheet.section("second inverter")
    sheet.fet("N3", "pmos_rvt", "out", "mid", "vdd", "vdd", second, f"{second} fins: drives the pfd ref gates")
    sheet.fet("N4", "nmos_rvt", "out", "mid", "vss", "vss", second, f"{second} fins: matches the pull-up")
    sheet.write(folder)

if __name__ == "__main__":
    build(LEAVES)
