"""Tests of aucal.measure on synthetic ramps and pulse trains with known answers.

Each answer is tight enough to catch a factor of 2, a swapped edge or a swapped sign;
functions that pick a first or a worst value are fed unequal values in both orders; bad
input must raise.
"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aucal import measure as m  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NS = 1e-9
VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def pwl(points, t):
    """Piecewise-linear waveform through (time, value) points, sampled at t."""
    pt, pv = zip(*points)
    return np.interp(t, pt, pv)


def grid(t_end, step=0.1 * NS):
    return np.arange(0.0, t_end + step / 2, step)


def pulse_points(t_rise, t_fall, edge, high=VDD, low=0.0):
    """Points of one high pulse: edges of duration `edge` starting at t_rise and t_fall."""
    return [(t_rise, low), (t_rise + edge, high), (t_fall, high), (t_fall + edge, low)]


# --------------------------------------------------------------------------- read_wrdata

def test_read_wrdata_values():
    d = m.read_wrdata(case("wrdata_ok.txt"), ["v(col)", "out", "I(VDD)"])
    assert set(d) == {"time", "v(col)", "out", "I(VDD)"}
    assert d["time"] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9], rel=1e-12, abs=0)
    assert d["v(col)"] == pytest.approx([1.2, 1.1, 1.0, 0.9], rel=1e-12)
    assert d["out"] == pytest.approx([0.0, 0.0, 1.8, 1.8], rel=1e-12)
    assert d["I(VDD)"] == pytest.approx([-1e-6, -2e-6, -3e-6, -4e-6], rel=1e-12)


def test_read_wrdata_single_name_string():
    d = m.read_wrdata(case("wrdata_ok.txt"), "col")
    assert d["col"][-1] == pytest.approx(0.9, rel=1e-12)


def test_read_wrdata_missing_column():
    with pytest.raises(ValueError, match="no column"):
        m.read_wrdata(case("wrdata_ok.txt"), ["v(col)", "v(vth)"])


def test_read_wrdata_ragged_row_named():
    with pytest.raises(ValueError, match="3: 2 fields, header has 3"):
        m.read_wrdata(case("wrdata_ragged.txt"), ["v(col)"])


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(case("no_such_file.txt"), ["v(col)"])


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_ragged.txt",
    "wrdata_garbled.txt",
    "wrdata_nan.txt",
    "wrdata_two_runs.txt",
    "wrdata_dup_names.txt",
])
def test_read_wrdata_bad_files_raise(name):
    with pytest.raises(ValueError):
        m.read_wrdata(case(name), ["v(col)"])


# --------------------------------------------------------------------------- edges

# Asymmetric pulse: rises 0 -> 1 over [1, 2], holds, falls 1 -> 0.5 over [3, 4] and
# 0.5 -> 0 over [4, 5].
T_TRI = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float)
V_TRI = np.array([0, 0, 1, 1, 0.5, 0, 0], dtype=float)


def test_edges_rise_and_fall():
    assert m.edges(T_TRI, V_TRI, 0.25, "rise") == pytest.approx([1.25])
    assert m.edges(T_TRI, V_TRI, 0.25, "fall") == pytest.approx([4.5])
    assert m.edges(T_TRI, V_TRI, 0.75, "rise") == pytest.approx([1.75])
    assert m.edges(T_TRI, V_TRI, 0.75, "fall") == pytest.approx([3.5])


def test_edges_ramp_and_none():
    t = np.linspace(0, 10, 11)
    assert m.edges(t, t, 2.5, "rise") == pytest.approx([2.5])
    assert m.edges(t, t, 2.5, "fall").size == 0
    assert m.edges(t, -t, -2.5, "fall") == pytest.approx([2.5])
    assert m.edges(t, t, 20.0, "rise").size == 0


def test_edges_several_in_order():
    t = grid(100 * NS)
    v = pwl(pulse_points(10 * NS, 30 * NS, 1 * NS) + pulse_points(60 * NS, 65 * NS, 1 * NS), t)
    assert m.edges(t, v, VDD / 2, "rise") == pytest.approx([10.5 * NS, 60.5 * NS], rel=1e-9)
    assert m.edges(t, v, VDD / 2, "fall") == pytest.approx([30.5 * NS, 65.5 * NS], rel=1e-9)


@pytest.mark.parametrize("args", [
    (T_TRI, V_TRI, 0.5, "up"),
    (T_TRI, V_TRI[:-1], 0.5, "rise"),
    (T_TRI[::-1], V_TRI, 0.5, "rise"),
    (T_TRI, np.where(V_TRI > 0.9, np.nan, V_TRI), 0.5, "rise"),
    (T_TRI, V_TRI, float("nan"), "rise"),
    ([], [], 0.5, "rise"),
    (T_TRI, ["a"] * 7, 0.5, "rise"),
])
def test_edges_bad_input_raises(args):
    with pytest.raises(ValueError):
        m.edges(*args)


# --------------------------------------------------------------------------- crossing_times

def channel_waveforms():
    """rst_b and out of a channel run, edges 10 ns wide (crossings at mid-edge).

    out pulses once during calibration (rst_b low: ignored); integration 1 is released at
    100 ns and crosses at 1100 ns (1000 ns); out resets the pixel, rst_b falls, out clears,
    rst_b rises at 1200 ns; integration 2 crosses at 1500 ns (300 ns); rst_b is pulsed by
    px_rst at 1600/1700 ns (interrupted, no crossing), released at 1800 ns and crosses at
    2300 ns (500 ns); the last release at 2400 ns has no crossing before the record ends.
    """
    e = 10 * NS
    t = grid(2600 * NS, 0.5 * NS)
    rst = [(0, 0.0), (100 * NS, 0.0), (100 * NS + e, VDD),
           (1110 * NS, VDD), (1110 * NS + e, 0.0),
           (1200 * NS, 0.0), (1200 * NS + e, VDD),
           (1510 * NS, VDD), (1510 * NS + e, 0.0),
           (1600 * NS, 0.0), (1600 * NS + e, VDD),
           (1700 * NS, VDD), (1700 * NS + e, 0.0),
           (1800 * NS, 0.0), (1800 * NS + e, VDD),
           (2310 * NS, VDD), (2310 * NS + e, 0.0),
           (2400 * NS, 0.0), (2400 * NS + e, VDD), (2600 * NS, VDD)]
    out = ([(0, 0.0)] + pulse_points(40 * NS, 60 * NS, e)
           + pulse_points(1100 * NS, 1120 * NS, e)
           + pulse_points(1500 * NS, 1520 * NS, e)
           + pulse_points(2300 * NS, 2320 * NS, e) + [(2600 * NS, 0.0)])
    return t, pwl(rst, t), pwl(out, t)


def test_crossing_times_known():
    t, rst_b, out = channel_waveforms()
    ts = m.crossing_times(t, rst_b, out, VDD)
    assert ts == pytest.approx([1000 * NS, 300 * NS, 500 * NS], rel=1e-9)


def test_crossing_times_threshold_is_half_vdd():
    # Slow out edges: a threshold at vdd or vdd/4 instead of vdd/2 moves the answer.
    t = grid(2000 * NS, 0.5 * NS)
    rst_b = pwl([(0, 0), (100 * NS, 0), (100 * NS + 1 * NS, VDD), (2000 * NS, VDD)], t)
    out = pwl([(0, 0), (1000 * NS, 0), (1100 * NS, VDD), (2000 * NS, VDD)], t)
    assert m.crossing_times(t, rst_b, out, VDD) == pytest.approx([949.5 * NS], rel=1e-9)


def test_crossing_times_none():
    t = grid(500 * NS)
    rst_b = pwl([(0, 0), (100 * NS, 0), (101 * NS, VDD), (500 * NS, VDD)], t)
    out = np.zeros_like(t)
    assert m.crossing_times(t, rst_b, out, VDD).size == 0


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), "x"])
def test_crossing_times_bad_vdd(vdd):
    t, rst_b, out = channel_waveforms()
    with pytest.raises(ValueError):
        m.crossing_times(t, rst_b, out, vdd)


def test_crossing_times_length_mismatch():
    t, rst_b, out = channel_waveforms()
    with pytest.raises(ValueError):
        m.crossing_times(t, rst_b, out[:-1], VDD)


# --------------------------------------------------------------------------- linearity

NA = 1e-9
US = 1e-6


def test_inv_tsat_linear_is_zero():
    i = np.array([1, 3, 10]) * NA
    tsat = 1.0 / (0.7e15 * i + 2e3)
    assert m.inv_tsat_nonlin_pct(i, tsat) == pytest.approx(0.0, abs=1e-9)
    slope, intercept = m.inv_tsat_fit(i, tsat)
    assert slope == pytest.approx(0.7e15, rel=1e-9)
    assert intercept == pytest.approx(2e3, rel=1e-6)


# 1/t (per us) = [1, 2.5, 3] at 1, 2, 3 nA: fit 1/t = 1/(us nA) * I + 1/6 per us,
# residuals -1/6, +1/3, -1/6: relative 16.67 %, 13.33 %, 5.56 %. The worst point is not
# the largest residual, and relative to the fit it would read 14.29 %.
CASE_A = (np.array([1, 2, 3]) * NA, 1.0 / (np.array([1, 2.5, 3]) / US), 100.0 / 6.0,
          1.0 / US / NA, 1.0 / 6.0 / US)
# 1/t = [1, 1.5, 3]: fit I - 1/6, residuals +1/6, -1/3, +1/6: worst 22.22 % at the middle.
CASE_B = (np.array([1, 2, 3]) * NA, 1.0 / (np.array([1, 1.5, 3]) / US), 100.0 * 2.0 / 9.0,
          1.0 / US / NA, -1.0 / 6.0 / US)


@pytest.mark.parametrize("case_", [CASE_A, CASE_B])
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_inv_tsat_known(case_, order):
    i, tsat, pct, slope, intercept = case_
    assert m.inv_tsat_nonlin_pct(i[order], tsat[order]) == pytest.approx(pct, rel=1e-9)
    s, b = m.inv_tsat_fit(i[order], tsat[order])
    assert s == pytest.approx(slope, rel=1e-9)
    assert b == pytest.approx(intercept, rel=1e-6)


@pytest.mark.parametrize("i, tsat", [
    ([1 * NA, 2 * NA], [2 * US, 1 * US]),                        # two points
    ([1 * NA, 2 * NA, 0.0], [3 * US, 2 * US, 1 * US]),           # zero current
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, -2 * US, 1 * US]),       # negative time
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, 2 * US]),                # length mismatch
    ([2 * NA, 2 * NA, 2 * NA], [3 * US, 2 * US, 1 * US]),        # one current only
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, float("nan"), 1 * US]),  # NaN
    ([], []),
])
def test_inv_tsat_bad_input_raises(i, tsat):
    with pytest.raises(ValueError):
        m.inv_tsat_nonlin_pct(i, tsat)


# --------------------------------------------------------------------------- offset

MV = 1e-3


def ramp(d0, fall, n, vos, noise=None):
    """n reads falling from d0 by `fall` an edge (plus `noise`, one value a read, if
    given); fired where the noiseless ramp is below vos."""
    j = np.arange(n)
    line = d0 - fall * j
    reads = line + (np.asarray(noise, dtype=float) if noise is not None else 0.0)
    return reads, line < vos


def test_ramp_offset_known_both_signs():
    # 0.08 mV an edge from +2 mV: below +0.5 mV first at edge 19 (0.48 mV, 0.56 before):
    # midpoint 0.52 mV; below -1.03 mV first at edge 38 (-1.04, -0.96 before): -1.00 mV
    diff, fired = ramp(2 * MV, 0.08 * MV, 60, 0.5 * MV)
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(0.52 * MV, abs=1e-9)
    assert fall == pytest.approx(0.08 * MV, rel=1e-9)
    diff, fired = ramp(2 * MV, 0.08 * MV, 60, -1.03 * MV)
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(-1.00 * MV, abs=1e-9)


def test_ramp_offset_twice_the_rate():
    # 0.16 mV an edge from +2 mV: below +0.5 mV first at edge 10 (0.40, 0.56 before):
    # midpoint 0.48 mV, fall 0.16 mV
    diff, fired = ramp(2 * MV, 0.16 * MV, 30, 0.5 * MV)
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(0.48 * MV, abs=1e-9)
    assert fall == pytest.approx(0.16 * MV, rel=1e-9)


def test_ramp_offset_reads_out_of_order():
    # kick memory of +-0.1 mV on 0.08 mV steps: the last two reads before the decision
    # rise (-0.68 + 0.1 -> ... ), which a bare bracket cannot read; the noise pattern
    # over the last 8 reads has zero mean and zero correlation with the edge index,
    # so the fitted line is the noiseless ramp: 0.52 mV as in the known case
    pattern = [+1, -1, -1, +1, +1, -1, -1, +1]
    noise = np.zeros(60)
    noise[11:19] = 0.1 * MV * np.array(pattern)
    diff, fired = ramp(2 * MV, 0.08 * MV, 60, 0.5 * MV, noise)
    assert diff[18] > diff[17]                     # out of order just before edge 19
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(0.52 * MV, abs=1e-9)
    assert fall == pytest.approx(0.08 * MV, rel=1e-9)


def test_ramp_offset_fits_only_the_last_reads():
    # a fast approach (1 mV an edge, 10 edges) then 0.08 mV an edge: only the slow
    # ramp's last 16 reads count; fires first below +0.3 mV
    diff = np.concatenate([12 * MV - 1 * MV * np.arange(10),
                           2 * MV - 0.08 * MV * np.arange(30)])
    fired = diff < 0.3 * MV          # first at 0.24 mV (index 32), 0.32 before
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(0.28 * MV, abs=1e-9)
    assert fall == pytest.approx(0.08 * MV, rel=1e-9)
    # with fewer reads fitted than the slow ramp has, the same answer
    assert m.offset_from_ramp(diff, fired, fit_edges=4)[0] == pytest.approx(0.28 * MV,
                                                                             abs=1e-9)


def test_ramp_offset_memory_bump_before_the_decision():
    # reads of a driven-alike ramp at fast_hot (cal bench, sample 9, schematic): the
    # comparator's kick memory lifts the last two reads before the decision by 0.6 and
    # 0.9 mV. Least squares over the last 16 reads: slope -0.04035 mV an edge, value at
    # k - 0.5 = 0.39977 mV; over 8 reads the line rises and the read is refused
    diff = np.array([1.244, 1.185, 1.114, 1.041, 0.963, 0.885, 0.807, 0.729, 0.651, 0.573,
                     0.496, 0.418, 0.339, 0.262, 0.190, 0.793, 1.115, 0.651]) * MV
    fired = [0] * 17 + [1]
    off, fall = m.offset_from_ramp(diff, fired)
    assert off == pytest.approx(0.39977 * MV, abs=1e-8)
    assert fall == pytest.approx(0.040349 * MV, rel=1e-4)
    with pytest.raises(ValueError, match="do not fall"):
        m.offset_from_ramp(diff, fired, fit_edges=8)


def test_ramp_offset_first_firing_edge_counts():
    diff = np.array([5.0, 4.0, 3.0, 2.0, 1.0, 0.0, -1.0, -2.0])
    # noisy decisions: fires at 4, misses at 5, fires again: edge 4 counts (1.5)
    assert m.offset_from_ramp(diff, [0, 0, 0, 0, 1, 0, 1, 1])[0] == pytest.approx(1.5)
    # and the other way round: first at 6 (-0.5)
    assert m.offset_from_ramp(diff, [0, 0, 0, 0, 0, 0, 1, 0])[0] == pytest.approx(-0.5)


def test_ramp_offset_needs_min_edges():
    diff = np.array([5.0, 4.0, 3.0, 2.0, 1.0, 0.0])
    assert m.offset_from_ramp(diff, [0, 0, 0, 0, 1, 1])[0] == pytest.approx(1.5)
    with pytest.raises(ValueError, match="fewer than 4"):
        m.offset_from_ramp(diff, [0, 0, 0, 1, 1, 1])
    assert m.offset_from_ramp(diff, [0, 0, 0, 1, 1, 1], min_edges=3)[0] == \
        pytest.approx(2.5)


@pytest.mark.parametrize("diff, fired", [
    ([5.0, 4.0, 3.0, 2.0, 1.0], [0, 0, 0, 0, 0]),          # never fires
    ([5.0, 4.0, 3.0, 2.0, 1.0], [1, 1, 1, 1, 1]),          # fires at the first edge
    ([1.0, 2.0, 3.0, 4.0, 5.0], [0, 0, 0, 0, 1]),          # ramp rising: wrong direction
    ([3.0, 3.0, 3.0, 3.0, 3.0], [0, 0, 0, 0, 1]),          # flat
    ([5.0, 4.0, 3.0, 2.0, 1.0], [0, 0, 0, 1]),             # length mismatch
    ([5.0, 4.0, 3.0, 2.0, 1.0], [0, 0, 0, 0, 2]),          # not a decision
    ([5.0, float("nan"), 3.0, 2.0, 1.0], [0, 0, 0, 0, 1]),
    (["5", "x", "3", "2", "1"], [0, 0, 0, 0, 1]),          # garbled
    ([], []),
])
def test_ramp_offset_bad_input_raises(diff, fired):
    with pytest.raises(ValueError):
        m.offset_from_ramp(diff, fired)


@pytest.mark.parametrize("fit_edges, min_edges", [(3, 4), (8, 1)])
def test_ramp_offset_bad_counts_raise(fit_edges, min_edges):
    diff, fired = ramp(2 * MV, 0.08 * MV, 60, 0.5 * MV)
    with pytest.raises(ValueError):
        m.offset_from_ramp(diff, fired, fit_edges=fit_edges, min_edges=min_edges)


# --------------------------------------------------------------------------- lock_cycles

CLK = np.arange(0, 51) * 20 * NS            # rising edges 0, 20, ..., 1000 ns


def test_lock_cycles_calibration_and_bypass():
    assert m.lock_cycles(CLK, 115 * NS, 730.4 * NS) == 31
    assert m.lock_cycles(CLK, 115 * NS, 170.4 * NS) == 3


def test_lock_cycles_interval_is_open_closed():
    assert m.lock_cycles(CLK, 115 * NS, 720 * NS) == 31      # edge at done counts
    assert m.lock_cycles(CLK, 120 * NS, 730.4 * NS) == 30    # edge at release does not


def test_lock_cycles_done_edges_sequence():
    # done high before the release (previous run) then rising after it
    assert m.lock_cycles(CLK, 115 * NS, [50 * NS, 730.4 * NS]) == 31


@pytest.mark.parametrize("t_done", [None, [], [50 * NS], 100 * NS, float("nan")])
def test_lock_cycles_no_done_raises(t_done):
    with pytest.raises(ValueError):
        m.lock_cycles(CLK, 115 * NS, t_done)


def test_lock_cycles_bad_clock_raises():
    with pytest.raises(ValueError):
        m.lock_cycles(CLK[::-1], 115 * NS, 730.4 * NS)
    with pytest.raises(ValueError):
        m.lock_cycles(CLK[:20], 115 * NS, 730.4 * NS)         # record ends before done
    with pytest.raises(ValueError):
        m.lock_cycles([], 115 * NS, 730.4 * NS)


# --------------------------------------------------------------------------- short_pulses

def out_train():
    """out starts high (partial pulse, not counted), then pulses of full width 20 ns,
    1.5 ns (glitch), 19 ns, a runt reaching 0.7 vdd, 0.4 ns wide at vdd/2 (glitch), a runt
    reaching only 0.4 vdd (no pulse), 20 ns, and a 2 ns pulse cut by the record end."""
    e = 0.4 * NS
    pts = [(0, VDD), (5 * NS, VDD), (5 * NS + e, 0.0)]
    pts += pulse_points(100 * NS, 120 * NS, e)                    # 20 ns
    pts += pulse_points(200 * NS, 201.5 * NS, e)                  # 1.5 ns
    pts += pulse_points(300 * NS, 319 * NS, e)                    # 19 ns
    pts += [(400 * NS, 0.0), (400.7 * NS, 0.7 * VDD), (401.4 * NS, 0.0)]   # runt, 0.7 vdd
    pts += [(500 * NS, 0.0), (500.7 * NS, 0.4 * VDD), (501.4 * NS, 0.0)]   # runt, 0.4 vdd
    pts += pulse_points(600 * NS, 620 * NS, e)                    # 20 ns
    pts += [(700 * NS, 0.0), (700 * NS + e, VDD), (702 * NS, VDD)]  # cut by the end
    t = grid(702 * NS, 0.05 * NS)
    return t, pwl(pts, t)


def test_short_pulses_counts_glitches():
    t, out = out_train()
    assert m.short_pulses(t, out, VDD, 10 * NS) == 2


def test_short_pulses_width_limit():
    t, out = out_train()
    assert m.short_pulses(t, out, VDD, 19.5 * NS) == 3     # the 19 ns pulse joins
    assert m.short_pulses(t, out, VDD, 1.0 * NS) == 1      # only the 0.4 ns wide runt
    assert m.short_pulses(t, out, VDD, 25 * NS) == 5


def test_short_pulses_clean_train():
    t = grid(200 * NS)
    out = pwl(pulse_points(50 * NS, 70 * NS, 0.4 * NS)
              + pulse_points(150 * NS, 170 * NS, 0.4 * NS), t)
    assert m.short_pulses(t, out, VDD, 10 * NS) == 0


@pytest.mark.parametrize("vdd, width", [(0.0, 10 * NS), (VDD, 0.0), (VDD, -1 * NS),
                                        (VDD, float("nan"))])
def test_short_pulses_bad_input_raises(vdd, width):
    t, out = out_train()
    with pytest.raises(ValueError):
        m.short_pulses(t, out, vdd, width)


# --------------------------------------------------------------------------- latency fit

def test_integrations_known():
    t, rst_b, out = channel_waveforms()
    spans = m.integrations(t, rst_b, out, VDD)
    assert spans == pytest.approx(np.array([[105, 1105], [1205, 1505], [1805, 2305]]) * NS,
                                  rel=1e-9)


def test_integrations_none():
    t = grid(500 * NS)
    rst_b = pwl([(0, 0), (100 * NS, 0), (101 * NS, VDD), (500 * NS, VDD)], t)
    assert m.integrations(t, rst_b, np.zeros_like(t), VDD).shape == (0, 2)


# t = Q / I + t_d at 1, 3, 10 nA with Q = 15 fC: 15, 5, 1.5 us plus t_d
LAT_I = np.array([1, 3, 10]) * NA


@pytest.mark.parametrize("q, t_d", [(15e-15, 63 * NS), (15e-15, -40 * NS),
                                    (30e-15, 126 * NS), (7.5e-15, 0.0)])
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_tsat_latency_fit_known(q, t_d, order):
    tsat = q / LAT_I + t_d
    got_q, got_td = m.tsat_latency_fit(LAT_I[order], tsat[order])
    assert got_q == pytest.approx(q, rel=1e-9, abs=0)
    assert got_td == pytest.approx(t_d, abs=1e-15)


def test_tsat_latency_fit_residual_is_least_squares():
    # (7/30, -0.9, 2/3) at 1, 3, 10 nA is orthogonal to (1, 1, 1) and to 1/I: the fit
    # ignores it; a fit of 1/t against I, or of t against I, would not
    r = np.array([7 / 30, -0.9, 2 / 3]) * 30 * NS
    tsat = 15e-15 / LAT_I + 63 * NS + r
    q, t_d = m.tsat_latency_fit(LAT_I, tsat)
    assert q == pytest.approx(15e-15, rel=1e-9, abs=0)
    assert t_d == pytest.approx(63 * NS, abs=1e-15)


@pytest.mark.parametrize("i, tsat", [
    ([1 * NA, 2 * NA], [2 * US, 1 * US]),                        # two points
    ([1 * NA, 2 * NA, 0.0], [3 * US, 2 * US, 1 * US]),           # zero current
    ([1 * NA, 2 * NA, -3 * NA], [3 * US, 2 * US, 1 * US]),       # negative current
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, -2 * US, 1 * US]),       # negative time
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, 2 * US]),                # length mismatch
    ([2 * NA, 2 * NA, 2 * NA], [3 * US, 2 * US, 1 * US]),        # one current only
    ([1 * NA, 2 * NA, 3 * NA], [3 * US, float("nan"), 1 * US]),  # NaN
    ([1 * NA, 2 * NA, 3 * NA], ["3u", 2 * US, 1 * US]),          # not a number
    ([], []),
])
def test_tsat_latency_fit_bad_input_raises(i, tsat):
    with pytest.raises(ValueError):
        m.tsat_latency_fit(i, tsat)


# --------------------------------------------------------------------------- deciding edges

@pytest.mark.parametrize("t_out, want", [
    (55.0, (50.0, 30.0)),       # 5 after the edge at 50
    (50.0, (30.0, 10.0)),       # an edge at out's own instant did not set it
    (71.0, (70.0, 50.0)),
])
def test_deciding_edges_known(t_out, want):
    assert m.deciding_edges([10.0, 30.0, 50.0, 70.0], t_out) == want


@pytest.mark.parametrize("clk, t_out", [
    ([10.0, 30.0, 50.0], 25.0),            # one edge before out
    ([10.0, 30.0, 50.0], 5.0),             # none
    ([10.0, 50.0, 30.0], 60.0),            # edges out of order
    ([10.0, 30.0, 30.0], 60.0),            # repeated edge
    ([10.0, "x", 50.0], 60.0),             # garbled
    ([10.0, 30.0, 50.0], float("nan")),
    ([], 60.0),
])
def test_deciding_edges_bad_input_raises(clk, t_out):
    with pytest.raises(ValueError):
        m.deciding_edges(clk, t_out)
