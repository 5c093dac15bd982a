"""Tests of aucal.levels on synthetic sweeps with known answers."""

import numpy as np
import pytest

from aucal.levels import compliance, first_crossing, plot_levels, read_sweep


def _write(path, text):
    path.write_text(text)
    return str(path)


def _sweep_file(tmp_path, pd, col, isink, name="s.txt"):
    lines = [" v-sweep  v(colb)  vib#branch"]
    lines += [f" {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(pd, col, isink)]
    return _write(tmp_path / name, "\n".join(lines) + "\n")


def test_first_crossing_line():
    x = np.linspace(0.0, 2.0, 21)
    y = 0.88 * (x - 0.7)          # col of a follower with gain 0.88, Vgs 0.7 V
    assert first_crossing(x, y, 0.44) == pytest.approx(1.2, abs=1e-12)
    # gain 2x or a swapped sign give a different answer
    assert first_crossing(x, 2 * 0.88 * (x - 0.7), 0.44) == pytest.approx(0.95, abs=1e-12)
    assert first_crossing(x, -y, -0.44) == pytest.approx(1.2, abs=1e-12)
    assert first_crossing(x, -y, 0.44) == pytest.approx(0.2, abs=1e-12)
    with pytest.raises(ValueError):
        first_crossing(x, -y, 0.7)      # -y never reaches 0.7


def test_first_crossing_takes_the_first_in_sample_order():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert first_crossing(x, y, 0.5) == pytest.approx(0.5)
    assert first_crossing(x[::-1], y[::-1], 0.5) == pytest.approx(3.5)
    assert first_crossing(x, y, 1.0) == pytest.approx(1.0)


def test_first_crossing_bad_input():
    with pytest.raises(ValueError):
        first_crossing([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        first_crossing([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(ValueError):
        first_crossing([0], [0], 0.0)


def _knee(col, i0=2e-6, vk=0.1, g=1e-8):
    """Sink current: saturates at col >> vk, slope g (A/V) above."""
    return i0 * (1 - np.exp(-col / vk)) + g * col


def test_compliance_known_answer():
    col = np.linspace(0.001, 3.0, 6000)
    i = _knee(col, g=0.0)
    # flat saturation: 1 - exp(-v/vk) = 0.99 -> v = vk ln 100
    assert compliance(col, i, 2.5) == pytest.approx(0.1 * np.log(100), abs=1e-3)
    # a knee twice as wide moves the answer by 2x
    assert compliance(col, _knee(col, vk=0.2, g=0.0), 2.5) == pytest.approx(0.2 * np.log(100), abs=2e-3)
    # a sloped sink reaches 99% of its (higher) reset current later
    assert compliance(col, _knee(col, g=2e-8), 2.5) > compliance(col, i, 2.5) + 0.1


def test_compliance_bad_input():
    col = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        compliance(col, _knee(col), 1.5)           # reset level outside the sweep
    with pytest.raises(ValueError):
        compliance(col[::-1], _knee(col), 0.5)     # col not increasing
    with pytest.raises(ValueError):
        compliance(col, -_knee(col), 0.5)          # sink current of the wrong sign


def test_read_sweep(tmp_path):
    pd = np.linspace(0, 1.8, 10)
    col = 0.88 * np.clip(pd - 0.7, 0, None)
    i = np.full(10, 2e-6)
    d = read_sweep(_sweep_file(tmp_path, pd, col, i), ["v(colb)", "VIB#BRANCH"])
    assert np.allclose(d["sweep"], pd)
    assert np.allclose(d["v(colb)"], col, atol=1e-9)
    assert np.allclose(d["VIB#BRANCH"], i)


@pytest.mark.parametrize("text", [
    "",                                                    # empty
    " 0.0 1.0 2.0\n 1.0 2.0 3.0\n",                        # no header
    " v-sweep v(colb) v(colb)\n 0 1 2\n",                  # duplicate names
    " v-sweep v(colb) vib#branch\n",                       # no rows
    " v-sweep v(colb) vib#branch\n 0 1\n",                 # ragged
    " v-sweep v(colb) vib#branch\n 0 1 x\n",               # garbled
    " v-sweep v(colb) vib#branch\n 0 1 nan\n",             # non-finite
    " v-sweep v(colb) vib#branch\n 1 1 2\n 0 1 2\n",       # two runs in one file
    " v-sweep v(cola) vib#branch\n 0 1 2\n",               # missing column
])
def test_read_sweep_rejects(tmp_path, text):
    with pytest.raises(ValueError):
        read_sweep(_write(tmp_path / "bad.txt", text), ["v(colb)", "vib#branch"])


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sweep(str(tmp_path / "none.txt"), ["v(colb)"])


def test_plot(tmp_path):
    pd = np.linspace(0, 1.8, 50)
    col = 0.88 * np.clip(pd - 0.7, 0, None)
    f = _sweep_file(tmp_path, pd, col, _knee(col))
    out = tmp_path / "p.png"
    plot_levels([("tt", f)], str(out))
    assert out.stat().st_size > 1000
    with pytest.raises(ValueError):
        plot_levels([], str(out))
