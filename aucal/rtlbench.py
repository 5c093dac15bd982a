"""Icarus runs of the calibration logic's benches, and their figures.

`python3 -m aucal.rtlbench logic` runs benches/logic_tb.sv (the self-checking bench
around the comparator and trim model) and prints failures, checks, the largest
|residual| without noise against its bound, and the residual's spread with noise at
each corner; `python3 -m aucal.rtlbench reset` runs
benches/logic_reset_tb.sv with the clock starting in either phase and cal_en 0 and 1,
and prints the outputs found unknown. Both work in $SIGNOFF_DIR (build/BENCH without
it). A compile error, a crash or an output that does not parse raises: no figure is
printed, so the run fails.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/aucal_cal.sv", "rtl/aucal_cal_pick.sv"]
LOGIC_CORNERS = ("tt", "slow_cold", "fast_hot")
RESET_RUNS = [(phase, en) for phase in (0, 1) for en in (1, 0)]


def compile_bench(bench, top, folder, rtl=RTL):
    """iverilog the bench with the RTL; the path of the compiled image."""
    image = Path(folder) / f"{top}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(image), "-s", top, bench, *rtl]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed ({done.returncode}):\n{done.stdout[-3000:]}{done.stderr}")
    return done.stdout


def ended(lines):
    """The lines before the closing `end`; it must be the last line."""
    lines = [l for l in lines if l.strip() and not l.startswith(("VCD", "WARNING"))
             and "$finish called" not in l]
    if not lines or lines[-1].strip() != "end":
        raise ValueError("the bench stopped before its end line")
    return lines[:-1]


def residual_spread(values):
    """rms and 99th percentile (nearest rank) of |residual|."""
    if len(values) < 2:
        raise ValueError("fewer than two residuals")
    mags = sorted(abs(v) for v in values)
    rms = math.sqrt(sum(v * v for v in values) / len(values))
    p99 = mags[math.ceil(0.99 * len(mags)) - 1]
    return rms, p99


def logic_figures(text):
    """Figures of a logic_tb log."""
    summary = None
    shown = 0
    noise = {}
    bound = {}
    clean = {c: [] for c in LOGIC_CORNERS}
    residuals = {c: [] for c in LOGIC_CORNERS}
    for line in ended(text.splitlines()):
        w = line.split()
        if w[0] == "FAIL":
            shown += 1
        elif w[0] == "noise" and len(w) == 4 and w[1] in LOGIC_CORNERS and w[1] not in noise:
            noise[w[1]] = (float(w[2]), int(w[3]))
        elif w[0] == "bound" and len(w) == 3 and w[1] in LOGIC_CORNERS and w[1] not in bound:
            bound[w[1]] = float(w[2])
        elif w[0] == "clean" and len(w) == 3 and w[1] in bound:
            clean[w[1]].append(float(w[2]))
        elif w[0] == "noisy" and len(w) == 5 and w[1] in noise:
            residuals[w[1]].append(float(w[4]))
        elif w[0] == "summary" and len(w) == 5 and w[1] == "checks" and w[3] == "failures" \
                and summary is None:
            summary = (int(w[2]), int(w[4]))
        else:
            raise ValueError(f"unreadable line: {line!r}")
    if summary is None:
        raise ValueError("no summary line")
    checks, failures = summary
    if checks <= 0 or failures < 0 or failures > checks:
        raise ValueError(f"summary of {checks} checks and {failures} failures")
    if (shown == 0) != (failures == 0) or shown > failures:
        raise ValueError(f"{shown} FAIL lines against {failures} failures")
    out = {"failures": failures, "checks": checks}
    for c in LOGIC_CORNERS:
        if c not in noise or c not in bound:
            raise ValueError(f"no noise runs or no bound at {c}")
        if not clean[c]:
            raise ValueError(f"no noise-off residual at {c}")
        rms_in, runs = noise[c]
        if len(residuals[c]) != runs:
            raise ValueError(f"{len(residuals[c])} noisy runs at {c}, {runs} announced")
        rms, p99 = residual_spread(residuals[c])
        tag = "" if c == "tt" else f"_{c}"
        out[f"residual_max{tag}_mV"] = max(abs(v) for v in clean[c])
        out[f"residual_bound{tag}_mV"] = bound[c]
        out[f"residual_rms{tag}_mV"] = rms
        out[f"residual_p99{tag}_mV"] = p99
        out[f"noise_rms{tag}_mV"] = rms_in
    return out


def reset_counts(text, phase, en):
    """(samples, unknown outputs) of one logic_reset_tb run."""
    lines = ended(text.splitlines())
    if len(lines) != 1:
        raise ValueError(f"expected one result line, got {len(lines)}")
    w = lines[0].split()
    if len(w) != 9 or w[0] != "run" or w[1:8:2] != ["phase", "cal_en", "samples", "unknown"]:
        raise ValueError(f"unreadable line: {lines[0]!r}")
    if (int(w[2]), int(w[4])) != (phase, en):
        raise ValueError(f"the run reports phase {w[2]} cal_en {w[4]}, not {phase} {en}")
    samples, unknown = int(w[6]), int(w[8])
    if samples <= 0 or unknown < 0:
        raise ValueError(f"{samples} samples, {unknown} unknown")
    return samples, unknown


def folder_for(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/{bench}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_logic():
    folder = folder_for("logic")
    image = compile_bench("benches/logic_tb.sv", "logic_tb", folder)
    log = simulate(image)
    (folder / "logic_tb.log").write_text(log)
    return logic_figures(log)


def run_reset():
    folder = folder_for("logic_reset")
    image = compile_bench("benches/logic_reset_tb.sv", "logic_reset_tb", folder)
    samples = unknown = 0
    for phase, en in RESET_RUNS:
        log = simulate(image, f"+phase={phase}", f"+cal_en={en}")
        (folder / f"reset_phase{phase}_cal_en{en}.log").write_text(log)
        s, u = reset_counts(log, phase, en)
        samples += s
        unknown += u
    return {"unknown_outputs": unknown, "samples": samples}


def main(argv):
    runs = {"logic": run_logic, "reset": run_reset}
    if len(argv) != 1 or argv[0] not in runs:
        raise SystemExit("usage: python3 -m aucal.rtlbench logic|reset")
    for name, value in runs[argv[0]]().items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
