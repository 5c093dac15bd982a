"""Tests of tools/netcap.py (wiring capacitance of each net) on made-up netlists."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import netcap  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "netcap_small.spice")


def test_known_sums():
    with open(CASE) as f:
        caps = netcap.net_caps(f.read())
    assert caps["dip"] == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert caps["din"] == pytest.approx(2.0e-15, rel=1e-9, abs=0)
    assert caps["vss"] == pytest.approx(1.002e-12, rel=1e-9, abs=0)
    assert "0" not in caps


def test_order_of_nodes_does_not_matter():
    a = netcap.net_caps("Ca x y 3f\nCb y z 1f\n")
    b = netcap.net_caps("Ca y x 3f\nCb z y 1f\n")
    assert a == b == pytest.approx({"x": 3e-15, "y": 4e-15, "z": 1e-15}, rel=1e-9, abs=0)


def test_units():
    assert netcap.value("1.5f") == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert netcap.value("2e-15") == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert netcap.value("0.003p") == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert netcap.value("4fF") == pytest.approx(4e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", "* nothing\nX0 a b c d m\n", "C1 a b\n", "C1 a b lots\n", "C1 a b -1f\n"])
def test_bad_input_fails(text):
    with pytest.raises(ValueError):
        netcap.net_caps(text)


def test_cli_prints_and_fails_on_missing_net(capsys):
    netcap.main([CASE, "dip", "din"])
    assert capsys.readouterr().out.splitlines() == ["dip = 2.50 fF", "din = 2.00 fF"]
    with pytest.raises(SystemExit):
        netcap.main([CASE, "outp"])
