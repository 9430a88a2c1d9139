# ----------------------------------------------------------------------------
# patterns.py  access sequences and array contents of the benches
# ----------------------------------------------------------------------------

import random
from dataclasses import dataclass, field

WORDS = 32
BITS = 8
ROWS = 16
COLUMNS = 16

# inputs change this long after the falling CLK edge
INPUT_DELAY = 2e-9

# DOUT is sampled this long before the next rising edge
SAMPLE_MARGIN = 1e-9

# power-down of the retention bench, in cycles of 100 ns
RETENTION_CYCLES = 20

# start-up bench, in cycles: VDDH up with VDDL absent from t = 0, VDDH
# cut and ramped again from 0 V with VDDL still absent, VDDL up and a first
# release, both supplies cut, then VDDL ahead of VDDH and a second release
STARTUP_RAMP = 5
STARTUP_VDDH_OFF = 10
STARTUP_VDDH_ON = 20
STARTUP_VDDL_ON = 50
STARTUP_FIRST_RELEASE = 60
STARTUP_SUPPLIES_OFF = 70
STARTUP_VDDL_AGAIN = 80
STARTUP_VDDH_AGAIN = 85
STARTUP_SECOND_RELEASE = 95

# model bench reads, in opposite corners of the array
MODEL_FIRST = 0
MODEL_SECOND = 31

POWER_SEED = 1
POWER_ACCESSES = 32


@dataclass
class Cycle:
    pd: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    expect: int | None = None

    @property
    def is_write(self):
        return not self.pd and self.we

    @property
    def is_read(self):
        return self.expect is not None


@dataclass
class Sequence:
    cycles: list = field(default_factory=list)
    preload: list = field(default_factory=lambda: [0] * WORDS)

    def __len__(self):
        return len(self.cycles)

    def releases(self):
        """Cycles whose start releases PD."""
        return [index for index in range(1, len(self.cycles))
                if self.cycles[index - 1].pd and not self.cycles[index].pd]


# ----------------------------------------------------------------------------
# Word map
# ----------------------------------------------------------------------------

def cell_of(word, bit):
    return word >> 1, 2 * bit + (word & 1)


def cell_values(words):
    """Value of every cell (row, column) for 32 word values."""
    cells = {}
    for word, value in enumerate(words):
        for bit in range(BITS):
            cells[cell_of(word, bit)] = (value >> bit) & 1
    return cells


def checkerboard(inverse=False):
    words = []
    for word in range(WORDS):
        row = word >> 1
        value = 0xFF if (row + (word & 1)) % 2 else 0x00
        words.append(value ^ 0xFF if inverse else value)
    return words


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def input_time(index, period):
    return index * period + INPUT_DELAY


def rise_time(index, period):
    return (index + 0.5) * period


def sample_time(index, period):
    return (index + 1.5) * period - SAMPLE_MARGIN


def stop_time(sequence, period):
    return (len(sequence) + 0.5) * period


# ----------------------------------------------------------------------------
# Building blocks
# ----------------------------------------------------------------------------

def power_down(cycles=1):
    return [Cycle(pd=1) for _ in range(cycles)]


def wake_cycles():
    """PD high, then released at a falling edge; accesses start on the second rising edge."""
    return power_down() + [Cycle(pd=0)]


def write(addr, data):
    return Cycle(we=1, addr=addr, din=data)


def read(addr, data):
    return Cycle(we=0, addr=addr, expect=data)


def row_pass_word(row):
    return 2 * row + (row & 1)


def row_pass_byte(row):
    return (row << 4) | (~row & 0xF)


def row_reads(contents):
    return [read(row_pass_word(row), contents[row_pass_word(row)]) for row in range(ROWS)]


# ----------------------------------------------------------------------------
# Sequences of the benches
# ----------------------------------------------------------------------------

def row_pass():
    preload = checkerboard()
    for row in range(ROWS):
        preload[row_pass_word(row)] = row_pass_byte(row) ^ 0xFF
    cycles = wake_cycles()
    cycles += [write(row_pass_word(row), row_pass_byte(row)) for row in range(ROWS)]
    cycles += [read(row_pass_word(row), row_pass_byte(row)) for row in range(ROWS)]
    return Sequence(cycles, preload)


def checkerboard_pass(inverse=False):
    target = checkerboard(inverse)
    cycles = wake_cycles()
    cycles += [write(word, target[word]) for word in range(WORDS)]
    cycles += [read(word, target[word]) for word in range(WORDS)]
    return Sequence(cycles, checkerboard(not inverse))


def march(pattern):
    if pattern == 0:
        return row_pass()
    if pattern in (1, 2):
        return checkerboard_pass(inverse=pattern == 2)
    raise ValueError(f"no march pattern {pattern}")


def retention():
    """The last read before PD returns the complement of the first read after it."""
    contents = checkerboard()
    first, second = row_pass_word(0), row_pass_word(1)
    contents[first], contents[second] = 0xA5, 0x5A
    cycles = wake_cycles()
    cycles += [write(first, 0xA5), write(second, 0x5A), read(first, 0xA5), read(second, 0x5A)]

    # PD clamps DOUT at once, so the last read is sampled in an idle cycle
    cycles += [Cycle(pd=0)]
    cycles += power_down(RETENTION_CYCLES)

    # released at the start of the next cycle; the first read sits on the third edge
    cycles += [Cycle(pd=0), Cycle(pd=0)]
    cycles += row_reads(contents)
    return Sequence(cycles, checkerboard())


def wake():
    contents = checkerboard(inverse=True)
    for row in range(ROWS):
        contents[row_pass_word(row)] = row_pass_byte(row)
    return Sequence(wake_cycles() + row_reads(contents), contents)


def model_read():
    """Reads after a wake whose words differ in row, column and every bit."""
    contents = checkerboard()
    contents[MODEL_FIRST], contents[MODEL_SECOND] = 0x55, 0xAA
    cycles = wake_cycles() + [read(MODEL_FIRST, 0x55), read(MODEL_SECOND, 0xAA)]
    return Sequence(cycles, contents)


def low_supply():
    words = [0, 3, 28, 31]
    contents = checkerboard()
    cycles = wake_cycles()
    for polarity in (0x55, 0xAA):
        for word in words:
            value = polarity if word & 1 else polarity ^ 0xFF
            cycles.append(write(word, value))
            contents[word] = value
        cycles += [read(word, contents[word]) for word in words]
    return Sequence(cycles, checkerboard(inverse=True))


def random_accesses(seed=POWER_SEED, count=POWER_ACCESSES):
    generator = random.Random(seed)
    contents = checkerboard()
    cycles = wake_cycles()
    for _ in range(count):
        addr = generator.randrange(WORDS)
        if generator.random() < 0.5:
            data = generator.randrange(256)
            contents[addr] = data
            cycles.append(write(addr, data))
        else:
            cycles.append(read(addr, contents[addr]))
    return Sequence(cycles, checkerboard())


def startup():
    """VDDH first with VDDL held at 0, then VDDL first; each release writes and reads."""
    cycles = power_down(STARTUP_FIRST_RELEASE)
    # PD clamps DOUT at once, so the read is sampled in an idle cycle before PD
    cycles += [Cycle(), Cycle(), write(5, 0x3C), read(5, 0x3C), Cycle()]
    cycles += power_down(STARTUP_SECOND_RELEASE - len(cycles))
    cycles += [Cycle(), Cycle(), write(10, 0xC3), read(10, 0xC3)]
    return Sequence(cycles, checkerboard())


def toggling_power_down(cycles=30):
    """PD held high while CLK and every other input toggle."""
    sequence = [Cycle(pd=1, we=index & 1, addr=0x15 if index & 1 else 0x0A,
                      din=0x55 if index & 1 else 0xAA) for index in range(cycles)]
    return Sequence(sequence, checkerboard())


def startup_schedule():
    """Supply events of the start-up bench, in cycles, as deck parameters."""
    return {
        "ramp": STARTUP_RAMP,
        "vddh_off": STARTUP_VDDH_OFF,
        "vddh_on": STARTUP_VDDH_ON,
        "vddl_on": STARTUP_VDDL_ON,
        "supplies_off": STARTUP_SUPPLIES_OFF,
        "vddl_again": STARTUP_VDDL_AGAIN,
        "vddh_again": STARTUP_VDDH_AGAIN,
    }


SEQUENCES = {
    "retention": retention,
    "wake": wake,
    "lowv": low_supply,
    "power": random_accesses,
    "pdcurrent": toggling_power_down,
    "startup": startup,
    "model": model_read,
}
