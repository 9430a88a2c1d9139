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


# Benches whose every read follows a write of the same word. Their decks
# leave the array unloaded, since no read depends on a preloaded cell.
UNLOADED = {"demo"}


def benches():
    yield "march", [patterns.march(pattern) for pattern in (0, 1, 2)], None, True
    for name, build in patterns.SEQUENCES.items():
        schedule = patterns.SCHEDULES.get(name)
        yield name, [build()], schedule() if schedule else None, name not in UNLOADED


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tests/cases")
    parser.add_argument("--check", action="store_true",
                        help="fail if a committed file differs from what would be written")
    arguments = parser.parse_args()

    stale = []
    for name, sequences, cycles, loaded in benches():
        path = os.path.join(arguments.out, f"{name}_stim.spice")
        text = stimulus.deck_text(sequences, GENERATOR, cycles=cycles, preload_cells=loaded)
        if name == "model":
            text = stimulus.step_vddl(text, sequences[0], patterns.MODEL_VDDL[0], patterns.model_steps())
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
