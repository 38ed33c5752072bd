# ----------------------------------------------------------------------------
# spicerun.py   Run one ngspice deck and vet its log
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIRES = ROOT / "circuits" / "wires.spice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

FAULTS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"singular matrix|no such vector|unable to open|undefined parameter|"
    r"could not find a valid modelname|is not a valid .* line|too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(Exception):
    pass


def spiceinit(folder, ascii_raw=False):
    """Make the folder a place where ngspice loads BSIM-CMG on one thread."""
    if "SPICE_USERINIT_DIR" in os.environ:
        if ascii_raw:
            raise SpiceError("an ASCII rawfile needs a run outside sign-off")
        return
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n"
                                       + ("set filetype=ascii\n" if ascii_raw else ""))


def run(deck, folder, name, analyses=None, raw=None):
    """Run a deck in batch mode. Returns the log text, or raises on any fault.

    ASAP7 runs can abort and still exit 0, so the log must show the end of
    every analysis that the deck asks for.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, ascii_raw=bool(raw))
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    stream = ["-r", raw] if raw else []
    done = subprocess.run(["ngspice", "-b", *stream, path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {done.returncode}, see {log}")
    fault = FAULTS.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:text.find("\n", fault.end())]
        raise SpiceError(f"{name}: {line.strip()}, see {log}")
    expected = analyses if analyses is not None else len(re.findall(r"(?im)^\s*\.(tran|op|dc|ac)\b", deck))
    finished = text.count("No. of Data Rows")
    if finished < max(expected, 1):
        raise SpiceError(f"{name}: {finished} of {max(expected, 1)} analyses finished, see {log}")
    return text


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
