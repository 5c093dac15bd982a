"""tools/model_table.py: the tables of make model from the model bench's run folders."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_table as mt  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_table")


def test_curve_read_back():
    rows = mt.read_curve(os.path.join(CASE, "spec", "model", "tt", "model_curve.csv"))
    assert [r[0] for r in rows] == [1e-12, 3e-9, 1e-8]
    assert rows[1] == (3e-9, 5.66e-6, 5.68e-6, "clocked", 0.352113)
    assert rows[2][3] == "clockless"


def test_table_has_each_corner_and_current():
    text = mt.tables(CASE, ["tt", "fast_hot"])
    assert "| 1 pA | 16937.5000 / 16950.6000 (clockless) | 0.077 |" \
           " 14000.0000 / 15000.0000 (clockless) | 6.667 |" in text
    assert "| 3 nA | 5.6600 / 5.6800 (clocked) | 0.352 |" in text
    assert "| largest error 1 pA to 10 nA, % | 1.163 | 6.667 |" in text


def test_corner_order_follows_the_argument():
    a = mt.tables(CASE, ["tt", "fast_hot"]).splitlines()
    b = mt.tables(CASE, ["fast_hot", "tt"]).splitlines()
    assert a[-9] == "| error at 3 nA against the channel, % | 0.352 | 0 |"
    assert b[-9] == "| error at 3 nA against the channel, % | 0 | 0.352 |"


def copy_case(tmp_path):
    dst = tmp_path / "runs"
    shutil.copytree(CASE, dst)
    return dst


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        mt.tables(CASE, ["tt", "slow_cold"])


def test_missing_figure_fails(tmp_path):
    root = copy_case(tmp_path)
    log = root / "spec" / "model" / "tt" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines()
                             if not l.startswith("residual_p99_mV")) + "\n")
    with pytest.raises(ValueError, match="residual_p99_mV"):
        mt.tables(str(root), ["tt"])


@pytest.mark.parametrize("bad", [
    "1.000000e-12,1.6e-02,1.7e-02,clockless\n",           # short row
    "1.000000e-12,1.6e-02,1.7e-02,ideal,0.1\n",           # unknown reference
    "1.000000e-12,abc,1.7e-02,clockless,0.1\n",           # not a number
    "1.000000e-12,nan,1.7e-02,clockless,0.1\n",           # not finite
    "1.000000e-12,-1e-02,1.7e-02,clockless,0.1\n",        # negative time
])
def test_garbled_row_fails(tmp_path, bad):
    p = tmp_path / "model_curve.csv"
    p.write_text(",".join(mt.HEADER) + "\n" + bad)
    with pytest.raises(ValueError):
        mt.read_curve(str(p))


def test_currents_must_rise(tmp_path):
    p = tmp_path / "model_curve.csv"
    p.write_text(",".join(mt.HEADER) + "\n1e-9,1e-5,1e-5,clockless,0\n"
                 "1e-12,1e-2,1e-2,clockless,0\n")
    with pytest.raises(ValueError, match="rise"):
        mt.read_curve(str(p))


def test_wrong_header_fails(tmp_path):
    p = tmp_path / "model_curve.csv"
    p.write_text("i,t\n1e-9,1e-5\n")
    with pytest.raises(ValueError, match="header"):
        mt.read_curve(str(p))


def test_command_line_fails_with_a_message(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_table.py"),
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "model_table:" in r.stderr
