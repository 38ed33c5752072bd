# ----------------------------------------------------------------------------
# cosim.py   pll_ctrl co-simulated in ngspice through d_cosim
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
WRAPPER = Path(__file__).resolve().with_name("pll_ctrl_cosim.sv")
RTL     = [ROOT / "rtl" / f"{name}.sv" for name in
           ("pll_ctrl", "regs", "sequencer", "band_search", "pump_trim", "freq_counter", "lock_detect")]

# ------------------------------------------------------------ timing ---
# adc_bridge places its output on the next time point after a crossing, so
# the logic sees ref and fb up to one time step late. Only the write of
# pfd_en depends on that, and ENABLE_DELAY leaves it margin.

SENSE_DELAY  = 1e-12      # adc_bridge, ref and fb into the logic
LOGIC_DELAY  = 10e-12     # d_cosim output delay, short so the preset follows reset at once
ENABLE_DELAY = 100e-12    # pfd_en in the wrapper, clock to output and route to the PFD
DRIVE_EDGE   = 20e-12     # dac_bridge rise and fall, as the bench's sources

# ENABLE_DELAY must exceed the inbuf delay (20 to 25 ps) with margin, so
# that the reference pulse that writes pfd_en has reached the PFD before
# pfd_en rises, and the PFD cannot take that pulse.

# d_in and d_out bit order of the wrapper: most significant bit first
INPUTS  = ["ref", "fb"]
OUTPUTS = ["pfd_en", *(f"trim{k}" for k in reversed(range(5))), *(f"band{k}" for k in reversed(range(6)))]

LOG_FAULTS = re.compile(
    r"d_cosim failed|cannot open shared library|icarus shim failed|"
    r"mismatched xspice/co-simulator|no entry function|event is in the past|"
    r"impossible delay|time reversal|time is behind vtime|requested output in the past|"
    r"event queue overflow",
    re.IGNORECASE,
)


class CosimError(Exception):
    pass


# ----------------------------------------------------------- library ---

def library(ngspice=None):
    """ivlng.so, ivlng.vpi and libvvp.so of the installed ngspice.

    ngspice keeps its code models and the Icarus shim in lib/ngspice beside
    the bin folder that holds the executable.
    """
    executable = ngspice or shutil.which("ngspice")
    if not executable:
        raise CosimError("ngspice is not on the PATH")
    folder = Path(executable).resolve().parent.parent / "lib" / "ngspice"
    files = tuple(folder / name for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"))
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CosimError(f"the Icarus shim of ngspice is missing: {', '.join(missing)}")
    return files


# ------------------------------------------------------------- build ---

def build(folder, band, trim, sources=None):
    """Compile the wrapper with its preset into folder/pll_ctrl.vvp."""
    if not (0 <= band < 64 and 0 <= trim < 32):
        raise CosimError(f"preset out of range: band {band}, trim {trim}")
    compiler = shutil.which("iverilog")
    if not compiler:
        raise CosimError("iverilog is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "pll_ctrl.vvp"
    output.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-s", "pll_ctrl_cosim",
               f"-Ppll_ctrl_cosim.BAND={band}", f"-Ppll_ctrl_cosim.TRIM={trim}",
               f"-Ppll_ctrl_cosim.ENABLE_DELAY={round(ENABLE_DELAY / 1e-12)}",
               "-o", str(output), *(str(path) for path in (sources or [WRAPPER, *RTL]))]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise CosimError(f"iverilog failed (exit {result.returncode}), see {folder / 'iverilog.log'}")
    return output


# -------------------------------------------------------------- deck ---

def deck_lines(vdd, vvp, ref, fb, outputs, shim=None):
    """Bridges and the d_cosim instance.

    ref and fb are the analog nets the logic senses. outputs maps each name
    of OUTPUTS to the analog net its dac_bridge drives.
    """
    ivlng, vpi, vvp_library = shim or library()
    missing = [name for name in OUTPUTS if name not in outputs]
    if missing:
        raise CosimError(f"no net for the logic outputs {', '.join(missing)}")
    digital_in = " ".join(f"{name}_d" for name in INPUTS)
    digital_out = " ".join(f"{name}_d" for name in OUTPUTS)
    analog_out = " ".join(outputs[name] for name in OUTPUTS)
    return "\n".join([
        "* pll_ctrl, co-simulated",
        f"asense [{ref} {fb}] [{digital_in}] sense_bridge",
        f".model sense_bridge adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}",
        f"+ rise_delay={SENSE_DELAY:.3e} fall_delay={SENSE_DELAY:.3e})",
        f"alogic [{digital_in}] [{digital_out}] pll_ctrl_logic",
        f'.model pll_ctrl_logic d_cosim(simulation="{ivlng}"',
        f'+ lib_args=["{vvp_library}" "{vpi}"] sim_args=["{Path(vvp).resolve()}"]',
        f"+ delay={LOGIC_DELAY:.3e})",
        f"adrive [{digital_out}] [{analog_out}] drive_bridge",
        f".model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g}",
        f"+ t_rise={DRIVE_EDGE:.3e} t_fall={DRIVE_EDGE:.3e})",
    ])


def vet(log):
    """Raise on a co-simulation fault in an ngspice log.

    d_cosim reports a missing shim or a port mismatch as a message and
    then runs on with its outputs held low, and ngspice still exits 0.
    """
    found = LOG_FAULTS.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())].strip()
        raise CosimError(f"co-simulation fault: {line}")
