# ----------------------------------------------------------------------------
# seqbench.py  sequencer bench and reset test under Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

RTL = "rtl/dahram_seq.sv"

# top, source, then the figure printed and the count that must be positive
BENCHES = [
    ("dahram_seq_tb", "benches/seq/dahram_seq_tb.sv", "failures", "comparisons"),
    ("dahram_seq_reset_tb", "benches/seq/dahram_seq_reset_tb.sv", "reset_unknowns", "samples"),
]

LOG_TAIL = 20


class SeqBenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output reading
# ----------------------------------------------------------------------------

def read_figure(text, name):
    """The count printed as 'name = N' on a line of its own, exactly once."""
    value = None
    mention = re.compile(rf"^\s*{re.escape(name)}\b")
    exact = re.compile(rf"^{re.escape(name)} = (\d+)$")
    for line in text.splitlines():
        if not mention.match(line):
            continue
        match = exact.match(line.rstrip())
        if not match:
            raise SeqBenchError(f"garbled line for {name}: {line.strip()!r}")
        if value is not None:
            raise SeqBenchError(f"{name} printed more than once")
        value = int(match.group(1))
    if value is None:
        raise SeqBenchError(f"no line '{name} = N' in the output")
    return value


def read_bench(text, figure, count):
    """The bench's figure, once the bench shows that it checked something."""
    checked = read_figure(text, count)
    if checked == 0:
        raise SeqBenchError(f"{count} = 0, so the bench checked nothing")
    return read_figure(text, figure)


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run_logged(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SeqBenchError(f"{command[0]} not found: {error}") from error
    output = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-LOG_TAIL:])
        raise SeqBenchError(f"{command[0]} exited with {result.returncode} ({log_path})\n{tail}")
    return result.stdout


def run_bench(top, source, work):
    image = os.path.join(work, f"{top}.vvp")
    run_logged(["iverilog", "-g2012", "-o", image, "-s", top, RTL, source],
               os.path.join(work, f"{top}.compile.log"))
    return run_logged(["vvp", "-n", image], os.path.join(work, f"{top}.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer bench and reset test.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/seqbench"),
                        help="folder for the compiled benches and logs")
    args = parser.parse_args(argv)

    work = os.path.abspath(os.path.join(ROOT, args.work))
    os.makedirs(work, exist_ok=True)

    figures = []
    try:
        for top, source, figure, count in BENCHES:
            output = run_bench(top, source, work)
            figures.append((figure, read_bench(output, figure, count)))
    except SeqBenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
