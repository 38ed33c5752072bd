#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calref.py   Calibration reference sheet
# ----------------------------------------------------------------------------

from pathlib import Path

from sheet import Sheet

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()


SIZE = dict(unit_fins=4, unit_l="40n", diode_units=8, tail_fins=320, pair_units=12, pair_fins=4,
            pair_l="40n", load_units=6, load_model="nmos_lvt", rdiv="124k", switch=2, logic=1)


def units(sheet, stem, count, model, d, g, s, b, fins, l, note):
    for index in range(count):
        sheet.fet(f"{stem}{index + 1}", model, d, g, s, b, fins, note if index == 0 else "unit", l)


def build(folder):
    z = SIZE
    u, ul = z["unit_fins"], z["unit_l"]
    sheet = Sheet("calref.sch", "Calibration reference for the loop filter", WRITER, columns=4)
    for kind, net in (("io", "vdd"), ("io", "vss"), ("io", "iunit"), ("i", "sel0"), ("i", "sel1"), ("o", "vcal")):
        sheet.port(kind, net)

    sheet.section("unit current mirrors")
    units(sheet, "Nd", z["diode_units"], "pmos_lvt", "iunit", "iunit", "vdd", "vdd", u, ul,
          f"{z['diode_units']} units of {u} fins, l={ul}: iunit near 0.47 V")
    units(sheet, "Nsrc", 1, "pmos_lvt", "srcp", "iunit", "vdd", "vdd", u, ul, "1 unit: iunit / 8 into the tap")
    units(sheet, "Nfeed", 1, "pmos_lvt", "ndiode", "iunit", "vdd", "vdd", u, ul, "1 unit: feeds the sink mirror")
    units(sheet, "Nnd", 1, "nmos_lvt", "ndiode", "ndiode", "vss", "vss", u, ul, "1 unit: sink mirror diode")
    units(sheet, "Nsnk", 1, "nmos_lvt", "snkn", "ndiode", "vss", "vss", u, ul, "1 unit: iunit / 8 out of the tap")

    sheet.section("divider and tap switches")
    sheet.res("Rtop", z["rdiv"], "vdd", "tap", f"{z['rdiv']}: iunit / 8 times R / 2 sets 50 mV at vcal")
    sheet.res("Rbot", z["rdiv"], "tap", "vss", "equal halves give vdd/2")
    sheet.fet("Nswp", "pmos_lvt", "tap", "hib", "srcp", "vdd", z["switch"], f"{z['switch']} fins: steers the source for vhi")
    sheet.fet("Nswn", "nmos_lvt", "tap", "lo", "snkn", "vss", z["switch"], f"{z['switch']} fins: steers the sink for vlo")

    sheet.section("select decoder")
    f = z["logic"]
    sheet.fet("Ni0p", "pmos_rvt", "sel0b", "sel0", "vdd", "vdd", f, "minimum: static select")
    sheet.fet("Ni0n", "nmos_rvt", "sel0b", "sel0", "vss", "vss", f, "minimum")
    sheet.fet("Nlop1", "pmos_rvt", "lo_y", "sel0b", "vdd", "vdd", f, "lo is sel0 and not sel1")
    sheet.fet("Nlop2", "pmos_rvt", "lo", "sel1", "lo_y", "vdd", f, "series pull-up")
    sheet.fet("Nlon1", "nmos_rvt", "lo", "sel0b", "vss", "vss", f, "parallel pull-down")
    sheet.fet("Nlon2", "nmos_rvt", "lo", "sel1", "vss", "vss", f, "parallel pull-down")
    sheet.fet("Nhip1", "pmos_rvt", "hib", "sel1", "vdd", "vdd", f, "hib is low for sel1 and not sel0")
    sheet.fet("Nhip2", "pmos_rvt", "hib", "sel0b", "vdd", "vdd", f, "parallel pull-up")
    sheet.fet("Nhin1", "nmos_rvt", "hib", "sel1", "hib_x", "vss", f, "series pull-down")
    sheet.fet("Nhin2", "nmos_rvt", "hib_x", "sel0b", "vss", "vss", f, "series pull-down")

    sheet.section("follower")
    sheet.fet("Ntail", "pmos_lvt", "tail", "iunit", "vdd", "vdd", z["tail_fins"],
              f"{z['tail_fins']} fins, unmatched: tail sets slew and gm into 10.5 pF", ul)
    units(sheet, "Nin", z["pair_units"], "pmos_slvt", "fold", "tap", "tail", "vdd", z["pair_fins"], z["pair_l"],
          f"{z['pair_units']} units of {z['pair_fins']} fins slvt: headroom under the tail")
    units(sheet, "Nfb", z["pair_units"], "pmos_slvt", "vcal", "vcal", "tail", "vdd", z["pair_fins"], z["pair_l"],
          "matches the tap side")
    units(sheet, "Nld", z["load_units"], z["load_model"], "fold", "fold", "vss", "vss", u, ul, f"{z['load_units']} units: mirror load")
    units(sheet, "Nlo", z["load_units"], z["load_model"], "vcal", "fold", "vss", "vss", u, ul, "matches the diode side")
    sheet.write(folder)


if __name__ == "__main__":
    build(LEAVES)
