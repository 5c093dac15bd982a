"""Tests of aucal.posts (the channel, cal and power-up benches' post scripts) on synthetic
waveforms.

The waveforms are built here as piecewise-linear signals on the bench's time base (50 MHz
clock rising at 10 ns + k x 20 ns with 200 ps edges, reset released at 100 ns (185 ns,
mid clock-low, in the channel record), the FSM's outputs changing 300 ps after a falling clock edge) and written as ngspice wrdata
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
            "v(vths)", "v(clk)", "v(iph)"] + TRIM
CAL_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
             "v(vths)", "v(clk)", "v(ph)"] + TRIM
CH_FIGURES = {"works", "t_cross_1nA_us", "t_cross_3nA_us", "t_cross_10nA_us",
              "inv_tsat_nonlin_pct", "latency_ns", "lock_cycles", "trim_code",
              "col_min_V", "short_pulses", "col_vth_decide_10nA_mV",
              "col_vth_before_10nA_mV", "col_vth_decide_3nA_mV", "col_vth_before_3nA_mV",
              "col_vth_decide_1nA_mV", "col_vth_before_1nA_mV", "offset_in_use_signed_mV",
              "offset_in_use_mV"}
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

CH_RELEASE = 185 * NS    # the channel bench releases reset mid clock-low, as the cal bench


def ch_edge(n):
    """Mid-level time of the n-th rising clock edge after the channel record's release
    at 185 ns (190.1 ns is the first)."""
    return (170.1 + 20.0 * n) * NS


def ch_done_start(lock):
    """done starts to rise 300 ps after the falling clock edge that follows edge `lock`
    (mid level 100 ps later)."""
    return ch_edge(lock) + 10.2 * NS


def channel_record(*, vdd=VDD, lock=31, code=77, tsat=None, col_end=0.45, vth=0.8,
                   widths=20 * NS, currents=(10.0, 3.0, 1.0), change=0.6 * NS,
                   released=True, locks=True, held=True, moved_code=None, stop=False,
                   kick=False, cut=None, vth_pin=0.0):
    """The channel bench's one record (benches/channel.sp): reset released at 185 ns,
    calibration (two out decisions, a 2 ns glitch, the column dipping to 0.1 V, the
    trim moving, rst_b held low by cal unless held=False), lock after `lock` rising
    edges (done), then one integration a current in `currents` (v(iph), nA): rst_b
    rises 0.3 ns after done starts (and 0.3 ns after each out pulse starts to fall),
    out rises tsat[k] after rst_b (mid levels) for widths[k], rst_b falls 0.3 ns after
    out starts to rise; the column falls linearly from its reset level to col_end[k]
    at out's rise and is back 5 ns later (or as the next release comes). The current
    steps to the next one `change` after out starts to rise (rst_b low from 0.5 ns; a
    negative or large `change` lands while the pixel integrates). The record ends
    just after the last out pulse falls through vdd/2, as the bench stops it.
    tsat, col_end, widths: a value or one a current. kick: the column kicked 0.2 V
    below col_end 1 ns after out starts to rise (rst_b low). moved_code: the code
    from 50 ns before the last out rise on. stop: the record ends at the first sample
    where done x out exceeds 0.9 V (the first channel deck's stop). cut: the number of
    crossings the record holds; the next integration runs to the bench's cap (1.5 x
    its tsat) without one. None: all. v(vths), the threshold source, is at vth; the
    pin v(vth) is vth_pin above it."""
    n = len(currents)

    def each(x):
        return tuple(x) if isinstance(x, (tuple, list)) else (x,) * n

    tsat, col_end, widths = each(tsat if tsat is not None else 1 * US), each(col_end), \
        each(widths)
    e = ch_edge
    td0 = ch_done_start(lock)
    pulses = [(r, f) for r, f in ((e(4) + 3 * NS, e(5) + 3 * NS),
                                  (e(9) + 3 * NS, e(11) + 3 * NS),
                                  (e(14) + 12 * NS, e(14) + 14 * NS)) if f < td0 - 10 * NS]
    rb = [] if held else [(e(10), vdd), (e(12), 0.0)]
    col = [(0.0, COL_RESET), (40 * NS, COL_RESET), (50 * NS, 0.1), (60 * NS, COL_RESET)]
    iph = [(0.0, currents[0])]
    t_rb0 = td0 + 0.3 * NS                      # rst_b starts to rise
    outs, t_end = [], None
    for k in range(n):
        t_rb = t_rb0 + EDGE / 2
        rb.append((t_rb0, vdd))
        if k == cut:
            # the bench's cap: 1.5 x the integration time, and no crossing
            t_end = t_rb + 1.5 * tsat[k]
            break
        t_out0 = t_rb + tsat[k] - EDGE / 2
        outs.append(t_out0)
        t_fall = t_out0 + widths[k]
        pulses.append((t_out0, t_fall))
        rb.append((t_out0 + 0.3 * NS, 0.0))
        t_back = min(t_out0 + 5 * NS, t_fall + 0.2 * NS)
        col += [(t_rb, COL_RESET), (t_out0 + EDGE / 2, col_end[k]),
                (t_out0 + 0.5 * NS, col_end[k])]
        if kick:
            col += [(t_out0 + 1 * NS, col_end[k] - 0.2), (t_out0 + 1.5 * NS, col_end[k])]
        col.append((t_back, COL_RESET))
        if k + 1 < n:
            tc = t_out0 + change
            iph += [(tc, currents[k]), (tc + 0.01 * NS, currents[k + 1])]
        t_rb0 = t_fall + 0.3 * NS
        t_end = t_fall + EDGE / 2 + 0.02 * NS
    iph.append((t_end, iph[-1][1]))
    col.append((max(t_end, col[-1][0]), COL_RESET))
    later = [(outs[-1] - 50 * NS, moved_code)] if moved_code is not None else []
    signals = {
        "v(rst_n)": levels(0.0, [(CH_RELEASE, vdd)] if released else []),
        "v(xch.rst_b)": levels(0.0, rb),
        "v(out)": pulses_points(pulses, vdd),
        "v(done)": levels(0.0, [(td0, vdd)] if locks else []),
        "v(col)": col,
        "v(vth)": [(0.0, vth + vth_pin), (t_end, vth + vth_pin)],
        "v(vths)": [(0.0, vth), (t_end, vth)],
        "v(clk)": clock(t_end, vdd),
        "v(iph)": iph,
    }
    signals.update(trim_points(code, td0 - 40 * NS, vdd, mid_code=96,
                               t_mid=td0 - 300 * NS, later=later))
    data = sample(signals, t_end, extra=fine(outs[0], EDGE) if stop else ())
    return truncate_at_stop(data) if stop else data


def write_channel(d, tsat=None, **kw):
    return write_wrdata(os.path.join(d, "ch.txt"), channel_record(tsat=tsat, **kw),
                        CH_NAMES)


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
               out_delay=3 * NS, through=7):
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
    through=5: the record ends one clock after phase 5's decision (cal_before = 0).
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
    if through == 7:
        pulses.append((e(n6 + 8) + 3 * NS, e(n6 + 10) + 3 * NS))
        diff += [(e(n6 + 1), 60 * MV), (e(n6 + 9), 30 * MV)]
        td1 = e(n6 + 4) + 10.2 * NS
        n7 = n6 + 11
        starts[7] = e(n6 + 10) + 3.2 * NS
        jf7 = ramp(7, n7)
        if 7 in fire:
            pulses.append((e(n7 + jf7) + out_delay, None))
        t_end = e(n7 + jf7) + 4 * NS if cut else e(n7 + jf7 + 1) + 1 * NS
    else:
        t_end = e(n6) + 1 * NS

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
    if through == 7:
        later.append((starts[6] + 0.8 * NS, before_code))
    tcode = trim_points(code, td0 - 40 * NS, vdd, mid_code=96, t_mid=td0 - 300 * NS,
                        later=later)
    if through == 7:
        rst_n = [(100 * NS, vdd), (starts[6] + 0.5 * NS, 0.0), (e(n6 + 1) + 25 * NS, vdd)]
        done = [(td0, vdd), (starts[6] + 0.8 * NS, 0.0), (td1, vdd)]
    else:
        rst_n, done = [(100 * NS, vdd)], [(td0, vdd)]
    signals = {
        "v(rst_n)": levels(0.0, rst_n),
        "v(xch.rst_b)": levels(0.0, rstb),
        "v(out)": pulses_points(pulses, vdd),
        "v(done)": levels(0.0, done),
        "v(vths)": [(0.0, vth), (t_end, vth)],
        "v(clk)": clock(t_end, vdd),
        "v(ph)": levels(0.0, [(starts[p], v) for p, v in zip(range(1, through + 1),
                                                             phases[1:])]),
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


def t_latency(q_fc, t_d_ns, residual_ns=0.0):
    """t_sat = Q / I + t_d at 10, 3, 1 nA, plus residual_ns x (2/3, -0.9, 7/30): that
    vector is orthogonal to (1, 1, 1) and to 1/I = (1/10, 1/3, 1), so it is the fit's
    whole residual and the fit still gives Q and t_d."""
    r = (2 / 3, -0.9, 7 / 30)
    return tuple((q_fc * 1e-15 / (i * 1e-9) + (t_d_ns + residual_ns * rk) * NS)
                 for i, rk in zip((10, 3, 1), r))


def run_channel(tmp_path, capsys, tsat=T_LINEAR, vdd=VDD, **kw):
    write_channel(str(tmp_path), tsat, vdd=vdd, **kw)
    posts.channel(str(tmp_path), vdd)
    return figures(capsys, CH_FIGURES)


def channel_raises(tmp_path, match, tsat=T_LINEAR, **kw):
    write_channel(str(tmp_path), tsat, **kw)
    with pytest.raises(ValueError, match=match):
        posts.channel(str(tmp_path), VDD)


def test_channel_linear_times(tmp_path, capsys):
    f = run_channel(tmp_path, capsys)
    assert f["works"] == 1
    assert f["t_cross_10nA_us"] == pytest.approx(0.4762, abs=1e-4)
    assert f["t_cross_3nA_us"] == pytest.approx(1.4286, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-4)
    assert f["inv_tsat_nonlin_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["lock_cycles"] == 31       # released mid clock-low at 185 ns, as cal
    assert f["trim_code"] == 77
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


@pytest.mark.parametrize("q_fc, t_d_ns, residual_ns", [
    (15.0, 63.0, 0.0),          # review R13's size: 1.563, 5.063, 15.063 us
    (15.0, -40.0, 0.0),         # a negative intercept keeps its sign
    (15.0, 63.0, 30.0),         # residuals (20, -27, 7) ns leave the fit alone
    (30.0, 126.0, -30.0),       # twice the charge and the latency
])
def test_channel_latency_known(tmp_path, capsys, q_fc, t_d_ns, residual_ns):
    tsat = t_latency(q_fc, t_d_ns, residual_ns)
    f = run_channel(tmp_path, capsys, tsat=tsat)
    assert f["latency_ns"] == pytest.approx(t_d_ns, abs=0.02)
    assert f["t_cross_10nA_us"] == pytest.approx(tsat[0] / US, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(tsat[2] / US, abs=1e-4)


def test_channel_latency_is_measured_from_rst_b(tmp_path, capsys):
    # t_sat runs from rst_b's rise, 0.4 ns after done's mid level, not from done; and
    # the out pulses' widths (here unequal) do not enter it
    f = run_channel(tmp_path, capsys, tsat=t_latency(15.0, 63.0),
                    widths=(20 * NS, 40 * NS, 60 * NS))
    assert f["latency_ns"] == pytest.approx(63.0, abs=0.02)
    assert f["t_cross_10nA_us"] == pytest.approx(1.563, abs=1e-4)


@pytest.mark.parametrize("tsat", [
    (1.5 * US, 0.5 * US, 3.0 * US),      # 10 nA slower than 3 nA
    (0.5 * US, 3.0 * US, 1.5 * US),      # 3 nA slower than 1 nA
    (3.0 * US, 1.5 * US, 0.5 * US),      # reversed
])
def test_channel_out_of_order_does_not_work(tmp_path, capsys, tsat):
    # the bench's order held (10, 3, 1 nA in turn), the crossing times did not
    f = run_channel(tmp_path, capsys, tsat=tsat)
    assert f["works"] == 0
    assert f["t_cross_10nA_us"] == pytest.approx(tsat[0] / US, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(tsat[2] / US, abs=1e-4)


@pytest.mark.parametrize("lock, code", [(31, 89), (29, 13), (33, 126), (30, 1)])
def test_channel_lock_and_code(tmp_path, capsys, lock, code):
    f = run_channel(tmp_path, capsys, lock=lock, code=code)
    assert f["lock_cycles"] == lock
    assert f["trim_code"] == code


@pytest.mark.parametrize("code", [0, 127])
def test_channel_lock_at_a_rail_raises(tmp_path, code):
    # review R12: the search kept every trial bit (or none) and ended at a rail
    channel_raises(tmp_path, "rail code", code=code)


@pytest.mark.parametrize("moved", [76, 78, 64])
def test_channel_code_moved_after_lock_raises(tmp_path, moved):
    channel_raises(tmp_path, "moved after lock", moved_code=moved)


def test_channel_pixel_not_held_raises(tmp_path):
    # review R12: the cal line never reached the pixel
    channel_raises(tmp_path, "not held in reset", held=False)


@pytest.mark.parametrize("change", [-50 * NS, -0.5 * NS, 21 * NS, 300 * NS])
def test_channel_current_change_while_integrating_raises(tmp_path, change):
    # before out rose (the pixel still integrating), or after the 20 ns out pulse
    # ended and rst_b rose again
    channel_raises(tmp_path, "not in reset", change=change)


@pytest.mark.parametrize("change", [0.6 * NS, 19 * NS])
def test_channel_current_change_in_reset(tmp_path, capsys, change):
    f = run_channel(tmp_path, capsys, change=change)
    assert f["t_cross_3nA_us"] == pytest.approx(1.4286, abs=1e-4)


@pytest.mark.parametrize("currents", [(10.0, 1.0, 3.0), (3.0, 10.0, 1.0),
                                      (10.0, 3.0, 3.0), (10.0, 3.3, 1.0)])
def test_channel_currents_out_of_order_raise(tmp_path, currents):
    channel_raises(tmp_path, "out of the bench's order", currents=currents)


def test_channel_extra_integration_raises(tmp_path):
    channel_raises(tmp_path, "4 integrations", currents=(10.0, 3.0, 1.0, 1.0),
                   tsat=T_LINEAR + (3 * US,))


@pytest.mark.parametrize("col_end, want", [((0.42, 0.35, 0.50), 0.35),
                                            ((0.35, 0.50, 0.42), 0.35),
                                            ((0.50, 0.42, 0.61), 0.42)])
def test_channel_col_min_while_integrating(tmp_path, capsys, col_end, want):
    # the record dips to 0.1 V before the release and is kicked 0.2 V below col_end
    # at each crossing, both with the pixel in reset
    f = run_channel(tmp_path, capsys, col_end=col_end, kick=True)
    assert f["col_min_V"] == pytest.approx(want, abs=1e-4)


@pytest.mark.parametrize("widths, want", [
    ((20 * NS, 20 * NS, 2 * NS), 1),             # one 2 ns out pulse after lock
    ((2 * NS, 20 * NS, 8 * NS), 2),              # counted over the record
    ((12 * NS, 20 * NS, 40 * NS), 0),            # longer than half a clock
])
def test_channel_short_pulses_after_lock(tmp_path, capsys, widths, want):
    f = run_channel(tmp_path, capsys, widths=widths)
    assert f["short_pulses"] == want
    # the crossing is still out's rise after the pixel's release
    assert f["t_cross_3nA_us"] == pytest.approx(1.4286, abs=1e-4)
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-4)


def test_channel_vdd_1v62(tmp_path, capsys):
    f = run_channel(tmp_path, capsys, vdd=1.62)
    assert f["works"] == 1
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-4)
    assert f["trim_code"] == 77


@pytest.mark.xfail(strict=True, raises=ValueError, reason=(
    "listed miss: posts.channel times out's rise at vdd/2 and cannot measure a record "
    "cut off before out reaches vdd/2 (as the first channel deck's stop at "
    "v(done)*v(out) > 0.9 did). Fixed at the deck: benches/channel.sp runs its one "
    "record to the end of the 1 nA out pulse; the post script itself still raises here"))
def test_channel_record_ended_by_the_bench_stop(tmp_path, capsys):
    f = run_channel(tmp_path, capsys, stop=True)
    assert f["works"] == 1
    assert f["t_cross_10nA_us"] == pytest.approx(0.4762, abs=1e-3)
    assert f["t_cross_1nA_us"] == pytest.approx(3.3333, abs=1e-3)


@pytest.mark.parametrize("cut, amps", [(0, "10"), (1, "3"), (2, "1")])
def test_channel_no_crossing_raises(tmp_path, cut, amps):
    # the bench capped that integration's wait
    channel_raises(tmp_path, f"no crossing at {amps} nA", cut=cut)


@pytest.mark.parametrize("kw, match", [({"locks": False}, "never locks"),
                                       ({"released": False}, "never released")])
def test_channel_no_lock_or_release_raises(tmp_path, kw, match):
    channel_raises(tmp_path, match, **kw)


def test_channel_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        posts.channel(str(tmp_path), VDD)


def test_channel_old_records_are_not_read(tmp_path):
    # the four-pass deck's files are not the one record
    d = str(tmp_path)
    for tag in ("10n", "3n", "1n"):
        write_wrdata(os.path.join(d, f"ch_{tag}.txt"), channel_record(tsat=T_LINEAR),
                     CH_NAMES)
    with pytest.raises(FileNotFoundError):
        posts.channel(d, VDD)


@pytest.mark.parametrize("missing", ["v(xch.rst_b)", "v(done)", "v(t0)", "v(iph)"])
def test_channel_missing_column_raises(tmp_path, missing):
    d = str(tmp_path)
    names = [n for n in CH_NAMES if n != missing]
    write_wrdata(os.path.join(d, "ch.txt"), channel_record(tsat=T_LINEAR), names)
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
    garble(write_channel(str(tmp_path), T_LINEAR), 40)
    with pytest.raises(ValueError, match="non-numeric"):
        posts.channel(str(tmp_path), VDD)


def test_channel_empty_file_raises(tmp_path):
    open(os.path.join(str(tmp_path), "ch.txt"), "w").close()
    with pytest.raises(ValueError, match="empty"):
        posts.channel(str(tmp_path), VDD)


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


def test_cal_without_the_before_phases(tmp_path, capsys):
    # cal_before = 0 (the sign-off's form): phases 0 to 5, no offset before calibration
    write_cal(str(tmp_path), through=5)
    posts.cal(str(tmp_path), VDD)
    f = figures(capsys, CAL_FIGURES - {"offset_before_mV"})
    assert f["offset_after_signed_mV"] == pytest.approx(-0.5188, abs=1.5e-3)
    assert f["offset_shorted_signed_mV"] == pytest.approx(0.3612, abs=1.5e-3)
    assert f["cal_vs_op_mV"] == pytest.approx(0.88, abs=1.5e-3)
    assert f["lock_cycles"] == 31
    assert f["trim_code"] == 77


def test_cal_without_the_before_phases_still_checks_the_code(tmp_path):
    write_cal(str(tmp_path), through=5, moved_code=12)
    with pytest.raises(ValueError):
        posts.cal(str(tmp_path), VDD)


def test_cal_phase_6_without_7_raises(tmp_path):
    # a before run cut after phase 6 must not pass as the sign-off's form
    write_cal(str(tmp_path), phases=(0, 1, 2, 3, 4, 5, 6, 6))
    with pytest.raises(ValueError, match="phase 7 is missing|one stretch"):
        posts.cal(str(tmp_path), VDD)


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


# =========================================================================== powerup

PU_NAMES = ["v(vdd)", "v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
            "v(clk)", "v(xch.xpwr.vbp)", "v(ibias)"] + TRIM
PU_FIGURES = {"wait_us", "trim_code", "trim_code_settled", "code_error", "lock_cycles",
              "lock_cycles_settled", "vbp_error_mV", "vbp_settled_V", "ibias_error_mV",
              "col_reset_error_mV", "t_cross_10nA_us"}
PU_UP = 109.9 * NS       # vdd ramps 0 to VDD from 10 to 110 ns: 99.9 % at 109.9 ns
VBP = 0.8
IBIAS = 0.83


def pu_done_mid(t_rel, lock):
    """done's mid level: the n-th rising clock edge after a release mid clock-low at
    t_rel lies at t_rel + 5.1 ns + (n - 1) x 20 ns; done rises 10.3 ns after edge `lock`."""
    return t_rel + (5.1 + 20.0 * (lock - 1) + 10.3) * NS


def powerup_record(*, vdd=VDD, wait=10 * US, ref=14 * US, lock=31, lock_ref=31, code=51,
                   code_ref=51, tsat=1.712 * US, vbp_err=0.0, vbp_drift=0.0, ibias_err=0.0,
                   col_err=0.0, crosses=True, locks=True, locks_ref=True, held=True,
                   released=2, ramp=True):
    """The power-up bench's one record (benches/powerup.sp): vdd ramps from 10 to 110 ns;
    rst_n's mid levels at t_rel = 125 ns + wait (release), t_low (low again, 100 ns
    after the 10 nA out pulse) and t_ref = 125 ns + ref (reference release); done
    lock / lock_ref edges after each release, low from t_low; the trim at code, mid
    code 64 from t_low, code_ref. rst_b rises 0.4 ns after done (mid levels), out
    rises tsat later for 20 ns. vbp, ibias and col read vbp_err, ibias_err and col_err
    above their settled levels at t_rel, settled 0.3 us later; vbp moves by vbp_drift
    from t_ref to the record's end (t_ref + 1.2 us). Points sorted where a release
    before the supply's ramp ends puts them out of order."""
    h = EDGE / 2
    t_rel, t_ref = 125 * NS + wait, 125 * NS + ref
    td1 = pu_done_mid(t_rel, lock)
    t_rb = td1 + 0.4 * NS
    t_out = t_rb + tsat
    t_low = t_out + 120 * NS
    td2 = pu_done_mid(t_ref, lock_ref)
    t_end = t_ref + 1.2 * US
    rst = [(t_rel - h, vdd), (t_low - h, 0.0), (t_ref - h, vdd)][:{2: 3, 1: 1}[released]]
    done = ([(td1 - h, vdd)] if locks else []) + [(t_low + 0.3 * NS, 0.0)] + \
        ([(td2 - h, vdd)] if locks_ref else [])
    rb = [] if held else [(t_rel + 100 * NS, vdd), (t_rel + 140 * NS, 0.0)]
    out = []
    if crosses:
        rb += [(t_rb - h, vdd), (t_out - h + 0.3 * NS, 0.0), (t_out + 20 * NS + 0.3 * NS, vdd)]
        out = [(t_out - h, t_out - h + 20 * NS)]
    else:
        rb += [(t_rb - h, vdd)]
    rb.append((t_low + 0.5 * NS, 0.0))
    settle = t_rel + 0.3 * US
    up = [(0.0, 0.0), (10 * NS, 0.0), (110 * NS, vdd)] if ramp else [(0.0, vdd)]
    signals = {
        "v(vdd)": up + [(t_end, vdd)],
        "v(rst_n)": levels(0.0, rst),
        "v(xch.rst_b)": levels(0.0, rb),
        "v(out)": pulses_points(out, vdd),
        "v(done)": levels(0.0, done),
        "v(col)": sorted([(0.0, 0.0), (110 * NS, COL_RESET + col_err),
                          (t_rel, COL_RESET + col_err), (settle, COL_RESET), (t_rb, COL_RESET),
                          (t_out, 0.8), (t_out + 5 * NS, COL_RESET), (t_end, COL_RESET)]),
        "v(vth)": [(0.0, 0.8), (t_end, 0.8)],
        "v(clk)": clock(t_end, vdd),
        "v(xch.xpwr.vbp)": sorted([(0.0, 0.0), (110 * NS, vdd - 0.03), (t_rel, VBP + vbp_err),
                                   (settle, VBP), (t_ref, VBP), (t_end, VBP + vbp_drift)]),
        "v(ibias)": sorted([(0.0, 0.0), (110 * NS, 0.5), (t_rel, IBIAS + ibias_err),
                            (settle, IBIAS), (t_end, IBIAS)]),
    }
    signals.update(trim_points(code, td1 - 40 * NS, vdd,
                               later=[(t_low + 0.3 * NS, 64), (td2 - 40 * NS, code_ref)]))
    return sample(signals, t_end)


def write_powerup(d, names=PU_NAMES, **kw):
    return write_wrdata(os.path.join(d, "pu.txt"), powerup_record(**kw), names)


def run_powerup(tmp_path, capsys, **kw):
    write_powerup(str(tmp_path), **kw)
    posts.powerup(str(tmp_path), VDD)
    return figures(capsys, PU_FIGURES)


def powerup_raises(tmp_path, match, **kw):
    write_powerup(str(tmp_path), **kw)
    with pytest.raises(ValueError, match=match):
        posts.powerup(str(tmp_path), VDD)


def test_powerup_known(tmp_path, capsys):
    f = run_powerup(tmp_path, capsys)
    assert f["wait_us"] == pytest.approx(10.0151, abs=1e-4)   # from 99.9 % of vdd
    assert f["trim_code"] == 51
    assert f["trim_code_settled"] == 51
    assert f["code_error"] == 0
    assert f["lock_cycles"] == 31
    assert f["lock_cycles_settled"] == 31
    assert f["t_cross_10nA_us"] == pytest.approx(1.712, abs=1e-4)
    assert f["vbp_error_mV"] == pytest.approx(0.0, abs=1e-3)
    assert f["vbp_settled_V"] == pytest.approx(VBP, abs=1e-4)
    assert f["ibias_error_mV"] == pytest.approx(0.0, abs=1e-3)
    assert f["col_reset_error_mV"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("wait, want", [(0.3 * US, 0.3151), (5 * US, 5.0151)])
def test_powerup_wait_known(tmp_path, capsys, wait, want):
    assert run_powerup(tmp_path, capsys, wait=wait)["wait_us"] == pytest.approx(want,
                                                                                abs=1e-4)


@pytest.mark.parametrize("code, code_ref, error", [(0, 51, 51), (77, 51, 26), (51, 77, 26),
                                                   (127, 67, 60)])
def test_powerup_code_error_either_side(tmp_path, capsys, code, code_ref, error):
    f = run_powerup(tmp_path, capsys, code=code, code_ref=code_ref)
    assert f["trim_code"] == code
    assert f["trim_code_settled"] == code_ref
    assert f["code_error"] == error


@pytest.mark.parametrize("lock, lock_ref", [(33, 29), (29, 33)])
def test_powerup_lock_cycles_each_release(tmp_path, capsys, lock, lock_ref):
    f = run_powerup(tmp_path, capsys, lock=lock, lock_ref=lock_ref)
    assert f["lock_cycles"] == lock
    assert f["lock_cycles_settled"] == lock_ref


@pytest.mark.parametrize("err", [0.451, -0.020])
def test_powerup_errors_keep_their_sign(tmp_path, capsys, err):
    f = run_powerup(tmp_path, capsys, vbp_err=err, ibias_err=-err / 10, col_err=err / 20)
    assert f["vbp_error_mV"] == pytest.approx(err * 1e3, abs=1e-3)
    assert f["ibias_error_mV"] == pytest.approx(-err * 1e2, abs=1e-3)
    assert f["col_reset_error_mV"] == pytest.approx(err * 50, abs=1e-3)
    assert f["vbp_settled_V"] == pytest.approx(VBP, abs=1e-4)


@pytest.mark.parametrize("tsat", [0.5 * US, 2.75 * US])
def test_powerup_crossing_known(tmp_path, capsys, tsat):
    f = run_powerup(tmp_path, capsys, tsat=tsat)
    assert f["t_cross_10nA_us"] == pytest.approx(tsat / US, abs=1e-4)


def test_powerup_reference_drift_within_the_bound(tmp_path, capsys):
    # 0.3 mV over the reference's 1.2 us: below REF_SETTLED (0.5 mV)
    assert run_powerup(tmp_path, capsys, vbp_drift=0.3e-3)["code_error"] == 0


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_powerup_reference_still_settling_raises(tmp_path, drift):
    powerup_raises(tmp_path, "vbp still moved", vbp_drift=drift)


def test_powerup_no_crossing_raises_after_the_codes(tmp_path, capsys):
    write_powerup(str(tmp_path), crosses=False, code=0)
    with pytest.raises(ValueError, match="no 10 nA crossing"):
        posts.powerup(str(tmp_path), VDD)
    out = capsys.readouterr().out
    assert "code_error = 51" in out.splitlines()
    assert "t_cross_10nA_us" not in out


@pytest.mark.parametrize("kw, match", [
    ({"locks": False}, "power-up calibration did not lock"),
    ({"locks_ref": False}, "reference calibration did not lock"),
    ({"code_ref": 0}, "rail code 0"),
    ({"code_ref": 127}, "rail code 127"),
    ({"held": False}, "not held in reset"),
    ({"released": 1}, "rises 1 and falls 0 times"),
    ({"ramp": False}, "supply rises"),
    ({"wait": -0.1 * US}, "before the supply was up"),
])
def test_powerup_bad_run_raises(tmp_path, kw, match):
    powerup_raises(tmp_path, match, **kw)


def test_powerup_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        posts.powerup(str(tmp_path), VDD)


@pytest.mark.parametrize("missing", ["v(xch.xpwr.vbp)", "v(vdd)", "v(t3)", "v(ibias)"])
def test_powerup_missing_column_raises(tmp_path, missing):
    names = [n for n in PU_NAMES if n != missing]
    write_powerup(str(tmp_path), names=names)
    with pytest.raises(ValueError, match="no column"):
        posts.powerup(str(tmp_path), VDD)


def test_powerup_garbled_file_raises(tmp_path):
    garble(write_powerup(str(tmp_path)), 40)
    with pytest.raises(ValueError, match="non-numeric"):
        posts.powerup(str(tmp_path), VDD)


# =========================================================================== main

@pytest.mark.parametrize("argv", [["posts"], ["posts", "power"], ["posts", "Cal"],
                                  ["posts", "cal", "channel"], ["posts", ""]])
def test_main_wrong_arguments_exit(argv, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as exc:
        posts.main(argv)
    assert exc.value.code not in (0, None)      # a usage message: a failing exit


@pytest.mark.parametrize("bench", ["channel", "cal", "powerup"])
def test_main_without_signoff_dir_raises(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        posts.main(["posts", bench])
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        posts.main(["posts", bench])


@pytest.mark.parametrize("bench", ["channel", "cal", "powerup"])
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


# Crossings timed so that out's rise (mid level) lands 4 ns after a rising edge: with
# lock 31 the 10 nA integration starts at 800.7 ns, each next one 20.3 ns after the out
# pulse's mid level; the column falls linearly from 1.2 V at rst_b's rise to col_end at
# out's rise. Deciding edges: ch_edge(55), ch_edge(130), ch_edge(300); reads 0.3 ns
# before them and before the edge ahead of each.
T_EDGES = (473.4 * NS, 1479.7 * NS, 3379.7 * NS)


@pytest.mark.parametrize("col_end, vth_pin, want", [
    # col_end 0.8 V = vth: 10 nA 1.2 - 0.4 x 469.1 / 473.4 - 0.8 = 3.633 mV at the
    # deciding read, 20.532 mV at the one before; 1 nA 0.509 and 2.876 mV
    (0.80, 0.0, (3.633, 20.532, 0.509, 2.876, 1.692)),
    # 10 mV lower: the 1 nA crossing decides below vth, the sign follows
    (0.79, 0.0, (-6.276, 11.046, -9.478, -7.052, -8.265)),
    # the pin v(vth) 5 mV above its source: the post reads the source, v(vths)
    (0.80, 5 * MV, (3.633, 20.532, 0.509, 2.876, 1.692)),
])
def test_channel_offset_in_use_known(tmp_path, capsys, col_end, vth_pin, want):
    f = run_channel(tmp_path, capsys, tsat=T_EDGES, col_end=col_end, vth_pin=vth_pin)
    d10, b10, d1, b1, in_use = want
    assert f["col_vth_decide_10nA_mV"] == pytest.approx(d10, abs=2e-3)
    assert f["col_vth_before_10nA_mV"] == pytest.approx(b10, abs=2e-3)
    assert f["col_vth_decide_1nA_mV"] == pytest.approx(d1, abs=2e-3)
    assert f["col_vth_before_1nA_mV"] == pytest.approx(b1, abs=2e-3)
    assert f["offset_in_use_signed_mV"] == pytest.approx(in_use, abs=2e-3)
    assert f["offset_in_use_mV"] == pytest.approx(abs(in_use), abs=2e-3)


def test_channel_offset_in_use_needs_vths(tmp_path):
    d = str(tmp_path)
    names = [n for n in CH_NAMES if n != "v(vths)"]
    write_wrdata(os.path.join(d, "ch.txt"), channel_record(tsat=T_EDGES), names)
    with pytest.raises(ValueError, match="no column"):
        posts.channel(d, VDD)
