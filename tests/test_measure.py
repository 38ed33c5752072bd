# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the loop bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, charge_ratio, count_error,  # noqa: E402
                     cycles_per_period, edge_times, frequency_error_ppm,
                     pair_edges, phase_errors, read_raw_ascii, read_wrdata,
                     settled_error,
                     supply_power_mw, window_mean, cycle_drift)

CASES = Path(__file__).resolve().parent / "cases"
PROBE = ["v(a)", "v(b)", "i(vsrc)"]
TREF  = 4e-9
PS    = 1e-12
ICP   = 100e-6
RAMP  = 2 * PS


def reference(cycles):
    return TREF * np.arange(1, cycles + 1)


def write(folder, text):
    path = folder / "case.txt"
    path.write_text(text)
    return path


def rows(count, columns):
    """Data rows, k ps in even columns and 0.1 times the column number in odd ones."""
    lines = []
    for k in range(count):
        values = [k * PS if c % 2 == 0 else 0.1 * c for c in range(columns)]
        lines.append(" ".join(f"{value:.8e}" for value in values) + "\n")
    return "".join(lines)


# ------------------------------------------------------------ read_wrdata ---

def test_reads_ngspice_file_without_header():
    vectors = read_wrdata(CASES / "probe_plain.txt", PROBE)
    assert list(vectors) == PROBE
    t, v = vectors["v(a)"]
    assert t.size == v.size == 112
    assert t[0] == 0 and t[-1] == pytest.approx(400 * PS)
    assert v.max() == pytest.approx(0.7)
    assert np.allclose(edge_times(t, v, 0.35), [55 * PS, 255 * PS], rtol=0, atol=1e-15)
    assert np.allclose(edge_times(t, v, 0.35, "fall"), [115 * PS, 315 * PS], rtol=0, atol=1e-15)


def test_reads_ngspice_file_with_header():
    plain = read_wrdata(CASES / "probe_plain.txt", PROBE)
    named = read_wrdata(CASES / "probe_named.txt", PROBE)
    for name in PROBE:
        assert np.array_equal(plain[name][0], named[name][0])
        assert np.array_equal(plain[name][1], named[name][1])
    assert named["i(vsrc)"][1].min() < 0 < named["i(vsrc)"][1].max()


def test_header_accepts_branch_and_node_spellings(tmp_path):
    text = "time a time vdd#branch\n" + rows(3, 4)
    vectors = read_wrdata(write(tmp_path, text), ["v(a)", "i(vdd)"])
    assert np.allclose(vectors["i(vdd)"][1], 0.3)
    assert np.allclose(vectors["v(a)"][1], 0.1)


def test_header_in_other_order_raises():
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(CASES / "probe_named.txt", ["v(b)", "v(a)", "i(vsrc)"])


def test_header_of_other_length_raises(tmp_path):
    text = "time v(a) v(b)\n" + rows(3, 2)
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_wrong_column_count_raises():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "probe_plain.txt", ["v(a)", "v(b)"])


def test_truncated_last_row_raises(tmp_path):
    text = rows(4, 4) + "4.0e-12 0.1 4.0e-12\n"
    with pytest.raises(MeasureError, match=":5: 3 columns"):
        read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"])


def test_truncated_row_after_header_names_its_line(tmp_path):
    text = "time v(a) time v(b)\n" + rows(2, 4) + "4.0e-12 0.1 4.0e-12\n"
    with pytest.raises(MeasureError, match=":4: 3 columns"):
        read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"])


def test_text_in_a_number_raises(tmp_path):
    text = rows(2, 2) + "2.0e-12 0.1x\n"
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_nan_value_raises(tmp_path):
    text = "0 0.1\n1e-12 nan\n2e-12 0.2\n"
    with pytest.raises(MeasureError, match="NaN"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_empty_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="0 data rows"):
        read_wrdata(write(tmp_path, "\n"), ["v(a)"])


def test_header_alone_raises(tmp_path):
    with pytest.raises(MeasureError, match="0 data rows"):
        read_wrdata(write(tmp_path, "time v(a)\n"), ["v(a)"])


def test_unsorted_time_raises(tmp_path):
    text = "0 0.1\n2e-12 0.2\n1e-12 0.3\n"
    with pytest.raises(MeasureError, match="not increasing"):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_falling_sweep_kept_in_sweep_order(tmp_path):
    text = "0.35 1.5e-6\n0.31 -2.0e-6\n0.27 3.0e-6\n"
    vout, current = read_wrdata(write(tmp_path, text), ["i(vvout)"], falling=True)["i(vvout)"]
    assert vout.tolist() == [0.35, 0.31, 0.27]
    assert current.tolist() == [1.5e-6, -2.0e-6, 3.0e-6]


def test_falling_sweep_needs_the_flag(tmp_path):
    text = "0.35 1.5e-6\n0.31 -2.0e-6\n"
    with pytest.raises(MeasureError, match="not increasing"):
        read_wrdata(write(tmp_path, text), ["i(vvout)"])


def test_rising_or_stalled_sweep_under_the_flag_raises(tmp_path):
    for text in ("0.27 1e-6\n0.31 2e-6\n", "0.35 1e-6\n0.31 2e-6\n0.33 3e-6\n", "0.35 1e-6\n0.35 2e-6\n"):
        with pytest.raises(MeasureError, match="not decreasing"):
            read_wrdata(write(tmp_path, text), ["i(vvout)"], falling=True)


def test_no_names_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "probe_plain.txt", [])


# ------------------------------------------------------------- edge_times ---

def square(duty, periods=4, period=100 * PS, ramp=10 * PS):
    """Square wave 0 to 1 V with ramps that start at k period and k+duty period."""
    corners = []
    for k in range(periods):
        start = k * period
        high = start + duty * period
        corners += [(start, 0), (start + ramp, 1), (high, 1), (high + ramp, 0)]
    return np.array(corners).T


def test_rising_and_falling_times_of_square_wave():
    t, v = square(0.3)
    rise = (np.arange(4) * 100 + 5) * PS
    fall = (np.arange(4) * 100 + 35) * PS
    assert np.allclose(edge_times(t, v, 0.5), rise, rtol=0, atol=1e-16)
    assert np.allclose(edge_times(t, v, 0.5, edge="fall"), fall, rtol=0, atol=1e-16)


def test_crossing_is_interpolated_between_samples():
    t = np.array([0, 10, 20]) * PS
    v = np.array([0.0, 0.8, 0.0])
    assert edge_times(t, v, 0.2) == pytest.approx([2.5 * PS], abs=1e-18)
    assert edge_times(t, v, 0.2, "fall") == pytest.approx([17.5 * PS], abs=1e-18)


def test_no_crossing_gives_empty_array():
    t, v = square(0.5)
    assert edge_times(t, v, 1.5).size == 0
    assert edge_times(t, v, -0.5, "fall").size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0, 1e-12, 2e-12], [0, 1]),
    ([0, 1e-12, np.nan], [0, 1, 0]),
    ([0, 1e-12, 2e-12], [0, np.nan, 0]),
    ([0, 2e-12, 1e-12], [0, 1, 0]),
    ([0, "x", 2e-12], [0, 1, 0]),
])
def test_edge_times_garbled_signal_raises(t, v):
    with pytest.raises(MeasureError):
        edge_times(t, v, 0.5)


def test_edge_times_unknown_edge_or_level_raises():
    t, v = square(0.5)
    with pytest.raises(MeasureError):
        edge_times(t, v, 0.5, edge="both")
    with pytest.raises(MeasureError):
        edge_times(t, v, np.nan)


# -------------------------------------------------- pair_edges and phases ---

def test_pairs_with_late_feedback():
    ref = reference(10)
    fb = np.concatenate(([0.3 * TREF], ref + 20 * PS, [12.5 * TREF]))
    ref_paired, fb_paired = pair_edges(ref, fb)
    assert np.array_equal(ref_paired, ref)
    assert np.allclose(fb_paired - ref_paired, 20 * PS, rtol=0, atol=1e-16)


def test_pairs_with_nearest_not_next_edge():
    ref = reference(10)
    ref_paired, fb_paired = pair_edges(ref, ref - 30 * PS)
    assert np.allclose(fb_paired - ref_paired, -30 * PS, rtol=0, atol=1e-16)


def test_feedback_beyond_half_period_is_not_paired():
    ref = reference(10)
    fb = ref + 20 * PS
    fb[[3, 6]] += 0.6 * TREF
    ref_paired, _ = pair_edges(ref, np.sort(fb))
    assert ref_paired.size == 8
    assert ref[3] not in ref_paired and ref[6] not in ref_paired


@pytest.mark.parametrize("shared, kept, dropped", [(9.7, 8, 11.6), (9.9, 11.6, 8)])
def test_shared_feedback_edge_stays_with_closer_reference(shared, kept, dropped):
    ref = np.array([0, 4, 8, 11.6, 16, 20]) * 1e-9
    fb = np.array([0, 4, shared, 16, 20]) * 1e-9
    ref_paired, fb_paired = pair_edges(ref, fb)
    assert np.unique(fb_paired).size == fb_paired.size == 5
    assert kept * 1e-9 in ref_paired and dropped * 1e-9 not in ref_paired


def test_fewer_than_two_pairs_raises():
    ref = reference(10)
    with pytest.raises(MeasureError, match="1 edge pairs"):
        pair_edges(ref, [ref[4] + 5 * PS])
    with pytest.raises(MeasureError, match="0 edge pairs"):
        pair_edges(ref, [0.1e-9, 0.2e-9])


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9]),
    ([4e-9], [4e-9]),
    ([4e-9, 8e-9], []),
    ([8e-9, 4e-9, 12e-9], [4e-9, 8e-9]),
    ([4e-9, 8e-9], [8e-9, 4e-9]),
    ([4e-9, np.nan], [4e-9, 8e-9]),
    ([4e-9, 8e-9], [[4e-9, 8e-9]]),
])
def test_pair_edges_garbled_edges_raise(ref, fb):
    with pytest.raises(MeasureError):
        pair_edges(ref, fb)


def test_phase_error_sign():
    ref = reference(10)
    assert np.allclose(phase_errors(ref, ref + 20 * PS), 20 * PS, rtol=0, atol=1e-16)
    assert np.allclose(phase_errors(ref, ref - 20 * PS), -20 * PS, rtol=0, atol=1e-16)


# ----------------------------------------------------------- settled_error ---

def settling(tail):
    """Feedback edges after a 0.5 ns step, then the given tail errors."""
    ref = reference(30 + len(tail))
    error = np.concatenate((500 * PS * 0.8 ** np.arange(30), tail))
    return ref, ref + error


def test_settled_error_reads_only_last_cycles():
    ref, fb = settling(np.array([3, -2, 1, 0, 2, -1, 1, 0, 1, -2]) * PS)
    assert settled_error(ref, fb) == pytest.approx(3 * PS, abs=1e-16)
    assert settled_error(ref, fb, cycles=9) == pytest.approx(2 * PS, abs=1e-16)


@pytest.mark.parametrize("tail, worst", [
    ([-7, 1, 2, 1, 0, -1, 1, 2, 1, 1], 7),
    ([1, 2, 1, 0, -1, 1, 2, 1, 1, -7], 7),
    ([6, 1, 2, 1, 0, -1, 1, 2, 1, 1], 6),
    ([1, 2, 1, 0, -1, 1, 2, 1, 1, 6], 6),
])
def test_settled_error_worst_first_and_last(tail, worst):
    ref, fb = settling(np.array(tail) * PS)
    assert settled_error(ref, fb) == pytest.approx(worst * PS, abs=1e-16)


def test_settled_error_too_few_cycles_raises():
    ref = reference(9)
    with pytest.raises(MeasureError, match="9 reference cycles"):
        settled_error(ref, ref + 2 * PS)


def test_settled_error_with_lost_feedback_raises():
    ref, fb = settling(np.zeros(10))
    with pytest.raises(MeasureError, match="no feedback edge"):
        settled_error(ref, fb[:-3])


def test_settled_error_with_slipped_cycle_raises():
    ref, fb = settling(np.zeros(10))
    fb[-4] += 0.6 * TREF
    with pytest.raises(MeasureError, match="no feedback edge"):
        settled_error(ref, np.sort(fb))


# ---------------------------------------------------- frequency_error_ppm ---

def drifting(ppm, cycles=60, offset=0.0):
    ref = reference(cycles)
    fb = ref[0] + offset + TREF * (1 + ppm * 1e-6) * np.arange(cycles)
    return ref, fb


@pytest.mark.parametrize("ppm", [50, -50, 200])
def test_frequency_error_from_drift(ppm):
    ref, fb = drifting(ppm, offset=-3 * PS)
    assert frequency_error_ppm(ref, fb) == pytest.approx(abs(ppm), abs=1)


def test_fixed_offset_gives_no_frequency_error():
    ref, fb = drifting(0, offset=20 * PS)
    assert frequency_error_ppm(ref, fb) < 0.01


def test_frequency_error_reads_only_last_cycles():
    ref, fb = drifting(50)
    fb[:20] += 300 * PS * 0.7 ** np.arange(20)
    assert frequency_error_ppm(ref, fb) == pytest.approx(50, abs=1)
    assert frequency_error_ppm(ref, fb, cycles=60) > 100


def test_frequency_error_too_few_cycles_raises():
    ref, fb = drifting(50, cycles=39)
    with pytest.raises(MeasureError, match="39 reference cycles"):
        frequency_error_ppm(ref, fb)
    with pytest.raises(MeasureError):
        frequency_error_ppm(ref, fb, cycles=1)


# ---------------------------------------------------------- cycle counting ---

def ring_and_feedback(counts, n=28):
    """Ring edges every 1/(n fref) and feedback edges after the given counts."""
    step = TREF / n
    ring = step * np.arange(sum(counts) + 2 * n)
    fb = ring[n // 2 + np.concatenate(([0], np.cumsum(counts)))] + 0.3 * step
    return ring, fb


def test_steady_ring_counts_n():
    ring, fb = ring_and_feedback([28] * 10)
    assert np.array_equal(cycles_per_period(ring, fb), [28] * 10)
    assert count_error(ring, fb, 28) == 0
    assert count_error(ring, fb, 27) == 1


@pytest.mark.parametrize("counts, worst", [
    ([27] + [28] * 9, 1),
    ([28] * 9 + [27], 1),
    ([28] * 4 + [27] + [28] * 5, 1),
    ([30, 28, 28, 27, 28], 2),
    ([28, 27, 28, 28, 30], 2),
])
def test_count_error_worst_first_and_last(counts, worst):
    ring, fb = ring_and_feedback(counts)
    assert np.array_equal(cycles_per_period(ring, fb), counts)
    assert count_error(ring, fb, 28) == worst


def test_ring_edge_at_feedback_edge_counts_in_later_period():
    ring = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    fb = np.array([1, 3.5, 6]) * 1e-10
    assert np.array_equal(cycles_per_period(ring, fb), [3, 2])


def test_count_without_full_period_raises():
    ring, fb = ring_and_feedback([28] * 3)
    with pytest.raises(MeasureError):
        count_error(ring, fb[:1], 28)
    with pytest.raises(MeasureError):
        count_error([], fb, 28)


def test_ring_not_covering_feedback_raises():
    ring, fb = ring_and_feedback([28] * 3)
    with pytest.raises(MeasureError, match="do not cover"):
        cycles_per_period(ring[ring > fb[0]], fb)
    with pytest.raises(MeasureError, match="do not cover"):
        cycles_per_period(ring[ring < fb[-1] - 1e-12], fb)


@pytest.mark.parametrize("ring, fb", [
    ([0, 2e-10, 1e-10, 3e-10], [0, 3e-10]),
    ([0, 1e-10, np.nan], [0, 1e-10]),
    ([0, 1e-10, 2e-10], [2e-10, 1e-10]),
])
def test_count_garbled_edges_raise(ring, fb):
    with pytest.raises(MeasureError):
        cycles_per_period(ring, fb)


def test_count_error_bad_ratio_raises():
    ring, fb = ring_and_feedback([28] * 3)
    with pytest.raises(MeasureError):
        count_error(ring, fb, 27.5)


# ------------------------------------------------------------ charge_ratio ---

def pump(ref, fb, scale=1.0, stray=None):
    """Pump current with one pulse a cycle of area scale Icp (fb - ref).

    UP runs from ref to a late fb and DN from an early fb to ref. A stray
    UP pulse of 5 fC can be added at a given time.
    """
    t, i = [0.0], [0.0]
    if stray is not None:
        t += [stray, stray + RAMP, stray + 50 * PS, stray + 50 * PS + RAMP]
        i += [0, ICP, ICP, 0]
    for first, last in zip(ref, fb):
        start, stop = min(first, last), max(first, last)
        level = scale * ICP * np.sign(last - first)
        t += [start - RAMP / 2, start + RAMP / 2, stop - RAMP / 2, stop + RAMP / 2]
        i += [0, level, level, 0]
    t.append(ref[-1] + TREF)
    i.append(0.0)
    return np.array(t), np.array(i)


def locked(offsets_ps):
    ref = reference(len(offsets_ps)) + TREF
    return ref, ref + np.array(offsets_ps) * PS


def test_exact_charge_gives_one():
    ref, fb = locked([20, 17, 15, 12, 10, 8, 7, 6, 5, 4])
    t, i = pump(ref, fb)
    assert charge_ratio(t, i, ref, fb, ICP) == pytest.approx(1.0, abs=1e-9)


def test_mixed_signs_give_one():
    ref, fb = locked([20, -6, 15, -4, 10, 8, -7, 6, 5, 4])
    t, i = pump(ref, fb)
    assert charge_ratio(t, i, ref, fb, ICP) == pytest.approx(1.0, abs=1e-9)


def test_reversed_current_gives_minus_one():
    ref, fb = locked([20, 17, 15, 12, 10, 8, 7, 6, 5, 4])
    t, i = pump(ref, fb)
    assert charge_ratio(t, -i, ref, fb, ICP) == pytest.approx(-1.0, abs=1e-9)
    assert charge_ratio(t, -i, ref, fb, ICP, sign_up_positive=False) == \
        pytest.approx(1.0, abs=1e-9)


def test_half_and_double_charge():
    ref, fb = locked([20] * 10)
    assert charge_ratio(*pump(ref, fb, 0.5), ref, fb, ICP) == pytest.approx(0.5, abs=1e-9)
    assert charge_ratio(*pump(ref, fb, 2.0), ref, fb, ICP) == pytest.approx(2.0, abs=1e-9)


def test_charge_outside_paired_cycles_is_left_out():
    ref, fb = locked([20] * 10)
    t, i = pump(ref, fb, stray=ref[0] - 0.3 * TREF)
    assert charge_ratio(t, i, ref, fb, ICP) == pytest.approx(1.0, abs=1e-9)
    t, i = pump(ref, fb, stray=ref[0] - 0.2 * TREF)
    assert charge_ratio(t, i, ref, fb, ICP) == pytest.approx(1.25, abs=1e-9)


def test_charge_ratio_bad_input_raises():
    ref, fb = locked([20] * 10)
    t, i = pump(ref, fb)
    with pytest.raises(MeasureError, match="under 1 ps"):
        charge_ratio(t, i, ref, ref, ICP)
    with pytest.raises(MeasureError, match="icp"):
        charge_ratio(t, i, ref, fb, 0)
    with pytest.raises(MeasureError, match="icp"):
        charge_ratio(t, i, ref, fb, -ICP)
    with pytest.raises(MeasureError, match="outside"):
        charge_ratio(t[t < ref[-1]], i[t < ref[-1]], ref, fb, ICP)
    i[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        charge_ratio(t, i, ref, fb, ICP)
    with pytest.raises(MeasureError):
        charge_ratio([], [], ref, fb, ICP)


# --------------------------------------------------------- supply_power_mw ---

def test_constant_supply_current():
    t = np.array([0, 1e-9, 2e-9])
    i = np.full(3, -1e-3)
    assert supply_power_mw(t, i, 0.7, 0, 2e-9) == pytest.approx(0.7, abs=1e-12)
    assert supply_power_mw(t, -i, 0.7, 0, 2e-9) == pytest.approx(-0.7, abs=1e-12)


def test_window_between_samples():
    t = np.array([0, 1e-9, 2e-9])
    i = np.array([0, -2e-3, -2e-3])
    assert supply_power_mw(t, i, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7, abs=1e-12)
    assert supply_power_mw(t, i, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(1.225, abs=1e-12)


def test_pulsed_supply_current():
    t = np.array([0, 1, 1, 3, 3, 4, 4, 6, 6, 8]) * 1e-9
    i = np.array([0, 0, -4, -4, 0, 0, -4, -4, 0, 0]) * 1e-3
    assert supply_power_mw(t, i, 0.7, 0, 8e-9) == pytest.approx(1.4, abs=1e-12)


@pytest.mark.parametrize("t0, t1", [(1e-9, 1e-9), (1.5e-9, 1e-9), (-1e-9, 1e-9),
                                    (1e-9, 3e-9), (np.nan, 1e-9)])
def test_empty_or_outside_window_raises(t0, t1):
    t = np.array([0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        supply_power_mw(t, np.full(3, -1e-3), 0.7, t0, t1)


def test_supply_garbled_input_raises():
    t = np.array([0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        supply_power_mw(t, [-1e-3, np.nan, -1e-3], 0.7, 0, 2e-9)
    with pytest.raises(MeasureError):
        supply_power_mw(t[::-1], np.full(3, -1e-3), 0.7, 0, 2e-9)
    with pytest.raises(MeasureError):
        supply_power_mw([], [], 0.7, 0, 2e-9)
    with pytest.raises(MeasureError):
        supply_power_mw(t, np.full(3, -1e-3), 0, 0, 2e-9)


# ---------------------------------------------------------- ASCII rawfile ---

def _raw_text():
    """ASCII rawfile as ngspice writes it: v(a) ramps 0 to 0.7 V over 0 to 1 ns,
    holds, and falls back over 2 to 3 ns, so it crosses 0.35 V at 0.5 and 2.5 ns."""
    times = np.linspace(0, 3e-9, 25)
    ramp = np.interp(times, [0, 1e-9, 2e-9, 3e-9], [0, 0.7, 0.7, 0])
    lines = ["Title: raw probe", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(times)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "\t2\tv(b)\tvoltage", "Values:"]
    for k, (time, value) in enumerate(zip(times, ramp)):
        lines += [f"{k}\t\t{time:.15e}", f"\t{value:.15e}", f"\t{0.9 * value:.15e}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def raw_file(tmp_path):
    path = tmp_path / "probe.raw"
    path.write_text(_raw_text())
    return path


def test_raw_ramp_crosses_at_half_nanosecond(raw_file):
    vectors = read_raw_ascii(raw_file, ["a", "v(b)"])
    t, v = vectors["a"]
    assert edge_times(t, v, 0.35, "rise") == pytest.approx([0.5e-9], abs=1e-12)
    assert edge_times(t, v, 0.35, "fall") == pytest.approx([2.5e-9], abs=1e-12)
    assert vectors["v(b)"][1].max() < 0.7


def test_raw_cut_point_only_with_partial(tmp_path, raw_file):
    text = raw_file.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rstrip().rfind("\n")])
    with pytest.raises(MeasureError):
        read_raw_ascii(cut, ["a"])
    whole = read_raw_ascii(raw_file, ["a"])["a"][0]
    part = read_raw_ascii(cut, ["a"], partial=True)["a"][0]
    assert len(part) == len(whole) - 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: text.replace("\t1\tv(a)\tvoltage", "\t1"),
    lambda text: text.replace("\t8.749999999999999e-02", "\tseven", 1),
    lambda text: text.replace("\n1\t", "\n5\t", 1),
])
def test_raw_garbled_fails(tmp_path, raw_file, change):
    bad = tmp_path / "bad.raw"
    bad.write_text(change(raw_file.read_text()))
    with pytest.raises(MeasureError):
        read_raw_ascii(bad, ["a"])


def test_raw_missing_file_or_vector_fails(tmp_path, raw_file):
    with pytest.raises(MeasureError):
        read_raw_ascii(tmp_path / "none.raw", ["a"])
    with pytest.raises(MeasureError):
        read_raw_ascii(raw_file, ["c"])


# ------------------------------------------------------------ window means ---
# A ramp of known slope: its mean over a window is its value at the
# window's middle, and its drift over n periods is the slope times
# n - 1 periods, positive rising and negative falling.

RAMP_T = np.linspace(0, 44e-9, 4401)


def test_window_mean_of_a_ramp_and_a_step():
    v = 0.35 + 2e5 * RAMP_T
    assert window_mean(RAMP_T, v, 4e-9, 8e-9) == pytest.approx(0.35 + 2e5 * 6e-9, abs=1e-12)
    step = np.where(RAMP_T < 5e-9, 0.566, 0.612)
    assert window_mean(RAMP_T, step, 4e-9, 8e-9) == pytest.approx(0.566 / 4 + 0.612 * 3 / 4, abs=1e-4)


def test_window_mean_of_a_whole_sine_period_is_its_offset():
    v = 0.566 + 0.01 * np.sin(2 * np.pi * RAMP_T / 4e-9)
    assert window_mean(RAMP_T, v, 8e-9, 12e-9) == pytest.approx(0.566, abs=1e-9)


@pytest.mark.parametrize("slope", [2e5, -2e5])
def test_cycle_drift_of_a_ramp_in_both_directions(slope):
    v = 0.35 + slope * RAMP_T
    drift = cycle_drift(RAMP_T, v, 2e-9, 42e-9, 4e-9)
    assert drift == pytest.approx(slope * 36e-9, abs=1e-12)
    assert np.sign(drift) == np.sign(slope)


def test_cycle_drift_takes_out_a_whole_cycle_ripple():
    v = 0.35 + 0.05 * np.sin(2 * np.pi * RAMP_T / 4e-9) + 1e5 * RAMP_T
    assert cycle_drift(RAMP_T, v, 2e-9, 42e-9, 4e-9) == pytest.approx(1e5 * 36e-9, abs=1e-9)


@pytest.mark.parametrize("start, stop, period", [(2e-9, 42e-9, 0), (2e-9, 42e-9, -4e-9),
                                                 (2e-9, 9e-9, 4e-9), (2e-9, 48e-9, 4e-9),
                                                 (-2e-9, 42e-9, 4e-9), (np.nan, 42e-9, 4e-9)])
def test_cycle_drift_bad_window_raises(start, stop, period):
    with pytest.raises(MeasureError):
        cycle_drift(RAMP_T, 0.35 + 0 * RAMP_T, start, stop, period)


def test_window_means_of_missing_or_garbled_signals_raise():
    with pytest.raises(MeasureError):
        window_mean([], [], 0, 1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        window_mean(RAMP_T, np.where(RAMP_T > 5e-9, np.nan, 0.5), 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        window_mean(RAMP_T, RAMP_T[:-1], 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        cycle_drift(RAMP_T[::-1], RAMP_T, 2e-9, 42e-9, 4e-9)
