# ----------------------------------------------------------------------------
# demo.py  typical demonstration of the whole macro
# ----------------------------------------------------------------------------

import glob
import os
import re
import shutil
import subprocess
import sys
import time

from dahram import check, patterns
from dahram.waves import WaveError, read_table, waves

CONFIG = "demo/demo.toml"
BENCH = "demo"
OUT = "build/demo"

# the tt corner's tclk and vddl in the locked limits
PERIOD = 100e-9
VDDL = 0.8

# a progress line at least this often while the cycle stays the same
QUIET_SECONDS = 30
POLL_SECONDS = 2

PROGRESS = re.compile(r"^demo cycle (\d+) of (\d+)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def describe(cycle):
    if cycle.pd:
        return "power-down"
    if cycle.is_write:
        return f"write 0x{cycle.din:02X} to word {cycle.addr}"
    if cycle.is_read:
        return f"read word {cycle.addr}"
    return "idle, PD released"


def cycles_done(log_path):
    """Cycles the deck has reported finished in its log, or None before the first."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError:
        return None
    found = PROGRESS.findall(text)
    return int(found[-1][0]) if found else None


def stage(out, sequence):
    """What the run is doing now, as (key, line)."""
    logs = glob.glob(os.path.join(out, "spec", BENCH, "*", "run.log"))
    if not logs:
        return "prepare", "extracting the shifter bank and core and writing the deck"
    done = cycles_done(logs[0])
    if done is None:
        return "op", "operating point of the whole macro, then cycle 1"
    if done >= len(sequence):
        return "end", "writing the waveforms and checking the reads"
    line = f"cycle {done + 1} of {len(sequence)}: {describe(sequence.cycles[done])}"
    return f"cycle {done}", line


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def read_results(sequence, columns, period=PERIOD, supply=VDDL):
    """Each read as (cycle, word, expected, value, bit errors); value None where undecided."""
    douts = waves(columns, check.DOUT)
    results = []
    for index, cycle in enumerate(sequence.cycles):
        if not cycle.is_read:
            continue
        bits = check.word_at(douts, patterns.sample_time(index, period), supply)
        value = None if None in bits else sum(bit << position for position, bit in enumerate(bits))
        results.append((index, cycle.addr, cycle.expect, value, check.bit_errors(bits, cycle.expect)))
    return results


def report(results):
    print(f"{'cycle':>5}  {'word':>4}  {'written':>7}  {'read':>4}")
    for index, word, expected, value, errors in results:
        shown = "  --" if value is None else f"0x{value:02X}"
        verdict = "ok" if errors == 0 else f"{errors} bits wrong"
        print(f"{index + 1:>5}  {word:>4}  {f'0x{expected:02X}':>7}  {shown:>4}  {verdict}")
    return sum(errors for *_, errors in results)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(out=OUT):
    sequence = patterns.demonstration()
    # signoff sim empties its folder, so its log lies beside it. The last
    # run's folder goes first, so progress is never read from it.
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    log_path = out.rstrip("/") + ".log"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--out", out]
    print(f"dahram demonstration at tt, VDDL {VDDL} V, {1e-6 / PERIOD:.0f} MHz: "
          f"{len(sequence)} cycles of the whole macro with the extracted shifter bank and core")
    start = time.monotonic()
    shown, last_print = None, 0.0
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            key, line = stage(out, sequence)
            now = time.monotonic()
            if key != shown or now - last_print >= QUIET_SECONDS:
                print(f"[{now - start:5.0f} s] {line}", flush=True)
                shown, last_print = key, now
            time.sleep(POLL_SECONDS)
    with open(log_path) as log:
        for line in log:
            if line.startswith(("row ", "demo ")):
                print(line.rstrip())
    print(f"{time.monotonic() - start:.0f} s in all")
    return judge(out, sequence, process.returncode)


def judge(out, sequence, status):
    """0 only when signoff sim passed the row and every read in the run's table is right."""
    folders = glob.glob(os.path.join(out, "spec", BENCH, "*"))
    if len(folders) != 1:
        print(f"FAILED: expected one run folder under {out}, found {len(folders)}")
        return 1
    try:
        results = read_results(sequence, read_table(os.path.join(folders[0], f"{BENCH}.dat")))
    except WaveError as error:
        print(f"FAILED: {error}")
        return 1
    errors = report(results)
    if status != 0 or errors:
        print(f"FAILED: {errors} bits read wrong, signoff sim exited {status}")
        return 1
    print("every read is right")
    return 0


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m dahram.demo [OUT]", file=sys.stderr)
        return 2
    return run(argv[1] if len(argv) == 2 else OUT)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
