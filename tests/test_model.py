"""Tests of aucal.model: known answers, worst picks in both orders, bad input raises."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aucal import measure  # noqa: E402
from aucal import model as m  # noqa: E402

FF, NA, NS, MV = 1e-15, 1e-9, 1e-9, 1e-3
K_B, Q_E = 1.380649e-23, 1.602176634e-19
V_TAB = [1.0, 1.4, 1.8, 2.0]


def approx(x, rel=1e-9, abs=0.0):
    """pytest.approx without its default absolute 1e-12: the model's charges are 1e-15."""
    return pytest.approx(x, rel=rel, abs=abs)


def const_c(c0):
    return V_TAB, [c0] * len(V_TAB)


# --------------------------------------------------------------------------- crossing

def test_q_cross_constant_c():
    assert m.q_cross(1.3, 1.8, *const_c(30 * FF)) == approx(15 * FF, rel=1e-12)


def test_q_cross_piecewise_c_by_hand():
    v, c = [1.0, 1.4, 1.8], [40 * FF, 30 * FF, 28 * FF]
    # C(1.2) = 35, C(1.4) = 30, C(1.7) = 28.5 fF: 0.2 * 32.5 + 0.3 * 29.25 = 15.275 fC
    assert m.q_cross(1.2, 1.7, v, c) == approx(15.275 * FF, rel=1e-12)
    assert m.t_cross(5 * NA, 1.2, 1.7, v, c) == approx(15.275 * FF / (5 * NA), rel=1e-9)


def test_t_cross_constant_c_constant_i():
    t = m.t_cross(10 * NA, 1.3, 1.8, *const_c(30 * FF))
    assert t == approx(30 * FF * 0.5 / (10 * NA), rel=1e-10)  # 1.5 us


def test_t_cross_linear_c_analytic():
    a, b = 60 * FF, -20 * FF          # C = a + b V, falling like a junction's
    v = np.array(V_TAB)
    lo, hi, i = 1.25, 1.85, 3 * NA
    want = (a * (hi - lo) + b * (hi ** 2 - lo ** 2) / 2) / i
    assert m.t_cross(i, lo, hi, v, a + b * v) == approx(want, rel=1e-10)
    assert m.q_cross(lo, hi, v, a + b * v) == approx(want * i, rel=1e-12)


def test_t_cross_constant_leak_adds_to_i_ph():
    c = const_c(30 * FF)
    with_leak = m.t_cross(1 * NA, 1.3, 1.8, *c, i_leak=[0.2 * NA] * 4, v_leak=V_TAB)
    assert with_leak == approx(m.t_cross(1.2 * NA, 1.3, 1.8, *c), rel=1e-10)
    assert m.t_cross(1 * NA, 1.3, 1.8, *c, i_leak=0.2 * NA) == approx(with_leak, rel=1e-10)


def test_t_cross_negative_leak_slows():
    c = const_c(30 * FF)
    t = m.t_cross(1 * NA, 1.3, 1.8, *c, i_leak=-0.2 * NA)
    assert t == approx(15 * FF / (0.8 * NA), rel=1e-10)


def test_t_cross_linear_leak_linear_c_analytic():
    a, b = 60 * FF, -20 * FF
    p, d = 0.5 * NA, 0.5 * NA            # i_ph + i_leak(V) = c0 + d V, i_leak = p + d V
    v = np.array(V_TAB)
    i_ph, lo, hi = 2 * NA, 1.2, 1.9
    c0 = i_ph + p
    want = (b / d) * (hi - lo) + (a - b * c0 / d) / d * math.log((c0 + d * hi) / (c0 + d * lo))
    got = m.t_cross(i_ph, lo, hi, v, a + b * v, i_leak=p + d * v, v_leak=v)
    assert got == approx(want, rel=1e-9)


def test_t_cross_dark_only():
    t = m.t_cross(0.0, 1.3, 1.8, *const_c(30 * FF), i_leak=1 * NA)
    assert t == approx(15e-6, rel=1e-10)


def test_t_cross_negative_leak_outside_the_swing():
    t = m.t_cross(1 * NA, 1.3, 1.8, *const_c(30 * FF), i_leak=[-5 * NA, 0, 0, -5 * NA],
                  v_leak=[1.0, 1.3, 1.8, 2.0])
    assert t == approx(15e-6, rel=1e-10)


@pytest.mark.parametrize("args, kw", [
    ((1 * NA, 1.3, 1.8, [1.0], [30 * FF]), {}),                              # one point
    ((1 * NA, 1.3, 1.8, [1.0, 2.0, 1.5], [30 * FF] * 3), {}),                # V not increasing
    ((1 * NA, 1.3, 1.8, [1.0, 1.0, 2.0], [30 * FF] * 3), {}),                # V repeated
    ((1 * NA, 1.3, 1.8, [1.0, float("nan")], [30 * FF] * 2), {}),            # NaN V
    ((1 * NA, 1.3, 1.8, [1.0, 2.0], [30 * FF, float("nan")]), {}),           # NaN C
    ((1 * NA, 1.3, 1.8, [1.0, 2.0], [30 * FF, 0.0]), {}),                    # C <= 0
    ((1 * NA, 1.3, 1.8, [1.0, 2.0], [30 * FF] * 3), {}),                     # wrong length
    ((1 * NA, 1.8, 1.3, *const_c(30 * FF)), {}),                              # swapped limits
    ((1 * NA, 1.8, 1.8, *const_c(30 * FF)), {}),                              # equal limits
    ((1 * NA, 0.9, 1.8, *const_c(30 * FF)), {}),                              # below table
    ((1 * NA, 1.3, 2.1, *const_c(30 * FF)), {}),                              # above table
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": [0, 0], "v_leak": [1.4, 2.0]}),
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": [0, 0, 0], "v_leak": [1.0, 2.0]}),
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": [0, 0]}),            # table, no V
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": float("nan")}),
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": -1 * NA}),            # never crosses
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)),                                   # at one end only
     {"i_leak": [0, 0, -2 * NA, 0], "v_leak": V_TAB}),
    ((1 * NA, 1.3, 1.8, *const_c(30 * FF)),                                   # inside only
     {"i_leak": [0, -2 * NA, 0, 0], "v_leak": V_TAB}),
    ((-1 * NA, 1.3, 1.8, *const_c(30 * FF)), {"i_leak": 3 * NA}),           # negative i_ph
    ((0.0, 1.3, 1.8, *const_c(30 * FF)), {}),                                 # no current
    (("abc", 1.3, 1.8, *const_c(30 * FF)), {}),
    ((1 * NA, None, 1.8, *const_c(30 * FF)), {}),
    ((1 * NA, 1.3, 1.8, None, None), {}),
])
def test_t_cross_raises(args, kw):
    with pytest.raises(ValueError):
        m.t_cross(*args, **kw)


def test_q_cross_raises():
    with pytest.raises(ValueError):
        m.q_cross(1.3, 1.8, [1.0, 2.0], [30 * FF, -1 * FF])
    with pytest.raises(ValueError):
        m.q_cross(1.3, 2.5, *const_c(30 * FF))


# --------------------------------------------------------------------------- t_sat

def test_t_sat_between_edges():
    assert m.t_sat(50 * NS, 0.0, 3 * NS) == approx(63 * NS, rel=1e-12)


def test_t_sat_start_phase_sign():
    # start 15 ns after an edge, cross 10 ns later: edge at 40 ns, 25 ns after the start
    assert m.t_sat(10 * NS, 15 * NS, 0.0) == approx(25 * NS, rel=1e-12)
    assert m.t_sat(10 * NS, 0.0, 0.0) == approx(20 * NS, rel=1e-12)


def test_t_sat_at_edge_float():
    # (5 + 55) / 20 = 3.0000000000000004 in floating point: still the edge at 60 ns
    assert (5e-9 + 55e-9) / 20e-9 > 3.0
    assert m.t_sat(55e-9, 5e-9, 4 * NS) == approx(59 * NS, rel=1e-12)
    # 2.9999999999999996: the same edge
    assert m.t_sat(53e-9, 7e-9, 4 * NS) == approx(57 * NS, rel=1e-12)


def test_t_sat_just_past_and_before_edge():
    assert m.t_sat(55e-9 + 1e-12, 5e-9, 4 * NS) == approx(79 * NS, rel=1e-12)
    assert m.t_sat(55e-9 - 1e-12, 5e-9, 4 * NS) == approx(59 * NS, rel=1e-12)


def test_t_sat_first_edge_after_start():
    assert m.t_sat(1e-20, 0.0, 0.0) == approx(20 * NS, rel=1e-12)


def test_t_sat_mean_over_phase():
    t_cr, t_d, n = 1234.5 * NS, 16 * NS, 20000
    starts = (np.arange(n) + 0.5) / n * 20 * NS
    ts = np.array([m.t_sat(t_cr, s, t_d) for s in starts])
    assert ts.mean() == approx(m.t_sat_mean(t_cr, t_d), abs=0.01 * NS)
    assert m.t_sat_mean(t_cr, t_d) == approx(t_cr + 10 * NS + t_d, rel=1e-12)
    assert ts.std() == approx(20 * NS / math.sqrt(12), rel=1e-3)


@pytest.mark.parametrize("args", [
    (50 * NS, 20 * NS, 0.0),           # start at t_clk
    (50 * NS, -1 * NS, 0.0),
    (0.0, 0.0, 0.0),                   # no crossing time
    (-5 * NS, 0.0, 0.0),
    (float("nan"), 0.0, 0.0),
    (50 * NS, 0.0, -1 * NS),
    (50 * NS, 0.0, float("inf")),
    (50 * NS, 0.0, 0.0, 0.0),          # t_clk 0
    ("x", 0.0, 0.0),
])
def test_t_sat_raises(args):
    with pytest.raises(ValueError):
        m.t_sat(*args)


def test_t_sat_mean_raises():
    for args in [(0.0, 0.0), (1e-6, -1e-9), (float("nan"), 0.0)]:
        with pytest.raises(ValueError):
            m.t_sat_mean(*args)


def test_latency_fit_is_measures():
    assert m.tsat_latency_fit is measure.tsat_latency_fit
    i = np.array([1, 3, 10]) * NA
    q, t_d = m.tsat_latency_fit(i, 16.5 * FF / i + 26 * NS)
    assert q == approx(16.5 * FF, rel=1e-9)
    assert t_d == approx(26 * NS, rel=1e-6)


# --------------------------------------------------------------------------- errors

def test_error_pct():
    assert m.error_pct(110.0, 100.0) == approx(10.0, rel=1e-12)
    assert m.error_pct(90.0, 100.0) == approx(10.0, rel=1e-12)
    assert m.error_pct(1.5e-6, 1.0e-6) == approx(50.0, rel=1e-12)


@pytest.mark.parametrize("args", [(1.0, 0.0), (1.0, -1.0), (1.0, float("nan")),
                                  (float("nan"), 1.0), (1.0, float("inf")), (None, 1.0)])
def test_error_pct_raises(args):
    with pytest.raises(ValueError):
        m.error_pct(*args)


def test_worst_error_both_orders():
    assert m.worst_error_pct([101.0, 110.0], [100.0, 100.0]) == (approx(10.0), 1)
    assert m.worst_error_pct([110.0, 101.0], [100.0, 100.0]) == (approx(10.0), 0)
    # the larger error, not the larger difference
    assert m.worst_error_pct([2.0, 150.0], [1.0, 100.0]) == (approx(100.0), 0)


@pytest.mark.parametrize("args", [([], []), ([1.0, 2.0], [1.0]), ([1.0, float("nan")], [1.0, 1.0]),
                                  ([1.0, 2.0], [1.0, 0.0]), ("ab", "cd")])
def test_worst_error_raises(args):
    with pytest.raises(ValueError):
        m.worst_error_pct(*args)


# --------------------------------------------------------------------------- noise

def noise(i_ph=10 * NA, temp_c=26.85, sigma=0.9 * MV, gain=0.86, t_d=16 * NS, **kw):
    return m.noise_terms(i_ph, 1.3, 1.8, *const_c(30 * FF), temp_c, sigma, gain, t_d, **kw)


def test_noise_reset_kt_over_c():
    q = 15 * FF
    r = noise()["reset"] * q
    assert r == approx(math.sqrt(K_B * 300 * 30 * FF), rel=1e-9)
    assert r / (30 * FF) == approx(0.3716 * MV, rel=1e-3)


def test_noise_reset_at_release_c():
    v, c = [1.0, 1.8, 2.0], [60 * FF, 30 * FF, 30 * FF]       # C(1.8) = 30 fF
    t = m.noise_terms(10 * NA, 1.3, 1.8, v, c, 26.85, 0.0, 1.0, 0.0)
    q = m.q_cross(1.3, 1.8, v, c)
    assert t["reset"] * q == approx(math.sqrt(K_B * 300 * 30 * FF), rel=1e-9)


def test_noise_photon_and_dark():
    t = noise()
    assert t["photon"] == approx(1 / math.sqrt(15 * FF / Q_E), rel=1e-8)   # 0.327 %
    assert t["dark"] == 0.0
    for leak in (0.5 * NA, -0.5 * NA):
        t = noise(i_ph=1 * NA, i_leak=leak)
        t_cr = 15 * FF / (1 * NA + leak)
        assert t["dark"] == approx(math.sqrt(Q_E * 0.5 * NA * t_cr) / (15 * FF), rel=1e-8)
        assert t["photon"] == approx(math.sqrt(Q_E * 1 * NA * t_cr) / (15 * FF), rel=1e-8)


def test_noise_comparator_and_quantisation():
    t = noise()
    assert t["comparator"] == approx(0.9 * MV / 0.86 * 30 * FF / (15 * FF), rel=1e-9)
    t_sat = 1.5e-6 + 10 * NS + 16 * NS
    assert t["quantisation"] == approx(20 * NS / math.sqrt(12) / t_sat, rel=1e-9)
    parts = [t[k] for k in ("reset", "photon", "dark", "comparator", "quantisation")]
    assert t["total"] == approx(math.sqrt(sum(p * p for p in parts)), rel=1e-12)


def test_noise_comparator_at_the_crossing():
    v = np.array([1.0, 1.3, 1.8, 2.0])
    c = np.array([50, 40, 30, 30]) * FF
    leak = np.array([0.5, 0.2, -0.3, -0.3]) * NA           # I: 1.2 nA at 1.3 V, 0.7 at 1.8
    t = m.noise_terms(1 * NA, 1.3, 1.8, v, c, 26.85, 0.9 * MV, 0.86, 0.0,
                      i_leak=leak, v_leak=v)
    t_cr = m.t_cross(1 * NA, 1.3, 1.8, v, c, i_leak=leak, v_leak=v)
    assert t["comparator"] == approx(0.9 * MV / 0.86 * 40 * FF / (1.2 * NA) / t_cr)


def test_noise_leak_table_reset_at_release_current():
    v = np.array(V_TAB)
    leak = 0.5 * NA * (v - 1.0)                   # 0.4 nA at 1.8 V
    t = m.noise_terms(1 * NA, 1.3, 1.8, *const_c(30 * FF), 26.85, 0.0, 1.0, 0.0,
                      i_leak=leak, v_leak=v)
    t_cr = m.t_cross(1 * NA, 1.3, 1.8, *const_c(30 * FF), i_leak=leak, v_leak=v)
    want = math.sqrt(K_B * 300 * 30 * FF) / (1.4 * NA) / t_cr
    assert t["reset"] == approx(want, rel=1e-8)


@pytest.mark.parametrize("kw", [{"gain": 0.0}, {"gain": -0.9}, {"sigma": -1e-3},
                                {"sigma": float("nan")}, {"temp_c": -300.0},
                                {"temp_c": None}, {"t_d": -1e-9}, {"i_ph": -1 * NA}])
def test_noise_raises(kw):
    with pytest.raises(ValueError):
        noise(**kw)


# --------------------------------------------------------------------------- trim

LSB = 1 * MV
CODES = [0, 63, 64, 65, 127]


def ideal(lsb=LSB, dnl=0.0):
    return m.TrimTransfer(CODES, [lsb * (c - 64) for c in CODES], dnl)


def expected_code(x, trim, half_v):
    """benches/logic_tb.sv's rule: the largest code whose offset with the half unit is
    <= 0 (0 if none)."""
    ok = [c for c in range(128) if x + trim.table[c] - half_v <= 0]
    return max(ok) if ok else 0


def test_trim_ideal_table():
    t = ideal()
    assert t.table == approx(LSB * (np.arange(128) - 64), abs=1e-15)
    assert t.lsb == approx(LSB, rel=1e-12)
    assert t.offset(63) == approx(-LSB)
    assert t.offset(np.array([0, 127])) == approx([-64 * LSB, 63 * LSB])


def test_trim_lsb_larger_side_both_orders():
    pos = m.TrimTransfer([0, 63, 64, 127], [-64e-3, -1e-3, 0.0, 1.2e-3 * 63])
    assert (pos.lsb, pos.lsb_pos, pos.lsb_neg) == approx((1.2e-3, 1.2e-3, 1e-3))
    neg = m.TrimTransfer([0, 63, 64, 127], [-1.2e-3 * 64, -1e-3, 0.0, 63e-3])
    assert (neg.lsb, neg.lsb_pos, neg.lsb_neg) == approx((1.2e-3, 1e-3, 1.2e-3))


def test_trim_dnl_at_the_carries():
    d = 0.4
    t = ideal(dnl=d)
    steps = np.diff(t.table)
    u_hi = 62 * LSB / (62 + d)          # 65 .. 127
    u_lo = 63 * LSB / (63 + d)          # 0 .. 63
    assert steps[95] == approx((1 + d) * u_hi, rel=1e-12)     # 95 -> 96
    assert steps[31] == approx((1 + d) * u_lo, rel=1e-12)     # 31 -> 32
    assert steps[94] == approx(u_hi, rel=1e-12)
    assert steps[96] == approx(u_hi, rel=1e-12)
    assert steps[30] == approx(u_lo, rel=1e-12)
    big = np.argsort(steps)[-2:]
    assert sorted(big.tolist()) == [31, 95]
    for c in CODES:                     # measured points stay as measured
        assert t.offset(c) == approx(LSB * (c - 64), abs=1e-15)


def test_trim_dnl_pair_and_measured_carry():
    t = ideal(dnl=(-0.3, 0.0))
    assert np.diff(t.table)[31] == approx(0.7 * 63 * LSB / 62.7, rel=1e-12)
    assert np.diff(t.table)[95] == approx(LSB, rel=1e-12)
    codes = [0, 63, 64, 95, 96, 127]     # carry 95 -> 96 measured: its step as measured
    off = [LSB * (c - 64) for c in codes]
    off[4:] = [o + 0.5 * LSB for o in off[4:]]
    t = m.TrimTransfer(codes, off, 0.4)
    assert np.diff(t.table)[95] == approx(1.5 * LSB, rel=1e-12)
    assert t.offset(96) == approx(32.5 * LSB, rel=1e-12)


def test_trim_logic_tb_transfer_and_codes():
    # logic_tb's tt model: lsb 1.09 mV, half 0.81 LSB, vth-side bit 5 wide by 0.48 LSB
    # (95 -> 96 steps 1.48) and col-side bit 5 narrow (31 -> 32 steps 0.52)
    lsb, half, dnl = 1.09 * MV, 0.81, 0.48
    code_mv = np.array([lsb * (c - 64 + (dnl if c >= 96 else 0) + (dnl if c <= 31 else 0))
                        for c in range(128)])
    t = m.TrimTransfer(CODES, code_mv[CODES], (-dnl, dnl))
    assert t.table == approx(code_mv, rel=1e-12, abs=1e-15)
    rng = np.random.default_rng(5)
    span = code_mv[127] - code_mv[0]
    for x in np.concatenate([rng.uniform(-0.625 * span, 0.625 * span, 300),
                             -code_mv[[0, 31, 32, 63, 64, 95, 96, 127]] + half * lsb]):
        assert m.sar(x, t, half * lsb) == expected_code(x, t, half * lsb)


def test_sar_single_die_sign():
    t = ideal()
    assert m.sar(0.3 * MV, t, 0.5 * MV) == 64
    assert m.sar(-0.3 * MV, t, 0.5 * MV) == 64
    assert m.sar(0.7 * MV, t, 0.5 * MV) == 63        # positive x: a lower code
    assert m.sar(-10.7 * MV, t, 0.5 * MV) == 75


def test_sar_past_the_span():
    t = ideal()
    assert m.sar(0.2, t, 0.5 * MV) == 0
    assert m.sar(-0.2, t, 0.5 * MV) == 127


def test_residual_rounds_with_half_lsb():
    t = ideal()
    x, code, res = m.calibrations(t, 0.5 * LSB, 0.0, 4000, 1, -63 * LSB, 63 * LSB)
    assert np.all(np.abs(res) <= 0.5 * LSB + 1e-12)
    assert res.min() < -0.49 * LSB and res.max() > 0.49 * LSB
    assert np.all(res == approx(x + LSB * (code - 64), abs=1e-15))


def test_residual_truncates_without_half():
    # the search keeps the largest code whose x + offset is <= 0: residual in (-LSB, 0]
    x, code, res = m.calibrations(ideal(), 0.0, 0.0, 4000, 2, -63 * LSB, 63 * LSB)
    assert np.all(res <= 0.0) and np.all(res > -LSB)
    assert res.min() < -0.99 * LSB and res.max() > -0.01 * LSB


def test_residual_dnl_gap():
    d = 0.45
    t = ideal(dnl=d)
    u = 62 * LSB / (62 + d)
    x = -t.table[95] + np.linspace(-3 * u, 3 * u, 6001)
    res = np.array([xi + t.table[m.sar(xi, t, 0.5 * u)] for xi in x])
    # code 95 kept until x + o(96) - u/2 > 0: residual down to u/2 - (1 + d) u
    assert res.min() == approx(-(0.5 + d) * u, rel=2e-3)
    assert res.max() == approx(0.5 * u, rel=2e-3)
    x = -t.table[80] + np.linspace(-3 * u, 3 * u, 6001)   # away from a carry
    res = np.array([xi + t.table[m.sar(xi, t, 0.5 * u)] for xi in x])
    assert np.max(np.abs(res)) <= 0.5 * u + 1e-12


def test_noise_raises_p99_deterministic():
    t = ideal()
    a = m.calibrations(t, 0.5 * LSB, 0.0, 3000, 7, -50 * LSB, 50 * LSB)
    b = m.calibrations(t, 0.5 * LSB, 0.9 * MV, 3000, 7, -50 * LSB, 50 * LSB)
    c = m.calibrations(t, 0.5 * LSB, 0.9 * MV, 3000, 7, -50 * LSB, 50 * LSB)
    assert np.array_equal(a[0], b[0])                        # same dies
    assert np.array_equal(b[1], c[1])                        # seeded
    assert m.p99_abs(a[2]) <= 0.5 * LSB + 1e-12
    assert m.p99_abs(b[2]) > 1.5 * m.p99_abs(a[2])


class Votes:
    """A stand-in Generator: fixed noise rows for the three decisions of every bit."""

    def __init__(self, rows):
        self.rows = rows

    def standard_normal(self, shape):
        return np.repeat(np.array(self.rows, dtype=float)[:, None], shape[1], axis=1)


def test_sar_majority_of_three():
    t = ideal()
    for x in (-20.3 * MV, 0.3 * MV, 17.7 * MV):
        clean = m.sar(x, t, 0.5 * MV)
        for rows in ([100, 0, 0], [0, 100, 0], [0, 0, 100], [-100, 0, 0], [0, 0, -100]):
            assert m.sar(x, t, 0.5 * MV, 1.0, Votes(rows)) == clean
        assert m.sar(x, t, 0.5 * MV, 1.0, Votes([100, 0, 100])) == 0
        assert m.sar(x, t, 0.5 * MV, 1.0, Votes([0, -100, -100])) == 127


def test_p99_abs():
    r = np.concatenate([np.full(990, 0.1), np.full(10, -5.0)])
    assert m.p99_abs(r) == approx(0.1 + 0.01 * 4.9, rel=1e-9)
    for bad in ([], [1.0, float("nan")], None):
        with pytest.raises(ValueError):
            m.p99_abs(bad)


@pytest.mark.parametrize("codes, offsets, dnl", [
    ([0, 63, 64, 65], [-64, -1, 0, 1], 0.0),              # 127 missing
    ([0, 64, 65, 127], [-64, 0, 1, 63], 0.0),             # 63 missing
    ([0, 63, 64, 127], [64, 1, 0, -63], 0.0),             # falling: swapped sign
    ([0, 63, 64, 127], [-64, -1, -1, 63], 0.0),           # flat
    ([0, 63, 64, 127], [-64, -1, float("nan"), 63], 0.0),
    ([0, 63, 64, 127], [-64, -1, 0], 0.0),                # wrong length
    ([0, 63, 64, 128], [-64, -1, 0, 63], 0.0),
    ([0, 63, 64, 64.5, 127], [-64, -1, 0, 0.5, 63], 0.0),
    ([0, 64, 63, 127], [-64, 0, -1, 63], 0.0),            # not increasing
    ([0, 63, 64, 127], [-64, -1, 0, 63], -1.0),           # DNL folds the step
    ([0, 63, 64, 127], [-64, -1, 0, 63], (0.1, 0.2, 0.3)),
    ([0, 63, 64, 127], [-64, -1, 0, 63], float("nan")),
    ([0, 63, 64, 127], [-64, -1, 0, 63], "big"),
    (None, [-64, -1, 0, 63], 0.0),
])
def test_trim_raises(codes, offsets, dnl):
    with pytest.raises(ValueError):
        m.TrimTransfer(codes, None if offsets is None else np.array(offsets) * MV, dnl)


def test_sar_and_calibrations_raise():
    t = ideal()
    for code in (128, -1, 1.5, "3"):
        with pytest.raises(ValueError):
            t.offset(code)
    bad_sar = [(0.0, t, -0.1 * MV), (0.0, t, 0.5 * MV, -1e-3), (0.0, t, 0.5 * MV, 1e-3),
               (float("nan"), t, 0.5 * MV), (0.0, "trim", 0.5 * MV)]
    for args in bad_sar:
        with pytest.raises(ValueError):
            m.sar(*args)
    for n, lo, hi in [(0, -1e-3, 1e-3), (2.5, -1e-3, 1e-3), (10, 1e-3, -1e-3),
                      (10, 1e-3, 1e-3), (10, float("nan"), 1e-3)]:
        with pytest.raises(ValueError):
            m.calibrations(t, 0.5 * MV, 0.0, n, 1, lo, hi)


# --------------------------------------------------------------------------- drift

TEMPS = [-40.0, 27.0, 85.0]
MID_V = [0.1 * MV, 0.2 * MV, 0.3 * MV]
POS_V = [0.8 * MV, 1.0 * MV, 1.2 * MV]
NEG_V = [0.9 * MV, 1.1 * MV, 1.3 * MV]


def test_held_code_offset_sides():
    assert m.held_code_offset(96, 27.0, TEMPS, MID_V, POS_V, NEG_V) == approx(32.2 * MV)
    assert m.held_code_offset(32, 27.0, TEMPS, MID_V, POS_V, NEG_V) == approx(-35.0 * MV)
    assert m.held_code_offset(64, 85.0, TEMPS, MID_V, POS_V, NEG_V) == approx(0.3 * MV)
    # 56 C: halfway between 27 and 85
    assert m.held_code_offset(96, 56.0, TEMPS, MID_V, POS_V, NEG_V) == approx(35.45 * MV)
    got = m.held_code_offset(63, np.array([-40.0, 85.0]), TEMPS, MID_V, POS_V, NEG_V)
    assert got == approx([-0.8 * MV, -1.0 * MV])


def test_drift_slope_known():
    t = np.array([-40.0, 27.0, 85.0])
    assert m.drift_v_per_k(t, 1e-3 + 5e-6 * (t - 27)) == approx(5e-6, rel=1e-9)
    falling = (1e-3 - 5e-6 * (t - 27))[::-1]
    assert m.drift_v_per_k(t[::-1], falling) == approx(-5e-6, rel=1e-9)
    noisy = 2e-6 * t + np.array([1e-6, -2e-6, 1e-6]) * 1e-3
    assert m.drift_v_per_k(t, noisy) == approx(2e-6, rel=1e-3)


def test_held_drift_sides():
    t = np.array(TEMPS)
    lsb = 1e-3 * (1 + 0.003 * (t - 27))
    mid = 1e-6 * t
    assert m.held_drift_v_per_k(96, t, mid, lsb, 0.9 * lsb) == approx(1e-6 + 96e-6, rel=1e-9)
    assert m.held_drift_v_per_k(32, t, mid, 0.9 * lsb, lsb) == approx(1e-6 - 96e-6, rel=1e-9)
    assert m.held_drift_v_per_k(64, t, mid, lsb, lsb) == approx(1e-6, rel=1e-9)


def test_recal_step():
    assert m.recal_step_k(3 * MV, 1 * MV, 20e-6) == approx(100.0, rel=1e-12)
    assert m.recal_step_k(3 * MV, -1 * MV, -20e-6) == approx(100.0, rel=1e-12)
    assert m.recal_step_k(3 * MV, 2 * MV, 20e-6) == approx(50.0, rel=1e-12)


@pytest.mark.parametrize("args", [(3e-3, 3e-3, 1e-5), (3e-3, -4e-3, 1e-5), (3e-3, 1e-3, 0.0),
                                  (3e-3, 1e-3, float("nan")), (0.0, 0.0, 1e-5),
                                  (3e-3, None, 1e-5)])
def test_recal_step_raises(args):
    with pytest.raises(ValueError):
        m.recal_step_k(*args)


@pytest.mark.parametrize("args", [([27.0, 27.0], [1e-3, 2e-3]), ([27.0], [1e-3]),
                                  ([27.0, 85.0], [1e-3]), ([27.0, 85.0], [1e-3, float("nan")]),
                                  (None, [1e-3, 2e-3])])
def test_drift_raises(args):
    with pytest.raises(ValueError):
        m.drift_v_per_k(*args)


@pytest.mark.parametrize("code, temp, temps, mid", [
    (96, 90.0, TEMPS, MID_V),                # beyond the measured temperatures
    (96, -41.0, TEMPS, MID_V),
    (128, 27.0, TEMPS, MID_V),
    (95.5, 27.0, TEMPS, MID_V),
    (96, float("nan"), TEMPS, MID_V),
    (96, 27.0, [85.0, 27.0, -40.0], MID_V),  # not increasing
    (96, 27.0, TEMPS, MID_V[:2]),            # wrong length
])
def test_held_code_offset_raises(code, temp, temps, mid):
    with pytest.raises(ValueError):
        m.held_code_offset(code, temp, temps, mid, POS_V, NEG_V)
