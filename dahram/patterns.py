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

# retention at VRET, in cycles: PD high for RETENTION_SETTLE, VDDH and VDDL
# ramped down to VRET over RETENTION_RAMP, held for RETENTION_HOLD, ramped
# back, and PD released RETENTION_RETURN after VDDH is back in range
RETENTION_SETTLE = 2
RETENTION_RAMP = 5
RETENTION_HOLD = 20
RETENTION_RETURN = 1

# masks of the retention bench's two writes before its power-down, each
# written with the complement of its word; every mask bit but bits 0 and 4
# both passes and blocks, and the two words read back are 0x55 and 0xAA
RETENTION_MASKS = (0x5A, 0xB4)

# words written before the retention at VRET, each to the complement of its preload
RETENTION_WORDS = [10, 21]

# rows read after the wake of the retention bench, one in each quarter of the
# decoder, so that every bit both rises and falls over the four reads; every
# cell is checked at the end of the run
WAKE_ROWS = [5, 10, 15, 0]

# words read after the power-down at the corner's VDDH: the two written just
# before it (rows 0 and 1), the two that the retention at VRET overwrites
# (rows 5 and 10) and one in row 15, so a word in each quarter of the rows
POWER_DOWN_WORDS = [0, 3, 10, 21, 31]

# start-up bench, in cycles: VDDH up with VDDL absent from t = 0, VDDH
# cut and ramped again from 0 V with VDDL still absent for 2.5 us, VDDL up
# and a first release, both supplies cut, then VDDL ahead of VDDH and a
# second release. Each ramp takes STARTUP_RAMP cycles, and a supply that is
# cut stays at 0 V for five cycles.
STARTUP_RAMP = 5
STARTUP_VDDH_OFF = 5
STARTUP_VDDH_ON = 15
STARTUP_VDDL_ON = 45
STARTUP_FIRST_RELEASE = 52
STARTUP_SUPPLIES_OFF = 58
STARTUP_VDDL_AGAIN = 68
STARTUP_VDDH_AGAIN = 73
STARTUP_SECOND_RELEASE = 80

# model bench reads, in opposite corners of the array, at each VDDL in turn
MODEL_FIRST = 0
MODEL_SECOND = 31
MODEL_VDDL = (0.8, 1.2, 1.8)

# model bench VDDL steps, in cycles: the ramp starts at the rising edge after
# the last read's sample and ends on a rising edge, then one settling cycle
# runs at the new VDDL before the next read
MODEL_RAMP = 1
MODEL_SETTLE = 1

# Masks of the row pass, in both nibbles: each mask bit is high in eight rows
# and low in eight, over both values of the cell it guards, row 0 writes no
# bit and row 14 every bit, and the sixteen words read back all differ
ROW_PASS_MASKS = (0x00, 0x22, 0x44, 0x66, 0x88, 0xAA, 0xCC, 0xEE,
                  0x33, 0x11, 0x77, 0x55, 0xBB, 0x99, 0xFF, 0xDD)

# Writes draw about 90 uW and reads about 50 uW at tt, so the average of 16
# accesses has a standard error near 8 %; the power bench bounds it by three
POWER_SEED = 1
POWER_ACCESSES = 16


@dataclass
class Cycle:
    pd: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    mask: int = 0xFF
    expect: int | None = None

    @property
    def is_write(self):
        return not self.pd and self.we

    @property
    def is_read(self):
        return self.expect is not None

    @property
    def is_masked(self):
        return self.is_write and self.mask != 0xFF


@dataclass
class Sequence:
    cycles: list = field(default_factory=list)
    preload: list = field(default_factory=lambda: [0] * WORDS)
    phases: dict = field(default_factory=dict)
    preload_cycle: int | None = None

    def __len__(self):
        return len(self.cycles)

    def preload_time(self, period):
        """When the array is checked against its preload.

        A quarter cycle into the first access's cycle, after its inputs
        change and before the rising edge that takes it. A sequence without
        an access is checked at its end.
        """
        if self.preload_cycle is not None:
            return (self.preload_cycle + 0.25) * period
        first = self.first_access()
        return len(self.cycles) * period if first is None else (first + 0.25) * period

    def first_access(self):
        """Index of the first read or write, or None."""
        return next((index for index, cycle in enumerate(self.cycles)
                     if cycle.is_read or cycle.is_write), None)

    def releases(self):
        """Cycles whose start releases PD."""
        return [index for index in range(1, len(self.cycles))
                if self.cycles[index - 1].pd and not self.cycles[index].pd]

    def contents(self):
        """Word values after every write of the sequence."""
        words = list(self.preload)
        for cycle in self.cycles:
            if cycle.is_write:
                words[cycle.addr] = masked_write(words[cycle.addr], cycle.din, cycle.mask)
        return words


# ----------------------------------------------------------------------------
# Word map
# ----------------------------------------------------------------------------

def masked_write(stored, din, mask):
    return (stored & ~mask & 0xFF) | (din & mask)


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


def write(addr, data, mask=0xFF):
    return Cycle(we=1, addr=addr, din=data, mask=mask)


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
    """One masked write to each row's word, then a read of each.

    Every DIN bit is the complement of the stored bit, so a mask bit that
    fails to pass leaves its bit as it was and one that fails to block
    flips it. The word read is the preload with the mask's bits flipped.
    """
    preload = checkerboard()
    for row in range(ROWS):
        preload[row_pass_word(row)] = row_pass_byte(row) ^ 0xFF
    cycles = wake_cycles()
    cycles += [write(row_pass_word(row), row_pass_byte(row), ROW_PASS_MASKS[row])
               for row in range(ROWS)]
    sequence = Sequence(cycles, preload)
    contents = sequence.contents()
    cycles += [read(row_pass_word(row), contents[row_pass_word(row)]) for row in range(ROWS)]
    return sequence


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
    """A wake, then 2 us of power-down at the corner's VDDH, in one run.

    The wake reads one word in each quarter of the rows from a preloaded
    array with the periphery at 0 V. The last read before the power-down
    returns the complement of the first read after it. The reads after it
    take a word in each quarter of the rows, and every cell's state is
    checked at the storage nodes at the end of the run.
    """
    preload = wake().preload
    contents = list(preload)
    cycles = wake_cycles() + [read(row_pass_word(row), contents[row_pass_word(row)])
                              for row in WAKE_ROWS]
    phases = {"wake": (0, len(cycles))}

    # power-down at the corner's VDDH, after two masked writes
    start = len(cycles)
    first, second = row_pass_word(0), row_pass_word(1)
    for word, mask in zip((first, second), RETENTION_MASKS):
        cycles.append(write(word, contents[word] ^ 0xFF, mask))
        contents[word] = masked_write(contents[word], contents[word] ^ 0xFF, mask)
    cycles += [read(first, contents[first]), read(second, contents[second])]

    # PD clamps DOUT at once, so the last read is sampled in an idle cycle
    cycles += [Cycle(pd=0)]
    cycles += power_down(RETENTION_CYCLES)

    # released at the start of the next cycle; the first read sits on the third edge
    cycles += [Cycle(pd=0), Cycle(pd=0)]
    cycles += [read(word, contents[word]) for word in POWER_DOWN_WORDS]
    phases["power_down"] = (start, len(cycles))

    return Sequence(cycles, preload, phases)


def retention_vret():
    """The retention bench's run, then retention with both supplies at VRET.

    Words are written to the complement of their preload first, so the
    storage nodes at the end show whether the array kept them.
    """
    sequence = retention()
    cycles, contents = sequence.cycles, sequence.contents()

    start = len(cycles)
    for word in RETENTION_WORDS:
        contents[word] ^= 0xFF
        cycles.append(write(word, contents[word]))

    # PD clamps DOUT at once, so the last write keeps DOUT through an idle cycle
    cycles += [Cycle(pd=0)]
    cycles += power_down(RETENTION_SETTLE + 2 * RETENTION_RAMP + RETENTION_HOLD + RETENTION_RETURN)
    cycles += [Cycle(pd=0), Cycle(pd=0)]
    cycles += [read(word, contents[word]) for word in RETENTION_WORDS]
    sequence.phases["vret"] = (start, len(cycles))
    return sequence


def wake():
    contents = checkerboard(inverse=True)
    for row in range(ROWS):
        contents[row_pass_word(row)] = row_pass_byte(row)
    return Sequence(wake_cycles() + row_reads(contents), contents)


def model_read():
    """A wake, then at each VDDL two reads whose words differ in row, column and every bit.

    Each phase, named by its VDDL, holds the two reads. Between phases the
    last word is read again through the ramp and the settling cycle, so DOUT
    holds still and the first read at the new VDDL changes every bit.
    """
    contents = checkerboard()
    contents[MODEL_FIRST], contents[MODEL_SECOND] = 0x55, 0xAA
    cycles = wake_cycles()
    phases = {}
    for index, vddl in enumerate(MODEL_VDDL):
        if index:
            cycles += [Cycle(addr=MODEL_SECOND) for _ in range(MODEL_RAMP + MODEL_SETTLE)]
        start = len(cycles)
        cycles += [read(MODEL_FIRST, 0x55), read(MODEL_SECOND, 0xAA)]
        phases[vddl] = (start, len(cycles))
    return Sequence(cycles, contents, phases)


def model_steps():
    """VDDL steps of the model read as (ramp start in cycles, ramp length in cycles, VDDL after it)."""
    phases = model_read().phases
    steps = []
    for vddl in MODEL_VDDL[1:]:
        first = phases[vddl][0] - MODEL_RAMP - MODEL_SETTLE
        steps.append((first + 0.5, MODEL_RAMP, vddl))
    return steps


def low_supply():
    """Each word written to the complement of its preload, two of them from 0 and two from 1."""
    words = [0, 3, 28, 31]
    preload = checkerboard(inverse=True)
    preload[3] = preload[31] = 0x00
    cycles = wake_cycles()
    cycles += [write(word, preload[word] ^ 0xFF) for word in words]
    cycles += [read(word, preload[word] ^ 0xFF) for word in words]
    return Sequence(cycles, preload)


def random_accesses(seed=POWER_SEED, count=POWER_ACCESSES):
    """Random reads and writes, each with a random mask, which a read ignores."""
    generator = random.Random(seed)
    contents = checkerboard()
    cycles = wake_cycles()
    for _ in range(count):
        addr = generator.randrange(WORDS)
        mask = generator.randrange(256)
        if generator.random() < 0.5:
            data = generator.randrange(256)
            contents[addr] = masked_write(contents[addr], data, mask)
            cycles.append(write(addr, data, mask))
        else:
            cycles.append(Cycle(addr=addr, mask=mask, expect=contents[addr]))
    return Sequence(cycles, checkerboard())


def demonstration():
    """Four words, one in each quarter of the array, written and read back in another order."""
    words = {3: 0x96, 12: 0x3C, 21: 0xC3, 30: 0x69}
    cycles = wake_cycles()
    cycles += [write(word, data) for word, data in words.items()]
    cycles += [read(word, words[word]) for word in (21, 3, 30, 12)]
    return Sequence(cycles, checkerboard())


def startup():
    """VDDH first with VDDL held at 0, then VDDL first; each release writes and reads.

    The write takes the second rising edge after each release, the first at
    which accesses are accepted.
    """
    cycles = power_down(STARTUP_FIRST_RELEASE)
    # PD clamps DOUT at once, so the read is sampled in a cycle before PD that
    # keeps the read's inputs
    cycles += [Cycle(), write(5, 0x3C), read(5, 0x3C), Cycle(addr=5)]
    cycles += power_down(STARTUP_SECOND_RELEASE - len(cycles))
    cycles += [Cycle(), write(10, 0xC3), read(10, 0xC3)]

    # the preload is checked before VDDH is first cut
    return Sequence(cycles, checkerboard(), preload_cycle=STARTUP_VDDH_OFF - 2)


def toggling_power_down(cycles=30):
    """PD held high while CLK and every other input toggle."""
    sequence = [Cycle(pd=1, we=index & 1, addr=0x15 if index & 1 else 0x0A,
                      din=0x55 if index & 1 else 0xAA, mask=0xAA if index & 1 else 0x55)
                for index in range(cycles)]
    return Sequence(sequence, checkerboard())


def startup_schedule():
    """Supply events and clock runs of the start-up bench, in cycles, as deck parameters.

    The bench clock is held at 0 but from each release, whose cycle has the
    run's first rising edge, to the rising edge of the read after it. A run
    is given by its first cycle and its number of rising edges.
    """
    schedule = {
        "ramp": STARTUP_RAMP,
        "vddh_off": STARTUP_VDDH_OFF,
        "vddh_on": STARTUP_VDDH_ON,
        "vddl_on": STARTUP_VDDL_ON,
        "supplies_off": STARTUP_SUPPLIES_OFF,
        "vddl_again": STARTUP_VDDL_AGAIN,
        "vddh_again": STARTUP_VDDH_AGAIN,
    }
    reads = [index for index, cycle in enumerate(startup().cycles) if cycle.is_read]
    releases = (STARTUP_FIRST_RELEASE, STARTUP_SECOND_RELEASE)
    for name, release, last in zip(("first", "second"), releases, reads):
        schedule[f"clock_{name}"] = release
        schedule[f"clock_{name}_edges"] = last - release + 1
    return schedule


def retention_schedule():
    """Supply events of the retention at VRET, in cycles, as deck parameters."""
    start = retention_vret().phases["vret"][0] + len(RETENTION_WORDS) + 1
    down = start + RETENTION_SETTLE
    return {
        "ret_ramp": RETENTION_RAMP,
        "ret_down": down,
        "ret_up": down + RETENTION_RAMP + RETENTION_HOLD,
    }


SCHEDULES = {
    "startup": startup_schedule,
    "retention_vret": retention_schedule,
}


SEQUENCES = {
    "retention": retention,
    "retention_vret": retention_vret,
    "wake": wake,
    "lowv": low_supply,
    "power": random_accesses,
    "pdcurrent": toggling_power_down,
    "startup": startup,
    "model": model_read,
    "demo": demonstration,
}
