# ----------------------------------------------------------------------------
# noise.py   Phase noise and jitter estimate by source
# ----------------------------------------------------------------------------
import numpy as np

from model.linear import integrate_jitter, transfers

SOURCES = ("ring", "pump", "resistor", "reference")


def jitter_budget(params, n, band, code, vctrl):
    """Output phase PSD (rad^2/Hz, one-sided) of each source, and the rms
    jitter (s) of each and of their sum over 10 kHz to 100 MHz."""
    f = np.array(params.noise_freq)
    if len(f) < 10:
        raise ValueError("the parameter set holds no noise spectra")
    h = transfers(f, params.icp(code), params.kvco(band, vctrl), n, params.r, params.c1, params.c2,
                  1 / params.fref)
    reference = np.full_like(f, 2 * 10 ** (params.ref_floor_dbc / 10))
    spectra = {"ring": np.array(params.ring_psd) * abs(h["ring"]) ** 2,
               "pump": np.array(params.pump_psd) * abs(h["pump"]) ** 2,
               "resistor": np.array(params.resistor_psd) * abs(h["resistor"]) ** 2,
               "reference": reference * abs(h["reference"]) ** 2}
    spectra["total"] = sum(spectra[name] for name in SOURCES)
    fout = n * params.fref
    jitter = {name: integrate_jitter(f, psd, fout) for name, psd in spectra.items()}
    return jitter, spectra
