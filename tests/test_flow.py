"""Tests of aucal/flow.py (figures of the logic's OpenROAD flow) on made-up reports."""

import json
import math
import os
import shutil

import pytest

from aucal import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "flow_run")
FIGURES = "slack slow 0.25 0.50\nslack fast 1.50 0.10\nelectrical 0\nend\n"


def test_known_figures():
    f = flow.figures(CASE, os.path.join(CASE, "figures.log"))
    # 2 DRC violations listed and counted, 1 antenna net after the last repair
    assert f["route_violations"] == 3
    assert f["setup_slack_ns"] == pytest.approx(0.5316)
    assert f["hold_slack_ns"] == pytest.approx(0.1299)
    assert f["setup_slack_fast_ns"] == pytest.approx(1.5159)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.5510)
    assert f["electrical_violations"] == 3
    assert f["area_um2"] == pytest.approx(3012.5)
    assert f["die_area_um2"] == pytest.approx(8574.1)


def test_drc_count():
    assert flow.drc_count("") == 0
    text = "violation type: Short\n\tsrcs: a b\nviolation type: Cut Spacing\n\tbbox = x\n"
    assert flow.drc_count(text) == 2
    assert flow.drc_count("\tcomment: no violation type: here\n") == 0


def test_route_violations_report_and_metric_must_agree():
    text = "violation type: Short\n"
    good = {"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations(text, good) == 1
    with pytest.raises(ValueError):
        flow.route_violations("", good)
    with pytest.raises(ValueError):
        flow.route_violations(text * 2, good)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": None},
    {"detailedroute__route__drc_errors": float("nan"), "detailedroute__antenna__violating__nets": 0},
])
def test_route_metrics_missing_or_garbled(metrics):
    with pytest.raises(ValueError):
        flow.route_violations("", metrics)


def test_worst_in_both_orders():
    slack, electrical = flow.parse_figures(FIGURES)
    assert electrical == 0
    assert flow.worst(slack, 0) == (0.25, "slow")
    assert flow.worst(slack, 1) == (0.10, "fast")
    swapped = FIGURES.replace("slow", "x").replace("fast", "slow").replace("x", "fast")
    slack, _ = flow.parse_figures(swapped)
    assert flow.worst(slack, 0) == (0.25, "fast")
    assert flow.worst(slack, 1) == (0.10, "slow")


def test_negative_slack_is_kept():
    slack, _ = flow.parse_figures(FIGURES.replace("0.25 0.50", "-0.40 0.50"))
    assert flow.worst(slack, 0) == (-0.40, "slow")


@pytest.mark.parametrize("text", [
    "",
    FIGURES.replace("end\n", ""),
    FIGURES.replace("slack fast 1.50 0.10\n", ""),
    FIGURES.replace("electrical 0\n", ""),
    FIGURES + "slack slow 0.1 0.1\n",
    FIGURES.replace("slack fast", "slack fast 1.50 0.10\nslack fast"),
    FIGURES.replace("0.25 0.50", "0.25"),
    FIGURES.replace("0.25 0.50", "0.25 abc"),
    FIGURES.replace("0.25 0.50", "nan 0.50"),
    FIGURES.replace("slack slow", "slack typical"),
    FIGURES.replace("electrical 0", "electrical many"),
])
def test_figures_log_missing_or_garbled(text):
    with pytest.raises(ValueError):
        flow.parse_figures(text)


@pytest.mark.parametrize("missing", [
    "logs/sky130hd/aucal_cal/base/5_2_route.json",
    "logs/sky130hd/aucal_cal/base/6_report.json",
    "reports/sky130hd/aucal_cal/base/5_route_drc.rpt",
    "figures.log",
])
def test_missing_report_fails(tmp_path, missing):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    os.remove(work / missing)
    with pytest.raises(OSError):
        flow.figures(work, work / "figures.log")


def test_area_metric_missing_fails(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    final = work / "logs/sky130hd/aucal_cal/base/6_report.json"
    d = json.loads(final.read_text())
    del d["finish__design__instance__area__stdcell"]
    final.write_text(json.dumps(d))
    with pytest.raises(ValueError):
        flow.figures(work, work / "figures.log")


def test_main_prints_figures(capsys):
    flow.main([CASE, os.path.join(CASE, "figures.log")])
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert out["route_violations"] == "3"
    assert math.isclose(float(out["setup_slack_ns"]), 0.5316)
    assert math.isclose(float(out["hold_slack_ns"]), 0.1299)
