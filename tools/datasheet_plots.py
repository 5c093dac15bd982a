"""The datasheet's plots from the run folders signoff leaves (make datasheet)."""

import argparse
import csv
import math
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from aucal import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CHANNEL_NA = (1.0, 3.0, 10.0)  # t_cross_<I>nA_us
TRIM_CODES = 14  # benches/trim.sp
OFFSET_LIMIT_MV = 3.0
MODEL_LIMIT_PCT = 3.0  # model_agreement, at 3 nA
MODEL_STRETCH_PCT = 5.0  # model_range, 1 pA to 10 nA
MODEL_SPAN_A = (1e-12, 1e-8)
MODEL_HEADER = ["i_A", "t_model_s", "t_reference_s", "reference", "error_pct"]
REFERENCES = ("clocked", "clockless")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})")
TRIM_LINE = re.compile(rf"vos_code(\d+)_mV\s*=\s*({NUMBER})")
SAMPLE_DIR = re.compile(r"(.+)_sample_(\d+)")
COMPARATOR = re.compile(r"\*\s*comparator(,\s*extracted\b.*)?")
NETLIST = {True: "extracted comparator core, other blocks schematic",
           False: "schematic"}


# --------------------------------------------------------------------------- reading

def _number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise ValueError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: not finite: {text!r}")
    return value


def read_figures(path):
    """{name: value} of a post.log: every line that is not blank is `name = number`."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no file {path}")
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for n, line in enumerate(fh, start=1):
            if not line.strip():
                continue
            m = FIGURE_LINE.fullmatch(line.strip())
            if not m:
                raise ValueError(f"{path}:{n}: not a figure line `name = number`: {line.strip()!r}")
            if m.group(1) in figures:
                raise ValueError(f"{path}:{n}: {m.group(1)} printed twice")
            figures[m.group(1)] = _number(m.group(2), f"{path}:{n}")
    return figures


def figure(figures, name, path):
    """One figure of read_figures(path); raises when it is missing."""
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    return figures[name]


def read_trim(path):
    """(codes, offsets in mV) from a trim run.log's `vos_code<N>_mV = value` lines, by code."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no file {path}")
    found = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for n, line in enumerate(fh, start=1):
            if not line.lstrip().startswith("vos_code"):
                continue
            m = TRIM_LINE.fullmatch(line.strip())
            if not m:
                raise ValueError(f"{path}:{n}: garbled trim line: {line.strip()!r}")
            code = int(m.group(1))
            if not 0 <= code <= 127:
                raise ValueError(f"{path}:{n}: code {code} outside 0 to 127")
            if code in found:
                raise ValueError(f"{path}:{n}: code {code} printed twice")
            found[code] = _number(m.group(2), f"{path}:{n}")
    if len(found) != TRIM_CODES:
        raise ValueError(f"{path}: {len(found)} trim codes, expected {TRIM_CODES}")
    codes = sorted(found)
    return np.array(codes), np.array([found[c] for c in codes])


def read_model_curve(path):
    """The model bench's model_curve.csv: dict of arrays (i_A, t_model_s, t_reference_s,
    error_pct) and a list (reference), rows by rising current over 1 pA to 10 nA."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no file {path}")
    with open(path, newline="", encoding="utf-8", errors="replace") as fh:
        rows = list(csv.reader(fh))
    rows = [r for r in rows if any(c.strip() for c in r)]
    if not rows or [c.strip() for c in rows[0]] != MODEL_HEADER:
        raise ValueError(f"{path}: header is not {','.join(MODEL_HEADER)}")
    cols = {h: [] for h in MODEL_HEADER}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(MODEL_HEADER):
            raise ValueError(f"{path}:{n}: {len(row)} fields, expected {len(MODEL_HEADER)}")
        rec = dict(zip(MODEL_HEADER, (c.strip() for c in row)))
        if rec["reference"] not in REFERENCES:
            raise ValueError(f"{path}:{n}: reference {rec['reference']!r} is not "
                             f"{' or '.join(REFERENCES)}")
        cols["reference"].append(rec["reference"])
        for h in ("i_A", "t_model_s", "t_reference_s", "error_pct"):
            v = _number(rec[h], f"{path}:{n}")
            if h == "error_pct" and v < 0 or h != "error_pct" and v <= 0:
                raise ValueError(f"{path}:{n}: {h} = {v} out of range")
            cols[h].append(v)
    if len(cols["i_A"]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    out = {h: np.array(cols[h]) for h in MODEL_HEADER if h != "reference"}
    out["reference"] = cols["reference"]
    i = out["i_A"]
    if np.any(np.diff(i) <= 0):
        raise ValueError(f"{path}: currents do not rise from row to row")
    lo, hi = MODEL_SPAN_A
    if i[0] > lo * 1.001 or i[-1] < hi * 0.999:
        raise ValueError(f"{path}: rows cover {i[0]:.3g} to {i[-1]:.3g} A, not {lo:g} to {hi:g} A")
    return out


def extracted(run):
    """True when the run's cells.spice holds the extracted comparator, False for its
    schematic."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no file {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = COMPARATOR.fullmatch(line.strip())
            if m:
                return m.group(1) is not None
    raise ValueError(f"{path}: no comparator cell")


def netlist_of(runs):
    """One description of the netlist all runs share."""
    kinds = {extracted(r) for r in runs}
    if len(kinds) != 1:
        raise ValueError("runs mix the extracted and the schematic comparator: "
                         + ", ".join(runs))
    return NETLIST[kinds.pop()]


# --------------------------------------------------------------------------- run folders

def corner_run(root, bench, corner):
    """<root>/spec/<bench>/<corner>, which must exist."""
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no run folder {path}")
    return path


def sample_runs(root, bench, corner, at=None):
    """<root>/spec/<bench>/<corner>_sample_<k> for k = 1 .. n, none missing; with `at`
    (a run made with signoff sim --at, e.g. "cal_before_1.0"), <corner>_<at>_sample_<k>."""
    if at is not None:
        corner = f"{corner}_{at}"
    bench_dir = os.path.join(root, "spec", bench)
    if not os.path.isdir(bench_dir):
        raise FileNotFoundError(f"no run folder {bench_dir}")
    seeds = {}
    for name in os.listdir(bench_dir):
        m = SAMPLE_DIR.fullmatch(name)
        if m and m.group(1) == corner and os.path.isdir(os.path.join(bench_dir, name)):
            seeds[int(m.group(2))] = os.path.join(bench_dir, name)
    if not seeds:
        raise FileNotFoundError(f"no run folder {bench_dir}/{corner}_sample_<k>")
    if sorted(seeds) != list(range(1, len(seeds) + 1)):
        raise ValueError(f"{bench_dir}: {corner} seeds {sorted(seeds)} are not 1 to {len(seeds)}")
    return [seeds[k] for k in sorted(seeds)]


def channel_points(run):
    """(currents in A, t_sat in s, nonlinearity in %) of one channel run's post.log, by
    rising current."""
    path = os.path.join(run, "post.log")
    figs = read_figures(path)
    tsat = [figure(figs, f"t_cross_{i:g}nA_us", path) * 1e-6 for i in CHANNEL_NA]
    nonlin = figure(figs, "inv_tsat_nonlin_pct", path)
    return np.array(CHANNEL_NA) * 1e-9, np.array(tsat), nonlin


def cal_offsets(runs, after_only=False):
    """(before, after) signed offsets in mV over the seeds' post.logs; before is None
    when after_only."""
    before, after = [], []
    for run in runs:
        path = os.path.join(run, "post.log")
        figs = read_figures(path)
        after.append(figure(figs, "offset_after_signed_mV", path))
        if not after_only:
            if "offset_before_mV" not in figs:
                raise ValueError(f"{path}: no figure offset_before_mV (a run without "
                                 "--at cal_before=1; use --after-only to plot the offset "
                                 "after calibration alone)")
            before.append(figs["offset_before_mV"])
    return (None if after_only else np.array(before)), np.array(after)


def fit_line(currents, tsat, at):
    """1/t_sat of measure.inv_tsat_fit's least-squares line at the currents `at`."""
    slope, intercept = measure.inv_tsat_fit(currents, tsat)
    return slope * np.asarray(at, dtype=float) + intercept


def model_span(curve, lo=1e-9, hi=1e-8):
    """(i_A, t_model_s) of the curve's rows from lo to hi, at least two."""
    i = curve["i_A"]
    keep = (i >= lo * (1 - 1e-9)) & (i <= hi * (1 + 1e-9))
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two model rows from {lo:g} to {hi:g} A")
    return i[keep], curve["t_model_s"][keep]


# --------------------------------------------------------------------------- plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _figure(plt, ncols=1):
    fig, axes = plt.subplots(1, ncols, figsize=(6.4, 4.0), squeeze=False)
    return fig, list(axes[0])


def _save(fig, plt, out_png, note):
    note = textwrap.fill(note, 120)
    lines = note.count("\n") + 1
    fig.text(0.01, 0.01, note, fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.015 + 0.03 * lines, 1, 1))
    fig.savefig(out_png, dpi=100)
    plt.close(fig)


def _colour(k):
    return f"C{k}"


def plot_tsat_fit(channel_root, out_png, corners=CORNERS, model_root=None, label=None,
                  model_label=None):
    """1/t_sat against photocurrent per corner: the channel bench's points, their
    least-squares line and, with model_root, the model's curve from 1 to 10 nA.
    Returns what was drawn: {corner: {"points", "fit", "model"}}, in nA and 1/us."""
    runs = [corner_run(channel_root, "channel", c) for c in corners]
    points = [channel_points(r) for r in runs]
    netlist = netlist_of(runs)
    curves = None
    if model_root is not None:
        curves = [model_span(read_model_curve(os.path.join(
            corner_run(model_root, "model", c), "model_curve.csv"))) for c in corners]
    plt = _pyplot()
    from matplotlib.lines import Line2D
    fig, (ax,) = _figure(plt)
    drawn = {}
    x_fit = np.linspace(0.0, 1.05 * max(CHANNEL_NA), 50) * 1e-9
    for k, (corner, (i, ts, nonlin)) in enumerate(zip(corners, points)):
        col = _colour(k)
        y_fit = fit_line(i, ts, x_fit) * 1e-6
        ax.plot(i * 1e9, 1e-6 / ts, "o", color=col,
                label=f"{corner}: {nonlin:.2f} % off its line")
        ax.plot(x_fit * 1e9, y_fit, "-", color=col, lw=1)
        drawn[corner] = {"points": (i * 1e9, 1e-6 / ts), "fit": (x_fit * 1e9, y_fit),
                         "model": None}
        if curves is not None:
            im, tm = curves[k]
            ax.plot(im * 1e9, 1e-6 / tm, "--", color=col, lw=1.2)
            drawn[corner]["model"] = (im * 1e9, 1e-6 / tm)
    keys = [Line2D([], [], color="k", marker="o", ls="", label="channel bench"),
            Line2D([], [], color="k", ls="-", lw=1, label="least-squares line")]
    if curves is not None:
        keys.append(Line2D([], [], color="k", ls="--", lw=1.2, label="model"))
    first = ax.legend(loc="upper left", fontsize=8)
    ax.add_artist(first)
    ax.legend(handles=keys, loc="lower right", fontsize=8)
    ax.set_xlim(0, 1.05 * max(CHANNEL_NA))
    ax.set_ylim(bottom=0)
    ax.set_xlabel("photocurrent (nA)")
    ax.set_ylabel("1/t_sat (1/us)")
    ax.set_title("1/t_sat against photocurrent")
    ax.grid(True, alpha=0.3)
    note = f"channel bench, {netlist}; runs: {label or channel_root}"
    if curves is not None:
        note += f"; model: {model_label or model_root}"
    _save(fig, plt, out_png, note)
    return drawn


def plot_offset_cal(cal_root, out_png, corners=CORNERS, after_only=False, label=None,
                    cal_at=None):
    """Signed offset before (unless after_only) and after calibration over the seeds, a
    strip per corner, with the 3 mV limit. Returns {corner: (before, after)} in mV."""
    runs = {c: sample_runs(cal_root, "cal", c, cal_at) for c in corners}
    data = {c: cal_offsets(runs[c], after_only) for c in corners}
    netlist = netlist_of([r for c in corners for r in runs[c]])
    plt = _pyplot()
    panels = [("after calibration", 1)] if after_only else [("before calibration", 0),
                                                           ("after calibration", 1)]
    fig, axes = _figure(plt, len(panels))
    for ax, (name, which) in zip(axes, panels):
        for k, c in enumerate(corners):
            y = data[c][which]
            x = k + 0.3 * (np.arange(y.size) - (y.size - 1) / 2) / max(y.size, 1)
            ax.plot(x, y, "o", color=_colour(k), ms=5, mfc="none")
        lim = ax.axhline(OFFSET_LIMIT_MV, color="r", ls="--", lw=1, label="+/-3 mV limit")
        ax.axhline(-OFFSET_LIMIT_MV, color="r", ls="--", lw=1)
        ax.axhline(0.0, color="k", lw=0.5)
        ax.set_xticks(range(len(corners)))
        ax.set_xticklabels([f"{c}\n{data[c][which].size} seeds" for c in corners], fontsize=8)
        ax.set_xlim(-0.6, len(corners) - 0.4)
        ax.set_ylabel(f"offset {name} (mV)")
        ax.grid(True, axis="y", alpha=0.3)
        top = max(OFFSET_LIMIT_MV, max(np.max(np.abs(data[c][which])) for c in corners))
        ax.set_ylim(-1.25 * top, 1.25 * top)
    axes[0].legend(handles=[lim], loc="lower right", fontsize=8)
    title = ("offset after calibration over the seeds (after only)" if after_only
             else "offset before and after calibration over the seeds")
    fig.suptitle(title, fontsize=11)
    _save(fig, plt, out_png, f"cal bench, {netlist}; runs: {label or cal_root}")
    return data


def plot_trim_transfer(trim_root, out_png, corners=CORNERS, label=None):
    """Offset against trim code per corner. Returns {corner: (codes, mV)}."""
    runs = [corner_run(trim_root, "trim", c) for c in corners]
    data = {c: read_trim(os.path.join(r, "run.log")) for c, r in zip(corners, runs)}
    netlist = netlist_of(runs)
    plt = _pyplot()
    fig, (ax,) = _figure(plt)
    for k, c in enumerate(corners):
        codes, vos = data[c]
        ax.plot(codes, vos, "o-", color=_colour(k), ms=4, lw=1, label=c)
    ax.axhline(0.0, color="k", lw=0.5)
    ax.axvline(64, color="k", lw=0.5, ls=":")
    ax.set_xticks([0, 16, 32, 48, 64, 80, 96, 112, 127])
    ax.set_xlim(-4, 131)
    ax.set_xlabel("trim code")
    ax.set_ylabel("offset (mV)")
    ax.set_title(f"trim transfer: offset against code ({TRIM_CODES} codes a corner)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    _save(fig, plt, out_png, f"trim bench, {netlist}; runs: {label or trim_root}")
    return data


def plot_model_error(model_root, out_png, corners=CORNERS, label=None):
    """The model's crossing-time error against photocurrent per corner, clocked and
    clockless references marked apart, with the 3 % and 5 % limits. Returns
    {corner: curve}."""
    data = {c: read_model_curve(os.path.join(corner_run(model_root, "model", c),
                                             "model_curve.csv")) for c in corners}
    plt = _pyplot()
    from matplotlib.lines import Line2D
    fig, (ax,) = _figure(plt)
    top = MODEL_STRETCH_PCT
    for k, c in enumerate(corners):
        d, col = data[c], _colour(k)
        ax.plot(d["i_A"], d["error_pct"], "-", color=col, lw=1, label=c)
        for ref, mfc in (("clocked", col), ("clockless", "none")):
            sel = np.array([r == ref for r in d["reference"]])
            if sel.any():
                ax.plot(d["i_A"][sel], d["error_pct"][sel], "o", color=col, mfc=mfc, ms=4)
        top = max(top, float(np.max(d["error_pct"])))
    ax.axhline(MODEL_LIMIT_PCT, color="r", ls="--", lw=1)
    ax.axvline(3e-9, color="r", ls=":", lw=1)
    ax.axhline(MODEL_STRETCH_PCT, color="m", ls="-.", lw=1)
    ax.set_xscale("log")
    ax.set_xlim(*MODEL_SPAN_A)
    ax.set_xticks([1e-12, 1e-11, 1e-10, 1e-9, 1e-8])
    ax.set_xticklabels(["1 pA", "10 pA", "100 pA", "1 nA", "10 nA"])
    note = "model (aucal/model.py) against transistor references"
    if top <= 8:
        ax.set_ylim(0, 1.15 * top)
    else:
        ax.set_yscale("symlog", linthresh=1.0)
        ticks = [t for t in (0, 0.5, 1, 2, 3, 5, 10, 20, 50, 100, 200, 500, 1000) if t <= top]
        ax.set_yticks(ticks)
        ax.set_yticklabels([f"{t:g}" for t in ticks])
        ax.set_ylim(0, 1.5 * top)
        note += "; error axis linear to 1 %, log above"
    ax.set_xlabel("photocurrent")
    ax.set_ylabel("|model - reference| / reference (%)")
    ax.set_title("model crossing-time error against photocurrent")
    ax.grid(True, alpha=0.3)
    keys = [Line2D([], [], color="k", marker="o", ls="", label="clocked reference"),
            Line2D([], [], color="k", marker="o", mfc="none", ls="", label="clockless reference"),
            Line2D([], [], color="r", ls="--", lw=1, label="3 % limit (row at 3 nA, dotted)"),
            Line2D([], [], color="m", ls="-.", lw=1, label="5 % stretch (1 pA to 10 nA)")]
    first = ax.legend(loc="upper left", fontsize=8)
    ax.add_artist(first)
    ax.legend(handles=keys, loc="upper right", fontsize=8)
    _save(fig, plt, out_png, f"{note}; runs: {label or model_root}")
    return data


# --------------------------------------------------------------------------- command line

def main(argv=None):
    p = argparse.ArgumentParser(description="The datasheet's plots from signoff run folders "
                                "(ROOT/spec/BENCH/CORNER[_sample_K]/).")
    p.add_argument("--channel", metavar="ROOT", help="channel runs: doc/tsat_fit.png")
    p.add_argument("--cal", metavar="ROOT", help="cal runs: doc/offset_cal.png")
    p.add_argument("--trim", metavar="ROOT", help="trim runs: doc/trim_transfer.png")
    p.add_argument("--model", metavar="ROOT", help="model runs (model_curve.csv): "
                   "doc/model_error.png, and the model's curve in doc/tsat_fit.png")
    p.add_argument("--after-only", action="store_true",
                   help="offset after calibration alone (runs without --at cal_before=1)")
    p.add_argument("--cal-at", metavar="AT", help="the cal runs' --at folder part, e.g. "
                   "cal_before_1.0 (make corners)")
    p.add_argument("--corners", default=",".join(CORNERS), help="default: %(default)s")
    p.add_argument("--label", help="the runs' name in each plot's note (default: ROOT)")
    p.add_argument("--doc", default="doc", help="output folder (default: %(default)s)")
    a = p.parse_args(argv)
    if not (a.channel or a.cal or a.trim or a.model):
        p.error("give at least one of --channel, --cal, --trim, --model")
    corners = [c for c in a.corners.split(",") if c]
    if not corners:
        p.error("no corners")
    if not os.path.isdir(a.doc):
        p.error(f"no output folder {a.doc}")
    jobs = []
    if a.channel:
        jobs.append(("tsat_fit.png", lambda out: plot_tsat_fit(
            a.channel, out, corners, a.model, a.label, a.label)))
    if a.cal:
        jobs.append(("offset_cal.png", lambda out: plot_offset_cal(
            a.cal, out, corners, a.after_only, a.label, a.cal_at)))
    if a.trim:
        jobs.append(("trim_transfer.png", lambda out: plot_trim_transfer(
            a.trim, out, corners, a.label)))
    if a.model:
        jobs.append(("model_error.png", lambda out: plot_model_error(
            a.model, out, corners, a.label)))
    # all plots or none: each is drawn to a side file first
    made = []
    for name, job in jobs:
        side = os.path.join(a.doc, f".{name}.new.png")
        try:
            job(side)
        except (OSError, ValueError) as exc:
            print(f"datasheet_plots: {name}: {exc}", file=sys.stderr)
            for path in made + [side]:
                if os.path.exists(path):
                    os.remove(path)
            return 1
        made.append(side)
    for side, (name, _) in zip(made, jobs):
        out = os.path.join(a.doc, name)
        os.replace(side, out)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
