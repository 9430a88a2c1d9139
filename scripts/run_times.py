#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py  run-time table from a sign-off run's logs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
TRANSIENT = re.compile(r"^Transient analysis time = (\S+)", re.M)


class LogError(Exception):
    pass


def seconds(text, where):
    """Analysis and operating-point seconds of every analysis in one ngspice log."""
    totals = [float(value) for value in TOTAL.findall(text)]
    if not totals:
        raise LogError(f"{where} gives no analysis time")
    transients = [float(value) for value in TRANSIENT.findall(text)]
    if transients and len(transients) != len(totals):
        raise LogError(f"{where} gives {len(totals)} analysis times and {len(transients)} transient times")
    operating = sum(total - transient for total, transient in zip(totals, transients)) if transients else None
    return sum(totals), operating


def bench_runs(spec, skip=()):
    """Each run folder of each bench under a sign-off's spec folder."""
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir() and path.name not in skip):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def collect(spec, skip=()):
    table = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "slowest": 0.0, "operating": [], "slowest_run": ""})
    for bench, run in bench_runs(spec, skip):
        logs = [path for path in sorted(run.glob("*.log"))
                if path.name not in ("post.log", "command.log") and "analysis time" in path.read_text(errors="replace")]
        if not logs:
            raise LogError(f"{run} holds no ngspice log with an analysis time")
        total, operating = 0.0, []
        for log in logs:
            analysis, point = seconds(log.read_text(errors="replace"), log)
            total += analysis
            if point is not None:
                operating.append(point)
        row = table[bench]
        row["runs"] += 1
        row["seconds"] += total
        if total > row["slowest"]:
            row["slowest"], row["slowest_run"] = total, run.name
        row["operating"].extend(operating)
    if not table:
        raise LogError(f"{spec} holds no bench runs")
    return table


def rst(table):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 8 14 24 18 20", "",
             "   * - Bench", "     - Runs", "     - CPU minutes", "     - Slowest run, CPU minutes",
             "     - Operating point, s", "     - Largest operating point, s"]
    for bench, row in sorted(table.items(), key=lambda item: -item[1]["seconds"]):
        operating = row["operating"]
        mean = f"{sum(operating) / len(operating):.1f}" if operating else "not printed"
        largest = f"{max(operating):.1f}" if operating else "not printed"
        lines += [f"   * - {bench}", f"     - {row['runs']}", f"     - {row['seconds'] / 60:.1f}",
                  f"     - {row['slowest'] / 60:.1f} ({row['slowest_run']})", f"     - {mean}", f"     - {largest}"]
    total = sum(row["seconds"] for row in table.values())
    lines += ["", f"The runs took {total / 60:.1f} CPU-minutes of analysis in all."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Processor time of every bench of a sign-off run")
    parser.add_argument("spec", help="the spec folder of a sign-off run, e.g. build/signoff/dahram/spec")
    parser.add_argument("--skip", action="append", default=[],
                        help="a bench that runs no ngspice, such as seqbench")
    arguments = parser.parse_args()
    try:
        print(rst(collect(arguments.spec, arguments.skip)), end="")
    except (LogError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
