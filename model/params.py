# ----------------------------------------------------------------------------
# params.py   Block figures that the loop model runs on
# ----------------------------------------------------------------------------
import dataclasses
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 64
CODES = 32


@dataclass
class Params:
    corner:        str
    vdd:           float
    fref:          float = 250e6

    # ring, frequency (Hz) at each band and control voltage
    volts:         list = field(default_factory=list)
    frequencies:   list = field(default_factory=list)
    measured:      list = field(default_factory=list)

    # pump, current (A) at each trim code
    icp_up:        list = field(default_factory=list)
    icp_dn:        list = field(default_factory=list)
    leak:          float = 0.0         # A into vctrl, pump off
    turn_on:       float = 0.0         # s, linear ramp of the pump current
    pfd_reset:     float = 44e-12      # s, reset pulse with ref and fb aligned

    # filter and calibration reference
    r:             float = 7.0e3
    c1:            float = 10e-12
    c2:            float = 0.5e-12
    vmid:          float = 0.35
    vlo:           float = 0.30
    vhi:           float = 0.40
    cal_resistance: float = 10e3       # Ohm, calref output plus the calibration gate

    # divider and jitter
    divider_delay: float = 85e-12
    ring_jitter:   float = 0.0         # s rms, white period jitter of one ring cycle
    ref_jitter:    float = 0.0         # s rms, white jitter of each reference edge

    # noise at each offset frequency, one-sided
    noise_freq:    list = field(default_factory=list)
    ring_psd:      list = field(default_factory=list)   # rad^2/Hz, free-running ring
    pump_psd:      list = field(default_factory=list)   # A^2/Hz, time-averaged pump output
    resistor_psd:  list = field(default_factory=list)   # V^2/Hz, in series with R
    ref_floor_dbc: float = -150.0

    source:        dict = field(default_factory=dict)

    def __post_init__(self):
        self._volts = np.asarray(self.volts, dtype=float)
        self._table = np.asarray(self.frequencies, dtype=float)

    # ------------------------------------------------------------ access ---

    def frequency(self, band, vctrl):
        """Ring frequency and its slope dF/dV at one band and voltage."""
        volts, row = self._volts, self._table[band]
        k = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
        slope = (row[k + 1] - row[k]) / (volts[k + 1] - volts[k])
        value = row[k] + slope * (vctrl - volts[k])

        # Below the measured range the straight extension is kept above a
        # floor, because the ring never stops while its unstarved branch runs.
        floor = 0.25 * row[0]
        if value < floor:
            return floor, 0.0
        return value, slope

    def kvco(self, band, vctrl, span=0.02):
        """Local gain over span, centred on vctrl."""
        high, _ = self.frequency(band, vctrl + span / 2)
        low, _ = self.frequency(band, vctrl - span / 2)
        return (high - low) / span

    def lock_voltage(self, band, target):
        """vctrl at which the band runs at target, by bisection on the table."""
        low, high = float(self._volts[0]) - 0.2, float(self._volts[-1]) + 0.2
        if not self.frequency(band, low)[0] <= target <= self.frequency(band, high)[0]:
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle)[0] < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def icp(self, code):
        return (self.icp_up[code] + self.icp_dn[code]) / 2

    # ------------------------------------------------------------- files ---

    def check(self):
        problems = []
        if len(self.frequencies) != BANDS:
            problems.append(f"{len(self.frequencies)} bands in the table, expected {BANDS}")
        if any(len(row) != len(self.volts) for row in self.frequencies):
            problems.append("a band row does not match the voltage grid")
        if len(self.volts) < 2 or np.any(np.diff(self.volts) <= 0):
            problems.append("the voltage grid must rise")
        if len(self.icp_up) != CODES or len(self.icp_dn) != CODES:
            problems.append(f"pump currents need {CODES} codes")
        for name in ("vdd", "fref", "r", "c1", "c2", "cal_resistance"):
            if not getattr(self, name) > 0:
                problems.append(f"{name} must be positive")
        spectra = [self.ring_psd, self.pump_psd, self.resistor_psd]
        if any(len(item) != len(self.noise_freq) for item in spectra):
            problems.append("every noise spectrum must match noise_freq")
        if not self.vlo < self.vmid < self.vhi:
            problems.append("calref taps must satisfy vlo < vmid < vhi")
        if problems:
            raise ValueError("bad parameter set: " + "; ".join(problems))
        return self

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("note", None)
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        return cls(**data).check()

    def save(self, path, note=""):
        data = {"note": note} if note else {}
        data |= {item.name: getattr(self, item.name) for item in dataclasses.fields(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

