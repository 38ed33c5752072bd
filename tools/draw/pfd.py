#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd.py   Phase-frequency detector sheet
# ----------------------------------------------------------------------------

from pathlib import Path

from sheet import Sheet

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()


SIZE = dict(logic=2, aoi_p=2, qlatch=5, delay=1, delay_l="20n", rstn=3, out_first=6, tg=3, out=8)


def inverter(sheet, tag, a, y, nfin, note_p, note_n, l="20n"):
    sheet.fet(f"N{tag}p", "pmos_rvt", y, a, "vdd", "vdd", nfin, note_p, l)
    sheet.fet(f"N{tag}n", "nmos_rvt", y, a, "vss", "vss", nfin, note_n, l)


def nand2(sheet, tag, a, b, y, nfin, note):
    sheet.fet(f"N{tag}pa", "pmos_rvt", y, a, "vdd", "vdd", nfin, note)
    sheet.fet(f"N{tag}pb", "pmos_rvt", y, b, "vdd", "vdd", nfin, "parallel pull-up")
    sheet.fet(f"N{tag}na", "nmos_rvt", y, a, f"{y}_x", "vss", nfin, "series stack")
    sheet.fet(f"N{tag}nb", "nmos_rvt", f"{y}_x", b, "vss", "vss", nfin, "series stack")


def aoi21(sheet, tag, a, b, c, y, nfin, pfin, note):
    """y = not(a or (b and c)), a being the reset."""
    sheet.fet(f"N{tag}pb", "pmos_rvt", f"{y}_y", b, "vdd", "vdd", pfin, note)
    sheet.fet(f"N{tag}pc", "pmos_rvt", f"{y}_y", c, "vdd", "vdd", pfin, "parallel pull-up")
    sheet.fet(f"N{tag}pa", "pmos_rvt", y, a, f"{y}_y", "vdd", pfin, "reset cuts the pull-up")
    sheet.fet(f"N{tag}na", "nmos_rvt", y, a, "vss", "vss", nfin, "reset pull-down")
    sheet.fet(f"N{tag}nb", "nmos_rvt", y, b, f"{y}_x", "vss", nfin, "series stack")
    sheet.fet(f"N{tag}nc", "nmos_rvt", f"{y}_x", c, "vss", "vss", nfin, "series stack")


def flipflop(sheet, tag, clock, q, qb, out, outb):
    s = SIZE
    arm, armb, setb = f"arm{tag}", f"arm{tag}b", f"set{tag}b"
    sheet.section(f"{clock} flip-flop, arming latch")
    aoi21(sheet, f"{tag}1", "rst", clock, armb, arm, s["logic"], s["aoi_p"], f"{s['logic']} fins: arms while {clock} is low")
    inverter(sheet, f"{tag}2", arm, armb, s["logic"], "minimum latch feedback", "minimum latch feedback")
    sheet.section(f"{clock} flip-flop, output latch")
    nand2(sheet, f"{tag}3", clock, arm, setb, s["logic"], f"{s['logic']} fins: sets on the rising {clock} edge")
    aoi21(sheet, f"{tag}4", "rst", setb, qb, q, s["qlatch"], s["qlatch"], f"{s['qlatch']} fins: drives both output paths")
    inverter(sheet, f"{tag}5", q, qb, s["out_first"], f"{s['out_first']} fins: latch feedback and true path", "matches the pull-up")
    sheet.section(f"{clock} flip-flop, matched outputs")
    sheet.fet(f"N{tag}6n", "nmos_rvt", f"{q}_t", "vdd", q, "vss", s["tg"], f"{s['tg']} fins: pass gate delay equals one inverter")
    sheet.fet(f"N{tag}6p", "pmos_rvt", f"{q}_t", "vss", q, "vdd", s["tg"], "always on")
    inverter(sheet, f"{tag}7", qb, out, s["out"], f"{s['out']} fins: 3 fF of pump switch gate", "matches the pull-up")
    inverter(sheet, f"{tag}8", f"{q}_t", outb, s["out"], f"{s['out']} fins: same as the true output", "matches the pull-up")


def build(folder):
    s = SIZE
    sheet = Sheet("pfd.sch", "Tri-state phase-frequency detector", WRITER, columns=4)
    for kind, net in (("io", "vdd"), ("io", "vss"), ("i", "ref"), ("i", "fb"), ("i", "en"),
                      ("o", "up"), ("o", "upb"), ("o", "dn"), ("o", "dnb")):
        sheet.port(kind, net)
    flipflop(sheet, "u", "ref", "qu", "qub", "up", "upb")
    flipflop(sheet, "d", "fb", "qd", "qdb", "dn", "dnb")
    sheet.section("reset with delay")
    nand2(sheet, "r1", "qu", "qd", "bothb", s["logic"], f"{s['logic']} fins: both outputs high")
    inverter(sheet, "r2", "bothb", "late", s["delay"], f"{s['delay']} fin, l={s['delay_l']}: reset delay", "reset delay", s["delay_l"])
    inverter(sheet, "r3", "late", "lateb", s["delay"], f"{s['delay']} fin, l={s['delay_l']}: reset delay", "reset delay", s["delay_l"])
    nand2(sheet, "r4", "en", "lateb", "rst", s["rstn"], f"{s['rstn']} fins: drives both flip-flops")
    sheet.write(folder)


if __name__ == "__main__":
    build(LEAVES)
