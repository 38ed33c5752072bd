# ----------------------------------------------------------------------------
# sheet.py   Label-drawn xschem sheets for the PFD group
# ----------------------------------------------------------------------------

PIN_OFFSETS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
TWO_PIN = {"p": (0, -30), "m": (0, 30)}
RULE = "-" * 60


class Sheet:
    def __init__(self, name, title, writer, columns=4):
        self.name, self.title, self.writer, self.columns = name, title, writer, columns
        self.lines, self.ports, self.nets = [], [], []
        self.count = {"l": 0, "p": 0, "CW": 0}
        self.slot = 0
        self.groups = []

    def _label(self, x, y, net, right):
        self.count["l"] += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count['l']} lab={net}}}")
        if net not in self.nets:
            self.nets.append(net)

    def port(self, kind, net):
        self.count["p"] += 1
        sym = {"io": "iopin.sym", "i": "ipin.sym", "o": "opin.sym"}[kind]
        y = -400 + 30 * len(self.ports)
        self.lines.append(f"C {{{sym}}} -600 {y} 0 0 {{name=p{self.count['p']} lab={net}}}")
        self.ports.append(net)

    def section(self, text):
        self.groups.append(text)
        self.slot = ((self.slot + self.columns - 1) // self.columns) * self.columns
        row = self.slot // self.columns
        self.lines.append(f"T {{-- {text} {'-' * max(4, 40 - len(text))}}} -40 {row * 200 - 95} 0 0 0.3 0.3 {{}}")

    def _place(self):
        col, row = self.slot % self.columns, self.slot // self.columns
        self.slot += 1
        return col * 420, row * 200

    def fet(self, name, model, d, g, s, b, nfin, note, l="20n"):
        x, y = self._place()
        sym = "pfet.sym" if model.startswith("p") else "nfet.sym"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l={l} nfin={nfin}}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PIN_OFFSETS[pin]
            self._label(x + dx, y + dy, net, pin != "g")
        self.lines.append(f"T {{{note}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")

    def passive(self, kind, name, value, p, m, note):
        x, y = self._place()
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        for pin, net in (("p", p), ("m", m)):
            dx, dy = TWO_PIN[pin]
            self._label(x + dx, y + dy, net, True)
        self.lines.append(f"T {{{note}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")

    def res(self, name, value, p, m, note):
        self.passive("res", name, value, p, m, note)

    def cap(self, name, value, p, m, note):
        self.passive("cap", name, value, p, m, note)

    def text(self):
        local = [net for net in self.nets if net not in self.ports]
        rows = (self.slot + self.columns - 1) // self.columns
        wires = []
        for index, net in enumerate(local):
            x = -600 + 120 * (index % 8)
            y = rows * 200 + 60 + 60 * (index // 8)
            wires.append(f"C {{wire.sym}} {x} {y} 0 0 {{name=CW{index + 1}}}")
            wires.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=w{index + 1} lab={net}}}")
        head = [
            "v {xschem version=3.4.7 file_version=1.2}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{RULE}\n{self.name}   {self.title}\n{RULE}}} -600 -620 0 0 0.4 0.4 {{}}",
            f"T {{Written by {self.writer} and edited there}} -600 -530 0 0 0.2 0.2 {{}}",
            f"T {{-- wire loads {'-' * 28}}} -600 {rows * 200 + 10} 0 0 0.3 0.3 {{}}",
        ]
        return "\n".join(head + self.lines + wires) + "\n"

    def write(self, folder):
        with open(f"{folder}/{self.name}", "w") as handle:
            handle.write(self.text())
