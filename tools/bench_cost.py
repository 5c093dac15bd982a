"""Bench cost table (review R6) from a signoff run's folders.

Usage: python3 tools/bench_cost.py build/signoff/channel/spec

For each bench and run (corner or mismatch sample): wall seconds from the run folder's
first file (the cells netlist signoff writes) to its last, the simulated time of the
waveform records the deck wrote (the last time of each ngspice wrdata file, whose
header starts with 'time', summed; other text files are a bench's own tables;
benches that write none show '-'), and wall seconds per simulated microsecond. Wall
time, not CPU time: signoff runs up to one ngspice process a core side by side, so a
figure includes the sharing of the machine. Prints a Markdown table, then each bench's
runs and wall seconds summed, and the sum of all runs in run-minutes.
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


def main(spec_dir):
    if not os.path.isdir(spec_dir):
        raise SystemExit(f"no run folder {spec_dir}")
    print("| bench | run | wall s | simulated us | wall s per simulated us |")
    print("|---|---|---|---|---|")
    per_bench = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            files = glob.glob(os.path.join(rdir, "*"))
            start = os.path.getmtime(os.path.join(rdir, "cells.spice"))
            wall = max(os.path.getmtime(f) for f in files) - start
            sim = sum(last_time(f) for f in glob.glob(os.path.join(rdir, "*.txt")))
            per = f"{wall / (sim * 1e6):.1f}" if sim > 0 else "-"
            simtxt = f"{sim * 1e6:.1f}" if sim > 0 else "-"
            print(f"| {bench} | {run} | {wall:.0f} | {simtxt} | {per} |")
            runs, total = per_bench.get(bench, (0, 0.0))
            per_bench[bench] = (runs + 1, total + wall)
    if not per_bench:
        raise SystemExit(f"no bench runs in {spec_dir}")
    print()
    print("| bench | runs | wall s | run-minutes |")
    print("|---|---|---|---|")
    for bench, (runs, total) in per_bench.items():
        print(f"| {bench} | {runs} | {total:.0f} | {total / 60:.1f} |")
    runs = sum(r for r, _ in per_bench.values())
    total = sum(t for _, t in per_bench.values())
    print(f"| all | {runs} | {total:.0f} | {total / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/bench_cost.py build/signoff/channel/spec")
    main(sys.argv[1])
