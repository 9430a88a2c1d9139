# ----------------------------------------------------------------------------
# test_fold_caps.py  known answers of the capacitor folding
# ----------------------------------------------------------------------------

import collections
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import fold_caps  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b c VDDP VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 3e-16
Cw1 a c 1e-17
Cw2 b c 5e-17
Cw3 a VSS 1e-15
Cw4 c VDDP 2e-17
.ends cell
"""


def totals(lines):
    total = collections.Counter()
    for line in lines:
        if line.startswith("C"):
            _, first, second, value = line.split()[:4]
            total[first] += float(value)
            total[second] += float(value)
    return total


def test_small_couplings_go_to_ground():
    lines = NETLIST.splitlines(keepends=True)
    folded, counts = fold_caps.fold(lines, 0.2e-15, "VSS")
    couplings = [line.split()[1:3] for line in folded if line.startswith("Cw")]
    assert couplings == [["a", "b"], ["c", "VDDP"]]
    assert counts["ground"] == 3
    before, after = totals(lines), totals(folded)
    for net in ("a", "b", "c", "VDDP"):
        assert abs(before[net] - after[net]) < 1e-21


def test_ground_capacitors_stay_inside_the_subcircuit():
    folded, _ = fold_caps.fold(NETLIST.splitlines(keepends=True), 0.2e-15, "VSS")
    assert folded[-1].startswith(".ends")
    assert all(line.startswith(("C", "X", "*", ".subckt")) for line in folded[:-1])
