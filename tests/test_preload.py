# ----------------------------------------------------------------------------
# test_preload.py  a whole-macro run fails on a cell off its preload
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "build" / "preload_case"
CELL = "r5c3"


def inverted_copy():
    """The march deck and its stimulus, cut after the preload check, with one cell inverted."""
    stimulus = (ROOT / "tests/cases/march_stim.spice").read_text()
    pair = re.findall(rf"^(s_{CELL}[qb]) (\S+) (\S+) (.*)$", stimulus, re.M)
    assert len(pair) == 2, "the stimulus holds no switch pair for the cell"
    (q_name, q_node, q_target, _), (b_name, b_node, b_target, _) = pair
    stimulus = stimulus.replace(f"{q_name} {q_node} {q_target} ", f"{q_name} {q_node} {b_target} ")
    stimulus = stimulus.replace(f"{b_name} {b_node} {b_target} ", f"{b_name} {b_node} {q_target} ")
    stimulus, cut = re.subn(r"^\.csparam tstop=.*$", ".csparam tstop={tclk*2.5}", stimulus, flags=re.M)
    assert cut == 1

    deck = (ROOT / "benches/march.sp").read_text()
    deck = deck.replace("tests/cases/march_stim.spice", "build/preload_case/march_stim.spice")
    shutil.rmtree(CASE, ignore_errors=True)
    CASE.mkdir(parents=True)
    (CASE / "march_stim.spice").write_text(stimulus)
    (CASE / "march.sp").write_text(deck)


def test_inverted_preload_fails_the_run():
    inverted_copy()
    run = subprocess.run(
        ["signoff", "sim", "tests/cases/preload.toml", "preload_case", "--corner", "tt",
         "--at", "pattern=1", "--at", "vddl=0.8", "--out", str(CASE / "run")],
        cwd=ROOT, capture_output=True, text=True)
    logs = "".join(path.read_text(errors="replace") for path in (CASE / "run").rglob("*.log"))
    assert run.returncode != 0
    assert "1 cells off their preload" in run.stdout + run.stderr + logs
