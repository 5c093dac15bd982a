"""Post scripts of the channel and cal benches.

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
CLOCK_PERIOD = 20e-9
SHORT_PULSE = 10e-9  # half a clock: a real out pulse lasts about one clock
READ_AHEAD = 0.3e-9  # read the lines this long before the deciding (rising) edge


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
    """Rising clock edges from reset release to done, and the time of done."""
    t = data["time"]
    release = measure.edges(t, data[release_name], vdd / 2, "rise")
    done = measure.edges(t, data["v(done)"], vdd / 2, "rise")
    if len(release) == 0:
        raise ValueError("reset is never released")
    if len(done) == 0:
        raise ValueError("calibration never locks (done stays low)")
    clk = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    return measure.lock_cycles(clk, release[0], done[0]), done[0]


def offset_after_lock(data, vdd, t_done):
    """Offset (V) at the deciding edge of the first decision after lock.

    For each evaluating (rising) clock edge after lock, diff = the column pin minus
    the threshold source behind its 10 kohm (v(vths), which no kick reaches), both
    read READ_AHEAD (0.3 ns) before the edge: what the comparator's col input line
    carries at the moment it decides, kick residue included (that residue is the
    comparator's own doing, so it belongs to its offset), against the threshold the
    user sets. Reading 0.3 ns early shifts the figure by 0.015 of a ramp step
    (under 0.01 mV). An edge fired when out is high 9 ns after it (the latch sets
    within 5 ns, the next reset is 10 ns on).
    """
    t = data["time"]
    rise = measure.edges(t, data["v(clk)"], vdd / 2, "rise")
    rise = rise[rise > t_done + CLOCK_PERIOD]
    rise = rise[rise + 9e-9 < t[-1]]
    t_read = rise - READ_AHEAD
    diff = np.interp(t_read, t, data["v(col)"]) - np.interp(t_read, t, data["v(vths)"])
    fired = np.interp(rise + 9e-9, t, data["v(out)"]) > vdd / 2
    if not fired.any():
        raise ValueError("the comparator never fires after lock")
    first = int(np.argmax(fired))
    return measure.offset_at_deciding_edge(diff[: first + 1], fired[: first + 1])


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


def channel(d, vdd):
    names = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)",
             "v(clk)"] + TRIM
    tsat = {}
    locks, codes, col_min, shorts = [], [], [], 0
    for amps, tag in ((10e-9, "10n"), (3e-9, "3n"), (1e-9, "1n")):
        data = measure.read_wrdata(os.path.join(d, f"ch_{tag}.txt"), names)
        t = data["time"]
        cycles, t_done = lock_of(data, vdd, "v(rst_n)")
        locks.append(cycles)
        codes.append(trim_code(data, vdd))
        after = t > t_done
        cross = measure.crossing_times(t[after], data["v(xch.rst_b)"][after],
                                       data["v(out)"][after], vdd)
        if len(cross) == 0:
            raise ValueError(f"{tag}: no crossing after lock")
        tsat[amps] = cross[0]
        integrating = after & (data["v(xch.rst_b)"] > vdd / 2)
        col_min.append(float(np.min(data["v(col)"][integrating])))
        shorts += measure.short_pulses(t[after], data["v(out)"][after], vdd, SHORT_PULSE)
    currents = sorted(tsat)
    ordered = tsat[10e-9] < tsat[3e-9] < tsat[1e-9]
    works = 1 if ordered else 0
    print(f"works = {works}")
    print(f"t_cross_1nA_us = {tsat[1e-9] * 1e6:.4f}")
    print(f"t_cross_3nA_us = {tsat[3e-9] * 1e6:.4f}")
    print(f"t_cross_10nA_us = {tsat[10e-9] * 1e6:.4f}")
    nonlin = measure.inv_tsat_nonlin_pct(currents, [tsat[i] for i in currents])
    print(f"inv_tsat_nonlin_pct = {nonlin:.3f}")
    print(f"lock_cycles = {max(locks)}")
    print(f"trim_code = {codes[0]}")
    print(f"trim_code_spread = {max(codes) - min(codes)}")
    print(f"col_min_V = {min(col_min):.4f}")
    print(f"short_pulses = {shorts}")


def cal(d, vdd):
    names = ["v(rst_n)", "v(out)", "v(done)", "v(col)", "v(vth)", "v(vths)", "v(clk)"] + TRIM
    res = {}
    for tag in ("before", "after", "shorted"):
        data = measure.read_wrdata(os.path.join(d, f"cal_{tag}.txt"), names)
        cycles, t_done = lock_of(data, vdd, "v(rst_n)")
        res[tag] = (offset_after_lock(data, vdd, t_done), cycles, trim_code(data, vdd))
    before, after, shorted = res["before"], res["after"], res["shorted"]
    if before[2] != 64:
        raise ValueError(f"cal_en = 0 did not lock at mid code (code {before[2]})")
    if after[2] != shorted[2]:
        raise ValueError(f"the two calibrations ended at codes {after[2]} and {shorted[2]}")
    print(f"offset_before_mV = {before[0] * 1e3:.3f}")
    print(f"offset_after_mV = {abs(after[0]) * 1e3:.3f}")
    print(f"offset_after_signed_mV = {after[0] * 1e3:.3f}")
    print(f"offset_shorted_mV = {abs(shorted[0]) * 1e3:.3f}")
    print(f"cal_vs_op_mV = {abs(after[0] - shorted[0]) * 1e3:.3f}")
    print(f"lock_cycles = {after[1]}")
    print(f"trim_code = {after[2]}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("channel", "cal"):
        raise SystemExit("usage: python3 -m aucal.posts channel|cal")
    {"channel": channel, "cal": cal}[argv[1]](run_dir(), vdd_of())


if __name__ == "__main__":
    main(sys.argv)
