#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_rules.py   House rules for leaf and level netlists
# ----------------------------------------------------------------------------
"""Check every subcircuit in the given SPICE files.

Rules: transistors are BSIM-CMG instances named N..., every resistor value
carries rscale, every capacitor carries cscale or is a {cwire} wire load or
a per-fin device load, every local net has its wire load, a subcircuit with
transistors carries its per-fin load, and no subcircuit instance has m=.
"""

import re
import sys
from pathlib import Path

GLOBAL_NETS = {"0", "gnd"}
MODELS = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$")
FIN_LOAD = re.compile(r"^\{\d+\*cfin_(sd|gate|gc)(\+\d+\*cfin_(sd|gate|gc))*\}$")


class RuleError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments, keeping line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RuleError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuits(text, name):
    """Yield (subckt name, ports, body lines) for every .subckt in a file."""
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise RuleError(f"{name}:{number}: .subckt inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise RuleError(f"{name}:{number}: .ends with no .subckt")
            yield current
            current = None
        elif current:
            current[2].append((number, line))
    if current:
        raise RuleError(f"{name}: subcircuit {current[0]} has no .ends")


def element_nets(line):
    """Nets of one element line, by its SPICE letter."""
    words = line.split()
    letter = words[0][0].upper()
    if letter == "N":
        return words[1:5]
    if letter in "RCLVIEGFH":
        return words[1:3] if letter in "RCLVI" else words[1:5] if letter in "EG" else words[1:3]
    if letter == "X":
        nets = [word for word in words[1:] if "=" not in word]
        return nets[:-1]
    if letter == "A":
        return re.findall(r"[\w\[\]./#]+", re.sub(r"^\S+", "", line.rsplit(None, 1)[0]))
    if letter == "B":
        return words[1:3]
    if letter == "D":
        return words[1:3]
    raise RuleError(f"element {words[0]} of an unknown kind")


def check_subckt(file, name, ports, body):
    faults = []
    nets, loaded = set(), set()
    transistors = fin_loads = 0
    for number, line in body:
        words = line.split()
        where = f"{file}:{number} ({name})"
        if words[0].startswith("."):
            if words[0].lower() not in (".param", ".include", ".model"):
                faults.append(f"{where}: {words[0]} inside a subcircuit")
            continue
        letter = words[0][0].upper()
        try:
            element = element_nets(line)
        except RuleError as error:
            faults.append(f"{where}: {error}")
            continue
        nets.update(element)
        if letter == "M":
            faults.append(f"{where}: transistor {words[0]} must start with N for the BSIM-CMG model")
        elif letter == "N":
            transistors += 1
            if len(words) < 6 or not MODELS.match(words[5]):
                faults.append(f"{where}: {words[0]} has no ASAP7 model")
            if not re.search(r"\bnfin=", line):
                faults.append(f"{where}: {words[0]} has no nfin")
        elif letter == "R":
            if "rscale" not in " ".join(words[3:]):
                faults.append(f"{where}: resistor {words[0]} does not carry rscale")
        elif letter == "C":
            value = " ".join(words[3:])
            if value == "{cwire}":
                loaded.update(net for net in words[1:3] if net not in GLOBAL_NETS)
            elif FIN_LOAD.match(value):
                fin_loads += 1
            elif "cscale" not in value:
                faults.append(f"{where}: capacitor {words[0]} does not carry cscale")
        elif letter == "X":
            if re.search(r"(?i)\bm\s*=", line):
                faults.append(f"{where}: instance {words[0]} has m=, which ngspice can drop")
    if transistors and not fin_loads:
        faults.append(f"{file} ({name}): transistors but no per-fin load from tools/finload.py")
    local = nets - set(ports) - GLOBAL_NETS
    for net in sorted(local - loaded):
        faults.append(f"{file} ({name}): local net {net} has no {{cwire}} load")
    return faults


def main(paths):
    if not paths:
        print("netlist_rules: no files given")
        return 2
    faults, count = [], 0
    for path in paths:
        file = Path(path)
        if not file.is_file():
            faults.append(f"{path}: missing")
            continue
        try:
            found = list(subcircuits(file.read_text(), path))
        except RuleError as error:
            faults.append(str(error))
            continue
        if not found:
            faults.append(f"{path}: no subcircuit")
        for name, ports, body in found:
            count += 1
            faults.extend(check_subckt(path, name, ports, body))
    for fault in faults:
        print(fault)
    print(f"netlist_rules: {count} subcircuits, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
