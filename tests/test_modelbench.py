"""aucal/modelbench.py: parsing and measurement helpers of the model bench."""

import numpy as np
import pytest

from aucal import modelbench as mb

FF = 1e-15


def test_figures_read_back():
    log = "progress: x\nvth_V = 0.659675\nt_d_ns = 2.81834\nother = 1\n"
    assert mb.figures(log, ["vth_V", "t_d_ns"], "deck") == {"vth_V": 0.659675,
                                                          "t_d_ns": 2.81834}


@pytest.mark.parametrize("log", ["vth_V = \n", "vth_V = abc\n", "vth_V = nan\n", "x = 1\n"])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(ValueError):
        mb.figures(log, ["vth_V"], "deck")


def ramp(c_of_v, slope=-0.8e6, v0=1.85, n=4001, t1=2.1e-6):
    t = np.linspace(0, t1, n)
    v = v0 + slope * t
    i = -c_of_v(v) * slope         # branch current, into the + terminal: -C dV/dt
    return t, v, i


def test_cv_table_constant():
    t, v, i = ramp(lambda v: np.full_like(v, 30 * FF))
    vc, c = mb.cv_table(t, v, i, window=(0.1e-6, 2.0e-6))
    assert np.all(np.diff(vc) > 0)
    assert c == pytest.approx(np.full(c.size, 30 * FF), rel=1e-6, abs=0)


def test_cv_table_linear_in_v():
    t, v, i = ramp(lambda v: (20 + 10 * v) * FF)
    vc, c = mb.cv_table(t, v, i, window=(0.1e-6, 2.0e-6))
    assert c == pytest.approx((20 + 10 * vc) * FF, rel=1e-4, abs=0)


def test_cv_table_rising_ramp_or_swapped_sign_fails():
    t, v, i = ramp(lambda v: np.full_like(v, 30 * FF), slope=0.8e6, v0=0.2)
    with pytest.raises(ValueError):
        mb.cv_table(t, v, i, window=(0.1e-6, 2.0e-6))
    t, v, i = ramp(lambda v: np.full_like(v, 30 * FF))
    with pytest.raises(ValueError, match="non-positive"):
        mb.cv_table(t, v, -i, window=(0.1e-6, 2.0e-6))


def test_crossing_level_known():
    pd = np.linspace(0, 1.9, 951)
    col = 0.9 * (pd - 0.3)
    v, g = mb.crossing_level(pd, col, 0.6)
    assert v == pytest.approx(0.6 / 0.9 + 0.3, rel=1e-9)
    assert g == pytest.approx(0.9, rel=1e-9)


def test_crossing_level_outside_swing_fails():
    pd = np.linspace(0, 1.9, 951)
    with pytest.raises(ValueError, match="outside"):
        mb.crossing_level(pd, 0.5 * pd, 1.2)


CL = "\n".join(f"clockless_point {i:g} {17e-15 / i:g}" for i in mb.CURRENTS)


def test_clockless_points_read_back():
    pts = mb.clockless_points("t_x = 1\n" + CL + "\n")
    assert pts[3e-9] == pytest.approx(17e-15 / 3e-9, rel=1e-5)
    assert len(pts) == 6


@pytest.mark.parametrize("log", [
    CL.replace("clockless_point 1e-08", "clockless_point 2e-08"),
    "\n".join(CL.splitlines()[:-1]),
    CL + "\nclockless_point 1e-08",
    CL.replace("clockless_point 1e-12 0.017", "clockless_point 1e-12 x"),
])
def test_clockless_points_garbled_fail(log):
    with pytest.raises(ValueError):
        mb.clockless_points(log)


def test_label_and_other_temp():
    assert [mb.label(i) for i in mb.CURRENTS] == ["1pA", "10pA", "100pA", "1nA", "3nA",
                                                  "10nA"]
    assert (mb.other_temp(27), mb.other_temp(-40), mb.other_temp(85)) == (85, 27, 27)


def test_compose(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title line\n.include $ROOT/cells/x.spice\nV1 a 0 {vdd}\n.end\n")
    out = tmp_path / "o.sp"
    mb.compose(str(deck), str(out), "/r", "/h.spice", "/n.spice", {"t_other": "85"})
    lines = out.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".include /r/cells/pixel.spice" in lines
    assert ".param t_other = 85" in lines
    assert ".include /r/cells/x.spice" in lines


def test_sweep_reader(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text(" v-sweep v(colb) vpd#branch\n 0 0.1 -1e-15\n 0.002 0.2 -2e-15\n")
    s = mb.read_sweep(str(p), ["v(colb)", "vpd#branch"])
    assert list(s["v(colb)"]) == [0.1, 0.2]
    q = tmp_path / "t.txt"
    q.write_text(" time v(colb)\n 0 0.1\n")
    with pytest.raises(ValueError, match="sweep"):
        mb.read_sweep(str(q), ["v(colb)"])
