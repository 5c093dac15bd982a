"""Tests of the comparator layout's common-centroid pair (layout/comparator.py)."""

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def layout(monkeypatch, tmp_path):
    """The layout script as a module (its schematic read, nothing drawn), writing to tmp."""
    monkeypatch.setattr(sys, "argv", ["comparator.py", os.path.join(ROOT, "cells/comparator.spice"),
                                      str(tmp_path / "comparator.gds")])
    spec = importlib.util.spec_from_file_location("layout_comparator",
                                                  os.path.join(ROOT, "layout/comparator.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def mean_position(order, unit):
    pos = [i for i, u in enumerate(order) if u == unit]
    return sum(pos) / len(pos)


@pytest.mark.parametrize("n, want", [(2, "ABBA"), (4, "ABBABAAB")])
def test_pair_order_known(layout, n, want):
    assert layout.pair_order(n) == want


@pytest.mark.parametrize("n", [2, 4, 6, 8])
def test_pair_order_common_centroid(layout, n):
    order = layout.pair_order(n)
    assert sorted(order) == ["A"] * n + ["B"] * n
    assert mean_position(order, "A") == mean_position(order, "B")


def test_drawn_pair_centroids_coincide(layout, capsys):
    layout.main()
    out = capsys.readouterr().out
    assert "XM1 x = 0.000 um y = 1.000 um, XM2 x = 0.000 um y = 1.000 um (8 fingers each)" in out


def test_shifted_order_fails(layout, capsys):
    # XM1's and XM2's first units swapped with their neighbours: centroids 2 fingers apart
    seq = list(layout.PAIR_SEQ)
    a = [i for i, x in enumerate(seq) if x == "XM1"]
    b = [i for i, x in enumerate(seq) if x == "XM2"]
    for i in (a[0], a[1]):
        seq[i] = "XM2"
    for i in (b[0], b[1]):
        seq[i] = "XM1"
    seq[a[0] + 1], seq[b[0] + 1] = seq[b[0] + 1], seq[a[0] + 1]
    layout.PAIR_SEQ[:] = seq
    with pytest.raises(SystemExit, match="centroids differ"):
        layout.main()
