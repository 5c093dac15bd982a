"""Tests of tools/bench_cost.py (the review R6 cost table) on made-up run folders."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bench_cost  # noqa: E402


def make_run(base, bench, run, t0, t1, records):
    d = base / bench / run
    d.mkdir(parents=True)
    cells = d / "cells.spice"
    cells.write_text("* cells\n")
    os.utime(cells, (t0, t0))
    for name, t_end in records:
        f = d / name
        f.write_text(f"time v(a)\n0 0\n{t_end / 2:.6e} 1\n{t_end:.6e} 0\n")
        os.utime(f, (t1, t1))
    log = d / "run.log"
    log.write_text("log\n")
    os.utime(log, (t1, t1))


def table(capsys, base):
    """The run table's rows by (bench, run), and the sums table's by bench."""
    bench_cost.main(str(base))
    text = capsys.readouterr().out
    runs, sums = text.split("\n\n")
    def rows(part):
        return {tuple(c.strip() for c in r.strip("|").split("|")[:2]): r
                for r in part.strip().splitlines()[2:]}
    return rows(runs), {k[0]: v for k, v in rows(sums).items()}


def test_known_costs(tmp_path, capsys):
    # 400 s for 2 + 8 = 10 us -> 40 s/us; 50 s for 5 us -> 10 s/us (both orders of size)
    make_run(tmp_path, "cal", "tt_sample_1", 1000, 1400, [("a.txt", 2e-6), ("b.txt", 8e-6)])
    make_run(tmp_path, "channel", "tt", 1000, 1050, [("c.txt", 5e-6)])
    make_run(tmp_path, "trim", "tt", 1000, 1090, [])
    table_file = tmp_path / "trim" / "tt" / "vos.txt"  # a bench's own table, not a record
    table_file.write_text("code vos\n64 0.5\n")
    os.utime(table_file, (1090, 1090))
    rows, sums = table(capsys, tmp_path)
    assert rows[("cal", "tt_sample_1")].endswith("| 400 | 10.0 | 40.0 |")
    assert rows[("channel", "tt")].endswith("| 50 | 5.0 | 10.0 |")
    assert rows[("trim", "tt")].endswith("| 90 | - | - |")
    assert sums["cal"] == "| cal | 1 | 400 | 6.7 |"
    assert sums["all"] == "| all | 3 | 540 | 9.0 |"


def test_sums_add_runs_of_a_bench(tmp_path, capsys):
    # 300 s and 120 s of cal, 60 s of delay: cal 2 runs 420 s (7.0 min), all 480 s (8.0)
    make_run(tmp_path, "cal", "tt_sample_1", 1000, 1300, [("cal.txt", 5e-6)])
    make_run(tmp_path, "cal", "tt_sample_2", 2000, 2120, [("cal.txt", 4e-6)])
    make_run(tmp_path, "delay", "tt", 1000, 1060, [])
    _, sums = table(capsys, tmp_path)
    assert sums["cal"] == "| cal | 2 | 420 | 7.0 |"
    assert sums["delay"] == "| delay | 1 | 60 | 1.0 |"
    assert sums["all"] == "| all | 3 | 480 | 8.0 |"


def test_no_runs_fails(tmp_path):
    (tmp_path / "table.md").write_text("x\n")
    with pytest.raises(SystemExit):
        bench_cost.main(str(tmp_path))


def test_empty_record_fails(tmp_path):
    d = tmp_path / "cal" / "tt"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text("*\n")
    (d / "x.txt").write_text("time v(a)\n")
    with pytest.raises(ValueError):
        bench_cost.main(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cost.main(str(tmp_path / "nothere"))


def test_missing_cells_file_fails(tmp_path):
    d = tmp_path / "cal" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("x\n")
    with pytest.raises(FileNotFoundError):
        bench_cost.main(str(tmp_path))


def test_usage():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_cost.py")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "usage" in r.stderr
