"""Tests of aucal.posts (the channel and cal benches' post scripts) on synthetic waveforms.

The waveforms are built here as piecewise-linear signals on the bench's time base (50 MHz
clock rising at 10 ns + k x 20 ns with 200 ps edges, reset released at 100 ns, the
FSM's outputs changing 300 ps after a falling clock edge) and written as ngspice wrdata
files (wr_singlescale, wr_vecnames) in tmp_path. Each file's time grid holds every
breakpoint, so every edge and ramp is known exactly. The answers (lock counts, codes,
crossing times, bracket midpoints of the reads 0.3 ns before the deciding edges) are
written out by hand from
that construction (the cal records' kicks and threshold nodes: cal_data), tight
enough to catch a factor of 2, a swapped edge, a swapped sign or a swapped file; a figure
that picks a first or a worst is fed unequal values in both orders; missing or garbled
input must raise.
"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from aucal import posts  # noqa: E402

NS = 1e-9
US = 1e-6
MV = 1e-3
VDD = 1.8
EDGE = 0.2 * NS          # every synthetic edge: 200 ps, like the bench clock
COL_RESET = 1.2          # column level with the pixel in reset
TRIM = ["v(t6)", "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
CH_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
            "v(clk)"] + TRIM
CAL_NAMES = ["v(rst_n)", "v(out)", "v(done)", "v(col)", "v(vth)", "v(vths)",
             "v(clk)"] + TRIM
CH_FIGURES = {"works", "t_cross_1nA_us", "t_cross_3nA_us", "t_cross_10nA_us",
              "inv_tsat_nonlin_pct", "lock_cycles", "trim_code", "trim_code_spread",
              "col_min_V", "short_pulses"}
CAL_FIGURES = {"offset_before_mV", "offset_after_mV", "offset_after_signed_mV",
               "offset_shorted_mV", "cal_vs_op_mV", "lock_cycles", "trim_code"}


# --------------------------------------------------------------------------- time base

def edge(n):
    """Mid-level time of the n-th rising clock edge after the reset release (n >= 1)."""
    return (90.1 + 20.0 * n) * NS


def done_start(lock):
    """done starts to rise 300 ps after the falling clock edge that follows edge `lock`;
    its mid level comes 100 ps later, at 100.4 ns + lock x 20 ns."""
    return (100.3 + 20.0 * lock) * NS


def t_done_of(lock):
    return done_start(lock) + EDGE / 2


# --------------------------------------------------------------------------- builders

def levels(v0, changes):
    """Points of a logic-like signal: v0 from t = 0, then at each (t, v) a 200 ps ramp
    from the present level to v."""
    pts = [(0.0, v0)]
    cur = v0
    for tc, v in sorted(changes):
        pts += [(tc, cur), (tc + EDGE, v)]
        cur = v
    return pts


def clock(t_end, vdd):
    """The bench clock: pulse(0 vdd 10n 200p 200p 9.8n 20n)."""
    pts = [(0.0, 0.0)]
    t0 = 10 * NS
    while t0 < t_end:
        pts += [(t0, 0.0), (t0 + EDGE, vdd), (t0 + 10 * NS, vdd),
                (t0 + 10 * NS + EDGE, 0.0)]
        t0 += 20 * NS
    return pts


def pulses_points(pulses, vdd, high_at_end=None):
    """out as high pulses (t_rise_start, t_fall_start); t_fall_start None = stays high."""
    changes = []
    for r, f in pulses:
        changes.append((r, vdd))
        if f is not None:
            changes.append((f, 0.0))
    return levels(0.0, changes)


def trim_points(code, t_change, vdd, start=64, mid_code=None, t_mid=None):
    """The trim pins: `start` from t = 0, optionally `mid_code` at t_mid, `code` at
    t_change."""
    out = {}
    for k, name in enumerate(TRIM):
        bit = 6 - k
        v0 = vdd if (start >> bit) & 1 else 0.0
        ch = []
        if mid_code is not None and t_mid is not None and t_mid > 0:
            ch.append((t_mid, vdd if (mid_code >> bit) & 1 else 0.0))
        ch.append((t_change, vdd if (code >> bit) & 1 else 0.0))
        out[name] = levels(v0, ch)
    return out


def sample(signals, t_end, extra=()):
    """Sample every signal on the union of all breakpoints (plus `extra`) up to t_end."""
    ts = {0.0, t_end}
    for pts in signals.values():
        ts.update(p[0] for p in pts if p[0] <= t_end)
    ts.update(x for x in extra if x <= t_end)
    t = np.array(sorted(ts))
    data = {"time": t}
    for name, pts in signals.items():
        pt = np.array([p[0] for p in pts])
        pv = np.array([p[1] for p in pts])
        assert np.all(np.diff(pt) >= 0), f"builder error: {name} points out of order"
        data[name] = np.interp(t, pt, pv)
    return data


def truncate_at_stop(data, level=0.9):
    """End the record at the first sample where done x out exceeds `level`, as the
    benches' `stop when v(nstop) > 0.9` (nstop = v(done) * v(out)) leaves it."""
    hit = np.nonzero(data["v(done)"] * data["v(out)"] > level)[0]
    assert hit.size, "builder error: the stop condition never holds"
    n = int(hit[0]) + 1
    return {k: v[:n] for k, v in data.items()}


def write_wrdata(path, data, names):
    """Write data as ngspice wrdata with wr_singlescale and wr_vecnames set."""
    cols = ["time"] + list(names)
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{c:<16}" for c in cols) + "\n")
        rows = np.column_stack([data[c] for c in cols])
        for row in rows:
            fh.write(" " + " ".join(f"{x: .8e}" for x in row) + " \n")
    return path


def fine(t0, span, step=0.01 * NS):
    return list(np.arange(t0, t0 + span, step))


# --------------------------------------------------------------------------- channel run

def channel_data(*, vdd=VDD, lock=31, code=77, tsat=1 * US, col_end=0.45, vth=0.8,
                 rstb_delay=0.3 * NS, post=(), released=True, locks=True, stop=False,
                 kick=False):
    """One channel pass: reset release at 100 ns, calibration (out decision pulses, a
    2 ns glitch, the column dipping to 0.1 V before the release, the trim moving),
    lock after `lock` rising edges, the pixel released (rst_b) `rstb_delay` after done
    starts, out rising tsat after rst_b (mid levels), the column falling linearly to
    col_end at that moment. `post`: widths of further out pulses after the crossing
    (out then falls after 20 ns and each pulse starts 50 ns after the previous one
    fell); without them out stays high and the record ends 5 ns after out's rise.
    kick: the column kicked 0.2 V below col_end 1 ns after out's rise, with rst_b
    already low (the pixel in reset, not integrating)."""
    td0 = done_start(lock)
    t_rb0 = td0 + rstb_delay                      # rst_b starts to rise
    t_rb = t_rb0 + EDGE / 2                       # its mid level
    t_out0 = t_rb + tsat - EDGE / 2               # out's mid level at t_rb + tsat
    # out during calibration: two decisions (20 and 40 ns) and a 2 ns glitch
    pulses = []
    for r, f in ((edge(4) + 3 * NS, edge(5) + 3 * NS),
                 (edge(9) + 3 * NS, edge(11) + 3 * NS),
                 (edge(14) + 12 * NS, edge(14) + 14 * NS)):
        if f < td0 - 10 * NS:
            pulses.append((r, f))
    if post:
        main_fall = t_out0 + 20 * NS
        pulses.append((t_out0, main_fall))
        t = main_fall
        for w in post:
            pulses.append((t + 50 * NS, t + 50 * NS + w))
            t = t + 50 * NS + w
        t_end = t + 30 * NS
    else:
        pulses.append((t_out0, None))
        t_end = t_out0 + 5 * NS
    # rst_b = nor(cal, out): high from the release, low 0.3 ns after out rises
    rb = [(t_rb0, vdd)]
    for r, f in pulses:
        if r > t_rb0:
            rb.append((r + 0.3 * NS, 0.0))
            if f is not None:
                rb.append((f + 0.3 * NS, vdd))
    col = [(0.0, COL_RESET), (40 * NS, COL_RESET), (50 * NS, 0.1), (60 * NS, COL_RESET),
           (t_rb, COL_RESET), (t_out0 + EDGE / 2, col_end), (t_out0 + 0.5 * NS, col_end)]
    if kick:
        col += [(t_out0 + 1 * NS, col_end - 0.2), (t_out0 + 1.5 * NS, col_end)]
    col += [(t_out0 + 5 * NS, COL_RESET)]
    signals = {
        "v(rst_n)": levels(0.0, [(100 * NS, vdd)] if released else []),
        "v(xch.rst_b)": levels(0.0, rb),
        "v(out)": pulses_points(pulses, vdd),
        "v(done)": levels(0.0, [(td0, vdd)] if locks else []),
        "v(col)": col,
        "v(vth)": [(0.0, vth), (t_end, vth)],
        "v(clk)": clock(t_end, vdd),
    }
    signals.update(trim_points(code, td0 - 40 * NS, vdd, mid_code=96,
                               t_mid=td0 - 300 * NS))
    data = sample(signals, t_end, extra=fine(t_out0, EDGE) if stop else ())
    return truncate_at_stop(data) if stop else data


def write_channel(d, tsat, **kw):
    """ch_10n, ch_3n, ch_1n; tsat = (t10, t3, t1); any keyword may be a 3-tuple, one
    value a file in the same order."""
    for k, tag in enumerate(("10n", "3n", "1n")):
        args = {key: (val[k] if isinstance(val, tuple) else val) for key, val in kw.items()}
        data = channel_data(tsat=tsat[k], **args)
        write_wrdata(os.path.join(d, f"ch_{tag}.txt"), data, CH_NAMES)


# --------------------------------------------------------------------------- cal run

def clock_falls(t_end):
    """Mid-level times of the bench clock's falling edges up to t_end (20.1 ns + k x
    20 ns: 10 ns after each rising edge's mid level)."""
    return [(20.1 + 20.0 * k) * NS for k in range(int(t_end / (20 * NS)) + 1)
            if (20.1 + 20.0 * k) * NS <= t_end]


def kick_points(t_end, a, r=0.0):
    """The comparator reset's kick on an input line: after each falling clock edge (mid
    level tf) 0 at tf - 0.1 ns, `a` at tf + 0.1 ns, a/3 at tf + 3 ns, and from
    tf + 8 ns the residue `r`, held across the read (tf + 9.7 ns, 0.3 ns before the next
    rising edge at tf + 10 ns) to tf + 10.1 ns (the edge's end) and gone at
    tf + 10.4 ns. With r = 0 the kick is gone 1.7 ns before the read; the line is
    at `a` or a/3 (not at r) at and just after the falling edge, and at 0 at the
    falling edge's old read, 0.3 ns before it."""
    pts = [(0.0, 0.0)]
    for tf in clock_falls(t_end):
        pts += [(tf - 0.1 * NS, 0.0), (tf + 0.1 * NS, a), (tf + 3 * NS, a / 3),
                (tf + 8 * NS, r), (tf + 10.1 * NS, r), (tf + 10.4 * NS, 0.0)]
    return pts


def cal_data(*, vdd=VDD, lock=31, code=77, vth=0.8, d0=2 * MV, step=0.08 * MV,
             j_fire=32, fire=True, stop=False, out_at_done=True, vth_shift=0.0,
             vths_slope=0.0, kick=None, residue=None):
    """One cal pass: reset release at 100 ns, lock after `lock` rising edges, then the
    column falls fast to vths + d0, reached at the falling clock edge 10 ns before the
    rising edge e0 = edge(lock + 4) and held to e0, and from e0 on ramps down by `step`
    a clock. v(vths), the threshold source, is at vth (from e0 on drifting by
    `vths_slope` a clock, the column riding on it); v(vth), the comparator's input
    behind the 10 kohm, is v(vths) + vth_shift (a test device: settled, the two are
    equal), so that a post reading v(vth) is off by -vth_shift.
    The post reads diff = col - vths 0.3 ns (0.015 clock) before each rising edge: for
    edge e0 + j clocks (j >= 1) diff = d0 - (j - 0.015) x step, so the bracket
    (j_fire - 1, j_fire) has its midpoint at d0 - (j_fire - 0.515) x step (at the
    rising edges themselves, d0 - j x step; at the old read, 0.3 ns before the falling
    edge that precedes each rising edge, d0 - (j - 0.515) x step, half a step higher).
    out is set 3 ns after edge j = j_fire and stays high; the record ends 15 ns after
    that edge. out_at_done: out high across done (the last calibration decision),
    falling 3 ns after the first rising edge after done.
    kick = (a_col, a_vth): the comparator's reset kicks col by a_col and vth by a_vth
    after each falling clock edge (kick_points), gone before the read; residue =
    (r_col, r_vth): what is left of the kick on col and on vth across the read
    (kick_points' r), which the offset of col includes. v(vths) is never kicked."""
    td0 = done_start(lock)
    n0 = lock + 4
    e0 = edge(n0)
    n_fire = n0 + j_fire
    pulses = []
    if lock > 8:
        pulses += [(edge(3) + 3 * NS, edge(4) + 3 * NS), (edge(6) + 3 * NS, edge(8) + 3 * NS)]
    if out_at_done:
        pulses.append((edge(lock) + 3 * NS, edge(lock + 1) + 3 * NS))
    if fire:
        pulses.append((edge(n_fire) + 3 * NS, None))
        t_end = edge(n_fire) + 15 * NS
    else:
        t_end = edge(n_fire + 5) + 15 * NS
    j_end = (t_end - e0) / (20 * NS) + 1
    t_ramp_end = e0 + j_end * 20 * NS
    a_col, a_vth = kick if kick is not None else (0.0, 0.0)
    r_col, r_vth = residue if residue is not None else (0.0, 0.0)
    # built as parts on one grid, summed below: every part is piecewise linear on it
    signals = {
        "v(rst_n)": levels(0.0, [(100 * NS, vdd)]),
        "v(out)": pulses_points(pulses, vdd),
        "v(done)": levels(0.0, [(td0, vdd)]),
        "v(vths)": [(0.0, vth), (e0, vth), (t_ramp_end, vth + j_end * vths_slope)],
        "v(clk)": clock(t_end, vdd),
        "diff": [(0.0, COL_RESET - vth), (td0 + 1 * NS, COL_RESET - vth),
                 (e0 - 10 * NS, d0), (e0, d0), (t_ramp_end, d0 - j_end * step)],
        "kick col": kick_points(t_end, a_col, r_col),
        "kick vth": kick_points(t_end, a_vth, r_vth),
    }
    signals.update(trim_points(code, td0 - 40 * NS, vdd, mid_code=96,
                               t_mid=td0 - 300 * NS))
    data = sample(signals, t_end, extra=fine(edge(n_fire) + 3 * NS, EDGE) if stop else ())
    diff, kick_col, kick_vth = data.pop("diff"), data.pop("kick col"), data.pop("kick vth")
    data["v(col)"] = data["v(vths)"] + diff + kick_col
    data["v(vth)"] = data["v(vths)"] + vth_shift + kick_vth
    return truncate_at_stop(data) if stop else data


# diff read 0.3 ns (0.015 clock) before each rising edge: midpoint d0 - (j - 0.515) step
# before: cal_en = 0, lock 3 at code 64, 0.5 mV a clock from +10 mV, fires at j = 16:
#   bracket (2.5075, 2.0075) mV -> +2.2575 mV (a comparator of +2.3 mV offset: at the
#   rising edges the bracket is (2.5, 2.0); the reads are 0.0075 mV higher. The old
#   read, 0.3 ns before the preceding falling edge, gave +2.5075)
# after: 0.08 mV a clock from +2 mV, fires at j = 32: bracket (-0.4788, -0.5588)
#   -> -0.5188 mV (old read: -0.4788)
# shorted: the same from +2 mV, fires at j = 21: bracket (0.4012, 0.3212) -> +0.3612 mV
#   (old read: +0.4012); cal_vs_op |-0.5188 - 0.3612| = 0.88 mV either way
CAL_OK = {
    "before": dict(lock=3, code=64, vth=0.80, d0=10 * MV, step=0.5 * MV, j_fire=16),
    "after": dict(lock=31, code=77, vth=0.80, d0=2 * MV, step=0.08 * MV, j_fire=32),
    "shorted": dict(lock=30, code=77, vth=0.75, d0=2 * MV, step=0.08 * MV, j_fire=21),
}
KICK = (-60 * MV, -40 * MV)     # the reset's kick on col and on vth (kick_points)
RESIDUE = (0.7 * MV, 0.7 * MV)  # left of it on col and on vth across the read


def write_cal(d, **over):
    """cal_before, cal_after, cal_shorted from CAL_OK, with per-file overrides
    (over = {"after": {...}})."""
    for tag, base in CAL_OK.items():
        args = dict(base, **over.get(tag, {}))
        write_wrdata(os.path.join(d, f"cal_{tag}.txt"), cal_data(**args), CAL_NAMES)


# --------------------------------------------------------------------------- output

def figures(capsys, expected_names):
    """The printed figures as {name: float}; every line must be `name = number` and
    the names exactly the expected ones."""
    text = capsys.readouterr().out
    figs = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a `name = number` line: {line!r}"
        assert name not in figs, f"{name} printed twice"
        figs[name] = float(value)
    assert set(figs) == expected_names
    return figs


# =========================================================================== trim_code

def trim_data(bits, high=1.75, low=0.05):
    """A two-sample record: all pins low at the first sample, `bits` (t6 first) at the
    last."""
    return {name: np.array([low, high if b == "1" else low]) for name, b in zip(TRIM, bits)}


@pytest.mark.parametrize("bits, code", [
    ("1011001", 89),    # reversed 1001101 = 77, inverted 0100110 = 38
    ("0000110", 6),     # reversed 0110000 = 48, inverted 1111001 = 121
    ("1000000", 64),
    ("0111111", 63),
])
def test_trim_code_msb_is_t6(bits, code):
    assert posts.trim_code(trim_data(bits), VDD) == code


def test_trim_code_reads_the_last_sample_by_default():
    data = trim_data("1011001")
    assert posts.trim_code(data, VDD) == 89
    assert posts.trim_code(data, VDD, at_index=0) == 0


def test_trim_code_scales_with_vdd():
    # 1.0 V is a logic 1 at 1.2 V (above 0.96) but no level at 1.8 V
    data = trim_data("1000001", high=1.0)
    assert posts.trim_code(data, 1.2) == 65
    with pytest.raises(ValueError, match="logic level"):
        posts.trim_code(data, VDD)


@pytest.mark.parametrize("v, bit", [(0.35, 0), (1.45, 1), (0.0, 0), (1.8, 1)])
def test_trim_code_levels_just_outside_the_window(v, bit):
    data = trim_data("0000000")
    data["v(t3)"][-1] = v              # bit 3: weight 8
    assert posts.trim_code(data, VDD) == 8 * bit


@pytest.mark.parametrize("pin", ["v(t6)", "v(t0)"])
@pytest.mark.parametrize("v", [0.37, 0.9, 1.43])
def test_trim_code_mid_level_raises(pin, v):
    data = trim_data("1011001")
    data[pin][-1] = v
    with pytest.raises(ValueError, match="logic level"):
        posts.trim_code(data, VDD)


def test_trim_code_missing_pin_raises():
    data = trim_data("1011001")
    del data["v(t2)"]
    with pytest.raises(KeyError):
        posts.trim_code(data, VDD)


# =========================================================================== lock_of

def lock_record(rst_n_changes, done_changes, t_end, vdd=VDD):
    return sample({"v(rst_n)": levels(0.0, rst_n_changes),
                   "v(done)": levels(0.0, done_changes),
                   "v(clk)": clock(t_end, vdd)}, t_end)


@pytest.mark.parametrize("lock", [31, 3, 48])
def test_lock_of_counts_rising_edges(lock):
    data = lock_record([(100 * NS, VDD)], [(done_start(lock), VDD)], t_done_of(lock) + 50 * NS)
    cycles, t_done = posts.lock_of(data, VDD, "v(rst_n)")
    assert cycles == lock
    assert t_done == pytest.approx(t_done_of(lock), abs=1e-12)


def test_lock_of_release_on_a_clock_high_phase():
    # released at 115 ns, inside the high phase of edge 1 (110.1 ns): that edge is
    # before the release; done after edge 31 counts 30 edges
    data = lock_record([(115 * NS, VDD)], [(done_start(31), VDD)], 800 * NS)
    assert posts.lock_of(data, VDD, "v(rst_n)")[0] == 30


@pytest.mark.parametrize("first, second", [(31, 5), (5, 31)])
def test_lock_of_first_release_to_first_done(first, second):
    # reset again 160 ns after the first lock, released 40 ns later (mid level at
    # 300.5 ns + first x 20 ns, between the clock's edges 14 and 15 after the first
    # release's edge `first`); the second lock must not count
    t_rst2 = t_done_of(first) + 160 * NS
    t_rel2 = t_rst2 + 40 * NS
    k2 = first + 14 + second                       # the clock's rising edge number
    done2 = (10.1 + 20 * k2 + 10.2) * NS           # done starts after its falling edge
    data = lock_record([(100 * NS, VDD), (t_rst2, 0.0), (t_rel2, VDD)],
                       [(done_start(first), VDD), (t_rst2, 0.0), (done2, VDD)],
                       done2 + 50 * NS)
    cycles, t_done = posts.lock_of(data, VDD, "v(rst_n)")
    assert cycles == first
    assert t_done == pytest.approx(t_done_of(first), abs=1e-12)
    # the construction: from the second release to the second done it is `second`
    later = {k: v[data["time"] > t_rst2 + 10 * NS] for k, v in data.items()}
    assert posts.lock_of(later, VDD, "v(rst_n)")[0] == second


def test_lock_of_no_done_raises():
    data = lock_record([(100 * NS, VDD)], [], 1000 * NS)
    with pytest.raises(ValueError, match="never locks"):
        posts.lock_of(data, VDD, "v(rst_n)")


def test_lock_of_no_release_raises():
    data = lock_record([], [(done_start(31), VDD)], 800 * NS)
    with pytest.raises(ValueError, match="never released"):
        posts.lock_of(data, VDD, "v(rst_n)")


def test_lock_of_clock_stopping_before_done_raises():
    data = lock_record([(100 * NS, VDD)], [(done_start(31), VDD)], 800 * NS)
    stop = data["time"] > 500 * NS
    data["v(clk)"][stop] = 0.0
    with pytest.raises(ValueError):
        posts.lock_of(data, VDD, "v(rst_n)")


# =========================================================================== offset_after_lock

@pytest.mark.parametrize("d0, step, j_fire, want, vos", [
    (10 * MV, 0.5 * MV, 16, 2.2575 * MV, 2.3 * MV),     # fires with col above vth: +
    (2 * MV, 0.08 * MV, 47, -1.7188 * MV, -1.7 * MV),   # fires with col below vth: -
    (2 * MV, 0.08 * MV, 3, 1.8012 * MV, 1.79 * MV),
])
def test_offset_after_lock_known(d0, step, j_fire, want, vos):
    # want = d0 - (j_fire - 0.515) step: the bracket of the reads 0.3 ns before the
    # rising edges (cal_data); the old read, 0.3 ns before the preceding falling edge,
    # gives half a step more, the rising edges themselves 0.015 step less
    data = cal_data(d0=d0, step=step, j_fire=j_fire)
    got = posts.offset_after_lock(data, VDD, t_done_of(31))
    assert got == pytest.approx(want, abs=1e-4 * step)
    # the comparator's own offset is bracketed by the diffs at the rising edges, where it
    # decides; the reads come 0.3 ns (0.015 clock) earlier on the falling ramp
    assert abs(got - 0.015 * step - vos) < step / 2
    assert np.sign(got) == np.sign(vos)


@pytest.mark.parametrize("vth, vth_shift, vths_slope", [
    (0.80, 0.0, 0.0),
    (0.65, 0.0, 0.0),
    (0.80, 1.3 * MV, 0.0),          # v(vth) above v(vths): reading v(vth) gives -1.8188
    (0.80, -1.3 * MV, 0.0),         # and below: +0.7812
    (0.65, 0.9 * MV, 0.5 * MV),     # the source drifting: col and vths read together
])
def test_offset_after_lock_uses_col_minus_vths(vth, vth_shift, vths_slope):
    # the same diff col - vths on another threshold level, with v(vth) off the source
    # or the source drifting, gives the same offset
    data = cal_data(vth=vth, vth_shift=vth_shift, vths_slope=vths_slope)
    got = posts.offset_after_lock(data, VDD, t_done_of(31))
    assert got == pytest.approx(-0.5188 * MV, abs=1e-8)


def test_offset_after_lock_needs_vths():
    data = cal_data()
    del data["v(vths)"]
    with pytest.raises(KeyError):
        posts.offset_after_lock(data, VDD, t_done_of(31))


@pytest.mark.parametrize("kick", [KICK, (60 * MV, 40 * MV)])
@pytest.mark.parametrize("d0, step, j_fire, want", [
    (10 * MV, 0.5 * MV, 16, 2.2575 * MV),
    (2 * MV, 0.08 * MV, 32, -0.5188 * MV),
])
def test_offset_after_lock_reads_before_the_rising_edge(kick, d0, step, j_fire, want):
    # the reset kicks col and vth after each falling edge and is gone 1.7 ns before the
    # read: the figure is the kick-free one; a read at or after the falling edge sees
    # the kick, the old read 0.3 ns before the falling edge is half a step high
    data = cal_data(d0=d0, step=step, j_fire=j_fire, kick=kick)
    got = posts.offset_after_lock(data, VDD, t_done_of(31))
    assert got == pytest.approx(want, abs=1e-4 * step)
    clean = posts.offset_after_lock(cal_data(d0=d0, step=step, j_fire=j_fire), VDD,
                                    t_done_of(31))
    assert got == pytest.approx(clean, abs=1e-9)
    # the construction: the kick is on the lines at and just after the falling edge
    # (most of it), gone 0.3 ns before the rising edge and at the old read
    t = data["time"]
    e = edge(31 + 4 + j_fire)
    col_minus_vths = data["v(col)"] - data["v(vths)"]
    at = {name: np.interp(x, t, col_minus_vths) for name, x in
          (("read", e - 0.3 * NS), ("at fall", e - 10 * NS),
           ("after fall", e - 10 * NS + 0.3 * NS), ("old read", e - 10.3 * NS))}
    assert at["read"] == pytest.approx(d0 - (j_fire - 0.015) * step, abs=1e-9)
    assert at["old read"] == pytest.approx(d0 - (j_fire - 0.515) * step, abs=1e-9)
    assert abs(at["at fall"] - at["old read"]) > 0.4 * abs(kick[0])
    assert abs(at["after fall"] - at["old read"]) > 0.9 * abs(kick[0])


@pytest.mark.parametrize("residue", [RESIDUE, (-0.7 * MV, -0.7 * MV), (0.7 * MV, 0.0)])
@pytest.mark.parametrize("d0, step, j_fire, want", [
    (10 * MV, 0.5 * MV, 16, 2.2575 * MV),
    (2 * MV, 0.08 * MV, 32, -0.5188 * MV),
])
def test_offset_after_lock_includes_the_kick_residue(residue, d0, step, j_fire, want):
    # a residue of the kick still on col (and on vth) across the read, 0.3 ns before
    # each rising edge: the comparator's own doing, so part of its offset: want + r_col.
    # Reading col - vth cancels it where vth carries the same residue; the old read
    # (0.3 ns before the falling edge) sees none of it and half a step more ramp
    data = cal_data(d0=d0, step=step, j_fire=j_fire, kick=KICK, residue=residue)
    got = posts.offset_after_lock(data, VDD, t_done_of(31))
    assert got == pytest.approx(want + residue[0], abs=1e-4 * step)
    # the construction: the residue is on the lines at the read, not at the old read
    t = data["time"]
    e = edge(31 + 4 + j_fire)
    col_minus_vths = data["v(col)"] - data["v(vths)"]
    read = np.interp(e - 0.3 * NS, t, col_minus_vths)
    old = np.interp(e - 10.3 * NS, t, col_minus_vths)
    assert read == pytest.approx(d0 - (j_fire - 0.015) * step + residue[0], abs=1e-9)
    assert old == pytest.approx(d0 - (j_fire - 0.515) * step, abs=1e-9)
    vth_minus_vths = data["v(vth)"] - data["v(vths)"]
    assert np.interp(e - 0.3 * NS, t, vth_minus_vths) == pytest.approx(residue[1],
                                                                      abs=1e-12)


def test_offset_after_lock_ignores_out_high_at_done():
    # out is high across done (last calibration decision) in every cal_data record;
    # without it the answer is the same
    a = posts.offset_after_lock(cal_data(out_at_done=True), VDD, t_done_of(31))
    b = posts.offset_after_lock(cal_data(out_at_done=False), VDD, t_done_of(31))
    assert a == pytest.approx(b, abs=1e-9)
    assert a == pytest.approx(-0.5188 * MV, abs=1e-8)


def test_offset_after_lock_never_fires_raises():
    data = cal_data(fire=False)
    with pytest.raises(ValueError, match="never fires"):
        posts.offset_after_lock(data, VDD, t_done_of(31))


def test_offset_after_lock_fires_at_first_edge_raises():
    # out high from the first edge considered on: no bracket
    data = cal_data()
    t = data["time"]
    data["v(out)"] = np.where(t > t_done_of(31) + 12 * NS, VDD, data["v(out)"])
    with pytest.raises(ValueError, match="first edge|at least 2 samples"):
        posts.offset_after_lock(data, VDD, t_done_of(31))


# =========================================================================== channel

# 1/t exactly linear in I: 1/t [1/us] = 0.2 I [nA] + 0.1 -> 2.1, 0.7, 0.3 at 10, 3, 1 nA
T_LINEAR = (1 / 2.1 * US, 1 / 0.7 * US, 1 / 0.3 * US)
# 1/t = 0.2 I + 0.1 + 0.002 x (7, -9, 2) at (1, 3, 10) nA; (7, -9, 2) is orthogonal to
# (1, 1, 1) and (1, 3, 10), so it is the fit's whole residual:
# 1/t = 0.314, 0.682, 2.104 -> worst 0.014 / 0.314 = 4.459 % at 1 nA
T_DEV_1N = (1 / 2.104 * US, 1 / 0.682 * US, 1 / 0.314 * US)
# 1/t = 0.1 I + 1 + 0.005 x (7, -9, 2): 1.135, 1.255, 2.01 -> worst 0.045 / 1.255 =
# 3.586 % at 3 nA (1 nA gives 3.084 %)
T_DEV_3N = (1 / 2.01 * US, 1 / 1.255 * US, 1 / 1.135 * US)


def run_channel(tmp_path, capsys, tsat=T_LINEAR, vdd=VDD, **kw):
    write_channel(str(tmp_path), tsat, vdd=vdd, **kw)
    posts.channel(str(tmp_path), vdd)
    return figures(capsys, CH_FIGURES)


def test_channel_linear_times(tmp_path, capsys):
    f = run_channel(tmp_path, capsys)
    assert f["works"] == 1
    assert f["t_cross_10nA_us"] == pytest.approx(0.4762, abs=1e-4)
    assert f["t_cross_3nA_us"] == pytest.approx(1.4286, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-4)
    assert f["inv_tsat_nonlin_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["lock_cycles"] == 31
    assert f["trim_code"] == 77
    assert f["trim_code_spread"] == 0
    assert f["col_min_V"] == pytest.approx(0.45, abs=1e-4)
    assert f["short_pulses"] == 0       # the 2 ns glitch during calibration is no miss


@pytest.mark.parametrize("tsat, want", [(T_DEV_1N, 4.459), (T_DEV_3N, 3.586)])
def test_channel_nonlinearity_known(tmp_path, capsys, tsat, want):
    f = run_channel(tmp_path, capsys, tsat=tsat)
    assert f["works"] == 1
    assert f["inv_tsat_nonlin_pct"] == pytest.approx(want, abs=2e-3)
    assert f["t_cross_10nA_us"] == pytest.approx(tsat[0] / US, abs=1e-4)
    assert f["t_cross_3nA_us"] == pytest.approx(tsat[1] / US, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(tsat[2] / US, abs=1e-4)


@pytest.mark.parametrize("tsat", [
    (1.5 * US, 0.5 * US, 3.0 * US),      # 10 nA slower than 3 nA
    (0.5 * US, 3.0 * US, 1.5 * US),      # 3 nA slower than 1 nA
    (3.0 * US, 1.5 * US, 0.5 * US),      # reversed
])
def test_channel_out_of_order_does_not_work(tmp_path, capsys, tsat):
    f = run_channel(tmp_path, capsys, tsat=tsat)
    assert f["works"] == 0
    assert f["t_cross_10nA_us"] == pytest.approx(tsat[0] / US, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(tsat[2] / US, abs=1e-4)


@pytest.mark.parametrize("locks, codes, want_code, spread", [
    ((31, 29, 30), (89, 86, 91), 89, 5),
    ((29, 30, 31), (91, 86, 89), 91, 5),
    ((30, 31, 29), (64, 64, 63), 64, 1),
])
def test_channel_lock_is_worst_code_is_the_10nA_run(tmp_path, capsys, locks, codes,
                                                    want_code, spread):
    f = run_channel(tmp_path, capsys, lock=locks, code=codes)
    assert f["lock_cycles"] == 31
    assert f["trim_code"] == want_code
    assert f["trim_code_spread"] == spread


@pytest.mark.parametrize("col_end, want", [((0.42, 0.35, 0.50), 0.35),
                                            ((0.35, 0.50, 0.42), 0.35),
                                            ((0.50, 0.42, 0.61), 0.42)])
def test_channel_col_min_while_integrating(tmp_path, capsys, col_end, want):
    # every record dips to 0.1 V before the release and is kicked 0.2 V below col_end
    # at the crossing, both with the pixel in reset
    f = run_channel(tmp_path, capsys, col_end=col_end, kick=True)
    assert f["col_min_V"] == pytest.approx(want, abs=1e-4)


@pytest.mark.parametrize("post, want", [
    (((), (), (2 * NS,)), 1),                        # one 2 ns glitch after lock
    (((2 * NS,), (), (2 * NS, 8 * NS)), 3),          # summed over the runs
    (((12 * NS, 20 * NS), (40 * NS,), ()), 0),       # longer than half a clock
])
def test_channel_short_pulses_after_lock(tmp_path, capsys, post, want):
    f = run_channel(tmp_path, capsys, post=post)
    assert f["short_pulses"] == want
    # the crossing is still the first out rise after the pixel's release
    assert f["t_cross_3nA_us"] == pytest.approx(1.4286, abs=1e-4)


def test_channel_vdd_1v62(tmp_path, capsys):
    f = run_channel(tmp_path, capsys, vdd=1.62)
    assert f["works"] == 1
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-4)
    assert f["trim_code"] == 77


@pytest.mark.xfail(strict=True, raises=ValueError, reason=(
    "listed miss: posts.channel times out's rise at vdd/2 and cannot measure a record "
    "cut off before out reaches vdd/2 (as the first channel deck's stop at "
    "v(done)*v(out) > 0.9 did). Fixed at the deck: benches/channel.sp now runs each "
    "record to the end of the out pulse; the post script itself still raises here"))
def test_channel_record_ended_by_the_bench_stop(tmp_path, capsys):
    f = run_channel(tmp_path, capsys, stop=True)
    assert f["works"] == 1
    assert f["t_cross_10nA_us"] == pytest.approx(0.4762, abs=1e-3)
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-3)


def test_channel_no_crossing_raises(tmp_path):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    data = channel_data(tsat=T_LINEAR[1])
    data["v(out)"] = np.where(data["time"] > t_done_of(31), 0.0, data["v(out)"])
    write_wrdata(os.path.join(d, "ch_3n.txt"), data, CH_NAMES)
    with pytest.raises(ValueError, match="no crossing"):
        posts.channel(d, VDD)


@pytest.mark.parametrize("kw, match", [({"locks": False}, "never locks"),
                                       ({"released": False}, "never released")])
def test_channel_no_lock_or_release_raises(tmp_path, kw, match):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    write_wrdata(os.path.join(d, "ch_1n.txt"), channel_data(tsat=T_LINEAR[2], **kw),
                 CH_NAMES)
    with pytest.raises(ValueError, match=match):
        posts.channel(d, VDD)


@pytest.mark.parametrize("tag", ["10n", "3n", "1n"])
def test_channel_missing_file_raises(tmp_path, tag):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    os.remove(os.path.join(d, f"ch_{tag}.txt"))
    with pytest.raises(FileNotFoundError):
        posts.channel(d, VDD)


@pytest.mark.parametrize("missing", ["v(xch.rst_b)", "v(done)", "v(t0)"])
def test_channel_missing_column_raises(tmp_path, missing):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    names = [n for n in CH_NAMES if n != missing]
    write_wrdata(os.path.join(d, "ch_3n.txt"), channel_data(tsat=T_LINEAR[1]), names)
    with pytest.raises(ValueError, match="no column"):
        posts.channel(d, VDD)


def test_channel_garbled_file_raises(tmp_path):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    path = os.path.join(d, "ch_10n.txt")
    with open(path) as fh:
        lines = fh.readlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    with open(path, "w") as fh:
        fh.writelines(lines)
    with pytest.raises(ValueError, match="non-numeric"):
        posts.channel(d, VDD)


# =========================================================================== cal

@pytest.mark.parametrize("shorted_lock", [30, 34])
def test_cal_known(tmp_path, capsys, shorted_lock):
    write_cal(str(tmp_path), shorted={"lock": shorted_lock})
    posts.cal(str(tmp_path), VDD)
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(0.5188, abs=1.5e-3)      # |-0.5188|
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.88, abs=1.5e-3)       # |-0.5188 - 0.3612|
    assert f["lock_cycles"] == 31        # the after run's, whether shorted's is lower or higher
    assert f["trim_code"] == 77


@pytest.mark.parametrize("shifts", [
    (1.0 * MV, -0.7 * MV, 0.45 * MV),     # v(vth) - v(vths) in before, after, shorted
    (-1.0 * MV, 0.7 * MV, -0.45 * MV),
])
def test_cal_known_on_kicked_lines(tmp_path, capsys, shifts):
    # the reset kicks col and vth after each falling edge (gone before the read), and
    # v(vth) sits off the source v(vths): the figures are those of col - vths 0.3 ns
    # before the rising edges, as in test_cal_known
    over = {tag: {"kick": KICK, "vth_shift": sh}
            for tag, sh in zip(("before", "after", "shorted"), shifts)}
    write_cal(str(tmp_path), **over)
    posts.cal(str(tmp_path), VDD)
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(0.5188, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.88, abs=1.5e-3)
    assert f["lock_cycles"] == 31
    assert f["trim_code"] == 77


@pytest.mark.parametrize("r_after, r_shorted, after, shorted", [
    (0.7 * MV, 0.0, -0.5188 + 0.7, 0.3612),          # +0.1812, +0.3612: cal_vs_op 0.18
    (0.0, 0.7 * MV, -0.5188, 0.3612 + 0.7),          # -0.5188, +1.0612: cal_vs_op 1.58
    (-0.7 * MV, 0.7 * MV, -0.5188 - 0.7, 0.3612 + 0.7),
])
def test_cal_includes_the_kick_residue(tmp_path, capsys, r_after, r_shorted, after,
                                       shorted):
    # a known residue of the kick on col and vth at the read, 0.3 ns before each rising
    # edge, in the after or shorted record or both (unequal, both orders): it is part of
    # the offset (col - vth would cancel it, the old read would not see it)
    write_cal(str(tmp_path),
              after={"kick": KICK, "residue": (r_after, r_after)},
              shorted={"kick": KICK, "residue": (r_shorted, r_shorted)})
    posts.cal(str(tmp_path), VDD)
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(after, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(abs(after), abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(abs(shorted), abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(abs(after - shorted), abs=1.5e-3)


def test_cal_signs_swapped(tmp_path, capsys):
    # before fires below vth (j = 26: -2.7425 mV), after above (j = 20: +0.4412 mV),
    # shorted below (j = 30: -0.3588 mV); reads 0.3 ns before the rising edges,
    # d0 - (j - 0.515) step
    write_cal(str(tmp_path), before={"j_fire": 26}, after={"j_fire": 20, "lock": 33},
              shorted={"j_fire": 30, "code": 77})
    posts.cal(str(tmp_path), VDD)
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(-2.7425, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(0.4412, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(0.4412, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3588, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.80, abs=1.5e-3)       # |0.4412 + 0.3588|
    assert f["lock_cycles"] == 33


def test_cal_vdd_1v62(tmp_path, capsys):
    d = str(tmp_path)
    for tag, base in CAL_OK.items():
        write_wrdata(os.path.join(d, f"cal_{tag}.txt"), cal_data(vdd=1.62, **base),
                     CAL_NAMES)
    posts.cal(d, 1.62)
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["trim_code"] == 77


@pytest.mark.xfail(strict=True, raises=ValueError, reason=(
    "listed miss: offset_after_lock counts an edge as fired only if out is high 9 ns "
    "after it, so it cannot measure a record cut off a few ns after the deciding edge "
    "(as the first cal deck's stop at v(done)*v(out) > 0.9 did). Fixed at the deck: "
    "benches/cal.sp now runs each record past the end of the out pulse"))
def test_cal_record_ended_by_the_bench_stop(tmp_path, capsys):
    d = str(tmp_path)
    for tag, base in CAL_OK.items():
        write_wrdata(os.path.join(d, f"cal_{tag}.txt"),
                     cal_data(stop=True, out_at_done=False, **base), CAL_NAMES)
    try:
        posts.cal(d, VDD)
    except ValueError as exc:
        # the listed miss, not another ValueError (a missing column, say)
        assert "never fires" in str(exc), f"fails for another reason: {exc}"
        raise
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3612, abs=1.5e-3)


@pytest.mark.parametrize("code", [65, 63, 0, 127])
def test_cal_before_not_mid_code_raises(tmp_path, code):
    write_cal(str(tmp_path), before={"code": code})
    with pytest.raises(ValueError, match="mid code"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("after, shorted", [(77, 76), (76, 77), (77, 13)])
def test_cal_codes_differ_raises(tmp_path, after, shorted):
    write_cal(str(tmp_path), after={"code": after}, shorted={"code": shorted})
    with pytest.raises(ValueError, match="codes"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("tag", ["before", "after", "shorted"])
def test_cal_never_fires_raises(tmp_path, tag):
    write_cal(str(tmp_path), **{tag: {"fire": False}})
    with pytest.raises(ValueError, match="never fires"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("tag", ["before", "after", "shorted"])
def test_cal_missing_file_raises(tmp_path, tag):
    write_cal(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), f"cal_{tag}.txt"))
    with pytest.raises(FileNotFoundError):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("missing", ["v(vth)", "v(vths)", "v(clk)", "v(t6)"])
def test_cal_missing_column_raises(tmp_path, missing):
    d = str(tmp_path)
    write_cal(d)
    names = [n for n in CAL_NAMES if n != missing]
    write_wrdata(os.path.join(d, "cal_shorted.txt"), cal_data(**CAL_OK["shorted"]), names)
    with pytest.raises(ValueError, match="no column"):
        posts.cal(d, VDD)


def test_cal_empty_file_raises(tmp_path):
    d = str(tmp_path)
    write_cal(d)
    open(os.path.join(d, "cal_after.txt"), "w").close()
    with pytest.raises(ValueError, match="empty"):
        posts.cal(d, VDD)


# =========================================================================== main

@pytest.mark.parametrize("argv", [["posts"], ["posts", "power"], ["posts", "Cal"],
                                  ["posts", "cal", "channel"], ["posts", ""]])
def test_main_wrong_arguments_exit(argv, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as exc:
        posts.main(argv)
    assert exc.value.code not in (0, None)      # a usage message: a failing exit


@pytest.mark.parametrize("bench", ["channel", "cal"])
def test_main_without_signoff_dir_raises(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        posts.main(["posts", bench])
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        posts.main(["posts", bench])


@pytest.mark.parametrize("bench", ["channel", "cal"])
def test_main_without_signoff_vdd_raises(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        posts.main(["posts", bench])


def test_main_garbled_vdd_raises(monkeypatch, tmp_path):
    write_cal(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError):
        posts.main(["posts", "cal"])


def test_main_runs_the_bench(monkeypatch, tmp_path, capsys):
    write_cal(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    posts.main(["posts", "cal"])
    assert figures(capsys, CAL_FIGURES)["offset_shorted_mV"] == pytest.approx(0.3612,
                                                                      abs=1.5e-3)


def _module(tmp_path, bench, env_extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, "-m", "aucal.posts", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_module_as_signoff_calls_it(tmp_path):
    write_channel(str(tmp_path), T_LINEAR)
    r = _module(tmp_path, "channel", {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert r.returncode == 0, r.stderr
    assert "t_cross_3nA_us = 1.4286" in r.stdout.splitlines()
    assert "works = 1" in r.stdout.splitlines()


@pytest.mark.parametrize("env", [{"SIGNOFF_VDD": "1.8"}, {}])
def test_module_fails_without_run_folder(tmp_path, env):
    r = _module(tmp_path, "channel", env)
    assert r.returncode != 0
    assert "SIGNOFF_DIR" in r.stderr


def test_module_fails_on_a_missing_file(tmp_path):
    r = _module(tmp_path, "cal", {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert r.returncode != 0
    assert "cal_before.txt" in r.stderr
    assert r.stdout == ""
