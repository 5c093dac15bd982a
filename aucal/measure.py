"""Measurements on ngspice results for the aucal exposure channel's benches.

Every function checks its input and raises (ValueError, FileNotFoundError) rather than
return a number from data it cannot judge: a missing column, a ragged row, an edge that
never comes. numpy only.

Conventions: times in seconds; a logic signal is high above vdd/2; a crossing time is
interpolated linearly between the two samples that straddle the level.
"""

import math
import os

import numpy as np

__all__ = [
    "read_wrdata",
    "edges",
    "integrations",
    "crossing_times",
    "inv_tsat_fit",
    "tsat_latency_fit",
    "inv_tsat_nonlin_pct",
    "offset_from_ramp",
    "deciding_edges",
    "lock_cycles",
    "short_pulses",
]


# --------------------------------------------------------------------------- input checks

def _vector(x, name, min_len=1):
    """A finite 1-D float array of at least min_len samples."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} samples, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return a


def _waveform(t, v, tname="t", vname="v"):
    """A time axis (non-decreasing) and a waveform of the same length, >= 2 samples."""
    t = _vector(t, tname, 2)
    v = _vector(v, vname, 2)
    if t.size != v.size:
        raise ValueError(f"{tname} and {vname} differ in length ({t.size} vs {v.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{tname}: time must not decrease")
    return t, v


def _scalar(x, name, positive=False):
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(f):
        raise ValueError(f"{name}: not finite ({x!r})")
    if positive and f <= 0:
        raise ValueError(f"{name}: must be positive, got {f}")
    return f


# --------------------------------------------------------------------------- files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The file holds one header line of names ("time" first, then one per vector, as ngspice
    writes them, e.g. "v(out)") and one row per time point. Returns a dict: 'time' and
    each requested name -> numpy array. A requested name matches a header name exactly,
    else case-insensitively, else as "v(name)".

    Raises FileNotFoundError for a missing file and ValueError for an empty file, a header
    without a time column, duplicate or missing names, a row with a wrong number of
    fields or a non-numeric or non-finite field, or no data rows.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"wrdata file not found: {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: first line is not a header starting with 'time' "
                         f"(set wr_singlescale and wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: duplicate names in header {header}")
    ncol = len(header)
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != ncol:
            raise ValueError(f"{path}:{lineno}: {len(fields)} fields, header has {ncol}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{lineno}: non-finite field in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time column decreases (more than one run in one file?)")

    lower = {h.lower(): i for i, h in enumerate(header)}
    out = {"time": data[:, 0]}
    for name in names:
        if name in header:
            col = header.index(name)
        elif name.lower() in lower:
            col = lower[name.lower()]
        elif f"v({name.lower()})" in lower:
            col = lower[f"v({name.lower()})"]
        else:
            raise ValueError(f"{path}: no column {name!r} (header: {' '.join(header)})")
        out[name] = data[:, col]
    return out


# --------------------------------------------------------------------------- edges

def edges(t, v, level, direction):
    """Times where v crosses level, rising ("rise") or falling ("fall").

    A sample exactly at the level counts as above it, so a waveform that touches the level
    and turns back is no crossing. Linear interpolation between the straddling samples.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if direction in ("rise", "rising", +1):
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif direction in ("fall", "falling", -1):
        idx = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integrations(t, rst_b, out, vdd):
    """(start, end) of each integration: from a rising edge of rst_b (pixel reset
    released) to the next rising edge of out, both at vdd/2.

    An rst_b rise with no out rise after it (the run ended) is not an integration; nor is
    one followed by another rst_b rise before any out rise (an interrupted integration:
    the later release starts the integration that out ends). Out rises before the first
    rst_b rise are ignored. Returns an (n, 2) array, possibly with n = 0.
    """
    t, rst_b = _waveform(t, rst_b, "t", "rst_b")
    _, out = _waveform(t, out, "t", "out")
    vdd = _scalar(vdd, "vdd", positive=True)
    starts = edges(t, rst_b, vdd / 2, "rise")
    ends = edges(t, out, vdd / 2, "rise")
    spans = []
    for k, r in enumerate(starts):
        nxt = ends[ends > r]
        if nxt.size == 0:
            break
        if k + 1 < starts.size and starts[k + 1] <= nxt[0]:
            continue
        spans.append((r, nxt[0]))
    return np.array(spans, dtype=float).reshape(-1, 2)


def crossing_times(t, rst_b, out, vdd):
    """t_sat of each integration (see integrations): out's rise minus rst_b's rise.
    Returns an array, possibly empty."""
    spans = integrations(t, rst_b, out, vdd)
    return spans[:, 1] - spans[:, 0]


# --------------------------------------------------------------------------- linearity

def _tsat_points(currents, tsat):
    """Checked (currents, tsat): >= 3 points each, equal lengths, positive, two or more
    currents."""
    i = _vector(currents, "currents", 3)
    ts = _vector(tsat, "tsat", 3)
    if i.size != ts.size:
        raise ValueError(f"currents and tsat differ in length ({i.size} vs {ts.size})")
    if np.any(i <= 0):
        raise ValueError("currents must be positive")
    if np.any(ts <= 0):
        raise ValueError("tsat must be positive")
    if np.unique(i).size < 2:
        raise ValueError("currents must not all be equal")
    return i, ts


def _inv_tsat_points(currents, tsat):
    i, ts = _tsat_points(currents, tsat)
    return i, 1.0 / ts


def inv_tsat_fit(currents, tsat):
    """Least-squares line 1/t_sat = slope * I + intercept; returns (slope, intercept)."""
    i, y = _inv_tsat_points(currents, tsat)
    a = np.column_stack([i, np.ones_like(i)])
    (slope, intercept), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(slope), float(intercept)


def tsat_latency_fit(currents, tsat):
    """Least-squares fit t_sat = Q / I + t_d (a charge to remove, then a fixed latency:
    the input network's lag, clock quantisation, the comparator's delay; review R13).
    Needs >= 3 points, positive currents and times, at least two currents. Returns
    (Q, t_d) in the units of tsat x currents and of tsat."""
    i, ts = _tsat_points(currents, tsat)
    x = 1.0 / i
    scale = np.max(x)
    a = np.column_stack([x / scale, np.ones_like(x)])
    (q, t_d), *_ = np.linalg.lstsq(a, ts, rcond=None)
    return float(q / scale), float(t_d)


def inv_tsat_nonlin_pct(currents, tsat):
    """Largest |1/t_i - fit_i| / (1/t_i) in percent, fit = least-squares line of 1/t_sat
    against current. Needs >= 3 points, positive currents and times."""
    i, y = _inv_tsat_points(currents, tsat)
    slope, intercept = inv_tsat_fit(i, tsat)
    fit = slope * i + intercept
    return float(np.max(np.abs(y - fit) / y) * 100.0)


# --------------------------------------------------------------------------- offset

def _fired(fired, n):
    """Decisions as a boolean array of n entries (booleans or 0/1)."""
    f = np.asarray(fired)
    if f.ndim != 1 or f.size != n:
        raise ValueError(f"fired must be 1-D with {n} entries, got shape {f.shape}")
    if f.dtype != bool:
        try:
            fv = f.astype(float)
        except (TypeError, ValueError):
            raise ValueError("fired must hold booleans or 0/1") from None
        if not np.all((fv == 0) | (fv == 1)):
            raise ValueError("fired must hold booleans or 0/1")
        f = fv == 1
    return f


def offset_from_ramp(diff_at_edges, fired, fit_edges=16, min_edges=4):
    """Comparator offset from a slow falling ramp, read through a line fit.

    diff_at_edges[i] = col - vth read at the i-th evaluating (rising) clock edge;
    fired[i] = the decision at that edge (out set). The comparator fires when
    col < vth + Vos, so Vos lies between the ramp's values at the first firing edge k
    and at the edge before it. The reads carry a small memory of earlier kicks that can
    put two successive reads out of order, so the ramp is the least-squares line
    through the last fit_edges reads before k (at least min_edges of them), and the
    offset is that line's value halfway between edges k - 1 and k.

    Returns (offset, fall): fall = the line's drop per edge (positive), in the unit of
    diff. Raises if it never fires, has fewer than min_edges reads before k, or the
    fitted line does not fall.
    """
    d = _vector(diff_at_edges, "diff_at_edges", 2)
    f = _fired(fired, d.size)
    n_fit = int(fit_edges)
    n_min = int(min_edges)
    if n_min < 2 or n_fit < n_min:
        raise ValueError(f"need 2 <= min_edges <= fit_edges, got {n_min}, {n_fit}")
    hits = np.nonzero(f)[0]
    if hits.size == 0:
        raise ValueError("comparator never fired: offset not bracketed")
    k = int(hits[0])
    if k < n_min:
        raise ValueError(f"comparator fired at edge {k}: fewer than {n_min} reads of the "
                         "ramp before it")
    j = np.arange(max(0, k - n_fit), k)
    # least squares about the means: a flat ramp gives a slope of exactly 0
    jc, dm = j - j.mean(), d[j].mean()
    slope = float(np.dot(jc, d[j] - dm) / np.dot(jc, jc))
    intercept = dm - slope * j.mean()
    if not slope < 0:
        raise ValueError(f"the reads before the decision do not fall (slope {slope} a "
                         "clock): the ramp must approach the threshold from above")
    return float(intercept + slope * (k - 0.5)), float(-slope)


def deciding_edges(t_clk_rising, t_out_rising):
    """The evaluating edge that set out, and the edge before it (which did not).

    Out rises some ns after the rising clock edge whose decision set it, and well within
    the period, so the deciding edge is the last rising edge before out rose. Returns
    (t_decide, t_before). Raises if fewer than two edges precede out's rise.
    """
    clk = _vector(t_clk_rising, "t_clk_rising", 2)
    if np.any(np.diff(clk) <= 0):
        raise ValueError("t_clk_rising must be strictly increasing")
    t_out = _scalar(t_out_rising, "t_out_rising")
    before = clk[clk < t_out]
    if before.size < 2:
        raise ValueError("fewer than two evaluating edges before out rose")
    return float(before[-1]), float(before[-2])


# --------------------------------------------------------------------------- logic

def lock_cycles(t_clk_rising, t_release, t_done):
    """Rising clock edges in (t_release, t_done].

    t_done: the time done rose (a number, or a sequence of done rising edges, the first
    after t_release counts). Raises if done never rises after the release.
    """
    clk = _vector(t_clk_rising, "t_clk_rising", 1)
    if np.any(np.diff(clk) <= 0):
        raise ValueError("t_clk_rising must be strictly increasing")
    t_release = _scalar(t_release, "t_release")
    if t_done is None:
        raise ValueError("done never rose")
    td = np.atleast_1d(np.asarray(t_done, dtype=float))
    if td.ndim != 1:
        raise ValueError("t_done must be a number or a 1-D sequence")
    td = td[np.isfinite(td) & (td > t_release)]
    if td.size == 0:
        raise ValueError("done never rose after the reset release")
    t_done = float(td[0])
    if clk[-1] < t_done:
        raise ValueError("clock edges end before done rose: record incomplete")
    return int(np.count_nonzero((clk > t_release) & (clk <= t_done)))


def short_pulses(t, out, vdd, min_width):
    """Number of high pulses of out (above vdd/2) narrower than min_width.

    Only complete pulses count (a rise followed by a fall inside the record): a transient
    that stops at a crossing cuts its last pulse short, and that is no glitch.
    """
    t, out = _waveform(t, out, "t", "out")
    vdd = _scalar(vdd, "vdd", positive=True)
    min_width = _scalar(min_width, "min_width", positive=True)
    rises = edges(t, out, vdd / 2, "rise")
    falls = edges(t, out, vdd / 2, "fall")
    count = 0
    for r in rises:
        nxt = falls[falls >= r]
        if nxt.size == 0:
            break
        if nxt[0] - r < min_width:
            count += 1
    return count
