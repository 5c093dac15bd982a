"""Tests of tools/crossings_table.py on small signoff-like outputs in tests/cases/."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings_table as ct  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VALUES = os.path.join(CASES, "crossings_values.csv")
TABLE = os.path.join(CASES, "crossings_table.md")


def test_table_lays_out_each_corner_and_signoffs_verdict():
    md = ct.table(VALUES, TABLE, ["trim_lsb", "clk_to_out"]).splitlines()
    assert md[0] == "| row | limit | tt | ss_hot | signoff |"
    assert md[2] == "| trim_lsb | at most 1.3 | 1.02 mV | 0.71 mV | met on the schematic |"
    assert md[3] == "| clk_to_out | at most 5 | 3.1 ns | 5.6 ns | missed on the schematic |"


def test_corner_without_a_value_is_left_empty():
    rows, corners = ct.read_values(VALUES)
    assert corners == ["tt", "ss_hot"]
    assert rows["clk_to_out"]["ss_hot"][0] == pytest.approx(5.6)


def test_row_count_must_match_the_configuration():
    with pytest.raises(ValueError):
        ct.table(VALUES, TABLE, ["trim_lsb"])


@pytest.mark.parametrize("text", [
    "row,where,value\ntrim_lsb,tt,1.0\n",                                # a column missing
    "row,where,value,unit,netlist\ntrim_lsb,tt,one,mV,schematic\n",      # a garbled value
    "row,where,value,unit,netlist\n",                                    # no values
], ids=["missing_column", "garbled_value", "empty"])
def test_bad_values_file_fails(tmp_path, text):
    bad = tmp_path / "v.csv"
    bad.write_text(text)
    with pytest.raises(ValueError):
        ct.read_values(str(bad))


def test_not_a_spec_table_fails(tmp_path):
    bad = tmp_path / "t.md"
    bad.write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(ValueError):
        ct.read_verdicts(str(bad))


def test_ragged_table_row_fails(tmp_path):
    bad = tmp_path / "t.md"
    bad.write_text(open(TABLE).read() + "| only | three | cells |\n")
    with pytest.raises(ValueError):
        ct.read_verdicts(str(bad))
