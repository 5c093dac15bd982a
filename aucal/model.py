"""Channel model: crossing time, t_sat noise, trim residual, drift; SI units, temp_c in C."""

import math

import numpy as np
from scipy import integrate

from aucal.measure import _scalar, _vector, tsat_latency_fit

__all__ = [
    "q_cross", "t_cross", "t_sat", "t_sat_mean", "error_pct", "worst_error_pct",
    "tsat_latency_fit", "noise_terms", "TrimTransfer", "sar", "calibrations", "p99_abs",
    "held_code_offset", "drift_v_per_k", "held_drift_v_per_k", "recal_step_k",
]

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C
T_CLK = 20e-9           # s, 50 MHz
EDGE_TOL = 1e-9         # of t_clk: a crossing this close to an edge is on it
MID = 64                # reset code; the sign unit sits between 63 and 64
CARRIES = (32, 96)      # major carries 31 -> 32 (col-side bit 5), 95 -> 96 (vth-side bit 5)


# --------------------------------------------------------------------------- tables

def _table(v, y, name):
    """A table y(V): >= 2 points, V finite and strictly increasing, y finite."""
    v = _vector(v, f"{name} V", 2)
    y = _vector(y, name, 2)
    if v.size != y.size:
        raise ValueError(f"{name}: V and values differ in length ({v.size} vs {y.size})")
    if np.any(np.diff(v) <= 0):
        raise ValueError(f"{name}: V must increase strictly")
    return v, y


def _covers(v, lo, hi, name):
    if lo < v[0] or hi > v[-1]:
        raise ValueError(f"{name}: [{lo}, {hi}] V lies outside the table "
                         f"[{v[0]}, {v[-1]}] V (no extrapolation)")


def _cap(v_c, c_f, v_lo, v_hi):
    v, c = _table(v_c, c_f, "C")
    if np.any(c <= 0):
        raise ValueError("C: must be positive")
    _covers(v, v_lo, v_hi, "C")
    return v, c


def _leak(i_leak, v_leak, v_lo, v_hi):
    """i_leak as (V points, values): a constant (v_leak None) or a table over the swing."""
    if v_leak is None:
        return np.array([v_lo, v_hi]), np.full(2, _scalar(i_leak, "i_leak"))
    v, i = _table(v_leak, i_leak, "i_leak")
    _covers(v, v_lo, v_hi, "i_leak")
    return v, i


def _swing(v_cross, v_release):
    lo, hi = _scalar(v_cross, "v_cross"), _scalar(v_release, "v_release")
    if lo >= hi:
        raise ValueError(f"v_cross ({lo} V) must lie below v_release ({hi} V)")
    return lo, hi


# --------------------------------------------------------------------------- crossing

def q_cross(v_cross, v_release, v_c, c_f):
    """Q_cross = integral from v_cross to v_release of C(V) dV, C linear between its
    points (v_c, c_f), so the trapezoid over the points is exact. Returns C."""
    lo, hi = _swing(v_cross, v_release)
    v, c = _cap(v_c, c_f, lo, hi)
    pts = np.unique(np.concatenate([[lo, hi], v[(v > lo) & (v < hi)]]))
    cp = np.interp(pts, v, c)
    return float(np.sum(np.diff(pts) * (cp[1:] + cp[:-1]) / 2.0))


def _flow(i_ph, lo, hi, v_c, c_f, i_leak, v_leak):
    """Checked C(V) and total current I(V) = i_ph + i_leak(V), with the breakpoints
    inside [lo, hi]; raises where I <= 0 (the pixel would never cross)."""
    i_ph = _scalar(i_ph, "i_ph")
    if i_ph < 0:
        raise ValueError(f"i_ph: must not be negative, got {i_ph}")
    vc, c = _cap(v_c, c_f, lo, hi)
    vl, il = _leak(i_leak, v_leak, lo, hi)
    pts = np.unique(np.concatenate([[lo, hi], vc, vl]))
    pts = pts[(pts >= lo) & (pts <= hi)]
    # I(V) is linear between the points: its least is at one of them
    if np.any(i_ph + np.interp(pts, vl, il) <= 0):
        raise ValueError("i_ph + i_leak(V) <= 0 on the swing: the pixel never crosses")

    def cap(x):
        return np.interp(x, vc, c)

    def cur(x):
        return i_ph + np.interp(x, vl, il)

    return cap, cur, vl, il, pts


def _quad(f, lo, hi, pts):
    """integral of f from lo to hi by scipy quad, with the tables' points as breaks."""
    val, _ = integrate.quad(f, lo, hi, points=pts[1:-1] if pts.size > 2 else None,
                            epsabs=0.0, epsrel=1e-10, limit=max(200, 2 * pts.size))
    return float(val)


def t_cross(i_ph, v_cross, v_release, v_c, c_f, i_leak=0.0, v_leak=None):
    """t_cross = integral from v_cross to v_release of C(V) / (i_ph + i_leak(V)) dV.

    C(V) from the table (v_c, c_f); i_leak a constant or, with v_leak, a table (A,
    positive discharges pd like the photocurrent). Both linear between points, no
    extrapolation; scipy quad with the points as breaks (relative tolerance 1e-10).
    With i_leak = 0 it is Q_cross / i_ph. Returns s."""
    lo, hi = _swing(v_cross, v_release)
    cap, cur, *_, pts = _flow(i_ph, lo, hi, v_c, c_f, i_leak, v_leak)
    return _quad(lambda x: cap(x) / cur(x), lo, hi, pts)


def t_sat(t_cross, t_start, t_d, t_clk=T_CLK):
    """t_sat = ceil((t_start + t_cross) / t_clk) * t_clk - t_start + t_d.

    Integration starts t_start after a rising edge; the comparator decides at the first
    rising edge at or after the crossing, out rises t_d later. Edge rule: a crossing within
    EDGE_TOL * t_clk of an edge is on it (decided at that edge); the first decision is at
    the edge after the start edge. Returns s."""
    t_cross = _scalar(t_cross, "t_cross", positive=True)
    t_clk = _scalar(t_clk, "t_clk", positive=True)
    t_start, t_d = _scalar(t_start, "t_start"), _scalar(t_d, "t_d")
    if not 0.0 <= t_start < t_clk:
        raise ValueError(f"t_start: must lie in [0, t_clk), got {t_start}")
    if t_d < 0:
        raise ValueError(f"t_d: must not be negative, got {t_d}")
    k = (t_start + t_cross) / t_clk
    n = round(k) if abs(k - round(k)) <= EDGE_TOL else math.ceil(k)
    return max(n, 1) * t_clk - t_start + t_d


def t_sat_mean(t_cross, t_d, t_clk=T_CLK):
    """Mean of t_sat over a start phase uniform in [0, t_clk): t_cross + t_clk / 2 + t_d
    (the wait for the edge is uniform in (0, t_clk], rms t_clk / sqrt(12))."""
    t_cross = _scalar(t_cross, "t_cross", positive=True)
    t_clk = _scalar(t_clk, "t_clk", positive=True)
    t_d = _scalar(t_d, "t_d")
    if t_d < 0:
        raise ValueError(f"t_d: must not be negative, got {t_d}")
    return t_cross + t_clk / 2.0 + t_d


def error_pct(model, reference):
    """100 |model - reference| / reference; reference > 0."""
    m = _scalar(model, "model")
    r = _scalar(reference, "reference", positive=True)
    return 100.0 * abs(m - r) / r


def worst_error_pct(models, references):
    """Largest error_pct over pairs; returns (value, index of the first largest)."""
    m = _vector(models, "models")
    r = _vector(references, "references")
    if m.size != r.size:
        raise ValueError(f"models and references differ in length ({m.size} vs {r.size})")
    e = [error_pct(a, b) for a, b in zip(m, r)]
    k = int(np.argmax(e))
    return e[k], k


# --------------------------------------------------------------------------- noise

def noise_terms(i_ph, v_cross, v_release, v_c, c_f, temp_c, sigma_cmp_v, gain, t_d,
                i_leak=0.0, v_leak=None, t_clk=T_CLK):
    """Relative rms noise of t_sat, each term and their root-sum-square ("total").

    A charge error dQ where pd is at V delays the crossing by dQ / I(V), I = i_ph +
    i_leak(V); each term is its rms delay over t_cross, so with a constant I it is the
    rms charge over Q_cross:
      reset         sqrt(k T C(v_release)) / I(v_release)            (kT/C at release)
      photon        sqrt(q i_ph      * integral C / I^3 dV)          (= sqrt(q i_ph t_cross))
      dark          sqrt(q |i_leak|  * integral C / I^3 dV)          (leakage shot noise)
      comparator    sigma_cmp / gain * C(v_cross) / I(v_cross)       (at the column,
                    referred to pd by gain = dcol/dpd at the crossing)
      quantisation  t_clk / sqrt(12) over t_sat_mean (random start phase)
    sigma_cmp_v is the comparator's input-referred rms noise from .noise: an ESTIMATE
    (a small-signal noise of a clocked, regenerative circuit), not a transient figure."""
    lo, hi = _swing(v_cross, v_release)
    cap, cur, vl, il, pts = _flow(i_ph, lo, hi, v_c, c_f, i_leak, v_leak)
    t_k = _scalar(temp_c, "temp_c") + 273.15
    if t_k <= 0:
        raise ValueError(f"temp_c: below absolute zero ({temp_c})")
    sigma = _scalar(sigma_cmp_v, "sigma_cmp_v")
    if sigma < 0:
        raise ValueError(f"sigma_cmp_v: must not be negative, got {sigma}")
    g = _scalar(gain, "gain", positive=True)
    i_ph = float(i_ph)
    tc = _quad(lambda x: cap(x) / cur(x), lo, hi, pts)
    w_ph = _quad(lambda x: i_ph * cap(x) / cur(x) ** 3, lo, hi, pts)
    w_dk = _quad(lambda x: abs(np.interp(x, vl, il)) * cap(x) / cur(x) ** 3, lo, hi, pts)
    t = {
        "reset": math.sqrt(K_B * t_k * cap(hi)) / cur(hi) / tc,
        "photon": math.sqrt(Q_E * w_ph) / tc,
        "dark": math.sqrt(Q_E * w_dk) / tc,
        "comparator": sigma / g * cap(lo) / cur(lo) / tc,
        "quantisation": t_clk / math.sqrt(12.0) / t_sat_mean(tc, t_d, t_clk),
    }
    t = {k: float(v) for k, v in t.items()}
    t["total"] = math.sqrt(sum(v * v for v in t.values()))
    return t


# --------------------------------------------------------------------------- trim

def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code <= 127:
        raise ValueError(f"code: an integer 0 to 127, got {code!r}")
    return int(code)


class TrimTransfer:
    """Comparator input-referred offset against the 7-bit trim code, V (rising with code).

    From offsets measured at a few codes (at least 0, 63, 64 and 127), linear between
    them. dnl_lsb (one value for both, or a pair) is a step error at the major carries
    31 -> 32 and 95 -> 96: in the measured segment [a, b] that holds a carry k the unit
    is u = (o_b - o_a) / (b - a + dnl) and o(c) = o_a + u (c - a + dnl [c >= k]), so
    every measured point stays as measured and the carry steps (1 + dnl) u. A positive
    dnl (a wider step) is the worst case: no code reaches the gap, so a die there ends up
    to (1 + dnl) u - half from zero. The sign-unit carry 63 -> 64 is measured.
    lsb = max((o(127) - o(64)) / 63, (o(64) - o(0)) / 64)."""

    def __init__(self, codes, offsets_v, dnl_lsb=0.0):
        c = _vector(codes, "codes", 4)
        o = _vector(offsets_v, "offsets_v", 4)
        if c.size != o.size:
            raise ValueError(f"codes and offsets differ in length ({c.size} vs {o.size})")
        if np.any(c != np.round(c)) or np.any(c < 0) or np.any(c > 127):
            raise ValueError("codes: integers 0 to 127")
        if np.any(np.diff(c) <= 0):
            raise ValueError("codes: must increase strictly")
        if not {0, 63, 64, 127} <= set(c.astype(int).tolist()):
            raise ValueError("codes: 0, 63, 64 and 127 must be measured")
        if np.any(np.diff(o) <= 0):
            raise ValueError("offsets_v: must rise with the code")
        try:
            d = np.broadcast_to(np.asarray(dnl_lsb, dtype=float), (2,))
        except (TypeError, ValueError):
            d = np.full(2, np.nan)
        if not np.all(np.isfinite(d)) or np.any(d <= -1.0):
            raise ValueError(f"dnl_lsb: one value or two (carries 31->32, 95->96), "
                             f"each > -1; got {dnl_lsb!r}")
        c = c.astype(int)
        dnl = dict(zip(CARRIES, d))
        table = np.empty(128)
        for a, b, oa, ob in zip(c[:-1], c[1:], o[:-1], o[1:]):
            ks = [k for k in CARRIES if a < k <= b]
            u = (ob - oa) / (b - a + sum(dnl[k] for k in ks))
            x = np.arange(a, b + 1)
            table[a:b + 1] = oa + u * (x - a + sum(dnl[k] * (x >= k) for k in ks))
        self.table = table
        self.offset_mid = float(table[MID])
        self.lsb_pos = float((table[127] - table[MID]) / 63)
        self.lsb_neg = float((table[MID] - table[0]) / 64)
        self.lsb = max(self.lsb_pos, self.lsb_neg)

    def offset(self, code):
        """offset(code), V; code an integer or an integer array in 0..127."""
        c = np.asarray(code)
        if c.dtype.kind not in "iu" or np.any(c < 0) or np.any(c > 127):
            raise ValueError(f"code: integers 0 to 127, got {code!r}")
        return self.table[c]


def _sar_many(x, trim, half_v, sigma_v, rng):
    """rtl/aucal_cal.sv's search on many dies at once: start at code 64; for bit 6 down to
    0 three decisions at the trial code, cmp = x + offset(code) - half_v + n > 0, n drawn
    for each; a majority of 1s clears the trial bit; then the next lower bit is set."""
    if not isinstance(trim, TrimTransfer):
        raise ValueError("trim: expected a TrimTransfer")
    half_v = _scalar(half_v, "half_v")
    sigma_v = _scalar(sigma_v, "sigma_v")
    if half_v < 0 or sigma_v < 0:
        raise ValueError("half_v and sigma_v: must not be negative")
    if sigma_v > 0 and rng is None:
        raise ValueError("rng: needed with noise")
    code = np.full(x.size, MID)
    for b in range(6, -1, -1):
        v = x + trim.table[code] - half_v
        n = sigma_v * rng.standard_normal((3, x.size)) if sigma_v > 0 else np.zeros((3, 1))
        ones = np.sum(v + n > 0, axis=0)
        code = np.where(ones >= 2, code & ~(1 << b), code)
        if b > 0:
            code = code | (1 << (b - 1))
    return code


def sar(x, trim, half_v, sigma_v=0.0, rng=None):
    """Final code of one calibration of a die of intrinsic offset x (V), half unit half_v
    (V, on while cal), comparator noise sigma_v (V rms, each decision), rng a numpy
    Generator (needed if sigma_v > 0)."""
    return int(_sar_many(np.array([_scalar(x, "x")]), trim, half_v, sigma_v, rng)[0])


def calibrations(trim, half_v, sigma_v, n, seed, x_lo, x_hi):
    """n calibrations, x uniform in [x_lo, x_hi] (V), numpy Generator of the given seed
    (x drawn first, then the noise). Returns arrays (x, code, residual), residual = x +
    offset(code) in operation (half unit off), V."""
    if not isinstance(n, (int, np.integer)) or isinstance(n, bool) or n < 1:
        raise ValueError(f"n: a positive integer, got {n!r}")
    lo, hi = _scalar(x_lo, "x_lo"), _scalar(x_hi, "x_hi")
    if lo >= hi:
        raise ValueError(f"x_lo ({lo}) must lie below x_hi ({hi})")
    rng = np.random.default_rng(seed)
    x = rng.uniform(lo, hi, int(n))
    code = _sar_many(x, trim, half_v, sigma_v, rng)
    return x, code, x + trim.table[code]


def p99_abs(residual):
    """99th percentile of |residual| (numpy's linear interpolation)."""
    return float(np.percentile(np.abs(_vector(residual, "residual")), 99))


# --------------------------------------------------------------------------- drift

def held_code_offset(code, temp_c, temps_c, offset_mid_v, lsb_pos_v, lsb_neg_v):
    """offset(c, T) = offset_mid(T) + (c - 64) * lsb_side(T), V: lsb_pos for c >= 64,
    lsb_neg below; each of the three linear in T between the measured temps_c (no
    extrapolation). temp_c a value or an array."""
    c = _code(code)
    tt = _vector(temps_c, "temps_c", 2)
    cols = [_vector(a, n, 2) for a, n in
            ((offset_mid_v, "offset_mid_v"), (lsb_pos_v, "lsb_pos_v"), (lsb_neg_v, "lsb_neg_v"))]
    if any(a.size != tt.size for a in cols):
        raise ValueError("temps_c and the offset tables differ in length")
    if np.any(np.diff(tt) <= 0):
        raise ValueError("temps_c: must increase strictly")
    t = np.asarray(temp_c, dtype=float)
    if not np.all(np.isfinite(t)) or np.any(t < tt[0]) or np.any(t > tt[-1]):
        raise ValueError(f"temp_c: outside [{tt[0]}, {tt[-1]}] (no extrapolation)")
    mid, lsb = np.interp(t, tt, cols[0]), np.interp(t, tt, cols[1] if c >= MID else cols[2])
    return mid + (c - MID) * lsb


def drift_v_per_k(temps_c, offsets_v):
    """Least-squares slope d offset / dT, V/K; >= 2 distinct temperatures."""
    t = _vector(temps_c, "temps_c", 2)
    o = _vector(offsets_v, "offsets_v", 2)
    if t.size != o.size:
        raise ValueError(f"temps_c and offsets_v differ in length ({t.size} vs {o.size})")
    if np.unique(t).size < 2:
        raise ValueError("temps_c: needs two distinct temperatures")
    dt = t - t.mean()
    return float(np.sum(dt * (o - o.mean())) / np.sum(dt * dt))


def held_drift_v_per_k(code, temps_c, offset_mid_v, lsb_pos_v, lsb_neg_v):
    """Drift of a die's offset at a held code, V/K (review R15). Its intrinsic offset x =
    -offset(c, T0) is threshold mismatch, taken as independent of temperature, so the
    calibrated offset x + offset(c, T) drifts as offset(c, T): the slope over temps_c."""
    t = _vector(temps_c, "temps_c", 2)
    return drift_v_per_k(t, held_code_offset(code, t, t, offset_mid_v, lsb_pos_v,
                                             lsb_neg_v))


def recal_step_k(limit_v, residual_v, drift_v_per_k):
    """Temperature change after which the offset leaves the limit: (limit - |residual|) /
    |drift|, K. Raises if |residual| >= limit (no step left) or the drift is 0 (a zero
    slope from simulated corners means the temperature did not reach the deck)."""
    lim = _scalar(limit_v, "limit_v", positive=True)
    res = abs(_scalar(residual_v, "residual_v"))
    d = abs(_scalar(drift_v_per_k, "drift_v_per_k"))
    if res >= lim:
        raise ValueError(f"|residual| {res} V already at or past the limit {lim} V")
    if d == 0:
        raise ValueError("drift_v_per_k: zero")
    return (lim - res) / d
