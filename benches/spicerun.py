# ----------------------------------------------------------------------------
# spicerun.py   Run one ngspice deck and vet its log
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "circuits" / "wires.spice"

FAULTS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"singular matrix|no such (vector|command)|unable to open|undefined parameter|"
    r"unknown subckt|could not find a valid modelname|is not a valid .* line|"
    r"too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(Exception):
    pass


# ---------------------------------------------------------------- kit ---

OSDI_FILE   = Path("asap7", "models", "osdi", "bsimcmg.osdi")
MODEL_FILES = [Path("asap7", "models", "ngspice", f"7nm_{corner}.pm") for corner in ("TT", "SS", "FF")]


def kit_root():
    """The PDK folder, from PDK_ROOT only, once it is shown to hold the asap7 files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds asap7")
    missing = [str(name) for name in (OSDI_FILE, *MODEL_FILES) if not (Path(root) / name).is_file()]
    if missing:
        raise SpiceError(f"PDK_ROOT={root} lacks the asap7 model files {', '.join(missing)}")
    return Path(root)


def osdi_path():
    return kit_root() / OSDI_FILE


def model_card(corner):
    """ngspice model file of a corner (TT, SS or FF)."""
    path = kit_root() / "asap7" / "models" / "ngspice" / f"7nm_{corner}.pm"
    if not path.is_file():
        raise SpiceError(f"no model file at {path}")
    return path


# The sign-off corners, for runs outside sign-off: model card, vdd, the
# corner's own temperature and the passive scale.
CORNERS = {"tt": ("TT", 0.70, 25, 1.0), "ss": ("SS", 0.665, 125, 1.2), "ff": ("FF", 0.735, -40, 0.8)}


def standalone_inputs(corner, folder, cells, temp=None):
    """Header, netlist of cells from build/netlist and vdd for a run outside
    sign-off, both written into folder as signoff would give them."""
    models, vdd, own_temp, scale = CORNERS[corner]
    temp = own_temp if temp is None else temp
    header = "\n".join([f".include {model_card(models)}", f".temp {temp}",
                        f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}",
                        f".include {WIRES}"])
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    absent = [str(path) for path in paths if not path.is_file()]
    if absent:
        raise SpiceError(f"run make first, missing {', '.join(absent)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join(path.read_text() for path in paths)
    (folder / "header.spice").write_text(header + "\n")
    (folder / "cells.spice").write_text(netlist + "\n")
    return header, netlist, vdd


def spiceinit(folder, ascii_raw=False):
    """Make the folder a place where ngspice loads BSIM-CMG on one thread.

    Under sign-off the run already has its own init folder, which this
    leaves alone.
    """
    if "SPICE_USERINIT_DIR" in os.environ:
        if ascii_raw:
            raise SpiceError("an ASCII rawfile needs a run outside sign-off")
        return
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n"
                                       + ("set filetype=ascii\n" if ascii_raw else ""))


# ---------------------------------------------------------------- run ---
# Each run adds a line "deck cpu_seconds time_points" to cpu.txt in its
# folder, so that a bench's CPU time can be summed by deck afterwards.

CPU_FILE = "cpu.txt"


def batch(command, folder, name):
    """Run a command in folder. Returns stdout, stderr, exit code and CPU seconds.

    The child is reaped with wait4, so its CPU time is its own even while
    other threads of the bench run other children.
    """
    out, err = Path(folder) / f".{name}.out", Path(folder) / f".{name}.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        child = subprocess.Popen(command, cwd=folder, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    texts = out.read_text(errors="replace"), err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    return *texts, child.returncode, usage.ru_utime + usage.ru_stime



def run(deck, folder, name, analyses=None, raw=None, marks=(), may_fail=()):
    """Run a deck in batch mode. Returns the log text, or raises on any fault.

    ASAP7 runs can abort and still exit 0, so the log must show the end of
    every analysis that the deck asks for, and every echo in marks. A failed
    measure named in may_fail is no fault, and the caller must check it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, ascii_raw=bool(raw))
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    stream = ["-r", raw] if raw else []
    stdout, stderr, code, seconds = batch(["ngspice", "-b", *stream, path.name], folder, name)
    text = stdout + stderr
    log.write_text(text)
    with open(folder / CPU_FILE, "a") as record:
        record.write(f"{name} {seconds:.2f} {step_count(text)}\n")
    if code != 0:
        raise SpiceError(f"{name}: ngspice exit {code}, {first_error(stderr, stdout)}, see {log}")
    fault = log_fault(stdout, may_fail) or log_fault(stderr, may_fail)
    if fault:
        raise SpiceError(f"{name}: {fault}, see {log}")
    expected = analyses if analyses is not None else len(re.findall(r"(?im)^\s*\.(tran|op|dc|ac)\b", deck))
    finished = text.count("No. of Data Rows")
    if finished < max(expected, 1):
        raise SpiceError(f"{name}: {finished} of {max(expected, 1)} analyses finished, "
                         f"{first_error(stderr, stdout)}, see {log}")
    for mark in marks:
        if not re.search(rf"(?m)^{re.escape(mark)}\s*$", text):
            raise SpiceError(f"{name}: the log lacks '{mark}', see {log}")
    return text


ERROR_LINE = re.compile(r"(?im)^[ \t]*error\b.*$")


def first_error(*texts):
    """The first error line of ngspice's output, with the lines indented below it.

    ngspice names a bad line on the lines after "Error on line N", so those
    are joined on. The texts are searched in order (stderr first).
    """
    for text in texts:
        found = ERROR_LINE.search(text)
        if not found:
            continue
        parts = [found[0].strip()]
        for line in text[found.end() + 1:].splitlines()[:3]:
            if not line[:1].isspace() or not line.strip():
                break
            parts.append(line.strip())
        return "first error: " + " ".join(parts)
    fault = next((log_fault(text) for text in texts if log_fault(text)), None)
    return f"first fault: {fault}" if fault else "no error line in the log"


def log_fault(text, may_fail=()):
    """The first fault line of an ngspice log, or None.

    A singular matrix met while gmin or source stepping looks for the
    operating point is no fault once a stepping method completes, because
    the analysis then starts from a converged point. Nor is the failure of
    a measure named in may_fail.
    """
    recovered = re.compile(r"(?im)^\s*Note: (dynamic gmin|true gmin|source) stepping completed")
    expected = {name.lower() for name in may_fail}
    for fault in FAULTS.finditer(text):
        line = text[text.rfind("\n", 0, fault.start()) + 1:text.find("\n", fault.end())].strip()
        measure = re.match(r"(?i)error:?\s+measure\s+(\w+)", line)
        if measure and measure[1].lower() in expected:
            continue
        if "singular matrix" in line.lower() and line.lower().startswith("warning"):
            after = text[fault.end():]
            stop = re.search(r"(?im)^\s*(No\. of Data Rows|Note: Starting dynamic gmin)", after)
            if recovered.search(after[:stop.start()] if stop else after):
                continue
        return line
    return None


def measures(text, names):
    """Values of named .meas results; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise SpiceError(f"measure {name} failed or is missing")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise SpiceError(f"measure {name} gave {found[1]!r}") from None
    return values


def step_count(text):
    """Accepted time points of the transients in a log, from ngspice's statistics."""
    found = re.findall(r"(?im)^\s*Transient time ?points\s*=?\s*(\d+)", text)
    return sum(int(count) for count in found)
