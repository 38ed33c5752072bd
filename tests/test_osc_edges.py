# ----------------------------------------------------------------------------
# test_osc_edges.py   Ring frequency from the band deck and the range edges
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc                                            # noqa: E402
from osc import BenchError                            # noqa: E402

VDD = 0.7
VDDR = 0.565
GHZ = 1e9


def write_point(path, frequency, length=None, phase=0.0):
    """wrdata of a ring at frequency about vdd / 2, with a buffer that follows it."""
    length = length or (osc.SKIP_RISES + 8) / frequency
    time = np.arange(0.0, length, 1e-12)
    angle = 2 * math.pi * frequency * time + phase
    ring = VDD / 2 - 0.3 * np.cos(angle)
    out = VDD * np.clip(0.5 - 3 * np.cos(angle), 0, 1)
    columns = [ring, out, np.full_like(time, VDD), np.full_like(time, VDDR), np.full_like(time, -1e-4),
               np.full_like(time, -2e-4)]
    header = " ".join(f"time {name}" for name in osc.POINT_VECTORS)
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows, header=header, comments="")
    return path


def counted_span(frequency):
    """Span of the periods the bench counts, from the first rise after the skipped ones."""
    rises = np.arange(1, osc.SKIP_RISES + 9) / frequency
    counted = rises[osc.SKIP_RISES:]
    return counted[-1] - counted[0], len(counted) - 1


def log_of(*spans):
    """ngspice log text with each point's value before its mark, and the
    failures of the measure after stdout, as ngspice writes them to stderr."""
    lines, errors = [], []
    for index, span in enumerate(spans):
        if span is None:
            errors.append(f"Error: measure  {osc.SPAN_MEASURE}  trig(TRIG) : out of interval")
        else:
            lines.append(f"{osc.SPAN_MEASURE}          =  {span:.6e} targ=  1.0e-09 trig=  1.0e-10")
        lines.append(f"osc_point_done {index}")
    return "\n".join(lines + ["osc_analysis_end"] + errors + [""])


# ------------------------------------------------------------ known answer ---

@pytest.mark.parametrize("frequency", [2.5 * GHZ, 7.2 * GHZ])
def test_known_ring_gives_its_frequency(tmp_path, frequency):
    span, periods = counted_span(frequency)
    point = osc.measure_point(write_point(tmp_path / "osc_band_0.txt", frequency), span)
    assert point["periods"] == periods
    assert point["frequency"] == pytest.approx(frequency, rel=1e-3)
    assert point["ring_power"] == pytest.approx(1e-4 * VDD, rel=1e-6)
    assert point["buffer_power"] == pytest.approx(2e-4 * VDD, rel=1e-6)
    assert point["vddr"] == pytest.approx(VDDR, rel=1e-6)


def test_edge_cut_off_below_vdd_half_is_not_counted(tmp_path):
    # A swing centred 20 mV below vdd / 2 that stops on a rise which has
    # passed its own middle but not vdd / 2: the deck's span at vdd / 2
    # misses that rise, so the count must miss it too.
    frequency = 5 * GHZ
    path = write_point(tmp_path / "osc_band_0.txt", frequency, length=(osc.SKIP_RISES + 8.505) / frequency,
                       phase=-math.pi / 2)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] -= 0.02
    header = " ".join(f"time {name}" for name in osc.POINT_VECTORS)
    np.savetxt(path, data, header=header, comments="")
    at_half = osc.measure.edge_times(data[:, 0], data[:, 1], VDD / 2)[osc.SKIP_RISES:]
    at_middle = osc.measure.edge_times(data[:, 0], data[:, 1], VDD / 2 - 0.02)[osc.SKIP_RISES:]
    assert len(at_middle) == len(at_half) + 1
    point = osc.measure_point(path, at_half[-1] - at_half[0])
    assert point["periods"] == len(at_half) - 1
    assert point["frequency"] == pytest.approx(frequency, rel=1e-3)


def test_span_of_half_the_periods_fails(tmp_path):
    span, _ = counted_span(5 * GHZ)
    with pytest.raises(BenchError, match="against"):
        osc.measure_point(write_point(tmp_path / "osc_band_0.txt", 5 * GHZ), span / 2)


def test_span_one_period_long_fails(tmp_path):
    span, periods = counted_span(5 * GHZ)
    with pytest.raises(BenchError, match="against"):
        osc.measure_point(write_point(tmp_path / "osc_band_0.txt", 5 * GHZ), span * (periods + 1) / periods)


def test_log_gives_each_point_its_span():
    assert osc.point_spans(log_of(1.5e-9, 2.5e-9), 2) == [1.5e-9, 2.5e-9]


# ------------------------------------------------------------- bad input ---

def test_failed_measure_fails_the_point(tmp_path):
    spans = osc.point_spans(log_of(1.5e-9, None), 2)
    assert spans == [1.5e-9, None]
    with pytest.raises(BenchError, match=f"{osc.SPAN_MEASURE} failed"):
        osc.measure_point(write_point(tmp_path / "osc_band_1.txt", 5 * GHZ), spans[1])


def test_span_of_one_rise_is_a_failed_measure():
    assert osc.point_spans(log_of(0.0, 2.5e-9), 2) == [None, 2.5e-9]


@pytest.mark.parametrize("log, message", [
    (log_of(1.5e-9), "expected 0 to 1"),
    (log_of(1.5e-9, None).replace("Error: measure", "Note: measure"), "1 points without a value"),
    (log_of(None, None).replace("Error: measure", "Note: measure", 1), "2 points without a value"),
    (log_of(1.5e-9, 2.5e-9).replace("2.500000e-09", "garbage"), "reads 'garbage'"),
    (log_of(1.5e-9, 2.5e-9).replace(f"{osc.SPAN_MEASURE} ", "other_span "), "without a value"),
    (log_of(1.5e-9, -2.5e-9), "of -2.5e-09 s"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(BenchError, match=message):
        osc.point_spans(log, 2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        osc.measure_point(tmp_path / "osc_band_0.txt", 1e-9)


def test_garbled_data_file_fails(tmp_path):
    path = write_point(tmp_path / "osc_band_0.txt", 5 * GHZ)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="columns"):
        osc.measure_point(path, counted_span(5 * GHZ)[0])


def test_short_run_fails(tmp_path):
    path = write_point(tmp_path / "osc_band_0.txt", 5 * GHZ, length=(osc.SKIP_RISES + 3) / (5 * GHZ))
    with pytest.raises(BenchError, match="ring periods"):
        osc.measure_point(path, 1e-9)


# ---------------------------------------------------------------- include ---

def test_include_holds_each_point_with_its_stop_time():
    settings = osc.band_settings(63, [0.35, 0.2], [8e-9, 1e-8], 2e-12)
    text = osc.band_include(".temp 125", ".subckt osc_stage\n.ends", settings)
    assert ".param band    = 63" in text
    for name, value in [("vctrl_0", "0.35"), ("vctrl_1", "0.2"), ("tstop_0", "8e-09"), ("tstop_1", "1e-08")]:
        assert f".param {name} = {value}" in text
        assert f".csparam {name} = {{{name}}}" in text


@pytest.mark.parametrize("band, volts, tstops", [(64, [0.35], [1e-9]), (0, [], []), (0, [0.35, 0.5], [1e-9])])
def test_bad_settings_fail(band, volts, tstops):
    with pytest.raises(BenchError):
        osc.band_settings(band, volts, tstops, 2e-12)


# ------------------------------------------------------------------ edges ---

def frequency_of(band, volt):
    """A ring with every band and voltage at its own frequency."""
    return (8 + 4 * (volt - 0.35)) * GHZ / (1 + band / 20)


def test_edges_come_from_band_0_high_and_band_63_low(monkeypatch):
    runs = []

    def tuning_curve(header, netlist, band, volts, folder, expected_hz=None, max_step=None, stretch=None):
        runs.append((band, list(volts), list(stretch)))
        return [(volt, frequency_of(band, volt)) for volt in volts]

    monkeypatch.setattr(osc, "tuning_curve", tuning_curve)
    coarse, top, bottom = osc.coarse_pass("", "", Path("unused"), log=lambda text: None)
    assert top == frequency_of(0, osc.HIGH_EDGE_V)
    assert bottom == frequency_of(osc.BANDS - 1, osc.LOW_EDGE_V)
    assert coarse == {band: frequency_of(band, osc.MID_V) for band in (0, 21, 42, 63)}
    assert sorted(band for band, _, _ in runs) == [0, 21, 42, 63]
    assert dict((band, stretch) for band, _, stretch in runs)[63][1] == osc.LOW_EDGE_STRETCH


def test_edge_voltages_are_the_specification_ends():
    assert (osc.LOW_EDGE_V, osc.HIGH_EDGE_V) == (0.2, 0.5)


def test_curve_without_the_edge_point_fails():
    with pytest.raises(BenchError, match="0 points at 0.5 V"):
        osc.point_at([(0.35, 7 * GHZ), (0.2, 6 * GHZ)], 0.5)


# ------------------------------------------------------------ band figures ---

def test_range_and_least_overlap_of_the_bands():
    # band 1 is the slower neighbour: its top edge 6.6 meets band 0's bottom 6.3
    edges = {0: (6.3 * GHZ, 8.4 * GHZ), 1: (5.1 * GHZ, 6.6 * GHZ), 2: (4.2 * GHZ, 5.4 * GHZ)}
    fmin, fmax, overlap = osc.edge_figures(edges)
    assert (fmin, fmax) == (5.1 * GHZ, 8.4 * GHZ)
    assert overlap == pytest.approx(100 * 0.3 / 6.45, rel=1e-9)


def test_bands_below_the_range_have_no_overlap():
    edges = {0: (4.5 * GHZ, 5.4 * GHZ), 1: (4.4 * GHZ, 5.3 * GHZ)}
    assert osc.edge_figures(edges) == (4.4 * GHZ, 5.4 * GHZ, None)


# ----------------------------------------------------------- second start ---

def fake_spice(monkeypatch, failures):
    """spicerun.run that fails with each of failures in turn, then passes,
    and records the include of every run."""
    includes = []

    def run(deck, folder, name, **options):
        includes.append((Path(folder) / f"{name}.inc").read_text())
        if len(includes) <= len(failures):
            raise osc.SpiceError(failures[len(includes) - 1])
        return "log"

    monkeypatch.setattr(osc.spicerun, "run", run)
    return includes


def test_band_that_fails_to_start_runs_once_more_with_rshunt(monkeypatch, tmp_path):
    includes = fake_spice(monkeypatch, ["osc_band: doAnalyses: TRAN:  Timestep too small; initial timepoint"])
    assert osc.run_band("* header", "* cells", 3, [0.35], [2e-9], tmp_path, 2e-12) == "log"
    assert len(includes) == 2
    assert osc.SECOND_START not in includes[0]
    assert osc.SECOND_START in includes[1]


def test_band_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    includes = fake_spice(monkeypatch, ["osc_band: ngspice exit 1, unknown subckt"])
    with pytest.raises(osc.SpiceError, match="unknown subckt"):
        osc.run_band("* header", "* cells", 3, [0.35], [2e-9], tmp_path, 2e-12)
    assert len(includes) == 1


def test_band_that_fails_to_start_twice_fails(monkeypatch, tmp_path):
    fake_spice(monkeypatch, ["Warning: singular matrix:  check node xbuf.b2"] * 2)
    with pytest.raises(osc.SpiceError, match="singular matrix"):
        osc.run_band("* header", "* cells", 3, [0.35], [2e-9], tmp_path, 2e-12)
