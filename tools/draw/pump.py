#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py   Bias, charge pump and replica amplifier sheets
# ----------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()


class Sheet:
    def __init__(self, name, title):
        self.name = name
        self.lines = [
            "v {xschem version=3.4.7 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{name}.sch   {title}}} 0 -400 0 0 0.4 0.4 {{}}",
            f"T {{Written by {WRITER} and edited there}} 0 -350 0 0 0.2 0.2 {{}}",
        ]
        self.ports = []
        self.nets = set()
        self.labels = 0
        self.col = 0
        self.row = 0
        self.x0 = 0
        self.y0 = -200
        self.pitch_x = 240
        self.pitch_y = 200
        self.per_row = 12

    def port(self, kind, net):
        y = -300 + 30 * len(self.ports)
        self.ports.append(net)
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{len(self.ports)} lab={net}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.nets.add(net)
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def section(self, text):
        if self.col:
            self.col = 0
            self.row += 1
        x, y = self.x0, self.y0 + self.row * self.pitch_y + 60
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")
        self.row += 1

    def place(self):
        x = self.x0 + self.col * self.pitch_x
        y = self.y0 + self.row * self.pitch_y + 100
        self.col += 1
        if self.col == self.per_row:
            self.col = 0
            self.row += 1
        return x, y

    def fet(self, name, model, l, nfin, d, g, s, b, note=None):
        x, y = self.place()
        sym = "nfet" if model.startswith("n") else "pfet"
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, b)
        if note:
            self.note(note, x - 20, y + 45)

    def two(self, sym, name, value, p, m, note=None):
        x, y = self.place()
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        if note:
            self.note(note, x - 20, y + 45)

    def write(self):
        local = sorted(self.nets - set(self.ports))
        self.section("Wire loads")
        for number, net in enumerate(local, 1):
            x, y = self.place()
            self.lines.append(f"C {{wire.sym}} {x} {y} 0 0 {{name=CW{number}}}")
            self.label(x, y, net)
        (OUT / f"{self.name}.sch").write_text("\n".join(self.lines) + "\n")


# ------------------------------------------------------------------ sizes ---

DN_UNITS = 48
UP_UNITS = 48
DN_UNIT = dict(model="nmos_slvt", l="20n", nfin=1)
UP_UNIT = dict(model="pmos_slvt", l="40n", nfin=3)
DN_SWITCH_FINS = 48
UP_SWITCH_FINS = 96
OFF_SWITCH_FINS = 8
MASTER_UNITS = 24


def cp():
    sheet = Sheet("cp", "Source-switched charge pump with replica")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "upb"),
                      ("ipin", "dn"), ("ipin", "dnb"), ("ipin", "vbn"), ("ipin", "vbp"),
                      ("iopin", "vout"), ("iopin", "vrep")]:
        sheet.port(kind, net)
    groups = [("DN", "NDN", DN_UNIT, DN_UNITS, "vout", "vbn", "sdn", "vss",
               "dn", "dnb"),
              ("replica DN", "NRDN", DN_UNIT, DN_UNITS, "vrep", "vbn", "srdn", "vss",
               "vdd", "vss"),
              ("UP", "NUP", UP_UNIT, UP_UNITS, "vout", "vbp", "sup", "vdd",
               "upb", "up"),
              ("replica UP", "NRUP", UP_UNIT, UP_UNITS, "vrep", "vbp", "srup", "vdd",
               "vss", "vdd")]
    for title, prefix, unit, count, drain, gate, source, rail, on_gate, off_gate in groups:
        sheet.section(f"{title} group")
        n_type = unit["model"].startswith("n")
        replica = title.startswith("replica")
        for index in range(1, count + 1):
            note = None
            if index == 1:
                note = ("1 fin slvt: 2.1 uA a unit keeps vbn near 0.24 V" if n_type else
                        "3 fins slvt, l=40n: 2.1 uA a unit keeps vbp near 0.47 V, low leak")
            sheet.fet(f"{prefix}{index}", d=drain, g=gate, s=source, b=rail, **unit,
                      note=note)
        on_model = "nmos_lvt" if n_type else "pmos_lvt"
        on_fins = DN_SWITCH_FINS if n_type else UP_SWITCH_FINS
        sheet.fet(f"{prefix}S", on_model, "20n", on_fins, source, on_gate, rail, rail,
                  note=("always on, same drop as the main switch" if replica else
                        "switch to vss, 11 mV at 100 uA" if n_type else
                        "switch to vdd, 8 mV at 100 uA: UP headroom at ss"))
        sheet.fet(f"{prefix}B", on_model, "20n", OFF_SWITCH_FINS, source, off_gate, gate, rail,
                  note=("always off, matches the main node load" if replica else
                        "returns the source to its gate bias"))
    sheet.section("Bias decoupling")
    sheet.two("cap", "CBN", "2p", "vbn", "vss",
              note="holds vbn while the DN sources recharge")
    sheet.write()


def bias():
    sheet = Sheet("bias", "Beta multiplier and pump current trim")
    ports = [("iopin", "vdd"), ("iopin", "vss")]
    ports += [("ipin", f"trim{bit}") for bit in range(5)]
    ports += [("opin", "vbn"), ("opin", "vbp"), ("opin", "ibias"), ("iopin", "iunit")]
    for kind, net in ports:
        sheet.port(kind, net)

    sheet.section("Beta multiplier")
    for index in range(1, 5):
        sheet.fet(f"NB1_{index}", "pmos_lvt", "40n", 1, "vbp", "vbp", "vdd", "vdd",
                  note="diode, 4 units: the DAC legs copy it" if index == 1 else None)
    for index in range(1, 5):
        sheet.fet(f"NB2_{index}", "pmos_lvt", "40n", 1, "ibias", "vbp", "vdd", "vdd",
                  note="1:1 mirror" if index == 1 else None)
    for index in range(1, 5):
        sheet.fet(f"NB3_{index}", "nmos_lvt", "20n", 1, "ibias", "ibias", "vss", "vss",
                  note="4 units of 1.56 uA, the ibias unit" if index == 1 else None)
    for index in range(1, 17):
        sheet.fet(f"NB4_{index}", "nmos_lvt", "20n", 4, "vbp", "ibias", "rb", "vss",
                  note="16 times NB3, so I = n Vt ln 16 / R" if index == 1 else None)
    sheet.two("res", "RB", "15.2k", "rb", "vss", note="sets 6.2 uA at tt")
    sheet.two("cap", "CBP", "0.2p", "vdd", "vbp", note="quiets the PMOS gate bias")
    sheet.two("cap", "CBI", "0.2p", "ibias", "vss", note="quiets the NMOS gate bias")

    sheet.section("Start-up")
    sheet.two("res", "RS", "1meg", "vdd", "st", note="weak pull-up, 0.7 uA at most")
    sheet.fet("NS1", "nmos_lvt", "20n", 4, "st", "ibias", "vss", "vss",
              note="pulls st low once the core runs")
    sheet.fet("NS2", "nmos_lvt", "20n", 1, "vbp", "st", "ibias", "vss",
              note="start-up device, off once running")

    sheet.section("Unit current sink for calref")
    for index in range(1, 5):
        sheet.fet(f"NU1_{index}", "nmos_lvt", "22n", 1, "iunit", "ibias", "vss", "vss",
                  note="NB3 copy, l=22n matches it at 0.475 V" if index == 1 else None)

    sheet.section("Trim DAC, 3.125 uA a code into the master diode")
    legs = {0: [2], 1: [4], 2: [4, 4], 3: [4] * 4, 4: [4] * 8}
    for bit, fins in legs.items():
        for index, nfin in enumerate(fins, 1):
            sheet.fet(f"NT{bit}_{index}", "pmos_lvt", "40n", nfin, f"leg{bit}", "vbp", "vdd",
                      "vdd", note=f"bit {bit}: {2 ** (bit + 1)} fins of the NB2 type" if index == 1 else None)
        sheet.fet(f"NT{bit}S", "nmos_lvt", "20n", max(2, sum(fins) // 2), f"leg{bit}",
                  f"trim{bit}", "vbn", "vss",
                  note="pass switch, half the leg fins: leg stays saturated" if bit == 0 else None)

    sheet.section("Master diode, 24 DN units at Icp/2")
    for index in range(1, MASTER_UNITS + 1):
        sheet.fet(f"NM{index}", d="vbn", g="vbn", s="sm", b="vss", **DN_UNIT,
                  note="DN unit copies, so vbn tracks the pump" if index == 1 else None)
    sheet.fet("NMS", "nmos_lvt", "20n", DN_SWITCH_FINS // 2, "sm", "vdd", "vss", "vss",
              note="half the DN switch, same drop")
    sheet.write()


def cpamp():
    sheet = Sheet("cpamp", "Rail-to-rail replica amplifier")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                      ("opin", "out"), ("ipin", "ibias")]:
        sheet.port(kind, net)

    sheet.section("NMOS input pair, inp to side A")
    sheet.fet("NNT", "nmos_lvt", "20n", 1, "tn", "ibias", "vss", "vss",
              note="tail 1.56 uA, one NB3 unit: sets the loop crossover")
    for side, gate, drain in [("A", "inp", "pa"), ("B", "inn", "pg")]:
        for index in range(1, 5):
            sheet.fet(f"NN{side}{index}", "nmos_slvt", "40n", 2, drain, gate, "tn", "vss",
                      note="4 units a side, offset averages" if index == 1 and side == "A" else None)

    sheet.section("PMOS input pair, inp to side A")
    sheet.fet("NQB", "nmos_lvt", "20n", 1, "bp", "ibias", "vss", "vss",
              note="1.56 uA into the tail diode")
    sheet.fet("NQD", "pmos_lvt", "40n", 1, "bp", "bp", "vdd", "vdd")
    sheet.fet("NPT", "pmos_lvt", "40n", 1, "tp", "bp", "vdd", "vdd",
              note="tail 1.56 uA")
    for side, gate, drain in [("A", "inp", "na"), ("B", "inn", "ng")]:
        for index in range(1, 5):
            sheet.fet(f"NP{side}{index}", "pmos_slvt", "40n", 2, drain, gate, "tp", "vdd",
                      note="4 units a side" if index == 1 and side == "A" else None)

    sheet.section("Summing mirrors, first stage output x")
    loads = [("NLA", "pmos_lvt", "pa", "pa", "vdd", "diode, N side A"),
             ("NLX", "pmos_lvt", "ng", "pa", "vdd", "N side A into the NMOS sum"),
             ("NLG", "pmos_lvt", "pg", "pg", "vdd", "PMOS sum, N side B"),
             ("NLO", "pmos_lvt", "x", "pg", "vdd", "first stage source"),
             ("NKA", "nmos_lvt", "na", "na", "vss", "diode, P side A"),
             ("NKX", "nmos_lvt", "pg", "na", "vss", "P side A into the PMOS sum"),
             ("NKG", "nmos_lvt", "ng", "ng", "vss", "NMOS sum, P side B"),
             ("NKO", "nmos_lvt", "x", "ng", "vss", "first stage sink")]
    for name, model, drain, gate, rail, note in loads:
        for index in range(1, 3):
            sheet.fet(f"{name}{index}", model, "60n", 2, drain, gate, rail, rail,
                      note=f"{note}, l=60n for gain" if index == 1 else None)
    sheet.two("cap", "CC", "4p", "x", "vss",
              note="dominant pole of the replica loop")

    sheet.section("Output: UP unit diode, so vbp needs no headroom")
    for index in range(1, 5):
        sheet.fet(f"NO{index}", "nmos_lvt", "20n", 4, "out", "x", "vss", "vss",
                  note="16 fins: x stays near 0.3 V up to 60 uA" if index == 1 else None)
    for index in range(1, 13):
        sheet.fet(f"ND{index}", d="out", g="out", s="vdd", b="vdd", **UP_UNIT,
                  note="12 UP units, about Icp/4" if index == 1 else None)
    sheet.two("cap", "CO", "0.5p", "vdd", "out",
              note="holds vbp against the UP source recharge")
    sheet.write()


if __name__ == "__main__":
    for build in (bias, cp, cpamp):
        build()
