"""Tables of `make model`: the model's crossing-time error against intensity per corner."""

import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from aucal.modelbench import figures  # noqa: E402

HEADER = ["i_A", "t_model_s", "t_reference_s", "reference", "error_pct"]
KINDS = ("clocked", "clockless")
SUMMARY = [("tsat_error_3nA_pct", "error at 3 nA against the channel, %"),
           ("range_error_pct", "largest error 1 pA to 10 nA, %"),
           ("t_cross_10nA_us", "model t_sat at 10 nA, us"),
           ("q_cross_fC", "Q_cross, fC"),
           ("t_d_ns", "latency t_d, ns"),
           ("noise_total_1nA_pct", "t_sat noise at 1 nA, % rms"),
           ("residual_p99_mV", "residual offset with noise, p99, mV"),
           ("drift_mV_per_K", "calibrated offset drift, 20 units from mid, mV/K"),
           ("recal_step_K", "temperature step to recalibrate, K")]


def read_curve(path):
    """Rows (i_A, t_model_s, t_reference_s, reference, error_pct) of a model_curve.csv."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}: header is not {','.join(HEADER)}")
    out = []
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(HEADER) or r[3] not in KINDS:
            raise ValueError(f"{path}:{n}: garbled row {r}")
        try:
            vals = [float(r[0]), float(r[1]), float(r[2]), float(r[4])]
        except ValueError:
            raise ValueError(f"{path}:{n}: garbled row {r}") from None
        if not all(math.isfinite(v) for v in vals) or min(vals[:3]) <= 0 or vals[3] < 0:
            raise ValueError(f"{path}:{n}: a value is not finite or out of range: {r}")
        out.append((vals[0], vals[1], vals[2], r[3], vals[3]))
    if not out:
        raise ValueError(f"{path}: no rows")
    currents = [r[0] for r in out]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise ValueError(f"{path}: currents do not rise")
    return out


def read_figures(path, names):
    """The named `name = number` figures of a log; a missing or garbled one fails."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path) as f:
        return figures(f.read(), names, path)


def amps(i):
    return f"{i * 1e9:g} nA" if i >= 1e-9 else f"{i * 1e12:g} pA"


def tables(root, corners):
    curves, figs = {}, {}
    for c in corners:
        d = os.path.join(root, "spec", "model", c)
        curves[c] = read_curve(os.path.join(d, "model_curve.csv"))
        figs[c] = read_figures(os.path.join(d, "command.log"), [n for n, _ in SUMMARY])
    currents = [r[0] for r in curves[corners[0]]]
    for c in corners[1:]:
        if [r[0] for r in curves[c]] != currents:
            raise ValueError(f"{c}: other currents than {corners[0]}")
    lines = ["Crossing time t_sat: model (aucal/model.py, block simulations) against the "
             "reference (clocked: the transistor channel; clockless: pixel, follower and "
             "sink with the comparator's latency and quantisation from its block figures)",
             "",
             "| photocurrent | " + " | ".join(f"{c} model / reference, us | {c} error, %"
                                             for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for k, i in enumerate(currents):
        cells = []
        for c in corners:
            _, tm, tr, kind, e = curves[c][k]
            cells.append(f"{tm * 1e6:.4f} / {tr * 1e6:.4f} ({kind}) | {e:.3f}")
        lines.append(f"| {amps(i)} | " + " | ".join(cells) + " |")
    lines += ["", "| figure | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for n, what in SUMMARY:
        lines.append(f"| {what} | " + " | ".join(f"{figs[c][n]:g}" for c in corners) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python3 tools/model_table.py ROOT [CORNER,CORNER,...]")
    corners = (argv[2] if len(argv) == 3 else "tt,slow_cold,fast_hot").split(",")
    try:
        print(tables(argv[1], corners))
    except ValueError as exc:
        raise SystemExit(f"model_table: {exc}") from None


if __name__ == "__main__":
    main(sys.argv)
