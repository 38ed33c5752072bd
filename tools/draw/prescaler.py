#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# prescaler.py   TSPC 4/5 prescaler sheet
# ----------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "circuits" / "leaves"
WRITER = Path(__file__).resolve().relative_to(ROOT).as_posix()

# name, kind, d, g, s, b, nfin, note
DEVICES = [
    ("N1",  "n", "ckb", "clk", "vss", "vss", 2, "2 fins: the load the ring sees"),
    ("N2",  "p", "ckb", "clk", "vdd", "vdd", 2, "2 fins: the load the ring sees"),
    ("N3",  "n", "ck",  "ckb", "vss", "vss", 4, "4 fins: drives 12 clock gates"),
    ("N4",  "p", "ck",  "ckb", "vdd", "vdd", 4, "4 fins: drives 12 clock gates"),
    # first flip-flop, stage 1 is nand(q2b, gate)
    ("N5",  "p", "a1",  "q2b", "vdd", "vdd", 2, "2 fins: nand pull-up"),
    ("N6",  "p", "a1",  "gate", "vdd", "vdd", 2, "2 fins: nand pull-up"),
    ("N7",  "p", "x1",  "ck",  "a1",  "vdd", 2, "2 fins: clocked, beside the node"),
    ("N8",  "n", "x1",  "q2b", "b1",  "vss", 2, "2 fins: nand stack"),
    ("N9",  "n", "b1",  "gate", "vss", "vss", 2, "2 fins: nand stack"),
    ("N10", "p", "y1",  "ck",  "vdd", "vdd", 1, "1 fin: precharge only"),
    ("N11", "n", "y1",  "x1",  "c1",  "vss", 2, "2 fins: fast evaluate"),
    ("N12", "n", "c1",  "ck",  "vss", "vss", 2, "2 fins: fast evaluate"),
    ("N13", "p", "q1b", "y1",  "vdd", "vdd", 2, "2 fins: output rise"),
    ("N14", "n", "q1b", "ck",  "e1",  "vss", 1, "1 fin: weaker than evaluate, limits the dip"),
    ("N15", "n", "e1",  "y1",  "vss", "vss", 1, "1 fin: weaker than evaluate, limits the dip"),
    # second flip-flop
    ("N16", "p", "a2",  "q1b", "vdd", "vdd", 2, "2 fins: input stage"),
    ("N17", "p", "x2",  "ck",  "a2",  "vdd", 2, "2 fins: clocked, beside the node"),
    ("N18", "n", "x2",  "q1b", "vss", "vss", 1, "1 fin: single pull-down"),
    ("N19", "p", "y2",  "ck",  "vdd", "vdd", 1, "1 fin: precharge only"),
    ("N20", "n", "y2",  "x2",  "c2",  "vss", 2, "2 fins: fast evaluate"),
    ("N21", "n", "c2",  "ck",  "vss", "vss", 2, "2 fins: fast evaluate"),
    ("N22", "p", "q2",  "y2",  "vdd", "vdd", 2, "2 fins: output rise"),
    ("N23", "n", "q2",  "ck",  "e2",  "vss", 1, "1 fin: weaker than evaluate"),
    ("N24", "n", "e2",  "y2",  "vss", "vss", 1, "1 fin: weaker than evaluate"),
    ("N25", "n", "q2b", "q2",  "vss", "vss", 2, "2 fins: feeds two flip-flops"),
    ("N26", "p", "q2b", "q2",  "vdd", "vdd", 2, "2 fins: feeds two flip-flops"),
    # third flip-flop
    ("N27", "p", "a3",  "q2b", "vdd", "vdd", 2, "2 fins: input stage"),
    ("N28", "p", "x3",  "ck",  "a3",  "vdd", 2, "2 fins: clocked, beside the node"),
    ("N29", "n", "x3",  "q2b", "vss", "vss", 1, "1 fin: single pull-down"),
    ("N30", "p", "y3",  "ck",  "vdd", "vdd", 1, "1 fin: precharge only"),
    ("N31", "n", "y3",  "x3",  "c3",  "vss", 2, "2 fins: fast evaluate"),
    ("N32", "n", "c3",  "ck",  "vss", "vss", 2, "2 fins: fast evaluate"),
    ("N33", "p", "q3",  "y3",  "vdd", "vdd", 2, "2 fins: output rise"),
    ("N34", "n", "q3",  "ck",  "e3",  "vss", 1, "1 fin: weaker than evaluate"),
    ("N35", "n", "e3",  "y3",  "vss", "vss", 1, "1 fin: weaker than evaluate"),
    # modulus gate
    ("N36", "p", "gate", "q3", "vdd", "vdd", 1, "1 fin: slow path, light load on q3"),
    ("N37", "p", "gate", "mc", "vdd", "vdd", 1, "1 fin: slow path"),
    ("N38", "n", "gate", "mc", "f1",  "vss", 1, "1 fin: mc on top keeps its edge off q3"),
    ("N39", "n", "f1",  "q3",  "vss", "vss", 1, "1 fin: q3 at the rail side"),
    # output
    ("N40", "n", "out", "q1b", "vss", "vss", 2, "2 fins: low threshold against dips on q1b"),
    ("N41", "p", "out", "q1b", "vdd", "vdd", 1, "1 fin: low threshold against dips on q1b"),
]
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "mc"), ("opin", "out")]


def schematic(devices=DEVICES):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {--------------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}")
    out.append("T {prescaler.sch   TSPC dual-modulus 4/5 prescaler} -400 -530 0 0 0.4 0.4 {}")
    out.append("T {--------------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}")
    out.append(f"T {{Written by {WRITER} and edited there}} -400 -465 0 0 0.2 0.2 {{}}")
    for index, (sym, lab) in enumerate(PORTS):
        out.append(f"C {{{sym}.sym}} -400 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={lab}}}")
    label = 0
    for index, (name, kind, d, g, s, b, nfin, note) in enumerate(devices):
        column, row = index % 6, index // 6
        x, y = column * 400, row * 200 - 300
        model = f"{kind}mos_rvt"
        out.append(f"C {{{kind}fet.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
        for (dx, dy), net in zip(((20, -30), (-20, 0), (20, 30), (20, 0)), (d, g, s, b)):
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={net}}}")
        out.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
    nets = sorted({n for dev in devices for n in dev[2:6]} - {p for _, p in PORTS})
    for index, net in enumerate(nets):
        x, y = -400 + 60 * (index % 6), 400 + 60 * (index // 6) + 1000
        label += 1
        out.append(f"C {{wire.sym}} {x} {y} 0 0 {{name=CW{index + 1}}}")
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} lab={net}}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    (LEAVES / "prescaler.sch").write_text(schematic())
