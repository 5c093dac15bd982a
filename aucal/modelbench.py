"""Model bench: block simulations, the Python model, and the transistor channel at 3 nA."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from aucal import measure, model, posts

LEAVES = ("pixel", "colsink", "outlatch")  # schematic leaf cells beside the extracted core
CURRENTS = (1e-12, 1e-11, 1e-10, 1e-9, 3e-9, 1e-8)  # A, the model's range
I_REF = 3e-9            # A, the transistor reference's photocurrent
LIMIT_V = 3e-3          # offset after calibration, the specification's limit
N_CAL = 20000           # simulated calibrations a corner
SEED = 1
HELD = (84, 44)         # held codes for the drift: 20 units either side of mid (R15)
RAMP = (103e-9, 2.09e-6)  # model_pixel.sp's pd ramp, away from its corners
C_GRID = 10e-3          # V, C(V) table step
LEAK_EVERY = 5          # leakage table: every 5th point of the 2 mV sweep (10 mV)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"{name} is not set: run under signoff")
    return v


def compose(deck, out, root, header, netlist, params=None):
    """The deck with the corner's header, the extracted core and the schematic leaves
    included after its title line, `.param` lines for params, and $ROOT substituted."""
    with open(deck) as f:
        lines = f.read().splitlines()
    if not lines:
        raise ValueError(f"{deck}: empty deck")
    inc = [f".include {header}", f".include {netlist}"]
    inc += [f".include {root}/cells/{c}.spice" for c in LEAVES]
    inc += [f".param {k} = {v}" for k, v in (params or {}).items()]
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    with open(out, "w") as f:
        f.write("\n".join([lines[0]] + inc + [body]) + "\n")


def run_deck(name, deck, ctx, params=None):
    """Compose and run one deck in ctx['dir'] (log NAME.log); returns the log's text.
    Raises on a non-zero exit or an ngspice error line."""
    d = ctx["dir"]
    sp = os.path.join(d, f"{name}.sp")
    compose(deck, sp, ctx["root"], ctx["header"], ctx["netlist"], params)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")
           or "fatal" in ln.lower()]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed (exit {r.returncode}): "
                           + "; ".join(bad[:3]))
    print(f"progress: {name} done in {time.time() - t0:.0f} s", flush=True)
    return log


def figures(log, names, source):
    """The named `name = number` figures from a deck's log; raises if one is missing or
    not a number."""
    found = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{source}: {m.group(1)} is not a number: "
                                 f"{m.group(2)!r}") from None
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise ValueError(f"{source}: no figure {', '.join(missing)}")
    return found


def read_sweep(path, names):
    """A wrdata file of a DC sweep (scale 'v-sweep'): dict of the sweep and the names."""
    with open(path) as f:
        head = f.readline().split()
    if not head or head[0] != "v-sweep":
        raise ValueError(f"{path}: not a DC sweep record (first name {head[:1]})")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    out = {"v-sweep": data[:, 0]}
    for n in names:
        if n not in head:
            raise ValueError(f"{path}: no column {n}")
        out[n] = data[:, head.index(n)]
    return out


def cv_table(t, v, i, window=RAMP, step=C_GRID):
    """C(V) = -I / (dV/dt) on a falling pd ramp forced by a source whose branch current
    is I (ngspice's sign: into the source's + terminal), averaged in bins of `step` V
    over the times in `window`. Returns (V centres ascending, C)."""
    t, v = measure._waveform(t, v, "time", "v(pd)")
    _, i = measure._waveform(t, i, "time", "i(pd source)")
    dvdt = np.gradient(v, t)
    m = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(m) < 10 or np.any(dvdt[m] >= 0):
        raise ValueError("the pd ramp does not fall steadily over its window")
    c = -i[m] / dvdt[m]
    vm = v[m]
    edges = np.arange(vm.min(), vm.max() + step, step)
    idx = np.digitize(vm, edges)
    vc, cc = [], []
    for k in np.unique(idx):
        sel = idx == k
        if np.count_nonzero(sel) >= 3:
            vc.append(vm[sel].mean())
            cc.append(c[sel].mean())
    vc, cc = np.array(vc), np.array(cc)
    if vc.size < 10 or np.any(cc <= 0):
        raise ValueError("C(V): too few points or a non-positive capacitance")
    return vc, cc


def crossing_level(pd, col, vth):
    """pd where col = vth on the DC transfer col(pd) (rising), and dcol/dpd there."""
    pd, col = measure._waveform(pd, col, "pd", "col")
    if np.any(np.diff(col) <= 0):
        keep = np.concatenate([[True], np.diff(col) > 0])
        pd, col = pd[keep], col[keep]
    if not col[0] < vth < col[-1]:
        raise ValueError(f"vth {vth:.4f} V lies outside the column's swing")
    v = float(np.interp(vth, col, pd))
    g = np.gradient(col, pd)
    return v, float(np.interp(v, pd, g))


def pixel_params(log, d):
    """Model parameters of the pixel from model_pixel.sp's log and records."""
    f = figures(log, ["col_reset_V", "vth_V", "v_release_V"], "model_pixel")
    dc = read_sweep(os.path.join(d, "pixel_dc.txt"), ["v(colb)", "vpd#branch"])
    v_cross, gain = crossing_level(dc["v-sweep"], dc["v(colb)"], f["vth_V"])
    ramp = measure.read_wrdata(os.path.join(d, "pixel_ramp.txt"), ["v(pdb)", "vpd#branch"])
    v_c, c_f = cv_table(ramp["time"], ramp["v(pdb)"], ramp["vpd#branch"])
    # leakage at pd (A, positive discharges pd): the current the source supplies
    v_l, i_l = dc["v-sweep"][::LEAK_EVERY], -dc["vpd#branch"][::LEAK_EVERY]
    return dict(f, v_cross=v_cross, gain=gain, v_c=v_c, c_f=c_f, v_leak=v_l, i_leak=i_l)


def clockless_points(log):
    """(current A, t_cross s) pairs that model_clockless.sp echoes."""
    pts = []
    for ln in log.splitlines():
        if ln.startswith("clockless_point"):
            parts = ln.split()
            if len(parts) != 3:
                raise ValueError(f"model_clockless: garbled line {ln!r}")
            try:
                pts.append((float(parts[1]), float(parts[2])))
            except ValueError:
                raise ValueError(f"model_clockless: garbled line {ln!r}") from None
    got = [p[0] for p in pts]
    if len(pts) != len(CURRENTS) or not np.allclose(got, CURRENTS, rtol=1e-6, atol=0):
        raise ValueError(f"model_clockless: currents {got}, expected {list(CURRENTS)}")
    if any(not math.isfinite(t) or t <= 0 for _, t in pts):
        raise ValueError("model_clockless: a crossing time is missing or not positive")
    return dict(pts)


REF_NAMES = ["v(rst_n)", "v(xch.rst_b)", "v(out)", "v(done)", "v(col)", "v(vth)", "v(vths)",
             "v(clk)"] + posts.TRIM


def reference_tsat(d, vdd):
    """t_sat of the transistor channel's first integration after lock (model_ref.sp):
    from the rise of rst_b to the rise of out; the code and lock cycles."""
    data = measure.read_wrdata(os.path.join(d, "ref.txt"), REF_NAMES)
    cycles, t_rel, t_done = posts.lock_of(data, vdd, "v(rst_n)")
    posts.check_held_in_reset(data, vdd, t_rel, t_done)
    code = posts.code_at(data, vdd, t_done)
    if code in (0, 127):
        raise ValueError(f"the reference locked at the rail code {code} (review R12)")
    t = data["time"]
    after = t >= t_done - posts.LOCK_EDGE
    spans = measure.integrations(t[after], data["v(xch.rst_b)"][after],
                                 data["v(out)"][after], vdd)
    if len(spans) != 1:
        raise ValueError(f"{len(spans)} integrations in the reference, not 1")
    return float(spans[0][1] - spans[0][0]), code, cycles


def trim_params(log):
    names = ["vos_code0_mV", "vos_code44_mV", "vos_code63_mV", "vos_code64_mV",
             "vos_code65_mV", "vos_code84_mV", "vos_code127_mV", "vos_half64_mV",
             "vos_other_code44_mV", "vos_other_code64_mV", "vos_other_code84_mV"]
    f = figures(log, names, "model_trim")
    return {k: v * 1e-3 for k, v in f.items()}


def other_temp(temp_c):
    """The drift's second temperature: 27 C, or 85 C at a corner near 27 C."""
    return 85.0 if abs(temp_c - 27.0) < 10.0 else 27.0


DECKS = ("model_pixel", "model_latency", "model_noise", "model_trim", "model_clockless",
         "model_ref")


def main():
    ctx = {"dir": env("SIGNOFF_DIR"), "root": os.getcwd(), "header": env("SIGNOFF_HEADER"),
           "netlist": env("SIGNOFF_NETLIST")}
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    b = os.path.join(ctx["root"], "benches")
    decks = {n: os.path.join(b, f"{n}.sp") for n in DECKS}
    decks["model_noise"] = os.path.join(b, "noise.sp")
    # block simulations first, the transistor reference (the longest) last
    for name in DECKS:
        params = {"t_other": f"{other_temp(temp):g}"} if name == "model_trim" else None
        run_deck(name, decks[name], ctx, params)
    for name, value, nd in evaluate(ctx["dir"], vdd, temp):
        print(f"{name} = {value:.{nd}f}" if nd else f"{name} = {int(round(value))}")


def log_of(d, name):
    with open(os.path.join(d, f"{name}.log")) as f:
        return f.read()


def evaluate(d, vdd, temp):
    """The model at this corner from the decks' logs and records in d, against the
    transistor reference: a list of (figure name, value, decimals)."""
    t_other = other_temp(temp)
    px = pixel_params(log_of(d, "model_pixel"), d)
    lat = figures(log_of(d, "model_latency"), ["t_d_ns", "t_start_ns", "t_d_overdrive_mV"],
                  "model_latency")
    sigma = figures(log_of(d, "model_noise"), ["input_rms_mV"], "noise")["input_rms_mV"] * 1e-3
    tr = trim_params(log_of(d, "model_trim"))
    cl = clockless_points(log_of(d, "model_clockless"))
    t_ref, ref_code, ref_cycles = reference_tsat(d, vdd)

    # --- the model
    t_d, t_start = lat["t_d_ns"] * 1e-9, lat["t_start_ns"] * 1e-9
    swing = (px["v_cross"], px["v_release_V"], px["v_c"], px["c_f"])
    leak = dict(i_leak=px["i_leak"], v_leak=px["v_leak"])

    # t_sat of the model, and of the clockless crossings with the same latency
    t_model = {i: model.t_sat(model.t_cross(i, *swing, **leak), t_start, t_d)
               for i in CURRENTS}
    t_clockless = {i: model.t_sat(cl[i], t_start, t_d) for i in CURRENTS}

    err3 = model.error_pct(t_model[I_REF], t_ref)
    rows = []
    for i in CURRENTS:
        ref, kind = (t_ref, "clocked") if i == I_REF else (t_clockless[i], "clockless")
        rows.append((i, t_model[i], ref, kind, model.error_pct(t_model[i], ref)))
    errs = [r[4] for r in rows] + [model.error_pct(t_model[I_REF], t_clockless[I_REF])]
    with open(os.path.join(d, "model_curve.csv"), "w") as f:
        f.write("i_A,t_model_s,t_reference_s,reference,error_pct\n")
        for i, tm, ref, kind, e in rows:
            f.write(f"{i:.6e},{tm:.9e},{ref:.9e},{kind},{e:.6f}\n")

    # --- noise of t_sat
    noise = {i: model.noise_terms(i, *swing, temp, sigma, px["gain"], t_d, **leak)
             for i in (1e-12, 1e-9, 1e-8)}

    # --- trim residual with noise, through the majority vote (R11)
    codes = [0, 44, 63, 64, 65, 84, 127]
    offs = [tr[f"vos_code{c}_mV"] for c in codes]
    plain = model.TrimTransfer(codes, offs)
    o = dict(zip(codes, offs))
    local = [abs((o[64] - o[63]) / ((o[127] - o[0]) / 127) - 1),
             abs((o[65] - o[64]) / plain.lsb_pos - 1)]
    dnl = max(local)
    trim = model.TrimTransfer(codes, offs, dnl_lsb=dnl)
    half = tr["vos_code64_mV"] - tr["vos_half64_mV"]
    x_lo = -trim.table[127] + 2 * trim.lsb
    x_hi = -trim.table[0] - 2 * trim.lsb
    _, _, res = model.calibrations(trim, half, sigma, N_CAL, SEED, x_lo, x_hi)
    _, _, res0 = model.calibrations(trim, half, 0.0, N_CAL, SEED, x_lo, x_hi)
    p99 = model.p99_abs(res)

    # --- drift at held codes (R15): their offsets at two temperatures
    temps = sorted([temp, t_other])
    at = {temp: (tr["vos_code44_mV"], tr["vos_code64_mV"], tr["vos_code84_mV"]),
          t_other: (tr["vos_other_code44_mV"], tr["vos_other_code64_mV"],
                    tr["vos_other_code84_mV"])}
    mid = [at[t][1] for t in temps]
    lsb_pos = [(at[t][2] - at[t][1]) / (HELD[0] - model.MID) for t in temps]
    lsb_neg = [(at[t][1] - at[t][0]) / (model.MID - HELD[1]) for t in temps]
    drift = {c: model.held_drift_v_per_k(c, temps, mid, lsb_pos, lsb_neg) for c in HELD}
    worst = max(abs(drift[c]) for c in HELD)

    # --- figures
    out = [
        ("tsat_error_3nA_pct", err3, 3),
        ("range_error_pct", max(errs), 3),
        ("tsat_3nA_us", t_model[I_REF] * 1e6, 4),
        ("tsat_3nA_transistors_us", t_ref * 1e6, 4),
        ("reference_trim_code", ref_code, 0),
        ("reference_lock_cycles", ref_cycles, 0),
        ("t_cross_10nA_us", t_model[1e-8] * 1e6, 4),
        ("q_cross_fC", model.q_cross(*swing) * 1e15, 3),
        ("c_release_fF", np.interp(px["v_release_V"], px["v_c"], px["c_f"]) * 1e15, 2),
        ("c_cross_fF", np.interp(px["v_cross"], px["v_c"], px["c_f"]) * 1e15, 2),
        ("v_release_V", px["v_release_V"], 4),
        ("v_cross_V", px["v_cross"], 4),
        ("col_reset_V", px["col_reset_V"], 4),
        ("gain_cross", px["gain"], 4),
        ("i_leak_cross_fA", np.interp(px["v_cross"], px["v_leak"], px["i_leak"]) * 1e15, 2),
        ("t_d_ns", lat["t_d_ns"], 3),
        ("t_start_ns", lat["t_start_ns"], 3),
    ]
    for i, tm, ref, kind, e in rows:
        out.append((f"error_{label(i)}_pct", e, 3))
    out.append(("error_3nA_clockless_pct", errs[-1], 3))
    for i, terms in noise.items():
        for k in ("reset", "photon", "dark", "comparator", "quantisation", "total"):
            out.append((f"noise_{k}_{label(i)}_pct", terms[k] * 100, 4))
    out += [
        ("cmp_noise_mV", sigma * 1e3, 3),
        ("lsb_mV", trim.lsb * 1e3, 3),
        ("half_lsb", half / trim.lsb, 3),
        ("dnl_local_lsb", dnl, 3),
        ("residual_p99_mV", p99 * 1e3, 3),
        ("residual_p99_noiseless_mV", model.p99_abs(res0) * 1e3, 3),
        ("residual_max_mV", float(np.max(np.abs(res))) * 1e3, 3),
        ("drift_temp_other_C", t_other, 0),
        ("drift_code84_uV_per_K", drift[84] * 1e6, 2),
        ("drift_code44_uV_per_K", drift[44] * 1e6, 2),
        ("drift_unit_uV_per_K", model.drift_v_per_k(temps, lsb_pos) * 1e6, 3),
        ("drift_mV_per_K", worst * 1e3, 4),
        ("recal_step_K", model.recal_step_k(LIMIT_V, p99, worst), 1),
    ]
    return out




def label(i):
    """1e-12 -> '1pA', 3e-9 -> '3nA'."""
    for unit, scale in (("nA", 1e-9), ("pA", 1e-12)):
        if i >= scale * 0.999:
            return f"{i / scale:g}{unit}"
    raise ValueError(f"current {i} A below 1 pA")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m aucal.modelbench (under signoff)")
    main()
