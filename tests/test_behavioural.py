# ----------------------------------------------------------------------------
# test_behavioural.py  bench sequences on the Verilog model under Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from dahram import patterns  # noqa: E402

MODEL = os.path.join(ROOT, "verilog", "dahram.v")
BENCH = os.path.join(ROOT, "tests", "cases", "dahram_tb.sv")

# checks of DOUT and READY in each power-down cycle: after PD is applied,
# after the rising edge and after the falling edge
CLAMP_CHECKS_PER_CYCLE = 3

SUMMARY = ["reads", "read_errors", "ready_errors", "clamp_checks", "clamp_errors",
           "hold_checks", "hold_errors"]

SEQUENCES = {
    "march_row_pass": lambda: patterns.march(0),
    "march_checkerboard": lambda: patterns.march(1),
    "march_inverse": lambda: patterns.march(2),
    "retention": patterns.retention,
    "retention_vret": patterns.retention_vret,
    "wake": patterns.wake,
    "low_supply": patterns.low_supply,
    "random_accesses": patterns.random_accesses,
}


# ----------------------------------------------------------------------------
# Vectors and runs
# ----------------------------------------------------------------------------

def vector_line(cycle):
    flags = (cycle.pd << 2) | (cycle.we << 1) | int(cycle.is_read)
    expect = cycle.expect if cycle.is_read else 0
    return f"{flags:02x}{cycle.addr:02x}{cycle.din:02x}{cycle.mask:02x}{expect:02x}"


def write_vectors(sequence, folder):
    vectors = os.path.join(folder, "vectors.hex")
    preload = os.path.join(folder, "preload.hex")
    with open(vectors, "w") as out:
        out.writelines(vector_line(cycle) + "\n" for cycle in sequence.cycles)
    with open(preload, "w") as out:
        out.writelines(f"{word:02x}\n" for word in sequence.preload)
    return vectors, preload


def run_checked(command):
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}{result.stderr}"
    return result.stdout


def summary(output):
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in SUMMARY:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in SUMMARY if name not in figures]
    assert not missing, f"summary lines missing: {missing}\n{output}"
    return figures


def lowered(level=700, restore=None):
    """Plusargs that lower VDDH as the retention bench does."""
    schedule = patterns.retention_schedule()
    if restore is None:
        restore = schedule["ret_up"] + schedule["ret_ramp"]
    return [f"+level={level}", f"+lower={schedule['ret_down']}", f"+restore={restore}"]


def simulate(image, sequence, folder, supply=()):
    vectors, preload = write_vectors(sequence, folder)
    output = run_checked(["vvp", "-n", image, f"+vectors={vectors}", f"+preload={preload}",
                          f"+cycles={len(sequence)}", *supply])
    return summary(output), output


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("icarus") / "dahram_tb.vvp")
    run_checked(["iverilog", "-g2012", "-o", path, "-s", "dahram_tb", MODEL, BENCH])
    return path


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(SEQUENCES))
def test_sequence_on_model(image, tmp_path, name):
    sequence = SEQUENCES[name]()
    supply = lowered() if name == "retention_vret" else ()
    figures, output = simulate(image, sequence, str(tmp_path), supply)

    reads = sum(1 for cycle in sequence.cycles if cycle.is_read)
    writes = sum(1 for cycle in sequence.cycles if cycle.is_write)
    power_down = sum(1 for cycle in sequence.cycles if cycle.pd)
    assert reads > 0 and power_down > 0
    assert figures["reads"] == reads
    assert figures["hold_checks"] == writes
    assert figures["clamp_checks"] == CLAMP_CHECKS_PER_CYCLE * power_down

    errors = {key: figures[key] for key in SUMMARY if key.endswith("_errors")}
    assert errors == dict.fromkeys(errors, 0), output


def test_wrong_read_data_is_caught(image, tmp_path):
    sequence = patterns.march(1)
    first = next(index for index, cycle in enumerate(sequence.cycles) if cycle.is_read)
    sequence.cycles[first].expect ^= 0x81
    figures, _ = simulate(image, sequence, str(tmp_path))
    assert figures["read_errors"] == 1


def test_dout_reads_zero_after_a_wake(image, tmp_path):
    """DOUT is cleared from each wake until the first read, whatever it held before."""
    release = patterns.Cycle(expect=0x00)
    cycles = patterns.power_down() + [release, patterns.read(3, 0x5A), patterns.write(4, 0x11)]
    cycles += patterns.power_down(2) + [release, patterns.read(3, 0x5A)]
    preload = [0xFF] * patterns.WORDS
    preload[3] = 0x5A
    figures, output = simulate(image, patterns.Sequence(cycles, preload), str(tmp_path))
    assert figures["reads"] == 4
    assert figures["read_errors"] == 0, output


def test_array_lost_below_vret(image, tmp_path):
    sequence = patterns.retention_vret()
    figures, _ = simulate(image, sequence, str(tmp_path), lowered(level=650))
    assert figures["read_errors"] == len(patterns.RETENTION_WORDS)


def test_array_lost_when_woken_at_vret(image, tmp_path):
    """PD released while VDDH is still at VRET loses the array."""
    sequence = patterns.retention_vret()
    release = sequence.releases()[-1]
    figures, _ = simulate(image, sequence, str(tmp_path), lowered(restore=release + 1))
    assert figures["read_errors"] == len(patterns.RETENTION_WORDS)


def test_masked_write(image, tmp_path):
    """Only the bits whose mask is high are written, and a write with no mask bit high changes nothing."""
    cycles = patterns.wake_cycles()
    cycles += [patterns.write(7, 0xF0, 0x3C), patterns.read(7, 0x33)]
    cycles += [patterns.write(7, 0x00, 0x00), patterns.read(7, 0x33)]
    cycles += [patterns.write(7, 0xF0, 0xFF), patterns.read(7, 0xF0)]
    figures, output = simulate(image, patterns.Sequence(cycles, [0x0F] * patterns.WORDS), str(tmp_path))
    assert figures["reads"] == 3
    assert figures["read_errors"] == 0, output

    # the same reads expected of a write that ignores its mask
    cycles[3].expect = cycles[5].expect = 0xF0
    figures, _ = simulate(image, patterns.Sequence(cycles, [0x0F] * patterns.WORDS), str(tmp_path))
    assert figures["read_errors"] == 2
