"""Bench cost table (review R6): bench_cost.py CONFIG_DIR... (e.g. build/signoff/channel).

For each configuration's bench runs (CONFIG_DIR/spec/BENCH/RUN) and each fault's
(CONFIG_DIR/faults/FAULT/run/spec/BENCH/RUN): wall seconds from the run folder's first
file (the cells netlist signoff writes; for a command bench, its command line,
run.log.cmd) to its last, the simulated time of the waveform records the deck wrote (the
last time of each ngspice wrdata file, whose header starts with 'time', summed; other
text files are a bench's own tables; '-' where there are none), and wall seconds per
simulated microsecond. Wall time, not CPU time: signoff runs up to one process a core
side by side, so a figure includes the sharing of the machine. Prints a Markdown table
of every run, then one of each bench's runs (least and most seconds a run, their sum,
run-minutes), then the sum of all runs in run-minutes.
"""

import glob
import os
import sys


def last_time(path):
    last = None
    with open(path) as fh:
        header = fh.readline().split()
        if not header or header[0] != "time":
            return 0.0  # not a waveform record (a bench's own table)
        for line in fh:
            if line.strip():
                last = line
    if last is None:
        raise ValueError(f"{path}: no data rows")
    return float(last.split()[0])


def run_start(rdir):
    for first in ("cells.spice", "run.log.cmd"):
        path = os.path.join(rdir, first)
        if os.path.isfile(path):
            return os.path.getmtime(path)
    raise FileNotFoundError(f"{rdir}: no cells.spice or run.log.cmd to start the run from")


def spec_runs(spec_dir, label):
    """(label, bench, run, wall s, simulated s) of each run folder under spec_dir."""
    rows = []
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            files = [f for f in glob.glob(os.path.join(rdir, "**"), recursive=True)
                     if os.path.isfile(f)]
            wall = max(os.path.getmtime(f) for f in files) - run_start(rdir)
            sim = sum(last_time(f) for f in glob.glob(os.path.join(rdir, "*.txt")))
            rows.append((label, bench, run, wall, sim))
    return rows


def config_runs(config_dir):
    name = os.path.basename(os.path.normpath(config_dir))
    spec = os.path.join(config_dir, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"no run folder {spec}")
    rows = spec_runs(spec, name)
    for fdir in sorted(glob.glob(os.path.join(config_dir, "faults", "*", "run", "spec"))):
        fault = fdir.split(os.sep)[-3]
        rows += spec_runs(fdir, f"{name} fault {fault}")
    return rows


def main(*config_dirs):
    if not config_dirs:
        raise SystemExit("usage: python3 tools/bench_cost.py build/signoff/NAME...")
    rows = []
    for d in config_dirs:
        rows += config_runs(d)
    if not rows:
        raise SystemExit(f"no bench runs in {', '.join(config_dirs)}")
    print("| configuration | bench | run | wall s | simulated us | wall s per simulated us |")
    print("|---|---|---|---|---|---|")
    per_bench = {}
    for label, bench, run, wall, sim in rows:
        per = f"{wall / (sim * 1e6):.1f}" if sim > 0 else "-"
        simtxt = f"{sim * 1e6:.1f}" if sim > 0 else "-"
        print(f"| {label} | {bench} | {run} | {wall:.0f} | {simtxt} | {per} |")
        per_bench.setdefault((label, bench), []).append(wall)
    print()
    print("| configuration | bench | runs | s a run | wall s | run-minutes |")
    print("|---|---|---|---|---|---|")
    for (label, bench), walls in per_bench.items():
        print(f"| {label} | {bench} | {len(walls)} | {min(walls):.0f} to {max(walls):.0f} | "
              f"{sum(walls):.0f} | {sum(walls) / 60:.1f} |")
    total = sum(r[3] for r in rows)
    print(f"| all | | {len(rows)} | | {total:.0f} | {total / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 tools/bench_cost.py build/signoff/NAME...")
    main(*sys.argv[1:])
