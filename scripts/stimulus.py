#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stimulus.py  writes the bench stimulus files into tests/cases
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from dahram import patterns, stimulus  # noqa: E402

GENERATOR = "scripts/stimulus.py"


def benches():
    yield "march", [patterns.march(pattern) for pattern in (0, 1, 2)], None
    for name, build in patterns.SEQUENCES.items():
        yield name, [build()], patterns.startup_schedule() if name == "startup" else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tests/cases")
    parser.add_argument("--check", action="store_true",
                        help="fail if a committed file differs from what would be written")
    arguments = parser.parse_args()

    stale = []
    for name, sequences, cycles in benches():
        path = os.path.join(arguments.out, f"{name}_stim.spice")
        text = stimulus.deck_text(sequences, GENERATOR, cycles=cycles)
        if arguments.check:
            try:
                with open(path) as handle:
                    if handle.read() != text:
                        stale.append(path)
            except OSError:
                stale.append(path)
            continue
        with open(path, "w") as handle:
            handle.write(text)
    for path in stale:
        print(f"{path} is stale; run {GENERATOR}", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
