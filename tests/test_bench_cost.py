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


def table(capsys, *configs):
    """The run table's rows by (configuration, bench, run), and the sums table's by
    (configuration, bench)."""
    bench_cost.main(*(str(c) for c in configs))
    text = capsys.readouterr().out
    runs, sums = text.split("\n\n")
    def rows(part, n):
        return {tuple(c.strip() for c in r.strip("|").split("|")[:n]): r
                for r in part.strip().splitlines()[2:]}
    return rows(runs, 3), rows(sums, 2)


def test_known_costs(tmp_path, capsys):
    # 400 s for 2 + 8 = 10 us -> 40 s/us; 50 s for 5 us -> 10 s/us (both orders of size)
    spec = tmp_path / "channel" / "spec"
    make_run(spec, "cal", "tt_sample_1", 1000, 1400, [("a.txt", 2e-6), ("b.txt", 8e-6)])
    make_run(spec, "channel", "tt", 1000, 1050, [("c.txt", 5e-6)])
    make_run(spec, "trim", "tt", 1000, 1090, [])
    table_file = spec / "trim" / "tt" / "vos.txt"  # a bench's own table, not a record
    table_file.write_text("code vos\n64 0.5\n")
    os.utime(table_file, (1090, 1090))
    rows, sums = table(capsys, tmp_path / "channel")
    assert rows[("channel", "cal", "tt_sample_1")].endswith("| 400 | 10.0 | 40.0 |")
    assert rows[("channel", "channel", "tt")].endswith("| 50 | 5.0 | 10.0 |")
    assert rows[("channel", "trim", "tt")].endswith("| 90 | - | - |")
    assert sums[("channel", "cal")] == "| channel | cal | 1 | 400 to 400 | 400 | 6.7 |"
    assert sums[("all", "")] == "| all | | 3 | | 540 | 9.0 |"


def test_sums_add_runs_of_a_bench(tmp_path, capsys):
    # 300 s and 120 s of cal (either order), 60 s of delay: cal 2 runs 420 s (7.0 min),
    # all 480 s (8.0)
    spec = tmp_path / "channel" / "spec"
    make_run(spec, "cal", "tt_sample_1", 1000, 1300, [("cal.txt", 5e-6)])
    make_run(spec, "cal", "tt_sample_2", 2000, 2120, [("cal.txt", 4e-6)])
    make_run(spec, "delay", "tt", 1000, 1060, [])
    _, sums = table(capsys, tmp_path / "channel")
    assert sums[("channel", "cal")] == "| channel | cal | 2 | 120 to 300 | 420 | 7.0 |"
    assert sums[("channel", "delay")] == "| channel | delay | 1 | 60 to 60 | 60 | 1.0 |"
    assert sums[("all", "")] == "| all | | 3 | | 480 | 8.0 |"


def test_faults_and_configurations_add(tmp_path, capsys):
    # a fault's reruns and a second configuration's runs count in the sum: 90 + 45 + 30 s
    make_run(tmp_path / "channel" / "spec", "trim", "tt", 1000, 1090, [])
    make_run(tmp_path / "channel" / "faults" / "bus_driver_min" / "run" / "spec", "trim",
             "fast_hot", 3000, 3045, [])
    make_run(tmp_path / "comparator" / "spec", "delay", "tt", 1000, 1030, [])
    rows, sums = table(capsys, tmp_path / "channel", tmp_path / "comparator")
    assert rows[("channel fault bus_driver_min", "trim", "fast_hot")].endswith("| 45 | - | - |")
    assert sums[("comparator", "delay")] == "| comparator | delay | 1 | 30 to 30 | 30 | 0.5 |"
    assert sums[("all", "")] == "| all | | 3 | | 165 | 2.8 |"


def test_command_bench_starts_at_its_command_line(tmp_path, capsys):
    # no cells netlist: the run starts at run.log.cmd (1000 s), ends at its last file
    d = tmp_path / "channel" / "spec" / "flow" / "tt"
    d.mkdir(parents=True)
    for name, t in (("run.log.cmd", 1000), ("run.log", 1070)):
        (d / name).write_text("x\n")
        os.utime(d / name, (t, t))
    rows, _ = table(capsys, tmp_path / "channel")
    assert rows[("channel", "flow", "tt")].endswith("| 70 | - | - |")


def test_no_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("x\n")
    with pytest.raises(SystemExit):
        bench_cost.main(str(tmp_path))


def test_empty_record_fails(tmp_path):
    d = tmp_path / "spec" / "cal" / "tt"
    d.mkdir(parents=True)
    (d / "cells.spice").write_text("*\n")
    (d / "x.txt").write_text("time v(a)\n")
    with pytest.raises(ValueError):
        bench_cost.main(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cost.main(str(tmp_path / "nothere"))


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cost.main(str(tmp_path))


def test_missing_start_file_fails(tmp_path):
    d = tmp_path / "spec" / "cal" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("x\n")
    with pytest.raises(FileNotFoundError):
        bench_cost.main(str(tmp_path))


def test_usage():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_cost.py")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "usage" in r.stderr
