#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finload.py   Per-fin device capacitance on every net
# ----------------------------------------------------------------------------
"""Add the device capacitance that the model cards leave out.

Each transistor terminal gets cfin_sd (drain, source) or cfin_gate (gate)
for each of its fins, to the device's body net, and the gate couples to
the drain and to the source with cfin_gc a fin. The contributions are
summed by net pair into one capacitor each, written at the end of every
subcircuit. The three values are parameters of the wire-load file.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from merge import logical_lines                        # noqa: E402

MARK = "* per-fin device load, written by tools/finload.py"
FIN = re.compile(r"(?i)\bnfin=(\d+)\b")
TERMS = ("cfin_sd", "cfin_gate", "cfin_gc")


class FinLoadError(Exception):
    pass


# ---------------------------------------------------------------- parse ---

def transistor(line):
    """(drain, gate, source, body, fins) of an N line, or None."""
    words = line.split("$ ")[0].split(";")[0].split()
    if not words or words[0][0].upper() != "N":
        return None
    if len(words) < 6:
        raise FinLoadError(f"{words[0]}: too few fields")
    found = FIN.findall(" ".join(words[5:]))
    if len(found) != 1:
        raise FinLoadError(f"{words[0]}: nfin is not one whole number")
    drain, gate, source, body = (net.lower() for net in words[1:5])
    return drain, gate, source, body, int(found[0])


# ----------------------------------------------------------------- load ---

def loads(devices):
    """{(net, other): {term: fins}} with each pair sorted and self pairs dropped."""
    table = defaultdict(lambda: defaultdict(int))

    def add(one, other, term, fins):
        if one != other:
            table[tuple(sorted((one, other)))][term] += fins

    for drain, gate, source, body, fins in devices:
        add(drain, body, "cfin_sd", fins)
        add(source, body, "cfin_sd", fins)
        add(gate, body, "cfin_gate", fins)
        add(gate, drain, "cfin_gc", fins)
        add(gate, source, "cfin_gc", fins)
    return table


def capacitor_lines(devices):
    lines = []
    for index, (pair, terms) in enumerate(sorted(loads(devices).items()), 1):
        value = "+".join(f"{terms[term]}*{term}" for term in TERMS if terms.get(term))
        lines.append(f"CFIN{index} {pair[0]} {pair[1]} {{{value}}}")
    return lines


def add_loads(text):
    """The netlist text with a per-fin load block closing every subcircuit."""
    if MARK in text:
        raise FinLoadError("the netlist already carries the per-fin load")
    out, devices, inside = [], None, False
    for line in logical_lines(text.splitlines()):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            if inside:
                raise FinLoadError(f"{line.split()[1]}: .subckt inside another")
            inside, devices = True, []
        elif keyword == ".ends":
            if not inside:
                raise FinLoadError(".ends with no .subckt")
            if devices:
                out += [MARK, *capacitor_lines(devices)]
            inside = False
        elif inside:
            if re.match(r"(?i)CFIN\d", line.strip()):
                raise FinLoadError(f"{line.split()[0]}: name taken by the per-fin load")
            found = transistor(line)
            if found:
                devices.append(found)
        out.append(line)
    if inside:
        raise FinLoadError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def drop_loads(text):
    """The netlist text without its per-fin load blocks, as drawn."""
    out, block = [], False
    for line in text.splitlines():
        if line.strip() == MARK:
            block = True
            continue
        if block and line.split() and line.split()[0].lower() == ".ends":
            block = False
        if block:
            if not re.match(r"(?i)CFIN\d+\s", line.strip() + " "):
                raise FinLoadError(f"'{line.strip()}' inside the per-fin load block")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: finload.py NETLIST OUT (OUT may be NETLIST)")
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text = add_loads(source.read_text())
    except (OSError, FinLoadError) as error:
        print(f"finload: {source}: {error}")
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
