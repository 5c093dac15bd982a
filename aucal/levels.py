"""Column levels of the pixel, select and sink: DC sweeps from benches/levels.sp.

The levels bench writes levels_sweep.txt in its run folder (wrdata with wr_singlescale and
wr_vecnames): the pd voltage swept from 0 V to vdd, v(colb) the column, vib#branch the
column sink's current. This module reads such a file, finds level crossings and draws
doc/levels.png. Every function raises (FileNotFoundError, ValueError) on input it cannot
judge rather than return a number from it. numpy only (matplotlib for the plot).

    python3 -m aucal.levels plot doc/levels.png tt=PATH slow_cold=PATH fast_hot=PATH
"""

import math
import os
import sys

import numpy as np

__all__ = ["read_sweep", "first_crossing", "compliance", "plot_levels"]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path, names):
    """Read an ngspice DC-sweep wrdata file (wr_singlescale, wr_vecnames set).

    The first header name is the sweep (any name, e.g. "v-sweep"), then one per vector.
    Returns a dict: 'sweep' and each requested name (exact, else case-insensitive match)
    -> numpy array. Raises FileNotFoundError for a missing file; ValueError for an empty
    file, a header with duplicate or missing names, a ragged, non-numeric or non-finite
    row, no data rows, or a sweep that does not increase strictly.
    """
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise FileNotFoundError(f"sweep file not found: {path}")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: duplicate names in header {header}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{lineno}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{lineno}: non-finite field in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if data.shape[0] > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the sweep does not increase (more than one run in one file?)")
    lower = {h.lower(): i for i, h in enumerate(header)}
    out = {"sweep": data[:, 0]}
    for name in names:
        if name in header[1:]:
            col = header.index(name)
        elif name.lower() in lower and lower[name.lower()] > 0:
            col = lower[name.lower()]
        else:
            raise ValueError(f"{path}: no column {name!r} (header: {' '.join(header)})")
        out[name] = data[:, col]
    return out


def _pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise ValueError(f"x and y must be 1-D of equal length, got {x.shape} and {y.shape}")
    if x.size < 2:
        raise ValueError("needs at least 2 samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite sample")
    return x, y


def first_crossing(x, y, level):
    """The first x (in sample order) where y reaches level, interpolated linearly.

    A sample equal to level counts. Raises ValueError when y never reaches level.
    """
    x, y = _pair(x, y)
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    d = y - level
    hit = np.nonzero(d == 0)[0]
    cross = np.nonzero(d[:-1] * d[1:] < 0)[0]
    first = min([i for i in hit] + [i + 0.5 for i in cross], default=None)
    if first is None:
        raise ValueError(f"y never reaches {level}")
    if first == int(first):
        return float(x[int(first)])
    i = int(first - 0.5)
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def compliance(col, isink, col_reset, drop=0.01):
    """The column voltage where the sink current, coming up from low col, first reaches
    (1 - drop) times its value at col_reset. col must increase over the sweep (it does
    when pd is swept up). Raises ValueError if col_reset lies outside the sweep or the
    current never reaches the threshold.
    """
    col, isink = _pair(col, isink)
    if np.any(np.diff(col) <= 0):
        raise ValueError("col does not increase over the sweep")
    if not (col[0] <= col_reset <= col[-1]):
        raise ValueError(f"col_reset {col_reset} outside the sweep [{col[0]}, {col[-1]}]")
    if not 0 < drop < 1:
        raise ValueError("drop must lie in (0, 1)")
    i_ref = float(np.interp(col_reset, col, isink))
    if i_ref <= 0:
        raise ValueError(f"sink current at col_reset is not positive ({i_ref})")
    return first_crossing(col, isink, (1 - drop) * i_ref)


def plot_levels(runs, out_png):
    """Two panels: col against pd, and the sink current against col, one curve per run.

    runs: list of (label, path to levels_sweep.txt).
    """
    if not runs:
        raise ValueError("no runs to plot")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for label, path in runs:
        d = read_sweep(path, ["v(colb)", "vib#branch"])
        ax1.plot(d["sweep"], d["v(colb)"], label=label)
        keep = d["v(colb)"] > 0.05
        ax2.plot(d["v(colb)"][keep], 1e6 * d["vib#branch"][keep], label=label)
    ax1.set_xlabel("pd (V)")
    ax1.set_ylabel("col (V)")
    ax1.set_title("follower + select, 2 uA sink")
    ax1.grid(True, alpha=0.3)
    ax1.legend(fontsize=8)
    ax2.set_xlabel("col (V)")
    ax2.set_ylabel("sink current (uA)")
    ax2.set_title("column sink")
    ax2.set_ylim(0, 2.2)
    ax2.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, "schematic, benches/levels.sp", fontsize=7)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) < 3 or argv[0] != "plot":
        raise SystemExit("usage: python3 -m aucal.levels plot OUT.png LABEL=PATH ...")
    runs = []
    for item in argv[2:]:
        if "=" not in item:
            raise SystemExit(f"not LABEL=PATH: {item}")
        label, path = item.split("=", 1)
        runs.append((label, path))
    plot_levels(runs, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
