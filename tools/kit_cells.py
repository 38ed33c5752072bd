#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_cells.py   Runnable ASAP7 standard cells for ngspice
# ----------------------------------------------------------------------------
"""Extracted and schematic ASAP7 cells as ngspice stages, with their caps.

Reads the kit's extracted netlists and CDL under $PDK_ROOT/asap7/netlist and
writes runnable text into a build folder. No kit text is kept in the tree.

    python3 tools/kit_cells.py --out build/finload INVx1 INVx4 NAND2xp5
    python3 tools/kit_cells.py --sums INVx1 INVx2 INVx4 INVx8
    python3 tools/kit_cells.py --liberty tt INVx1 INVx2 INVx4 INVx8
"""

import argparse
import gzip
import os
import re
import sys
from pathlib import Path

# The bench driver is also named finload, so this folder goes first.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from finload import FinLoadError, add_loads  # noqa: E402

SUFFIX = "_ASAP7_75t_{flavour}"
RAILS = ("VDD", "VSS")
MODEL_CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
LIBERTY = ("INVBUF", "SIMPLE")
VT_NAMES = {"R": "RVT", "L": "LVT", "SL": "SLVT"}


class KitError(Exception):
    pass


# ------------------------------------------------------------- reading ---

def netlist_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / "asap7" / "netlist"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def value_ff(word):
    """A capacitance such as 0.0123f, 4.5a or 1e-17, in fF."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fa]?)", word)
    if not match:
        raise KitError(f"unreadable capacitance {word!r}")
    scale = {"f": 1.0, "a": 1e-3, "": 1e15}[match.group(2)]
    return float(match.group(1)) * scale


def join_lines(text):
    """Logical lines, with comments, ' $' annotations and blank lines gone."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("*"):
            continue
        line = raw.split(" $")[0].rstrip()
        if line.startswith("+"):
            rest = line[1:].strip()
            if rest:
                if not lines:
                    raise KitError("continuation line with nothing to continue")
                lines[-1] += " " + rest
            continue
        if line.strip():
            lines.append(line.strip())
    return lines


def extracted_block(text, cell):
    """The lines of one cell's extracted netlist, with its PM subcircuits."""
    marker = f"* Design:\t{cell}\n"
    start = text.find(marker)
    if start < 0:
        raise KitError(f"no extracted netlist for {cell}")
    end = text.find("* Design:", start + len(marker))
    lines = join_lines(text[start:end if end > 0 else len(text)])
    depth, tops = 0, 0
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
            tops += line.split()[1] == cell
        elif word == ".ends":
            depth -= 1
        if depth not in (0, 1):
            raise KitError(f"{cell}: unbalanced .subckt and .ends")
    if depth or tops != 1:
        raise KitError(f"{cell}: garbled extracted netlist")
    return lines


def cdl_cell(text, cell):
    """(pins, devices) of one cell in the CDL, each device a dict."""
    match = re.search(rf"^\.SUBCKT {re.escape(cell)} (.*?)\n(.*?)^\.ENDS",
                      text, re.S | re.M | re.I)
    if not match:
        raise KitError(f"no CDL subcircuit for {cell}")
    devices = []
    for line in join_lines(match.group(2)):
        devices.append(device(line, cell))
    if not devices:
        raise KitError(f"{cell}: CDL subcircuit without devices")
    return match.group(1).split(), devices


def device(line, cell):
    words = line.split()
    if not words[0][0] in "Mm" or len(words) < 6:
        raise KitError(f"{cell}: not a device line: {line}")
    fins = re.search(r"\bnfin=(\d+)", line, re.I)
    if not fins:
        raise KitError(f"{cell}: device without nfin: {line}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3],
            "b": words[4], "model": words[5], "nfin": int(fins.group(1))}


# ---------------------------------------------------------- conversion ---

def runnable(lines):
    """Extracted lines for ngspice: devices named N... for OSDI, no W=."""
    out = []
    for line in lines:
        if line[0] in "Mm":
            words = [word for word in line.split() if not word.upper().startswith("W=")]
            words[0] = "N" + words[0]
            line = " ".join(words)
        out.append(line)
    return out


def schematic(name, pins, devices):
    """The CDL cell for OSDI as subcircuit name, with no added load."""
    lines = [f".subckt {name} {' '.join(pins)}"]
    for dev in devices:
        lines.append(f"N{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} "
                     f"{dev['model']} l=20n nfin={dev['nfin']}")
    return lines + [".ends"]


def loaded(name, pins, devices):
    """The same cell with the per-fin load of tools/finload.py."""
    text = "\n".join(schematic(name, pins, devices)) + "\n"
    try:
        return add_loads(text).splitlines()
    except FinLoadError as error:
        raise KitError(f"{name}: {error}") from None


def port_map(pins):
    """The stage's own nets for each cell pin: A in, Y out, other inputs high."""
    nets = [{"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}.get(pin.upper(), "vdd")
            for pin in pins]
    if nets.count("a") != 1 or nets.count("y") != 1:
        raise KitError(f"pins {' '.join(pins)} lack A or Y")
    return nets


def stage(name, cell, pins):
    return [f".subckt {name} a y vdd vss", f"X1 {' '.join(port_map(pins))} {cell}", ".ends", ""]


def stage_file(cell, short, extracted_text, cdl_text):
    """Text of one cell's stages: stage_ext (kit extraction), stage_sch (bare
    CDL) and stage_fin (CDL with the per-fin load)."""
    lines = extracted_block(extracted_text, cell)
    top = next(line for line in lines
               if line.lower().startswith(".subckt") and line.split()[1] == cell)
    ext_pins = top.split()[2:]
    pins, devices = cdl_cell(cdl_text, cell)
    if sorted(pin.upper() for pin in pins) != sorted(pin.upper() for pin in ext_pins):
        raise KitError(f"{cell}: CDL pins {' '.join(pins)} differ from extracted {' '.join(ext_pins)}")
    text = [f"* {short}: extracted and schematic stages, written by kit_cells.py", ""]
    text += runnable(lines) + [""]
    text += schematic(f"{cell}_sch", pins, devices) + [""]
    text += loaded(f"{cell}_fin", pins, devices) + [""]
    text += stage("stage_ext", cell, ext_pins)
    text += stage("stage_sch", f"{cell}_sch", pins)
    text += stage("stage_fin", f"{cell}_fin", pins)
    return "\n".join(text)


# ----------------------------------------------------------- cap sums ---

def cap_sums(lines, cell):
    """Caps of an extracted cell by net: {net: fF to ground}, {(a, b): fF}."""
    owner, ports, ground, coupling = {}, {}, {}, {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].startswith("PM_"):
            current = words[1].split("%")[1]
            ports[words[1]] = words[2:]
            ground[current] = 0.0
        elif head == ".ends":
            current = None
        elif current and head.startswith("c"):
            if "vss" in (words[1].lower(), words[2].lower()):
                ground[current] += value_ff(words[3])
        elif head.startswith("x_pm_"):
            net = words[-1].split("%")[1]
            for node in words[2:-1]:
                owner[node] = net
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("cc_"):
            try:
                key = tuple(sorted((owner[words[1]], owner[words[2]])))
            except KeyError as error:
                raise KitError(f"{cell}: coupling to unknown node {error}") from None
            coupling[key] = coupling.get(key, 0.0) + value_ff(words[3])
    for node in RAILS:
        owner[node] = node
    return ground, coupling, owner


def terminal_fins(lines, owner):
    """Fins on each net: {net: [drain or source fins, gate fins]}."""
    fins = {}
    for line in lines:
        if line[0] in "Mm":
            dev = device(line, "extracted")
            for key, slot in (("d", 0), ("s", 0), ("g", 1)):
                net = owner.get(dev[key], dev[key])
                fins.setdefault(net, [0, 0])[slot] += dev["nfin"]
    return fins


# ------------------------------------------------------------- liberty ---

def liberty_folder():
    """The kit's NLDM Liberty, which this machine holds in the ORFS asap7
    platform only, not under PDK_ROOT."""
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise KitError("FLOW_HOME is not set, and the asap7 Liberty is read from its platform")
    folder = Path(root) / "platforms" / "asap7" / "lib" / "NLDM"
    if not folder.is_dir():
        raise KitError(f"no asap7 Liberty folder at {folder}")
    return folder


def liberty_files(corner, flavour):
    paths = []
    for group in LIBERTY:
        found = sorted(liberty_folder().glob(
            f"asap7sc7p5t_{group}_{VT_NAMES[flavour]}_{corner.upper()}_nldm_*.lib.gz"))
        if len(found) != 1:
            raise KitError(f"{len(found)} {group} Liberty files for {flavour} {corner}, one expected")
        paths += found
    return paths


def liberty_caps(paths, cells):
    """{cell: {pin: (capacitance, lowest, highest)}} in fF for the input pins
    of the cells, the last two from the rise and fall ranges."""
    caps = {}
    for path in paths:
        try:
            with gzip.open(path, "rt") as stream:
                text = stream.read()
        except OSError as error:
            raise KitError(f"cannot read {path}: {error}") from None
        for cell in cells:
            start = text.find(f"cell ({cell})")
            if start < 0 or cell in caps:
                continue
            end = text.find("\n  cell (", start + 1)
            body = text[start:end if end > 0 else len(text)]
            caps[cell] = pin_caps(body, cell)
    missing = [cell for cell in cells if cell not in caps]
    if missing:
        raise KitError(f"no Liberty cell {', '.join(missing)} in {', '.join(path.name for path in paths)}")
    return caps


def pin_caps(body, cell):
    found = {}
    for match in re.finditer(r"\n\s*pin \((\w+)\)\s*\{", body):
        chunk = body[match.end():]
        chunk = chunk[:chunk.find("timing ()") if "timing ()" in chunk else len(chunk)]
        chunk = re.split(r"\n\s*pin \(", chunk)[0]
        if not re.search(r"direction : input;", chunk):
            continue
        value = re.search(r"\n\s*capacitance : ([0-9.]+);", chunk)
        ranges = re.findall(r"_capacitance_range \(([0-9.]+), ([0-9.]+)\);", chunk)
        if not value or len(ranges) != 2:
            raise KitError(f"{cell}: pin {match.group(1)} lacks its capacitance or ranges")
        bounds = [float(number) for pair in ranges for number in pair]
        found[match.group(1)] = (float(value.group(1)), min(bounds), max(bounds))
    if not found:
        raise KitError(f"{cell}: no input pin capacitance")
    return found


# ---------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="cell names without the library suffix")
    parser.add_argument("--flavour", default="R", choices=sorted(VT_NAMES))
    parser.add_argument("--out", type=Path, help="folder for the runnable cells")
    parser.add_argument("--sums", action="store_true", help="print the extracted caps by net")
    parser.add_argument("--liberty", choices=sorted(MODEL_CARDS), help="print Liberty pin caps")
    args = parser.parse_args(argv)
    suffix = SUFFIX.format(flavour=args.flavour)

    try:
        folder = netlist_folder()
        if args.liberty:
            names = [cell + suffix for cell in args.cells]
            for cell, pins in liberty_caps(liberty_files(args.liberty, args.flavour), names).items():
                print(cell.replace(suffix, ""), " ".join(
                    f"{pin}={value:.4f} ({low:.4f} to {high:.4f})" for pin, (value, low, high) in pins.items()))
            return 0
        extracted_text = read_text(folder / f"asap7sc7p5t_28_{args.flavour}.sp")
        if args.sums:
            for short in args.cells:
                lines = extracted_block(extracted_text, short + suffix)
                ground, coupling, owner = cap_sums(lines, short)
                fins = terminal_fins(lines, owner)
                print(short, "fins", fins, "ground",
                      {net: round(value, 5) for net, value in ground.items()},
                      "coupling", {"-".join(key): round(value, 5) for key, value in coupling.items()})
            return 0
        if not args.out:
            parser.error("give --out, --sums or --liberty")
        cdl_text = read_text(folder / f"asap7sc7p5t_28_{args.flavour}.cdl")
        args.out.mkdir(parents=True, exist_ok=True)
        for short in args.cells:
            (args.out / f"{short}.sp").write_text(stage_file(short + suffix, short, extracted_text, cdl_text))
        root = folder.parent
        for corner, card in MODEL_CARDS.items():
            (args.out / f"models_{corner}.sp").write_text(f".include {root / 'models' / 'ngspice' / card}\n")
        (args.out / ".spiceinit").write_text(
            f"osdi {root / 'models' / 'osdi' / 'bsimcmg.osdi'}\nset num_threads=1\n")
    except KitError as error:
        print(f"kit_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
