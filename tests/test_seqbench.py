# ----------------------------------------------------------------------------
# test_seqbench.py  output reading of the sequencer bench command
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import seqbench  # noqa: E402
from dahram.seqbench import SeqBenchError, read_bench, read_figure  # noqa: E402

GOOD = """entered OFF 224, WAKE 1, RUN 1020
released early 193, middle 231, late 287, CLK stopped 535
comparisons = 25167
failures = 0
benches/seq/dahram_seq_tb.sv:245: $finish called at 694763000 (1ps)
"""

FAILING = """mismatch at 451 ns, rising edge in WAKE: hdr_on iso pch_hold ready = 1100, expected 1110
comparisons = 25167
failures = 2044
"""


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def test_known_good_output():
    assert read_bench(GOOD, "failures", "comparisons") == 0


def test_failures_are_read():
    assert read_bench(FAILING, "failures", "comparisons") == 2044


def test_missing_line_fails():
    text = GOOD.replace("failures = 0\n", "")
    with pytest.raises(SeqBenchError, match="no line"):
        read_bench(text, "failures", "comparisons")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 0 of 3",
    "failures: 0",
    "failures=0",
    " failures = 0",
])
def test_garbled_line_fails(line):
    text = GOOD.replace("failures = 0", line)
    with pytest.raises(SeqBenchError, match="garbled"):
        read_figure(text, "failures")


def test_repeated_line_fails():
    with pytest.raises(SeqBenchError, match="more than once"):
        read_figure(GOOD + "failures = 0\n", "failures")


def test_bench_that_checked_nothing_fails():
    text = GOOD.replace("comparisons = 25167", "comparisons = 0")
    with pytest.raises(SeqBenchError, match="checked nothing"):
        read_bench(text, "failures", "comparisons")


def test_longer_name_is_not_the_figure():
    assert read_figure("failures_seen = 3\nfailures = 1\n", "failures") == 1


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_two_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dahram.seqbench", "--work", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_command_fails_on_a_compile_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dahram_seq_tb;\n    this is not verilog\nendmodule\n")
    monkeypatch.setattr(seqbench, "BENCHES", [("dahram_seq_tb", str(broken), "failures", "comparisons")])
    assert seqbench.main(["--work", str(tmp_path)]) == 1
