"""Figures of the calibration logic's OpenROAD flow, from the flow's own reports.

`python3 -m aucal.flow WORK FIGURES_LOG` (flow/flow.sh) reads the ORFS work folder WORK
and the output of flow/figures.tcl, and prints `name = number`. A missing report, key or
line, or one that does not parse, raises: the run fails, never prints a zero.
"""

import json
import math
import re
import sys
from pathlib import Path

STAGE = "sky130hd/aucal_cal/base"
CORNERS = ("slow", "fast")


def drc_count(text):
    """Violations in a detailed-route DRC report: one `violation type:` line each."""
    return len(re.findall(r"(?m)^violation type: ", text))


def metric(metrics, key):
    """One numeric metric of an ORFS stage's json."""
    if key not in metrics:
        raise ValueError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"metric {key} is not a number: {value!r}")
    return value


def route_violations(drc_text, route_metrics):
    """DRC violations left by the detailed router plus nets that break the antenna rule.
    The report's count must equal the router's own metric."""
    listed = drc_count(drc_text)
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if listed != counted:
        raise ValueError(f"the DRC report lists {listed} violations, the router counted {counted}")
    return listed + int(metric(route_metrics, "detailedroute__antenna__violating__nets"))


def parse_figures(text):
    """Setup and hold slack (ns) of each corner and the electrical violations, from the
    output of flow/figures.tcl; it must end with `end`."""
    slack = {}
    electrical = None
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("slack", "electrical", "end"):
            continue
        if ended:
            raise ValueError("a figure follows the end line")
        if words[0] == "end" and len(words) == 1:
            ended = True
        elif words[0] == "slack" and len(words) == 4 and words[1] in CORNERS:
            if words[1] in slack:
                raise ValueError(f"corner {words[1]} is reported twice")
            setup, hold = float(words[2]), float(words[3])
            if not (math.isfinite(setup) and math.isfinite(hold)):
                raise ValueError(f"corner {words[1]}: slack is not a number")
            slack[words[1]] = (setup, hold)
        elif words[0] == "electrical" and len(words) == 2 and electrical is None:
            electrical = int(words[1])
        else:
            raise ValueError(f"unreadable line: {line!r}")
    if not ended:
        raise ValueError("figures.tcl stopped before its end line")
    missing = [c for c in CORNERS if c not in slack]
    if missing or electrical is None:
        raise ValueError(f"missing from figures.tcl: {missing or 'electrical'}")
    return slack, electrical


def worst(slack, which):
    """The least setup (which = 0) or hold (1) slack over the corners, and its corner."""
    corner = min(CORNERS, key=lambda c: slack[c][which])
    return slack[corner][which], corner


def figures(work, figures_log):
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    route = json.loads((logs / "5_2_route.json").read_text())
    final = json.loads((logs / "6_report.json").read_text())
    drc = (reports / "5_route_drc.rpt").read_text()
    slack, electrical = parse_figures(Path(figures_log).read_text())
    out = {"route_violations": route_violations(drc, route)}
    out["setup_slack_ns"] = worst(slack, 0)[0]
    out["hold_slack_ns"] = worst(slack, 1)[0]
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = slack[c][0]
        out[f"hold_slack_{c}_ns"] = slack[c][1]
    out["electrical_violations"] = electrical
    out["area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    out["die_area_um2"] = metric(final, "finish__design__die__area")
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m aucal.flow WORK FIGURES_LOG")
    for name, value in figures(*argv).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
