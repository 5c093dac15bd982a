"""Post scripts of the channel, cal and power-up benches.

signoff runs `python3 -m aucal.posts BENCH` after each run of the bench's deck, from
the project root, with SIGNOFF_DIR naming the run folder where the deck wrote its
waveforms (ngspice wrdata, single time scale, vector names in the header). Each
figure is printed as `name = number`. A missing or unreadable file, or a run in
which the channel did not do its job, raises: the run then fails, never passes.
"""

import os
import sys

import numpy as np

from aucal import measure

TRIM = ["v(t6)", "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
CAL_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vths)", "v(clk)",
             "v(ph)"] + TRIM
SHORT_PULSE = 10e-9  # half a clock: a real out pulse lasts about one clock
READ_AHEAD = 0.3e-9  # read the lines this long before the deciding (rising) edge
FIRE_CHECK = 19.5e-9  # a decision is read from out this long after its edge


def trim_code(data, vdd, at_index=-1):
    """The 7-bit trim code from the trim pins' levels at one sample."""
    code = 0
    for name in TRIM:
        v = data[name][at_index]
        if 0.2 * vdd < v < 0.8 * vdd:
            raise ValueError(f"{name} is at {v:.3f} V, not a logic level")
        code = 2 * code + (1 if v > vdd / 2 else 0)
    return code


def lock_of(data, vdd, release_name):
    """Rising clock edges from the first reset release to the first done, and the times
    of that release and that done."""
    t = data["time"]
    release = measure.edges(t, data[release_name], vdd / 2, "rise")
    done = measure.edges(t, data["v(done)"], vdd / 2, "rise")
    if len(release) == 0:
        raise ValueError("reset is never released")
    if len(done) == 0:
        raise ValueError("calibration never locks (done stays low)")
    clk = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    return measure.lock_cycles(clk, release[0], done[0]), release[0], done[0]


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise RuntimeError("SIGNOFF_DIR is not set: run under signoff")
    return d


def vdd_of():
    v = os.environ.get("SIGNOFF_VDD")
    if not v:
        raise RuntimeError("SIGNOFF_VDD is not set: run under signoff")
    return float(v)


CH_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)", "v(vths)",
            "v(clk)", "v(iph)"] + TRIM
CH_CURRENTS_NA = (10.0, 3.0, 1.0)  # the channel bench's integrations, in turn
LOCK_EDGE = 1e-9  # rst_b follows done's rise by the cal line's gate delays


def check_held_in_reset(data, vdd, t_rel, t_done):
    """Raise unless the pixel's rst_b stayed low from the reset release to lock (the cal
    line reached the circuit; review R12). rst_b follows done by LOCK_EDGE."""
    t = data["time"]
    during = (t > t_rel) & (t < t_done - LOCK_EDGE)
    if not np.all(data["v(xch.rst_b)"][during] < vdd / 2):
        raise ValueError("the pixel was not held in reset during calibration: the cal "
                         "line did not reach the circuit (review R12)")


def check_code_held(data, vdd, code, times):
    """Raise unless the trim code reads `code` at each of `times` (after lock)."""
    for when in times:
        if code_at(data, vdd, when) != code:
            raise ValueError("the trim code moved after lock")


def channel(d, vdd):
    """The channel bench's one record, ch.txt (benches/channel.sp): one calibration,
    then integrations at 10, 3 and 1 nA in turn, v(iph) the photocurrent in nA."""
    data = measure.read_wrdata(os.path.join(d, "ch.txt"), CH_NAMES)
    t, rst_b, iph = data["time"], data["v(xch.rst_b)"], data["v(iph)"]
    cycles, t_rel, t_done = lock_of(data, vdd, "v(rst_n)")
    check_held_in_reset(data, vdd, t_rel, t_done)
    code = code_at(data, vdd, t_done)
    if code in (0, 127):
        raise ValueError(f"calibration locked at the rail code {code} (review R12)")
    after = t >= t_done - LOCK_EDGE
    spans = measure.integrations(t[after], rst_b[after], data["v(out)"][after], vdd)
    if len(spans) < len(CH_CURRENTS_NA):
        raise ValueError(f"no crossing at {CH_CURRENTS_NA[len(spans)]:g} nA after lock")
    if len(spans) > len(CH_CURRENTS_NA):
        raise ValueError(f"{len(spans)} integrations after lock, not "
                         f"{len(CH_CURRENTS_NA)}: the bench runs one a current")
    for i in np.nonzero(np.diff(iph))[0]:
        if not (rst_b[i] < vdd / 2 and rst_b[i + 1] < vdd / 2):
            raise ValueError(f"the photocurrent changed at {t[i + 1] * 1e6:.4f} us "
                             "while the pixel was not in reset")
    for (start, end), amps in zip(spans, CH_CURRENTS_NA):
        seen = iph[(t >= start) & (t <= end)]
        if seen.size == 0 or np.any(np.abs(seen - amps) > 0.01 * amps):
            raise ValueError(f"the integration from {start * 1e6:.4f} us ran at "
                             f"{seen.min():g} to {seen.max():g} nA, not {amps:g}: the "
                             "crossings are out of the bench's order")
    check_code_held(data, vdd, code, list(spans[:, 1]) + [t[-1]])
    tsat = dict(zip(CH_CURRENTS_NA, spans[:, 1] - spans[:, 0]))
    clk = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    at_edges = {}
    for (_, end), amps in zip(spans, CH_CURRENTS_NA):
        t_read = np.array(measure.deciding_edges(clk, end)) - READ_AHEAD
        at_edges[amps] = col_minus_vths(data, t_read)
    integrating = after & (rst_b > vdd / 2)
    col_min = float(np.min(data["v(col)"][integrating]))
    shorts = measure.short_pulses(t[after], data["v(out)"][after], vdd, SHORT_PULSE)
    currents = sorted(tsat)
    ordered = tsat[10.0] < tsat[3.0] < tsat[1.0]
    amps = [i * 1e-9 for i in currents]
    times = [tsat[i] for i in currents]
    nonlin = measure.inv_tsat_nonlin_pct(amps, times)
    _, latency = measure.tsat_latency_fit(amps, times)
    print(f"works = {1 if ordered else 0}")
    print(f"t_cross_1nA_us = {tsat[1.0] * 1e6:.4f}")
    print(f"t_cross_3nA_us = {tsat[3.0] * 1e6:.4f}")
    print(f"t_cross_10nA_us = {tsat[10.0] * 1e6:.4f}")
    print(f"inv_tsat_nonlin_pct = {nonlin:.3f}")
    print(f"latency_ns = {latency * 1e9:.2f}")
    print(f"lock_cycles = {cycles}")
    print(f"trim_code = {code}")
    print(f"col_min_V = {col_min:.4f}")
    print(f"short_pulses = {shorts}")
    for amps in CH_CURRENTS_NA:
        decide, before = at_edges[amps]
        print(f"col_vth_decide_{amps:g}nA_mV = {decide * 1e3:.3f}")
        print(f"col_vth_before_{amps:g}nA_mV = {before * 1e3:.3f}")
    in_use = sum(at_edges[1.0]) / 2
    print(f"offset_in_use_signed_mV = {in_use * 1e3:.3f}")
    print(f"offset_in_use_mV = {abs(in_use) * 1e3:.3f}")


def phase_spans(data, phases):
    """(start, end) time of each marker value in `phases`, from v(ph): each must be one
    stretch, the stretches in the given order."""
    t, ph = data["time"], data["v(ph)"]
    mark = np.rint(ph)
    if np.any(np.abs(ph - mark) > 0.01):
        raise ValueError("the phase marker v(ph) holds a value between phases")
    spans = []
    for p in phases:
        idx = np.nonzero(mark == p)[0]
        if idx.size == 0:
            raise ValueError(f"phase {p} is missing: the bench stopped before it")
        if np.any(np.diff(idx) != 1):
            raise ValueError(f"phase {p} is not one stretch")
        spans.append((t[idx[0]], t[idx[-1]]))
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if start < end:
            raise ValueError("the phases are out of order")
    return spans


def col_minus_vths(data, t_read):
    """col minus the threshold source behind its 10 kohm, at the times t_read."""
    t = data["time"]
    return np.interp(t_read, t, data["v(col)"]) - np.interp(t_read, t, data["v(vths)"])


def ramp_offset(data, vdd, span):
    """Offset (V) at the first decision of a slow falling ramp inside `span`.

    At each evaluating (rising) clock edge in the span, diff = the column pin minus the
    threshold source behind its 10 kohm (v(vths), which no kick reaches), both read
    READ_AHEAD (0.3 ns) before the edge: what the comparator's col input line carries
    as it decides, kick residue included (the comparator's own doing, so part of its
    offset). An edge fired when out is high FIRE_CHECK (19.5 ns) after it, just
    before the next evaluating edge: the output latch holds a decision through the
    reset phase, and a decision at a fraction of a mV can take most of the high phase
    (9 ns and more at fast_hot, review R7). Returns measure.offset_from_ramp's
    (offset, fall a clock), in V.
    """
    t = data["time"]
    t0, t1 = span
    rise = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    rise = rise[(rise - READ_AHEAD > t0) & (rise + FIRE_CHECK <= t1)]
    if rise.size < 2:
        raise ValueError("fewer than two evaluating edges in the ramp")
    t_read = rise - READ_AHEAD
    diff = col_minus_vths(data, t_read)
    fired = np.interp(rise + FIRE_CHECK, t, data["v(out)"]) > vdd / 2
    return measure.offset_from_ramp(diff, fired)


def code_at(data, vdd, when):
    return trim_code(data, vdd, int(np.searchsorted(data["time"], when, side="right")) - 1)


def cal(d, vdd):
    """The cal bench's one record, cal.txt, phases marked by v(ph) (benches/cal.sp)."""
    data = measure.read_wrdata(os.path.join(d, "cal.txt"), CAL_NAMES)
    # phases 6 and 7 (offset before calibration) only with cal_before = 1
    before_run = bool(np.any(np.rint(data["v(ph)"]) >= 6))
    spans = phase_spans(data, range(8 if before_run else 6))
    cycles, t_rel, t_done = lock_of(data, vdd, "v(rst_n)")
    if t_done > spans[0][1]:
        raise ValueError("calibration locked after the operation phases began")
    check_held_in_reset(data, vdd, t_rel, t_done)
    code = code_at(data, vdd, spans[3][1])
    check_code_held(data, vdd, code, [spans[5][1]])
    after, fall_after = ramp_offset(data, vdd, spans[3])
    shorted, fall_shorted = ramp_offset(data, vdd, spans[5])
    if before_run:
        if code_at(data, vdd, spans[7][1]) != 64:
            raise ValueError("cal_en = 0 did not lock at mid code")
        before, _ = ramp_offset(data, vdd, spans[7])
        print(f"offset_before_mV = {before * 1e3:.3f}")
    print(f"offset_after_mV = {abs(after) * 1e3:.3f}")
    print(f"offset_after_signed_mV = {after * 1e3:.3f}")
    print(f"offset_shorted_mV = {abs(shorted) * 1e3:.3f}")
    print(f"offset_shorted_signed_mV = {shorted * 1e3:.3f}")
    print(f"cal_vs_op_mV = {abs(after - shorted) * 1e3:.3f}")
    print(f"lock_cycles = {cycles}")
    print(f"trim_code = {code}")
    print(f"ramp_after_mV_per_clock = {fall_after * 1e3:.4f}")
    print(f"ramp_shorted_mV_per_clock = {fall_shorted * 1e3:.4f}")


PU_NAMES = ["v(vdd)", "v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
            "v(clk)", "v(xch.xpwr.vbp)", "v(ibias)"] + TRIM
SUPPLY_UP = 0.999  # vdd is up at this fraction of its value
REF_SETTLED = 0.5e-3  # most vbp may move from the reference release to the record's end
PERIOD = 20e-9  # the bench clock; vbp is compared at one clock phase (the tail kicks it)


def release_lock(data, vdd, clk, t_rel, t_until, which):
    """Lock cycles (clk: the rising clock edges), done time and code of the calibration
    released at t_rel, whose done rises before t_until; raises if it does not, or if the
    pixel left reset."""
    done = measure.edges(data["time"], data["v(done)"], vdd / 2, "rise")
    done = done[(done > t_rel) & (done < t_until)]
    if done.size == 0:
        raise ValueError(f"the {which} calibration did not lock")
    cycles = measure.lock_cycles(clk, t_rel, done[0])
    check_held_in_reset(data, vdd, t_rel, done[0])
    return cycles, done[0], code_at(data, vdd, done[0])


def powerup(d, vdd):
    """The power-up bench's one record, pu.txt (benches/powerup.sp): the supply ramps up;
    rst_n rises (power-up calibration, then a 10 nA integration), falls, and rises again
    (the reference calibration, bias settled). Figures compare the two calibrations."""
    data = measure.read_wrdata(os.path.join(d, "pu.txt"), PU_NAMES)
    t = data["time"]
    up = measure.edges(t, data["v(vdd)"], SUPPLY_UP * vdd, "rise")
    if up.size != 1:
        raise ValueError(f"the supply rises through {SUPPLY_UP:g} x vdd {up.size} times, "
                         "not once")
    rises = measure.edges(t, data["v(rst_n)"], vdd / 2, "rise")
    falls = measure.edges(t, data["v(rst_n)"], vdd / 2, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"rst_n rises {rises.size} and falls {falls.size} times, not "
                         "rise, fall, rise: the bench's two calibrations are missing")
    t_up, (t_rel, t_ref), t_low = up[0], rises, falls[0]
    if t_rel < t_up:
        raise ValueError("rst_n was released before the supply was up")
    clk = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    cycles, t_done, code = release_lock(data, vdd, clk, t_rel, t_low, "power-up")
    cycles_ref, _, code_ref = release_lock(data, vdd, clk, t_ref, np.inf, "reference")
    if code_ref in (0, 127):
        raise ValueError(f"the reference calibration locked at the rail code {code_ref}")

    def at(name, when):
        return float(np.interp(when, t, data[name]))

    vbp_ref = at("v(xch.xpwr.vbp)", t_ref)
    t_last = t_ref + PERIOD * np.floor((t[-1] - t_ref) / PERIOD)
    if t_last <= t_ref or abs(at("v(xch.xpwr.vbp)", t_last) - vbp_ref) > REF_SETTLED:
        raise ValueError("vbp still moved after the reference release: release it later")
    after = (t >= t_done - LOCK_EDGE) & (t < t_low)
    spans = measure.integrations(t[after], data["v(xch.rst_b)"][after],
                                 data["v(out)"][after], vdd)
    vbp_err = at("v(xch.xpwr.vbp)", t_rel) - vbp_ref
    print(f"wait_us = {(t_rel - t_up) * 1e6:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_code_settled = {code_ref}")
    print(f"code_error = {abs(code - code_ref)}")
    print(f"lock_cycles = {cycles}")
    print(f"lock_cycles_settled = {cycles_ref}")
    print(f"vbp_error_mV = {vbp_err * 1e3:.3f}")
    print(f"vbp_settled_V = {vbp_ref:.4f}")
    print(f"ibias_error_mV = {(at('v(ibias)', t_rel) - at('v(ibias)', t_ref)) * 1e3:.3f}")
    print(f"col_reset_error_mV = {(at('v(col)', t_rel) - at('v(col)', t_ref)) * 1e3:.3f}")
    if spans.shape[0] == 0:
        raise ValueError("no 10 nA crossing after the power-up lock")
    print(f"t_cross_10nA_us = {(spans[0, 1] - spans[0, 0]) * 1e6:.4f}")


def main(argv):
    benches = {"channel": channel, "cal": cal, "powerup": powerup}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: python3 -m aucal.posts channel|cal|powerup")
    benches[argv[1]](run_dir(), vdd_of())


if __name__ == "__main__":
    main(sys.argv)
