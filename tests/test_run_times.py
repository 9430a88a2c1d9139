# ----------------------------------------------------------------------------
# test_run_times.py  known answers of the run-time table
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import run_times  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000
Total analysis time (seconds) = {total}
Transient analysis time = {transient}
Transient iterations = 100
"""


def write(folder, bench, run, name="run.log", total=100.0, transient=96.0):
    path = folder / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(LOG.format(total=total, transient=transient))
    (path / "post.log").write_text("wake_errors = 0\n")


def test_known_answer(tmp_path):
    write(tmp_path, "march", "tt_pattern_1", total=1200.0, transient=1195.0)
    write(tmp_path, "march", "ss_cold_pattern_1", total=1800.0, transient=1790.0)
    write(tmp_path, "power", "tt", total=60.0, transient=58.0)
    table = run_times.collect(tmp_path)
    assert table["march"]["runs"] == 2
    assert table["march"]["seconds"] == pytest.approx(3000.0)
    assert table["march"]["slowest"] == pytest.approx(1800.0)
    assert table["march"]["slowest_run"] == "ss_cold_pattern_1"
    assert table["march"]["operating"] == pytest.approx([10.0, 5.0])
    text = run_times.rst(table)
    assert text.index("march") < text.index("power")
    assert "50.0" in text and "30.0 (ss_cold_pattern_1)" in text and "7.5" in text
    assert "51.0 CPU-minutes" in text


def test_slowest_in_either_order(tmp_path):
    write(tmp_path, "march", "a", total=900.0)
    write(tmp_path, "march", "b", total=300.0)
    assert run_times.collect(tmp_path)["march"]["slowest_run"] == "a"


def test_logs_of_one_run_add_up(tmp_path):
    write(tmp_path, "model", "tt", name="read.log", total=200.0, transient=195.0)
    write(tmp_path, "model", "tt", name="blocks.log", total=50.0, transient=40.0)
    row = run_times.collect(tmp_path)["model"]
    assert row["seconds"] == pytest.approx(250.0)
    assert sorted(row["operating"]) == pytest.approx([5.0, 10.0])


def test_run_without_analysis_time_fails(tmp_path):
    write(tmp_path, "march", "tt")
    (tmp_path / "march" / "tt" / "run.log").write_text("Circuit: dahram march bench\nsimulation aborted\n")
    with pytest.raises(run_times.LogError):
        run_times.collect(tmp_path)


def test_garbled_counts_fail():
    text = LOG.format(total=10.0, transient=9.0) + "Total analysis time (seconds) = 5\n"
    with pytest.raises(run_times.LogError):
        run_times.seconds(text, "run.log")


def test_empty_spec_fails(tmp_path):
    with pytest.raises(run_times.LogError):
        run_times.collect(tmp_path)


def test_skipped_bench_is_left_out(tmp_path):
    write(tmp_path, "march", "tt")
    (tmp_path / "seqbench" / "tt").mkdir(parents=True)
    with pytest.raises(run_times.LogError):
        run_times.collect(tmp_path)
    assert list(run_times.collect(tmp_path, skip=("seqbench",))) == ["march"]
