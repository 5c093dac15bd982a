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
CAL_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
             "v(vths)", "v(clk)", "v(ph)"] + TRIM
CH_FIGURES = {"works", "t_cross_1nA_us", "t_cross_3nA_us", "t_cross_10nA_us",
              "inv_tsat_nonlin_pct", "lock_cycles", "trim_code", "trim_code_spread",
              "col_min_V", "short_pulses"}
CAL_FIGURES = {"offset_before_mV", "offset_after_mV", "offset_after_signed_mV",
               "offset_shorted_mV", "offset_shorted_signed_mV", "cal_vs_op_mV",
               "lock_cycles", "trim_code", "ramp_after_mV_per_clock",
               "ramp_shorted_mV_per_clock"}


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


def trim_points(code, t_change, vdd, start=64, mid_code=None, t_mid=None, later=()):
    """The trim pins: `start` from t = 0, optionally `mid_code` at t_mid, `code` at
    t_change, then each (time, code) of `later`."""
    out = {}
    for k, name in enumerate(TRIM):
        bit = 6 - k
        v0 = vdd if (start >> bit) & 1 else 0.0
        ch = []
        if mid_code is not None and t_mid is not None and t_mid > 0:
            ch.append((t_mid, mid_code))
        ch.append((t_change, code))
        ch.extend(later)
        out[name] = levels(v0, [(t, vdd if (c >> bit) & 1 else 0.0) for t, c in ch])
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


def kick_points(t_end, a, r=lambda tf: 0.0):
    """The comparator reset's kick on an input line: after each falling clock edge (mid
    level tf) 0 at tf - 0.1 ns, `a` at tf + 0.1 ns, a/3 at tf + 3 ns, and from
    tf + 8 ns the residue r(tf), held across the read (tf + 9.7 ns, 0.3 ns before the
    next rising edge at tf + 10 ns) to tf + 10.1 ns (the edge's end) and gone at
    tf + 10.4 ns. With r = 0 the kick is gone 1.7 ns before the read; the line is
    at `a` or a/3 (not at r) at and just after the falling edge, and at 0 at the
    falling edge's old read, 0.3 ns before it."""
    pts = [(0.0, 0.0)]
    for tf in clock_falls(t_end):
        pts += [(tf - 0.1 * NS, 0.0), (tf + 0.1 * NS, a), (tf + 3 * NS, a / 3),
                (tf + 8 * NS, r(tf)), (tf + 10.1 * NS, r(tf)), (tf + 10.4 * NS, 0.0)]
    return pts


# The three ramps of the cal record: (d0, step a clock, edge of the first decision).
# The post reads diff = col - vths 0.3 ns (0.015 clock) before each rising edge, on a
# line through d0 at the ramp's first edge: d0 - (j - 0.015) step at edge j, so the
# fitted midpoint of edges j_fire - 1 and j_fire is d0 - (j_fire - 0.515) step.
# after (phase 3): 0.08 mV a clock from +2 mV, fires at j = 32 -> -0.5188 mV
# shorted (phase 5): the same, fires at j = 21 -> +0.3612 mV; cal_vs_op 0.88 mV
# before (phase 7): 0.5 mV a clock from +10 mV, fires at j = 16 -> +2.2575 mV (a
#   comparator of +2.3 mV: at the rising edges themselves the bracket is (2.5, 2.0))
RAMPS = {3: (2 * MV, 0.08 * MV, 32), 5: (2 * MV, 0.08 * MV, 21), 7: (10 * MV, 0.5 * MV, 16)}
KICK = (-60 * MV, -40 * MV)     # the reset's kick on col and on vth (kick_points)


def cal_record(*, vdd=VDD, lock=31, code=77, vth=0.8, ramps=None, fire=(3, 5, 7),
               kick=(0.0, 0.0), residue=None, noise=None, vth_shift=0.0, held=True,
               moved_code=None, before_code=64, phases=tuple(range(8)), cut=False,
               out_delay=3 * NS):
    """The cal bench's one record (benches/cal.sp), phases marked by v(ph):
    0 reset released at 100 ns, calibration, done after `lock` rising edges (the pixel
      held in reset: rst_b low, unless held=False: high for two clocks mid-way);
    1 a coarse decision in operation (an out pulse of two clocks); 2 an approach;
    3 the fine ramp in operation, out high from 3 ns after its first decision to 3 ns
      after the next edge; 4 a coarse decision with the inputs driven alike;
    5 that fine ramp, out high from its decision to 3 ns after phase 6's first edge;
    6 rst_n low, done low and the code at before_code, rst_n high 25 ns after the
      next rising edge, done after three more edges, a coarse decision;
    7 the before ramp, to one clock past its decision.
    ramps: RAMPS with overrides {phase: (d0, step, j_fire)}; a phase not in `fire`
    never decides. kick = (a_col, a_vth) after every falling edge (kick_points);
    residue = {phase: (r_col, r_vth)} left across the reads of that phase's ramp;
    noise = {phase: [per-read offsets of col, last reads before the decision]}.
    moved_code: the code from phase 4 on. phases: the marker values in turn (to drop
    or swap one). cut: the record ends 4 ns after the before ramp's decision.
    out_delay: from a ramp's deciding edge to out's rise (3 ns; a slow decision more).
    v(vths) is the threshold source at vth; v(vth) = v(vths) + vth_shift + its kick."""
    rp = {**RAMPS, **(ramps or {})}
    e = edge
    td0 = done_start(lock)
    starts, pulses, diff = {}, [], [(0.0, COL_RESET - vth), (td0 + 1 * NS, COL_RESET - vth)]
    ramp_edges = {}

    def ramp(p, n_s):
        d0, step, jf = rp[p]
        if p not in fire:
            jf = 40
        ramp_edges[p] = [e(n_s + j) for j in range(jf + 1)]
        diff.extend([(e(n_s - 1), d0 + step), (e(n_s + jf + 1), d0 - (jf + 1) * step)])
        return jf

    starts[1] = td0 + 1 * NS
    pulses.append((e(lock + 5) + 3 * NS, e(lock + 6) + 3 * NS))
    diff += [(e(lock + 2), 40 * MV), (e(lock + 6), 0.0)]
    starts[2] = e(lock + 6) + 3.2 * NS
    diff += [(e(lock + 7), COL_RESET - vth), (e(lock + 8), 30 * MV)]
    n3 = lock + 10
    starts[3] = e(n3) - 5 * NS
    jf = ramp(3, n3)
    if 3 in fire:
        pulses.append((e(n3 + jf) + out_delay, e(n3 + jf + 1) + 3 * NS))
    n4 = n3 + jf + 2
    starts[4] = e(n3 + jf + 1) + 3.2 * NS
    pulses.append((e(n4 + 3) + 3 * NS, e(n4 + 5) + 3 * NS))
    diff += [(e(n4), 12 * MV), (e(n4 + 4), 8 * MV)]
    n5 = n4 + 6
    starts[5] = e(n4 + 5) + 3.2 * NS
    jf5 = ramp(5, n5)
    n6 = n5 + jf5 + 1
    starts[6] = e(n6) + 0.2 * NS
    if 5 in fire:
        pulses.append((e(n5 + jf5) + out_delay, e(n6 + 1) + 3 * NS))
    pulses.append((e(n6 + 8) + 3 * NS, e(n6 + 10) + 3 * NS))
    diff += [(e(n6 + 1), 60 * MV), (e(n6 + 9), 30 * MV)]
    td1 = e(n6 + 4) + 10.2 * NS
    n7 = n6 + 11
    starts[7] = e(n6 + 10) + 3.2 * NS
    jf7 = ramp(7, n7)
    if 7 in fire:
        pulses.append((e(n7 + jf7) + out_delay, None))
    t_end = e(n7 + jf7) + 4 * NS if cut else e(n7 + jf7 + 1) + 1 * NS

    res = residue or {}
    nz = {}
    for p, values in (noise or {}).items():
        reads = ramp_edges[p][:-1]
        for tr, v in zip(reads[len(reads) - len(values):], values):
            nz[round((tr - 10 * NS) / NS, 1)] = v

    def residue_at(tf, side):
        for p, edges_p in ramp_edges.items():
            if any(abs(tf + 10 * NS - x) < 1 * NS for x in edges_p):
                base = res.get(p, (0.0, 0.0))[side]
                return base + (nz.get(round(tf / NS, 1), 0.0) if side == 0 else 0.0)
        return 0.0

    rstb = [(td0 + 0.3 * NS, vdd)]
    if not held:
        rstb = [(e(10), vdd), (e(12), 0.0)] + rstb
    later = [(starts[4], moved_code)] if moved_code is not None else []
    later.append((starts[6] + 0.8 * NS, before_code))
    tcode = trim_points(code, td0 - 40 * NS, vdd, mid_code=96, t_mid=td0 - 300 * NS,
                        later=later)
    signals = {
        "v(rst_n)": levels(0.0, [(100 * NS, vdd), (starts[6] + 0.5 * NS, 0.0),
                                 (e(n6 + 1) + 25 * NS, vdd)]),
        "v(xch.rst_b)": levels(0.0, rstb),
        "v(out)": pulses_points(pulses, vdd),
        "v(done)": levels(0.0, [(td0, vdd), (starts[6] + 0.8 * NS, 0.0), (td1, vdd)]),
        "v(vths)": [(0.0, vth), (t_end, vth)],
        "v(clk)": clock(t_end, vdd),
        "v(ph)": levels(0.0, [(starts[p], v) for p, v in zip(range(1, 8), phases[1:])]),
        "diff": sorted(diff),
        "kick col": kick_points(t_end, kick[0], lambda tf: residue_at(tf, 0)),
        "kick vth": kick_points(t_end, kick[1], lambda tf: residue_at(tf, 1)),
    }
    signals.update(tcode)
    data = sample(signals, t_end)
    d, kick_col, kick_vth = data.pop("diff"), data.pop("kick col"), data.pop("kick vth")
    data["v(col)"] = data["v(vths)"] + d + kick_col
    data["v(vth)"] = data["v(vths)"] + vth_shift + kick_vth
    return data


def write_cal(d, **kw):
    return write_wrdata(os.path.join(d, "cal.txt"), cal_record(**kw), CAL_NAMES)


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
    cycles, t_rel, t_done = posts.lock_of(data, VDD, "v(rst_n)")
    assert cycles == lock
    assert t_rel == pytest.approx(100.1 * NS, abs=1e-12)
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
    cycles, t_rel, t_done = posts.lock_of(data, VDD, "v(rst_n)")
    assert cycles == first
    assert t_rel == pytest.approx(100.1 * NS, abs=1e-12)        # the first release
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


# =========================================================================== ramp_offset

def ramp_of(data, p):
    return posts.ramp_offset(data, VDD, posts.phase_spans(data, range(8))[p])


@pytest.mark.parametrize("d0, step, j_fire, want, vos", [
    (10 * MV, 0.5 * MV, 16, 2.2575 * MV, 2.3 * MV),     # fires with col above vth: +
    (2 * MV, 0.08 * MV, 47, -1.7188 * MV, -1.7 * MV),   # fires with col below vth: -
    (2 * MV, 0.08 * MV, 4, 1.7212 * MV, 1.71 * MV),     # four reads before it
])
def test_ramp_offset_known(d0, step, j_fire, want, vos):
    # want = d0 - (j_fire - 0.515) step: the fitted reads 0.3 ns before the rising
    # edges (cal_record); the rising edges themselves are 0.015 step lower
    data = cal_record(ramps={3: (d0, step, j_fire)})
    got, fall = ramp_of(data, 3)
    assert got == pytest.approx(want, abs=1e-4 * step)
    assert fall == pytest.approx(step, rel=1e-6)
    # the comparator's own offset is bracketed by the diffs at the rising edges, where it
    # decides; the reads come 0.3 ns (0.015 clock) earlier on the falling ramp
    assert abs(got - 0.015 * step - vos) < step / 2
    assert np.sign(got) == np.sign(vos)


@pytest.mark.parametrize("vth, vth_shift", [
    (0.80, 0.0),
    (0.65, 0.0),
    (0.80, 1.3 * MV),          # v(vth) above v(vths): reading v(vth) would be off
    (0.80, -1.3 * MV),
])
def test_ramp_offset_uses_col_minus_vths(vth, vth_shift):
    data = cal_record(vth=vth, vth_shift=vth_shift)
    assert ramp_of(data, 3)[0] == pytest.approx(-0.5188 * MV, abs=1e-8)


def test_ramp_offset_needs_vths():
    data = cal_record()
    del data["v(vths)"]
    with pytest.raises(KeyError):
        ramp_of(data, 3)


@pytest.mark.parametrize("kick", [KICK, (60 * MV, 40 * MV)])
def test_ramp_offset_reads_before_the_rising_edge(kick):
    # the reset kicks col and vth after each falling edge, gone 1.7 ns before the read:
    # the figure is the kick-free one; a read at or after the falling edge sees the kick
    data = cal_record(kick=kick)
    got = ramp_of(data, 3)[0]
    assert got == pytest.approx(ramp_of(cal_record(), 3)[0], abs=1e-9)
    assert got == pytest.approx(-0.5188 * MV, abs=1e-8)
    # the construction: the kick is on the lines at and just after the falling edge
    t = data["time"]
    e = ramp_edge(data, 3, 32)
    col_minus_vths = data["v(col)"] - data["v(vths)"]
    at = {name: np.interp(x, t, col_minus_vths) for name, x in
          (("read", e - 0.3 * NS), ("after fall", e - 10 * NS + 0.3 * NS),
           ("before fall", e - 10.3 * NS))}
    assert at["read"] == pytest.approx(2 * MV - (32 - 0.015) * 0.08 * MV, abs=1e-9)
    assert abs(at["after fall"] - at["before fall"]) > 0.9 * abs(kick[0])


def ramp_edge(data, p, j):
    """Time of the j-th rising clock edge of phase p's ramp."""
    t0, _ = posts.phase_spans(data, range(8))[p]
    rise = [x for x in posts.measure.edges(data["time"], data["v(clk)"], VDD / 2, "rise")
            if x - 0.3 * NS > t0]
    return rise[j]


@pytest.mark.parametrize("residue", [(0.7 * MV, 0.7 * MV), (-0.7 * MV, -0.7 * MV),
                                     (0.7 * MV, 0.0)])
def test_ramp_offset_includes_the_kick_residue(residue):
    # a residue of the kick still on col (and on vth) across the read: the comparator's
    # own doing, so part of its offset: want + r_col (col - vth would cancel it)
    data = cal_record(kick=KICK, residue={3: residue})
    assert ramp_of(data, 3)[0] == pytest.approx(-0.5188 * MV + residue[0], abs=1e-8)
    t = data["time"]
    e = ramp_edge(data, 3, 32)
    read = np.interp(e - 0.3 * NS, t, data["v(col)"] - data["v(vths)"])
    assert read == pytest.approx(2 * MV - (32 - 0.015) * 0.08 * MV + residue[0], abs=1e-9)
    assert np.interp(e - 0.3 * NS, t, data["v(vth)"] - data["v(vths)"]) == \
        pytest.approx(residue[1], abs=1e-12)


def test_ramp_offset_reads_out_of_order():
    # first cut's second failure: reads at successive edges out of order by about
    # 0.1 mV of kick memory. +-0.1 mV on the last 8 reads before the decision, a
    # pattern of zero mean and no trend: the two reads before the decision rise, and
    # the fitted line is the noiseless ramp
    pattern = [+1, -1, -1, +1, +1, -1, -1, +1]
    data = cal_record(noise={3: [0.1 * MV * x for x in pattern]})
    t = data["time"]
    reads = [np.interp(ramp_edge(data, 3, j) - 0.3 * NS, t,
                       data["v(col)"] - data["v(vths)"]) for j in (30, 31)]
    assert reads[1] > reads[0]
    got, fall = ramp_of(data, 3)
    assert got == pytest.approx(-0.5188 * MV, abs=1e-8)
    assert fall == pytest.approx(0.08 * MV, rel=1e-6)


def test_ramp_offset_confined_to_its_phase():
    # each phase's out pulses and levels are its own: the shorted ramp (phase 5) reads
    # the same whatever phase 3 does, and the other way round
    a = ramp_of(cal_record(ramps={3: (2 * MV, 0.08 * MV, 10)}), 5)[0]
    b = ramp_of(cal_record(ramps={3: (2 * MV, 0.08 * MV, 40)}), 5)[0]
    assert a == pytest.approx(b, abs=1e-9)
    assert a == pytest.approx(0.3612 * MV, abs=1e-8)
    c = ramp_of(cal_record(ramps={5: (2 * MV, 0.08 * MV, 5)}), 3)[0]
    assert c == pytest.approx(-0.5188 * MV, abs=1e-8)


@pytest.mark.parametrize("delay", [0.5 * NS, 9.5 * NS, 18 * NS])
def test_ramp_offset_slow_decision(delay):
    # out rising late after its edge (a decision at a fraction of a mV at fast_hot took
    # 9.1 ns): still that edge's decision, as the latch holds it to the next edge
    for p, want in ((3, -0.5188), (5, 0.3612), (7, 2.2575)):
        assert ramp_of(cal_record(out_delay=delay), p)[0] == pytest.approx(want * MV,
                                                                          abs=1e-8)


def test_ramp_offset_never_fires_raises():
    data = cal_record(fire=(5, 7))
    with pytest.raises(ValueError, match="never fired"):
        ramp_of(data, 3)


def test_ramp_offset_fires_too_early_raises():
    data = cal_record(ramps={3: (2 * MV, 0.08 * MV, 3)})
    with pytest.raises(ValueError, match="fewer than 4"):
        ramp_of(data, 3)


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


def garble(path, line):
    """Spoil one number of a wrdata file: 'e-' -> 'x-' on the given line."""
    with open(path) as fh:
        lines = fh.readlines()
    lines[line] = lines[line].replace("e-", "x-", 1)
    with open(path, "w") as fh:
        fh.writelines(lines)


def test_channel_garbled_file_raises(tmp_path):
    d = str(tmp_path)
    write_channel(d, T_LINEAR)
    garble(os.path.join(d, "ch_10n.txt"), 40)
    with pytest.raises(ValueError, match="non-numeric"):
        posts.channel(d, VDD)


# =========================================================================== cal

def run_cal(tmp_path, capsys, vdd=VDD, **kw):
    write_cal(str(tmp_path), vdd=vdd, **kw)
    posts.cal(str(tmp_path), vdd)
    return figures(capsys, CAL_FIGURES)


def test_cal_known(tmp_path, capsys):
    f = run_cal(tmp_path, capsys)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(0.5188, abs=1.5e-3)      # |-0.5188|
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.88, abs=1.5e-3)       # |-0.5188 - 0.3612|
    assert f["lock_cycles"] == 31        # the first release's, not the cal_en = 0 lock's
    assert f["trim_code"] == 77
    assert f["ramp_after_mV_per_clock"] == pytest.approx(0.08, abs=1e-4)
    assert f["ramp_shorted_mV_per_clock"] == pytest.approx(0.08, abs=1e-4)


def test_cal_one_calibration_feeds_both_offsets(tmp_path, capsys):
    # first cut's first failure: two calibrations in one run ended at different codes
    # and the seed gave no value. One calibration a run: the operation and
    # driven-alike ramps share its code, and both offsets come out of one record
    f = run_cal(tmp_path, capsys, code=13, lock=29)
    assert f["trim_code"] == 13
    assert f["lock_cycles"] == 29
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(0.3612, abs=1.5e-3)


@pytest.mark.parametrize("moved", [76, 78, 64])
def test_cal_code_moved_after_lock_raises(tmp_path, moved):
    write_cal(str(tmp_path), moved_code=moved)
    with pytest.raises(ValueError, match="moved after lock"):
        posts.cal(str(tmp_path), VDD)


def test_cal_known_on_kicked_lines(tmp_path, capsys):
    f = run_cal(tmp_path, capsys, kick=KICK, vth_shift=1.0 * MV)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.88, abs=1.5e-3)


@pytest.mark.parametrize("r_after, r_shorted, after, shorted", [
    (0.7 * MV, 0.0, -0.5188 + 0.7, 0.3612),          # +0.1812, +0.3612: cal_vs_op 0.18
    (0.0, 0.7 * MV, -0.5188, 0.3612 + 0.7),          # -0.5188, +1.0612: cal_vs_op 1.58
    (-0.7 * MV, 0.7 * MV, -0.5188 - 0.7, 0.3612 + 0.7),
])
def test_cal_includes_the_kick_residue(tmp_path, capsys, r_after, r_shorted, after,
                                       shorted):
    # a known residue on col at the reads of one ramp or the other (unequal, both orders)
    f = run_cal(tmp_path, capsys, kick=KICK,
                residue={3: (r_after, r_after), 5: (r_shorted, r_shorted)})
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(after, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(abs(after), abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(abs(shorted), abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(abs(after - shorted), abs=1.5e-3)


def test_cal_signs_swapped(tmp_path, capsys):
    # before fires below vth (j = 26: -2.7425 mV), after above (j = 20: +0.4412 mV),
    # shorted below (j = 30: -0.3588 mV)
    f = run_cal(tmp_path, capsys, lock=33,
                ramps={7: (10 * MV, 0.5 * MV, 26), 3: (2 * MV, 0.08 * MV, 20),
                       5: (2 * MV, 0.08 * MV, 30)})
    assert f["offset_before_mV"] == pytest.approx(-2.7425, abs=1.5e-3)
    assert f["offset_after_mV"] == pytest.approx(0.4412, abs=1.5e-3)
    assert f["offset_after_signed_mV"] == pytest.approx(0.4412, abs=1.5e-3)
    assert f["offset_shorted_mV"] == pytest.approx(0.3588, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(-0.3588, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.80, abs=1.5e-3)       # |0.4412 + 0.3588|
    assert f["lock_cycles"] == 33


def test_cal_ramp_rate_printed(tmp_path, capsys):
    # the fine ramps' fall a clock as fitted: 0.1 and 0.05 mV (not swapped)
    f = run_cal(tmp_path, capsys, ramps={3: (2 * MV, 0.1 * MV, 20),
                                         5: (2 * MV, 0.05 * MV, 30)})
    assert f["ramp_after_mV_per_clock"] == pytest.approx(0.1, abs=1e-4)
    assert f["ramp_shorted_mV_per_clock"] == pytest.approx(0.05, abs=1e-4)
    assert f["offset_after_signed_mV"] == pytest.approx(2 - 19.485 * 0.1, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(2 - 29.485 * 0.05, abs=1.5e-3)


def test_cal_vdd_1v62(tmp_path, capsys):
    f = run_cal(tmp_path, capsys, vdd=1.62)
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["trim_code"] == 77


@pytest.mark.xfail(strict=True, raises=ValueError, reason=(
    "listed miss: ramp_offset counts an edge as fired only if out is high 19.5 ns "
    "after it (just before the next edge), so it cannot read a record cut off a few ns "
    "after the deciding edge (as the first cal deck's stop at v(done)*v(out) > 0.9 left "
    "it). Fixed at the deck: benches/cal.sp runs each ramp to one clock past its "
    "decision"))
def test_cal_record_ended_by_the_bench_stop(tmp_path, capsys):
    write_cal(str(tmp_path), cut=True)
    try:
        posts.cal(str(tmp_path), VDD)
    except ValueError as exc:
        # the listed miss, not another ValueError (a missing column, say)
        assert "never fired" in str(exc), f"fails for another reason: {exc}"
        raise
    f = figures(capsys, CAL_FIGURES)
    assert f["offset_before_mV"] == pytest.approx(2.2575, abs=1.5e-3)


def test_cal_pixel_not_held_raises(tmp_path):
    # review R12: the cal line never reached the pixel
    write_cal(str(tmp_path), held=False)
    with pytest.raises(ValueError, match="not held in reset"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("code", [65, 63, 0, 127])
def test_cal_before_not_mid_code_raises(tmp_path, code):
    write_cal(str(tmp_path), before_code=code)
    with pytest.raises(ValueError, match="mid code"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("p", [3, 5, 7])
def test_cal_never_fires_raises(tmp_path, p):
    write_cal(str(tmp_path), fire=tuple(x for x in (3, 5, 7) if x != p))
    with pytest.raises(ValueError, match="never fired"):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("phases, match", [
    ((0, 1, 2, 3, 4, 4, 6, 7), "phase 5 is missing"),
    ((0, 1, 2, 3, 4, 5, 6, 6), "phase 7 is missing"),
    ((0, 1, 2, 5, 4, 3, 6, 7), "out of order"),
    ((0, 1, 2, 3, 4, 5, 6, 2), "not one stretch"),
    ((0, 1, 2, 3, 4, 5.5, 6, 7), "between phases"),
])
def test_cal_phase_marker_raises(tmp_path, phases, match):
    write_cal(str(tmp_path), phases=phases)
    with pytest.raises(ValueError, match=match):
        posts.cal(str(tmp_path), VDD)


def test_cal_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        posts.cal(str(tmp_path), VDD)


@pytest.mark.parametrize("missing", ["v(vths)", "v(clk)", "v(t6)", "v(ph)", "v(xch.rst_b)"])
def test_cal_missing_column_raises(tmp_path, missing):
    d = str(tmp_path)
    names = [n for n in CAL_NAMES if n != missing]
    write_wrdata(os.path.join(d, "cal.txt"), cal_record(), names)
    with pytest.raises(ValueError, match="no column"):
        posts.cal(d, VDD)


def test_cal_empty_file_raises(tmp_path):
    d = str(tmp_path)
    open(os.path.join(d, "cal.txt"), "w").close()
    with pytest.raises(ValueError, match="empty"):
        posts.cal(d, VDD)


def test_cal_garbled_file_raises(tmp_path):
    garble(write_cal(str(tmp_path)), 60)
    with pytest.raises(ValueError, match="non-numeric"):
        posts.cal(str(tmp_path), VDD)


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
    assert "cal.txt" in r.stderr
    assert r.stdout == ""
