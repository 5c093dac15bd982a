"""Writes doc/corners.md from the run folders of `make corners`."""

import argparse
import math
import os
import re
import subprocess
import sys
from datetime import datetime, timezone

CORNERS = ("tt", "slow_cold", "fast_hot")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# a run's own failure lines: ngspice's errors, the decks' and the post script's
FAIL_MARKS = (
    re.compile(r"^Error\b"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"^(channel|cal|trim|drift) bench: "),
    re.compile(r"^(trim|drift): "),
)

CAL = ("offset_before_mV", "offset_after_signed_mV", "offset_after_mV", "trim_code",
       "lock_cycles")
CHANNEL = ("t_cross_1nA_us", "t_cross_3nA_us", "t_cross_10nA_us", "lock_cycles",
           "trim_code")
TRIM = ("lsb_mV", "dnl_lsb", "span_pos_mV", "span_neg_mV", "half_lsb")


class Failed:
    """A run that failed, with its reason."""

    def __init__(self, reason):
        self.reason = reason

    def __repr__(self):
        return f"Failed({self.reason!r})"


def read_figures(path, names):
    """{name: value} for each of names, from the `name = number` lines of path."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    found = {}
    with open(path, errors="strict") as f:
        for n, line in enumerate(f, 1):
            m = FIGURE.match(line)
            if not m or m.group(1) not in names:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}:{n}: garbled figure line: {line.rstrip()}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{n}: {m.group(1)} is {m.group(2)}")
            name = m.group(1)
            if name in found and found[name] != value:
                raise ValueError(f"{path}:{n}: {name} printed twice, {found[name]:g} and "
                                 f"{value:g}")
            found[name] = value
    missing = [x for x in names if x not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def failure(rdir):
    """The reason the run in rdir failed, or None."""
    post = os.path.join(rdir, "post.log")
    if os.path.isfile(post):
        with open(post) as f:
            lines = [ln.strip() for ln in f if ln.strip()]
        if any(ln.startswith("Traceback") for ln in lines):
            return f"post script: {lines[-1]}"
    log = os.path.join(rdir, "run.log")
    if not os.path.isfile(log):
        raise FileNotFoundError(f"{rdir}: no run.log")
    with open(log) as f:
        for line in f:
            if any(p.search(line) for p in FAIL_MARKS):
                return line.strip()
    return None


def run_figures(rdir, names, source):
    """The run's figures (source: 'post.log' or 'run.log'), or Failed(reason)."""
    if not os.path.isdir(rdir):
        raise FileNotFoundError(f"{rdir}: no run folder")
    why = failure(rdir)
    if why is not None:
        return Failed(why)
    return read_figures(os.path.join(rdir, source), names)


def split_run(name, corners=CORNERS):
    """(corner, at, sample) of a run folder's name <corner>[_<at>][_sample_<k>]; at is
    '' and sample None where absent."""
    for c in sorted(corners, key=len, reverse=True):
        if name == c or name.startswith(c + "_"):
            m = re.fullmatch(r"(?:_(?P<at>.+?))??(?:_sample_(?P<k>\d+))?", name[len(c):])
            if m:
                k = m.group("k")
                return c, m.group("at") or "", int(k) if k else None
    raise ValueError(f"{name}: not a run of the corners {', '.join(corners)}")


def bench_runs(roots, bench, corners=CORNERS):
    """{(corner, at, sample): folder} of one bench's runs, from the one root that has it."""
    have = [r for r in roots if os.path.isdir(os.path.join(r, "spec", bench))]
    if not have:
        raise FileNotFoundError(f"no run folder spec/{bench} under {', '.join(roots)}")
    if len(have) > 1:
        raise ValueError(f"spec/{bench} under both {have[0]} and {have[1]}")
    base = os.path.join(have[0], "spec", bench)
    runs = {}
    for name in sorted(os.listdir(base)):
        if os.path.isdir(os.path.join(base, name)):
            runs[split_run(name, corners)] = os.path.join(base, name)
    if not runs:
        raise FileNotFoundError(f"{base}: no runs")
    return runs


def one_per_corner(runs, bench, corners=CORNERS):
    """{corner: folder} where each corner has exactly one run."""
    out = {}
    for c in corners:
        mine = [d for (rc, _, _), d in runs.items() if rc == c]
        if len(mine) != 1:
            raise ValueError(f"{bench}: {len(mine)} runs at {c}, expected one")
        out[c] = mine[0]
    return out


def seeds_per_corner(runs, bench, seeds, corners=CORNERS):
    """{corner: {k: folder}} with samples 1..seeds at each corner, one each."""
    out = {}
    for c in corners:
        mine = {}
        for (rc, _, k), d in runs.items():
            if rc != c:
                continue
            if k is None or k in mine:
                raise ValueError(f"{bench}: run {d} is not one seed of {c}")
            mine[k] = d
        if sorted(mine) != list(range(1, seeds + 1)):
            raise ValueError(f"{bench} at {c}: seeds {sorted(mine)}, expected 1 to {seeds}")
        out[c] = mine
    return out


def collect(roots, seeds, corners=CORNERS):
    """The figures of every run: {'cal': {corner: {k: figs}}, 'channel' and 'trim':
    {corner: figs}}; figs a dict, or Failed."""
    cal = seeds_per_corner(bench_runs(roots, "cal", corners), "cal", seeds, corners)
    ch = one_per_corner(bench_runs(roots, "channel", corners), "channel", corners)
    tr = one_per_corner(bench_runs(roots, "trim", corners), "trim", corners)
    return {
        "cal": {c: {k: run_figures(d, CAL, "post.log") for k, d in cal[c].items()}
                for c in corners},
        "channel": {c: run_figures(ch[c], CHANNEL, "post.log") for c in corners},
        "trim": {c: run_figures(tr[c], TRIM, "run.log") for c in corners},
    }


def span(values, fmt="{:.2f}"):
    lo, hi = min(values), max(values)
    return fmt.format(lo) if lo == hi else f"{fmt.format(lo)} to {fmt.format(hi)}"


def cal_summary(cal, corners=CORNERS):
    """Per corner: ranges over the seeds that ran, and how many failed."""
    lines = ["| corner | seeds run | offset before, signed (mV) | \\|before\\| (mV) | "
             "offset after, signed (mV) | \\|after\\| (mV) | trim codes | lock cycles |",
             "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        ok = [f for f in cal[c].values() if not isinstance(f, Failed)]
        failed = len(cal[c]) - len(ok)
        run = f"{len(ok)} of {len(cal[c])}" + (f" ({failed} failed)" if failed else "")
        if not ok:
            lines.append(f"| {c} | {run} | failed | failed | failed | failed | failed | "
                         "failed |")
            continue
        before = [f["offset_before_mV"] for f in ok]
        after = [f["offset_after_signed_mV"] for f in ok]
        lines.append(
            f"| {c} | {run} | {span(before)} | {span([abs(x) for x in before])} | "
            f"{span(after)} | {span([abs(x) for x in after])} | "
            f"{span([f['trim_code'] for f in ok], '{:.0f}')} | "
            f"{span([f['lock_cycles'] for f in ok], '{:.0f}')} |")
    return lines


def cal_seeds(cal, corners=CORNERS):
    lines = ["| corner | seed | offset before, signed (mV) | \\|before\\| (mV) | "
             "offset after, signed (mV) | \\|after\\| (mV) | trim code | lock cycles |",
             "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for k in sorted(cal[c]):
            f = cal[c][k]
            if isinstance(f, Failed):
                lines.append(f"| {c} | {k} | failed: {f.reason} | | | | | |")
                continue
            b, a = f["offset_before_mV"], f["offset_after_signed_mV"]
            lines.append(f"| {c} | {k} | {b:.3f} | {abs(b):.3f} | {a:.3f} | {abs(a):.3f} | "
                         f"{f['trim_code']:.0f} | {f['lock_cycles']:.0f} |")
    return lines


def per_corner(rows, corners, names, fmts, head):
    lines = ["| corner | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for c in corners:
        f = rows[c]
        if isinstance(f, Failed):
            lines.append(f"| {c} | failed: {f.reason} |" + " |" * (len(head) - 1))
            continue
        lines.append(f"| {c} | " + " | ".join(fmt.format(f[n]) for n, fmt in zip(names, fmts))
                     + " |")
    return lines


def channel_table(ch, corners=CORNERS):
    return per_corner(ch, corners, CHANNEL, ("{:.3f}", "{:.3f}", "{:.3f}", "{:.0f}", "{:.0f}"),
                      ("t_cross 1 nA (us)", "t_cross 3 nA (us)", "t_cross 10 nA (us)",
                       "lock cycles", "trim code"))


def trim_table(tr, corners=CORNERS):
    return per_corner(tr, corners, TRIM, ("{:.3f}", "{:.3f}", "{:.1f}", "{:.1f}", "{:.2f}"),
                      ("LSB (mV)", "DNL (LSB)", "span + (mV)", "span - (mV)",
                       "half unit (LSB)"))


def failures(data):
    """The failed runs, as (bench, where, reason)."""
    out = []
    for c, seeds in data["cal"].items():
        out += [("cal", f"{c} seed {k}", f.reason) for k, f in sorted(seeds.items())
                if isinstance(f, Failed)]
    for bench in ("channel", "trim"):
        out += [(bench, c, f.reason) for c, f in data[bench].items() if isinstance(f, Failed)]
    return out


def run_times(roots):
    """(first run's start, last file's time, {bench: (runs, least s, most s, sum s)}),
    from the run folders' file times (tools/bench_cost.py)."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import bench_cost
    starts, ends, per = [], [], {}
    for r in roots:
        spec = os.path.join(r, "spec")
        for _, bench, run, wall, _ in bench_cost.spec_runs(spec, r):
            starts.append(bench_cost.run_start(os.path.join(spec, bench, run)))
            ends.append(starts[-1] + wall)
            per.setdefault(bench, []).append(wall)
    if not starts:
        raise FileNotFoundError(f"no runs under {', '.join(roots)}")
    return min(starts), max(ends), {b: (len(w), min(w), max(w), sum(w)) for b, w in per.items()}


def git(*args):
    out = subprocess.run(["git", *args], capture_output=True, text=True)
    if out.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)}: {out.stderr.strip()}")
    return out.stdout


def run_commit(path=None):
    """(short commit, [changed tracked files]) from the file the make target writes when
    its runs start (`git rev-parse --short HEAD`, then `git status --porcelain
    --untracked-files=no`), or from git now when path is None."""
    if path is None:
        text = git("rev-parse", "--short", "HEAD") + git("status", "--porcelain",
                                                         "--untracked-files=no")
    else:
        with open(path) as f:
            text = f.read()
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise ValueError(f"{path or 'git'}: no commit on the first line")
    changed = []
    for ln in lines[1:]:
        if len(ln) < 4 or ln[2] != " ":
            raise ValueError(f"{path or 'git'}: not a git status line: {ln!r}")
        changed.append(ln[3:])
    return lines[0].strip(), changed


def provenance(command, roots, commit_file=None):
    """The run's naming paragraph: command, commit, worktree changes, UTC times."""
    commit, changed = run_commit(commit_file)
    t0, t1, per = run_times(roots)
    utc = lambda t: datetime.fromtimestamp(t, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = (f"Run: `{command}` at commit {commit}"
            + (f" (uncommitted changes to {', '.join(changed)})" if changed else "")
            + f", runs from {utc(t0)} to {utc(t1)} ({(t1 - t0) / 60:.1f} minutes; "
            + "; ".join(f"{b}: {n} runs of {lo:.0f} to {hi:.0f} s, {s / 60:.1f} run-minutes"
                        for b, (n, lo, hi, s) in sorted(per.items()))
            + ").")
    if commit_file is not None:
        now = git("rev-parse", "--short", "HEAD").strip()
        if now != commit:
            text += f" Tables written from these runs by the generator at commit {now}."
    return text


def check_extracted(roots):
    """Raise unless each signoff call extracted the drawn comparator core."""
    for r in roots:
        if not os.path.isdir(os.path.join(r, "cells", "comparator")):
            raise FileNotFoundError(f"{r}: no cells/comparator: the comparator was not "
                                    "extracted in this run")


def document(data, head, seeds):
    out = [
        "Generated by tools/corners_table.py (`make corners`); do not edit by hand.",
        "",
        "# Corners and mismatch",
        "",
        head,
        "Every figure is simulated with the drawn comparator core extracted "
        "(layout/comparator.py, capacitance extracted by signoff) in the channel; pixel, "
        "column sink, output latch and the level above are schematics. Corners: tt (1.8 V, "
        "27 C), slow_cold (ss, 1.62 V, -40 C), fast_hot (ff, 1.98 V, 85 C).",
        "",
        f"## Offset before and after calibration (cal bench, {seeds} fixed seeds a corner)",
        "",
        "`signoff sim signoff/channel.toml cal --at cal_before=1`: each seed calibrates, "
        "then its offset after calibration is read in operation through the pixel "
        "follower (a 0.1 mV-a-clock ramp); phases 6 and 7 reset the FSM with cal_en = 0 "
        "(mid code 64) and read the offset before calibration with the inputs driven "
        "alike (0.25 mV a clock). Signed: col - vth at the decision (doc/benches.md).",
        "",
    ]
    out += cal_summary(data["cal"])
    out += ["", "Each seed:", ""]
    out += cal_seeds(data["cal"])
    out += ["", "## The channel (channel bench): crossing times, lock, trim code", "",
            "One calibration, then one integration each at 10, 3 and 1 nA, ended by out "
            "resetting the pixel (no mismatch).", ""]
    out += channel_table(data["channel"])
    out += ["", "## Trim transfer (trim bench)", "",
            "LSB = the larger of span + / 63 and span - / 64; DNL the largest |step / LSB - 1| "
            "over the carries and the sign step; half unit: the cal-time half unit's shift at "
            "code 64 over the 63 -> 64 step (no mismatch).", ""]
    out += trim_table(data["trim"])
    failed = failures(data)
    out += ["", "## Failed runs", ""]
    out += [f"- {b} {w}: {r}" for b, w, r in failed] if failed else ["None."]
    return "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--command", default="make corners")
    ap.add_argument("--seeds", type=int, default=10)
    ap.add_argument("--commit-file", help="the commit and status written when the runs began")
    ap.add_argument("out")
    ap.add_argument("roots", nargs="+")
    a = ap.parse_args(argv[1:])
    try:
        check_extracted(a.roots)
        data = collect(a.roots, a.seeds)
        head = provenance(a.command, a.roots, a.commit_file)
    except (OSError, ValueError, RuntimeError) as exc:
        print(f"corners_table: {exc}", file=sys.stderr)
        return 1
    text = document(data, head, a.seeds)
    with open(a.out, "w") as f:
        f.write(text)
    print(text)
    failed = failures(data)
    if failed:
        print(f"corners_table: {len(failed)} runs failed (written to {a.out})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
