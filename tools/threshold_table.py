"""Writes doc/threshold_line.md from the cal runs of `make threshold_line` (review R16)."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners_table as ct  # noqa: E402

FIGS = ("offset_after_mV", "offset_after_signed_mV", "cal_vs_op_mV", "trim_code",
        "lock_cycles")
SI = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3}
# the MIM capacitors of the channel: C_vth (cells/aucal_channel.spice) and C_loc
# (cells/comparator.spice), W x L in um
MIMS = {"C_vth": (5.0, 5.0), "C_loc": (8.0, 8.0)}


def ohms(text):
    """A resistance as signoff names it in a run folder: 40000.0, 40k, 1meg."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(k|meg|m)?", text.strip().lower())
    if not m:
        raise ValueError(f"{text!r}: not a resistance")
    return float(m.group(1)) * SI[m.group(2) or ""]


def runs_by_r(run_dir, seeds):
    """{R: {corner: {k: folder}}}, samples 1..seeds at each corner and R."""
    out = {}
    for (corner, at, k), d in ct.bench_runs([run_dir], "cal").items():
        m = re.fullmatch(r"rth_(.+)", at)
        if not m or k is None:
            raise ValueError(f"{d}: not a run of cal at one rth and one seed")
        per = out.setdefault(ohms(m.group(1)), {}).setdefault(corner, {})
        if k in per:
            raise ValueError(f"{d}: seed {k} twice")
        per[k] = d
    if not out:
        raise ValueError(f"{run_dir}: no runs")
    for r, corners in out.items():
        for c in ct.CORNERS:
            if sorted(corners.get(c, {})) != list(range(1, seeds + 1)):
                raise ValueError(f"rth {r:g} at {c}: seeds {sorted(corners.get(c, {}))}, "
                                 f"expected 1 to {seeds}")
        extra = set(corners) - set(ct.CORNERS)
        if extra:
            raise ValueError(f"rth {r:g}: runs at unknown corners {sorted(extra)}")
    return out


def kit_param(path, name, corner_factor):
    """A kit parameter written `.param NAME = {A+corner_factor*B} + ...` (statistics off)."""
    with open(path) as f:
        for line in f:
            m = re.match(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*"
                         rf"([-+0-9.e]+)\}}", line.strip())
            if m:
                return float(m.group(1)) + corner_factor * float(m.group(2))
    raise ValueError(f"{path}: no parameter {name} of the form {{A+corner_factor*B}}")


def mim_of_run(rdir):
    """{name: fF} of the MIMS at the run's corner: the kit's sw_cap_mim_ca x (W + dw) x
    (L + dw), from the capacitor parameter file that the run's deck includes."""
    deck = os.path.join(rdir, "run.sp")
    if not os.path.isfile(deck):
        raise FileNotFoundError(f"{deck}: no such file")
    cap_file, factor = None, None
    with open(deck) as f:
        for line in f:
            m = re.match(r"\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?", line)
            if m:
                cap_file = m.group(1)
            m = re.match(r"\.param\s+corner_factor\s*=\s*([-+0-9.e]+)", line)
            if m and factor is None:
                factor = float(m.group(1))
    if cap_file is None or factor is None:
        raise ValueError(f"{deck}: no capacitor parameter file or corner_factor")
    if not os.path.isabs(cap_file):
        cap_file = os.path.join(rdir, cap_file)
    ca = kit_param(cap_file, "sw_cap_mim_ca", factor)  # F/um2
    dw = kit_param(cap_file, "sw_cap_mim_dw", factor) * 1e6  # um
    return {n: ca * (w + dw) * (l + dw) * 1e15 for n, (w, l) in MIMS.items()}


def collect(run_dir, seeds):
    """({R: {corner: {k: figs or Failed}}}, {corner: {C_vth, C_loc in fF}})."""
    runs = runs_by_r(run_dir, seeds)
    figs = {r: {c: {k: ct.run_figures(d, FIGS, "post.log") for k, d in per.items()}
                for c, per in corners.items()} for r, corners in runs.items()}
    r0 = min(runs)
    caps = {c: mim_of_run(runs[r0][c][1]) for c in ct.CORNERS}
    return figs, caps


def worst(figs, r):
    """(worst |after| over corners and seeds, its corner and seed) at R, or None when a
    run failed there."""
    best = None
    for c in ct.CORNERS:
        for k, f in figs[r][c].items():
            if isinstance(f, ct.Failed):
                return None
            if best is None or f["offset_after_mV"] > best[0]:
                best = (f["offset_after_mV"], c, k)
    return best


def allowed(figs, limit, margin):
    """The largest R at which every seed at every corner has |after| <= limit - margin,
    with every smaller R also meeting it (None if the least R does not)."""
    ok = None
    for r in sorted(figs):
        w = worst(figs, r)
        if w is None or w[0] > limit - margin:
            break
        ok = r
    return ok


def moved_codes(figs):
    """{R: [(corner, seed, code at the least R, code at R)]} of the seeds whose calibrated
    code differs from the one at the least R."""
    r0 = min(figs)
    out = {}
    for r in sorted(figs):
        out[r] = []
        for c in ct.CORNERS:
            for k in sorted(figs[r][c]):
                f, f0 = figs[r][c][k], figs[r0][c][k]
                if isinstance(f, ct.Failed) or isinstance(f0, ct.Failed):
                    continue
                if f["trim_code"] != f0["trim_code"]:
                    out[r].append((c, k, int(f0["trim_code"]), int(f["trim_code"])))
    return out


def kohm(r):
    return f"{r / 1e3:g} kohm"


def seed_table(figs):
    r0 = min(figs)
    lines = ["| R | corner | seed | offset after, signed (mV) | \\|after\\| (mV) | shift from "
             f"{kohm(r0)} (mV) | cal_vs_op (mV) | trim code |",
             "|---|---|---|---|---|---|---|---|"]
    for r in sorted(figs):
        for c in ct.CORNERS:
            for k in sorted(figs[r][c]):
                f, f0 = figs[r][c][k], figs[r0][c][k]
                if isinstance(f, ct.Failed):
                    lines.append(f"| {kohm(r)} | {c} | {k} | failed: {f.reason} | | | | |")
                    continue
                shift = ("failed" if isinstance(f0, ct.Failed)
                         else f"{f['offset_after_signed_mV'] - f0['offset_after_signed_mV']:+.3f}")
                code = f"{f['trim_code']:.0f}"
                if not isinstance(f0, ct.Failed) and f0["trim_code"] != f["trim_code"]:
                    code += f" ({f0['trim_code']:.0f} at {kohm(r0)})"
                lines.append(f"| {kohm(r)} | {c} | {k} | {f['offset_after_signed_mV']:.3f} | "
                             f"{f['offset_after_mV']:.3f} | {shift} | {f['cal_vs_op_mV']:.3f} | "
                             f"{code} |")
    return lines


def summary_table(figs, caps):
    r0 = min(figs)
    head = ["R", "channels on a 10 kohm line"]
    for c in ct.CORNERS:
        head += [f"{c}: worst \\|after\\| (mV)", f"{c}: shift (mV)", f"{c}: tau (ns)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in sorted(figs):
        cells = [kohm(r), f"{r / 10e3:g}"]
        for c in ct.CORNERS:
            ok = {k: f for k, f in figs[r][c].items() if not isinstance(f, ct.Failed)}
            failed = len(figs[r][c]) - len(ok)
            if not ok:
                cells += ["failed", "failed"]
            else:
                w = max(f["offset_after_mV"] for f in ok.values())
                cells.append(f"{w:.2f}" + (f" ({failed} failed)" if failed else ""))
                sh = [f["offset_after_signed_mV"] - figs[r0][c][k]["offset_after_signed_mV"]
                      for k, f in ok.items() if not isinstance(figs[r0][c][k], ct.Failed)]
                cells.append(ct.span(sh, "{:+.2f}") if sh else "failed")
            tau = r * (caps[c]["C_vth"] + caps[c]["C_loc"]) * 1e-15 * 1e9
            cells.append(f"{tau:.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def document(figs, caps, head, seeds, limit, margin, why=""):
    r_ok = allowed(figs, limit, margin)
    tested = ", ".join(kohm(r) for r in sorted(figs))
    if r_ok is None:
        verdict = (f"None of the tested source resistances ({tested}) keeps every seed within "
                   f"{limit - margin:g} mV.")
    else:
        w = worst(figs, r_ok)
        verdict = (f"**Largest threshold source resistance per channel: {kohm(r_ok)}** "
                   f"(tested: {tested}): every seed at every corner has |offset after "
                   f"calibration| <= {limit:g} - {margin:g} mV there, the worst "
                   f"{w[0]:.2f} mV ({w[1]} seed {w[2]}). N channels on one line of source "
                   f"resistance R_line need R_line x N <= {kohm(r_ok)}.")
        bigger = [r for r in sorted(figs) if r > r_ok]
        if bigger:
            wb = worst(figs, bigger[0])
            verdict += (f" At {kohm(bigger[0])} " + ("a run failed." if wb is None else
                        f"the worst is {wb[0]:.2f} mV ({wb[1]} seed {wb[2]})."))
    moved = moved_codes(figs)
    for r in sorted(figs)[1:]:
        verdict += (f" At {kohm(r)} the calibrated code moved from its {kohm(min(figs))} code "
                    + ("at no seed." if not moved[r] else "at " + ", ".join(
                        f"{c} seed {k} ({a} -> {b})" for c, k, a, b in moved[r]) + "."))
    cap_lines = ["| corner | C_vth (fF) | C_loc (fF) | C_vth + C_loc (fF) |", "|---|---|---|---|"]
    for c in ct.CORNERS:
        cap_lines.append(f"| {c} | {caps[c]['C_vth']:.1f} | {caps[c]['C_loc']:.1f} | "
                         f"{caps[c]['C_vth'] + caps[c]['C_loc']:.1f} |")
    out = [
        "Generated by tools/threshold_table.py (`make threshold_line`); do not edit by hand.",
        "",
        "# Threshold line: source impedance per channel (review R16)",
        "",
        head,
        "Every figure is simulated with the drawn comparator core extracted in the channel; "
        "pixel, column sink, output latch and the level above are schematics. The cal "
        f"bench (benches/cal.sp) runs with its threshold source resistance rth at {tested}: "
        "one channel on a source of R stands for N channels on a line of R / N, since N "
        "channels multiply the line's capacitance and its kick charge by N. The column "
        "source of the inputs-driven-alike phases stays at 10 kohm, so cal_vs_op at larger "
        f"R compares unlike sources. {seeds} fixed seeds a corner (samples 1 to {seeds} of "
        "the sign-off's draw).",
        "",
        verdict,
        "",
        f"Margin: {margin:g} mV below the {limit:g} mV limit of offset_after_cal"
        + (f": {why}." if why else "."),
        "",
        "Worst over the seeds, and the shift of each seed's signed offset from the least R:",
        "",
    ]
    out += summary_table(figs, caps)
    out += ["",
            "tau = R x (C_vth + C_loc), C_vth the 5 x 5 um MIM on vth in "
            "cells/aucal_channel.spice and C_loc the 8 x 8 um MIM at the comparator's input in "
            "cells/comparator.spice, each the kit's capacitance per area at the run's corner "
            "(sw_cap_mim_ca x (W + sw_cap_mim_dw) x (L + sw_cap_mim_dw) from the "
            "parameters_cap file the run's deck includes), not simulated; the extraction adds "
            "about 14 fF of wiring on each comparator input (README, wiring table), not "
            "counted here. Review R16's budget: R x N x (C_vth + C_loc) <= 2 ns.",
            ""]
    out += cap_lines
    out += ["", "Each seed:", ""]
    out += seed_table(figs)
    failed = [(r, c, k, f.reason) for r in sorted(figs) for c in ct.CORNERS
              for k, f in sorted(figs[r][c].items()) if isinstance(f, ct.Failed)]
    out += ["", "## Failed runs", ""]
    out += ([f"- {kohm(r)} {c} seed {k}: {why}" for r, c, k, why in failed]
            if failed else ["None."])
    return "\n".join(out) + "\n", failed


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--command", default="make threshold_line")
    ap.add_argument("--seeds", type=int, default=4)
    ap.add_argument("--limit", type=float, default=3.0)
    ap.add_argument("--margin", type=float, default=0.5)
    ap.add_argument("--margin-why", default="", help="the margin's reason, for the doc")
    ap.add_argument("--commit-file", help="the commit and status written when the runs began")
    ap.add_argument("out")
    ap.add_argument("run_dir")
    a = ap.parse_args(argv[1:])
    try:
        ct.check_extracted([a.run_dir])
        figs, caps = collect(a.run_dir, a.seeds)
        head = ct.provenance(a.command, [a.run_dir], a.commit_file)
    except (OSError, ValueError, RuntimeError) as exc:
        print(f"threshold_table: {exc}", file=sys.stderr)
        return 1
    text, failed = document(figs, caps, head, a.seeds, a.limit, a.margin, a.margin_why)
    with open(a.out, "w") as f:
        f.write(text)
    print(text)
    if failed:
        print(f"threshold_table: {len(failed)} runs failed (written to {a.out})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
