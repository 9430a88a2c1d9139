# ----------------------------------------------------------------------------
# seqflow.py  sequencer through the stock flow, with its figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
RUN = os.path.join(ROOT, "build", "flow")
STAGES = os.path.join("sky130hd", "dahram_seq", "base")
CORES = 2

# slow with the kit's largest RC, fast with its smallest
EXTRACTION = {
    "slow": "rules.openrcx.sky130A.max.calibre",
    "fast": "rules.openrcx.sky130A.min.calibre",
}

LIBERTY = re.compile(r"read_liberty -corner (\S+) (\S+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ENTRY = re.compile(r"violation type: \S.*")
BOX = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")
CORNER = re.compile(r"corner (\S+)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_report(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {os.path.relpath(path, ROOT)}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def corner_libraries(log_text):
    """Liberty files of each corner, as the flow's final stage read them."""
    libraries = {}
    for line in log_text.splitlines():
        if not line.startswith("read_liberty"):
            continue
        match = LIBERTY.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unreadable Liberty line in the final log: {line!r}")
        libraries.setdefault(match.group(1), []).append(match.group(2))
    if sorted(libraries) != sorted(EXTRACTION):
        raise FlowError(f"the final stage read corners {sorted(libraries)}, not {sorted(EXTRACTION)}")
    return libraries


def drc_entries(text):
    """Violations listed in a detailed-route DRC report, each with its box."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ENTRY.fullmatch(line.rstrip()):
            if not boxed:
                raise FlowError(f"violation {count} of the route report has no box")
            count += 1
            boxed = False
        elif line[0] in " \t" and count:
            boxed = boxed or BOX.fullmatch(line.strip()) is not None
        else:
            raise FlowError(f"unreadable line {number} of the route report: {line!r}")
    if not boxed:
        raise FlowError(f"violation {count} of the route report has no box")
    return count


def route_violations(log_text, drc_text):
    """Violations left after detailed routing; its log and its report must agree."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unreadable violation count in the route log: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log gives no violation count")
    listed = drc_entries(drc_text)
    if listed != counts[-1]:
        raise FlowError(f"the route log leaves {counts[-1]} violations, its report lists {listed}")
    return listed


def corner_slacks(text, corner):
    """Worst setup and hold slack, in ns, of one corner's STA log."""
    names = [match.group(1) for match in map(CORNER.fullmatch, text.splitlines()) if match]
    if names != [corner]:
        raise FlowError(f"the {corner} STA log names corners {names}")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unreadable slack in the {corner} STA log: {line!r}")
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"two {side} slacks in the {corner} STA log")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack in the {corner} STA log: {line!r}") from None
        if not math.isfinite(slacks[side]):
            raise FlowError(f"no constrained {side} path in the {corner} STA log")
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"no {side} slack in the {corner} STA log")
    return slacks["max"], slacks["min"]


def worst_slacks(logs):
    """Worst setup and hold slack over the corners' STA logs, given by corner."""
    if sorted(logs) != sorted(EXTRACTION):
        raise FlowError(f"STA logs of corners {sorted(logs)}, not {sorted(EXTRACTION)}")
    slacks = [corner_slacks(text, corner) for corner, text in logs.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=RUN, stdout=handle, stderr=subprocess.STDOUT,
                                env=env).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {os.path.relpath(log, ROOT)}")


def run_flow():
    # A fresh folder every time, so make never finds a stage of an older run.
    shutil.rmtree(RUN, ignore_errors=True)
    os.makedirs(RUN)
    makefile = os.path.join(environment("FLOW_HOME"), "Makefile")
    run(["make", "-f", makefile, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
         f"WORK_HOME={RUN}", f"NUM_CORES={CORES}", "finish"],
        os.path.join(RUN, "flow.log"))


def run_sta(corner, libraries):
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, not one")
    rules = os.path.join(environment("PDK_ROOT"), "sky130A", "libs.tech", "openlane", EXTRACTION[corner])
    env = dict(os.environ,
               SEQ_CORNER=corner,
               SEQ_LIBERTY=libraries[0],
               SEQ_ODB=os.path.join(RUN, "results", STAGES, "6_final.odb"),
               SEQ_SDC=os.path.join(FLOW, "dahram_seq.sdc"),
               SEQ_RCX=rules)
    log = os.path.join(RUN, f"sta_{corner}.log")
    run(["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(FLOW, "sta.tcl")], log, env)
    return read_report(log)


def figures():
    run_flow()
    violations = route_violations(read_report(os.path.join(RUN, "logs", STAGES, "5_2_route.log")),
                                  read_report(os.path.join(RUN, "reports", STAGES, "5_route_drc.rpt")))
    libraries = corner_libraries(read_report(os.path.join(RUN, "logs", STAGES, "6_report.log")))
    setup, hold = worst_slacks({corner: run_sta(corner, libraries[corner]) for corner in EXTRACTION})
    return violations, setup, hold


def main():
    try:
        violations, setup, hold = figures()
    except (FlowError, OSError) as error:
        print(f"seqflow failed: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
