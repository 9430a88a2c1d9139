# ----------------------------------------------------------------------------
# test_crossings_table.py  worst figures of the crossings table
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings_table  # noqa: E402

ROWS = {
    "delay": {"name": "delay", "max": 15, "unit": "ns"},
    "margin": {"name": "margin", "min": 100, "unit": "mV", "stretch": True},
}


def record(row, where, value):
    return {"row": row, "where": where, "value": str(value), "unit": "", "netlist": "schematic"}


@pytest.mark.parametrize("values", [(3.0, 16.0), (16.0, 3.0)])
def test_worst_of_a_max_row_in_either_order(values):
    records = [record("delay", "ss_hot vddl=0.8", value) for value in values]
    lines = crossings_table.table(records, ROWS)
    assert lines == [("delay", "at most 15", "ss_hot vddl=0.8", "16 ns", "missed")]


@pytest.mark.parametrize("values", [(90.0, 250.0), (250.0, 90.0)])
def test_worst_of_a_min_row_in_either_order(values):
    records = [record("margin", "ff_cold, 3sigma of 30 samples", value) for value in values]
    lines = crossings_table.table(records, ROWS)
    assert lines == [("margin", "at least 100", "ff_cold", "90 mV", "missed (stretch)")]


def test_samples_of_one_corner_are_one_line():
    records = [record("delay", f"ss_hot sample {index}", value) for index, value in ((1, 4.0), (2, 9.0))]
    assert crossings_table.table(records, ROWS) == [("delay", "at most 15", "ss_hot", "9 ns", "met")]


def test_met_row():
    lines = crossings_table.table([record("delay", "fs_cold", 7.5)], ROWS)
    assert lines[0][-1] == "met"


def test_unknown_row_fails():
    with pytest.raises(ValueError):
        crossings_table.table([record("gain", "fs_cold", 1.0)], ROWS)


def test_empty_or_garbled_input_fails(tmp_path):
    for text in ["row,where,value,unit,netlist\n", "row,where,value,unit,netlist\ndelay,fs_cold,abc,ns,schematic\n"]:
        values = tmp_path / "values.csv"
        values.write_text(text)
        result = subprocess.run([sys.executable, "scripts/crossings_table.py", str(values),
                                 "-o", str(tmp_path / "out.rst")], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 1
