# ----------------------------------------------------------------------------
# test_seqflow.py  known answers of the stock flow's report reading
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import seqflow  # noqa: E402
from dahram.seqflow import FlowError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Route report
# ----------------------------------------------------------------------------

# seqflow_route_one.*: the router stopped after its first iteration on the
# sequencer's global route (detailed_route -droute_end_iter 0), one spacing
# violation left. seqflow_route_clean.log: the flow's own route, clean.

def test_one_violation_left():
    assert seqflow.route_violations(case("seqflow_route_one.log"), case("seqflow_route_one_drc.rpt")) == 1


def test_clean_route_has_an_empty_report():
    assert seqflow.route_violations(case("seqflow_route_clean.log"), "") == 0


def test_last_iteration_counts():
    log = case("seqflow_route_one.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert seqflow.route_violations(log, "") == 0


def test_two_violations_listed():
    report = case("seqflow_route_one_drc.rpt") * 2
    log = case("seqflow_route_one.log").replace("violations = 1.", "violations = 2.")
    assert seqflow.route_violations(log, report) == 2


def test_log_and_report_disagree():
    with pytest.raises(FlowError, match="leaves 0"):
        seqflow.route_violations(case("seqflow_route_clean.log"), case("seqflow_route_one_drc.rpt"))
    with pytest.raises(FlowError, match="leaves 1"):
        seqflow.route_violations(case("seqflow_route_one.log"), "")


def test_route_log_without_count():
    with pytest.raises(FlowError, match="no violation count"):
        seqflow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_garbled_route_log():
    log = case("seqflow_route_one.log").replace("violations = 1.", "violations = one.")
    with pytest.raises(FlowError, match="unreadable violation count"):
        seqflow.route_violations(log, case("seqflow_route_one_drc.rpt"))


def test_garbled_route_report():
    report = case("seqflow_route_one_drc.rpt")
    with pytest.raises(FlowError, match="unreadable line 1"):
        seqflow.route_violations(case("seqflow_route_one.log"), "Metal Spacing on met1\n")
    with pytest.raises(FlowError, match="no box"):
        seqflow.route_violations(case("seqflow_route_one.log"), report.split("\tbbox")[0])
    with pytest.raises(FlowError, match="unreadable line 4"):
        seqflow.route_violations(case("seqflow_route_one.log"), report + "truncated\n")


# ----------------------------------------------------------------------------
# Corners of the final stage
# ----------------------------------------------------------------------------

def test_corner_libraries():
    libraries = seqflow.corner_libraries(case("seqflow_final.log"))
    assert [os.path.basename(path) for path in libraries["slow"]] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [os.path.basename(path) for path in libraries["fast"]] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_final_log_with_one_corner():
    log = "\n".join(line for line in case("seqflow_final.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(FlowError, match="read corners"):
        seqflow.corner_libraries(log)


# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

# seqflow_sta_*.log: the worst setup path, the worst hold path and the summary
# of sta.tcl on the flow's final database, one corner each.

def test_corner_slacks():
    assert seqflow.corner_slacks(case("seqflow_sta_slow.log"), "slow") == (1.244, 33.976)
    assert seqflow.corner_slacks(case("seqflow_sta_fast.log"), "fast") == (2.399, 34.645)


def test_slow_corner_worse():
    logs = {"slow": case("seqflow_sta_slow.log"), "fast": case("seqflow_sta_fast.log")}
    assert seqflow.worst_slacks(logs) == (1.244, 33.976)
    assert seqflow.worst_slacks(dict(reversed(logs.items()))) == (1.244, 33.976)


def test_fast_corner_worse():
    fast = case("seqflow_sta_fast.log").replace("max 2.399", "max 0.612").replace("min 34.645", "min 0.215")
    logs = {"slow": case("seqflow_sta_slow.log"), "fast": fast}
    assert seqflow.worst_slacks(logs) == (0.612, 0.215)
    assert seqflow.worst_slacks(dict(reversed(logs.items()))) == (0.612, 0.215)


def test_setup_and_hold_from_different_corners():
    fast = case("seqflow_sta_fast.log").replace("min 34.645", "min 0.215")
    logs = {"slow": case("seqflow_sta_slow.log"), "fast": fast}
    assert seqflow.worst_slacks(logs) == (1.244, 0.215)


def test_negative_slack():
    slow = case("seqflow_sta_slow.log").replace("max 1.244", "max -0.250")
    assert seqflow.corner_slacks(slow, "slow") == (-0.25, 33.976)


def test_missing_corner():
    with pytest.raises(FlowError, match="STA logs of corners"):
        seqflow.worst_slacks({"slow": case("seqflow_sta_slow.log")})


def test_log_of_another_corner():
    with pytest.raises(FlowError, match="names corners"):
        seqflow.worst_slacks({"slow": case("seqflow_sta_fast.log"), "fast": case("seqflow_sta_fast.log")})


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 33.976\n", "", "no min slack"),
    ("worst slack max 1.244", "worst slack max", "unreadable slack"),
    ("worst slack max 1.244", "worst slack max 1.2.4", "unreadable slack"),
    ("worst slack max 1.244", "worst slack max INF", "no constrained max path"),
    ("worst slack min 33.976", "worst slack min 33.976\nworst slack min 34.000", "two min slacks"),
])
def test_garbled_sta_log(old, new, message):
    slow = case("seqflow_sta_slow.log")
    assert old in slow
    with pytest.raises(FlowError, match=message):
        seqflow.corner_slacks(slow.replace(old, new), "slow")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        seqflow.read_report(str(tmp_path / "5_route_drc.rpt"))


# ----------------------------------------------------------------------------
# Missing flow
# ----------------------------------------------------------------------------

def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seqflow, "RUN", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert seqflow.main() == 1
    assert capsys.readouterr().out == ""


def test_unset_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seqflow, "RUN", str(tmp_path / "run"))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seqflow.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err
