"""Tests of aucal/rtlbench.py (the logic benches' runs and figures)."""

import math
import os
import shutil
import subprocess

import pytest

from aucal import rtlbench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_residual_spread_known():
    rms, p99 = rtlbench.residual_spread([3.0, -4.0])
    assert rms == pytest.approx(math.sqrt(12.5))
    assert p99 == 4.0
    rms, p99 = rtlbench.residual_spread([float(v) for v in range(1, 101)])
    assert p99 == 99.0
    assert rms == pytest.approx(math.sqrt(338350 / 100))
    # the sign does not matter, the order does not matter
    assert rtlbench.residual_spread([-99.0, 1.0, 2.0]) == rtlbench.residual_spread([2.0, 1.0, 99.0])


def test_residual_spread_needs_values():
    with pytest.raises(ValueError):
        rtlbench.residual_spread([])
    with pytest.raises(ValueError):
        rtlbench.residual_spread([1.0])


def test_logic_figures_known():
    f = rtlbench.logic_figures(read("logic_tb_small.log"))
    assert f["failures"] == 2
    assert f["checks"] == 1000
    assert f["residual_rms_mV"] == pytest.approx(math.sqrt((0.09 + 0.16) / 2))
    assert f["residual_p99_mV"] == pytest.approx(0.4)
    assert f["noise_rms_mV"] == pytest.approx(0.89)
    assert f["residual_rms_slow_cold_mV"] == pytest.approx(math.sqrt(2.5))
    assert f["residual_p99_slow_cold_mV"] == pytest.approx(2.0)
    assert f["residual_p99_fast_hot_mV"] == pytest.approx(5.0)
    assert f["noise_rms_fast_hot_mV"] == pytest.approx(1.21)
    # largest |residual| without noise, of either sign
    assert f["residual_max_mV"] == pytest.approx(0.7)
    assert f["residual_bound_mV"] == pytest.approx(0.8829)
    assert f["residual_max_slow_cold_mV"] == pytest.approx(0.6)
    assert f["residual_max_fast_hot_mV"] == pytest.approx(0.9)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("end\n", ""),
    lambda t: t.replace("summary checks 1000 failures 2\n", ""),
    lambda t: t.replace("failures 2", "failures 0"),
    lambda t: t.replace("failures 2", "failures 1"),
    lambda t: t.replace("checks 1000", "checks 0"),
    lambda t: t.replace("noise fast_hot 1.210 3", "noise fast_hot 1.210 4"),
    lambda t: t.replace("noise slow_cold 0.610 2\n", ""),
    lambda t: t.replace("noisy tt -20.0000 45 -0.4000", "noisy tt -20.0000 45"),
    lambda t: t.replace("noisy tt -20.0000 45 -0.4000", "noisy tt -20.0000 45 x"),
    lambda t: t.replace("end\n", "timeout\nend\n"),
    lambda t: t.replace("summary", "summary checks 1000 failures 2\nsummary"),
    lambda t: t.replace("bound slow_cold 0.6336\n", ""),
    lambda t: t.replace("clean slow_cold 0.6000\n", ""),
    lambda t: t.replace("clean tt 0.2000", "clean tt"),
    lambda t: t.replace("bound tt 0.8829", "bound tt 0.8829\nbound tt 0.9"),
    lambda t: "",
])
def test_logic_log_missing_or_garbled(edit):
    with pytest.raises(ValueError):
        rtlbench.logic_figures(edit(read("logic_tb_small.log")))


def test_reset_counts_known():
    assert rtlbench.reset_counts(read("logic_reset_run.log"), 1, 0) == (256, 7)


@pytest.mark.parametrize("text, phase, en", [
    ("run phase 1 cal_en 0 samples 256 unknown 7\n", 1, 0),
    ("run phase 1 cal_en 0 samples 256 unknown 7\nend\n", 0, 0),
    ("run phase 1 cal_en 0 samples 256 unknown 7\nend\n", 1, 1),
    ("run phase 1 cal_en 0 samples 0 unknown 0\nend\n", 1, 0),
    ("run phase 1 cal_en 0 samples 256\nend\n", 1, 0),
    ("run phase 1 cal_en 0 samples 256 unknown x\nend\n", 1, 0),
    ("end\n", 1, 0),
    ("", 1, 0),
])
def test_reset_log_missing_or_garbled(text, phase, en):
    with pytest.raises(ValueError):
        rtlbench.reset_counts(text, phase, en)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


@needs_icarus
def test_reset_bench_counts_a_register_left_out_of_reset(tmp_path, monkeypatch):
    rtl = tmp_path / "aucal_cal.sv"
    text = read(os.path.join("..", "..", "rtl", "aucal_cal.sv"))
    assert "      handover <= 1'b0;\n" in text
    rtl.write_text(text.replace("      handover <= 1'b0;\n", "", 1))
    monkeypatch.chdir(ROOT)
    rtl_files = [str(rtl), "rtl/aucal_cal_pick.sv"]
    clean = rtlbench.compile_bench("benches/logic_reset_tb.sv", "logic_reset_tb", tmp_path)
    bad = tmp_path / "bad"
    bad.mkdir()
    broken = rtlbench.compile_bench("benches/logic_reset_tb.sv", "logic_reset_tb", bad, rtl_files)
    for phase in (0, 1):
        args = (f"+phase={phase}", "+cal_en=1")
        assert rtlbench.reset_counts(rtlbench.simulate(clean, *args), phase, 1)[1] == 0
        assert rtlbench.reset_counts(rtlbench.simulate(broken, *args), phase, 1)[1] > 0


@needs_icarus
def test_compile_error_raises(tmp_path, monkeypatch):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin $display(\"end\") end endmodule\n")
    monkeypatch.chdir(ROOT)
    with pytest.raises(RuntimeError):
        rtlbench.compile_bench(str(bench), "broken_tb", tmp_path)


@needs_icarus
def test_reset_bench_without_plusargs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    image = rtlbench.compile_bench("benches/logic_reset_tb.sv", "logic_reset_tb", tmp_path)
    with pytest.raises((RuntimeError, ValueError)):
        rtlbench.reset_counts(rtlbench.simulate(image), 0, 1)
