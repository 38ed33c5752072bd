#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge.py   Merge parallel identical devices of leaf netlists
# ----------------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

GLOBAL_NETS = {"0", "gnd"}
TOKEN = re.compile(r"\{[^}]*\}|\S+")


class MergeError(ValueError):
    pass


# ----------------------------------------------------------------- parse ---

class Device:
    """One N, C or R element, with nets and words after them kept apart."""

    def __init__(self, words):
        self.name = words[0]
        self.kind = words[0][0].upper()
        count = 4 if self.kind == "N" else 2
        if len(words) < count + 2:
            raise MergeError(f"{self.name}: too few fields")
        self.nets = [net.lower() for net in words[1:1 + count]]
        self.rest = words[1 + count:]
        if self.kind == "N":
            fins = [k for k, word in enumerate(self.rest) if word.lower().startswith("nfin=")]
            if len(fins) != 1 or not self.rest[fins[0]][5:].isdigit():
                raise MergeError(f"{self.name}: nfin is not one whole number")
            self.fin_index = fins[0]

    @property
    def fins(self):
        return int(self.rest[self.fin_index][5:])

    def form(self, net=None, fins=False):
        """Model and parameters, with one net marked if given and nfin only if asked."""
        nets = tuple("@" if other == net else other for other in self.nets)
        rest = tuple(word.lower() for k, word in enumerate(self.rest)
                     if fins or self.kind != "N" or k != self.fin_index)
        return self.kind, nets, rest

    def scaled(self, factor):
        """The device standing for factor copies of itself in parallel."""
        if factor == 1:
            return self
        copy = Device([self.name, *self.nets, *self.rest])
        if self.kind == "N":
            copy.rest[self.fin_index] = f"nfin={self.fins * factor}"
        else:
            value = self.rest[0]
            inner = value[1:-1] if value.startswith("{") else value
            if self.kind == "C":
                copy.rest[0] = f"{{{factor}*({inner})}}"
            else:
                copy.rest[0] = f"{{({inner})/{factor}}}"
        return copy

    def line(self):
        return " ".join([self.name, *self.nets, *self.rest])


def logical_lines(lines):
    """Join + continuation lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# ----------------------------------------------------------------- merge ---

def merge_parallel(devices):
    """Parallel transistors of one model, nets and parameters as one, nfin summed."""
    groups = defaultdict(list)
    for device in devices:
        key = device.form() if device.kind == "N" else id(device)
        groups[key].append(device)
    merged = []
    for group in groups.values():
        first = group[0]
        if len(group) > 1:
            first = Device([first.name, *first.nets, *first.rest])
            first.rest[first.fin_index] = f"nfin={sum(device.fins for device in group)}"
        merged.append(first)
    return merged


def merge_nets(devices, ports, pinned):
    """Fold every group of equivalent local nets into its first net.

    Local nets whose devices are identical apart from that net (the band
    banks of osc_stage) become one, with nfin and capacitance multiplied and
    resistance divided.
    """
    touching = defaultdict(list)
    for device in devices:
        for net in set(device.nets):
            touching[net].append(device)
    groups = defaultdict(list)
    for net, attached in touching.items():
        if net in ports or net in GLOBAL_NETS or net in pinned:
            continue
        signature = tuple(sorted(device.form(net, fins=True) for device in attached))
        groups[signature].append(net)

    drop, scale = set(), {}
    for nets in groups.values():
        if len(nets) < 2:
            continue
        if any(device.kind == "N" and device.nets.count(nets[0]) > 1 for device in touching[nets[0]]):
            continue
        if any(id(device) in drop or id(device) in scale for net in nets for device in touching[net]):
            continue
        for device in touching[nets[0]]:
            scale[id(device)] = len(nets)
        for net in nets[1:]:
            drop.update(id(device) for device in touching[net])
    return [device.scaled(scale.get(id(device), 1)) for device in devices if id(device) not in drop]


def merge_subckt(body, ports):
    """Merged body lines of one subcircuit and its device counts."""
    devices, others, pinned = [], [], set()
    for line in body:
        words = TOKEN.findall(line.split("$ ")[0].split(";")[0]) if not line.lstrip().startswith("*") else []
        if words and words[0][0].upper() in "NCR" and not words[0].startswith("."):
            devices.append(Device(words))
        else:
            others.append(line)
            if words and not words[0].startswith("."):
                pinned.update(word.lower() for word in words[1:] if "=" not in word)
    before = sum(1 for device in devices if device.kind == "N")

    while True:
        count = len(devices)
        devices = merge_parallel(devices)
        devices = merge_nets(devices, ports, pinned)
        if len(devices) == count:
            break
    after = sum(1 for device in devices if device.kind == "N")
    return others + [device.line() for device in devices], before, after


def merge(text):
    """Merged netlist text, and transistor counts before and after."""
    out, body, header = [], None, None
    before = after = 0
    for line in logical_lines(text.splitlines()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if body is not None:
                raise MergeError(f".subckt {words[1]} inside another")
            header, body = line, []
            ports = {word.lower() for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            if body is None:
                raise MergeError(".ends with no .subckt")
            lines, old, new = merge_subckt(body, ports)
            out += [header, *lines, line]
            before, after, body = before + old, after + new, None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise MergeError("a subcircuit has no .ends")
    return "\n".join(out) + "\n", before, after


def merged_netlist(text, folder):
    """Merge netlist text and keep the result in the run folder.

    A merged unit has no mismatch of its own, so a mismatch bench must run
    the netlist as drawn.
    """
    merged, before, after = merge(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.merged.spice").write_text(
        f"* merged by benches/merge.py: {before} transistors into {after}\n" + merged)
    return merged


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge.py NETLIST MERGED")
        return 2
    merged, before, after = merge(Path(arguments[0]).read_text())
    Path(arguments[1]).write_text(merged)
    print(f"merge: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
