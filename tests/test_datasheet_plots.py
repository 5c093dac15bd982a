"""Tests of tools/datasheet_plots.py on small run folders in tests/cases/plots_*."""

import os
import shutil
import struct
import sys

import numpy as np
import pytest

import matplotlib

matplotlib.use("Agg")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots as dp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SIGNOFF = os.path.join(CASES, "plots_signoff")  # trimmed from a make test run
BEFORE = os.path.join(CASES, "plots_before")  # own: cal with offset_before_mV
MODEL = os.path.join(CASES, "plots_model")  # own: model_curve.csv
BAD = os.path.join(CASES, "plots_bad")


def _case(*parts):
    return os.path.join(*parts)


def _png_size(path):
    with open(path, "rb") as fh:
        head = fh.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def _check_png(path):
    assert os.path.isfile(path)
    assert os.path.getsize(path) < 100_000
    assert _png_size(path) == (640, 400)


def _channel_tree(tmp_path, times_us):
    """A channel run tree: {corner: (t1, t3, t10) in us}."""
    for corner, (t1, t3, t10) in times_us.items():
        d = tmp_path / "spec" / "channel" / corner
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"works = 1\nt_cross_1nA_us = {t1!r}\n"
                                    f"t_cross_3nA_us = {t3!r}\nt_cross_10nA_us = {t10!r}\n"
                                    "inv_tsat_nonlin_pct = 0.000\n")
        (d / "cells.spice").write_text("* The cells of bench channel\n* comparator\n")
    return str(tmp_path)


# --------------------------------------------------------------------------- post.log

def test_post_log_figures_read_back_exactly():
    path = _case(SIGNOFF, "spec", "channel", "tt", "post.log")
    figs = dp.read_figures(path)
    assert figs["t_cross_1nA_us"] == 17.0012
    assert figs["t_cross_3nA_us"] == 5.6811
    assert figs["t_cross_10nA_us"] == 1.7122
    assert figs["offset_in_use_signed_mV"] == 0.360
    assert figs["col_vth_decide_10nA_mV"] == -0.849
    assert dp.figure(figs, "lock_cycles", path) == 31


def test_channel_points_in_amperes_and_seconds():
    i, ts, nonlin = dp.channel_points(_case(SIGNOFF, "spec", "channel", "fast_hot"))
    assert list(i) == pytest.approx([1e-9, 3e-9, 10e-9], rel=1e-12)
    assert list(ts) == pytest.approx([14.6408e-6, 4.9008e-6, 1.4924e-6], rel=1e-12)
    assert nonlin == 1.392


def test_missing_figure_raises():
    path = _case(BAD, "post_missing.log")
    figs = dp.read_figures(path)
    with pytest.raises(ValueError, match="no figure t_cross_3nA_us"):
        dp.figure(figs, "t_cross_3nA_us", path)


@pytest.mark.parametrize("name", ["post_garbled.log", "post_text.log", "post_nan.log"])
def test_garbled_post_log_raises(name):
    with pytest.raises(ValueError, match="post_"):
        dp.read_figures(_case(BAD, name))


def test_figure_printed_twice_raises(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("offset_after_signed_mV = 0.5\noffset_after_signed_mV = 0.7\n")
    with pytest.raises(ValueError, match="twice"):
        dp.read_figures(str(p))


def test_missing_post_log_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        dp.read_figures(str(tmp_path / "post.log"))


# --------------------------------------------------------------------------- trim run.log

def test_trim_codes_read_back_exactly():
    codes, vos = dp.read_trim(_case(SIGNOFF, "spec", "trim", "tt", "run.log"))
    assert list(codes) == [0, 15, 16, 31, 32, 62, 63, 64, 65, 95, 96, 111, 112, 127]
    assert vos[0] == -66.8438
    assert vos[7] == -0.0258257
    assert vos[-1] == 63.7828


@pytest.mark.parametrize("name, match", [("trim_13_codes.log", "13 trim codes"),
                                         ("trim_garbled.log", "garbled"),
                                         ("trim_twice.log", "twice")])
def test_bad_trim_log_raises(name, match):
    with pytest.raises(ValueError, match=match):
        dp.read_trim(_case(BAD, name))


def test_trim_code_out_of_range_raises(tmp_path):
    lines = [f"vos_code{c}_mV = {c - 64}.5" for c in range(1, 14)] + ["vos_code128_mV = 1"]
    p = tmp_path / "run.log"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="outside"):
        dp.read_trim(str(p))


# --------------------------------------------------------------------------- model_curve.csv

def test_model_curve_read_back_exactly():
    d = dp.read_model_curve(_case(MODEL, "spec", "model", "tt", "model_curve.csv"))
    assert d["i_A"][0] == 1e-12 and d["i_A"][-1] == 1e-8
    assert d["t_model_s"][7] == 5.682667e-06
    assert d["t_reference_s"][0] == 1.619049e-02
    assert d["error_pct"][0] == 5.0
    assert d["reference"][:2] == ["clockless", "clockless"]
    assert d["reference"][-3:] == ["clocked"] * 3


@pytest.mark.parametrize("name, match", [("model_bad_header.csv", "header"),
                                         ("model_bad_reference.csv", "clocky"),
                                         ("model_short_span.csv", "cover"),
                                         ("model_ragged.csv", "4 fields"),
                                         ("model_nan.csv", "not a number"),
                                         ("model_not_rising.csv", "do not rise")])
def test_bad_model_curve_raises(name, match):
    with pytest.raises(ValueError, match=match):
        dp.read_model_curve(_case(BAD, name))


def test_model_span_keeps_1_to_10_nA():
    d = dp.read_model_curve(_case(MODEL, "spec", "model", "tt", "model_curve.csv"))
    i, t = dp.model_span(d)
    assert list(i) == [1e-9, 3e-9, 1e-8]
    assert list(t) == [1.7016e-05, 5.682667e-06, 1.716e-06]
    with pytest.raises(ValueError, match="fewer than two"):
        dp.model_span(d, 2e-9, 5e-9)


# --------------------------------------------------------------------------- fit

def test_fit_line_through_known_points():
    # 1/t = 0.06 /us a nA + 0.004 /us, exactly
    i = np.array([1e-9, 3e-9, 10e-9])
    ts = 1e-6 / (0.06 * i * 1e9 + 0.004)
    at = np.array([0.0, 1e-9, 5e-9, 10e-9])
    assert list(dp.fit_line(i, ts, at) * 1e-6) == pytest.approx([0.004, 0.064, 0.304, 0.604],
                                                                rel=1e-9)


def test_tsat_plot_draws_the_line_through_the_points(tmp_path):
    times = {c: tuple(1.0 / (a * i + 0.004) for i in (1, 3, 10))
             for c, a in (("tt", 0.06), ("fast_hot", 0.12))}
    root = _channel_tree(tmp_path / "runs", times)
    out = str(tmp_path / "tsat_fit.png")
    drawn = dp.plot_tsat_fit(root, out, corners=["tt", "fast_hot"])
    _check_png(out)
    for corner, a in (("tt", 0.06), ("fast_hot", 0.12)):
        x, y = drawn[corner]["fit"]
        assert y == pytest.approx(a * x + 0.004, rel=1e-9, abs=1e-12)
        px, py = drawn[corner]["points"]
        assert list(px) == pytest.approx([1, 3, 10])
        assert list(py) == pytest.approx([a + 0.004, 3 * a + 0.004, 10 * a + 0.004], rel=1e-12)
        assert drawn[corner]["model"] is None


# --------------------------------------------------------------------------- cal offsets

def test_cal_offsets_before_and_after():
    runs = dp.sample_runs(BEFORE, "cal", "tt")
    before, after = dp.cal_offsets(runs)
    assert list(before) == [12.5, -7.25, 3.0]
    assert list(after) == [0.5, -0.25, 1.0]


def test_cal_offsets_without_before_raise_unless_after_only():
    runs = dp.sample_runs(SIGNOFF, "cal", "tt")
    with pytest.raises(ValueError, match="offset_before_mV.*--after-only"):
        dp.cal_offsets(runs)
    before, after = dp.cal_offsets(runs, after_only=True)
    assert before is None
    assert list(after) == [0.703, 0.620, 0.811]


def test_one_seed_without_before_raises(tmp_path):
    root = tmp_path / "runs"
    shutil.copytree(BEFORE, root)
    p = root / "spec" / "cal" / "fast_hot_sample_2" / "post.log"
    p.write_text("".join(l for l in p.read_text().splitlines(True)
                         if not l.startswith("offset_before")))
    with pytest.raises(ValueError, match="fast_hot_sample_2"):
        dp.plot_offset_cal(str(root), str(tmp_path / "o.png"), corners=["tt", "fast_hot"])
    assert not (tmp_path / "o.png").exists()


def test_missing_seed_raises(tmp_path):
    root = tmp_path / "runs"
    shutil.copytree(SIGNOFF, root)
    shutil.rmtree(root / "spec" / "cal" / "tt_sample_2")
    with pytest.raises(ValueError, match=r"\[1, 3\]"):
        dp.sample_runs(str(root), "cal", "tt")


def test_missing_corner_raises():
    with pytest.raises(FileNotFoundError, match="slow_cold"):
        dp.sample_runs(BEFORE, "cal", "slow_cold")
    with pytest.raises(FileNotFoundError, match="no run folder"):
        dp.corner_run(SIGNOFF, "channel", "ff_hot")


def test_netlist_from_cells_spice(tmp_path):
    assert dp.netlist_of(dp.sample_runs(SIGNOFF, "cal", "tt")).startswith("extracted")
    assert dp.netlist_of(dp.sample_runs(BEFORE, "cal", "tt")) == "schematic"
    with pytest.raises(ValueError, match="mix"):
        dp.netlist_of(dp.sample_runs(SIGNOFF, "cal", "tt") + dp.sample_runs(BEFORE, "cal", "tt"))
    (tmp_path / "cells.spice").write_text("* The cells of bench cal\n* colsink\n")
    with pytest.raises(ValueError, match="no comparator"):
        dp.extracted(str(tmp_path))


# --------------------------------------------------------------------------- plots

def test_each_plot_writes_a_png(tmp_path):
    out = {n: str(tmp_path / n) for n in ("tsat.png", "after.png", "both.png", "trim.png",
                                          "model.png")}
    drawn = dp.plot_tsat_fit(SIGNOFF, out["tsat.png"], model_root=MODEL)
    i, inv = drawn["tt"]["model"]
    assert list(i) == pytest.approx([1, 3, 10])
    assert list(inv) == pytest.approx([1 / 17.016, 1 / 5.682667, 1 / 1.716], rel=1e-12)
    after = dp.plot_offset_cal(SIGNOFF, out["after.png"], after_only=True)
    assert list(after["fast_hot"][1]) == [0.065, 0.988, 0.071]
    both = dp.plot_offset_cal(BEFORE, out["both.png"], corners=["tt", "fast_hot"])
    assert list(both["fast_hot"][0]) == [-20.0, 15.5, 6.75]
    trim = dp.plot_trim_transfer(SIGNOFF, out["trim.png"])
    assert trim["slow_cold"][1][-1] == 44.169
    model = dp.plot_model_error(MODEL, out["model.png"])
    assert model["fast_hot"]["error_pct"][0] == 39.9999
    for path in out.values():
        _check_png(path)


def test_main_writes_the_plots(tmp_path, capsys):
    rc = dp.main(["--channel", SIGNOFF, "--cal", SIGNOFF, "--trim", SIGNOFF, "--model", MODEL,
                  "--after-only", "--doc", str(tmp_path)])
    assert rc == 0
    for name in ("tsat_fit.png", "offset_cal.png", "trim_transfer.png", "model_error.png"):
        _check_png(str(tmp_path / name))


def test_main_fails_on_a_missing_folder_or_before(tmp_path, capsys):
    assert dp.main(["--trim", str(tmp_path / "none"), "--doc", str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
    # the channel plot drawn before it is not written either
    assert dp.main(["--channel", SIGNOFF, "--cal", SIGNOFF, "--doc", str(tmp_path)]) == 1
    assert "offset_before_mV" in capsys.readouterr().err
    assert not os.listdir(tmp_path)


def test_sample_runs_of_an_at_run(tmp_path):
    root = tmp_path / "runs"
    src = os.path.join(SIGNOFF, "spec", "cal")
    for name in os.listdir(src):
        corner, k = name.rsplit("_sample_", 1)
        shutil.copytree(os.path.join(src, name),
                        root / "spec" / "cal" / f"{corner}_cal_before_1.0_sample_{k}")
    runs = dp.sample_runs(str(root), "cal", "tt", "cal_before_1.0")
    assert [os.path.basename(r) for r in runs][:2] == ["tt_cal_before_1.0_sample_1",
                                                      "tt_cal_before_1.0_sample_2"]
    with pytest.raises(FileNotFoundError):
        dp.sample_runs(str(root), "cal", "tt")
